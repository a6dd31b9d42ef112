* R_c stand-in for the ctat_gen benches

* 67 high-po units of w=1.41 l=22.02, about 358 kohm, as in r_ratio
.subckt rc_load top VSS
xr01 top n1 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr02 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr03 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr04 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr05 n4 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr06 n5 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr07 n6 n7 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr08 n7 n8 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr09 n8 n9 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr10 n9 n10 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr11 n10 n11 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr12 n11 n12 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr13 n12 n13 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr14 n13 n14 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr15 n14 n15 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr16 n15 n16 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr17 n16 n17 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr18 n17 n18 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr19 n18 n19 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr20 n19 n20 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr21 n20 n21 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr22 n21 n22 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr23 n22 n23 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr24 n23 n24 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr25 n24 n25 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr26 n25 n26 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr27 n26 n27 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr28 n27 n28 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr29 n28 n29 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr30 n29 n30 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr31 n30 n31 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr32 n31 n32 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr33 n32 n33 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr34 n33 n34 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr35 n34 n35 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr36 n35 n36 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr37 n36 n37 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr38 n37 n38 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr39 n38 n39 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr40 n39 n40 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr41 n40 n41 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr42 n41 n42 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr43 n42 n43 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr44 n43 n44 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr45 n44 n45 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr46 n45 n46 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr47 n46 n47 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr48 n47 n48 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr49 n48 n49 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr50 n49 n50 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr51 n50 n51 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr52 n51 n52 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr53 n52 n53 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr54 n53 n54 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr55 n54 n55 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr56 n55 n56 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr57 n56 n57 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr58 n57 n58 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr59 n58 n59 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr60 n59 n60 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr61 n60 n61 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr62 n61 n62 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr63 n62 n63 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr64 n63 n64 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr65 n64 n65 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr66 n65 n66 VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
xr67 n66 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=22.02
.ends rc_load
