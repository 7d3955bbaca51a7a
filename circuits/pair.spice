* cross-coupled nmos pair
.subckt pair TANKP TANKN TAIL VSS

* 170 um / 0.15 um: gm about 31 mS at 2.5 mA and tt, gm/2 x Rp about 2.5 at code 7 and 0.5 V,
* 1.97 at ss_hot_hv; every 10 um more costs about 0.2% of coverage at the top of ss_hot_hv
* 20 fingers of 8.5 um, each fed from both ends through pads of two licons: about 16 ohm of gate
* resistance a side at tt (11.4 finger poly, 1.4 necks, 3.6 licons; doc/gate.rst), not in this netlist
* junctions as drawn: each finger owns half of a 0.33 um strip on either side,
* so ad = as = 0.165 w and pd = ps = w + 0.33 nf
xm1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=20
+ ad=28.05 as=28.05 pd=176.6 ps=176.6
xm2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=20
+ ad=28.05 as=28.05 pd=176.6 ps=176.6

* end dummies of the drawn row, gate on vss and both sides on tail
* lvs drops a dummy only when its gate is on the same net as its source and drain
xdummy1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=1
+ ad=1.4025 as=2.635 pd=8.83 ps=17.62
xdummy2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=1
+ ad=1.4025 as=2.635 pd=8.83 ps=17.62
.ends pair
