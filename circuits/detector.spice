* source-follower peak detector for the tank amplitude
.subckt detector TANKP TANKN BIAS VPEAK VDD VSS

* followers: 2 um / 0.15 um conduct only near each crest, about 2 fF a side
* on the tank
xfp VDD TANKP VPEAK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn VDD TANKN VPEAK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold: about 0.47 pF, 2 mV ripple with the sink below
xch VPEAK VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* sink: 0.84 um / 1 um mirrors the reference down to about 30 uA, and stays on with EN low
xsink VPEAK BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends detector
