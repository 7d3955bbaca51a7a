* ALMO top level: vco core, LO buffer, divide-by-16 and peak detector
* the coil sits outside the macro, between TANKP, TANKN and VDD
.subckt almo TANKP TANKN VCTRL IBIAS EN BAND0 BAND1 BAND2 LOP LON DIVOUT VPEAK VDD VSS
xcore TANKP TANKN VCTRL IBIAS EN BAND0 BAND1 BAND2 NBIAS VDD VSS core
xbuffer TANKP TANKN EN LOP LON VDD VSS buffer
* the divider takes LOP, which is rail to rail
xdivider LOP EN DIVOUT VDD VSS divider
* 2.8 um x 2.8 um, about 16 fF: the divider's clock-gate input, so LON matches LOP
xdummy LON VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xdetector TANKP TANKN IBIAS EN VPEAK VDD VSS detector

* estimated wire loads until drawn: 60 um of met2 from buffer to divider, 40 um to each pin
cwire_lop LOP VSS 8f
cwire_lon LON VSS 8f
cwire_divout DIVOUT VSS 5f
cwire_vpeak VPEAK VSS 5f
cwire_nbias NBIAS VSS 10f
.ends almo
