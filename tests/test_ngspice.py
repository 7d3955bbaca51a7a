import shutil
import time
from pathlib import Path

import pytest

from almo.ngspice import SimulationError, figures, run

CASES = Path(__file__).parent / "cases"


def test_ngspice_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_figures_of_captured_log():
    found = figures((CASES / "figures.log").read_text())
    assert found == {
        "period": pytest.approx(1.0e-8, rel=1e-6),
        "vout_max": pytest.approx(0.7071046, rel=1e-6),
        "frequency_mhz": pytest.approx(100.0),
        "gain_db": pytest.approx(-3.01033, rel=1e-6),
    }


def test_figures_of_garbled_log():
    with pytest.raises(SimulationError, match="gain_db"):
        figures((CASES / "figures_garbled.log").read_text())


@pytest.mark.parametrize("line", [
    "swing_v = ",
    "swing_v = nan",
    "swing_v = inf",
    "swing_v = 0.8 V",
    "period = 1e-08 targ=",
    "period = 1e-08 when= 3e-08",
])
def test_figures_bad_lines(line):
    with pytest.raises(SimulationError):
        figures(f"No. of Data Rows : 408\n{line}\n")


def test_figures_repeated():
    assert figures("swing_v = 0.812\nswing_v =  8.120000e-01\n") == {"swing_v": 0.812}
    with pytest.raises(SimulationError, match="twice"):
        figures("swing_v = 0.812\nswing_v = 0.9\n")


def test_figures_ignores_other_lines():
    log = ("Total analysis time (seconds) = 0.000962112\n"
           "Stack = 0 bytes.\n"
           "Node                                   Voltage\n"
           "a                                            0\n"
           "No. of Data Rows : 408\n"
           "f_low_ghz = 2.05\n")
    assert figures(log) == {"f_low_ghz": 2.05}


def test_run_good_deck(tmp_path):
    log = run(CASES / "figures.sp", tmp_path, timeout_s=60)
    assert figures(log)["gain_db"] == pytest.approx(-3.01, abs=0.01)


def test_run_broken_deck(tmp_path):
    with pytest.raises(SimulationError, match="exit code 1.*(?s:.*)unknown subckt"):
        run(CASES / "broken.sp", tmp_path, timeout_s=60)


def test_run_failed_measure(tmp_path):
    # ngspice exits with 0 here, so only the log shows the failure
    with pytest.raises(SimulationError, match="meas tran late .* failed"):
        run(CASES / "failed_measure.sp", tmp_path, timeout_s=60)


def test_run_timeout(tmp_path):
    begin = time.monotonic()
    with pytest.raises(SimulationError, match="timed out"):
        run(CASES / "sleeping.sp", tmp_path, timeout_s=2)
    assert time.monotonic() - begin < 10


def test_run_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="no such deck"):
        run(CASES / "missing.sp", tmp_path)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xcore vdd 0 nosuch",
    "Error on line 2 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "    Simulation interrupted due to error!",
    "tran simulation(s) aborted",
    "Error: no such vector zz",
    "Warning from checkvalid: vector tcross is not available or has zero length.",
    " meas tran tcross when v(a)=5 rise=1 failed!",
    ".meas tran tcross when v(a)=5 rise=1 failed!",
    "scan error: bad field",
])
def test_run_log_errors(tmp_path, line):
    deck = tmp_path / "echo.sp"
    quoted = line.replace('"', "")
    deck.write_text(f"echo a line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"{quoted}\"\n.endc\n.end\n")
    with pytest.raises(SimulationError) as caught:
        run(deck, tmp_path, timeout_s=60)
    assert "exit code" not in str(caught.value)


def test_run_clean_log_passes(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"detector_error_pct = 3.5\"\n"
                    "echo \"error_pct = 0.4\"\n.endc\n.end\n")
    assert figures(run(deck, tmp_path, timeout_s=60)) == {"detector_error_pct": 3.5, "error_pct": 0.4}
