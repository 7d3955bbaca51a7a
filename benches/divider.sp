divide-by-16 ratio at the fastest tank, code 0, vctrl at vdd
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/almo.spice
.include $ROOT/circuits/coil.spice

* supply, bias and control
vdd vdd 0 {vdd}
iibias vdd ibias 200u
ribias vdd ibias 100k
cibias vdd ibias 1p
vvctrl vctrlsrc 0 {vdd}
rvctrl vctrlsrc vctrl 1k

* enable and band code 0 held from the start
ven ensrc 0 {vdd}
ren ensrc en 100
vbandlow bandlowsrc 0 0
rband0 bandlowsrc band0 100
rband1 bandlowsrc band1 100
rband2 bandlowsrc band2 100

* macro, coil and mixer-input loads
xalmo tankp tankn vctrl ibias en band0 band1 band2 lop lon divout vpeak vdd 0 almo
xcoil tankp tankn vdd coil
xloadp lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadn lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* tester pin on the detector output, estimated
cvpeak vpeak 0 2p

.ic v(tankp)={vdd+0.075} v(tankn)={vdd-0.075}

.control
save v(vdd) v(tankp) v(tankn) v(divout) i(vdd)
tran 10p 66n 0 5p

let diff = v(tankp) - v(tankn)
let settle = 8n
let periods = 8
let missing = 0

let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* divider output over eight periods after the settling time
let diva = -1
let divb = -1
let lastrise = periods + 1
meas tran diva when v(divout)=$&half rise=1 td=$&settle > /dev/null
meas tran divb when v(divout)=$&half rise=$&lastrise td=$&settle > /dev/null
if diva lt 0 or divb lt 0
  echo "error: fewer than $&lastrise divider output edges after $&settle s"
  quit 1
end
let fdiv = periods / (divb - diva)

* tank over the same window, in whole cycles
let tanka = -1
let tankc = -1
meas tran tanka when diff=0 rise=1 td=$&diva > /dev/null
meas tran tankc when diff=0 rise=11 td=$&diva > /dev/null
if tanka lt 0 or tankc lt 0
  echo "error: the tank is not oscillating after $&diva s"
  quit 1
end
let cycles = floor((divb - tanka) / ((tankc - tanka) / 10))
let tankrise = cycles + 1
let tankb = -1
meas tran tankb when diff=0 rise=$&tankrise td=$&diva > /dev/null
if tankb lt 0
  echo "error: tank edge $&tankrise after $&diva s is missing"
  quit 1
end
let ftank = cycles / (tankb - tanka)

* divider output swing and supply current over the window
let divhigh = -1
let divlow = 99
let supplycurrent = 0
meas tran divhigh max v(divout) from=$&diva to=$&divb > /dev/null
meas tran divlow min v(divout) from=$&diva to=$&divb > /dev/null
meas tran supplycurrent avg i(vdd) from=$&diva to=$&divb > /dev/null
if divhigh lt 0 or divlow gt 98 or supplycurrent ge 0
  let missing = 1
end
if missing gt 0
  echo "error: a measure is missing"
  quit 1
end

let ratio = ftank / fdiv
let ftank_ghz = ftank / 1e9
let fdiv_mhz = fdiv / 1e6
let supply_ma = -supplycurrent * 1e3
echo "diag: tank $&ftank_ghz GHz, divider output $&fdiv_mhz MHz over $&cycles tank cycles"
echo "diag: divider output from $&divlow V to $&divhigh V, supply $&supply_ma mA"
echo "ratio = $&ratio"
.endc
.end
