// Trim register reset testbench

`timescale 1ns / 1ps

module reset_tb;

  logic clk, rst_n, sdi, load;
  logic [11:0] code;
  logic [11:0] unknown_seen;

  sapflat_trim dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .load(load), .code(code));

  // record every bit that is x or z at a check
  task automatic check(input string when);
    logic [11:0] unknown;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      unknown[bit_index] = $isunknown(code[bit_index]);
    unknown_seen |= unknown;
    $display("reset_tb: %s: code = %b (unknown %b)", when, code, unknown);
  endtask

  initial begin
    unknown_seen = '0;
    clk = 1'bx;
    sdi = 1'bx;
    load = 1'bx;
    rst_n = 1'b1;

    // assert reset with every other input unknown
    #5 rst_n = 1'b0;
    #5 check("reset asserted, inputs unknown");

    // toggle clk, sdi and load while reset is held
    repeat (6) begin
      #10 clk = 1'b1; sdi = ~sdi; load = 1'b1;
      #10 clk = 1'b0; load = 1'b0;
      check("reset held, inputs toggling");
      sdi = $urandom_range(1, 0);
    end

    // end with unknown inputs, then release reset
    clk = 1'bz;
    load = 1'bx;
    sdi = 1'bx;
    #10 check("reset held, inputs floating");
    clk = 1'b0;
    load = 1'b0;
    #10 rst_n = 1'b1;
    #1 check("reset released");
    #50 check("idle after release");

    if (code !== 12'h556) $display("reset_tb: code after reset is %h, not 556", code);
    $display("reset_tb: unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
