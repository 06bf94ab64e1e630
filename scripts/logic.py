#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import MODEL, RTL, ROOT, write_parameters  # noqa: E402
from offset import BenchError  # noqa: E402

BENCH = ROOT / "tests" / "lm_trim_tb.sv"
STEP = 0.5e-3


def ideal_parameters(path):
    """A receiver whose DAC moves exactly one step a code and whose chain trips at zero, so
    that the bench knows the right code for every offset. The network is linear and at rest."""
    rest = 0.76
    scalars = dict(rest_in=rest, rest_out=rest, c_in=0.5e-12, c_miller=0.1e-12, c_out=0.7e-12,
                   tau_drive=25e-12, tau_ref=200e-9, ref_feedthrough=0.1, tau_first=0.2e-9,
                   tau_second=0.35e-9, tau_second_trim=9e-9, trip=0.0, arm_threshold=0.04,
                   arm_delay=1e-9, arm_width=35e-9, tau_arm=50e-9, clear_delay=0.5e-9)
    levels = [0.0, 2.0]
    vectors = dict(tia_in=levels, tia_out=levels, first_in=[-1.0, 1.0], first_out=[-4.0, 4.0],
                   second_in=[-4.0, 4.0], second_out=[-16.0, 16.0], depth=[0.01, 1.0],
                   slope=[1e6, 1e12], dac=[(code - 16) * STEP for code in range(32)])
    grids = dict(
        tia_q=[(v - o) / 1e4 for o in levels for v in levels],
        tia_p=[-20e-3 * (v - rest) - 1e-3 * (o - rest) for o in levels for v in levels],
        delay=[1e-9] * 4)
    write_parameters(path, scalars, vectors, grids)


def summary(text):
    match = re.search(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the bench gave no summary:\n{text[-2000:]}")
    return int(match.group(1)), int(match.group(2))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        parameters = workdir / "ideal.txt"
        ideal_parameters(parameters)
        image = workdir / "lm_trim_tb.vvp"
        steps = [
            ["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCH), str(MODEL / "lm_rx_model.sv"), str(RTL)],
            ["vvp", "-n", str(image), f"+lm_rx_params={parameters}"],
        ]
        for command in steps:
            result = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
            print(result.stdout, end="", file=sys.stderr)
            if command[0] == "iverilog" and result.returncode != 0:
                raise BenchError("iverilog failed")
        passed, failed = summary(result.stdout)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
