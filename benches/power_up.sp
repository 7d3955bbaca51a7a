power-up with en low: the varactor anodes after a 10 ns vdd ramp, code 3, vctrl 1.3 v
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/almo.spice
.include $ROOT/circuits/coil.spice

* supply and bias current ramp together from 100 ns to 110 ns
vdd vdd 0 pwl(0 0 100n 0 110n {vdd})
iibias vdd ibias pwl(0 0 100n 0 110n 200u)
ribias vdd ibias 100k
cibias vdd ibias 1p

* vctrl at the top of its range, where the junctions clamp the anodes highest
.param vctrl=1.3
vvctrl vctrlsrc 0 {vctrl}
rvctrl vctrlsrc vctrl 1k

* en low throughout, band code 3
ven ensrc 0 0
ren ensrc en 100
vbandhigh bandhighsrc 0 pwl(0 0 100n 0 110n {vdd})
vbandlow bandlowsrc 0 0
rband0 bandhighsrc band0 100
rband1 bandhighsrc band1 100
rband2 bandlowsrc band2 100

* macro, coil and mixer-input loads
xalmo tankp tankn vctrl ibias en band0 band1 band2 lop lon divout vpeak vdd 0 almo
xcoil tankp tankn vdd coil
xloadp lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadn lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cvpeak vpeak 0 2p

.control
save v(vdd) v(tankp) v(tankn) v(xalmo.xcore.xvaractor.anodep) v(xalmo.xcore.xvaractor.anoden) v(xalmo.xcore.xvaractor.vb)
tran 1n 40u 0 5n

let ap = v(xalmo.xcore.xvaractor.anodep)
let an = v(xalmo.xcore.xvaractor.anoden)
let vb = v(xalmo.xcore.xvaractor.vb)
let ramped = 110n
let stop = time[length(time) - 1]
let earlier = stop - 10u

* the end of the run is the anodes' bias, if they have stopped moving
let endp = ap[length(ap) - 1]
let endn = an[length(an) - 1]
let endb = vb[length(vb) - 1]
let beforep = -1
let beforen = -1
meas tran beforep find ap at=$&earlier > /dev/null
meas tran beforen find an at=$&earlier > /dev/null
if abs(endp - beforep) gt 0.5m or abs(endn - beforen) gt 0.5m
  echo "error: the anodes still move over the last 10 us, so the run is too short"
  quit 1
end

* largest step above the bias, and the last time each anode leaves 5 mV of it
let stepp = -1
let stepn = -1
meas tran stepp max ap from=$&ramped to=$&stop > /dev/null
meas tran stepn max an from=$&ramped to=$&stop > /dev/null
if stepp lt 0 or stepn lt 0
  echo "error: no anode maximum after the ramp"
  quit 1
end
let offp = abs(ap - endp)
let offn = abs(an - endn)
let offb = abs(vb - endb)
let lastp = -1
let lastn = -1
let lastb = -1
meas tran lastp when offp=5m cross=last > /dev/null
meas tran lastn when offn=5m cross=last > /dev/null
meas tran lastb when offb=5m cross=last > /dev/null
if lastp lt ramped or lastn lt ramped
  echo "error: an anode last crossed 5 mV from its bias before the ramp ended, so no settling time is measured"
  quit 1
end

let anode_step_v = max(stepp - endp, stepn - endn)
let anode_settle_us = (max(lastp, lastn) - ramped) * 1e6
let vb_settle_us = (lastb - ramped) * 1e6
echo "diag: bias $&endb V, anodes $&endp and $&endn V at the end of the run"
echo "anode_step_v = $&anode_step_v"
echo "anode_settle_us = $&anode_settle_us"
echo "diag: vb within 5 mV of its end from $&vb_settle_us us after the ramp"
.endc
.end
