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
       (the pessimistic end, undocumented in the kit): 1.11 ohm at tt and 1.41 at ss_hot_hv, computed from the expression
     - circuits/core.spice, estimate
   * - tank rails
     - 0.16 ohm from each tank pin to the bank and 0.315 ohm more to the varactor at the far end, metal5's sheet
       rm5 at the corner and tc1 3.5e-3
     - circuits/core.spice, estimate from doc/floorplan.rst

The MIM correction leaves the bank's netlist with 64% and the varactor's with 57% of Magic's capacitance. On the
corrected netlist the bank's step at tt was 313.0 fF a side against 331.5 fF on the schematic, which has no
wiring: the drawn switch-node wiring adds off-state capacitance in series with each unit, which lowers the step.
The double count that was removed is 13.8 fF on each 13.2 um unit. With the switch strips cut (below) the step at
tt is 316.0 fF (``signoff sim signoff/bank.toml bank_step``).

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

Budget of the levers
--------------------

Each lever was measured before it was spent. The frequency figures come from settled frequency runs of the macro
on the extracted leaves, outside signoff, with the header and netlists that signoff had written; the capacitance
figures from the pair's and the bank's own benches.

.. list-table::
   :header-rows: 1

   * - Lever
     - Measured
     - Spent
   * - second licon on each gate pad
     - pair's differential capacitance 16 fF lower at tt (gate sections deck, schematic, doc/gate.rst)
     - yes
   * - 40 gate fingers of 4.25 um in place of 20 of 8.5 um, 170 um a side
     - 36 fF less differential capacitance and 10% more negative conductance at tt (pair bench, extracted,
       gate resistors at the high end)
     - yes
   * - bank switch strips cut under the other node's straps
     - 22.5 fF a side less at code 0 at every corner, band step 3 fF a side larger (bank alone)
     - yes
   * - VB from the VGS of a diode-connected nfet instead of VDD/2.9
     - f_high at ss_hot_hv 2.6672 to 2.6842 GHz, f_low at ff_cold_lv 2.1464 to 2.1283 GHz (a 20 uA version of
       the drawn generator, whose VB lies within 10 mV of it)
     - yes
   * - tail 5 to 6.6 mA with the short-finger pair
     - swing at ss_hot_hv, code 1 at 0.75 V, 0.725 V, against 0.538 V at the trim point before
     - yes
   * - second via4 in each outer well stack
     - not measured apart: the 0.29 ohm of straps in the well estimate was kept, the pessimistic end
     - yes
   * - anode-to-well wiring, 355 fF a side, halved
     - not measured
     - no, the window has its room without it
   * - rail 30 um wide past the bank
     - not measured
     - no, the swing has its room at the trim point without it
   * - coupling MIM against the junction
     - kept at 16 units of 29.4 um a side, about eight times the junction at zero bias
     - kept

The LSB stays 13.2 um: at the MIM-high crossing (ff, -40 C, 1.62 V, capacitors high) the re-centred design gives
33.05% of overlap (``signoff sim crossings/crossings.toml bands --corner ff_caps_high``).

Re-centred
----------

The figures come from ``signoff run signoff/almo.toml --release`` of release 0.4 in the work tree, on the extracted
leaves with every loss in and the pair's gate resistors at each corner's resistors. The room goals are at least
1% at each coverage limit (f_high at least 2.667 GHz, f_low at most 2.138 GHz), 27% of overlap at the corners,
0.66 V of swing at 2.40 GHz and at the start-up point, and at most 9.5 mA at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Room goal
     - tt
     - ss_cold_lv
     - ss_hot_hv
     - ff_cold_lv
   * - lowest frequency, GHz
     - at most 2.138
     - 2.0083
     - 1.9578
     - 1.9179
     - 2.1273
   * - highest frequency, GHz
     - at least 2.667
     - 2.7650
     - 2.7476
     - 2.6910
     - 2.8499
   * - least band overlap, %
     - at least 27
     - 54.01
     - 43.60
     - 48.49
     - 47.57
   * - swing at 2.40 GHz, V peak
     - at least 0.66
     - 0.864
     - 0.830
     - 0.761
     - 0.972
   * - start-up swing, V peak (code 4, 0.9 V)
     - at least 0.66
     - 0.788
     - 0.744
     - **0.657**
     - 0.963
   * - swing with mismatch, V (10 samples at tt)
     -
     - 0.778 to 0.793
     -
     -
     -
   * - supply current, mA
     - at most 9.5 at tt
     - 9.24
     - 8.77
     - 9.72
     - 8.82
   * - tank Rp with the tail off, ohm
     -
     - 196.3
     - 193.6
     - 173.3
     - 222.3
   * - loop gain at code 7, 0.5 V
     -
     - 2.88
     - 2.96
     - 2.14
     - 4.67
   * - phase noise at 1 MHz, dBc/Hz (Leeson estimate)
     -
     - -118.5
     - -118.9
     - -116.7
     - -120.3
   * - FM term of the anodes, dBc/Hz (bound), under the Leeson term
     - at least 6 dB
     - -127.6, 8.5 dB
     - -128.4, 9.0 dB
     - -127.6, 10.6 dB
     - -128.2, 7.1 dB
   * - start-up, ns
     -
     - 114.7
     - 172.6
     - 136.1
     - 104.4
   * - well resistance a side, ohm (core.spice's estimate computed at the corner's rnw and temperature)
     -
     - 1.11
     - 1.18
     - 1.41
     - 0.89

Every room goal holds at the four corners but the start-up swing at ss_hot_hv, 0.4% short: the start-up point is
code 4 at 0.9 V, where the tank's Rp is lower than at the trim point. One more tail finger would give about 3% more
swing and take the supply at tt to about 9.44 mA, but the mirror keeps its reference on the middle finger of its
row and was not redrawn in this release. At the crossings (doc/crossings.rst) the coverage and overlap goals hold
too, and the start-up swing at ss_hot_lv (0.620 V) and the FM term at ss_caps_low (3.4 dB) and tt_hot_lv (6.0 dB)
fall short. These stand in signoff/pending.
