import math
from pathlib import Path

import numpy as np
import pytest

from almo import macro


def kit_in(tmp_path, netlist_text="* no cells\n"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return macro.Kit(header, netlist, tmp_path / "runs", 1.8, 27.0, anode_resistance=200e3,
                     junction=(np.array([-2.0, 1.0]), np.array([0.0, 0.0])))


# includes

def test_includes_take_listed_cells_from_the_netlist(tmp_path):
    kit = kit_in(tmp_path, ".subckt varactor TANKP TANKN VCTRL VDD VSS\n.ends varactor\n")
    lines = kit.includes().splitlines()
    assert lines[0].endswith("header.spice")
    assert lines[1].endswith("cells.spice")
    included = [Path(line.split()[1]).stem for line in lines[2:]]
    assert "varactor" not in included
    assert included == [block for block in macro.BLOCKS if block != "varactor"]


def test_includes_put_levels_after_leaves(tmp_path):
    included = [Path(line.split()[1]).stem for line in kit_in(tmp_path).includes().splitlines()[2:]]
    assert included.index("core") > included.index("pair")
    assert included.index("almo") > included.index("core")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(macro.MacroError, match="SIGNOFF_HEADER"):
        macro.Kit.from_environment()


def test_bench_sets_band_bits(tmp_path):
    text = macro.bench(kit_in(tmp_path), 5, 0.9)
    assert "vband0 band0src 0 1.8" in text
    assert "vband1 band1src 0 0.0" in text
    assert "vband2 band2src 0 1.8" in text
    with pytest.raises(macro.MacroError):
        macro.bench(kit_in(tmp_path), 8, 0.9)


# waveform helpers

def test_cycle_mean_of_offset_sine():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.45 + 0.3 * np.sin(2 * math.pi * 2.4e9 * time)
    crossings = np.arange(1, 20) / 2.4e9
    assert macro.cycle_mean(time, values, crossings) == pytest.approx(0.45, abs=1e-5)


def test_switch_peak_takes_worst_pair():
    window = np.ones(4, dtype=bool)
    record = {f"g{bit}": np.zeros(4) for bit in range(3)}
    for index in range(6):
        record[f"sw{index}"] = np.full(4, 0.9)
    record["sw3"] = np.array([0.9, 1.6, 0.9, 0.2])
    assert macro.switch_peak(record, window) == pytest.approx(1.6)
    record["g1"] = np.full(4, -0.5)
    assert macro.switch_peak(record, window) == pytest.approx(2.1)


def test_instance_reads_kit_device():
    kind, parameters = macro.instance("pair", "xm1")
    assert kind == "sky130_fd_pr__nfet_01v8"
    assert "w=170" in parameters and "ad=" in parameters
    with pytest.raises(macro.MacroError):
        macro.instance("pair", "xm9")


# anode current from nets

def junction_kit(tmp_path, conductance):
    kit = kit_in(tmp_path)
    kit.junction = (np.linspace(-2.0, 1.0, 3001), conductance * np.linspace(-2.0, 1.0, 3001))
    return kit


def anode_case(offset, swing=0.3, cycles=19, points=4000):
    time = np.linspace(0, cycles / 2.4e9, points)
    phase = 2 * math.pi * 2.4e9 * time
    crossings = np.arange(1, cycles) / 2.4e9
    return time, offset + swing * np.sin(phase), crossings


def test_anode_current_balances_resistor_and_junction(tmp_path):
    time, anode, crossings = anode_case(0.5)
    bias = np.full_like(time, 0.6)
    well = np.full_like(time, 0.9)
    kit = junction_kit(tmp_path, 1e-6)
    # resistor 0.1 V / 200 kohm in, junction -0.4 V x 1 uS out
    expected = 0.1 / 200e3 - 1e-6 * -0.4
    assert macro.anode_current(time, bias, anode, well, crossings, kit) == pytest.approx(expected, rel=1e-3)


def test_anode_current_sign_follows_the_bias(tmp_path):
    time, anode, crossings = anode_case(0.7)
    well = np.full_like(time, 0.7)
    kit = junction_kit(tmp_path, 0.0)
    low = macro.anode_current(time, np.full_like(time, 0.6), anode, well, crossings, kit)
    high = macro.anode_current(time, np.full_like(time, 0.8), anode, well, crossings, kit)
    assert low == pytest.approx(-0.1 / 200e3, rel=1e-3)
    assert high == pytest.approx(0.1 / 200e3, rel=1e-3)


def test_anode_current_needs_the_corner_measured(tmp_path):
    time, anode, crossings = anode_case(0.5)
    kit = kit_in(tmp_path)
    kit.junction = ()
    with pytest.raises(macro.MacroError, match="not measured"):
        macro.anode_current(time, anode, anode, anode, crossings, kit)


def test_anode_current_fails_off_the_curve(tmp_path):
    time, anode, crossings = anode_case(0.5, swing=3.0)
    kit = junction_kit(tmp_path, 1e-6)
    with pytest.raises(macro.MacroError, match="leaves the curve"):
        macro.anode_current(time, anode, anode, np.zeros_like(time), crossings, kit)


# anode settling

def fake_measure(equilibrium, conductance, runs):
    def measure(kit, name, code, vctrl, anode_start, enable=True):
        runs.append(anode_start)
        run = macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9, frequency_drift=0.0)
        # diode-like: steep above the equilibrium, resistor-like below
        error = equilibrium - anode_start
        run.anode_current = conductance * error if error < 0 else error / kit.anode_resistance
        return run
    return measure


@pytest.mark.parametrize("equilibrium", [0.45, 0.6, 0.75])
def test_settled_finds_zero_current(monkeypatch, tmp_path, equilibrium):
    runs = []
    monkeypatch.setattr(macro, "measure", fake_measure(equilibrium, 50e-6, runs))
    run = macro.settled(kit_in(tmp_path), "case", 0, 0.5)
    assert abs(run.anode_start - equilibrium) < 2e-3
    assert len(runs) <= 10


def test_settled_fails_when_frequency_drifts(monkeypatch, tmp_path):
    def drifting(kit, name, code, vctrl, anode_start, enable=True):
        return macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9, frequency_drift=5e-3,
                         anode_current=0.0)
    monkeypatch.setattr(macro, "measure", drifting)
    with pytest.raises(macro.MacroError, match="drifts"):
        macro.settled(kit_in(tmp_path), "case", 0, 0.5)


def test_settled_fails_when_anodes_never_settle(monkeypatch, tmp_path):
    def runaway(kit, name, code, vctrl, anode_start, enable=True):
        return macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9, frequency_drift=0.0,
                         anode_current=1e-6)
    monkeypatch.setattr(macro, "measure", runaway)
    with pytest.raises(macro.MacroError, match="not settled"):
        macro.settled(kit_in(tmp_path), "case", 0, 0.5)


def test_settled_passes_a_dead_run_through(monkeypatch, tmp_path):
    def dead(kit, name, code, vctrl, anode_start, enable=True):
        return macro.Run(code, vctrl, anode_start, oscillating=False, reason="no oscillation")
    monkeypatch.setattr(macro, "measure", dead)
    assert not macro.settled(kit_in(tmp_path), "case", 7, 0.5).oscillating


# echoed values

def test_echoed_reads_tagged_values():
    log = "noise density 2.5e-9\nop gm 0.03\nop gm_tail 0.015\n"
    assert macro.echoed(log, "op", ("gm", "gm_tail"), "deck") == {"gm": 0.03, "gm_tail": 0.015}


def test_echoed_fails_on_missing_or_garbled_values():
    with pytest.raises(macro.MacroError, match="no value for gm_tail"):
        macro.echoed("op gm 0.03\n", "op", ("gm", "gm_tail"), "deck")
    # a failed let leaves the variable unset, and ngspice echoes its name
    with pytest.raises(macro.MacroError, match="not a number"):
        macro.echoed("op gm $&gm\n", "op", ("gm",), "deck")
    with pytest.raises(macro.MacroError, match="twice"):
        macro.echoed("op gm 0.03\nop gm 0.04\n", "op", ("gm",), "deck")


# detector settling

def fake_detector(equilibrium, runs):
    def measure(kit, name, code, vctrl, anode_start, enable=True, vpeak_start=None):
        runs.append(vpeak_start)
        start = 1.0 if vpeak_start is None else vpeak_start
        run = macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9)
        run.vpeak_start = start
        run.vpeak_drift = 0.05 * (equilibrium - start)
        run.vpeak = start + run.vpeak_drift
        return run
    return measure


def test_settle_detector_finds_zero_drift(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(macro, "measure", fake_detector(1.3, runs))
    first = macro.measure(kit_in(tmp_path), "case", 0, 1.3, 0.6)
    first.anode_residual = 1e-3
    run = macro.settle_detector(kit_in(tmp_path), "case", first)
    assert abs(run.vpeak_drift) <= 2e-3
    assert run.anode_residual == 1e-3
    assert len(runs) <= 7


def test_settle_detector_fails_when_vpeak_never_settles(monkeypatch, tmp_path):
    def runaway(kit, name, code, vctrl, anode_start, enable=True, vpeak_start=None):
        run = macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9)
        run.vpeak_start, run.vpeak, run.vpeak_drift = (vpeak_start or 1.0), 1.3, 0.01
        return run
    monkeypatch.setattr(macro, "measure", runaway)
    first = runaway(None, "case", 0, 1.3, 0.6)
    with pytest.raises(macro.MacroError, match="VPEAK not settled"):
        macro.settle_detector(kit_in(tmp_path), "case", first)


def test_settled_fails_when_amplitude_drifts(monkeypatch, tmp_path):
    def growing(kit, name, code, vctrl, anode_start, enable=True, vpeak_start=None):
        return macro.Run(code, vctrl, anode_start, oscillating=True, frequency=2.4e9, frequency_drift=0.0,
                         envelope_drift=0.05, anode_current=0.0)
    monkeypatch.setattr(macro, "measure", growing)
    with pytest.raises(macro.MacroError, match="amplitude drifts"):
        macro.settled(kit_in(tmp_path), "case", 0, 0.5)
