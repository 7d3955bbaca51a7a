* divide-by-16 for the PLL feedback clock
.subckt divider CLK EN DIVOUT VDD VSS

* clock gate: EN low holds the first stage clock high
* 6 um pmos, 4 um nmos stack: full-swing clock edges at 3.2 GHz at ss_cold_lv
xmpa clocked CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 1 um: static enable path
xmpb clocked EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna clocked CLK gate_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb gate_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ripple chain
xhalf clocked half VDD VSS tspc
xquarter half quarter VDD VSS tspc
xeighth quarter eighth VDD VSS tspc
xsixteenth eighth sixteenth VDD VSS tspc

* output inverter
* 3 um / 1 um: sub-ns edges into a logic input and the route to the counter
xmpo DIVOUT sixteenth VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmno DIVOUT sixteenth VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_clocked clocked VSS 1f
cwire_half half VSS 1f
cwire_quarter quarter VSS 1f
cwire_eighth eighth VSS 1f
cwire_sixteenth sixteenth VSS 1f
cwire_divout DIVOUT VSS 2f
.ends divider
