* vco core: pair, tail mirror, varactors and band bank
.subckt core TANKP TANKN VCTRL IBIAS EN BAND0 BAND1 BAND2 NBIAS VDD VSS
xpair TANKP TANKN TAIL VSS pair
xmirror IBIAS EN TAIL NBIAS VDD VSS mirror
xvaractor TANKP TANKN VCTRL VDD VSS varactor
xbank TANKP TANKN BAND0 BAND1 BAND2 VDD VSS bank

* estimated wire loads until drawn: tank rails 150 um of met4 and met5 a side
cwirep TANKP VSS 40f
cwiren TANKN VSS 40f
cwiret TAIL VSS 30f
.ends core
