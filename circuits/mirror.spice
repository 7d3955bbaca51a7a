* tail current mirror with enable and gate filter
.subckt mirror IBIAS EN TAIL NBIAS VDD VSS

* reference: 200 uA, one 5 um finger at l = 1 um for output resistance
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate filter: 6 kohm and the enable gate with 2.45 pF of MIM and about 1 pF of tail gate,
* about 25 ns, so the tail reaches 97% of its gate voltage within about 100 ns of EN at ss;
* reference noise above 6 MHz stays off the tail
xrf filter_in NBIAS VSS sky130_fd_pr__res_high_po w=1 l=18
xcf NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* enable gate in series with the filter: while EN is low it opens, so the reference keeps
* its full 200 uA and the detector sink its bias; the pmos half passes the 1.2 V reference
* gate at 1.62 V, where the nmos alone would not, and at 16 um adds about 1 kohm when cold
xpassn IBIAS EN filter_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp IBIAS enb filter_in VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* tail: 25 x the reference, 5.0 mA
xtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=125 l=1 nf=25
+ ad=18.13 as=19.58 pd=132.3 ps=142.9

* enable: en low pulls the filtered gate down, so the tail stops within a few ns
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffg NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mirror
