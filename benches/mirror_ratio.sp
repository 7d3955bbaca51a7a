tail mirror ratio with the tail held at 0.6 V and 1.2 V, and the tail left with enable low
vdd vdd 0 {vdd}
iibias vdd ibias 200u
ven en 0 {vdd}
vtail tail 0 0.6
xmirror ibias en tail nbias vdd 0 mirror

* each op starts a new plot, so every figure is printed before the next run
.control
save v(ibias) v(nbias) i(vtail)
op
let reference_v = v(ibias)
let ratio = -i(vtail) / 200e-6
echo "diag: reference gate at $&reference_v V"
echo "ratio = $&ratio"

alter vtail dc = 1.2
op
let ratio_1v2 = -i(vtail) / 200e-6
echo "ratio_1v2 = $&ratio_1v2"

alter ven dc = 0
op
let off_ua = -i(vtail) * 1e6
let off_nbias_mv = v(nbias) * 1e3
echo "diag: tail current with enable low $&off_ua uA, nbias at $&off_nbias_mv mV"
.endc
.end
