start-up from enable with tank noise only, code 4, vctrl 0.9 V
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/almo.spice
.include $ROOT/circuits/coil.spice

* supply, bias and control
vdd vdd 0 {vdd}
iibias vdd ibias 200u
ribias vdd ibias 100k
cibias vdd ibias 1p
vvctrl vctrlsrc 0 0.9
rvctrl vctrlsrc vctrl 1k

* enable at 20 ns, band code 4
ven ensrc 0 pwl(0 0 20n 0 20.05n {vdd})
ren ensrc en 100
vbandhigh bandhighsrc 0 {vdd}
vbandlow bandlowsrc 0 0
rband0 bandlowsrc band0 100
rband1 bandlowsrc band1 100
rband2 bandhighsrc band2 100

* macro, coil and mixer-input loads
xalmo tankp tankn vctrl ibias en band0 band1 band2 lop lon divout vpeak vdd 0 almo
xcoil tankp tankn vdd coil
xloadp lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadn lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* tester pin on the detector output, estimated
cvpeak vpeak 0 2p

* tank thermal noise at 27 C, 4kT/Rp with Rp 300 ohm differential
* each gaussian sample is held for noise_hold, so the noise bandwidth is 1/(2 noise_hold);
* 50 ps keeps the density within 5% up to 2.4 GHz and needs a quarter fewer time points than 20 ps
.param noise_hold=50p
.param noise_rms={sqrt(4*1.380649e-23*300.15/300/(2*noise_hold))}
inoise tankp tankn dc 0 trrandom(2 {noise_hold} 0 {noise_rms} 0)

.control
save v(vdd) v(tankp) v(tankn) v(en) v(vpeak)
* 600 ns: the peak settles with a time constant of about 36 ns and is within 0.01% of its final value by
* about 430 ns at the slowest corner (ss_cold_lv), so 600 ns leaves about five time constants for netlist changes
tran 10p 600n 0 5p

let diff = v(tankp) - v(tankn)
let stop = time[length(time) - 1]
let window = 10n

let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2
let enable = -1
meas tran enable when v(en)=$&half rise=1 > /dev/null
if enable lt 0
  echo "error: EN never rose"
  quit 1
end

* tank period near the end
let periodstart = stop - 2 * window
let first = -1
let eleventh = -1
meas tran first when diff=0 rise=1 td=$&periodstart > /dev/null
meas tran eleventh when diff=0 rise=11 td=$&periodstart > /dev/null
if first lt 0 or eleventh lt 0
  echo "error: the tank is not oscillating at the end of the run"
  quit 1
end
let period = (eleventh - first) / 10

* mean differential peak, cycle by cycle, in a window 50 ns before the end and in the last one
let earlier = 0
let final = 0
foreach windowend 50n 0
  let from = stop - $windowend - window
  let cycles = floor(window / period) - 1
  let crests = 0
  let cycle = 0
  while cycle lt cycles
    let edge = cycle + 1
    let nextedge = cycle + 2
    let ta = -1
    let tb = -1
    meas tran ta when diff=0 rise=$&edge td=$&from > /dev/null
    meas tran tb when diff=0 rise=$&nextedge td=$&from > /dev/null
    let high = -1
    let low = 1
    if ta gt 0 and tb gt 0
      meas tran high max diff from=$&ta to=$&tb > /dev/null
      meas tran low min diff from=$&ta to=$&tb > /dev/null
    end
    if high lt 0 or low gt 0
      echo "error: no crest in tank cycle $&edge after $&from s"
      quit 1
    end
    let crests = crests + (high - low) / 2
    let cycle = cycle + 1
  end
  let earlier = final
  let final = crests / cycles
end
if final lt 0.1
  echo "error: the tank did not start, final peak $&final V"
  quit 1
end
let drift = (final - earlier) / final * 100
* with a 36 ns time constant a drift of 0.03% over 50 ns leaves about 0.01% still to come; a peak read
* 0.035% low moved the 90% point by a tank cycle (0.46 ns at ss_hot_hv); settled runs drift by 0.013% at most
if abs(drift) gt 0.03
  echo "error: the peak still moves $&drift % in the last 50 ns, so the run is too short"
  quit 1
end

* first cycle at 90% of the final peak
let level = 0.9 * final
let reached = -1
meas tran reached when diff=$&level rise=1 td=$&enable > /dev/null
if reached lt 0
  echo "error: the tank never reached $&level V"
  quit 1
end

let startup_ns = (reached - enable) * 1e9
let swing_v = final
echo "diag: final peak moved $&drift % over the last 50 ns"
echo "startup_ns = $&startup_ns"
echo "swing_v = $&swing_v"
.endc
.end
