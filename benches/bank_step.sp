band bank capacitance step from code 0 to code 1 at 2.4 GHz
vdd vdd 0 {vdd}

* tank pins held at the coil's centre-tap level, driven differentially
vtankp tankp 0 dc {vdd} ac 0.5
vtankn tankn 0 dc {vdd} ac 0.5 180

* band code through 100 ohm, all low until altered
vband0 band0src 0 0
vband1 band1src 0 0
vband2 band2src 0 0
rband0 band0src band0 100
rband1 band1src band1 100
rband2 band2src band2 100

xbank tankp tankn band0 band1 band2 vdd 0 bank

.control
save v(vdd) v(tankp) v(tankn) i(vtankp) i(vtankn)
op
let supply = v(vdd)
set supply = $&supply

* per side is twice the differential admittance
ac lin 1 2.4e9 2.4e9
let yside = (i(vtankn) - i(vtankp)) / (v(tankp) - v(tankn))
set code0 = $curplot

alter vband0 dc = $supply
ac lin 1 2.4e9 2.4e9
let yside = (i(vtankn) - i(vtankp)) / (v(tankp) - v(tankn))
set code1 = $curplot

alter vband1 dc = $supply
alter vband2 dc = $supply
ac lin 1 2.4e9 2.4e9
let yside = (i(vtankn) - i(vtankp)) / (v(tankp) - v(tankn))
set code7 = $curplot

let omega = 2 * pi * 2.4e9
let c0_ff = imag({$code0}.yside) / omega * 1e15
let c1_ff = imag({$code1}.yside) / omega * 1e15
let c7_ff = imag({$code7}.yside) / omega * 1e15
let step_ff = c1_ff - c0_ff

* the bit 0 branch alone, as the admittance that code 1 adds
let branch = {$code1}.yside - {$code0}.yside
let q_bit0 = imag(branch) / real(branch)

echo "diag: bit 0 branch q $&q_bit0 at 2.4 GHz"
echo "step_ff = $&step_ff"
* the whole bank a side with every switch off and every switch on, from the same runs
echo "c_code0_ff = $&c0_ff"
echo "c_code7_ff = $&c7_ff"
.endc
.end
