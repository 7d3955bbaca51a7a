Crossings
=========

The specification's four corners hold the extremes of each row. ``make crossings`` runs the bands, trim, startup
and divider benches once more, outside CI, at the crossings they leave out: typical transistors hot at low supply,
slow transistors hot at low supply (least headroom, slowest divider), fast transistors cold at high supply (the
fastest divider input), and the passives against the transistors (slow transistors with low resistors and
capacitors, fast transistors with high ones). The configuration is crossings/crossings.toml. The leaves are the
extracted pair, mirror, varactor and bank, as in signoff/almo.toml; the buffer, divider and detector are
schematics.

The figures below come from one ``signoff run crossings/crossings.toml`` of the committed design, except the trim
row at ff_caps_high. There the trim bench stopped, because its first run at 0.9 V already hit 2.40 GHz and left
one point for the tuning gain. The bench now takes a second point 50 mV away, and that row comes from the mended
bench run alone at ff_caps_high, outside signoff, with the header and netlist that signoff had written.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_hot_lv
     - ss_hot_lv
     - ff_cold_hv
     - ss_caps_low
     - ff_caps_high
   * - codes oscillating
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - lowest frequency, GHz
     - at most 2.16
     - 1.9991
     - 1.9204
     - 2.1149
     - 2.0240
     - 2.0192
   * - highest frequency, GHz
     - at least 2.64
     - 2.7542
     - 2.7009
     - 2.8671
     - 2.7007
     - 2.8693
   * - least band overlap, %
     - at least 25
     - 38.31
     - 36.73
     - 48.99
     - 44.26
     - **21.35**
   * - trimmed VCTRL, V
     - 0.5 to 1.3
     - 0.766
     - 1.064
     - 0.981
     - 0.884
     - 0.900
   * - swing at 2.40 GHz, V peak
     - 0.6 to 1.2
     - 0.732
     - 0.702
     - 0.831
     - 0.781
     - 0.770
   * - phase noise at 1 MHz, dBc/Hz (Leeson estimate)
     - at most -105
     - -118.0
     - -117.5
     - -120.5
     - -118.3
     - -120.0
   * - start-up, ns
     - at most 300
     - 107.2
     - 128.6
     - 89.0
     - 89.0
     - 139.2
   * - tank over DIVOUT frequency
     - 15.99 to 16.01
     - 16.0002
     - 16.0004
     - 16.0001
     - 16.0000
     - 16.0004

Every row holds at every crossing but one. At ff_caps_high the band overlap is 21.35%: the cold junction and the
low supply (VB at 0.56 V) give the varactor its smallest swing, while high capacitors give the bank its largest
step. The case is not mended in this release and stands in signoff/pending. Mending it needs more varactor swing
against the step, which the re-centring on the drawn leaves left without room (doc/failures.rst).
