Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from schematic runs at the corner named.

Varactor anodes without an operating point
------------------------------------------

Symptom
   Every operating point of the varactor stopped on "singular matrix: check node anodep". Gmin and source stepping
   failed, and the transient operating point that ngspice falls back to read the anodes at 0 V and VB at 0.36 V
   instead of 0.6 V.

Cause
   The kit's pd2nw_05v5 subcircuit sets an internal series resistance rs_int of 600e-12 ohm. It makes an internal
   node joined to the anode by about 1e9 S or more, while the anode's only other DC path is the 200 kohm bias
   resistor (5e-6 S). The resistor's conductance is lost below the rounding of the diagonal, so the anode has no
   DC equation.

Fix
   Each diode instance passes rs_int=0, the value the kit's own esd variant passes. The resistance dropped is below
   a nanoohm. The diode's perimeter was also given as pj, which the subcircuit ignores; it is now perim.

Frequency measured before the anodes settle
-------------------------------------------

Symptom
   At ss_hot_hv with code 0 and VCTRL at 0.5 V, the net current into each anode was -11 uA with the anodes started
   at VB (0.66 V). The junctions rectify the swing, and the anodes move about 0.2 V with a 3 us time constant, so a
   16 ns run started from the operating point measures a frequency the tank never keeps.

Cause
   The frequency runs started from the DC point, as the first plan had it.

Fix
   Each frequency run now starts with its anodes held at a start voltage, found by a bracketed secant on the net DC
   current into the anodes, measured over whole cycles of the last 8 ns. A run is accepted when that current would
   still move the anodes by less than 2 mV, and fails when it does not settle in ten runs or when its frequency
   drifts by more than 0.1% across the window.

Anode drift read from the wrong quantity
----------------------------------------

Symptom
   The first settling loop moved the anodes 0.39 V at code 0 and tt, read code 0 at 2.83 GHz instead of 2.69 GHz at
   0.5 V, and gave an overlap of 1.8%.

Cause
   It zeroed the drift of the cycle-averaged anode voltage. The junction's nonlinear charge shifts that average as
   the envelope settles, with no DC current at all, and the loop cancelled this shift with a false bias current.

Fix
   The loop zeroes the net DC current instead: the bias resistor's current in, and the junctions' conduction current
   out. A diode's id in an ngspice transient includes its charge current, so the conduction current is id minus
   capcur.

Band coverage below the lowest target
-------------------------------------

Symptom
   With an LSB of 0.34 pF, four 35 um x 35 um diodes and 11 pF of coupling a side, tt covered 2.10 to 2.93 GHz, and
   ff_cold_lv reached down only to 2.26 GHz against the specification's 2.16 GHz.

Cause
   The tank capacitance at code 7 and 0.5 V was 5.76 pF a side against the 6.33 pF of the budget. The top had
   5% to spare.

Fix
   The varactor (37.5 um x 37.5 um diodes, 32.2 um x 32.2 um coupling MIM) and the LSB (13.8 um x 13.8 um MIM,
   switches 40, 80 and 160 um) were both scaled by 1.15, which keeps their ratio and so the overlap. Coverage at
   tt is now 1.97 to 2.78 GHz.

Detector offset reading above the signal
----------------------------------------

Symptom
   With EN low, VPEAK read 1.52 V, above every reading with the tank running (1.09 to 1.34 V at tt), so the
   one-point trim of the detector had no offset to work from.

Cause
   EN low sank IBIAS to ground, which also turned off the detector's sink, and the followers then charged the hold
   capacitor to a threshold below the tank's DC level.

Fix
   EN low now opens a transmission gate between the reference and the tail gate filter and pulls the filtered gate
   down. The reference keeps its 200 uA, which flows either way because IBIAS comes from outside, and the detector
   sink hangs on the reference gate. A first version pulled the filtered gate down through the filter resistor
   alone, which took 150 uA from the reference and left the detector error at 27% to 60%. The detector error after
   a one-point trim is now 9.5% to 28.9% (with the detector settled, see below), above the 10% stretch row at
   three corners.

Detector read before it settles
-------------------------------

Symptom
   In the 16 ns frequency runs VPEAK still rose by up to 28 mV between the two halves of the measuring window (code
   0, 1.3 V, ss_hot_hv), so the detector error was computed from readings that had not settled.

Cause
   The hold capacitor and the 2 pF tester pin follow the crests more slowly than a frequency run lasts.

Fix
   The bands bench now starts VPEAK, in a further run with the anodes at their settled start, where its drift across
   the window is below 2 mV, found by a secant. The EN-low reading is taken from the operating point,
   because a check on the first version showed the kicked tank charging the hold and VPEAK still falling 8 to
   13 mV across the window. Every frequency run also fails when its amplitude changes by more than 1% across the
   window.

Tank loss read with the tail half on
------------------------------------

Symptom
   The .ac of the tank with the tail off gave Rp = 393 ohm and Q = 13 at 2.39 GHz, above the coil's own 302 ohm and
   Q of 10.

Cause
   Setting the bias source to zero left its 100 kohm in place, which fed the reference about 8 uA, so the tail
   carried 200 uA and the pair added negative conductance.

Fix
   With no bias current the bench removes the source and its resistor whole.

Start-up at the limit
---------------------

Symptom
   startup_ns was 245 ns at tt, 300 ns at ss_cold_lv and 304 ns at ss_hot_hv, against the specification's 300 ns.
   With a 600 ns run ss_hot_hv read 299.9 ns and passed falsely, because its amplitude was still rising 0.36% in
   the last 50 ns.

Cause
   The tail gate filter (20 kohm) sees 2.45 pF of MIM and about 1 pF of the tail's own gate, so its time constant
   was 71 ns at tt and 89 ns at ss_hot_hv. The tail current follows the square of the gate drive, so 90% of the
   final amplitude needs the gate at about 97% of its final value.

Fix
   The filter resistor is now 6 kohm in series with the enable gate described below, about 25 ns with the tail's
   gate. The start-up run is 900 ns long and fails when the final peak still moves more than 0.1% over its last
   50 ns (since cut to 600 ns with a 0.03% limit: doc/cpu.rst). A first enable gate with a 4 um pmos added
   several kohm at ss_cold_lv, where its nmos half is off, and start-up there went back to 272 ns; at 16 um it
   reads 155 ns.

Buffer first stage at L = 0.15 um
---------------------------------

Symptom
   The plan's self-biased inverter at L = 0.5 um did not switch at 2.4 GHz with 0.25 V peak on the tank at tt, nor
   with 0.4 V at ss_cold_lv.

Cause
   With L = 0.5 um the thresholds add up to about VDD at ss_cold_lv and the gain at 2.4 GHz is too low.

Fix
   The buffer uses L = 0.15 um throughout. This departs from the plan's budget table, which asks for 0.5 um in the
   self-biased stage.

Measurement failures
--------------------

A dead tank still rings down through zero, and the first extractor read it as oscillating. A cycle below 10 mV
differential peak now counts as no oscillation.

A cut last row of an ngspice wrdata file still parsed. A record must now end with a line end.

ngspice exits 0 after a failed .meas and keeps the old value. Every run's log is scanned for errors, and each deck
checks the measures it needs.

An .ac wrdata of a complex vector writes two columns under one name. The benches write mag() of the impedance.

ngspice's resource report prints "Stack = 0 bytes.", which is shaped like a figure. The figure reader skips that
one line.

A .noise run aborts with "ac input not found" when its input source has no AC value. The noise decks give their
input source "ac 1"; the tank .ac does not, because a second drive would change the impedance read.

Anode current read from the well pin
------------------------------------

Symptom
   With the anode current taken from net voltages and the well pin's current (the estimated well resistor), the
   anodes settled 0.3 V below VB at tt, code 0 and 0.5 V, and still above VB at code 7 and 1.3 V, where the
   junction never conducts.

Cause
   The kit's pd2nw model in an ngspice transient carries a rectified current that depends on the time step: a
   lone junction at 0.7 V reverse bias, driven with 0.5 V at 2.4 GHz through 12.6 pF, drew 0.3 uA at a 5 ps step
   and 15 uA at 1 ps, against picoamperes of real leakage. Any reading of the well current or of the anode's charge drift sees it.

Fix
   Conduction is now the junction's static current at each instant of its voltage, read from a dc curve of the
   kit diode at the corner with the schematic's area and perimeter, and the resistor current is the bias-to-anode
   voltage over the resistor's value at the corner. Only nets are read in the macro, so the same code runs on the
   extracted varactor.

Bank off-state capacitance of the drawn bank
--------------------------------------------

Symptom
   The drawn bank's code-0 capacitance was 311 fF a side at tt against 155 fF for its schematic, and with the drawn
   pair and mirror the top of ss_hot_hv fell from 2.72 GHz (schematic) to 2.64 GHz.

Cause
   The switches' full-height metal1 and li strips couple each switch node to its partner, about 0.19 fF per um of
   switch width and 87 fF a side in all, the bottom plates add 39 fF, and Magic counts about 17.5 fF a unit of
   metal4 over metal3 inside each MIM, which the kit's MIM model already holds.

Fix
   Narrower switches would cost the switch Q, which is 17 at tt and 12 at ss_hot_hv for bit 0 already, so the
   capacitance was kept and the frequency plan re-centred around it (below).

Anode-to-well capacitance of the drawn varactor
-----------------------------------------------

Symptom
   With all four leaves drawn, the top of ss_hot_hv fell to 2.517 GHz against the specification's 2.64 GHz, and the
   tuning range of every band shrank.

Cause
   The generator's narrow pd2nw fingers, each ringed by its well tap, put the anode contact strip beside tap metal
   along both long edges. The first drawing had 494 fF a side from anode to well, in parallel with the junction,
   which raises the tank capacitance at both ends of VCTRL and dilutes the junction's swing. Test cells of four
   fingers extracted at 3.75 fF a finger for the bare generator device and about 5.5 fF with metal1 tap straps.

Fix
   The redrawn varactor keeps the straps off the anode side and has no metal5 sheet over the wells, which brought
   it to about 9.4 fF a finger. The plan was re-centred on the extracted leaves: 38 fingers a side instead of 48,
   16 coupling units a side instead of 12 (about 8 times the diode, so the junction sees more of the swing), VB at
   VDD/2.9, and a bank unit of 13.2 um instead of 13.8 um. The attempts are listed in the design review. Going
   further needs fingers drawn in the script with a narrower anode contact, which has not been done.

Re-centring on the drawn leaves
-------------------------------

Each attempt below ran the bands bench's settled frequency runs at the points that bound the plan, outside
signoff, with the same almo package and the corner headers that signoff writes. "Drawn" means the leaves' extracted
netlists; f_high is code 0 at 1.3 V at ss_hot_hv, f_low code 7 at 0.5 V at ff_cold_lv, and the overlaps are the
least at ss_cold_lv and between codes 0 and 1 at ss_hot_hv.

.. list-table::
   :header-rows: 1

   * - Attempt
     - f_high, GHz
     - f_low, GHz
     - overlap, cold / hot, %
   * - schematic: 48 fingers, 12 coupling units, VB = VDD/3.27, pair 170 um, bank unit 13.8 um
     - 2.7227
     - 2.1288
     - 28.0 / 33.1
   * - drawn pair, mirror and bank, schematic varactor
     - 2.6446
     -
     -
   * - all four drawn
     - 2.5171
     - 2.0324
     - 25.3 /
   * - drawn, varactor redrawn with 40 fingers, 16 units, VDD/2.8, bank unit 13.2 um
     - 2.6248
     - 2.1130
     - 34.9 / 32.3
   * - as above with 38 fingers
     - 2.6686
     - 2.1354
     - 32.2 / 26.6
   * - 36 fingers
     - 2.7144
     - 2.1588
     - 29.2 / 19.3
   * - 38 fingers, VDD/3
     - 2.6796
     - 2.1421
     - 28.6 / 29.6
   * - 39 fingers, VDD/3
     - 2.6575
     - 2.1308
     - 30.1 / 32.6
   * - 38 fingers, VDD/2.9, as committed (bands at all four corners)
     - 2.6766
     - 2.1387
     - 30.4 / 30.8

The committed point holds 1.4% at the top of ss_hot_hv and 1.0% at the bottom of ff_cold_lv. Fewer fingers buy
the top and cost the overlap of the top two bands at ss_hot_hv; a lower VB buys the same overlap and costs the
cold overlap and the bottom of ff_cold_lv.

Counter incrementer too slow at the slow corner
-----------------------------------------------

Symptom
   The stock flow closed the counter with -1.668 ns of setup slack on DIVOUT at 4.0 ns (sky130_fd_sc_hd ss, 100 C,
   1.60 V, 5% derate), through 15 half adders from binary_count[1] to binary_count[15]. Without the kit's adder
   map the slack was -0.123 ns, through six and2 and and3 gates.

Cause
   The kit's adder map makes the DIVOUT incrementer a ripple of half adders, and abc maps the whole block against
   one delay target, which the deeper REFCLK logic sets. Synthesised alone, the same incrementer had 1.38 ns of
   slack.

Fix
   flow/config.mk turns the adder map off and resynthesises the netlist at the slow corner in OpenROAD after yosys
   (flow/resynth.tcl), which gives 0.425 ns. Because that step changes the logic, flow/flow.sh proves the routed
   netlist equal to the RTL in yosys before it times it.

Model tester stalled at time zero
---------------------------------

Symptom
   A model run whose parameter file missed a band code printed the model's fatal message and then ran on for
   minutes at time zero.

Cause
   model/almo_tester.sv started its reference clock from a half period that another initial block sets. When
   the clock's block ran first, the half period was still zero and the clock toggled forever in one time step,
   so the fatal message's end of simulation was never reached.

Fix
   The clock waits until the half period is set. tests/test_model.py keeps the missing-code case, which now fails
   at once.

Detector reading the tank's common mode
---------------------------------------

Symptom
   After a one-point trim the detector read 19% (tt) to 27% (ff_cold_lv) off the swing. An EN-low replica that
   put the offset reading on the zero-swing line of the running readings brought ff_cold_lv only to 17%, and tt to
   19.5%.

Cause
   The followers held the crest of each tank side. The tank's common mode at twice the frequency, up to about
   0.1 V at the lowest bands in the saved tank waveforms of bands runs at ff_cold_lv, moves that crest, so the crests of codes 4 to 7 barely changed with the swing. With
   EN low the still followers also shared the sink that one follower carries at a time while the tank runs.

Fix
   The followers now drive a small node with a 60 uA sink, so it tracks the larger tank side through the whole
   cycle. Its mean is averaged by 0.3 ns of RC and buffered onto VPEAK by a native follower, and the common mode
   averages out of that mean. EN low switches in three quarters of the sink again. The error after the one-point
   trim fell to 1.2% to 3.4% at the four corners (bands). A scratch testbench of the detector alone, driven by a
   2.4 GHz sine, read about 1 fF a side on the tank against 1.9 fF before.

Swing under its limit with the tank's losses in
-----------------------------------------------

Symptom
   With the pair's gate resistance, the varactor's well at its pessimistic estimate, the varactor behind the whole
   tank rail and the MIM correction in the netlist, the trim's swing at 2.40 GHz fell to 0.538 V at ss_hot_hv
   (limit 0.6) and the start-up bench's ten mismatch samples at tt to 0.574 to 0.583 V.

Cause
   The tank's Rp with the tail off fell from 223 to 168 ohm at ss_hot_hv, mostly from the well (1.41 ohm a side at ss_hot_hv, computed from the estimate, behind about 22 ohm of varactor reactance) and the rail, and the 5 mA tail drives that Rp into a swing near
   I x Rp.

Fix
   The tail went to 6.6 mA (33 times the reference), which leaves 9.24 mA at tt. The pair kept 170 um but on 40
   fingers of 4.25 um, whose gate resistance is a third of the 20 fingers' and whose model bin gives about 10%
   more gm, so the loop gain at ss_hot_hv rose from 1.68 to 2.14 without more tank capacitance. The trim's swing
   is now 0.76 to 0.97 V over the corners (``signoff sim signoff/almo.toml trim``).

Coverage window short of its room with the losses in
----------------------------------------------------

Symptom
   With the losses in, f_high at ss_hot_hv was 2.6557 GHz and f_low at ff_cold_lv 2.1435 GHz, inside the limits
   but short of 1% of room at each (2.667 and 2.138 GHz).

Cause
   The gate resistance adds about 70 fF of differential capacitance to the tank through the pair's gate delay,
   which lowers the top band most. VB = VDD/2.9 was highest at ss_hot_hv and lowest at ff_cold_lv, the opposite
   of what the two coverage limits need, so the supply spread narrowed the window by itself.

Fix
   Short gate fingers took 36 fF off the pair's differential capacitance, cutting the bank's switch strips under
   the other node's straps took 22.5 fF a side off code 0, and VB now comes from the VGS of a diode-connected
   nfet fed from VDD through 214 um of res_high_po. That VGS falls slow and hot and rises fast and cold, so VB is
   0.618 V at ss_hot_hv and 0.657 V at ff_cold_lv against 0.683 and 0.559 V from the divider. Together f_high at
   ss_hot_hv is 2.691 GHz and f_low at ff_cold_lv 2.127 GHz (``signoff sim signoff/almo.toml bands``).

Settled frequency runs against a long run
-----------------------------------------

Symptom
   At ss_hot_hv, code 0 and code 7 at 0.5 V, the settled frequency runs that the bands, trim and model benches use
   read 0.56% and 0.24% above the end of a 12 us run of the macro (``make settling``), with their anodes 20 and
   16 mV below the long run's.

Cause
   Not found. The settled runs start the anodes where their net DC current in a 16 ns run is zero, and VB, now
   with about 10 kohm of source resistance and 1.7 pF of decoupling, moves within such a run; the estimate of the
   shift still to come also takes the anode resistor alone, without VB's share, which reads about 30% low with 50 kohm anodes and 10 kohm of VB.

Fix
   None yet. The coverage limits keep 1.9% (top) and 1.5% (bottom) of margin, but the figures at low VCTRL and
   hot corners may read up to about 0.6% high. It stands in signoff/pending.

Trim giving up on good parts after two equal counts
---------------------------------------------------

Symptom
   In 300 trims a corner on the model bench's tuning curves of release 0.4, with each counter window opening at a
   random phase as a tester's asynchronous REFCLK gives, 6 trims at ss_cold_lv raised TrimError, and 4 at
   ss_hot_hv and 20 at ff_cold_lv ended on the neighbouring code (code 1 at about 0.68 V, code 3 at about 0.56 V)
   although the code nearest at 0.9 V holds 2.40 GHz well inside 0.5 to 1.3 V (tests/test_trim.py). The model
   bench never met it, because its tester opens every window at the same phase.

Cause
   Near 960 a secant step is a few millivolts, about one count, and the count moves by one with the window's
   phase, so two successive counts are often equal on a code whose range holds the target. The secant took two
   equal counts for the band's end and went to the neighbouring code, or gave up where that code was spent or
   could not reach.

Fix
   Two equal counts now double the step toward the target, and end the code only at 0.5 or 1.3 V. That alone
   left 26 of the 1200 trims cycling between points already read, where the secant through two counts a count
   apart landed on an earlier point and the cache returned its count. Once counts lie on both sides of 960 the
   secant now runs through the nearest count on each side, which stays strictly inside the bracket. All 1200
   trims then end on the nearest code within one count of 960, in at most nine readings. The model bench's own
   trims and their points are unchanged at the four corners.

DIVOUT not held while EN is low
-------------------------------

Symptom
   The datasheet said that DIVOUT holds its level while EN is low. A 4 us copy of the power-up deck at ss_hot_hv,
   with EN low throughout, saw DIVOUT cross half of VDD 174 times.

Cause
   EN low holds the first TSPC stage's clock high. Its dynamic nodes are then kept only by leakage, and they ring
   through the stage's own feedback, so its output clocks the stages after it.

Fix
   None in the circuit. The datasheet now says that DIVOUT is not held while EN is low, and the comment on the
   divider's clock gate no longer says that no stage switches.

No time from VDD to EN
----------------------

Symptom
   The datasheet gave no least time from VDD to EN, while the start-up bench, which meets its row, starts with
   the anodes at their bias.

Cause
   A VDD ramp couples each anode up through its coupling MIM. After a 10 ns ramp with EN low the anodes rose
   0.86 to 1.26 V above their bias and came back within 5 mV of it 8.0 to 14.2 us after the ramp, slowest at
   ss_hot_hv (``make power-up`` and its scratch runs at the other corners, doc/settling.rst). EN rising with VDD
   was not run here.

Fix
   The datasheet's EN row and the first step of the trim procedure ask for at least 15 us from VDD settled to EN,
   and ``make power-up`` holds the slowest corner to it (row power_up_settled).

