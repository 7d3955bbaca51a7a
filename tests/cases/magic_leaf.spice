* leaf, extracted by Magic
.subckt leaf TANKP TANKN TAIL WELL VSS
X0 TAIL TANKN TANKP VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.8 as=1.4 ps=8.8 w=8.5 l=0.15
X1 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.8 as=1.4 ps=8.8 w=17 l=0.15
X2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=8.8 as=1.4 ps=8.8 w=8.5 l=0.15
X3 TANKP anode sky130_fd_pr__cap_mim_m3_1 l=13.2 w=13.2
X4 TANKP anode sky130_fd_pr__cap_mim_m3_1 l=13.2 w=13.2
X5 anode WELL sky130_fd_pr__diode_pd2nw_05v5 perim=66 area=90
Cw0 TANKP VSS 4.06e-14
Cw1 TANKP anode 3.368e-14
Cw2 anode VSS 2.0e-15
.ends leaf
