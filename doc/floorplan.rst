Core floorplan
==============

The core places the four drawn leaves on one vertical axis, with the coil pins at the top. The pair sits right
under the pins, so its drain straps reach the coil with no rail in series, and the mirror sits beside it, joined
by a short TAIL strap. The bank and the varactor hang below on two tank rails, TANKP on the left and TANKN on the
right, and every leaf is mirror-symmetric about the same axis.

::

          TANKP pin           TANKN pin               coil above the macro
             |                    |
        +----+--------------------+----+   +--------+
        |        pair 42.7 x 7.7        |---| mirror |  79.7 x 57.1
        +----+--------------------+----+   +--------+
             |  met5 rails, 15 um  |
        +----+--------------------+----+
        |        bank 58.8 x 140         |
        +----+--------------------+----+
     +--+                                +--+
     |       varactor 244 x 250             |   tank rails on its outer edges
     |   mim columns | diodes | bias | diodes | mim columns
     +--------------------------------------+

        core about 250 um wide and 450 um tall

Sizes are the drawn cells' bounding boxes in um, from ``make layout``; the varactor's height grows with its
number of coupling units.

Estimated wiring
----------------

The wiring between the leaves is not drawn. circuits/core.spice carries it as labelled estimates, taken from this
floorplan:

.. list-table::
   :header-rows: 1

   * - Item
     - Geometry
     - Estimate a side
   * - tank rail resistance
     - met5 at 0.0285 ohm/sq, 15 um wide, 250 um from the pins past the bank to the far end of the varactor
     - 0.475 ohm end to end at tt: a third of it, 0.16 ohm, in series with the bank, whose charge current
       spreads along its part, and 0.315 ohm more to the varactor at the far end; rm5 at the corner, tc1 3.5e-3
   * - tank rail capacitance
     - the same rail, 3750 um2 at about 6 aF/um2 and 500 um of edge at about 20 aF/um
     - 20 fF at the pins, past the bank and at the varactor
   * - tail strap
     - met2 and met3 from the pair to the mirror
     - 30 fF
   * - nwell resistance
     - 38 fingers of 3 um x 30 um tapped on both long edges, with the open well between anode and tap and the
       well pinched under the anode at twice rnw (undocumented in the kit), 4.82e-4 squares; the drawn straps,
       via stacks and licons
     - rnw x 4.82e-4 + 0.29 ohm, 1.11 ohm at tt, with the nwell's tc1 1.483e-3 and tc2 7.824e-6

The rail resistance and the well resistance are losses that a capacitance-only extraction of the leaves does not
show, so they stay in the core schematic after the leaves are drawn. The plot of the drawn leaves is
doc/layout.png, written by doc/plot_layout.py from build/layout.
