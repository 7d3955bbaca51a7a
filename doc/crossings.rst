Crossings
=========

The specification's four corners hold the extremes of each row. ``make crossings`` runs the bands, trim, startup
and divider benches once more, outside CI, at the crossings they leave out: typical transistors hot at low supply,
slow transistors hot at low supply (least headroom, slowest divider), fast transistors cold at high supply (the
fastest divider input), and the passives against the transistors (slow transistors with low resistors and
capacitors, fast transistors with high ones). The configuration is crossings/crossings.toml. The leaves are the
extracted pair, mirror, varactor and bank, as in signoff/almo.toml; the buffer, divider and detector are
schematics.

The figures below come from one ``signoff run crossings/crossings.toml`` (``make crossings``) of release 0.4 in the
work tree, which ended in SIGNOFF PASS, on the extracted leaves with the pair's gate resistors at each crossing's
resistors.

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
     - 1.9999
     - 1.9174
     - 2.1251
     - 2.0306
     - 2.0113
   * - highest frequency, GHz
     - at least 2.64
     - 2.749
     - 2.6931
     - 2.8488
     - 2.7092
     - 2.8422
   * - least band overlap, %
     - at least 25
     - 48.76
     - 49.09
     - 48.85
     - 56.74
     - 33.05
   * - trimmed VCTRL, V
     - 0.5 to 1.3
     - 0.784
     - 1.089
     - 0.944
     - 0.831
     - 0.975
   * - swing at 2.40 GHz, V peak
     - 0.6 to 1.2
     - 0.770
     - 0.725
     - 1.010
     - 0.842
     - 0.896
   * - supply current at 2.40 GHz, mA
     - 
     - 8.84
     - 8.80
     - 9.60
     - 9.46
     - 9.04
   * - phase noise at 1 MHz, dBc/Hz (Leeson estimate)
     - at most -105
     - -116.4
     - -116.3
     - -120.5
     - -116.5
     - -119.9
   * - FM term of the anodes, dBc/Hz (bound)
     - 
     - -123.4
     - -127.9
     - -128.0
     - -121.6
     - -131.1
   * - start-up, ns
     - at most 300
     - 114.0
     - 136.0
     - 94.2
     - 95.1
     - 147.3
   * - start-up swing, V peak
     - 
     - 0.710
     - 0.620
     - 0.998
     - 0.780
     - 0.834
   * - tank over DIVOUT frequency
     - 15.99 to 16.01
     - 16.0002
     - 16.0003
     - 16.0001
     - 16.0001
     - 16.0004

Every row holds at every crossing. The band overlap at ff_caps_high, 21.35% in release 0.3, is 33.05%: the MIM
correction took about 17 fF a side off the bank's step, and VB from a VGS is 0.66 V there against 0.56 V from the
divider, so the cold junction swings more. Two goals of the plan's room are short at the crossings. The start-up
swing at ss_hot_lv is 0.620 V against 0.66 V, because its low supply and hot tank leave the least current headroom
at the start-up point (code 4, 0.9 V); the swing at 2.40 GHz there is 0.725 V. The FM term at ss_caps_low is 3.4 dB
under the Leeson term and at tt_hot_lv 6.0 dB, against 6 dB, because low capacitors raise the tuning gain; the
term printed is a bound that is up to 3 dB high for the resistors' own noise, which the two anodes do not share.
