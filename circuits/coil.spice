* bench model of the 2 nH differential coil, outside the drawn core
.subckt coil TANKP TANKN VDD

* q = 10 at 2.40 GHz: 2 pi 2.4 GHz x 1 nH / 1.508 ohm
lp TANKP p_mid 1n
rp p_mid VDD 1.508
ln TANKN n_mid 1n
rn n_mid VDD 1.508
.ends coil
