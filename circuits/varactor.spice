* junction varactors, ac-coupled, anodes biased near vdd/3
.subckt varactor TANKP TANKN VCTRL VDD VSS

* coupling: 6 x 30 um x 30 um, 11 pF a side, about 4 x the diode
xcp1 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp3 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp4 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp5 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp6 TANKP anodep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn4 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn5 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn6 TANKN anoden sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pd2nw: 4 x 35 um x 35 um a side, about 2.9 pF at 0.7 V reverse
xdp1 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdp2 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdp3 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdp4 anodep VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdn1 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdn2 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdn3 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140
xdn4 anoden VCTRL sky130_fd_pr__diode_pd2nw_05v5 area=1225 pj=140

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
