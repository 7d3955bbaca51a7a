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

Start-up run length
-------------------

The start-up bench ran 900 ns at 5 ps. After the tail bias arrives the peak settles with a time constant of about
36 ns (29 ns at tt): the mean crest over 10 ns windows of the 900 ns runs came within 0.01% of its mean over 600 to
900 ns by about 285 ns at ff_cold_lv, 330 ns at tt, 400 ns at ss_hot_hv and 430 ns at ss_cold_lv (0.05% by about
370 ns there), and then ripples by about 0.005% with the tank noise. The run is now 600 ns, which leaves about five
time constants past the slowest corner's 0.01% point for later netlist changes. The settledness check still reads
the final peak in the last 10 ns and fails the bench when it differs from the one 50 ns earlier, now by more than
0.03% (it was 0.1%): with a 36 ns time constant that leaves about 0.01% still to come, while a peak read 0.035% low
(the 350 ns end at ss_hot_hv) moves startup_ns by a tank cycle, 0.46 ns. Read at ends from 500 to 900 ns, the
four corners drift by 0.013% at most.

Each run below is ``signoff sim signoff/almo.toml startup --corner CORNER --samples 0 -j 1 --out
build/signoff/startupLENGTH_CORNER`` under ``/usr/bin/time``, at commit ab67320 with the deck's length as shown, on the
extracted leaves, two runs at a time beside other work (load 8 to 21 on 8 cores). The figures are the run logs'
(six digits); CPU is user and system time of the whole command, which includes about 10 to 15 s of signoff's own
extraction and setup. Points: 234 004 at 900 ns, 156 004 at 600 ns at every corner, in proportion to the length,
so the step is set by the 5 ps bound and the noise source's 50 ps holds, not by the truncation error.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_ns, 900 ns
     - startup_ns, 600 ns
     - swing_v, 900 ns
     - swing_v, 600 ns
     - CPU s, 900 ns
     - CPU s, 600 ns
   * - tt
     - 108.013
     - 108.013
     - 0.678847
     - 0.678843
     - 313
     - 197
   * - ss_cold_lv
     - 162.595
     - 162.595
     - 0.638716
     - 0.638747
     - 293
     - 191
   * - ss_hot_hv
     - 128.889
     - 128.889
     - 0.602781
     - 0.602821
     - 314
     - 193
   * - ff_cold_lv
     - 98.8292
     - 98.8292
     - 0.798978
     - 0.798982
     - 309
     - 204

startup_ns is unchanged at every corner to the digits signoff prints (five significant: 0.01 ns, 0.001 ns below
100 ns) and beyond: the 90% crossing falls in the same tank cycle. swing_v moves by 4e-5 V at most, within the 0.001 V to which the README
and datasheet round it but not within the fifth digit signoff prints (1e-5 V): that digit is window ripple, not
settling, since the same 900 ns run read at 850 ns gives 0.602824 V at ss_hot_hv against 0.602781 V at its end.
The four corners took 1228 CPU seconds at 900 ns and 785 s at 600 ns, 36% less; a release check runs the deck 14
times (four corners and ten mismatch samples at tt). The ngspice wall times, from each run folder's run.sp to the
end of its run.log, were 436, 314, 436 and 330 s at 900 ns and 278, 193, 273 and 204 s at 600 ns in the table's
order, with the load beside them changing from run to run.

A 10 ps maximum step was tried on copies of the 600 ns deck, run with ngspice alone at tt and ss_hot_hv: 96 005
points and 137 s of CPU, but swing_v fell by 0.0022 V at both corners (the crests are read from the points, and
10 ps is a 24th of a tank period) and startup_ns at ss_hot_hv moved a cycle to 128.497 ns, so the step stays 5 ps.
The run saves five vectors, all of whose points the crest and crossing measures read, so the saved data were left
as they are.

The ten mismatch samples at tt, ``signoff sim signoff/almo.toml startup --corner tt -j 2`` on the 600 ns deck, gave
startup_ns 107.25 to 108.72 ns and swing_v 0.67438 to 0.68474 V, which round to release 0.3's 0.674 to 0.685 V, with
drifts of 0.0098% at most; the samples and the nominal run took 2123 CPU seconds, about 193 s a run. Samples 3
(lowest swing) and 10 (largest drift), rerun at 900 ns with ngspice alone, gave the same startup_ns (108.722 and
107.490 ns) and swing_v 0.674368 and 0.684780 V against 0.674380 and 0.684739 V at 600 ns.

At tt the divider bench, 66 ns at 5 ps (13 207 points), took 26 CPU seconds, and the counter bench, 545 ns at 5 ps
with the counter in Icarus (109 192 points), took 171 s. Neither run is much longer than its figure needs: the
divider reads nine output edges after its 8 ns settling time, which end by 62 ns even with the tank at 2.68 GHz
(code 0 at ss_hot_hv is at least that), and the counter's DONE rises at the reference edge of 530 ns (START at
25 ns, two synchroniser edges, then ten window cycles from 130 ns), with the code read 5 ns later.

Release 0.4 netlist
-------------------

The cost a point of a 16 ns frequency run (code 0, 0.5 V, tt, 3 208 points) was read with ``/usr/bin/time`` on a
deck that signoff had written, run with ngspice alone beside two or three other runs:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU a run
     - Cost a point
   * - release 0.3's design with the losses in (commit 4c9c39a, 20 pair fingers a side)
     - 5.2 s
     - 1.6 ms
   * - release 0.4 (40 pair fingers a side, 82 pair devices with their gate resistors)
     - 6.0 s
     - 1.9 ms

Release 0.3's leaves were measured at about 2.2 ms a point on a busier machine, so the losses themselves cost
little. The pair's extra fingers cost about 15% a point.

Release 0.4
-----------

``.ci/run`` in a clean clone of commit 97f540c took 2629 s (43.8 minutes) on 8 cores, with 10 713 s of user and
201 s of system time, 182 CPU-minutes in all (release 0.3: 45.5 minutes and about 208 CPU-minutes). The macro's
spec check took 1497 s and its faults check 1110 s, one after the other, with the four leaves' configurations
beside them; the figures equal those of the ``--release`` run. The run folders took, with the other runs of the
check beside them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run
   * - startup, 600 ns
     - one a corner and 10 mismatch samples at tt
     - 243 to 345 s, about 63 CPU-minutes in all
   * - bands
     - one a corner, and four more for the buffer fault
     - 426 to 594 s, 407 to 558 s for the fault, about 67 CPU-minutes in all
   * - model
     - one a corner
     - 422 to 664 s (ss_hot_hv the longest), about 33 CPU-minutes
   * - trim
     - one a corner
     - 141 to 231 s
   * - counter
     - tt only
     - 216 s
   * - flow
     - one
     - 138 s
   * - divider
     - one a corner, and four more for the divider fault
     - 24 to 54 s

The start-up cut saves about a third of each start-up run, but the pair's 40 fingers a side raise the cost a point
by about 15%, so CI stays past the 150 CPU-minutes that this release aimed at by 32 minutes and within its 45
minutes of wall time. The bands reruns of the buffer fault are the next cut (release 0.5).

``signoff run signoff/almo.toml --release`` of the same design in the work tree ended in SIGNOFF PASS after 67
minutes of wall time (2756 s of spec and 1060 s of faults) with ``make crossings``, ``make settling`` and other
work beside it.

A second clean-clone run of ``.ci/run``, at commit 66b4241 after the review's mends (one well subcircuit, comments
and labels), took 2373 s (39.6 minutes) with 9 984 s of user and 186 s of system time, 170 CPU-minutes, with the
same figures and the same verdicts; the machine was quieter than for the first.

A third, at commit 4ca8d6f (the trim's equal counts and bracket, the power-up deck outside CI, datasheet text),
took 3163 s (52.7 minutes) with 12 264 s of user and 236 s of system time, 208 CPU-minutes, with the same figures
and verdicts: 1545 s for the specification part and 1588 s for the faults. The changes left every run of CI on the
same path with the same figures, so the spread of the three clones is put down to the machine, which was not
measured.
A fourth, at commit 6299f42 (review mends to the power-up deck and the model test), took 3911 s (65.2 minutes)
with 15 866 s of user and 276 s of system time, 269 CPU-minutes, again with the same figures and verdicts: 2073 s
for the specification part and 1805 s for the faults. Nothing else of the project's ran beside it.
