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
     - bands at every corner (overlap 30.3% at ss_cold_lv). The large-signal C-V run of the varactor cell alone
       is not built yet and is on the pending list.
   * - DR-2
     - VB = VDD/3 makes supply a frequency axis, so the first corner list missed the lowest (ss, 85 C, 1.98 V)
       and highest (ff, -40 C, 1.62 V) frequencies.
     - blocks coverage rows and band_overlap
     - Corners ss_cold_lv, ss_hot_hv and ff_cold_lv with tt; tt target 2.00 to 2.78 GHz; other crossings once by
       ``make crossings``.
     - bands and trim at all four corners. The crossings target is not built yet (pending).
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
     - rtl/almo_counter.sv and the counter bench at tt. The logic bench cases come in release 0.3 (pending).
   * - DR-5
     - The first model bench needed 45 to 90 min a corner, past the 30 min limit of a run.
     - blocks model_agreement
     - 16 ns frequency runs at a 5 ps step; model at most 28 runs a corner; counter at REFCLK 25 MHz; measured CPU
       table.
     - doc/cpu.rst for every bench built; the model bench comes in release 0.3.
   * - DR-6
     - A pair within 0.35 pF cannot give gm/2 x Rp of 3 at code 7, 0.5 V and ss_hot_hv.
     - degrades margin
     - Pair 150 to 250 um at 0.15 um, at most 0.45 pF a side; gain at least 2 there, 2.5 at tt.
     - bands prints pair_gm_ms, tank_rp_ohm and loop_gain at code 7 and 0.5 V at every corner: 2.88 at tt and
       2.29 at ss_hot_hv.
   * - DR-7
     - 1.0 mA a side is too little for the buffer.
     - minor
     - 1.3 mA a side, tapered chain, edges stated 20% to 80%.
     - trim prints the supply current and its branches at the trim point: 7.47 mA at tt, of which 2.12 mA for
       buffer, divider, detector and bias.
   * - DR-8
     - Anode resistors of 5 to 50 kohm add an FM term that costs the stretch row.
     - minor
     - Anode resistors of at least 200 kohm, VB decoupled by MIM, FM term printed apart from the Leeson term.
     - trim prints pn_leeson_dbc_hz and pn_fm_dbc_hz at every corner.
   * - DR-9
     - The trim secant can leave 0.5 to 1.3 V on the code nearest at 0.9 V.
     - minor
     - Fall back to the neighbouring code.
     - tests/test_trim.py covers each branch; trim runs at every corner.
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
