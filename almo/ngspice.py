import math
import os
import re
import signal
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


_ERRORS = [
    re.compile(r"^\s*Error\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed", re.IGNORECASE),
]

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
_QUALIFIER = re.compile(r"^(at|targ|trig|from|to)=$", re.IGNORECASE)

# ngspice's resource report after a netlist analysis, the one line of it shaped like a figure
_REPORT = re.compile(r"^\s*Stack\s*=\s*\d+\s+bytes\.?\s*$")


def run(deck_path, workdir, timeout_s=1800):
    """Run ngspice -b on a deck in workdir and return its log (stdout and stderr).

    Raises SimulationError on a non-zero exit, a time-out or an error in the log.
    """
    deck_path = Path(deck_path).resolve()
    if not deck_path.is_file():
        raise SimulationError(f"{deck_path}: no such deck")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, start_new_session=True)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice cannot be started: {error}") from None

    # the deck can start children of its own (shell, d_cosim), so end the whole group
    try:
        output, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        output, _ = process.communicate()
        log = output.decode(errors="replace")
        raise SimulationError(f"{deck_path.name}: timed out after {timeout_s} s\n{_tail(log)}") from None
    log = output.decode(errors="replace")

    if process.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit code {process.returncode}\n{_tail(log)}")
    errors = [line for line in log.splitlines() if any(pattern.search(line) for pattern in _ERRORS)]
    if errors:
        raise SimulationError(f"{deck_path.name}: " + "\n".join(errors[:10]))
    return log


def figures(log):
    """Figures printed as 'name = number' lines, as a dict of floats.

    A .meas qualifier after the number (at=, targ=, trig=, from=, to=) is allowed.
    A line shaped like a figure whose number does not parse, or a name printed
    twice with different values, raises SimulationError.
    """
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if not match or _REPORT.match(line):
            continue
        name, rest = match.groups()
        value = _value(rest)
        if value is None:
            raise SimulationError(f"figure line does not parse: {line.strip()!r}")
        if name in found and not math.isclose(found[name], value, rel_tol=1e-5, abs_tol=1e-30):
            raise SimulationError(f"figure {name} printed twice: {found[name]} and {value}")
        found[name] = value
    return found


def _value(text):
    fields = text.split()
    if not fields:
        return None
    try:
        value = float(fields[0])
    except ValueError:
        return None
    if not math.isfinite(value):
        return None

    qualifiers = fields[1:]
    if len(qualifiers) % 2:
        return None
    for key, number in zip(qualifiers[::2], qualifiers[1::2]):
        if not _QUALIFIER.match(key):
            return None
        try:
            float(number)
        except ValueError:
            return None
    return value


def _tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])
