The pair's gate resistance
==========================

The pair is extracted for capacitance only, and the kit's nfet has no gate resistance, so layout/netlist.py puts a
resistor in series with each finger's gate of Magic's netlist. It writes the pair's own netlist
(build/layout/pair.spice, at the high resistor corner, for signoff/pair.toml) and one netlist a corner of the
macro's configurations (build/layout/CORNER/pair.spice, at that corner's resistors).

How the gate is drawn
---------------------

Each side of the pair has 40 fingers of 4.25 um (170 um) at l = 0.15 um, set by ``width`` and ``fingers`` at the top
of layout/pair.tcl. Release 0.3 had 20 fingers of 8.5 um. The fingers are in two-finger units. Poly bridges join the
two fingers of a unit at both ends, 0.11 um past the diffusion, and each bridge carries a gate pad with two licons
and two mcons, so every finger is fed from both ends. The second licon sits in the bridge over the other finger's
end, 0.07 um off its axis to keep the 0.05 um poly enclosure.

The resistance of one finger is rp1 x (W / 12 L + necks) + rcp1 x share. W / 12 L is the poly of a finger fed at
both ends. The necks and bridges between the channel and the licons come from a finite-difference solve of the drawn
poly of one unit's pads (2.5 nm grid, licons held equipotential), with the two ends combined in the exact two-sided
feed. The pads do not change with the finger's width, so the solve gives the same ends for every finger width drawn.

.. list-table::
   :header-rows: 1

   * - Term
     - 8.5 um, one licon a pad (release 0.3)
     - 8.5 um, two licons a pad
     - 4.25 um, two licons a pad
   * - finger poly, W / 12 L
     - 4.722 sq
     - 4.722 sq
     - 2.361 sq
   * - necks and bridges (NECK_SQUARES)
     - 0.894 sq
     - 0.587 sq
     - 0.587 sq
   * - licon share (LICON_SHARE)
     - 1 x rcp1
     - 1/2 x rcp1
     - 1/2 x rcp1

.. list-table::
   :header-rows: 1

   * - Resistor corner
     - rp1, ohm/sq
     - rcp1, ohm
     - 40 x 4.25 um: finger, side
     - 20 x 8.5 um, two licons
     - 20 x 8.5 um, one licon
   * - typical
     - 48.2
     - 145.28
     - 214.7, 5.4 ohm
     - 328.5, 16.4 ohm
     - 416.0, 20.8 ohm
   * - high
     - 53.52
     - 213.88
     - 264.7, 6.6 ohm
     - 391.1, 19.6 ohm
     - 514.5, 25.7 ohm
   * - low
     - 44
     - 61.28
     - 160.4, 4.0 ohm
     - 264.2, 13.2 ohm
     - 308.4, 15.4 ohm

Not in the netlist: the metal that feeds the pads, about 0.5 ohm a side along the 39 um row (estimate).

Lumped against sections
-----------------------

``make gate-sections`` runs benches/gate_sections.sp on the kit's tt models in a few seconds. One 8.5 um finger at
125 uA, with vds = vgs and the drain at AC ground, is simulated with no gate resistance, with its gate split into ten
sections of poly fed at both ends, and with one resistor of rp1 x W / 12 L (227.6 ohm). The deck then builds the
pair of benches/pair_conductance.sp from each. Schematic deck, tt, 2.4 GHz:

.. list-table::
   :header-rows: 1

   * - At 2.4 GHz
     - No gate R
     - 10 sections
     - Lumped
     - Lumped / sections
   * - finger transconductance
     - 1.4765 mS
     - 1.4752 mS
     - 1.4756 mS
     - 1.0003
   * - its delay
     - 2.755 ps
     - 5.169 ps
     - 5.123 ps
     - 0.991
   * - finger input conductance
     - 0.084 uS
     - 5.790 uS
     - 5.682 uS
     - 0.981
   * - pair negative conductance
     - 14.001 mS
     - 13.881 mS
     - 13.888 mS
     - 1.0005
   * - pair differential capacitance
     - 203.3 fF
     - 246.0 fF
     - 245.2 fF
     - 0.982 of the added part

The 2% is the ladder's own error: ten sections with half a section at each end charge through (1 + 2 / n^2) x
W / 12 L of poly, and twenty sections brought the ratios to 0.995. One resistor a finger is the right model at
2.4 GHz, where omega x R x Cg is about 0.04 at 8.5 um and less at 4.25 um.

The pair bench with the gate resistors
--------------------------------------

``signoff sim signoff/pair.toml conductance`` on the extracted layout with the gate resistors at the high end. The
6.65 mA columns come from a copy of benches/pair_conductance.sp with only the tail source changed, which is not
kept. The 8.5 um row was drawn at 170 um and extracted against a schematic of that size.

.. list-table::
   :header-rows: 1

   * - Drawing
     - tt, 5 mA: g_neg, c_diff
     - tt, 6.65 mA
     - ss_hot_hv, 5 mA
     - ss_hot_hv, 6.65 mA
   * - 170 um, 20 x 8.5 um
     - 13.78 mS, 301.5 fF
     - 16.62 mS, 319.1 fF
     - 12.93 mS, 294.1 fF
     - 15.42 mS, 309.8 fF
   * - 170 um, 40 x 4.25 um (drawn)
     - 15.19 mS, 265.5 fF
     - 18.16 mS, 272.7 fF
     - 13.95 mS, 262.0 fF
     - 16.70 mS, 268.7 fF
   * - 195.2 um, 40 x 4.88 um
     - 16.09 mS, 304.0 fF
     - 19.42 mS, 313.4 fF
     - 14.84 mS, 300.2 fF
     - 17.96 mS, 309.0 fF

With no gate resistors the 8.5 um and 4.25 um drawings read 229.9 and 239.5 fF at tt and 5 mA, so the gate
resistance adds 71.6 fF to the old drawing and 26 fF to the new one. The short fingers also give about 9% more
negative conductance at the same width and current: 4.25 um falls in the kit's 3 to 5 um model bin and 8.5 um in the
7 to 100 um one, and the tt model gives 170 um of 4.25 um fingers 33.0 mS of gm against 31.7 mS. The 195.2 um
drawing held the loop gain with room but gave back the capacitance, so the pair stays at 170 um.
