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
        |        pair 23.5 x 11.9       |---| mirror |  69.4 x 57.1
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
     - 0.475 ohm end to end, 0.16 ohm in series with the bank and varactor, since their charge current spreads
       along the rail
   * - tank rail capacitance
     - the same rail, 3750 um2 at about 6 aF/um2 and 500 um of edge at about 20 aF/um
     - 20 fF at the pins and 20 fF at the far end
   * - tail strap
     - met2 and met3 from the pair to the mirror
     - 30 fF
   * - nwell spreading resistance
     - 38 fingers of 3 um x 30 um tapped on both long edges, rnw x 3 / (12 x 30 x 38) squares
     - 0.37 ohm at rnw = 1700 ohm/sq, following the corner, plus about 0.1 ohm of drawn well wiring that the extraction does not show

The rail resistance and the well resistance are losses that a capacitance-only extraction of the leaves does not
show, so they stay in the core schematic after the leaves are drawn. The plot of the drawn leaves is
doc/layout.png, written by doc/plot_layout.py from build/layout.
