"""Anode settling: one long transient of the macro, EN rising and then a band change, at one corner.

The varactor anodes rectify the swing and settle through their bias resistors, so the frequency moves for
microseconds after EN and after every change of BAND or VCTRL. This bench runs the macro once from EN low:
EN rises at 0 on code CODE_START at VCTRL, the band changes to CODE_STEP at T_BAND, and the run stops at STOP.
The frequency is read from the rising zero crossings of the tank's differential voltage in windows of WINDOW,
and compared with the settled frequency of each code, from frequency runs whose anodes start where their net
DC current is zero (almo/macro.py, settled). It prints, for EN and for the band change, the time after which
every window stays within TOLERANCE of the settled frequency.

Run by `make settling` (signoff sim settling/settling.toml settling --corner ss_hot_hv), outside CI; it
prints its figures as 'name = number' and writes settling.csv (one row a window) for doc/plot_settling.py.
"""

import csv
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almo import macro, ngspice, waveform  # noqa: E402

# at the bottom of VCTRL the junctions conduct on the crests and the anodes settle below VB, furthest on code 0,
# whose swing is the largest. EN on code 0 starts the anodes furthest from their balance; the step to code 7,
# the largest band step, leaves them furthest below theirs, to rise through the bias resistors, which is slower
# than the conduction that pulls them down
CODE_START = 0
CODE_STEP = 7
VCTRL = 0.5

EDGE = 50e-12
T_KICK = 10e-9
T_BAND = 6e-6
STOP = 12e-6
STEP = macro.STEP
WINDOW = 20e-9
TOLERANCE = 1e-3
# the settled frequency of each part is the end of an exponential through its windows from SKIP on
SKIP = 2e-6

# the differential tank voltage, both anodes and VB; nothing else is saved
VECTORS = {"diff": "v(tankp) - v(tankn)", "ap": f"v({macro.ANODES[0]})", "an": f"v({macro.ANODES[1]})",
           "vb": f"v({macro.BIAS_NODE})"}
SAVES = ["v(tankp)", "v(tankn)", f"v({macro.ANODES[0]})", f"v({macro.ANODES[1]})", f"v({macro.BIAS_NODE})"]


def long_deck(kit, name, data):
    """The macro's bench with EN and the band bits as steps, its kick, and a binary record of VECTORS."""
    netlist = macro.bench(kit, CODE_START, VCTRL, enable=False)
    high = kit.vdd
    changes = {
        f"ven ensrc 0 0.0": f"ven ensrc 0 pwl(0 0 {EDGE} {high})",
    }
    for bit in range(3):
        before = high if (CODE_START >> bit) & 1 else 0.0
        after = high if (CODE_STEP >> bit) & 1 else 0.0
        changes[f"vband{bit} band{bit}src 0 {before}"] = (
            f"vband{bit} band{bit}src 0 pwl(0 {before} {T_BAND} {before} {T_BAND + EDGE} {after})")
    for old, new in changes.items():
        if netlist.count(old + "\n") != 1:
            raise macro.MacroError(f"the macro's bench has no line '{old}' to make a step of")
        netlist = netlist.replace(old + "\n", new + "\n")
    lets = "\n".join(f"let {key} = {expression}" for key, expression in VECTORS.items())
    return f"""{name}: EN rising at 0 on code {CODE_START} at {VCTRL} V, code {CODE_STEP} from {T_BAND * 1e6:g} us
{kit.includes()}
{netlist}
* a 0.15 pC kick across the tank 10 ns after EN, so that the start does not wait on rounding noise; the
* anodes start at the operating point with EN low
ikick tankp tankn pwl(0 0 {T_KICK} 0 {T_KICK + EDGE} 1m {T_KICK + 3 * EDGE} 1m {T_KICK + 4 * EDGE} 0)

.control
set filetype=binary
save {" ".join(SAVES)}
tran {STEP} {STOP} 0 {STEP}
{lets}
write {data} {" ".join(VECTORS)}
.endc
.end
"""


def read_raw(path, names):
    """Real vectors of a binary ngspice raw file, by name, the scale 'time' included."""
    blob = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise macro.MacroError(f"{path}: not a binary raw file")
    header = blob[:at].decode(errors="replace").splitlines()
    points = variables = None
    columns = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise macro.MacroError(f"{path}: {line.strip()}, not real data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            # a let of one node's voltage is written as v(name)
            column = line.split()[1].lower()
            columns.append(column[2:-1] if column.startswith("v(") and column.endswith(")") else column)
    if variables is None or points is None or len(columns) != variables:
        raise macro.MacroError(f"{path}: unreadable header")
    data = np.frombuffer(blob, dtype="<f8", offset=at + len(marker))
    if data.size != points * variables:
        raise macro.MacroError(f"{path}: {data.size} values where the header gives {points} x {variables}")
    table = data.reshape(points, variables)
    record = {}
    for name in ["time"] + list(names):
        if name.lower() not in columns:
            raise macro.MacroError(f"{path}: no vector {name} in {columns}")
        record[name] = table[:, columns.index(name.lower())].copy()
    if np.any(np.diff(record["time"]) <= 0):
        raise macro.MacroError(f"{path}: time does not increase")
    return record


def windows(record, start, stop):
    """Frequency and mean anode voltage in consecutive windows of WINDOW from start to stop."""
    rows = []
    for begin in np.arange(start, stop - WINDOW / 2, WINDOW):
        end = min(begin + WINDOW, stop)
        # the window and a point either side of it
        first, last = np.searchsorted(record["time"], [begin, end])
        part = slice(max(first - 1, 0), last + 1)
        time, diff = record["time"][part], record["diff"][part]
        try:
            crossings = waveform.crossings(time, diff, np.zeros_like(diff), max(begin, time[0]), end)
        except waveform.NoOscillation:
            rows.append((begin, end, np.nan, np.nan))
            continue
        frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
        anode = 0.5 * (macro.cycle_mean(time, record["ap"][part], crossings)
                       + macro.cycle_mean(time, record["an"][part], crossings))
        rows.append((begin, end, frequency, anode))
    return np.array(rows)


def settle_time(rows, reference, origin):
    """Time from origin to the end of the last window outside TOLERANCE of reference, and the first error."""
    error = rows[:, 2] / reference - 1
    outside = ~(np.abs(error) <= TOLERANCE)
    if outside[-1]:
        return np.nan
    last = np.nonzero(outside)[0]
    return float((rows[last[-1], 1] if last.size else rows[0, 0]) - origin)


def tail_fit(rows, origin, column, skip=SKIP):
    """Exponential y = end + a exp(-t / tau) through a column of the windows from origin + skip: end, a, tau."""
    centre = 0.5 * (rows[:, 0] + rows[:, 1]) - origin
    keep = (centre >= skip) & np.isfinite(rows[:, column])
    x, y = centre[keep], rows[keep, column]
    if x.size < 10:
        return np.nan, np.nan, np.nan

    def model(t, end, a, tau):
        return end + a * np.exp(-(t - skip) / tau)

    guess = (y[-1], y[0] - y[-1], 1e-6)
    try:
        (end, a, tau), _ = curve_fit(model, x, y, p0=guess, maxfev=20000)
    except RuntimeError:
        return np.nan, np.nan, np.nan
    return float(end), float(a), float(tau)


def analyse(record, folder, settled_runs):
    """Settling times after EN and after the band change, against the run's own settled frequency.

    Each part's settled frequency is the end of an exponential through its windows from SKIP on. A part that
    ends further than a quarter of TOLERANCE from it gives no time. settled_runs, when given, maps each code to
    its settled frequency run (almo/macro.py, settled), printed beside the run's own value. Writes
    settling.csv in folder and returns the figures.
    """
    parts = {"enable": (0.0, T_BAND, CODE_START), "band": (T_BAND, STOP, CODE_STEP)}
    table = []
    figures = {}
    for part, (origin, end, code) in parts.items():
        rows = windows(record, origin, end)
        settled_f, step_f, tau_f = tail_fit(rows, origin, 2)
        settled_a, step_a, tau_a = tail_fit(rows, origin, 3)
        if not np.isfinite(settled_f):
            raise macro.MacroError(f"{part}: no exponential fits the frequency from {SKIP * 1e6:g} us")
        residual = rows[-1, 2] / settled_f - 1
        time = settle_time(rows, settled_f, origin) if abs(residual) <= TOLERANCE / 4 else np.nan
        first = rows[np.isfinite(rows[:, 2])][0]
        print(f"{part}: code {code} at {VCTRL} V, settled {settled_f / 1e9:.6f} GHz (exponential from "
              f"{SKIP * 1e6:g} us: {step_f / 1e6:+.2f} MHz, time constant {tau_f * 1e6:.2f} us); first window at "
              f"{(first[0] - origin) * 1e9:.0f} ns {first[2] / 1e9:.6f} GHz ({(first[2] / settled_f - 1) * 100:+.3f}%), "
              f"last {rows[-1, 2] / 1e9:.6f} GHz ({residual * 100:+.4f}%); within {TOLERANCE * 100:g}% from "
              f"{time * 1e6:.2f} us")
        print(f"{part}: anodes {rows[first[0] == rows[:, 0]][0, 3]:.4f} V in the first window, {rows[-1, 3]:.4f} V in "
              f"the last, settling to {settled_a:.4f} V with a time constant of {tau_a * 1e6:.2f} us")
        if code in settled_runs:
            run = settled_runs[code]
            print(f"{part}: the settled frequency run of code {code} reads {run.frequency / 1e9:.6f} GHz "
                  f"({(run.frequency / settled_f - 1) * 100:+.3f}%) with the anodes at {run.anode_mean:.4f} V")
        figures[part] = (time, tau_f, settled_f)
        for row in rows:
            table.append((part, code, row[0], row[1], row[2], row[2] / settled_f - 1, row[3]))

    with open(Path(folder) / "settling.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "code", "start_s", "stop_s", "frequency_hz", "error", "anode_v"])
        for part, code, start, stop, frequency, error, anode in table:
            writer.writerow([part, code, f"{start:.9g}", f"{stop:.9g}", f"{frequency:.10g}", f"{error:.6g}",
                             f"{anode:.6g}"])
    return figures


def main():
    # python3 benches/settling.py --record FOLDER analyses the settling.raw that an earlier run left in FOLDER
    if len(sys.argv) == 3 and sys.argv[1] == "--record":
        folder = Path(sys.argv[2])
        figures = analyse(read_raw(folder / "settling.raw", list(VECTORS)), folder, {})
    else:
        kit = macro.Kit.from_environment()
        kit.prepare()

        # the settled frequency runs of both codes, anodes started where their net current is zero, for comparison
        settled_runs = {}
        for code in (CODE_START, CODE_STEP):
            run = macro.settled(kit, f"settled_code{code}", code, VCTRL)
            if not run.oscillating:
                raise macro.MacroError(f"code {code} at {VCTRL} V does not oscillate: {run.reason}")
            settled_runs[code] = run

        # the long run
        name = "settling"
        deck = kit.workdir / f"{name}.sp"
        data = kit.workdir / f"{name}.raw"
        deck.write_text(long_deck(kit, name, data))
        if data.exists():
            data.unlink()
        started = clock.monotonic()
        ngspice.run(deck, kit.workdir, timeout_s=8 * 3600)
        seconds = clock.monotonic() - started
        record = read_raw(data, list(VECTORS))
        waveform.require_span(record["time"], STOP)
        points = record["time"].size
        print(f"long run: {points} time points to {STOP * 1e6:g} us in {seconds:.0f} s, "
              f"{seconds / points * 1e3:.2f} ms a point")
        figures = analyse(record, kit.workdir, settled_runs)

    # figures
    for part, (time, tau, frequency) in figures.items():
        print(f"{part}_us = {time * 1e6:.4g}")
        print(f"tau_{part}_us = {tau * 1e6:.4g}")
        print(f"f_{part}_ghz = {frequency / 1e9:.7g}")


if __name__ == "__main__":
    macro.command(main, "settling")
