#!/usr/bin/env python3
import sys

import numpy as np

import offset
import trim_sequence
from offset import BenchError

RAMP = 10e-6
RESET = 150e-6                 # the reset time that the datasheet states
ECHO_AMPLITUDE = 2e-6


def main():
    try:
        header, netlist, workdir, vdd = offset.bench_environment()
        trips, dc_code = offset.dc_search(header, netlist, workdir, vdd)

        timing = trim_sequence.Timing(ramp=RAMP, release=RAMP + RESET, echo_amplitude=ECHO_AMPLITUDE)
        trace = trim_sequence.run(workdir, header, netlist, vdd, timing)
        code, clocks, steps = trim_sequence.trim_steps(trace, vdd, timing)
        distance = trim_sequence.code_error(code, dc_code)
        marked, delay = trim_sequence.echo_mark(trace, vdd, timing.echo)
    except (BenchError, OSError, ValueError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1

    time = trace["time"]
    offset_at_edges = [1e3 * np.interp(edge, time, trace["v(xrx.out)"] - trace["v(xrx.ref)"])
                       for edge, _, _ in steps]
    print(trim_sequence.describe(steps))
    print("out - ref at those edges: " + "  ".join(f"{value:.3f}" for value in offset_at_edges) + " mV")
    print(f"in_release_v = {np.interp(timing.release, time, trace['v(in)']):.5f}")
    print(f"in_end_v = {trace['v(in)'][-1]:.5f}")
    print(f"dc_code = {dc_code}")
    print(f"dc_trip_mv = {1e3 * trips[dc_code]:.4f}")
    print(f"code = {code}")
    print(f"clocks_to_done = {clocks}")
    print(f"code_error_steps = {distance}")
    if delay is not None:
        print(f"echo_delay_ns = {1e9 * delay:.3f}")
    print(f"marked = {int(marked)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
