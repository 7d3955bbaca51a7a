* LO buffer, one AC-coupled self-biased inverter chain per tank side
.subckt buffer TANKP TANKN EN LOP LON VDD VSS

* positive side
* 8 x 8 um, 128 fF: about 9 times the inverter input, so the gate sees 0.9 of the tank swing
xcouple_p TANKP gate_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* about 38 kohm: high-pass corner near 30 MHz with the coupling cap
xbias_p first_p gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=40
* holds the input high while EN is low, so the chain rests with no current
xpull_p gate_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.15 um rather than 0.5 um: the thresholds add up to about VDD at ss_cold_lv, and the
* 0.5 um inverter did not switch at 2.4 GHz with 0.25 V peak on the tank at tt, nor with
* 0.4 V at ss_cold_lv
* 12 um / 4 um, two fingers: 15 fF on the tank, and the halved drain junction lets it swing
* rail to rail from 0.3 V peak at ss_cold_lv
xmp1_p first_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmn1_p first_p gate_p foot_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2 um: enable footer, off while EN is low
xmf_p foot_p EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.1 um / 0.7 um: light load on the first stage, which has little gain when cold and slow
xmp2_p second_p first_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2_p second_p first_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* taper of 3.5, p/n of 3 for equal edges at tt
xmp3_p third_p second_p VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xmn3_p third_p second_p VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
* 22 um / 7.5 um: 51 ps edges into 100 fF and the divider input at tt
xmp4_p LOP third_p VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
xmn4_p LOP third_p VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=4 ad=1.0875 as=1.63125 pd=8.66 ps=12.99

* negative side, same sizes
xcouple_n TANKN gate_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xbias_n first_n gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=40
xpull_n gate_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1_n first_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmn1_n first_n gate_n foot_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmf_n foot_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2_n second_n first_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2_n second_n first_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmp3_n third_n second_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xmn3_n third_n second_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xmp4_n LON third_n VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
xmn4_n LON third_n VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=4 ad=1.0875 as=1.63125 pd=8.66 ps=12.99

* estimated wire loads
cwire_gate_p gate_p VSS 1f
cwire_first_p first_p VSS 1f
cwire_second_p second_p VSS 1f
cwire_third_p third_p VSS 2f
cwire_lop LOP VSS 3f
cwire_gate_n gate_n VSS 1f
cwire_first_n first_n VSS 1f
cwire_second_n second_n VSS 1f
cwire_third_n third_n VSS 2f
cwire_lon LON VSS 3f
.ends buffer
