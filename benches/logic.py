"""Self-checking bench of the test-mode counter around the real-number model, and its reset test, in Icarus.

Run by signoff as a command bench with no corners; prints its figures as 'name = number'.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "logic_model.txt"
BENCH = ("counter_tb", ["model/almo_vco.sv", "rtl/almo_counter.sv", "benches/counter_tb.sv"])
RESET = ("counter_reset_tb", ["rtl/almo_counter.sv", "benches/counter_reset_tb.sv"])
OUTPUT_BITS = 17
TIMEOUT = 600


class LogicError(Exception):
    pass


def simulate(workdir, top, sources, plusargs=()):
    """Compile one testbench with iverilog and run it with vvp in workdir; returns its output lines."""
    program = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program)] + [str(ROOT / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (workdir / f"{top}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {top}: {done.stderr.strip()}")

    log = workdir / f"{top}.log"
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                          cwd=workdir, timeout=TIMEOUT)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp failed on {top} with exit {done.returncode}, see {log}")
    return done.stdout.splitlines()


def summary(lines, pattern, top):
    found = [match for match in map(re.compile(pattern).fullmatch, lines) if match]
    if len(found) != 1:
        raise LogicError(f"{top} printed {len(found)} summary lines where one is needed")
    return [int(group) for group in found[0].groups()]


def bench(workdir):
    top, sources = BENCH
    lines = simulate(workdir, top, sources, [f"+almo_params={PARAMS}"])
    failures, cases = summary(lines, r"bench summary: (\d+) failures in (\d+) cases", top)

    # every case and every failed check must have its own line
    outcomes = [line.rsplit("; ", 1)[-1] for line in lines if line.startswith("case ")]
    failed = [line for line in lines if line.startswith("FAIL ")]
    if len(outcomes) != cases or cases == 0 or any(outcome not in ("pass", "FAIL") for outcome in outcomes):
        raise LogicError(f"{top} reports {cases} cases but prints {len(outcomes)} readable case lines")
    if len(failed) != failures or (failures > 0) != ("FAIL" in outcomes):
        raise LogicError(f"{top} reports {failures} failures but prints {len(failed)} failed checks")
    for line in lines:
        if line.startswith(("rule: ", "case ", "FAIL ")):
            print(line)
    return failures


def reset_test(workdir):
    top, sources = RESET
    lines = simulate(workdir, top, sources)
    unknown, bits = summary(lines, r"reset summary: (\d+) unknown output bits of (\d+)", top)
    listed = [line for line in lines if line.startswith("unknown after reset: ")]
    if bits != OUTPUT_BITS or len(listed) != unknown:
        raise LogicError(f"{top} reports {unknown} of {bits} output bits unknown but lists {len(listed)}")
    for line in lines:
        if line.startswith(("unknown after reset: ", "reset check: ")):
            print(line)
    return unknown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not PARAMS.is_file():
        raise LogicError(f"{PARAMS}: no model parameters")
    began = time.monotonic()

    bands = [line.split() for line in PARAMS.read_text().splitlines() if line.startswith("band ")]
    frequencies = [float(field) for fields in bands for field in fields[2:5]]
    print(f"model table {PARAMS.relative_to(ROOT)}: {len(bands)} bands, made up, "
          f"{min(frequencies) / 1e9:.2f} to {max(frequencies) / 1e9:.2f} GHz")

    failures = bench(workdir)
    unknown = reset_test(workdir)
    print(f"logic bench and reset test took {time.monotonic() - began:.1f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
