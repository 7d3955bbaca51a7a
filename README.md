# ALMO

ALMO is a 2.4 GHz LC VCO hard macro for the local oscillator of a low-power IoT radio on sky130, at 1.8 V (1.62 to 1.98 V) from -40 to 85 C. An NMOS cross-coupled pair drives an external 2 nH differential coil. Fine tuning comes from pd2nw junction varactors, AC-coupled through MIM capacitors and biased through res_high_po, and coarse tuning from a 3-bit binary MIM band bank. A TSPC divide-by-16 gives the PLL feedback clock, an inverter buffer drives the mixer, a source-follower peak detector puts the tank amplitude on a DC pin, and a test-mode frequency counter lets a low-speed tester trim the band code.

This is release 0.2. The core's four leaves (pair, mirror, varactor and bank) are drawn in Magic from the kit's device generators, DRC- and LVS-clean, and every bench of the macro simulates their extracted netlists. The buffer, divider and detector stay schematics with junction areas and estimated wire loads, and the wiring between the leaves is a labelled estimate from the floorplan in doc/floorplan.rst.

```
              VDD (coil centre tap)
                 |
          +---[ coil 2 nH, Q 10 ]---+            outside the macro
          |                         |
 TANKP ---+-------------------------+--- TANKN
   |  varactors (pd2nw, MIM-coupled, res_high_po bias) <- VCTRL
   |  band bank (3-bit MIM, NMOS switches)             <- BAND[2:0]
   |  cross-coupled NMOS pair
   |  tail mirror <- IBIAS, EN
   |
   +-> buffer (AC-coupled self-biased inverters) -> LOP, LON (100 fF each)
   |        +-> TSPC divide-by-16 -> DIVOUT -> counter (REFCLK, WINDOW, START) -> COUNT, DONE
   +-> peak detector (source followers) -> VPEAK
```

## Results

Every figure below is from one `signoff run signoff/almo.toml` of this release, in a clean clone through `.ci/run` (commit 5a611a7; an earlier clean-clone run at 8e57861 gave the same figures). The pair, mirror, varactor and bank are their extracted layouts, and the buffer, divider and detector are schematics, which is why the sign-off's own table says "on the schematic". The wiring between the leaves is the floorplan's estimate (doc/floorplan.rst). Phase noise is a Leeson estimate. The verdict was SIGNOFF OPEN: every binding row that has a bench is met at every corner, and the rows whose parts come in release 0.3 are listed in signoff/pending. Each leaf's own configuration ended in SIGNOFF PASS in the same run.

| Row | Limit | tt | ss_cold_lv | ss_hot_hv | ff_cold_lv |
|---|---|---|---|---|---|
| band codes oscillating (bands) | 8 | 8 | 8 | 8 | 8 |
| lowest frequency, GHz (bands) | at most 2.16 | 2.0025 | 1.9719 | 1.9116 | 2.1387 |
| highest frequency, GHz (bands) | at least 2.64 | 2.7724 | 2.7755 | 2.6766 | 2.887 |
| least band overlap, % (bands) | at least 25 | 49.31 | 30.43 | 30.76 | 37.82 |
| trimmed VCTRL, V (trim) | 0.5 to 1.3 | 1.117 (code 3) | 0.739 (code 2) | 0.758 (code 1) | 0.857 (code 4) |
| swing at 2.40 GHz, V peak differential (trim) | 0.6 to 1.2 | 0.757 | 0.740 | 0.755 | 0.798 |
| supply current at 2.40 GHz, mA (trim) | at most 10 at tt | 7.50 | 7.04 | 7.99 | 7.08 |
| phase noise at 1 MHz, dBc/Hz, Leeson estimate (trim) | at most -105, stretch -112 | -119.0 | -119.3 | -118.2 | -120.3 |
| tank Rp at 2.40 GHz with the tail off, ohm differential (trim) | | 226.2 | 226.5 | 222.8 | 238.8 |
| start-up, ns (startup, code 4, 0.9 V) | at most 300 | 107.7 | 163.1 | 128.9 | 98.7 |
| swing with mismatch, V (startup, 10 samples at tt) | 0.6 to 1.2 | 0.674 to 0.684 | | | |
| tank over DIVOUT frequency (divider, code 0, VCTRL = VDD) | 15.99 to 16.01 | 16.0001 | 16.0011 | 16.0001 | 16.0001 |
| counter code error, counts (counter, tt) | -1 to 1 | -0.77 | | | |
| detector error after a one-point trim, % (bands) | stretch, at most 10 | 19.15 | 20.06 | 14.78 | 27.43 |
| loop gain gm/2 x Rp at code 7, 0.5 V (bands; gm from the schematic) | plan: 2.5 at tt, 2 at ss_hot_hv | 2.48 | 2.68 | 1.97 | 4.10 |
| anode shift still to come, mV (bands, own row) | at most 2 | 1.86 | 1.07 | 1.54 | 1.10 |
| peak voltage on an off band switch, V (bands, code 0, own row) | at most 1.95 | 1.398 | 1.299 | 1.443 | 1.361 |
| estimated well resistance a side, ohm (core.spice, rnw x 2.193e-4 + 0.1) | | 0.47 | 0.54 | 0.54 | 0.40 |

The detector row is a stretch row and is missed at every corner (release 0.3 takes it up). The loop gain at ss_hot_hv is just under the plan's 2, because the pair was narrowed to 170 um to win back coverage from the drawn leaves' capacitance; every row that it bears on holds there. The model, the counter's logic bench, reset test and flow, the datasheet and the faults that need them come in release 0.3. The crossings outside the four corners are in doc/crossings.rst: every row holds at them but the band overlap at ff, -40 C, 1.62 V with high capacitors (21.35%), which stands in signoff/pending.

![Band ranges at each corner](doc/bands.png)

![The drawn leaves: pair, mirror, bank and varactor](doc/layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| TANKP, TANKN | analog | coil terminals; the coil centre tap is tied to VDD outside the macro |
| VCTRL | analog in | control voltage from the PLL loop filter, 0.5 to 1.3 V |
| IBIAS | analog in | 200 uA into the mirror's diode device |
| EN | in | 1 starts the oscillator; 0 turns off the tail, the buffer and the divider |
| BAND[2:0] | in | band code, binary; 0 is the highest band |
| LOP, LON | out | LO to the mixer, rail to rail |
| DIVOUT | out | tank frequency / 16 |
| VPEAK | analog out | DC level that rises with the tank amplitude |
| TEST_EN, RST_N, REFCLK, WINDOW[7:0], START | in | test-mode counter (rtl/almo_counter.sv) |
| COUNT[15:0], DONE | out | DIVOUT cycles in the window, and its valid flag |

EN low leaves the 200 uA reference and the detector's 30 uA sink running, so VPEAK with EN low gives the detector's offset.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines. It runs every bench of signoff/almo.toml at the four corners of the specification (tt; ss at -40 C and 1.62 V; ss at 85 C and 1.98 V; ff at -40 C and 1.62 V), with a fixed-seed mismatch run of the start-up bench, and holds each figure to the limits in signoff/almo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. This release ends in SIGNOFF OPEN: everything that fails is listed in signoff/pending with its best figure or the reason it is not built yet.

Each drawn leaf has a configuration of its own, of kind analog, at the same four corners: zero DRC errors in Magic and KLayout, an LVS match in netgen, and one row on the leaf alone from a short deck that reads its ports. The macro's configuration simulates the same extracted leaves. The varactor is signed off on Magic's netlist with rs_int=0 on each diode, written by layout/varactor_netlist.py, because the kit's default series resistance leaves the anodes with no operating point.

| Configuration | Leaf, drawn size | Row on the leaf alone | Limit | Worst, extracted (corner) |
|---|---|---|---|---|
| signoff/pair.toml | pair, 23.5 x 11.9 um | negative differential conductance at 2.4 GHz with a 5 mA tail | at least 11 mS | 13.15 mS (ss_hot_hv) |
| signoff/mirror.toml | mirror, 69.4 x 57.1 um | tail over reference current with the tail at 0.6 V | 23.75 to 26.25 | 23.755 (ss_hot_hv) |
| signoff/varactor.toml | varactor, 244.2 x 249.6 um | large-signal capacitance at VCTRL 0.5 V over 1.3 V, 0.35 V peak at 2.4 GHz | at least 1.19 | 1.199 (ff_cold_lv) |
| signoff/bank.toml | bank, 58.8 x 139.6 um | capacitance step from code 0 to code 1 at 2.4 GHz, per side | 250 to 420 fF | 285.9 fF (ff_cold_lv) |

The figures are from the same clean-clone run as the results above. The mirror's row holds with almost no margin at ss_hot_hv, where 0.6 V on the tail leaves the fingers at the edge of saturation; in the oscillator the tail sits at 0.68 V or more (its operating point at ss_cold_lv).

Two planted faults are patches under tests/faults/ that the sign-off applies to a copy: a gate of the pair strapped to its own drain in layout/pair.tcl, which the pair's LVS must catch, and the divider's last stage clocked from the wrong stage, which divider_top must catch.

| Bench | Kind | Figures |
|---|---|---|
| bands | command, benches/bands.py | every code at VCTRL 0.5 and 1.3 V with settled anodes, plus a run with EN low: codes_oscillating, f_low_ghz, f_high_ghz, overlap_pct, detector_error_pct, and at code 7 and 0.5 V the pair's gm, the tank's Rp and the loop gain |
| trim | command, benches/trim.py | trim to 2.40 GHz, then vctrl_v, swing_v, supply_ma and the phase-noise estimate |
| startup | deck, benches/startup.sp | startup_ns and swing_v from EN rising at code 4 and 0.9 V, with seeded tank noise |
| divider | deck, benches/divider.sp | ratio of tank to DIVOUT frequency at code 0 and VCTRL = VDD |
| counter | deck, benches/counter.sp | code_error of the counter RTL in Icarus (d_cosim), clocked by the transistor macro |

Each frequency run starts its varactor anodes where their net DC current is zero, because the anodes rectify the swing and settle with a 3 us time constant, far longer than a 16 ns run. Phase noise is a Leeson estimate from the tank's Rp and Q (an .ac with the tail off), the swing of the trimmed run and each device's gamma from .noise at the operating point, plus the FM term of the anode resistors' noise. It leaves out flicker up-conversion, the diode's series loss and the pair's loss in the tank .ac.

## Use

```
make check      # pytest, then signoff run on every configuration in signoff/, then the pending list
make signoff    # build and sign off only
make layout     # the four leaves in build/layout, and the varactor's signed-off netlist
make plots      # doc/bands.png from the last signoff run, doc/layout.png from build/layout
make crossings  # once, outside CI: the benches at the crossings the four corners leave out
.ci/run         # installs numpy, scipy, pytest and matplotlib, then make check, in a clean HOME
```

The tools are ngspice 45, Icarus Verilog 13, Magic, netgen and KLayout (for the layouts and their checks), `signoff`, and Python 3 with numpy, scipy, pytest and matplotlib; doc/plot_layout.py uses the klayout Python module. The kit is sky130A under $PDK_ROOT.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, almo.spice at the top, coil.spice the bench's coil model |
| layout/ | one Magic Tcl script a drawn leaf, and the script that writes the varactor's signed-off netlist |
| benches/ | ngspice decks and the Python command benches |
| almo/ | extractors, band arithmetic, trim procedure, phase-noise estimate and the whole-macro runs |
| rtl/ | the test-mode counter |
| tests/ | pytest suite; tests/cases/ holds the inputs it writes, tests/faults/ the planted faults |
| doc/ | design review, design failures, floorplan, CPU table, crossings record, plots and their generators |
| signoff/ | the macro's configuration, one configuration a drawn leaf, the locked limits and the pending list |
| crossings/ | the configuration that `make crossings` runs |
