* Sapflat logic supply detector

.subckt vddd_detect VDD VDDD VSS ABSENT
* pull ABSENT up from VDD
* Four 0.42/20 devices in series pass about 0.4 uA, the detector's only static current.
xbleed1 bleed1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, four in series
xbleed2 bleed2 VSS bleed1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed3 bleed3 VSS bleed2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed4 ABSENT VSS bleed3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull ABSENT down once VDDD is up
xsense ABSENT VDDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the bleed with VDDD a little above its threshold

* estimated wire loads until the detector is drawn
* ABSENT runs to the twelve shifters, about 150 um near 0.1 fF/um.
cwire_absent ABSENT VSS 15f
.ends vddd_detect
