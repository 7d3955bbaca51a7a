ALMO datasheet
==============

ALMO is a 2.4 GHz LC VCO hard macro for the local oscillator of a low-power IoT radio on sky130. An NMOS
cross-coupled pair drives an external 2 nH differential coil whose centre tap is tied to VDD. Fine tuning comes
from pd2nw junction varactors, AC-coupled through MIM capacitors and biased through res_high_po from the VGS of a diode-connected nfet, and
coarse tuning from a 3-bit binary MIM band bank with NMOS switches. An NMOS tail mirror sets the tank current
from IBIAS. A TSPC divide-by-16 gives the PLL feedback clock on DIVOUT, an AC-coupled inverter buffer drives the
mixer on LOP and LON, a source-follower peak detector puts the tank amplitude on VPEAK, and a test-mode frequency
counter lets a low-speed tester measure the tank and trim the band code.

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted
layout. "Extracted core" means the pair, mirror, varactor and bank as extracted from their drawn layouts, with the
buffer, divider and detector as schematics and the wiring between the leaves as the floorplan's estimate
(doc/floorplan.rst).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function and level
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - TANKP, TANKN
     - analog
     - coil terminals; the tank swings around VDD, 0.6 to 1.2 V peak differential at 2.40 GHz. The swing rises
       with the band's frequency and leaves that range at the ends of the tuning range, from 0.52 V (ss_hot_hv,
       code 7, 0.5 V) to 1.28 V (ff_cold_lv, code 0, 1.3 V) in the model bench's settled runs of every code at
       0.5 and 1.3 V, extracted core
   * - VCTRL
     - analog in
     - control voltage from the PLL loop filter, 0.5 to 1.3 V; the tank frequency rises with it
   * - IBIAS
     - analog in
     - 200 uA into the mirror's diode device
   * - EN
     - in
     - CMOS level; high runs the tail, buffer and divider, low stops the tail and buffer and holds the divider's
       clock high. EN must rise at least 15 us after VDD has settled, when the varactor anodes are back within
       5 mV of their bias (``make power-up``, a 10 ns VDD ramp with EN low at ss_hot_hv, extracted core,
       doc/settling.rst)
   * - BAND[2:0]
     - in
     - CMOS level, binary band code; 0 is the highest band
   * - LOP, LON
     - out
     - LO to the mixer, rail to rail into 100 fF a side
   * - DIVOUT
     - out
     - tank frequency divided by 16, rail to rail; not held while EN is low, when the divider's dynamic stages
       can toggle from leakage
   * - VPEAK
     - analog out
     - DC level that rises with the tank amplitude, for a tester's voltmeter (2 pF in the benches)
   * - TEST_EN, RST_N, REFCLK, WINDOW[7:0], START
     - in
     - CMOS level, test-mode counter; REFCLK at 25 MHz or 10 MHz
   * - COUNT[15:0], DONE
     - out
     - CMOS level, DIVOUT cycles in the last window and its valid flag

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - coil
     - 2 nH differential, Q of 10 at 2.4 GHz, centre tap on VDD, outside the macro
   * - bias current into IBIAS
     - 200 uA
   * - control voltage VCTRL
     - 0.5 to 1.3 V
   * - load on LOP and LON
     - 100 fF each (mixer input)
   * - reference clock REFCLK (test mode)
     - 25 MHz, or 10 MHz

The corners below are those of the specification: tt (27 C, 1.8 V); ss_cold_lv (ss, -40 C, 1.62 V, resistors
and capacitors high); ss_hot_hv (ss, 85 C, 1.98 V, resistors and capacitors high); ff_cold_lv (ff, -40 C,
1.62 V, resistors and capacitors low). The lowest frequencies come slow and hot, where the capacitors are high and
the junctions largest, and the highest fast and cold. The varactor bias is a VGS, which falls slow and hot and
rises fast and cold, so it widens the tuning at both ends, and it hardly follows the supply.

Performance
-----------

Every figure in this section and the next is from one ``signoff run signoff/almo.toml --release`` of release 0.4
in the work tree, on the extracted core with the losses of doc/losses.rst in, except where a row says model. The
counter figures come from Icarus and the stock flow in the same run. Phase noise is a Leeson estimate.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - Figure (bench), source
     - Limit
     - tt
     - ss_cold_lv
     - ss_hot_hv
     - ff_cold_lv
   * - band codes oscillating over 0.5 to 1.3 V (bands), extracted
     - 8
     - 8
     - 8
     - 8
     - 8
   * - lowest frequency, GHz (bands), extracted
     - at most 2.16
     - 2.0083
     - 1.9578
     - 1.9179
     - 2.1273
   * - highest frequency, GHz (bands), extracted
     - at least 2.64
     - 2.7650
     - 2.7476
     - 2.6910
     - 2.8499
   * - least band overlap, % (bands), extracted
     - at least 25
     - 54.01
     - 43.60
     - 48.49
     - 47.57
   * - trimmed code and VCTRL, V (trim), extracted
     - 0.5 to 1.3
     - 3, 1.100
     - 2, 0.846
     - 2, 1.104
     - 4, 0.929
   * - tuning gain at the trim point, MHz/V (trim), extracted
     -
     - 193.9
     - 230.0
     - 211.3
     - 168.9
   * - swing at 2.40 GHz, V peak differential (trim), extracted
     - 0.6 to 1.2
     - 0.864
     - 0.830
     - 0.761
     - 0.972
   * - supply current at 2.40 GHz, mA (trim), extracted
     - at most 10 at tt
     - 9.24
     - 8.77
     - 9.72
     - 8.82
   * - phase noise at 1 MHz, dBc/Hz, Leeson estimate (trim), extracted
     - at most -105 (stretch -112)
     - -118.5
     - -118.9
     - -116.7
     - -120.3
   * - start-up from EN to 90% of the final swing, ns (startup, code 4, 0.9 V), extracted
     - at most 300
     - 114.7
     - 172.6
     - 136.1
     - 104.4
   * - tank over DIVOUT frequency, code 0, VCTRL = VDD (divider), extracted
     - 15.99 to 16.01
     - 16.0002
     - 16.0012
     - 16.0001
     - 16.0001
   * - detector error after a one-point trim, % (bands), extracted
     - stretch, at most 10
     - 1.83
     - 1.76
     - 0.56
     - 3.59
   * - supply current with EN low, uA (bands), extracted
     -
     - 437
     - 377
     - 456
     - 418
   * - model frequency error at the unfitted points, worst code, % (model), model against extracted
     - at most 1
     - 0.076
     - 0.090
     - 0.536
     - 0.083
   * - trim on the model: code and VCTRL, V (model), model
     -
     - 3, 1.088
     - 2, 0.850
     - 2, 1.111
     - 4, 0.931
   * - extracted macro at the model's trim point, counts of 2.5 MHz from 2.40 GHz (model), extracted
     -
     - -0.85
     - +0.39
     - +0.52
     - +0.31

With mismatch, the start-up bench's ten fixed-seed samples at tt give a swing of 0.778 to 0.793 V at code 4 and
0.9 V (limit 0.6 to 1.2 V). The counter on the transistor macro reads 0.11 counts from the ideal in a 400 ns
window at tt (counter bench, limit within 1). The counter's self-checking bench around the model ran 64 cases with
no failure, the reset test left no output unknown, and the stock flow routed the counter with no violation and
0.425 ns (slow) and 0.201 ns (fast) of worst slack.

Tuning
------

Each band code spans a continuous range over VCTRL from 0.5 to 1.3 V, and adjacent bands overlap, so a PLL can
hold 2.40 GHz on the trimmed code with VCTRL inside its range at every corner. The tuning curves below are the
model bench's settled transistor runs on the extracted core (dots) and the model's quadratic through the fitted
points (lines), at tt and at the slow and fast corners. The open dot of each code is the point not used in the
fit, where the model's error is judged.

.. image:: tuning.png

.. image:: bands.png

At each corner the lowest band reaches below 2.16 GHz and the highest above 2.64 GHz with VCTRL inside 0.5 to
1.3 V. The tuning gain at tt falls from about 370 MHz/V at the top band and low VCTRL to about 110 MHz/V at the
bottom band and high VCTRL. The model follows the settled transistor runs within 0.08% at tt and within 0.54% at
ss_hot_hv, where the anodes rectify most and the curves bend away from a quadratic below 0.9 V.

Tank swing, phase noise and start-up
------------------------------------

The differential swing at 2.40 GHz is 0.76 to 0.97 V peak over the corners and rises from the lowest to the
highest band (0.65 to 1.10 V at tt over every code and both ends of VCTRL, bands bench), because the tank's
parallel resistance grows with frequency. At the start-up point (code 4, 0.9 V) it is 0.66 to 0.96 V. Phase noise
at 1 MHz from 2.40 GHz is a Leeson estimate of -116.7 to -120.3 dBc/Hz. The FM term of the anode resistors' and
VB's noise is printed as a bound, the two anodes' densities summed, which is exact for VB's shared noise and up to
3 dB high for each resistor's own; it lies 7.1 to 10.6 dB under the Leeson term. Start-up is set by the tail bias
settling after EN, 104 to 173 ns.

Supply current
--------------

At 2.40 GHz the macro draws 8.77 to 9.72 mA from VDD, of which about 6.6 mA is the tank and tail, 0.2 mA the
reference and the rest the buffer, divider, detector and bias. With EN low the tail, buffer and divider stop, and
the macro draws 377 to 456 uA with 200 uA still on IBIAS: the reference and the detector's sinks and offset
replica keep running so that VPEAK gives the detector's offset. Removing the bias current takes the macro to
leakage, but that was not simulated.

Peak detector
-------------

Two followers drive a node that a sink holds at the larger tank side through the whole cycle. An RC of about
0.3 ns averages it and a native follower puts it on VPEAK, so the tank's common mode at twice the frequency
averages out. While EN is low the still followers share the sink that one running follower carries alone, so EN
low switches in a replica of three quarters of the sink, which puts the EN-low reading on the zero-swing line of
the running readings.

The tester trims the detector at one point. It reads VPEAK with EN low as the offset, and the scale comes from
one known swing, so that

    swing = k x (VPEAK - VPEAK with EN low)

The performance table gives the worst error of this trim over every code at VCTRL 0.5 and 1.3 V at each corner.

Test mode and band trim
-----------------------

The counter (rtl/almo_counter.sv) counts DIVOUT cycles in a window of WINDOW cycles of REFCLK. DIVOUT clocks a
free-running 16-bit Gray counter, which REFCLK samples through two flops. The count at window close less the
count at window open is COUNT, and DONE marks it valid. The window is timed by REFCLK alone, so a stopped DIVOUT
gives COUNT 0 with DONE, never a stale code.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - TEST_EN
     - high for the whole test; low holds the DIVOUT counter in reset. It must not change inside a window,
       because the window's two samples would then come from different counts.
   * - RST_N
     - low clears COUNT, DONE and both counters; asynchronous
   * - REFCLK
     - 25 MHz (or 10 MHz) from the tester
   * - WINDOW[7:0]
     - window length in REFCLK cycles, 1 to 255; 0 gives COUNT 0 with DONE at once
   * - START
     - a rising edge starts a window; held high for at least one REFCLK cycle; ignored while a window runs
   * - COUNT[15:0], DONE
     - COUNT and DONE keep their last values for two REFCLK edges after START is seen, then read 0 and low
       until the window closes; from WINDOW + 2 edges after START they hold the result with DONE high

The tank frequency is

    f = 16 x COUNT x f_REFCLK / WINDOW

so the trim window of WINDOW = 160 at 25 MHz (6.4 us) reads 960 counts at 2.40 GHz, 2.5 MHz (0.1%) a count.
The count is within one of the ideal, because the window's two samples each fall anywhere in a DIVOUT cycle.

Trim procedure, as almo/trim.py runs it:

#. Apply VDD and 200 uA on IBIAS with EN low, wait at least 15 us for the varactor anodes, then set EN, TEST_EN
   and WINDOW = 160, and pulse RST_N low.
#. For each reading, set BAND and VCTRL, wait 5 us for the varactor anodes to settle (10 us before the first
   reading after EN), pulse START, wait at least WINDOW + 3 REFCLK cycles until DONE is high, and read COUNT.
#. At VCTRL = 0.9 V, search the codes by bisection for the two codes whose counts lie either side of 960.
#. On the nearer code, step VCTRL by 0.2 V toward the target and then by the secant, until COUNT is 960. Once
   counts lie on both sides of 960, the secant runs through the nearest count on each side. Two equal counts
   give no slope, so the next step is twice the last one toward the target, and only two equal counts at 0.5 or
   1.3 V end the code. If the secant leaves 0.5 to 1.3 V or the code ends, go to the neighbouring code once in
   that direction.

On the model bench of the same run the search took five counter windows at each corner and ended on a count of 960.
The tester's REFCLK is asynchronous to DIVOUT, so a count moves by one from window to window. In 300 trims a corner
on the model bench's tuning curves, with each window opening at a random phase (tests/test_trim.py, on the model's
quadratics), every trim ended on the code nearest 2.40 GHz at 0.9 V, in at most nine readings. One transistor run
of the extracted macro at each trimmed point read 2.39788 (tt), 2.40098 (ss_cold_lv), 2.40131 (ss_hot_hv) and
2.40078 GHz (ff_cold_lv), within 0.09% of 2.40 GHz. The waits come from one long run at ss_hot_hv, where the anodes
rectify most (doc/settling.rst, extracted core): after the largest band step the frequency is within 0.1% of its
settled value in 2.8 us, and after EN in about 4.0 us, a figure that the run's own criterion does not yet confirm.
With 5 us of settling and 6.6 us of window a reading, five readings take about 70 us after EN, and the search's
limit of twelve readings about 150 us.

Layout
------

The pair, mirror, bank and varactor are drawn in Magic from the kit's device generators, DRC-clean in Magic and
KLayout and LVS-matched in netgen, each in its own sign-off configuration. The core is about 250 um wide and
450 um tall (doc/floorplan.rst). The buffer, divider, detector and counter are not drawn.

.. image:: layout.png

Estimated or not verified
-------------------------

- Phase noise is a Leeson estimate from the tank's Rp and Q, the swing and each device's noise factor from
  .noise at the operating point, plus the FM term of the varactor bias resistors. It leaves out flicker
  up-conversion, the diode's series loss and the pair's loss in the tank's .ac.
- The wiring between the drawn leaves (tank rails, well straps, tail strap) is an estimate from the floorplan,
  with the varactor behind the whole rail. The varactor's well resistance is an estimate from the kit's rnw at its
  pessimistic end (the well pinched under the anode at twice rnw), since the extraction is capacitance only and
  the kit does not document the pinched well.
- The buffer, divider, detector and counter are schematics or RTL with estimated wire loads; only the four core
  leaves are drawn and extracted. The counter went through the stock OpenROAD flow but its routed layout is not
  part of the macro's layout.
- The detector's inner nodes carry no wire-load estimate (only VPEAK's route does, 5 fF in circuits/almo.spice),
  and follower mismatch in the detector was not simulated.
- The coil is a lumped model; the macro's inductance and the coil's own parasitics are not extracted.
- The pair's gate resistance is written into its netlist from the drawn geometry as one resistor a finger, and
  Magic's double count of metal4 over metal3 inside each MIM unit is removed from the geometry (doc/losses.rst);
  the metal that feeds the gate pads (about 0.5 ohm a side) and the bank's strap resistance (hand estimates) are
  not in the netlist. Electromigration of the straps was not checked.
- Mismatch was run only on the start-up bench (10 samples at tt). The crossings of process, supply, temperature
  and passives outside the four corners ran once (doc/crossings.rst); the band overlap is missed at one of them.
- The flow times DIVOUT and REFCLK as asynchronous clocks, so no constraint bounds the skew between the Gray
  bits on their way to the first REFCLK flops, and the release of RST_N and TEST_EN into the DIVOUT domain is not
  synchronised or timed. The flow's equivalence check treats the asynchronous resets as synchronous.
- The model starts at once when EN rises; it has no start-up transient, no phase noise and no supply
  dependence beyond its corner's parameters.
