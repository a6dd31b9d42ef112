* Sapflat logic supply detector

.subckt vddd_detect VDD VDDD VSS ABSENT OFF
* pull ABSENT up from VDD
* Four 0.42/20 devices in series pass about 0.4 uA, the detector's only static current.
xbleed1 bleed1 VSS bleed0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, four in series
xbleed2 bleed2 VSS bleed1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed3 bleed3 VSS bleed2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed4 ABSENT VSS bleed3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cut the bleed while powered down
* The cut latches OFF through ABSENT, so a path gated by VDDD stays beside it: it passes only a
* trickle while VDDD is up and the whole bleed once VDDD is lost, and ABSENT then rises, clears
* OFF and restores the reference on VDD alone. One 0.42/20 device there passed 190 nA at fast_hot
* with VDDD up (enable), most of the powered-down current.
xbleed_cut bleed0 OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1 drops a few mV of the bleed when on
xbleed_keep1 keep1 VDDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trickle path, four in series
xbleed_keep2 keep2 VDDD keep1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed_keep3 keep3 VDDD keep2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed_keep4 bleed0 VDDD keep3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull ABSENT down once VDDD is up
xsense ABSENT VDDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the bleed with VDDD a little above its threshold

* estimated wire loads until the detector is drawn
* ABSENT runs to the fourteen shifters, about 170 um near 0.1 fF/um.
cwire_absent ABSENT VSS 17f
.ends vddd_detect
