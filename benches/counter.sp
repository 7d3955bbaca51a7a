counter code in a 400 ns window, macro on transistors, counter logic in icarus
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

* enable and band code 4 held from the start
ven ensrc 0 {vdd}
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

* start from a small differential kick so the tank settles within about 20 ns
.ic v(tankp)={vdd+0.075} v(tankn)={vdd-0.075}

* kit buffer between the divider output and the counter clock pin
xdivbuf divout 0 0 vdd vdd divbuf sky130_fd_sc_hd__buf_2
* counter clock pin and its wire, estimated
cdivbuf divbuf 0 5f

* tester: 25 MHz reference, window 10, reset pulse, start at 25 ns
vrefclk refclksrc 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rrefclk refclksrc refclk 100
vtesten testensrc 0 {vdd}
rtesten testensrc test_en 100
vrstn rstnsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
rrstn rstnsrc rst_n 100
vstart startsrc 0 pwl(0 0 25n 0 25.05n {vdd})
rstart startsrc start 100
vwindowhigh windowhighsrc 0 {vdd}
vwindowlow windowlowsrc 0 0
rwindow7 windowlowsrc window7 100
rwindow6 windowlowsrc window6 100
rwindow5 windowlowsrc window5 100
rwindow4 windowlowsrc window4 100
rwindow3 windowhighsrc window3 100
rwindow2 windowlowsrc window2 100
rwindow1 windowhighsrc window1 100
rwindow0 windowlowsrc window0 100

* bridges into the logic: threshold at mid supply, 1 ps so they add no delay
abridgein [divbuf refclk test_en rst_n window7 window6 window5 window4 window3 window2 window1 window0 start]
+ [d_divout d_refclk d_test_en d_rst_n d_window7 d_window6 d_window5 d_window4
+ d_window3 d_window2 d_window1 d_window0 d_start] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

acounter [d_divout d_refclk d_test_en d_rst_n d_window7 d_window6 d_window5 d_window4
+ d_window3 d_window2 d_window1 d_window0 d_start]
+ [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done] counter
.model counter d_cosim simulation="ivlng" sim_args=["almo_counter.vvp"]

abridgeout [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done]
+ [count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0 done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
* the logic is compiled into the run folder before the transient, which loads it
shell iverilog -g2012 -o almo_counter.vvp $ROOT/rtl/almo_counter.sv

save v(vdd) v(divout) v(refclk) v(done) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10)
+ v(count11) v(count12) v(count13) v(count14) v(count15)
tran 10p 545n 0 5p

let window = 10
let missing = 0

* the counter samples its gray code at the reference edges of 50 and 450 ns
let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* reference frequency
let refa = -1
let refb = -1
meas tran refa when v(refclk)=$&half rise=2 > /dev/null
meas tran refb when v(refclk)=$&half rise=12 > /dev/null
if refa lt 0 or refb lt 0
  let missing = 1
end
let fref = 10 / (refb - refa)

* divider frequency over the window
let diva = -1
let divc = -1
let divb = -1
meas tran diva when v(divout)=$&half rise=1 td=50n > /dev/null
meas tran divc when v(divout)=$&half rise=11 td=50n > /dev/null
if diva lt 0 or divc lt 0
  let missing = 1
end
let periods = floor((450e-9 - diva) / ((divc - diva) / 10))
let lastrise = periods + 1
meas tran divb when v(divout)=$&half rise=$&lastrise td=50n > /dev/null
if divb lt 0
  let missing = 1
end
let fdiv = periods / (divb - diva)

* code read 5 ns after done
let tdone = -1
meas tran tdone when v(done)=0.5 rise=1 > /dev/null
if tdone lt 0
  echo "error: DONE never rose"
  quit 1
end
let tread = tdone + 5e-9
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level find v(count$bit) at=$&tread > /dev/null
  if level lt 0
    let missing = 1
  end
  let count = count + (level gt 0.5) * 2^$bit
end

if missing gt 0
  echo "error: a measure is missing"
  quit 1
end

let ideal = fdiv * window / fref
let code_error = count - ideal
echo "divider output $&fdiv Hz, reference $&fref Hz, code $&count, ideal $&ideal"
print code_error
.endc
.end
