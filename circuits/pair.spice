* cross-coupled nmos pair
.subckt pair TANKP TANKN TAIL VSS

* 200 um / 0.15 um: gm about 40 mS at 2.5 mA, gm/2 x Rp >= 2.5 at code 7, tt
* 20 fingers of 10 um keep the gate resistance low
xm1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20
+ ad=30.45 as=31.9 pd=220.3 ps=242.3
xm2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20
+ ad=30.45 as=31.9 pd=220.3 ps=242.3
.ends pair
