* 3-bit binary mim band bank with differential nmos switches
.subckt bank TANKP TANKN BAND0 BAND1 BAND2 VDD VSS
* side of one mim unit in um; layout/bank.tcl draws it from its unit_side, which must match
.param unit=13.2

* lsb step 0.33 pF a side at tt here and 0.32 pF on the drawn bank, bit 1 two units, bit 2
* four; a larger unit costs the top two bands their overlap at ss_hot_hv, a smaller one the
* bottom of ff_cold_lv
* switch 40 um a unit: q of the bit-0 branch about 19 at tt and 14 at ss_hot_hv, on;
* wider switches add off-state capacitance, which sets the top of the worst corner. the
* drawn strips, straps and vias add about 3.7, 2.5 and 1.8 ohm to the 19, 9.5 and 4.8 ohm
* of the three switches at tt; the capacitance-only extraction leaves them out of every q
xc0p TANKP s0p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc0n TANKN s0n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* each switch is two halves with their drain ends on opposite nodes, so both
* switch nodes get the same strips. junctions follow the drawn 10 um fingers
xs0p s0p BAND0 s0n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=6.2 as=3.3 pd=41.24 ps=20.66
xs0n s0n BAND0 s0p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=6.2 as=3.3 pd=41.24 ps=20.66

xc1p1 TANKP s1p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc1p2 TANKP s1p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc1n1 TANKN s1n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc1n2 TANKN s1n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs1p s1p BAND1 s1n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=9.5 as=6.6 pd=61.9 ps=41.32
xs1n s1n BAND1 s1p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=9.5 as=6.6 pd=61.9 ps=41.32

xc2p1 TANKP s2p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2p2 TANKP s2p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2p3 TANKP s2p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2p4 TANKP s2p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2n1 TANKN s2n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2n2 TANKN s2n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2n3 TANKN s2n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc2n4 TANKN s2n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs2p s2p BAND2 s2n VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
+ ad=16.1 as=13.2 pd=103.22 ps=82.64
xs2n s2n BAND2 s2p VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
+ ad=16.1 as=13.2 pd=103.22 ps=82.64

* switch-node bias: 0 V when on, vdd/2 when off, so at 1.98 V the top band's
* swing takes an off switch to about 1.7 V from drain to gate, under its 1.95 V
xb0 BAND0 off0 VDD VMID VSS biasinv
xb1 BAND1 off1 VDD VMID VSS biasinv
xb2 BAND2 off2 VDD VMID VSS biasinv
* 20 kohm: a hundred times the 0.39 pF reactance at 2.4 GHz, so the bias costs no q
xr0p s0p off0 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xr0n s0n off0 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xr1p s1p off1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xr1n s1n off1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xr2p s2p off2 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xr2n s2n off2 VSS sky130_fd_pr__res_high_po w=0.35 l=21

* vmid = vdd/2 from 2 x 50 kohm, mim decoupled
xrm1 VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=53
xrm2 VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53
xcm VMID VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bank

* inverter supplied from vmid: its high level is vdd/2
.subckt biasinv IN OUT VDD VMID VSS
xp OUT IN VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends biasinv
