CPU cost
========

ngspice runs on one thread per process. The cost of a time step was read from ngspice's analysis time and the
number of points in the run's record, on this machine (8 cores), for the schematic of the whole macro with its
bench. Wall times are for one run alone unless stated. The costs a point were read before the last change to the
tail filter, which added two transistors to the macro's 81.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Wall time
     - Cost a point
   * - frequency run, 16 ns at 5 ps (bands, trim)
     - 3 209
     - 3.3 s
     - 1.0 ms
   * - start-up, 900 ns at 5 ps
     - 234 004
     - 160 s
     - 0.68 ms
   * - start-up with the step halved
     - 414 003
     - 290 s
     - 0.70 ms
   * - divider, 66 ns at 5 ps
     - 13 207
     - 11 to 14 s
     - 0.9 ms
   * - counter, 545 ns with the counter in Icarus
     -
     - 92 s
     -

A bands bench makes 16 settled frequency runs and one with EN low. Each settled run takes two to five frequency runs,
more where the anodes rectify, and one to three more to settle the detector output, so the bench made 69 (tt) to
90 (ss_hot_hv) runs. The averaging detector of release 0.3 needs few or no settling runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Wall time a corner
   * - bands
     - 69 (tt) to 90 (ss_hot_hv) frequency runs, two .op, one .ac
     - about 4.8 min at ss_hot_hv, the four corners side by side
   * - trim
     - about 12 frequency runs, then .op, .ac and three .noise
     - 1 min
   * - startup
     - one, and 10 mismatch samples at tt
     - 2.7 min a run, 8.4 min for the samples five at a time
   * - divider
     - one
     - 12 s
   * - counter
     - one, tt only
     - 1.5 min

Start-up was run three ways at tt and ss_hot_hv: as committed, with the tank noise source ten times larger, and
with the maximum step halved to 2.5 ps. Each variant was a copy of the bench's deck as signoff ran it, with that
one line changed, run with ngspice alone on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_ns as committed
     - noise x10
     - step halved
   * - tt
     - 102.87
     - 102.82
     - 102.85
   * - ss_hot_hv
     - 122.36
     - 122.32
     - 122.34

Start-up is set by the tail bias settling after EN, not by the noise that seeds the oscillation.

Extracted leaves
----------------

Magic extracts each finger as a device, so the drawn pair, mirror, bank and varactor bring 251 devices and 141
wiring capacitors where their schematics had 90 instances. A 16 ns frequency run (3 209 points) then took 7.2 s,
about 2.2 ms a point, against 3.3 s on the schematic: 92 runs of the bands bench at tt took 665 s while three
other corners' bands benches and other work ran beside it, outside signoff, on the extracted leaves. The bands
bench makes about 90 runs a corner, so it takes about 11 to 12 minutes a corner on the extracted leaves.

The leaves' own configurations are short: each runs DRC, LVS, extraction and its one-row deck at four corners,
and they run side by side with the macro's configuration.

The clean-clone run of ``.ci/run`` at commit 8e57861 gave the wall times below for each run folder of the macro's
configuration, from its first to its last file, with every configuration running side by side on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run
   * - bands
     - one a corner
     - 427 s (tt) to 574 s (ss_hot_hv)
   * - trim
     - one a corner
     - 100 to 124 s
   * - startup, 900 ns at 5 ps (234 004 points)
     - one a corner and 10 mismatch samples at tt
     - 259 to 285 s, about 1.2 ms a point
   * - divider
     - one a corner, and four more for the planted divider fault
     - 16 to 18 s
   * - counter
     - tt only
     - 152 s

The macro's spec check took 972 s and its faults check 26 s. The four leaves' configurations took 4 to 26 s a
check. ``.ci/run`` in a clean clone took 1011 s in all (16.9 minutes), within the 30-minute aim. A second clean-clone
run at commit 5a611a7, after a review that merged three copies of the wrdata run into one helper, mended
comments and raised the varactor row from 1.16 to 1.19, took 960 s and gave the
same figures.

``make crossings`` ran its five crossings in 971 s of wall time with ``-j 5``, outside CI.

Release 0.3
-----------

``signoff run signoff/almo.toml --release`` in the work tree took 49.6 minutes of wall time on 8 cores, with
208 minutes of CPU: 1985 s for the spec check and 991 s for the faults check. The wall times of each run folder,
with the other benches of the check beside it, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run
   * - bands
     - one a corner
     - 388 s (tt) to 633 s (ss_hot_hv)
   * - trim
     - one a corner
     - 156 to 195 s
   * - model, 32 settled runs, one at the trimmed point and nine Icarus runs a corner
     - one a corner
     - 405 to 508 s
   * - startup
     - one a corner and 10 mismatch samples at tt
     - 431 to 479 s
   * - divider
     - one a corner
     - 27 to 38 s
   * - counter
     - tt only
     - 262 s
   * - logic, counter bench and reset test in Icarus
     - one
     - 8 s
   * - flow, the stock OpenROAD flow with two threads
     - one
     - 195 s

With only two to four other runs on the machine the model bench took 5.0 minutes at tt and 10.3 minutes at ss_hot_hv
(``signoff sim signoff/almo.toml model --corner ss_hot_hv``), and the flow about 2 minutes. Runs side by side
slow each other: a start-up run took 460 s in the full check against 275 s in release 0.2, with the same 234 004
points.

The faults check reran the divider at four corners for the divider fault, the logic bench for the counter fault,
and the bands bench at four corners for the buffer fault, two corners at a time (403 to 576 s each), which is most
of its 991 s. The whole check is past the 30-minute aim of CI. The largest costs are the 14 start-up runs
(about 107 minutes of CPU side by side), the bands bench at four corners twice (spec and the buffer fault), and
the model bench (about 30 minutes of CPU). The model bench is listed before the start-up bench in
signoff/almo.toml so that its long runs start early.

After that reordering, ``.ci/run`` in a clean clone of commit c5d5e80 took 2731 s (45.5 minutes) in all: 1694 s
for the macro's spec check and 1011 s for its faults check, with the four leaves' configurations beside it (2 to
42 s a check, the pair's layout fault 2 s). Its figures equal those of the ``--release`` run. The run folders took
354 to 786 s for the model bench (ss_hot_hv the longest), 354 to 625 s for bands, 310 to 390 s for start-up, 132
to 163 s for trim, 168 s for the flow and 7 s for the logic bench. CI stays past its 30-minute aim by about
15 minutes.
