* Sapflat error amplifier

.subckt error_amp VDD VSS INP INM PG ITAIL NBIAS ON OFF
xinput INP INM ITAIL out1 out1b VSS ea_input

* power down
* Both first-stage outputs go to VSS, so that neither the driver nor the input stage's load is left
* half on while PG is lifted to VDD.
xoff_out1 out1 OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only discharges the Miller capacitor; L 1 for low leakage at ff, 105 C
xoff_out1b out1b OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xoff_out1
xoff_pg PG ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts every mirror gate within microseconds, nothing to fight

* second stage
* The driver runs at the load mirror's VGS at 10 uA, so OUT1 rests within 5.5 mV of OUT1B and A
* within 20 uV of B at every corner.
xdrive_a PG out1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.8 l=4 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 5 uA a unit
xdrive_b PG out1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.8 l=4 ad=1.682 as=1.682 pd=12.18 ps=12.18

* bias the second stage's load
* The load follows I_PTAT through mirror_bank's bias diode, so the driver stays at the load mirror's
* current density over temperature. A load on the cascode line PC was tried first: PC sits 2.3 V
* below VDD at fast_hot, which left the load 106 mV over its Vdsat.
xcopy pl NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, copy of mirror_bank's bias diode
xbias_a pl pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, two load units
xbias_b pl pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current-source load
* Twenty copies of one diode unit give 10 uA.
xload_a PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA a unit
xload_b PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_c PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_d PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_e PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_f PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_g PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_h PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_i PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_j PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_k PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_l PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_m PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_o PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_q PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_r PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_s PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_t PG pl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed-forward from VDD into the load mirror
* Above the first pole the Miller capacitor ties PG to OUT1, and without this capacitor the load
* mirror holds OUT1 to VSS, so supply ripple lands in full on every mirror's VSG and only the loop
* gain removes it. Through this capacitor the mirror copies the ripple current of VDD into OUT1,
* where it charges the Miller capacitor by the same amount, so PG follows VDD. It matches the
* Miller capacitor because the two currents cancel only when the two capacitors are equal.
xforward VDD out1b sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, the Miller capacitor's size

* Miller compensation with its nulling resistor
* The resistor is about 2.5 times 1/gm of the driver, which puts the zero in the left half plane.
xmiller out1 nnull sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, crossover 0.60 to 0.72 MHz (loop bench)
xnull_a nnull nnull_1 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02 $ seven of r_ratio's units, 37 kohm
xnull_b nnull_1 nnull_2 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xnull_c nnull_2 nnull_3 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xnull_d nnull_3 nnull_4 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xnull_e nnull_4 nnull_5 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xnull_f nnull_5 nnull_6 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xnull_g nnull_6 PG VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
.ends error_amp
