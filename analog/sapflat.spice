* Sapflat bandgap reference

.include error_amp.spice

* every block, with both loops open at ports
* AMP_OUT is the error amplifier's output and PG the mirror bank's gate line, SENSE is the CTAT
* generator's feedback input and RC the top of R_c. The loop bench probes between each pair.
.subckt sapflat_loops VDD VDDD VSS VREF SLOPE3 SLOPE2 SLOPE1 SLOPE0 COLD3 COLD2 COLD1 COLD0 HOT3 HOT2 HOT1 HOT0 LOAD EN IPTAT ICONST AMP_OUT PG SENSE RC
* first-order core
xarray A QB tap0 VSS q_array
xratio B QB core tap4 tap3 tap2 tap1 tap0 RC VSS r_ratio
xamp VDD VSS A B AMP_OUT itail nbias on off error_amp
xbank VDD VSS PG A B core itail iota pcold phot nbias iptat_copy iconst_copy mirror_bank
* Powering down fires the bypass timer, so that the bypass is held on after EN rises.
xstart VDD VSS PG core bypass load_p code_absent off off startup

* curvature segments
xctat VDD VSS A RC SENSE iota ccold chot on off iconst_copy ctat_gen
xcold VDD VSS ccold pcold core cold3_n cold2_n cold1_n cold0_n pwl_segment
xhot VDD VSS phot chot core hot3_n hot2_n hot1_n hot0_n pwl_segment

* slope trim at the low end of R_out
* A code bit of 1 opens its switch, so R_out and Vref rise with the slope code.
xslope tap4 tap3 tap2 tap1 tap0 slope3_n slope2_n slope1_n slope0_n VSS slope_trim

* bias outputs
* IPTAT and ICONST each sum cascoded PMOS copies: IPTAT one unit of I_PTAT, ICONST a PTAT share from
* the mirror bank and a CTAT share from the CTAT generator. They run only with EN high and VDDD
* present (review E5), and bias_out switches each off in series.
xbias VDD VSS off code_absent nbias iptat_copy iconst_copy IPTAT ICONST bias_out

* level shifters, inverted outputs drive every switch
* Without VDDD the detector holds every shifter at code 0.
xdetect VDD VDDD VSS code_absent off vddd_detect
xshift_slope3 VDD VDDD VSS SLOPE3 slope3_p slope3_n code_absent level_shift
xshift_slope2 VDD VDDD VSS SLOPE2 slope2_p slope2_n code_absent level_shift
xshift_slope1 VDD VDDD VSS SLOPE1 slope1_p slope1_n code_absent level_shift
xshift_slope0 VDD VDDD VSS SLOPE0 slope0_p slope0_n code_absent level_shift
xshift_cold3 VDD VDDD VSS COLD3 cold3_p cold3_n code_absent level_shift
xshift_cold2 VDD VDDD VSS COLD2 cold2_p cold2_n code_absent level_shift
xshift_cold1 VDD VDDD VSS COLD1 cold1_p cold1_n code_absent level_shift
xshift_cold0 VDD VDDD VSS COLD0 cold0_p cold0_n code_absent level_shift
xshift_hot3 VDD VDDD VSS HOT3 hot3_p hot3_n code_absent level_shift
xshift_hot2 VDD VDDD VSS HOT2 hot2_p hot2_n code_absent level_shift
xshift_hot1 VDD VDDD VSS HOT1 hot1_p hot1_n code_absent level_shift
xshift_hot0 VDD VDDD VSS HOT0 hot0_p hot0_n code_absent level_shift

* code load strobe, which fires the filter's bypass
xshift_load VDD VDDD VSS LOAD load_p load_n code_absent level_shift

* enable, on VDD as off and its complement on
* EN is inverted first, because the detector forces the shifter's OUT to VSS without VDDD: the
* reference then runs on VDD alone, as with EN high.
xenable_invert_p en_n EN VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the shifters' own input inverter
xenable_invert_n en_n EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xshift_enable VDD VDDD VSS en_n off on code_absent level_shift

* output filter
* The core's noise is 1/f up to about 100 kHz, so what passes a first-order pole grows as
* ln(f_p / 10 Hz). R_f of about 16 Mohm into 40 pF puts the pole near 250 Hz, which the MIM budget
* allows. No current flows in R_f, so its value and temperature coefficient do not matter, and the
* narrowest precision width is used. Its thermal noise is in the noise bench's contributions.
xfilter_r0 core nfilter1 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r1 nfilter1 nfilter2 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r2 nfilter2 nfilter3 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r3 nfilter3 nfilter4 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r4 nfilter4 nfilter5 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r5 nfilter5 nfilter6 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r6 nfilter6 nfilter7 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r7 nfilter7 nfilter8 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r8 nfilter8 nfilter9 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r9 nfilter9 nfilter10 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r10 nfilter10 nfilter11 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r11 nfilter11 nfilter12 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r12 nfilter12 nfilter13 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r13 nfilter13 nfilter14 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r14 nfilter14 nfilter15 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r15 nfilter15 nfilter16 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r16 nfilter16 nfilter17 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r17 nfilter17 nfilter18 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r18 nfilter18 nfilter19 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xfilter_r19 nfilter19 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=800

* short R_f while the core settles
* With the 640 us time constant the filter cannot settle within 100 us of any event, so the
* start-up block holds this switch on after each one until the core has settled behind it.
xfilter_bypass core bypass VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 kohm at VGS 1.8 V, small against R_out

* discharge VREF through the bypass while powered down
* The switch sits on core, which R_out holds, because on VREF its leakage doubled the drop across
* R_f at the operating point, to 82 uV at fast_hot against the 0.1 mV of filter_leakage (vref_load).
xcore_off core off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 40 pF through the bypass within microseconds

* 40 pF MIM in eight units
xfilter0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
cwvref VREF VSS 50f
cwcore core VSS 50f
cwa A VSS 20f
cwpg PG VSS 40f
cwen en_n VSS 2f
cwoff off VSS 40f
cwon on VSS 30f
.ends sapflat_loops

* closed loops
* Each loop-break pair of sapflat_loops is joined by giving both ports one net.
.subckt sapflat VDD VDDD VSS VREF SLOPE3 SLOPE2 SLOPE1 SLOPE0 COLD3 COLD2 COLD1 COLD0 HOT3 HOT2 HOT1 HOT0 LOAD EN IPTAT ICONST
xloops VDD VDDD VSS VREF SLOPE3 SLOPE2 SLOPE1 SLOPE0 COLD3 COLD2 COLD1 COLD0 HOT3 HOT2 HOT1 HOT0 LOAD EN IPTAT ICONST PG PG RC RC sapflat_loops
.ends sapflat
