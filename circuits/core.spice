* vco core: pair, tail mirror, varactors and band bank
.subckt core TANKP TANKN VCTRL IBIAS EN BAND0 BAND1 BAND2 NBIAS VDD VSS
xpair TANKP TANKN TAIL VSS pair
xmirror IBIAS EN TAIL NBIAS VDD VSS mirror
xvaractor VARP VARN WELLP WELLN VDD VSS varactor
xbank RAILP RAILN BAND0 BAND1 BAND2 VDD VSS bank

* estimated tank rails from the floorplan: met5, 15 um wide, 250 um from the pins past the
* bank to the far end of the varactor, 0.475 ohm end to end at 28.5 mohm/sq. the bank's charge
* current spreads along its part, so a third of the rail stands in series with it, and the
* varactor hangs at the far end behind all of it
rrailp TANKP RAILP {rm5*5.61} tc1=3.5e-3
rrailn TANKN RAILN {rm5*5.61} tc1=3.5e-3
rvarp RAILP VARP {rm5*11.05} tc1=3.5e-3
rvarn RAILN VARN {rm5*11.05} tc1=3.5e-3
cwirep TANKP VSS 20f
cwiren TANKN VSS 20f
cwirerailp RAILP VSS 20f
cwirerailn RAILN VSS 20f
cwirevarp VARP VSS 20f
cwirevarn VARN VSS 20f
cwiret TAIL VSS 30f

xwellp WELLP VCTRL well
xwelln WELLN VCTRL well

.ends core

* estimated nwell resistance of each varactor side, from the drawn leaf: the open well
* between anode and tap, and the well pinched under the p+ anode, which the kit does not
* document, taken at twice rnw, the pessimistic end. the drawn straps and via stacks add
* 0.29 ohm that a capacitance-only extraction leaves out. nwell's tc1 and tc2 on the whole.
* benches/varactor_cv.sp takes the same subcircuit
.subckt well WELL VCTRL
rwell WELL VCTRL {rnw*4.82e-4+0.29} tc1=1.483e-3 tc2=7.824e-6
.ends well
