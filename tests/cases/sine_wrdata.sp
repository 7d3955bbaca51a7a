differential sine written by wrdata
vp tankp 0 sin(1.8 0.4 2.4g)
vn tankn 0 sin(1.8 -0.4 2.4g)
rp tankp 0 1k
rn tankn 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1p 10n 0 5p
wrdata sine.txt v(tankp) v(tankn)
.endc
.end
