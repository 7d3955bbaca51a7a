* cross-coupled nmos pair
.subckt pair TANKP TANKN TAIL VSS

* 170 um / 0.15 um with the 6.6 mA tail of circuits/mirror.spice: the pair bench with its tail
* at 6.65 mA gives 16.7 mS of negative conductance at ss_hot_hv (13.9 at its own 5 mA). a wider pair would add more tank capacitance than
* the coverage can give, and short fingers already give 10% more gm than 8.5 um ones in the kit's
* model (a different model bin)
* 40 fingers of 4.25 um, each fed from both ends through pads of two licons: about 5.4 ohm of gate
* resistance a side at tt, not in this netlist but in the one that layout/netlist.py writes from the
* extraction; against 20 fingers of 8.5 um it takes 36 fF off the pair bench's c_diff (doc/gate.rst)
* junctions as drawn: each finger owns half of a 0.33 um strip on either side,
* so ad = as = 0.165 w and pd = ps = w + 0.33 nf
xm1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=40
+ ad=28.05 as=28.05 pd=183.2 ps=183.2
xm2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=40
+ ad=28.05 as=28.05 pd=183.2 ps=183.2

* end dummies of the drawn row, gate on vss and both sides on tail
* lvs drops a dummy only when its gate is on the same net as its source and drain
xdummy1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 nf=1
+ ad=0.70125 as=1.3175 pd=4.58 ps=9.12
xdummy2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 nf=1
+ ad=0.70125 as=1.3175 pd=4.58 ps=9.12
.ends pair
