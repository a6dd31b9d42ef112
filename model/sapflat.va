// Sapflat behavioural model

`include "constants.vams"
`include "disciplines.vams"

// value at the reference temperature with its first and second temperature coefficients
`define TC(x, t1, t2) ((x)*(1 + (t1)*dt + (t2)*dt*dt))
// value at the reference temperature with its drifts
`define DRIFT(x, d1, d2) ((x) + (d1)*dt + (d2)*dt*dt)
// code bit of one pin, 0 while VDDD is absent
`define BIT(pin) (present*0.5*(1 + tanh((V(pin, vss) - 0.5*V(vddd, vss))/code_width)))
// segment resistance with its switch open at bit 1 and closed at bit 0
`define SEGMENT(bit, r, ron) ((bit)*(r) + (1 - (bit))*(r)*(ron)/((r) + (ron)))
// one-way difference of a segment's inputs
`define RECTIFY(x) (0.5*((x) + sqrt((x)*(x) + knee*knee)))

module sapflat_model(vdd, vddd, vss, vref, slope3, slope2, slope1, slope0,
                     cold3, cold2, cold1, cold0, hot3, hot2, hot1, hot0, en, iptat, iconst);
    inout vdd, vddd, vss, vref, iptat, iconst;
    input slope3, slope2, slope1, slope0, cold3, cold2, cold1, cold0, hot3, hot2, hot1, hot0, en;
    electrical vdd, vddd, vss, vref, slope3, slope2, slope1, slope0;
    electrical cold3, cold2, cold1, cold0, hot3, hot2, hot1, hot0, en, iptat, iconst;

    // reference point
    parameter real t_ref = 300.15 from (0:inf);        // K
    parameter real i_ref = 5e-6 from (0:inf);          // A, emitter current of the pnp fit

    // pnp
    parameter real vg0 = 1.11 from (0:inf);            // V
    parameter real eta = 5.5;                          // 1
    parameter real vbe3_ref = 0.66 from (0:inf);       // V, Q3 at i_ref and t_ref
    parameter real vbe1_ref = 0.66 from (0:inf);       // V, Q1 at i_ref and t_ref
    parameter real vbe_n = 1.0 from (0:inf);           // 1, emission coefficient of VBE against current
    parameter real vbe_n_tc1 = 0;                      // 1/K

    // PTAT core
    parameter real dvbe_ratio = 1.0 from (0:inf);      // 1, dVBE over VT ln 8 at t_ref
    parameter real dvbe_ratio_tc1 = 0;                 // 1/K
    parameter real dvbe_ratio_tc2 = 0;                 // 1/K^2
    parameter real dvbe_r = 0;                         // ohm, growth of dVBE with the current in R1
    parameter real dvbe_r_tc1 = 0;                     // 1/K
    parameter real dvbe_r_tc2 = 0;                     // 1/K^2
    parameter real vos = 0;                            // V, V(A) - V(B)
    parameter real vos_tc1 = 0;                        // V/K
    parameter real vos_tc2 = 0;                        // V/K^2
    parameter real r1 = 10.7e3 from (0:inf);           // ohm
    parameter real r1_tc1 = 0;                         // 1/K
    parameter real r1_tc2 = 0;                         // 1/K^2

    // PTAT copies, each over the current in R1
    parameter real a_copy = 1.0 from (0:inf);          // 1, Q1 branch
    parameter real a_copy_tc1 = 0;                     // 1/K
    parameter real a_copy_tc2 = 0;                     // 1/K^2
    parameter real out_copy = 1.0 from (0:inf);        // 1, output branch
    parameter real out_copy_tc1 = 0;                   // 1/K
    parameter real out_copy_tc2 = 0;                   // 1/K^2
    parameter real pcold_copy = 0.1 from (0:inf);      // 1
    parameter real pcold_copy_tc1 = 0;                 // 1/K
    parameter real pcold_copy_tc2 = 0;                 // 1/K^2
    parameter real phot_copy = 0.07 from (0:inf);      // 1
    parameter real phot_copy_tc1 = 0;                  // 1/K
    parameter real phot_copy_tc2 = 0;                  // 1/K^2

    // CTAT current and its copies
    parameter real vos_ctat = 0;                       // V, V(RC) - V(A)
    parameter real vos_ctat_tc1 = 0;                   // V/K
    parameter real vos_ctat_tc2 = 0;                   // V/K^2
    parameter real rc = 330e3 from (0:inf);            // ohm
    parameter real rc_tc1 = 0;                         // 1/K
    parameter real rc_tc2 = 0;                         // 1/K^2
    parameter real ccold_copy = 0.23 from (0:inf);     // 1, over I_CTAT
    parameter real ccold_copy_tc1 = 0;                 // 1/K
    parameter real ccold_copy_tc2 = 0;                 // 1/K^2
    parameter real chot_copy = 0.19 from (0:inf);      // 1, over I_CTAT
    parameter real chot_copy_tc1 = 0;                  // 1/K
    parameter real chot_copy_tc2 = 0;                  // 1/K^2

    // bias outputs, each share over its reference current
    parameter real iptat_copy = 1.0 from (0:inf);      // 1, IPTAT over the current in R1
    parameter real iptat_copy_tc1 = 0;                 // 1/K
    parameter real iptat_copy_tc2 = 0;                 // 1/K^2
    parameter real iconst_ptat_copy = 0.47 from (0:inf); // 1, ICONST's PTAT share over the current in R1
    parameter real iconst_ptat_copy_tc1 = 0;           // 1/K
    parameter real iconst_ptat_copy_tc2 = 0;           // 1/K^2
    parameter real iconst_ctat_copy = 1.4 from (0:inf); // 1, ICONST's CTAT share over I_CTAT
    parameter real iconst_ctat_copy_tc1 = 0;           // 1/K
    parameter real iconst_ctat_copy_tc2 = 0;           // 1/K^2

    // output resistor and slope switches
    parameter real rout_fixed = 96e3 from (0:inf);     // ohm
    parameter real rout_fixed_tc1 = 0;                 // 1/K
    parameter real rout_fixed_tc2 = 0;                 // 1/K^2
    parameter real rseg3 = 3.06e3 from (0:inf);        // ohm
    parameter real rseg2 = 1.53e3 from (0:inf);        // ohm
    parameter real rseg1 = 765 from (0:inf);           // ohm
    parameter real rseg0 = 382 from (0:inf);           // ohm
    parameter real rseg_tc1 = 0;                       // 1/K
    parameter real rseg_tc2 = 0;                       // 1/K^2
    parameter real ron3 = 55 from (0:inf);             // ohm
    parameter real ron2 = 27.5 from (0:inf);           // ohm
    parameter real ron1 = 13.8 from (0:inf);           // ohm
    parameter real ron0 = 6.9 from (0:inf);            // ohm
    parameter real ron_tc1 = 0;                        // 1/K
    parameter real ron_tc2 = 0;                        // 1/K^2

    // segments: gain at code 15, input mirror ratio and code weights
    parameter real cold_gain = 0.9375 from (0:inf);    // 1
    parameter real cold_gain_tc1 = 0;                  // 1/K
    parameter real cold_gain_tc2 = 0;                  // 1/K^2
    parameter real cold_plus = 1.0 from (0:inf);       // 1, IPLUS sink over IPLUS
    parameter real cold_plus_tc1 = 0;                  // 1/K
    parameter real cold_plus_tc2 = 0;                  // 1/K^2
    parameter real cold_weight3 = 0.5333;              // 1, share of code 15
    parameter real cold_weight2 = 0.2667;              // 1
    parameter real cold_weight1 = 0.1333;              // 1
    parameter real cold_weight0 = 0.0667;              // 1
    parameter real hot_gain = 0.9375 from (0:inf);     // 1
    parameter real hot_gain_tc1 = 0;                   // 1/K
    parameter real hot_gain_tc2 = 0;                   // 1/K^2
    parameter real hot_plus = 1.0 from (0:inf);        // 1
    parameter real hot_plus_tc1 = 0;                   // 1/K
    parameter real hot_plus_tc2 = 0;                   // 1/K^2
    parameter real hot_weight3 = 0.5333;               // 1
    parameter real hot_weight2 = 0.2667;               // 1
    parameter real hot_weight1 = 0.1333;               // 1
    parameter real hot_weight0 = 0.0667;               // 1
    parameter real knee = 0.1e-9 from (0:inf);         // A, width of the rectifier's corner

    // pins
    parameter real code_width = 0.02 from (0:inf);     // V, width of a code pin's threshold
    parameter real vddd_on = 0.9 from (0:inf);         // V, VDDD above which the codes are read
    parameter real r_output = 1 from (0:inf);          // ohm, drive of VREF

    real dt, vt, present, enabled, bias_on;
    real i_ptat, i_ctat, i_out, i_cold, i_hot, i_q3, vbe1, vbe3, r_out, v_model;

    analog begin
        dt = $temperature - t_ref;
        vt = `P_K*$temperature/`P_Q;
        present = 0.5*(1 + tanh((V(vddd, vss) - vddd_on)/code_width));

        // enabled by EN high, or by VDDD absent
        enabled = 1 - present + `BIT(en);
        // bias outputs only with EN high and VDDD present
        bias_on = `BIT(en);

        // PTAT and CTAT currents
        i_ptat = (`TC(dvbe_ratio, dvbe_ratio_tc1, dvbe_ratio_tc2)*vt*ln(8) - `TC(dvbe_r, dvbe_r_tc1, dvbe_r_tc2)*i_ref
                  - `DRIFT(vos, vos_tc1, vos_tc2))
                 /(`TC(r1, r1_tc1, r1_tc2) - `TC(dvbe_r, dvbe_r_tc1, dvbe_r_tc2));
        vbe1 = vg0 - (vg0 - vbe1_ref)*$temperature/t_ref - eta*vt*ln($temperature/t_ref)
               + `TC(vbe_n, vbe_n_tc1, 0)*vt*ln(`TC(a_copy, a_copy_tc1, a_copy_tc2)*i_ptat/i_ref);
        i_ctat = (vbe1 + `DRIFT(vos_ctat, vos_ctat_tc1, vos_ctat_tc2))/`TC(rc, rc_tc1, rc_tc2);

        // output and segment currents
        i_out = `TC(out_copy, out_copy_tc1, out_copy_tc2)*i_ptat;
        i_cold = `TC(cold_gain, cold_gain_tc1, cold_gain_tc2)
                 *(cold_weight3*`BIT(cold3) + cold_weight2*`BIT(cold2)
                   + cold_weight1*`BIT(cold1) + cold_weight0*`BIT(cold0))
                 *`RECTIFY(`TC(cold_plus, cold_plus_tc1, cold_plus_tc2)
                           *`TC(ccold_copy, ccold_copy_tc1, ccold_copy_tc2)*i_ctat
                           - `TC(pcold_copy, pcold_copy_tc1, pcold_copy_tc2)*i_ptat);
        i_hot = `TC(hot_gain, hot_gain_tc1, hot_gain_tc2)
                *(hot_weight3*`BIT(hot3) + hot_weight2*`BIT(hot2)
                  + hot_weight1*`BIT(hot1) + hot_weight0*`BIT(hot0))
                *`RECTIFY(`TC(hot_plus, hot_plus_tc1, hot_plus_tc2)
                          *`TC(phot_copy, phot_copy_tc1, phot_copy_tc2)*i_ptat
                          - `TC(chot_copy, chot_copy_tc1, chot_copy_tc2)*i_ctat);
        i_q3 = i_out + i_cold + i_hot;

        // output resistor at the slope code
        r_out = `TC(rout_fixed, rout_fixed_tc1, rout_fixed_tc2)
                + `SEGMENT(`BIT(slope3), `TC(rseg3, rseg_tc1, rseg_tc2), `TC(ron3, ron_tc1, ron_tc2))
                + `SEGMENT(`BIT(slope2), `TC(rseg2, rseg_tc1, rseg_tc2), `TC(ron2, ron_tc1, ron_tc2))
                + `SEGMENT(`BIT(slope1), `TC(rseg1, rseg_tc1, rseg_tc2), `TC(ron1, ron_tc1, ron_tc2))
                + `SEGMENT(`BIT(slope0), `TC(rseg0, rseg_tc1, rseg_tc2), `TC(ron0, ron_tc1, ron_tc2));

        // Vref from Q3 and the output resistor
        vbe3 = vg0 - (vg0 - vbe3_ref)*$temperature/t_ref - eta*vt*ln($temperature/t_ref)
               + `TC(vbe_n, vbe_n_tc1, 0)*vt*ln(i_q3/i_ref);
        v_model = enabled*(vbe3 + i_q3*r_out);
        I(vref, vss) <+ (V(vref, vss) - v_model)/r_output;

        // bias outputs, sourced from VDD
        I(vdd, iptat) <+ bias_on*`TC(iptat_copy, iptat_copy_tc1, iptat_copy_tc2)*i_ptat;
        I(vdd, iconst) <+ bias_on*(`TC(iconst_ptat_copy, iconst_ptat_copy_tc1, iconst_ptat_copy_tc2)*i_ptat
                                   + `TC(iconst_ctat_copy, iconst_ctat_copy_tc1, iconst_ctat_copy_tc2)*i_ctat);
    end
endmodule
