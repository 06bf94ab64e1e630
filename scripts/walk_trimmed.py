#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import offset
from offset import BenchError

ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT / "benches" / "walk_trimmed_receiver.inc"
TRIPS = ROOT / "benches" / "walk_trimmed_trips.sp"
ECHOES = ROOT / "benches" / "walk_trimmed_echoes.sp"
RECEIVER = ROOT / "cells" / "lm_rx.spice"

LEVELS = ("2000n", "63000n", "200000n", "630000n", "2000000n")

# Below this the trip lies too near zero for stop at zero input to tell its side.
DRAW_CHECK_V = 30e-6

DELAY_LINE = re.compile(r"^delay_ps_(\S+) = (\S+)\s*$", re.MULTILINE)
STOP_LINE = re.compile(r"^stop_at_zero = (\S+)\s*$", re.MULTILINE)


# ECHO DELAYS

def read_delays(text, levels=LEVELS):
    """Delay in ps by level from the echo log, None where stop never rose."""
    delays = {}
    for level, value in DELAY_LINE.findall(text):
        if level not in levels:
            raise BenchError(f"delay for an unknown level {level}")
        if level in delays:
            raise BenchError(f"two delays for level {level}")
        if value == "none":
            delays[level] = None
            continue
        try:
            delay = float(value)
        except ValueError:
            raise BenchError(f"delay {value!r} at level {level} is no number") from None
        if not 0.0 < delay < 1e5:
            raise BenchError(f"delay {delay} ps at level {level} is out of range")
        delays[level] = delay

    missing = [level for level in levels if level not in delays]
    if missing:
        raise BenchError(f"no delay line for levels {missing}")
    return delays


def walk(delays):
    """Peak-to-peak delay over the marked echoes, and the number of unmarked ones."""
    marked = [delay for delay in delays.values() if delay is not None]
    unmarked = len(delays) - len(marked)
    spread = max(marked) - min(marked) if len(marked) >= 2 else None
    return spread, unmarked


def check_draw(text, trip, vdd):
    """stop at zero input must lie on the side of the trip that the sweeps found."""
    found = STOP_LINE.findall(text)
    if len(found) != 1:
        raise BenchError("the echo run printed no single stop level at zero input")
    try:
        stop = float(found[0])
    except ValueError:
        raise BenchError(f"stop level {found[0]!r} is no number") from None
    if abs(trip) < DRAW_CHECK_V:
        return
    high = stop > 0.5 * vdd
    if high != (trip < 0):
        raise BenchError(f"stop is {stop:.3f} V at zero input against a trip of {1e3 * trip:.4f} mV: "
                         "the echo run drew another sample")


# RUN

def main():
    try:
        header = Path(offset.environment("SIGNOFF_HEADER"))
        netlist = Path(offset.environment("SIGNOFF_NETLIST"))
        workdir = Path(offset.environment("SIGNOFF_DIR"))
        vdd = float(offset.environment("SIGNOFF_VDD"))
        workdir.mkdir(parents=True, exist_ok=True)

        shared = workdir / SHARED.name
        shared.write_text(SHARED.read_text().replace("@RECEIVER@", str(RECEIVER)))
        extra = (("@SHARED@", shared),)

        deck = offset.write_deck(workdir, header, netlist, TRIPS, extra + (("@SWEEP@", offset.SWEEP),))
        trips = offset.trip_points(offset.read_sweeps(offset.run_sweeps(deck, workdir)), 0.5 * vdd)
        picked = offset.run_search(trips, workdir)

        bits = tuple((f"@BIT{bit}@", (picked >> bit) & 1) for bit in range(5))
        deck = offset.write_deck(workdir, header, netlist, ECHOES, extra + bits)
        text = offset.run_ngspice(deck, workdir, "echoes done")
        check_draw(text, trips[picked], vdd)
        delays = read_delays(text)
    except (BenchError, OSError, ValueError) as error:
        print(f"walk_trimmed: {error}", file=sys.stderr)
        return 1

    spread, unmarked = walk(delays)
    print(f"picked_code = {picked}")
    print(f"residual_mv = {1e3 * trips[picked]:.4f}")
    for level, delay in delays.items():
        if delay is not None:
            print(f"delay_ps_{level} = {delay:.1f}")
    print(f"unmarked = {unmarked}")
    if spread is not None and unmarked == 0:
        print(f"walk_pp_ps = {spread:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
