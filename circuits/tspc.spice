* true single-phase clock divide-by-2, output fed back as data
.subckt tspc CLK OUT VDD VSS

* p latch, transparent while CLK is low
* 1 um pmos stack: settles within half a 3.2 GHz period at ss_cold_lv
xmp1 first_stack OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 first CLK first_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 um: the pull-down works without a series clock device
xmn1 first OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage, evaluates while CLK is high
* 1 um: precharge within the low half period
xmp3 second CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um stack: discharges the second node before the third stage samples it
xmn2 second first second_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 second_stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n latch driving the output and the next stage clock
* 1 um: drives the next stage clock input and the feedback, about 6 fF
xmp4 OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 OUT CLK third_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 third_stack second VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_first first VSS 0.3f
cwire_second second VSS 0.3f
cwire_out OUT VSS 0.5f
.ends tspc
