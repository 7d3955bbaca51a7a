"""Write the netlist that a drawn leaf is signed off on, from Magic's capacitance extraction.

Run from the project root after `signoff extract -D netlist= signoff/CELL.toml CELL`, which leaves Magic's own
netlist in build/extracted/CELL.spice (without -D netlist= the step copies the signed-off netlist back, which
this script refuses). Three corrections, each from the drawn geometry:

- rs_int=0 on every pd2nw diode, whose instance parameters Magic drops and without which the anodes have no
  operating point;
- Magic's plate-to-plate capacitance of every MIM unit taken out, because it adds the metal4 top-plate wiring
  over the metal3 bottom plate through capm, where in silicon capm shields the two;
- a resistor in series with the gate of every finger of the pair, because the kit's nfet has no gate
  resistance and the extraction is capacitance only.

signoff reads only plain values, so the gate resistors are written at one resistor corner, with the
temperature coefficient of their poly and licon share: the leaf's own netlist at the high end, and with
--corners one netlist a corner of the macro's configurations, build/layout/CORNER/pair.spice, at that corner's
resistors.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"

# sky130A.tech: defaultoverlap of metal4 over metal3, aF/um^2
MIM_OVERLAP = 84.03e-18

# capm contact of the generator's unit: the capm less 0.2 um each side, all under metal4
MIM_CONTACT_INSET = 0.4

# poly sheet (rp1) and licon to poly (rcp1) of the kit's corner files, with their tc1 and tc2
POLY_SHEET = {"typical": 48.2, "high": 53.52, "low": 44.0}
LICON = {"typical": 145.28, "high": 213.88, "low": 61.28}
POLY_TC = (8.916e-4, 8.443e-7)
LICON_TC = (1.249e-3, -6.647e-6)

# layout/pair.tcl: two fingers a unit joined by poly bridges at both ends, each bridge on a pad
# with two licons, so each finger is fed from both ends and every finger end has a licon of its
# own: half a licon's resistance a finger. the necks between finger and licons are from a
# finite-difference solve of the drawn poly (doc/gate.rst). the pads do not change with the
# finger's width, so the solve gives the same ends for any finger width drawn
LICON_SHARE = 0.5
NECK_SQUARES = 0.587


class NetlistError(Exception):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            values[name.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def finger_gate_resistance(width, length, corner="high"):
    """Resistance in series with one finger's gate, fed at both ends, and its tc1 and tc2."""
    poly = POLY_SHEET[corner] * (width / (12 * length) + NECK_SQUARES)
    licon = LICON[corner] * LICON_SHARE
    total = poly + licon
    tc1 = (poly * POLY_TC[0] + licon * LICON_TC[0]) / total
    tc2 = (poly * POLY_TC[1] + licon * LICON_TC[1]) / total
    return total, tc1, tc2


def mim_overlap(width, length):
    """Magic's metal4-over-metal3 capacitance between the two plates of one MIM unit."""
    return MIM_OVERLAP * (width - MIM_CONTACT_INSET) * (length - MIM_CONTACT_INSET)


def correct(text, resistors=None):
    """Return the corrected netlist and an account of what changed; resistors is None, "high" or "low"."""
    lines = text.splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        raise NetlistError("the first line does not say it was extracted by Magic, so it may be corrected already")
    plates = {}
    diodes = gates = 0
    out = []

    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            out.append(line)
            continue
        values = parameters(fields)

        if DIODE in fields:
            if "rs_int" in values:
                raise NetlistError(f"already sets rs_int, so it is not Magic's own: {line}")
            line += " rs_int=0"
            diodes += 1

        elif MIM in fields:
            pair = tuple(sorted(fields[1:3]))
            plates[pair] = plates.get(pair, 0.0) + mim_overlap(float(values["w"]), float(values["l"]))

        elif NFET in fields and resistors:
            drain, gate, source, body = fields[1:5]
            # dummies have their gate on the body
            if gate not in (source, body):
                resistance, tc1, tc2 = finger_gate_resistance(float(values["w"]), float(values["l"]), resistors)
                node = f"{fields[0]}_gate"
                fields[2] = node
                out.append(f"Rg{fields[0][1:]} {gate} {node} {resistance:.4g} tc1={tc1:.4g} tc2={tc2:.4g}")
                line = " ".join(fields)
                gates += 1
        out.append(line)

    removed = 0.0
    for index, line in enumerate(out):
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "Cc":
            pair = tuple(sorted(fields[1:3]))
            if pair in plates:
                value = number(fields[3]) - plates.pop(pair)
                if value <= 0:
                    raise NetlistError(f"MIM correction exceeds Magic's capacitance: {line}")
                removed += number(fields[3]) - value
                out[index] = f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}"
    if plates:
        raise NetlistError(f"MIM units with no capacitance of Magic's between their plates: {sorted(plates)}")
    return "\n".join(out) + "\n", {"diodes": diodes, "gates": gates, "mim_removed_f": removed}


def corners(configurations):
    """Corner names and their resistor corner, from configurations that may include a limits file."""
    found = {}
    for name in configurations:
        path = Path(name)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            found.update(corners([data["include"]]))
        for corner in data.get("corner", []):
            found[corner["name"]] = corner.get("res", "typical")
    if not found:
        raise NetlistError(f"no corners in {', '.join(configurations)}")
    return found


def write(source, target, resistors):
    text, account = correct(source.read_text(), resistors)
    if not any(account[key] for key in ("diodes", "gates", "mim_removed_f")):
        raise NetlistError("nothing to correct, so it is not a leaf this script knows")
    header = (f"* generated by layout/netlist.py from {source}: {account['diodes']} diodes with rs_int=0, "
              f"{account['mim_removed_f'] * 1e15:.1f} fF of MIM plate overlap removed, {account['gates']} gate "
              f"resistors" + (f" at the {resistors} resistor corner" if account["gates"] else "") + "\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"wrote {target}: {header[2:].strip()}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", metavar="CONFIGURATION")
    args = parser.parse_args()

    source = Path(f"build/extracted/{args.cell}.spice")
    if not source.is_file():
        sys.exit(f"{source} is missing: run signoff extract -D netlist= signoff/{args.cell}.toml {args.cell} first")
    gates = "high" if args.cell == "pair" else None
    try:
        write(source, Path(f"build/layout/{args.cell}.spice"), gates)
        if args.corners:
            if not gates:
                raise NetlistError("only the pair's netlist follows the corner")
            for corner, resistors in sorted(corners(args.corners).items()):
                write(source, Path(f"build/layout/{corner}/{args.cell}.spice"), resistors)
    except NetlistError as error:
        sys.exit(f"{source}: {error}")


if __name__ == "__main__":
    main()
