#!/usr/bin/env python3
# ======================================================================
# run_benches.py  Icarus benches of the stage control logic
# ======================================================================
"""Usage: python3 logic/tests/run_benches.py [WORK_FOLDER]

Prints failures = N and unknown_outputs = N, and exits non-zero when a
bench does not compile, does not finish or leaves out a line."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
DESIGN = [ROOT / "logic" / name for name in ("gain_register.sv", "power_down.sv", "stage_control.sv")]
TESTS  = ROOT / "logic" / "tests"

# bench, its file, and the lines that it must print with their checks
BENCHES = {
    "bench": ("gain_register_tb.sv", {
        "cycles":   lambda value: value == 10000,
        "checks":   lambda value: value > 10000,
        "captures": lambda value: value > 0,
        "failures": lambda value: True,
    }),
    "reset": ("gain_register_reset_tb.sv", {
        "power_up_unknown": lambda value: value == 8,
        "checks":           lambda value: value == 17,
        "unknown_outputs":  lambda value: True,
    }),
    "power_down": ("power_down_tb.sv", {
        "cycles":                    lambda value: value > 10000,
        "checks":                    lambda value: value > 10000,
        "captures":                  lambda value: value > 0,
        "parked_rises":              lambda value: value > 0,
        "entries":                   lambda value: value > 0,
        "exits":                     lambda value: value > 0,
        "pd_rise_offsets":           lambda value: value == 998,
        "pd_fall_offsets":           lambda value: value == 998,
        "pd_rises_near_edge":        lambda value: value == 24,
        "pd_falls_near_edge":        lambda value: value == 24,
        "short_pulses":              lambda value: value > 0,
        "long_pulses":               lambda value: value > 0,
        "resets":                    lambda value: value > 1,
        "resets_parked":             lambda value: value > 0,
        "phases_released_by_reset":  lambda value: True,
        "state_mismatches":          lambda value: True,
        "wrong_codes":               lambda value: True,
        "runts":                     lambda value: True,
        "glitches":                  lambda value: True,
        "failures":                  lambda value: True,
    }),
}

FIGURE     = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)
NEAR_RESET = re.compile(r"^resets_near_rise = (\d+) asserted, (\d+) released$", re.MULTILINE)


class BenchError(Exception):
    pass


def run(command, where):
    result = subprocess.run(command, cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"'{' '.join(map(str, command))}' exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def run_bench(name, work):
    source, expected = BENCHES[name]
    program = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", program, *DESIGN, TESTS / source], work)
    output = run(["vvp", "-n", program], work)
    (work / f"{name}.log").write_text(output)

    # A fatal error in vvp still exits with 0, so the finish line is required.
    if "$finish called" not in output or "FATAL" in output:
        raise BenchError(f"{source} did not finish:\n{output}")

    figures = {}
    for key, text in FIGURE.findall(output):
        if key in figures:
            raise BenchError(f"{source} printed {key} twice")
        figures[key] = int(text)
    for key, check in expected.items():
        if key not in figures:
            raise BenchError(f"{source} printed no '{key} = N' line:\n{output}")
        if not check(figures[key]):
            raise BenchError(f"{source}: {key} = {figures[key]} is not what the bench must reach")
    return figures, output


def main(arguments):
    # Icarus runs in the work folder, so a relative path is resolved first.
    work = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"run_benches.py: {tool} is not on PATH", file=sys.stderr)
            return 1

    try:
        bench, output = run_bench("bench", work)
        near = NEAR_RESET.search(output)
        if not near or min(map(int, near.groups())) == 0:
            raise BenchError("the bench moved no reset edge near a rising edge of p1")
        reset, _ = run_bench("reset", work)
        power_down, _ = run_bench("power_down", work)
    except BenchError as error:
        print(f"run_benches.py: {error}", file=sys.stderr)
        return 1

    print(f"power_down: {power_down['state_mismatches']} state mismatches, "
          f"{power_down['wrong_codes']} wrong codes, {power_down['runts']} runts, "
          f"{power_down['glitches']} glitches")
    print(f"failures = {bench['failures'] + power_down['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
