Anode settling
==============

The varactor anodes are AC-coupled to the tank and biased from VB through res_high_po resistors. The junctions
rectify the swing, so the anodes settle below VB, and they move for microseconds after EN and after every change
of BAND or VCTRL. Release 0.3 had 200 kohm anode resistors into a divider of 69 kohm (VB = VDD/2.9), and its slow
mode was about 10 us. Release 0.4 has 50 kohm anode resistors and takes VB from the VGS of a diode-connected nfet,
whose source resistance is about 10 kohm.

The bias network
----------------

.. list-table::
   :header-rows: 1

   * -
     - release 0.3
     - release 0.4
   * - anode resistors, res_high_po w 0.35
     - l 215: 215 kohm (tt), 245 kohm (ss_hot_hv)
     - l 49.31: 50 kohm (tt), 57 kohm (ss_hot_hv)
   * - VB
     - divider of 2 x l 107 over l 112.6, 5.5 uA at 1.8 V
     - 2 x l 107 into an nfet of w 10, l 2, about 5 uA
   * - VB's source resistance
     - 74 kohm (tt), 84 kohm (ss_hot_hv)
     - 10.1 kohm (tt), 11.3 kohm (ss_hot_hv)
   * - anode resistance over two plus VB's source
     - 181 kohm (tt), 207 kohm (ss_hot_hv)
     - 35 kohm (tt), 40 kohm (ss_hot_hv)
   * - common-mode time constant, 2 C (R / 2 + R_VB), no conduction
     - 11.8 us (tt), 15.0 us (ss_hot_hv)
     - 2.3 us (tt), 2.9 us (ss_hot_hv)

C is each anode's capacitance to AC ground at 1 MHz on the extracted varactor, 32.4 pF at tt and 36.2 pF at
ss_hot_hv (coupling MIM, junction and plate parasitics). Where the junctions conduct on the crests they add
conductance, and the anodes settle faster than these figures. Against the tank's Rp of about 200 ohm the 50 kohm
resistors load the tank by about 0.2%.

The run
-------

``make settling`` runs ``signoff sim settling/settling.toml settling --corner ss_hot_hv`` and then
doc/plot_settling.py. The configuration names the same cells with the same netlists as signoff/almo.toml
(extracted pair, mirror, varactor and bank with every correction of doc/losses.rst, schematic buffer, divider and
detector) and lies outside signoff/, so CI does not run it. benches/settling.py builds the macro's bench with EN
and the band bits as steps, at ss_hot_hv (ss, 85 C, 1.98 V, resistors and capacitors high), where the anodes
rectify most:

- EN rises at 0 with code 0 and VCTRL 0.5 V, and a 0.15 pC kick across the tank at 10 ns starts it;
- the band changes to code 7 at 6 us, and the run stops at 12 us with a 5 ps maximum step;
- the tank's differential voltage, both anodes and VB are saved.

At 0.5 V the junctions conduct on the crests. Code 0 has the largest swing and its anodes settle furthest below
VB. After the change to code 7 they must rise through the bias resistors, the slow direction, on the largest band
step. The frequency comes from the rising zero crossings of the tank's differential voltage in 20 ns windows, and
each part's settled frequency is the end of an exponential through its windows from 2 us on. The bench prints the
time after which every window stays within 0.1% of it.

.. list-table::
   :header-rows: 1

   * -
     - after EN, code 0
     - after the change to code 7
   * - settled frequency (the exponential's end), GHz
     - 2.440370
     - 1.913220
   * - first window, error
     - -1.62% (80 ns)
     - +0.88%
   * - last window, error
     - -0.049%
     - +0.015%
   * - time constant of the frequency after 2 us, us
     - 2.02
     - 1.64
   * - last window outside 0.1%, ends at, us (goal 5)
     - 4.0
     - 2.82
   * - the bench's figure, us
     - none
     - 2.82
   * - anodes, V: first window, last, settled
     - 0.612, 0.539, 0.538
     - 0.540, 0.575, 0.576

.. image:: settling.png

The run took 2 400 029 time points and 4057 s of ngspice (1.69 ms a point) on one core beside other runs. After
the band change the frequency is within 0.1% from 2.82 us. After EN the windows are within 0.1% of the fitted
end from 4.0 us, but the run's EN part ends 6 us after EN with 0.049% still to come, more than the quarter of the
tolerance that the bench accepts before it trusts the fitted end, so the bench gives no figure and
``make settling`` ends with an error on the row settling_enable. The frequency after EN settles with a time constant of
2.0 us, slower than the anodes' 1.3 us; what else moves it was not analysed. An EN part of about 10 us would
measure it, at about 30 more minutes of run. Both parts meet the 5 us goal on the windows, and
the EN part is not yet shown by the bench's own criterion (signoff/pending).

The trim waits 5 us after each change of BAND or VCTRL and 10 us after EN before its first reading
(doc/datasheet.rst). Steps of VCTRL alone were not run.

The settled frequency runs that the bands, trim and model benches use, with the anodes started where their net DC
current is zero, read 0.56% above the long run's end on code 0 and 0.24% above it on code 7, at 0.5 V at this
corner, with their anodes 20 and 16 mV below the long run's. The cause is not found; it is recorded in
doc/failures.rst and signoff/pending.

After power-up
--------------

A VDD ramp couples each anode up through its coupling MIM, and the anodes return to their bias through the same
network. ``make power-up`` runs ``signoff sim settling/settling.toml power_up --corner ss_hot_hv``.
benches/power_up.sp ramps VDD and IBIAS from zero in 10 ns with EN low, code 3 and VCTRL at 1.3 V through the
bench's 1 kohm, and runs 40 us. It prints the largest anode step above the bias and the time from the end of the
ramp after which both anodes stay within 5 mV of their value at the end of the run. At the steepest tuning gain
of the model bench's quadratics (433 MHz/V, tt, code 0 at 0.5 V) 5 mV moves the frequency by 0.09%.

To find the slowest corner the deck was first run, 60 us long, at each corner of the specification from a scratch
copy of this configuration. At tt, VCTRL of 0.5 and 0.9 V gave 9.72 and 10.86 us against 10.98 us at 1.3 V.

.. list-table::
   :header-rows: 1

   * -
     - tt
     - ss_cold_lv
     - ss_hot_hv
     - ff_cold_lv
   * - largest anode step above the bias, V
     - 1.063
     - 0.860
     - 1.257
     - 0.860
   * - both anodes within 5 mV from, us
     - 10.98
     - 12.44
     - 14.16
     - 8.04

The recorded run, ``make power-up`` at ss_hot_hv with the deck as committed, gave a step of 1.257 V and 14.16 us
(row power_up_settled, at most 15 us), with VB itself within 5 mV of its end from 10.7 us. It took 183 532 time
points and about 16 minutes, because the divider's dynamic stages toggle from leakage while EN is low and hold
the step near 0.2 ns. EN must therefore rise at least 15 us after VDD has settled. The start-up bench starts from
the operating point with EN low, the state that this wait reaches.

