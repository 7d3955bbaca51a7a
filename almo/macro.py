"""Whole-macro runs in ngspice: the bench around ALMO and settled frequency runs."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from almo import ngspice, phasenoise, waveform

ROOT = Path(__file__).resolve().parent.parent

# leaf blocks first, then the levels above them
BLOCKS = ["pair", "mirror", "varactor", "bank", "buffer", "tspc", "detector", "core", "divider", "almo", "coil"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ANODES = ("xalmo.xcore.xvaractor.anodep", "xalmo.xcore.xvaractor.anoden")
WELLS = ("xalmo.xcore.wellp", "xalmo.xcore.welln")
BIAS_NODE = "xalmo.xcore.xvaractor.vb"
SWITCH_NODES = [f"xalmo.xcore.xbank.s{bit}{side}" for bit in range(3) for side in "pn"]

SETTLE = 8e-9
MEASURE = 8e-9
STEP = 5e-12


class MacroError(Exception):
    pass


def command(main, name):
    """Run a command bench's main; any failure is printed and exits 1, so signoff sees the run fail."""
    try:
        main()
    except Exception as error:
        print(f"{name} failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Kit:
    """Models, cells and conditions of one corner, and the folder that runs go in."""
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    temp: float
    anode_resistance: float = math.nan
    junction: tuple = ()

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise MacroError(f"not set: {', '.join(missing)}")
        kit = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]))
        for path in (kit.header, kit.netlist, kit.workdir):
            if not path.exists():
                raise MacroError(f"{path}: no such file or folder")
        return kit

    def includes(self, schematic=False):
        """Include lines: the header, the cells the netlist holds, then the rest from circuits/.

        With schematic set, every block comes from circuits/, so device names hold for @m reads.
        """
        defined = set() if schematic else set(
            re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.IGNORECASE | re.MULTILINE))
        lines = [f".include {self.header}"] if schematic else [f".include {self.header}", f".include {self.netlist}"]
        for block in BLOCKS:
            if block not in defined:
                path = ROOT / "circuits" / f"{block}.spice"
                if not path.is_file():
                    raise MacroError(f"{path}: no such circuit")
                lines.append(f".include {path}")
        return "\n".join(lines)

    def prepare(self):
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT)


def bench(kit, code, vctrl, enable=True, ibias=200e-6, noise_input=False):
    """Netlist around the macro: supply, bias, control, coil and loads."""
    if not 0 <= code <= 7:
        raise MacroError(f"band code {code} is not 0 to 7")
    bits = [kit.vdd if (code >> bit) & 1 else 0.0 for bit in range(3)]
    enable_level = kit.vdd if enable else 0.0
    # with no bias current the source is taken away whole, since its 100 kohm alone would feed the mirror
    source = f"iibias vdd ibias {ibias}\nribias vdd ibias 100k\n" if ibias else ""
    return f"""
* supply, bias and control
vdd vdd 0 {kit.vdd}
{source}cibias vdd ibias 1p
vvctrl vctrlsrc 0 dc {vctrl}{" ac 1" if noise_input else ""}
rvctrl vctrlsrc vctrl 1k
ven ensrc 0 {enable_level}
ren ensrc en 100
vband0 band0src 0 {bits[0]}
vband1 band1src 0 {bits[1]}
vband2 band2src 0 {bits[2]}
rband0 band0src band0 100
rband1 band1src band1 100
rband2 band2src band2 100

* macro, coil and loads
xalmo tankp tankn vctrl ibias en band0 band1 band2 lop lon divout vpeak vdd 0 almo
xcoil tankp tankn vdd coil
xloadp lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadn lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cvpeak vpeak 0 2p
"""


@dataclass
class Run:
    code: int
    vctrl: float
    anode_start: float
    oscillating: bool
    frequency: float = math.nan
    amplitude: float = math.nan
    frequency_drift: float = math.nan
    envelope_drift: float = math.nan
    anode_current: float = math.nan
    anode_residual: float = math.nan
    anode_mean: float = math.nan
    vpeak: float = math.nan
    vpeak_start: float = math.nan
    vpeak_drift: float = math.nan
    supply: float = math.nan
    tank_current: float = math.nan
    switch_peak: float = math.nan
    reason: str = ""


def transient(kit, name, code, vctrl, anode_start, enable=True, stop=SETTLE + MEASURE, step=STEP,
               vpeak_start=None):
    """One frequency run from a 0.15 V differential kick with the anodes held at anode_start.

    The detector output starts from the operating point, or from vpeak_start when given.

    Returns the columns of the record as numpy arrays.
    """
    kit.prepare()
    vectors = {"tp": "v(tankp)", "tn": "v(tankn)", "vpk": "v(vpeak)", "idd": "-i(vdd)",
               "g0": "v(band0)", "g1": "v(band1)", "g2": "v(band2)",
               "itank": "-l.xcoil.lp#branch - l.xcoil.ln#branch"}
    saves = {"v(tankp)", "v(tankn)", "v(vpeak)", "vdd#branch", "v(band0)", "v(band1)", "v(band2)",
             "l.xcoil.lp#branch", "l.xcoil.ln#branch"}
    for index, node in enumerate(SWITCH_NODES):
        vectors[f"sw{index}"] = f"v({node})"
        saves.add(f"v({node})")

    # anodes, their bias and the well side of each junction
    vectors["vb"] = f"v({BIAS_NODE})"
    saves.add(f"v({BIAS_NODE})")
    for side, anode, well in zip("pn", ANODES, WELLS):
        vectors[f"a{side}"] = f"v({anode})"
        vectors[f"w{side}"] = f"v({well})"
        saves |= {f"v({anode})", f"v({well})"}

    lets = "\n".join(f"let {key} = {expression}" for key, expression in vectors.items())
    held = "" if vpeak_start is None else f" v(vpeak)={vpeak_start}"
    data = kit.workdir / f"{name}.txt"
    deck = kit.workdir / f"{name}.sp"
    deck.write_text(f"""{name}: code {code}, vctrl {vctrl} V
{kit.includes()}
{bench(kit, code, vctrl, enable)}
.ic v(tankp)={kit.vdd + 0.075} v(tankn)={kit.vdd - 0.075} v({ANODES[0]})={anode_start} v({ANODES[1]})={anode_start}{held}

.control
set wr_singlescale
set wr_vecnames
save {" ".join(sorted(saves))}
tran {step} {stop} 0 {step}
{lets}
wrdata {data} {" ".join(vectors)}
.endc
.end
""")
    record = simulate(kit, deck, data, list(vectors))
    waveform.require_span(record["time"], stop)
    return record


def simulate(kit, deck, data, names):
    """Run a deck that writes data with wrdata; a record left by an earlier run is removed first."""
    if data.exists():
        data.unlink()
    ngspice.run(deck, kit.workdir)
    return waveform.read_wrdata(data, names)


def measure(kit, name, code, vctrl, anode_start, enable=True, vpeak_start=None):
    """Frequency, amplitude and the anodes' net current of one run, measured over the last 8 ns."""
    record = transient(kit, name, code, vctrl, anode_start, enable, vpeak_start=vpeak_start)
    time, vp, vn = record["time"], record["tp"], record["tn"]
    start, stop = SETTLE, SETTLE + MEASURE
    middle = 0.5 * (start + stop)
    window = (time >= start) & (time <= stop)
    run = Run(code, vctrl, anode_start, oscillating=False)
    run.vpeak = float(np.mean(record["vpk"][window]))
    run.vpeak_start = float(record["vpk"][0])
    run.vpeak_drift = float(np.mean(record["vpk"][(time >= middle) & (time <= stop)])
                            - np.mean(record["vpk"][(time >= start) & (time < middle)]))
    run.supply = float(np.mean(record["idd"][window]))
    run.tank_current = float(np.mean(record["itank"][window]))
    run.switch_peak = switch_peak(record, window)
    try:
        run.frequency = waveform.frequency(time, vp, vn, start, stop)
    except waveform.NoOscillation as error:
        run.reason = str(error)
        return run
    run.oscillating = True
    run.amplitude = waveform.amplitude(time, vp, vn, start, stop)
    run.envelope_drift = waveform.envelope_drift(time, vp, vn, start, stop)
    first = waveform.frequency(time, vp, vn, start, middle)
    second = waveform.frequency(time, vp, vn, middle, stop)
    run.frequency_drift = (second - first) / run.frequency
    crossings = waveform.crossings(time, vp, vn, start, stop)
    run.anode_mean = 0.5 * (cycle_mean(time, record["ap"], crossings) + cycle_mean(time, record["an"], crossings))
    run.anode_current = 0.5 * sum(anode_current(time, record["vb"], record[f"a{side}"], record[f"w{side}"],
                                                crossings, kit) for side in "pn")
    return run


def anode_current(time, bias, anode, well, crossings, kit):
    """Net dc current into one anode over whole cycles: bias resistor in, junction conduction out.

    Conduction is the junction's static current at each instant of its
    voltage, from the kit diode's dc curve at the corner. The junction's
    charge current is left out by construction, and only nets are read, so
    the same holds on an extracted varactor.
    """
    if not kit.anode_resistance > 0 or not kit.junction:
        raise MacroError("anode resistor and junction curve not measured at this corner")
    volts, amps = kit.junction
    junction = anode - well
    if junction.min() < volts[0] or junction.max() > volts[-1]:
        raise MacroError(f"junction voltage {junction.min():.3f} to {junction.max():.3f} V leaves the curve "
                         f"from {volts[0]} to {volts[-1]} V")
    resistor = (cycle_mean(time, bias, crossings) - cycle_mean(time, anode, crossings)) / kit.anode_resistance
    return resistor - cycle_mean(time, np.interp(junction, volts, amps), crossings)


def switch_peak(record, window):
    """Largest voltage from drain or source of a band switch to its gate, bulk (0 V) or other side."""
    worst = 0.0
    for bit in range(3):
        gate = record[f"g{bit}"][window]
        drain = record[f"sw{2 * bit}"][window]
        source = record[f"sw{2 * bit + 1}"][window]
        for first, second in ((drain, gate), (source, gate), (drain, source), (drain, 0.0), (source, 0.0)):
            worst = max(worst, float(np.max(np.abs(first - second))))
    return worst


def cycle_mean(time, values, crossings):
    """Mean of values over the whole cycles between the first and last crossing."""
    first, last = crossings[0], crossings[-1]
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    return float(trapezoid(np.interp(points, time, values), points)) / (last - first)


def settled(kit, name, code, vctrl, tolerance=2e-3, max_runs=10, detector=False, start=None):
    """Frequency run with the anodes started where their net dc current is zero.

    The anodes can rectify part of the swing, and their 3 us time constant is
    far longer than a run, so the start voltage is found by a bracketed secant
    on the net current into the anodes (bias resistor in, junctions out). The
    run is settled when that current would move the anodes by less than
    tolerance. A run that does not settle, or whose frequency or amplitude
    still drifts, raises MacroError. With detector set, the detector output is
    settled too (settle_detector). start, when given, is the first anode
    voltage tried, for example the settled value of a neighbouring run.
    """
    if not kit.anode_resistance > 0:
        kit.anode_resistance = anode_resistance(kit)
    if not kit.junction:
        kit.junction = junction_curve(kit)
    start = kit.vdd / 3 if start is None else start
    runs = []
    below = above = None
    weights = {"below": 1.0, "above": 1.0}
    last_side = None
    for attempt in range(max_runs):
        run = measure(kit, f"{name}_{attempt}", code, vctrl, start)
        runs.append(run)
        if not run.oscillating:
            return run

        # a positive current means the anodes would rise
        side = "below" if run.anode_current > 0 else "above"
        if side == "below":
            below = run
        else:
            above = run
        weights[side] = 1.0
        if side == last_side:
            # illinois step: the end that has not moved counts half, so the bracket closes from both sides
            other = "above" if side == "below" else "below"
            weights[other] *= 0.5
        last_side = side

        # below the balance only the resistor pulls, so its value bounds the shift still to come; above
        # it the junctions conduct harder than the secant across the bracket says
        slope = -1 / kit.anode_resistance
        if below is not None and above is not None:
            slope = min(slope, (above.anode_current - below.anode_current) / (above.anode_start - below.anode_start))
        remaining = run.anode_current * kit.anode_resistance if run.anode_current > 0 else -run.anode_current / slope
        run.anode_residual = remaining
        if abs(remaining) <= tolerance:
            if abs(run.frequency_drift) > 1e-3:
                raise MacroError(f"{name}: frequency drifts {run.frequency_drift * 100:.3f}% across the window")
            if abs(run.envelope_drift) > 1e-2:
                raise MacroError(f"{name}: amplitude drifts {run.envelope_drift * 100:.2f}% across the window")
            return settle_detector(kit, name, run) if detector else run

        if below is not None and above is not None:
            low_current = weights["below"] * below.anode_current
            high_current = weights["above"] * above.anode_current
            start = below.anode_start + (above.anode_start - below.anode_start) * low_current / (
                low_current - high_current)
        else:
            start = float(np.clip(run.anode_start + remaining, run.anode_start - 0.15, run.anode_start + 0.15))
    history = ", ".join(f"{run.anode_start:.4f} V: {run.anode_current * 1e9:+.1f} nA" for run in runs)
    raise MacroError(f"{name}: anodes not settled in {max_runs} runs ({history})")


def settle_detector(kit, name, run, tolerance=2e-3, max_runs=6):
    """The settled run again with VPEAK started where it no longer drifts.

    The hold capacitor and the tester pin take longer than a frequency run to
    follow the crests, so the start voltage of VPEAK is found by a secant on
    its drift between the two halves of the window, with the anodes held at
    their settled start. Raises MacroError when the drift stays above
    tolerance.
    """
    points = [(run.vpeak_start, run.vpeak_drift)]
    latest = run
    guess = run.vpeak + 2 * run.vpeak_drift
    for attempt in range(max_runs):
        if abs(latest.vpeak_drift) <= tolerance:
            latest.anode_residual = run.anode_residual
            return latest
        latest = measure(kit, f"{name}_detector{attempt}", run.code, run.vctrl, run.anode_start, vpeak_start=guess)
        if not latest.oscillating:
            raise MacroError(f"{name}: no oscillation with VPEAK started at {guess:.4f} V")
        points.append((latest.vpeak_start, latest.vpeak_drift))
        (start_a, drift_a), (start_b, drift_b) = points[-2:]
        if drift_b == drift_a:
            break
        guess = start_b - drift_b * (start_b - start_a) / (drift_b - drift_a)
    if abs(latest.vpeak_drift) <= tolerance:
        latest.anode_residual = run.anode_residual
        return latest
    history = ", ".join(f"{start:.4f} V: {drift * 1e3:+.1f} mV" for start, drift in points)
    raise MacroError(f"{name}: VPEAK not settled in {max_runs} runs ({history})")


def anode_resistance(kit, name="anode_resistor"):
    """Resistance of the varactor's anode bias resistor at the corner, from its schematic size.

    The resistor is held between 0.6 V and 0.5 V, near the anode's own bias,
    and its body at 0 V; the value comes from the current in the bench source.
    """
    kind, parameters = instance("varactor", "xrap")
    kit.prepare()
    deck = kit.workdir / f"{name}.sp"
    deck.write_text(f"""{name}: varactor anode resistor alone, schematic size
{kit.includes(schematic=True)}
vhigh high 0 0.6
vlow low 0 0.5
xresistor high low 0 {kind} {parameters}
.control
op
let resistance = 0.1 / -i(vhigh)
echo "resistor value $&resistance"
.endc
.end
""")
    value = echoed(ngspice.run(deck, kit.workdir), "resistor", ("value",), deck.name)["value"]
    if not 1e3 < value < 1e8:
        raise MacroError(f"{deck.name}: anode resistor reads {value} ohm")
    return value


def junction_curve(kit, name="junction", low=-2.6, high=1.0, step=1e-3):
    """Static current against voltage of one side's varactor junction at the corner, schematic size.

    Returns (volts, amps) on a 1 mV grid, fine enough for linear reads of
    the exponential.
    """
    kind, parameters = instance("varactor", "xdp")
    kit.prepare()
    deck = kit.workdir / f"{name}.sp"
    data = kit.workdir / f"{name}.txt"
    deck.write_text(f"""{name}: varactor junction of one side alone, schematic size
{kit.includes(schematic=True)}
vjunction anode 0 0
xjunction anode 0 {kind} {parameters}
.control
set wr_singlescale
set wr_vecnames
dc vjunction {low} {high} {step}
let current = -i(vjunction)
wrdata {data} current
.endc
.end
""")
    record = simulate(kit, deck, data, ["current"])
    volts = record[next(key for key in record if key != "current")]
    amps = record["current"]
    if volts.size < 100 or np.any(np.diff(volts) <= 0) or not amps[-1] > 1e-6 > abs(amps[0]):
        raise MacroError(f"{deck.name}: the junction curve is not a diode's")
    return volts, amps


def device(path, kind="nfet_01v8"):
    """ngspice name of the kit transistor inside the instance at path."""
    return f"@m.{path}.msky130_fd_pr__{kind}"


def operating_point(kit, name, code, vctrl, values, enable=True, schematic=False):
    """DC operating point: values maps a label to an ngspice expression, returns floats.

    Device quantities (@m...[gm]) need schematic set, since extraction
    renumbers devices. An operating point that ngspice could only reach
    through its transient fallback raises MacroError, because latches are
    left anywhere by it.
    """
    kit.prepare()
    deck = kit.workdir / f"{name}.sp"
    prints = "\n".join(f"echo \"op {label} $&{label}\"" for label in values)
    lets = "\n".join(f"let {label} = {expression}" for label, expression in values.items())
    deck.write_text(f"""{name}: operating point, code {code}, vctrl {vctrl} V{", schematic" if schematic else ""}
{kit.includes(schematic)}
{bench(kit, code, vctrl, enable)}
.control
op
{lets}
{prints}
.endc
.end
""")
    log = ngspice.run(deck, kit.workdir)
    if re.search(r"transient op started", log, re.IGNORECASE):
        raise MacroError(f"{deck.name}: no operating point without the transient fallback")
    return echoed(log, "op", values, deck.name)


def echoed(log, tag, names, source):
    """Values a deck echoed as 'tag name value' lines; every name must appear once."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == tag and fields[1] in names:
            if fields[1] in found:
                raise MacroError(f"{source}: {fields[1]} echoed twice")
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise MacroError(f"{source}: {fields[1]} is '{fields[2]}', not a number") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise MacroError(f"{source}: no value for {', '.join(missing)}")
    return found


def tank_impedance(kit, name, code, vctrl, low=1.4e9, high=3.6e9, points=881):
    """Differential tank impedance with the tail off: peak frequency, Rp and Q."""
    kit.prepare()
    deck = kit.workdir / f"{name}.sp"
    data = kit.workdir / f"{name}.txt"
    deck.write_text(f"""{name}: tank impedance, code {code}, vctrl {vctrl} V, tail off
{kit.includes()}
{bench(kit, code, vctrl, ibias=0)}
itest tankp tankn dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin {points} {low} {high}
let zmag = mag(v(tankn)-v(tankp))
wrdata {data} zmag
.endc
.end
""")
    record = simulate(kit, deck, data, ["zmag"])
    return phasenoise.tank_from_impedance(record["frequency"], record["zmag"])


def anode_noise(kit, name, code, vctrl, offset=1e6):
    """Noise density in V^2/Hz on each anode at offset, from .noise at the operating point."""
    kit.prepare()
    densities = []
    for node in ANODES:
        side = node[-1]
        deck = kit.workdir / f"{name}_{side}.sp"
        deck.write_text(f"""{name}: noise on anode {side}, code {code}, vctrl {vctrl} V
{kit.includes()}
{bench(kit, code, vctrl, noise_input=True)}
.control
noise v({node}) vvctrl lin 2 {offset} {2 * offset}
setplot noise1
let density = onoise_spectrum[0]
echo "noise density $&density"
.endc
.end
""")
        found = echoed(ngspice.run(deck, kit.workdir), "noise", ("density",), deck.name)
        densities.append(found["density"] ** 2)
    return densities


def joined_lines(block):
    """Lines of circuits/block.spice with continuation lines joined."""
    joined = []
    for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instance(block, name):
    """Kit device and parameters of one instance in circuits/block.spice."""
    path = ROOT / "circuits" / f"{block}.spice"
    for line in joined_lines(block):
        fields = line.split()
        if fields and fields[0].lower() == name:
            kind = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            parameters = " ".join(field for field in fields if "=" in field)
            return kind, parameters
    raise MacroError(f"{path}: no instance {name}")


def drain_gamma(kit, name, block, device_name, gate, drain, source):
    """Thermal noise factor gamma = S_id / (4 k T gm) of one transistor at the given terminal voltages."""
    kind, parameters = instance(block, device_name)
    kit.prepare()
    deck = kit.workdir / f"{name}.sp"
    inner = device("xdevice", kind.replace("sky130_fd_pr__", ""))
    deck.write_text(f"""{name}: drain noise of {block} {device_name}
{kit.includes(schematic=True)}
vgate gate 0 dc {gate} ac 1
vdrain drainsrc 0 {drain}
vsense drainsrc drain 0
vsource source 0 {source}
xdevice drain gate source 0 {kind} {parameters}
hsense out 0 vsense 1
rload out 0 1e12
.control
op
let gm = {inner}[gm]
echo "device gm $&gm"
noise v(out) vgate lin 2 2.4e9 4.8e9
setplot noise1
let density = onoise_spectrum[0]
echo "device density $&density"
.endc
.end
""")
    found = echoed(ngspice.run(deck, kit.workdir), "device", ("gm", "density"), deck.name)
    boltzmann = 1.380649e-23
    return found["density"] ** 2 / (4 * boltzmann * (kit.temp + 273.15) * found["gm"]), found["gm"]
