pair differential admittance at 2.4 GHz, 5 mA tail
vdd vdd 0 {vdd}
itail tail 0 5m

* drains held at the supply; 1 mH is open at 2.4 GHz
lp vdd tankp 1m
ln vdd tankn 1m

* 1 A ac test current into tankp, out of tankn
itest tankn tankp dc 0 ac 1
xpair tankp tankn tail 0 pair

.control
save v(tankp) v(tankn) v(tail)
op
let tail_v = v(tail)
echo "diag: tail at $&tail_v V"
ac lin 1 2.4g 2.4g
let admittance = 1 / (v(tankp) - v(tankn))
let g_neg_ms = -real(admittance) * 1e3
let c_diff_ff = imag(admittance) / (2 * pi * 2.4e9) * 1e15
echo "g_neg_ms = $&g_neg_ms"
echo "c_diff_ff = $&c_diff_ff"
.endc
.end
