# ALMO

ALMO is a 2.4 GHz LC VCO hard macro for the local oscillator of a low-power IoT radio on sky130, at 1.8 V (1.62 to 1.98 V) from -40 to 85 C. An NMOS cross-coupled pair drives an external 2 nH differential coil. Fine tuning comes from pd2nw junction varactors, AC-coupled through MIM capacitors and biased through res_high_po, and coarse tuning from a 3-bit binary MIM band bank. A TSPC divide-by-16 gives the PLL feedback clock, an inverter buffer drives the mixer, a source-follower peak detector puts the tank amplitude on a DC pin, and a test-mode frequency counter lets a low-speed tester trim the band code.

This is release 0.4. The core's four leaves (pair, mirror, varactor and bank) are drawn in Magic from the kit's device generators, DRC- and LVS-clean, and every bench of the macro simulates their extracted netlists with the losses that a capacitance-only extraction leaves out written back from the drawn geometry: a resistor in series with each gate finger of the pair at the corner's resistors, and Magic's double count of each MIM unit's plates removed (layout/netlist.py). The varactor's well and the tank rails are labelled estimates in circuits/core.spice at their pessimistic ends, and the rest of the wiring between the leaves is the floorplan's estimate (doc/floorplan.rst). On that netlist the design was re-centred with room at every limit (doc/losses.rst): the pair on 40 short gate fingers, a 6.6 mA tail, VB from the VGS of a diode-connected nfet, and 50 kohm anode resistors, so the anodes settle within a few microseconds (doc/settling.rst). The buffer, divider and detector stay schematics with junction areas and estimated wire loads. A real-number SystemVerilog model (model/almo_vco.sv) takes its per-band frequency, gain and swing from settled runs of the macro at each corner, the band trim runs on it through the counter with a 6.4 us window, and the counter has a self-checking bench, a reset test and a pass through the stock OpenROAD flow. The datasheet is doc/datasheet.rst.

```
              VDD (coil centre tap)
                 |
          +---[ coil 2 nH, Q 10 ]---+            outside the macro
          |                         |
 TANKP ---+-------------------------+--- TANKN
   |  varactors (pd2nw, MIM-coupled, res_high_po bias from a VGS) <- VCTRL
   |  band bank (3-bit MIM, NMOS switches)             <- BAND[2:0]
   |  cross-coupled NMOS pair
   |  tail mirror <- IBIAS, EN
   |
   +-> buffer (AC-coupled self-biased inverters) -> LOP, LON (100 fF each)
   |        +-> TSPC divide-by-16 -> DIVOUT -> counter (REFCLK, WINDOW, START) -> COUNT, DONE
   +-> peak detector (followers, averaged) -> VPEAK
```

## Results

Every figure below is from one `signoff run signoff/almo.toml --release` of this release in the work tree, the run that the datasheet (doc/datasheet.rst) names too. The pair, mirror, varactor and bank are their extracted layouts with the losses of doc/losses.rst written back, and the buffer, divider and detector are schematics, which is why the sign-off's own table says "on the schematic". The wiring between the leaves is the floorplan's estimate (doc/floorplan.rst). Phase noise is a Leeson estimate. The model's figures compare the model with the same extracted macro. The verdict was SIGNOFF PASS: every row met at every corner and all three of the macro's planted faults caught. Clean-clone runs of `.ci/run` at commits 97f540c and 66b4241 gave the same figures, SIGNOFF PASS on the macro and on each leaf's configuration, in 43.8 and 39.6 minutes with 182 and 170 CPU-minutes.

| Row | Limit | tt | ss_cold_lv | ss_hot_hv | ff_cold_lv |
|---|---|---|---|---|---|
| band codes oscillating (bands) | 8 | 8 | 8 | 8 | 8 |
| lowest frequency, GHz (bands) | at most 2.16 | 2.0083 | 1.9578 | 1.9179 | 2.1273 |
| highest frequency, GHz (bands) | at least 2.64 | 2.765 | 2.7476 | 2.691 | 2.8499 |
| least band overlap, % (bands) | at least 25 | 54.01 | 43.6 | 48.49 | 47.57 |
| trimmed VCTRL, V (trim) | 0.5 to 1.3 | 1.100 (code 3) | 0.846 (code 2) | 1.104 (code 2) | 0.929 (code 4) |
| swing at 2.40 GHz, V peak differential (trim) | 0.6 to 1.2 | 0.864 | 0.830 | 0.761 | 0.972 |
| supply current at 2.40 GHz, mA (trim) | at most 10 at tt | 9.24 | 8.77 | 9.72 | 8.82 |
| phase noise at 1 MHz, dBc/Hz, Leeson estimate (trim) | at most -105, stretch -112 | -118.5 | -118.9 | -116.7 | -120.3 |
| FM term of the anodes at 1 MHz, dBc/Hz, bound (trim) | | -127.6 | -128.4 | -127.6 | -128.2 |
| tank Rp at 2.40 GHz with the tail off, ohm differential (trim) | | 196.3 | 193.6 | 173.3 | 222.3 |
| start-up, ns (startup, code 4, 0.9 V) | at most 300 | 114.7 | 172.6 | 136.1 | 104.4 |
| start-up swing, V peak differential (startup, code 4, 0.9 V) | | 0.788 | 0.744 | 0.657 | 0.963 |
| swing with mismatch, V (startup, 10 samples at tt) | 0.6 to 1.2 | 0.778 to 0.793 | | | |
| tank over DIVOUT frequency (divider, code 0, VCTRL = VDD) | 15.99 to 16.01 | 16.0002 | 16.0012 | 16.0001 | 16.0001 |
| counter code error, counts (counter, tt) | -1 to 1 | 0.11 | | | |
| detector error after a one-point trim, % (bands) | stretch, at most 10 | 1.83 | 1.76 | 0.56 | 3.59 |
| model frequency error at the unfitted points, worst code, % (model) | at most 1 | 0.076 | 0.090 | 0.536 | 0.083 |
| trim on the model, code and VCTRL in V (model) | | 3, 1.088 | 2, 0.850 | 2, 1.111 | 4, 0.931 |
| extracted macro at the model's trim point, counts from 2.40 GHz (model) | | -0.85 | +0.39 | +0.52 | +0.31 |
| counter bench failures, 64 cases (logic, Icarus) | 0 | 0 | | | |
| counter outputs unknown after reset (logic, Icarus) | 0 | 0 | | | |
| routing violations, stock flow (flow) | 0 | 0 | | | |
| worst slack, slow and fast Liberty, ns (flow) | at least 0 | 0.425, 0.201 | | | |
| loop gain gm/2 x Rp at code 7, 0.5 V (bands; gm from the schematic) | plan: 2.5 at tt, 2 at ss_hot_hv | 2.88 | 2.96 | 2.14 | 4.67 |
| anode shift still to come, mV (bands, own row) | at most 2 | 1.74 | 1.03 | 1.97 | 0.90 |
| peak voltage on an off band switch, V (bands, code 0, own row) | at most 1.95 | 1.408 | 1.304 | 1.416 | 1.419 |
| estimated well resistance a side, ohm (core.spice's rnw x 4.82e-4 + 0.29 with tc1 and tc2, computed at each corner's rnw and temperature, not simulated) | | 1.11 | 1.18 | 1.41 | 0.89 |

Every row holds with the losses in, and the plan's room goals hold at the four corners but one: 1.9% of margin at the top coverage limit (ss_hot_hv) and 1.5% at the bottom one (ff_cold_lv), 43.6% of overlap or more, 0.76 V of swing or more at 2.40 GHz and 9.24 mA at tt. The start-up swing at ss_hot_hv is 0.657 V against the room goal of 0.66 V. doc/losses.rst gives every row before and after the losses and the levers spent, doc/settling.rst the anodes' settling, and doc/crossings.rst the crossings outside the four corners, where every row holds (the band overlap at ff, -40 C, 1.62 V with high capacitors is now 33.05%). The trim on the model lands within 0.1% of 2.40 GHz on the transistors at every corner. What stays open is in signoff/pending.

![Band ranges at each corner](doc/bands.png)

![Tuning curves of the model and the transistor runs](doc/tuning.png)

![The drawn leaves: pair, mirror, bank and varactor](doc/layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| TANKP, TANKN | analog | coil terminals; the coil centre tap is tied to VDD outside the macro |
| VCTRL | analog in | control voltage from the PLL loop filter, 0.5 to 1.3 V |
| IBIAS | analog in | 200 uA into the mirror's diode device |
| EN | in | 1 starts the oscillator; 0 turns off the tail and the buffer and holds the divider's clock high |
| BAND[2:0] | in | band code, binary; 0 is the highest band |
| LOP, LON | out | LO to the mixer, rail to rail |
| DIVOUT | out | tank frequency / 16 |
| VPEAK | analog out | DC level that rises with the tank amplitude |
| TEST_EN, RST_N, REFCLK, WINDOW[7:0], START | in | test-mode counter (rtl/almo_counter.sv) |
| COUNT[15:0], DONE | out | DIVOUT cycles in the window, and its valid flag |

EN low leaves the 200 uA reference and the detector's sinks running and switches in the detector's offset replica, so VPEAK with EN low gives the detector's offset.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines. It runs every bench of signoff/almo.toml at the four corners of the specification (tt; ss at -40 C and 1.62 V; ss at 85 C and 1.98 V; ff at -40 C and 1.62 V), with a fixed-seed mismatch run of the start-up bench, and holds each figure to the limits in signoff/almo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. This release ends in SIGNOFF PASS. signoff/pending lists what is still unmet: the CI time against its 30-minute aim, the plan's room goals that fall short, and two open findings of the settling run, each with its best figure.

Each drawn leaf has a configuration of its own, of kind analog, at the same four corners: zero DRC errors in Magic and KLayout, an LVS match in netgen, and one row on the leaf alone from a short deck that reads its ports. The macro's configuration simulates the same extracted leaves. The pair, bank and varactor are signed off on netlists that layout/netlist.py writes from Magic's: rs_int=0 on each diode, because the kit's default series resistance leaves the anodes with no operating point; Magic's metal4-over-metal3 capacitance between the plates of each MIM unit removed, because capm shields the two in silicon; and a resistor in series with each gate finger of the pair, because the kit's nfet has no gate resistance. The pair's own configuration takes the gate resistors at the high resistor corner, and the macro's configurations one pair netlist a corner at that corner's resistors.

| Configuration | Leaf, drawn size | Row on the leaf alone | Limit | Worst, extracted (corner) |
|---|---|---|---|---|
| signoff/pair.toml | pair, 42.7 x 7.7 um | negative differential conductance at 2.4 GHz with a 5 mA tail, gate resistors at the high resistor corner | at least 11 mS | 13.95 mS (ss_hot_hv) |
| signoff/mirror.toml | mirror, 79.7 x 57.1 um | tail over reference current with the tail at 0.6 V | 31.35 to 34.65 | 31.357 (ss_hot_hv) |
| signoff/varactor.toml | varactor, 244.2 x 249.6 um | large-signal capacitance at VCTRL 0.5 V over 1.3 V, 0.35 V peak at 2.4 GHz | at least 1.19 | 1.222 (ff_cold_lv) |
| signoff/bank.toml | bank, 58.8 x 139.6 um | capacitance step from code 0 to code 1 at 2.4 GHz, per side | 250 to 420 fF | 275.3 fF (ff_cold_lv) |

The figures are from `signoff run` of each leaf's configuration on the release's drawing. The mirror's row (33 times the reference, within 5%) holds with almost no margin at ss_hot_hv, where 0.6 V on the tail leaves the fingers at the edge of saturation; in the oscillator the tail sits at 0.67 V or more (the pair bench's operating point at ss_cold_lv).

Four planted faults are patches under tests/faults/ that the sign-off applies to a copy: a gate of the pair strapped to its own drain in layout/pair.tcl, which the pair's LVS must catch; the divider's last stage clocked from the wrong stage, which divider_top must catch; the buffer's negative coupling capacitor wired across the tank, which moves every band of the model down and which coverage_high must catch; and the counter's Gray decode taken in the wrong bit order, which the logic bench must catch.

| Bench | Kind | Figures |
|---|---|---|
| bands | command, benches/bands.py | every code at VCTRL 0.5 and 1.3 V with settled anodes, plus a run with EN low: codes_oscillating, f_low_ghz, f_high_ghz, overlap_pct, detector_error_pct, and at code 7 and 0.5 V the pair's gm, the tank's Rp and the loop gain |
| trim | command, benches/trim.py | trim to 2.40 GHz, then vctrl_v, swing_v, supply_ma and the phase-noise estimate |
| startup | deck, benches/startup.sp | startup_ns and swing_v from EN rising at code 4 and 0.9 V, with seeded tank noise |
| divider | deck, benches/divider.sp | ratio of tank to DIVOUT frequency at code 0 and VCTRL = VDD |
| counter | deck, benches/counter.sp | code_error of the counter RTL in Icarus (d_cosim), clocked by the transistor macro |
| model | command, benches/model.py | every code at VCTRL 0.5, 0.9 and 1.3 V to fit the model (model/almo_vco.sv), and one unfitted point a code (0.7 V for even codes, 1.1 V for odd) where error_pct is judged; then the band trim on the model through the counter in Icarus, and the macro once at the trimmed code and VCTRL: trim_code, trim_vctrl_v, trim_error_counts, trim_error_pct |
| logic | command, benches/logic.py, no corners | the counter's self-checking bench around the model (benches/counter_tb.sv, 64 cases) and its reset test (benches/counter_reset_tb.sv) in Icarus: failures, reset_unknowns |
| flow | command, flow/flow.sh, no corners | the stock OpenROAD flow of the counter on sky130hd to the finished layout: violations, slack_slow_ns, slack_fast_ns |

Each frequency run starts its varactor anodes where their net DC current is zero, because the anodes rectify the swing and settle over microseconds, far longer than a 16 ns run. Phase noise is a Leeson estimate from the tank's Rp and Q (an .ac with the tail off), the swing of the trimmed run and each device's gamma from .noise at the operating point, plus the FM term of the anode resistors' noise. It leaves out flicker up-conversion, the diode's series loss and the pair's loss in the tank .ac.

## Model, counter and flow

The model (model/almo_vco.sv) gives each band code the quadratic through its settled transistor runs at VCTRL 0.5, 0.9 and 1.3 V, its slope as the tuning gain and the mean swing of those runs, and toggles DIVOUT every 8 tank periods from a phase accumulator. The model bench writes its parameter file at each corner, runs the model in Icarus at one unfitted point a code and judges the frequency error there. It then trims on the model as a tester would (almo/trim.py through model/almo_tester.sv and the counter RTL, WINDOW 160 at 25 MHz, f = 16 x COUNT x f_REFCLK / WINDOW) and simulates the macro once at the trimmed code and VCTRL.

The counter's bench (benches/counter_tb.sv) drives the tester pins around the model with a made-up tuning table from 1.80 to 3.00 GHz (tests/cases/logic_model.txt), since it has no corner, and checks COUNT within one count of the ideal and DONE in 64 cases: DIVOUT held during START, DIVOUT stopping inside a window, WINDOW 0, 1, 160 and 255, START inside a running window, reset inside a window, TEST_EN low, REFCLK at 25 and 10 MHz, a window across the wrap of the 16-bit count, and 40 random windows and frequencies from seed 1931. The reset test (benches/counter_reset_tb.sv) holds TEST_EN, WINDOW and DIVOUT unknown through reset and counts the bits of COUNT and DONE that are ever unknown afterwards.

The counter goes through the stock OpenROAD flow on sky130hd (flow/config.mk) on a 120 x 120 um die, repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, with DIVOUT constrained at 4.0 ns (a third above its highest frequency at any corner) and REFCLK at 40 ns as asynchronous clocks. It is then timed one corner at a time in OpenSTA on the routed netlist and the flow's parasitics. Because abc maps the block against one delay target, which the REFCLK logic sets, the netlist is resynthesised at the slow corner after yosys, and flow/flow.sh proves the routed netlist equal to the RTL before it is timed. The flow's own lvs target fails on sky130hd as installed, so the run stops at the finished layout.

## Use

```
make check      # pytest, then signoff run on every configuration in signoff/, then the pending list
make logic      # the counter's logic bench and reset test, outside signoff
make signoff    # build and sign off only
make layout     # the four leaves in build/layout, and the signed-off netlists of pair, bank and varactor
make plots      # doc/bands.png and doc/tuning.png from the last signoff run, doc/layout.png from build/layout
make crossings  # once, outside CI: the benches at the crossings the four corners leave out
make settling   # once, outside CI: the anodes' settling after EN and after a band change (doc/settling.rst)
make power-up   # once, outside CI: the anodes after a VDD ramp with EN low, for the time from VDD to EN
make gate-sections  # the pair's gate as ten sections against one lumped resistor (doc/gate.rst)
.ci/run         # installs numpy, scipy, pytest and matplotlib, then make check, in a clean HOME
```

The tools are ngspice 45, Icarus Verilog 13, Magic, netgen and KLayout (for the layouts and their checks), Yosys, OpenROAD and OpenSTA with the stock OpenROAD flow in $FLOW_HOME (for the counter), `signoff`, and Python 3 with numpy, scipy, pytest and matplotlib; doc/plot_layout.py uses the klayout Python module. The kit is sky130A under $PDK_ROOT.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, almo.spice at the top, coil.spice the bench's coil model |
| layout/ | one Magic Tcl script a drawn leaf, and layout/netlist.py, which writes the signed-off netlists of pair, bank and varactor |
| benches/ | ngspice decks and the Python command benches |
| almo/ | extractors, band arithmetic, trim procedure, phase-noise estimate and the whole-macro runs |
| rtl/ | the test-mode counter |
| model/ | the real-number model of the tank and divider, and the tester module that takes one counter reading of it |
| flow/ | the stock OpenROAD flow of the counter: configuration, constraints and the script that signoff runs |
| tests/ | pytest suite; tests/cases/ holds the inputs it writes, tests/faults/ the planted faults |
| doc/ | design review, design failures, floorplan, CPU table, crossings record, plots and their generators |
| signoff/ | the macro's configuration, one configuration a drawn leaf, the locked limits and the pending list |
| crossings/ | the configuration that `make crossings` runs |
| settling/ | the configuration that `make settling` and `make power-up` run |
