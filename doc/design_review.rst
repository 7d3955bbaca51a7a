Design review
=============

The plan was read against the specification and the locked limits before design work, in three independent
readings (ordinary operation; limits, errors and mode changes; budgets and CPU time), each working concrete cases
by hand from the kit's model parameters. A second reading of the plan added the two cases at the end of the table.
Nothing was simulated in either reading. The last column names what covers each finding in release 0.1, or the
release that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An LSB of 0.65 to 0.70 of the tt varactor swing leaves 10% to 15% overlap at ss_cold_lv, where the cold
       junction flattens, VB drops to 0.54 V and the MIM step grows 12%.
     - blocks band_overlap
     - LSB sized at ss_cold_lv, at most 0.53 of the tt swing; coupling MIM at least four times the diode; fixed
       capacitance at most 0.9 pF a side.
     - bands at every corner (overlap 30.43% at ss_cold_lv in release 0.2). The large-signal C-V run of the
       varactor cell alone is the row of signoff/varactor.toml at every corner (ratio at 0.5 V over 1.3 V at
       least 1.19; 1.199 at ff_cold_lv).
   * - DR-2
     - VB = VDD/3 makes supply a frequency axis, so the first corner list missed the lowest (ss, 85 C, 1.98 V)
       and highest (ff, -40 C, 1.62 V) frequencies.
     - blocks coverage rows and band_overlap
     - Corners ss_cold_lv, ss_hot_hv and ff_cold_lv with tt; tt target 2.00 to 2.78 GHz; other crossings once by
       ``make crossings``.
     - bands and trim at all four corners; ``make crossings`` at five more (doc/crossings.rst), where the band
       overlap at ff, -40 C, 1.62 V with high capacitors is missed and pending.
   * - DR-3
     - A start-up kick decays long before the tail bias arrives, so startup_ns would measure round-off.
     - can block startup
     - A persistent seeded trrandom current across the tank, sized to 4kT/Rp.
     - startup with the source at x1 and x10 and with the step halved, at tt and ss_hot_hv: it moves by less than
       0.05 ns (doc/cpu.rst).
   * - DR-4
     - DONE timed in the DIVOUT domain never rises with DIVOUT stopped or WINDOW = 0, and a START inside a window
       merges two windows.
     - defeats the production screen
     - Free-running Gray counter on DIVOUT sampled through two REFCLK flops at window open and close; DONE timed by
       REFCLK; START ignored while busy.
     - rtl/almo_counter.sv, the counter bench at tt on transistors, and the logic bench in Icarus
       (benches/counter_tb.sv): DIVOUT held during START, DIVOUT stopping mid-window, WINDOW = 0, 1 and 255, START
       inside a running window, reset mid-count, TEST_EN low, REFCLK at 25 and 10 MHz, and 40 fixed-seed random
       windows and frequencies from 1.8 to 3.0 GHz, 64 cases with no failure. The reset test
       (benches/counter_reset_tb.sv) leaves no output unknown.
   * - DR-5
     - The first model bench needed 45 to 90 min a corner, past the 30 min limit of a run.
     - blocks model_agreement
     - 16 ns frequency runs at a 5 ps step; model at most 28 runs a corner; counter at REFCLK 25 MHz; measured CPU
       table.
     - doc/cpu.rst for every bench built. The model bench makes 32 settled frequency runs a corner and one more at
       the trimmed point; ``signoff sim signoff/almo.toml model --corner ss_hot_hv`` took 10.3 minutes on one
       core, within the 30-minute limit of a run.
   * - DR-6
     - A pair within 0.35 pF cannot give gm/2 x Rp of 3 at code 7, 0.5 V and ss_hot_hv.
     - degrades margin
     - Pair 150 to 250 um at 0.15 um, at most 0.45 pF a side; gain at least 2 there, 2.5 at tt.
     - bands prints pair_gm_ms, tank_rp_ohm and loop_gain at code 7 and 0.5 V at every corner. Release 0.1 gave
       2.88 at tt and 2.29 at ss_hot_hv; release 0.2 narrows the pair to 170 um to win back coverage from the drawn
       leaves and gives 2.48 at tt and 1.97 at ss_hot_hv, just under the target, with start-up and swing held
       there.
   * - DR-7
     - 1.0 mA a side is too little for the buffer.
     - minor
     - 1.3 mA a side, tapered chain, edges stated 20% to 80%.
     - trim prints the supply current and its branches at the trim point: 7.47 mA at tt in release 0.1 and
       7.50 mA in release 0.2.
   * - DR-8
     - Anode resistors of 5 to 50 kohm add an FM term that costs the stretch row.
     - minor
     - Anode resistors of at least 200 kohm, VB decoupled by MIM, FM term printed apart from the Leeson term.
       Release 0.4 took the anodes to 50 kohm for settling (R-13), with the FM term still 7.1 dB or more under
       the Leeson term at the four corners.
     - trim prints pn_leeson_dbc_hz and pn_fm_dbc_hz at every corner.
   * - DR-9
     - The trim secant can leave 0.5 to 1.3 V on the code nearest at 0.9 V.
     - minor
     - Fall back to the neighbouring code.
     - tests/test_trim.py reaches the direct hit, the hit at the start point, the neighbour in either direction,
       targets above and below every band and in a gap, the run budget, codes that do not oscillate in the
       search, equal counts inside a band and at the range's end, and the secant inside a bracket (traced line
       by line with Python's trace module). It does not reach a reading that is not finite, an empty code list,
       a start outside the range, a code that stops oscillating at its start point or at a secant point, the
       second point clamped onto the first, a frequency that falls with VCTRL or a secant that does not
       converge, and the model tester class is reached only by the model bench. Release 0.6 adds those cases
       (R-21). trim runs at every corner.
   * - A
     - Frequency runs start from the DC point, but the anodes rectify the swing and settle over about 3 us. At
       ss_hot_hv, code 0 and 0.5 V the anodes move about 0.2 V, so a 16 ns run reads too low a frequency.
     - false pass of band_overlap
     - Each frequency run starts with its anodes where their net DC current is zero, found by a secant, and fails
       when the anodes or the frequency still drift.
     - Held: the anodes settle 0.17 V below VB at ss_hot_hv. Row anodes_settled (bands.anode_residual_mv at most
       2 mV) at every corner.
   * - B
     - Band switches biased to VDD when off see about 2.4 V from drain to gate at code 0 and 1.98 V.
     - lifetime fault
     - Bias the off switch nodes near VDD/2.
     - Held for the plan. The bank biases off nodes to VDD/2 from its own divider. Row switch_stress
       (bands.switch_peak_v at most 1.95 V at code 0) at every corner.

Review of release 0.1
---------------------

Release 0.1 was read block by block and run in a clean clone, and three questions were simulated on copies of its
schematic. The findings and what covers them in release 0.2 are below. The figures in the last column come from
runs of the bands and trim benches on the extracted leaves, named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The kit's pd2nw has no well resistance and the extraction is capacitance only. 37.5 um squares tapped at
       their edges add about 9 ohm a side, which took the swing at tt to 0.19 V and the phase noise to
       -103 dBc/Hz.
     - blocks swing, phase_noise, trim_vctrl
     - 38 fingers of 3 um x 30 um a side, each ringed by its tap, in one nwell a side with its own pin (WELLP,
       WELLN). core.spice carries rnw x 3 / (12 x 30 x 38) squares plus 0.1 ohm of drawn well straps from each
       pin to VCTRL, so the estimate follows rnw at the corner.
     - trim at every corner on the extracted leaves: swing 0.74 to 0.80 V, phase noise -118 to -120 dBc/Hz.
   * - R-2
     - The kit's MIM model has no plate parasitic, which takes the top of ss_hot_hv under 2.64 GHz.
     - blocks coverage_high
     - Estimated plate loads in the schematic until each leaf was drawn; every leaf is now drawn, so the
       extraction carries them. The plan was re-centred on the extracted leaves (doc/failures.rst, the two
       entries on the drawn bank and varactor).
     - bands at every corner on the extracted leaves.
   * - R-3
     - The varactor's 32.2 um MIM units are beyond the generator's 30 um.
     - blocks DRC
     - Units of 29.4 um; the mirror's 35 um filter capacitor became two units of 24.75 um.
     - DRC of each leaf in its own configuration (Magic and KLayout).
   * - R-4
     - The benches read the anode current and the pair's gm from device instances, which extraction renumbers,
       and bands and trim listed only the varactor among their cells.
     - blocks every extracted run
     - The anode current comes from labelled nets (anodes, VB, wells), the resistor value and the junction's dc
       curve at the corner from short decks of the schematic's devices; gm and gamma come from schematic runs
       that say so in their output. bands and trim list every leaf.
     - bands and trim at every corner on the extracted leaves; tests/test_macro.py.
   * - R-5
     - The detector's EN-low offset reads 84 to 89 mV above the zero-swing line.
     - stretch row only
     - Followers that track the larger tank side into an RC average and a native output follower, so the
       common mode at twice the frequency averages out, with an EN-low replica of three quarters of the sink
       (circuits/detector.spice). The offset alone did not suffice (doc/failures.rst).
     - detector_stretch in bands at every corner.
   * - R-6
     - The extracted varactor takes the kit's default rs_int back and loses its operating point.
     - blocks every extracted run
     - layout/netlist.py (layout/varactor_netlist.py until release 0.4) writes the signed-off netlist from Magic's with rs_int=0 on each diode, and
       signoff/almo.toml and signoff/varactor.toml name it as extracted.
     - the varactor's LVS and every bands run on it.
   * - R-7
     - A fault in a drawn leaf's schematic moves nothing, and a layout fault is caught only by that leaf's LVS.
     - blocks the faults check
     - tests/faults/pair_gate_drain.patch changes layout/pair.tcl and is caught by the pair's LVS;
       tests/faults/divider_clock.patch clocks the divider's last stage from the wrong node and is caught by
       divider_top. tests/faults/buffer_coupling_across_tank.patch wires the buffer's negative coupling
       capacitor across the tank, which moves every band of the model down by about 4% (f_high_ghz 2.5692 at
       ss_hot_hv against 2.6766), and is caught by coverage_high. tests/faults/counter_gray_order.patch reverses
       the counter's Gray decode and is caught by logic_bench.
     - the faults check of signoff/pair.toml and signoff/almo.toml in CI.
   * - R-8
     - Magic extracts each finger as a device, so extracted runs cost about twice as much.
     - CI over its aim
     - Measured before the full runs: 7.2 s a frequency run on the extracted leaves against 3.3 s on the
       schematic. The configurations run side by side. The model bench makes 24 fit runs and 8 unfitted runs
       a corner, each settled, and one run at the trimmed point.
     - doc/cpu.rst and the clean-clone wall time: 45.5 minutes for ``.ci/run`` at commit c5d5e80 and 49.6 minutes
       for the ``--release`` run, past the 30-minute aim (signoff/pending).

Review of release 0.3
---------------------

Release 0.3 was read against the drawn leaves, and the losses it left out were measured from them. The findings
and what covers each are below. Rows that releases 0.5 and 0.6 cover say so. The figures come from the runs
named in doc/losses.rst, on the extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-9
     - The varactor's well is 1.6 to 2.5 times core.spice's estimate, and the estimate had no temperature
       coefficient.
     - blocks swing
     - rnw x 4.82e-4 + 0.29 ohm a side with the nwell's tc1 and tc2, the pinched well at twice rnw until the kit
       documents it; a second via4 in each outer well stack.
     - trim and startup at every corner on that netlist (doc/losses.rst); the trim's swing is 0.76 V or more.
   * - R-10
     - The varactor hangs at the far end of the tank rail, behind 0.475 ohm and not 0.16.
     - blocks swing
     - A second rail resistor of rm5 x 11.05 to the varactor, both with metal5's tc1, until the core is drawn.
     - the same runs; the drawn rails in release 0.5.
   * - R-11
     - Magic counts each MIM unit's plates twice, so the band step and code 7 carry capacitance that does not
       exist.
     - blocks coverage_low
     - layout/netlist.py removes 84.03 aF/um^2 over each unit's capm contact from the capacitance between its
       plates, in the bank's and the varactor's netlists.
     - tests/test_netlist.py; bank_step at every corner (316.0 fF at tt against 331.5 fF on the schematic, so not
       within the plan's 2%: the drawn switch wiring, which the schematic lacks, adds off-state capacitance in
       series with each unit, doc/losses.rst); bands at every corner.
   * - R-12
     - The pair's gate resistance, 20.5 ohm a device, is simulated nowhere, and its delay lowers every band.
     - blocks coverage_high
     - A second licon on each gate pad, then 40 fingers of 4.25 um; a resistor a finger in the pair's netlist,
       one netlist a corner at that corner's resistors (5.4 ohm a side at tt).
     - tests/test_netlist.py; ``make gate-sections`` (doc/gate.rst); bands at every corner.
   * - R-13
     - The anodes settle through 200 kohm into a 69 kohm divider, about 10 us, and the trim's wait was never
       simulated.
     - blocks settled trim and PLL lock
     - 50 kohm anodes and VB from a VGS with about 10 kohm of source resistance; the FM term stays 7 dB or more
       under the Leeson term.
     - ``make settling`` at ss_hot_hv (doc/settling.rst): 2.82 us after the largest band step, and within 0.1%
       from 4.0 us after EN on the windows, which the bench does not yet confirm (signoff/pending); the trim's FM
       term at every corner.
   * - R-14
     - VB follows VDD, so supply pushes the frequency.
     - serious for a PLL user
     - VB now comes from a VGS, which hardly follows VDD; the pushing is measured in release 0.6.
     - release 0.6.
   * - R-15
     - The LO buffer's duty and high level at ss_cold_lv.
     - degrades the mixer drive
     - Sized for ss_cold_lv in release 0.5.
     - release 0.5.
   * - R-16
     - Clock feedthrough takes the first TSPC stage's nodes past 1.95 V.
     - device reliability
     - Release 0.5.
     - release 0.5.
   * - R-17
     - The counter reads WINDOW two REFCLK edges after START.
     - wrong count with DONE
     - Release 0.6.
     - release 0.6.
   * - R-18
     - TEST_EN changing inside a window gives a wrong count with DONE.
     - wrong count with DONE
     - Release 0.6.
     - release 0.6.
   * - R-19
     - The flow times only the hot slow library.
     - false pass of flow_slack
     - Release 0.6.
     - release 0.6.
   * - R-20
     - The model is judged at one unfitted VCTRL a code and its swing never.
     - weak evidence for model_agreement
     - Release 0.6.
     - release 0.6.
   * - R-21
     - Two equal counts near 960 end the secant, and the trim tests miss branches (DR-9).
     - latent trim error
     - Equal counts double the step, and the secant keeps to its bracket.
     - tests/test_trim.py, 300 trims a corner at random window phase.
   * - P-1
     - The plan's first levers for room move coverage the wrong way.
     - blocks coverage
     - The coupling MIM kept at 16 units of 29.4 um a side; the levers measured one by one in doc/losses.rst,
       of which short gate fingers, the bank's switch strips and VB from a VGS were spent, and the tail at
       6.6 mA for swing.
     - bands at the four corners and ``make crossings`` on the release 0.4 netlist (doc/crossings.rst).
   * - P-2
     - Magic's resistance extraction lumps each pair finger's gate at its middle, 2.4 times the real value.
     - false pass of coverage_low
     - The gate resistance written into the pair's own netlist from the drawn geometry, one resistor a finger.
     - tests/test_netlist.py (one 8.5 um finger 228 ohm of poly, twice the width twice the poly); the gate
       sections deck, where the lumped resistor gives the ten-section finger's transconductance within 0.1%
       and its delay within 1%.
   * - P-3
     - A drawn core whose schematic keeps the well and rail estimates fails LVS.
     - blocks lvs
     - Release 0.5.
     - release 0.5.
   * - P-4
     - CI within 30 minutes has no cut behind it.
     - CI over its aim
     - The start-up runs cut from 900 to 600 ns with a tighter settledness check; the cost a point of the new
       netlist measured first (doc/cpu.rst).
     - the clean-clone time of release 0.4 in doc/cpu.rst; the rest in release 0.5.
