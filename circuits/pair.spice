* cross-coupled nmos pair
.subckt pair TANKP TANKN TAIL VSS

* 195.2 um / 0.15 um with the 6.6 mA tail of circuits/mirror.spice, to hold the loop gain of the
* re-centred design against the tank capacitance that the gate resistance adds: gm about 42 mS at
* 3.3 mA and tt in the kit's model (gm/Id 12.7, moderate inversion), against 31.8 mS for the
* 170 um of 8.5 um fingers at 2.5 mA; the macro's loop gain and coverage at this size are not run yet
* 40 fingers of 4.88 um, each fed from both ends through pads of two licons: about 5.8 ohm of gate
* resistance a side at tt (3.3 finger poly, 0.7 necks, 1.8 licons; doc/gate.rst), not in this netlist
* but in the one that layout/netlist.py writes from the extraction (7.1 ohm, the high end); against
* 20 fingers of 8.5 um it cuts what the gate adds to the pair bench's c_diff from 72 to 34 fF (tt)
* junctions as drawn: each finger owns half of a 0.33 um strip on either side,
* so ad = as = 0.165 w and pd = ps = w + 0.33 nf
xm1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8 w=195.2 l=0.15 nf=40
+ ad=32.208 as=32.208 pd=208.4 ps=208.4
xm2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 w=195.2 l=0.15 nf=40
+ ad=32.208 as=32.208 pd=208.4 ps=208.4

* end dummies of the drawn row, gate on vss and both sides on tail
* lvs drops a dummy only when its gate is on the same net as its source and drain
xdummy1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=4.88 l=0.15 nf=1
+ ad=0.8052 as=1.5128 pd=5.21 ps=10.38
xdummy2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=4.88 l=0.15 nf=1
+ ad=0.8052 as=1.5128 pd=5.21 ps=10.38
.ends pair
