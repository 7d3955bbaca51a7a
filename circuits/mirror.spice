* tail current mirror with enable and gate filter
.subckt mirror IBIAS EN TAIL NBIAS VDD VSS

* reference: 200 uA, one 5 um finger at l = 1 um for output resistance, drawn in the tail's row;
* junctions follow the row, each strip shared by two fingers split between them
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=0.725 as=0.725 pd=5.29 ps=5.29

* gate filter: 6 kohm and the enable gate with 2.45 pF of MIM and about 1 pF of tail gate (the
* kit's tt cgg of the 33 fingers at 1.15 V is 0.98 pF, before wiring), about 25 ns, so the tail
* reaches 97% of its gate voltage within about 100 ns of EN at ss;
* reference noise above 6 MHz stays off the tail
xrf filter_in NBIAS VSS sky130_fd_pr__res_high_po w=1 l=18
* the mim is two equal units, since the kit's generator draws at most 30 um a side
xcfa NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
xcfb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75

* enable gate in series with the filter: while EN is low it opens, so the reference keeps
* its full 200 uA and the detector sink its bias; the pmos half passes the 1.2 V reference
* gate at 1.62 V, where the nmos alone would not, and at 16 um adds about 1 kohm when cold
xpassn IBIAS EN filter_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp IBIAS enb filter_in VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=4.96 as=2.64 pd=33.24 ps=16.66

* tail: 33 x the reference, 6.6 mA, for the swing with the tank's losses in (about 0.66 V at the
* start-up point at ss_hot_hv needs about 6.65 mA); 16 fingers on one side of the reference and
* 17 on the other keep the reference on the middle finger of the row
xtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=165 l=1 nf=33
+ ad=23.925 as=23.925 pd=174.57 ps=174.57

* row dummies that keep a drain: the one that shares the reference drain strip, and the end
* finger on the tail side; the end finger on the vss side is shorted and has no entry
xdumref IBIAS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=0.725 as=0.725 pd=5.29 ps=5.29
xdumtail TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=0.725 as=1.45 pd=5.29 ps=10.58

* enable: en low pulls the filtered gate down, so the tail stops within a few ns
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffg NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mirror
