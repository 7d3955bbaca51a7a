Losses and room
===============

The netlist that every bench simulates carries four losses of the drawn leaves that release 0.3 left out. Each
is taken from the drawn geometry and follows the corner.

.. list-table::
   :header-rows: 1

   * - Loss
     - In the netlist
     - Where
   * - pair gate
     - a resistor in series with each finger's gate, rp1 x (W / 12 L + 0.587) + rcp1 / 2 for a finger fed at both
       ends through pads of two licons, at the corner's resistors, with the poly's and licon's tc1 and tc2
       (16.4 ohm a side at tt for 20 fingers of 8.5 um, 5.4 ohm for 40 of 4.25 um)
     - layout/netlist.py, one pair netlist a corner (doc/gate.rst)
   * - MIM plates
     - Magic's metal4-over-metal3 capacitance between the plates of every MIM unit, 84.03 aF/um^2 over the capm
       contact, removed: 13.8 fF a 13.2 um bank unit, 70.7 fF a 29.4 um coupling unit
     - layout/netlist.py, bank and varactor netlists
   * - varactor well
     - rnw x 4.82e-4 + 0.29 ohm a side with the nwell's tc1 and tc2, the well pinched under the anode at twice rnw
       (the pessimistic end, undocumented in the kit): 1.11 ohm at tt, 1.27 at ss_hot_hv
     - circuits/core.spice, estimate
   * - tank rails
     - 0.16 ohm from each tank pin to the bank and 0.315 ohm more to the varactor at the far end, metal5's sheet
       rm5 at the corner and tc1 3.5e-3
     - circuits/core.spice, estimate from doc/floorplan.rst

The MIM correction leaves the bank's netlist with 64% and the varactor's with 57% of Magic's capacitance. On the
corrected netlist the bank's step at tt is 313.0 fF a side against 331.5 fF on the schematic, because the drawn
switch-node wiring adds off-state capacitance in series with each unit; before the correction Magic's netlist
gave about 14 fF a side more.

Before and after
----------------

Release 0.3's figures come from its release run (README of that release). The figures after the losses come from
``signoff run signoff/almo.toml --only spec`` on the netlist of commit 4c9c39a, which is release 0.3's design
with the four losses in, the pair's gate resistors at the high resistor end at every corner and one licon a
gate pad. Extracted leaves, schematic buffer, divider and detector. The start-up swing of release 0.3 was
recorded only at ss_cold_lv and ss_hot_hv.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold_lv
     - ss_hot_hv
     - ff_cold_lv
   * - lowest frequency, GHz
     - at most 2.16
     - 2.0027 / 2.0016
     - 1.9721 / 1.9723
     - 1.9117 / 1.9022
     - 2.1389 / 2.1435
   * - highest frequency, GHz
     - at least 2.64
     - 2.7728 / 2.7616
     - 2.7759 / 2.7608
     - 2.677 / 2.6557
     - 2.8874 / 2.8896
   * - least band overlap, %
     - at least 25
     - 49.3 / 53.45
     - 30.41 / 32.4
     - 30.75 / 48.92
     - 37.83 / 39.85
   * - swing at 2.40 GHz, V peak
     - 0.6 to 1.2
     - 0.757 / 0.620
     - 0.740 / 0.620
     - 0.755 / **0.538**
     - 0.798 / 0.725
   * - start-up swing, V peak (code 4, 0.9 V)
     -
     - \- / 0.578
     - 0.639 / 0.560
     - 0.603 / 0.471
     - \- / 0.727
   * - swing with mismatch, V (10 samples at tt)
     - 0.6 to 1.2
     - 0.674 to 0.685 / **0.574 to 0.583**
     -
     -
     -
   * - supply current, mA
     - at most 10 at tt
     - 7.59 / 7.59
     - 7.12 / 7.01
     - 8.08 / 8.09
     - 7.17 / 7.16
   * - tank Rp with the tail off, ohm
     -
     - 226.2 / 191.9
     - 226.5 / 194.0
     - 222.8 / 168.0
     - 238.8 / 220.7
   * - loop gain at code 7, 0.5 V
     -
     - 2.48 / 2.25
     - 2.68 / 2.49
     - 1.97 / 1.68
     - 4.10 / 3.91
   * - phase noise at 1 MHz, dBc/Hz (Leeson estimate)
     - at most -105
     - -119.0 / -116.6
     - -119.3 / -117.4
     - -118.2 / -114.3
     - -120.3 / -119.2
   * - start-up, ns
     - at most 300
     - 108.0 / 108.7
     - 162.6 / 163.3
     - 128.9 / 131.0
     - 98.8 / 99.3

The run failed the swing row at ss_hot_hv and the mismatch samples. The MIM correction lifted the bottom band at
ff_cold_lv by less than the plan's 1.3%, because the gate delay took it down again, and the overlap grew at every
corner as the bank's step shrank. At the MIM-high crossing (ff, -40 C, 1.62 V, capacitors high) the overlap went
from 21.35% to 23.51% (``signoff sim crossings/crossings.toml bands --corner ff_caps_high``).
