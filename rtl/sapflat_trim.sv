// Sapflat trim register

`timescale 1ns / 1ps

module sapflat_trim #(
    parameter logic [11:0] RESET_CODE = 12'h556
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sdi,
    input  logic        load,
    output logic [11:0] code
);

  logic [11:0] shift;

  // shift in MSB first
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) shift <= RESET_CODE;
    else shift <= {shift[10:0], sdi};

  // shadow latch, loaded by its own strobe
  // The strobe is a clock of its own so that a fuse bank can load the same latch later.
  always_ff @(posedge load or negedge rst_n)
    if (!rst_n) code <= RESET_CODE;
    else code <= shift;

endmodule
