* vco core: pair, tail mirror, varactors and band bank
.subckt core TANKP TANKN VCTRL IBIAS EN BAND0 BAND1 BAND2 NBIAS VDD VSS
xpair TANKP TANKN TAIL VSS pair
xmirror IBIAS EN TAIL NBIAS VDD VSS mirror
xvaractor RAILP RAILN WELLP WELLN VDD VSS varactor
xbank RAILP RAILN BAND0 BAND1 BAND2 VDD VSS bank

* estimated tank rails from the floorplan: met5, 15 um wide, 250 um from the pins past the
* bank to the far end of the varactor, 0.475 ohm end to end; the charge current of the bank
* and varactor spreads along the rail, so a third of that stands in series with them
rrailp TANKP RAILP 0.16
rrailn TANKN RAILN 0.16
cwirep TANKP VSS 20f
cwiren TANKN VSS 20f
cwirerailp RAILP VSS 20f
cwirerailn RAILN VSS 20f
cwiret TAIL VSS 30f

* estimated nwell spreading resistance of each varactor side: 38 fingers 3 um wide and 30 um
* long, tapped on both long edges, are rnw x 3 / (12 x 30 x 38) squares, and the drawn
* well straps add about 0.1 ohm that a capacitance-only extraction leaves out
rwellp WELLP VCTRL {rnw*2.193e-4+0.1}
rwelln WELLN VCTRL {rnw*2.193e-4+0.1}

.ends core
