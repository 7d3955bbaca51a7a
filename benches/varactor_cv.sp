varactor large-signal capacitance per side at 2.4 GHz
vdd vdd 0 {vdd}
vctrl vctrl 0 0.5

* well resistance as the core carries it
.include $ROOT/circuits/core.spice
xwellp wellp vctrl well
xwelln welln vctrl well

* tank pins driven differentially about the supply, 0.35 V peak a side
vtankp drivep 0 sin({vdd} 0.35 2.4g 0 0 0)
vtankn driven 0 sin({vdd} 0.35 2.4g 0 0 180)
rtankp drivep tankp 1
rtankn driven tankn 1

xvaractor tankp tankn wellp welln vdd 0 varactor

.control
save i(vtankp) i(vtankn) v(xvaractor.anodep) v(xvaractor.anoden) v(xvaractor.vb)
let omega = 2 * pi * 2.4e9
let drive = 0.35

* the anodes start from the operating point: they rectify with a time constant of microseconds,
* so they barely move in 6 ns. 10 whole cycles are measured after 5.
foreach control 0.5 1.3
  alter vctrl dc = $control
  tran 0.5p 6.25n 2.0833333333n 0.5p
  let anode_v = v(xvaractor.anodep)[0]
  let vb_v = v(xvaractor.vb)[0]
  echo "diag: vctrl $control V, anodep $&anode_v V, vb $&vb_v V at the start of the window"
  linearize i(vtankp) i(vtankn)

  * current into each pin, in phase with the slope of its drive
  let phase = cos(omega * time)
  let qp = integ(-i(vtankp) * phase)
  let qn = integ(i(vtankn) * phase)
  let last = length(time) - 1
  let window = time[last] - time[0]
  let cp = 2 * qp[last] / window / (omega * drive)
  let cn = 2 * qn[last] / window / (omega * drive)
  let c_side = (cp + cn) / 2 * 1e15
  echo "diag: vctrl $control V, tankp $&cp F, tankn $&cn F"
  if $control = 0.5
    set c_low = "$&c_side"
  else
    set c_high = "$&c_side"
  end
end

* c_low_ff at VCTRL 0.5 V, c_high_ff at 1.3 V
let c_swing_ff = $c_low - $c_high
let c_ratio = $c_low / $c_high
echo "c_low_ff = $c_low"
echo "c_high_ff = $c_high"
echo "c_swing_ff = $&c_swing_ff"
echo "c_ratio = $&c_ratio"
.endc
.end
