The pair's gate resistance
==========================

Signoff extracts the pair for capacitance only, so no bench of signoff/pair.toml or of the macro sees the
resistance of the pair's gates. This page gives that resistance from the drawn geometry, as squares and contact
counts, and shows on the schematic that one lumped resistor stands in for each finger's distributed poly.

How the gate is drawn
---------------------

Each side of the pair has 20 fingers of w = 8.5 um and l = 0.15 um. The fingers are in two-finger units, and each
unit has a gate pad at each end (layout/pair.tcl):

- The kit's generator puts one pad, with one licon, on the top of a unit's first finger and on the bottom of its
  second finger.
- The poly bridges in the "gate bridges" loop join the two fingers at both ends, 0.11 um past the diffusion and
  0.33 um tall. So every finger is fed from both ends.
- The "second licon on each gate pad" loop adds a second licon to each pad, in the bridge over the other finger's
  end. Its centre is 0.07 um off that finger's axis, to keep the 0.05 um poly enclosure at the bridge's end, and it
  sits at the same height as the first licon, 0.19 um from the diffusion. Each new licon has its own mcon, and the
  li and metal1 grow over it. The pads' poly is unchanged.

Per finger, as a netlist writer needs it:

.. list-table::
   :header-rows: 1

   * - Term
     - One licon a pad (before)
     - Two licons a pad (now)
   * - finger poly, fed at both ends: W/(12 L) = 8.5/(12 x 0.15)
     - 4.722 sq
     - 4.722 sq
   * - ends: necks and bridges between the channel edge and the pad's licons
     - 1.161 sq at the end with the licon, 2.443 sq at the bridged end; 0.894 sq for the finger
     - 1.126 sq and 1.221 sq; 0.587 sq for the finger
   * - licons feeding each finger (a pad's licons serve two finger ends)
     - 1, so the share is 1 x rcp1
     - 2, so the share is 1/2 x rcp1
   * - mcons, the same count (the kit's rcl1 is 9.3 ohm)
     - 1
     - 2

So R per finger = rp1 x (4.722 + necks) + rcp1 x share, and a side is 20 fingers in parallel:

.. list-table::
   :header-rows: 1

   * - Resistors
     - rp1 (ohm/sq)
     - rcp1 (ohm)
     - Finger, now
     - Side, now
     - Finger, before
     - Side, before
   * - tt
     - 48.2
     - 145.28
     - 328.5 ohm
     - 16.4 ohm
     - 416.0 ohm
     - 20.8 ohm
   * - high (ss corners)
     - 53.52
     - 213.88
     - 391.1 ohm
     - 19.6 ohm
     - 514.5 ohm
     - 25.7 ohm
   * - low (ff corner)
     - 44
     - 61.28
     - 264.2 ohm
     - 13.2 ohm
     - 308.4 ohm
     - 15.4 ohm

The end squares come from a finite-difference solve (2.5 nm grid, converged to 0.002 sq) of the drawn poly of one
unit's top and bottom pads, taken from build/layout/pair.mag. The licons are held equipotential, because their own
resistance is rcp1. Each end counts its own resistance plus the mutual term with the other finger's end in the
same pad. The two ends, r1 and r2, combine with the finger's poly r = W/L in the exact two-sided feed:
a = (r2 + r/2)/(r1 + r2 + r), and R = r1 a + r (a/2 - 1/6). This gives the "for the finger" row, which is within
0.01 sq of (r1 + r2)/4. The treatment assumes that the top and bottom pads are at the same potential. They are, by
the unit's point symmetry and because the metal between them is short.

Lumped against sections (schematic deck)
----------------------------------------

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

Signoff's own bench does not see this. ``signoff sim signoff/pair.toml conductance --corner tt`` on the extracted
layout read g_neg_ms = 14.001 and c_diff_ff = 228.02 before the second licons, and g_neg_ms = 14.001 and
c_diff_ff = 229.94 after. The 1.9 fF is the grown pads' wiring. In both cases the extraction has no gate
resistance.
