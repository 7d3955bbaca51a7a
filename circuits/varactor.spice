* junction varactors, ac-coupled, anodes biased from a vgs
.subckt varactor TANKP TANKN WELLP WELLN VDD VSS

* coupling: 16 x 29.4 um x 29.4 um, 27.7 pF a side, about 10 x the junction, so the
* junction sees most of the tank swing and the tuning range covers the band step
* at ss_cold_lv; units under the generator's 30 um limit
* top plate on the tank, bottom plate on the anode
xcp1 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp2 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp3 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp4 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp5 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp6 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp7 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp8 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp9 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp10 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp11 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp12 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp13 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp14 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp15 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcp16 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn1 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn2 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn3 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn4 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn5 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn6 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn7 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn8 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn9 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn10 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn11 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn12 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn13 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn14 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn15 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xcn16 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* pd2nw: 38 fingers of 3 um x 30 um a side, each ringed by its well tap, in one
* nwell a side with its own pin; the narrow finger keeps the well's spreading
* resistance near 0.4 ohm, where a 37.5 um square gave 9 ohm. the drawn fingers
* add about 9 fF each from anode to well, so fewer fingers buy the top band
* its frequency and more buy the top two bands their overlap at ss_hot_hv
* rs_int=0: the kit's series resistance is under a nanoohm, and the internal node it makes
* leaves an anode fed through 50 kohm with no solvable operating point
xdp anodep WELLP sky130_fd_pr__diode_pd2nw_05v5 area=3420 perim=2508 rs_int=0
xdn anoden WELLN sky130_fd_pr__diode_pd2nw_05v5 area=3420 perim=2508 rs_int=0

* anode bias: 50 kohm a side (57 kohm at ss_hot_hv) into vb's 10 kohm, so the anodes' common mode
* (2 x 30 to 35 pF through about 36 kohm) settles in a few us where 200 kohm into a 69 kohm divider
* took about 10 us (doc/settling.rst). their fm term stays 7 db or more under the leeson term at
* the four corners, less at two crossings (doc/crossings.rst)
xrap anodep VB VSS sky130_fd_pr__res_high_po w=0.35 l=49.31
xran anoden VB VSS sky130_fd_pr__res_high_po w=0.35 l=49.31

* vb from the vgs of a diode-connected nmos fed from vdd through 2 x 107, about 5 uA
xrb1 VDD mid VSS sky130_fd_pr__res_high_po w=0.35 l=107
xrb2 mid VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
* w=10 l=2 sets vb near 0.63 V at tt, with about 10 kohm of source resistance. a vgs falls
* when slow and hot, where the top band needs more reverse bias, rises when fast and cold,
* where the bottom band does, and hardly follows vdd as a divider did
xvb VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.7 pF decoupling: vb noise is common to both anodes but moves the frequency
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

.ends varactor
