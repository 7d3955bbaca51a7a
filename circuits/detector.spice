* source-follower detector for the tank amplitude
.subckt detector TANKP TANKN BIAS EN VPEAK VDD VSS

* followers onto the upper node
* the sink keeps the follower on the higher side conducting through the whole cycle, so the node
* tracks the larger tank side instead of holding its crest. Its mean is then the tank's mean plus
* half the mean rectified differential swing, and the tank's common mode at twice the frequency
* averages out of it, where a crest hold would read the common mode at the crest.
* lvt, 1 um / 0.15 um: about 1 fF a side on the tank
xfp VDD TANKP upper VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn VDD TANKN upper VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: two units of 1/6 of the reference, about 60 uA, so the node keeps up with the falling
* side at 2.9 GHz
xsinka upper BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xsinkb upper BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* averaging: about 5.9 kohm and 54 fF, 0.3 ns, so the output settles well inside a frequency run
xfilter upper mean VSS sky130_fd_pr__res_high_po w=0.35 l=5
xfiltercap mean VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output follower: native, so the sinks below stay saturated at ss_cold_lv, and 8 um wide
* so that it settles the pin within a few ns
xbuffer VDD mean VPEAK VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xouta VPEAK BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutb VPEAK BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* offset replica: with EN low the still followers share the sink, while a running tank puts
* nearly all of it in one follower at a time. EN low adds three quarters of the sink (set in
* simulation, since the two share near each crossing), so the EN-low reading falls on the
* zero-swing intercept of the running readings.
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch: about 0.1 V at 45 uA, so the replica stays saturated at ss_cold_lv
xswitch upper enb replica VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica replica BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
+ ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends detector
