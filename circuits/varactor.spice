* junction varactors, ac-coupled, anodes biased near vdd/3
.subckt varactor TANKP TANKN VCTRL VDD VSS

* coupling: 6 x 32.2 um x 32.2 um, 12.6 pF a side, about 4 x the diode
xcp1 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcp2 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcp3 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcp4 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcp5 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcp6 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn1 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn2 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn3 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn4 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn5 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcn6 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2

* pd2nw: 4 x 37.5 um x 37.5 um a side, about 3.3 pF at 0.7 V reverse
* rs_int=0: the kit's series resistance is under a nanoohm, and the internal node it makes
* leaves an anode fed through 200 kohm with no solvable operating point; the kit's own
* esd variant passes the same value
xdp1 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdp2 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdp3 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdp4 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdn1 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdn2 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdn3 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0
xdn4 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1406 perim=150 rs_int=0

* anode bias: 200 kohm keeps the fm noise corner near 70 kHz
xrap anodep VB VSS sky130_fd_pr__res_high_po w=0.35 l=215
xran anoden VB VSS sky130_fd_pr__res_high_po w=0.35 l=215

* vb = vdd/3 from 2 x 100 kohm over 100 kohm
xrb1 VDD mid VSS sky130_fd_pr__res_high_po w=0.35 l=107
xrb2 mid VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
xrb3 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=107
* 2 pF decoupling: vb noise is common to both anodes but moves the frequency
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends varactor
