The pair's gate resistance
==========================

Signoff extracts the pair for capacitance only, and the kit's nfet has no gate resistance. So layout/netlist.py
puts a resistor in series with each finger's gate in the netlist that signoff/pair.toml and the macro simulate
(build/layout/pair.spice, from ``make build/layout/pair.spice``). This page gives that resistance from the drawn
geometry, as squares and contact counts, shows on the schematic that one lumped resistor stands in for each
finger's distributed poly, and gives the pair bench's figures with it.

How the gate is drawn
---------------------

Each side of the pair has 40 fingers of w = 4.88 um (195.2 um) and l = 0.15 um; ``width`` and ``fingers`` at the
top of layout/pair.tcl set them. Before, each side had 20 fingers of 8.5 um (170 um). The fingers are in two-finger
units, and each unit has a gate pad at each end:

- The kit's generator puts one pad, with one licon, on the top of a unit's first finger and on the bottom of its
  second finger.
- The poly bridges in the "gate bridges" loop join the two fingers at both ends, 0.11 um past the diffusion and
  0.33 um tall. So every finger is fed from both ends.
- The "second licon on each gate pad" loop adds a second licon to each pad, in the bridge over the other finger's
  end. Its centre is 0.07 um off that finger's axis, to keep the 0.05 um poly enclosure at the bridge's end, and it
  sits at the same height as the first licon, 0.19 um from the diffusion. Each new licon has its own mcon, and the
  li and metal1 grow over it. The pads' poly is unchanged.

The pads do not depend on the finger's width, so the shorter fingers change only the finger's own poly. Per finger,
as a netlist writer needs it:

.. list-table::
   :header-rows: 1

   * - Term
     - 8.5 um, one licon a pad (release 0.3)
     - 8.5 um, two licons a pad
     - 4.88 um, two licons a pad (now)
   * - finger poly, fed at both ends: W/(12 L)
     - 4.722 sq
     - 4.722 sq
     - 2.711 sq
   * - ends: necks and bridges between the channel edge and the pad's licons (NECK_SQUARES)
     - 1.161 sq at the end with the licon, 2.443 sq at the bridged end; 0.894 sq for the finger
     - 1.126 sq and 1.222 sq; 0.587 sq for the finger
     - 1.126 sq and 1.222 sq; 0.587 sq for the finger
   * - licons feeding each finger, a pad's licons serving two finger ends (LICON_SHARE)
     - 1, so the share is 1 x rcp1
     - 2, so the share is 1/2 x rcp1
     - 2, so the share is 1/2 x rcp1
   * - mcons, the same count (the kit's rcl1 is 9.3 ohm)
     - 1
     - 2
     - 2

So R per finger = rp1 x (W/(12 L) + necks) + rcp1 x share, and a side is its fingers in parallel:

.. list-table::
   :header-rows: 1

   * - Resistors
     - rp1 (ohm/sq)
     - rcp1 (ohm)
     - 40 x 4.88 um (now): finger, side
     - 20 x 8.5 um, two licons: finger, side
     - 20 x 8.5 um, one licon: finger, side
   * - tt
     - 48.2
     - 145.28
     - 231.6 ohm, 5.8 ohm
     - 328.5 ohm, 16.4 ohm
     - 416.0 ohm, 20.8 ohm
   * - high (what the netlist carries)
     - 53.52
     - 213.88
     - 283.5 ohm, 7.1 ohm
     - 391.1 ohm, 19.6 ohm
     - 514.5 ohm, 25.7 ohm
   * - low (``--resistors low``)
     - 44
     - 61.28
     - 175.8 ohm, 4.4 ohm
     - 264.2 ohm, 13.2 ohm
     - 308.4 ohm, 15.4 ohm

At tt, the 5.8 ohm a side of the short fingers is 3.3 ohm of finger poly, 0.7 ohm of necks and 1.8 ohm of licons.

The end squares come from a finite-difference solve (2.5 nm grid, converged to 0.002 sq) of the drawn poly of one
unit's top and bottom pads, taken from build/layout/pair.mag. The licons are held equipotential, because their own
resistance is rcp1. Each end counts its own resistance plus the mutual term with the other finger's end in the
same pad. The two ends, r1 and r2, combine with the finger's poly r = W/L in the exact two-sided feed:
a = (r2 + r/2)/(r1 + r2 + r), and R = r1 a + r (a/2 - 1/6). This gives the "for the finger" row, which is within
0.01 sq of (r1 + r2)/4. The treatment assumes that the top and bottom pads are at the same potential. They are, by
the unit's point symmetry and because the metal between them is short. The solves of the 20 x 8.5 um and the 40 x 4.88 um
drawings give the same ends, 1.1262 and 1.2219 sq, in the first and the last unit (and a middle one at 4.88 um), and 0.5870 sq for the
finger at 8.5 um and 0.5869 sq at 4.88 um.

Not in the netlist: the resistance of the metal that feeds the pads. The 40-unit row is 39 um long, twice the old
one, and a rough estimate of its metal2 gate buses (fed from the bar at the centre) and metal1 rails (fed from the
riser at one end) is about 0.5 ohm a side, against about 0.3 ohm before.

Lumped against sections (schematic deck)
----------------------------------------

This section is of the 8.5 um finger, before the short fingers; at 4.88 um, omega x R x Cg is smaller still.

``make gate-sections`` runs benches/gate_sections.sp, a plain ngspice deck on the kit's tt models, in about 4 s.
It compares three copies of one 8.5 um finger at 125 uA (the 5 mA tail over 40 fingers), with vds = vgs as in the
cross-coupled pair and the drain held at ac ground:

- with no gate resistance;
- with the finger in ten tenths (m = 0.1) on a poly ladder fed at both ends, half a section at each end;
- with one resistor rp1 x W/(12 L) = 227.6 ohm in series with the gate.

The deck then builds the pair of benches/pair_conductance.sp with each of these gate models, and also with the
whole layout gate resistance lumped: the necks and licons above, with two licons and with one. These figures are
from the schematic deck at tt, not from signoff:

.. list-table::
   :header-rows: 1

   * - At 2.4 GHz
     - No gate R
     - 10 sections
     - Lumped W/(12L)
     - Lumped / sections
   * - finger transconductance, abs(Y21)
     - 1.4765 mS
     - 1.4752 mS
     - 1.4756 mS
     - 1.0003
   * - its delay, -phase/omega
     - 2.755 ps
     - 5.169 ps
     - 5.123 ps
     - 0.991 (0.981 of the part the gate adds)
   * - finger input conductance, Re Y11
     - 0.084 uS
     - 5.790 uS
     - 5.682 uS
     - 0.981 (0.981 of the added part)
   * - finger input capacitance, Im Y11/omega
     - 10.407 fF
     - 10.390 fF
     - 10.393 fF
     - 1.0003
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

Where the lumped resistor reads about 2% below the sections, the error is the ladder's, not the lumped model's. A
ladder of n sections, with half a section at each end, charges through (1 + 2/n^2) x W/(12 L) of poly, which is 1.02
for ten sections. A throwaway run with 20 sections brought the added delay and the added input conductance to
0.995 of the lumped values, and 1 + 2/400 = 1.005. So one resistor of rp1 x W/(12 L) per finger is the right model
of the distributed gate at 2.4 GHz, where omega x R x Cg is about 0.04.

With the whole layout gate lumped, the deck's pair reads the following at tt:

- two licons a pad (16.4 ohm a side): g_neg 13.824 mS, c_diff 263.6 fF;
- one licon a pad (20.8 ohm a side): g_neg 13.761 mS, c_diff 279.4 fF;
- no gate resistance at all: 14.001 mS and 203.3 fF.

So the gate resistance mostly adds capacitance to the tank, and costs little loss. This is the capacitance of
about gm x Rg x Cg that the comment in layout/pair.tcl names. The second licon takes off about 16 fF of that
capacitance and adds 0.06 mS of g_neg.

The pair bench with the gate resistors
--------------------------------------

``signoff sim signoff/pair.toml conductance --corner tt`` (and ss_hot_hv) on the extracted layout, with the gate
resistors that layout/netlist.py writes at the high end, read as follows. The 6.65 mA columns are from a scratch
copy of benches/pair_conductance.sp with only the tail source changed, which is not in the project. For the two
170 um rows the layout was drawn at that size and extracted against a scratch schematic of the same size.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Gate R a side (high)
     - tt, 5 mA: g_neg, c_diff
     - tt, 6.65 mA
     - ss_hot_hv, 5 mA
     - ss_hot_hv, 6.65 mA
   * - 170 um, 20 x 8.5 um
     - 19.6 ohm
     - 13.780 mS, 301.5 fF
     - 16.623 mS, 319.1 fF
     - 12.930 mS, 294.1 fF
     - 15.419 mS, 309.8 fF
   * - 170 um, 40 x 4.25 um
     - 6.6 ohm
     - 15.190 mS, 265.5 fF
     - 18.159 mS, 272.7 fF
     - 13.946 mS, 262.0 fF
     - 16.698 mS, 268.7 fF
   * - 195.2 um, 40 x 4.88 um (now)
     - 7.1 ohm
     - 16.090 mS, 304.0 fF
     - 19.415 mS, 313.4 fF
     - 14.836 mS, 300.2 fF
     - 17.962 mS, 309.0 fF

With no gate resistors at all, the same three drawings read 14.001 mS and 229.9 fF, 15.249 mS and 239.5 fF, and
16.175 mS and 270.4 fF at tt and 5 mA. So the gate resistance adds 71.6 fF to the old drawing and 33.6 fF to the new
one. The short fingers also raise g_neg by about 9% at the same width and current with no gate resistance at all:
4.25 and 4.88 um fall in the kit's 3 to 5 um model bin, 8.5 um in the 7 to 100 um one, and at the pair's bias the
kit's tt model gives 170 um of 4.25 um fingers 33.0 mS of gm and 1.95 mS of gds, against 31.7 and 2.20 mS for
8.5 um fingers.
