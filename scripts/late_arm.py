#!/usr/bin/env python3
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from offset import LOG_FAILURES, BenchError, environment, standard_cells

ROOT = Path(__file__).resolve().parent.parent
BUFFER_CELL = "sky130_fd_sc_hd__buf_4"

ONSET = 2e-9
REFERENCE_AMPLITUDE = 2e-6
FLOOR_AMPLITUDE = 0.25e-6
SEARCH_END = ONSET + 11e-9     # arm and the first crossing are over by then
WINDOW_END = ONSET + 80e-9     # past the end of the widest arm window (ss_cold)
ARM_CHECK = ONSET + 12e-9      # arm has risen by then if it rises at all
PRINT_STEP = 2e-12
MAX_STEP = 100e-12
WORKERS = 4                    # ngspice runs at once
SEARCH_POINTS = 3              # each round of the search quarters the interval
SEARCH_ROUNDS = 8              # eight quarterings narrow it as far as 16 halvings
FLOOR_ROUNDS = 4               # and four more the interval below the smallest armed echo
ATTEMPTS = 3
RESOLUTION = 2e-12             # smallest overdrive tried near the threshold
# The flop's reset race sits where cmp rises with arm, a comparator delay after the crossing
# (0.37 ns at tt, 0.5 ns at ss_cold), so the steps reach past -0.5 ns.
LEADS = np.round(np.arange(-0.8e-9, 0.5e-9 + 1e-15, 50e-12), 15)
HOLE_LIMIT = 75e-12
HOLE_FILLS = 4
MARK_TOLERANCE = 250e-12
TIMEOUT = 600

DECK = """late_arm echo of {amplitude:.6e} A
.include {header}
.include {netlist}
.include {extra}
.param vdd={vdd} amp={amplitude:.6e}

vdd vdd 0 {{vdd}}
vlogic vdd_buf 0 {{vdd}}
vset settle 0 0
vtrim trim 0 0
vcode4 code4 0 {{vdd}}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* APD AND INPUT NETWORK
iapd 0 in pwl(0 0 {onset:.4e} 0 {rise_end:.4e} {{amp}} {top_end:.4e} {{amp}} {fall_end:.4e} 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

.include {root}/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in {buffer}

* A tight truncation-error tolerance takes short steps at the edges and long ones in the quiet
* stretches. Checked against a run at 2 ps throughout, the edges agree within 7 ps.
.option trtol=1

.control
set num_threads=1
save v(arm) v(xrx.p2p) v(xrx.p2n) v(stop)
* Nothing can mark once arm is low again, so the run ends there.
stop when time > {arm_check:.4e} when v(arm) < {half:.4f}
tran {print_step:.3e} {stop_time:.4e} 0 {max_step:.3e}
wrdata {data} v(arm) v(xrx.p2p) v(xrx.p2n) v(stop)
echo "late_arm run done"
.endc
.end
"""


# WAVEFORMS

def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated between the points."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(signal, dtype=float)
    i = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(time, signal, level):
    t = np.asarray(time, dtype=float)
    v = np.asarray(signal, dtype=float)
    i = np.flatnonzero((v[:-1] >= level) & (v[1:] < level))
    return t[i] + (v[i] - level) * (t[i + 1] - t[i]) / (v[i] - v[i + 1])


def read_waves(path):
    """Columns of a wrdata file: time, arm, comparator input (p - n) and stop."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 8 or not all(np.isfinite(values)):
            raise BenchError(f"{path}:{number}: expected eight numbers, found {line!r}")
        rows.append(values)
    if len(rows) < 100:
        raise BenchError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or np.any(np.abs(data[:, 2::2] - time[:, None]) > 1e-15):
        raise BenchError(f"{path} has columns out of step in time")
    return time, data[:, 1], data[:, 3] - data[:, 5], data[:, 7]


def run_complete(time, arm, stop_time, vdd, arm_check=ARM_CHECK):
    """A run is complete at its stop time, or once arm is low after arm_check."""
    if time[-1] >= stop_time * (1 - 1e-6):
        return True
    return time[-1] >= arm_check and arm[-1] < 0.5 * vdd


def echo_timing(time, arm, difference, stop, vdd, onset=ONSET):
    """Arm rise, first zero crossing after the first lobe, stop edges and arm fall."""
    half = 0.5 * vdd
    lobe = (time > onset) & (time < onset + 8e-9)
    if not np.any(lobe):
        raise BenchError("the run ends before the first lobe")
    lobe_time = time[lobe][np.argmin(difference[lobe])]
    crossings = rising_edges(time, difference, 0.0)
    crossings = crossings[crossings > lobe_time]
    if crossings.size == 0:
        raise BenchError("the comparator input never crosses zero after the first lobe")

    arm_rises = rising_edges(time, arm, half)
    arm_rises = arm_rises[arm_rises > onset]
    arm_rise = arm_rises[0] if arm_rises.size else None
    arm_falls = falling_edges(time, arm, half)
    arm_fall = None
    if arm_rise is not None:
        later = arm_falls[arm_falls > arm_rise]
        arm_fall = later[0] if later.size else None
    stops = rising_edges(time, stop, half)
    return {"arm_rise": arm_rise, "arm_fall": arm_fall, "crossing": crossings[0],
            "stops": stops[stops > 0.5e-9]}


def judge(timing, reference_delay, tolerance=MARK_TOLERANCE, onset=ONSET):
    """'blocked', 'marked' or 'late' (late, twice, or with no arm)."""
    stops = timing["stops"]
    if stops.size == 0:
        return "blocked"
    if timing["arm_rise"] is None or stops.size > 1:
        return "late"
    if abs(stops[0] - onset - reference_delay) > tolerance:
        return "late"
    return "marked"


# AMPLITUDE SEARCH

def next_amplitude(points, target, floor):
    """Amplitude expected to give the target lead, from the (amplitude, lead) points found so far.

    Near the arming threshold the lead follows the logarithm of the overdrive, so the points are
    interpolated against log(amplitude - floor), where floor is the largest amplitude that did not
    arm. Below the smallest lead seen the overdrive is halved, because arming may end first, and
    None is returned once the overdrive is below RESOLUTION.
    """
    if not points:
        raise BenchError("no armed echo to interpolate from")
    ordered = sorted(points)
    amplitudes = np.array([a for a, _ in ordered])
    leads = np.array([lead for _, lead in ordered])
    if amplitudes[0] <= floor:
        raise BenchError("an echo armed at or below an amplitude that did not arm")

    # Numerical noise can bend the curve back; only points that raise the lead are kept.
    previous = np.maximum.accumulate(np.concatenate(([-np.inf], leads[:-1])))
    keep = leads > previous
    amplitudes, leads = amplitudes[keep], leads[keep]

    if target <= leads[0]:
        if amplitudes[0] - floor < RESOLUTION:
            return None
        return floor + 0.5 * (amplitudes[0] - floor)
    if target >= leads[-1]:
        return float(amplitudes[-1])
    overdrive = np.interp(target, leads, np.log(amplitudes - floor))
    return float(floor + np.exp(overdrive))


def widest_holes(leads, low, high, limit, count):
    """Middles of up to count gaps between armed leads within low to high that are wider than
    limit, widest first."""
    armed = np.sort([lead for lead in leads if lead is not None and low <= lead <= high])
    if armed.size < 2:
        return []
    gaps = np.diff(armed)
    order = np.argsort(-gaps, kind="stable")[:count]
    return [0.5 * (armed[k] + armed[k + 1]) for k in order if gaps[k] > limit]


def search_amplitudes(low, high, count=SEARCH_POINTS):
    """Amplitudes that split low to high into count + 1 equal parts."""
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


def narrow(low, high, results):
    """Interval of a search round: up to the smallest amplitude whose lead is positive, from the
    largest below it that armed late or not at all. results are (amplitude, lead or None)."""
    for amplitude, lead in sorted(results):
        if lead is not None and lead > 0:
            return low, amplitude
        low = amplitude
    return low, high


def bracket(floor, points, results):
    """The floor and the armed points after a round of echoes. results are (amplitude, lead or
    None); an echo that does not arm raises the floor, one that arms joins the points."""
    points = list(points)
    for amplitude, lead in results:
        if lead is None:
            floor = max(floor, amplitude)
        else:
            points.append((amplitude, lead))
    if any(amplitude <= floor for amplitude, _ in points):
        raise BenchError("an echo armed at or below an amplitude that did not arm")
    return floor, points


def interleave(targets, ways=WORKERS):
    """The targets cut into ways runs of neighbours, taken a step of each run at a time, so that
    side by side echoes step down as ways single ones would, each from the lead above it."""
    length = -(-len(targets) // ways)
    return [targets[start + k] for k in range(length) for start in range(0, len(targets), length)
            if start + k < len(targets)]


def plan(points, targets, floor):
    """Amplitudes for a batch of targets from the points found so far, None for those out of
    reach. A target below every lead is planned from the one planned above it, as if that had
    landed, so that a batch halves the overdrive step by step as single echoes would."""
    planned = []
    assumed = list(points)
    lowest = min(lead for _, lead in points) if points else None
    for target in targets:
        amplitude = next_amplitude(assumed, target, floor)
        planned.append(amplitude)
        if amplitude is not None and target < lowest:
            assumed.append((amplitude, target))
    return planned


def summarise(leads, verdicts):
    """Figures over the stepped echoes: late count, counts by verdict and the armed lead range."""
    if len(leads) != len(verdicts) or not verdicts:
        raise BenchError("no stepped echo to summarise")
    armed = sorted(lead for lead in leads if lead is not None)
    figures = {
        "late_marks": sum(verdict == "late" for verdict in verdicts),
        "echoes_stepped": len(verdicts),
        "echoes_marked": sum(verdict == "marked" for verdict in verdicts),
        "echoes_blocked": sum(verdict == "blocked" for verdict in verdicts),
    }
    if armed:
        figures["lead_min_ps"] = 1e12 * armed[0]
        figures["lead_max_ps"] = 1e12 * armed[-1]
        figures["lead_gap_ps"] = 1e12 * (max(np.diff(armed)) if len(armed) > 1 else 0.0)
    return figures


# SIMULATION

class Runner:

    def __init__(self, header, netlist, workdir, vdd):
        self.header = header.resolve()
        self.netlist = netlist.resolve()
        self.workdir = workdir.resolve()
        self.vdd = vdd
        self.count = 0
        self.extra = workdir / "late_arm_buffer.spice"
        self.extra.write_text(standard_cells(netlist.read_text(), header.read_text()))
        (workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    def echo(self, amplitude, stop_time):
        return self.echoes([amplitude], stop_time)[0]

    def echoes(self, amplitudes, stop_time):
        """Timings of echoes run side by side, WORKERS at a time, in the order given."""
        names = []
        for _ in amplitudes:
            self.count += 1
            names.append(f"late_arm_{self.count:02d}")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(self.run, name, amplitude, stop_time)
                    for name, amplitude in zip(names, amplitudes)]
            return [run.result() for run in runs]

    def run(self, name, amplitude, stop_time):
        data = f"{name}.txt"
        deck = self.workdir / f"{name}.sp"
        deck.write_text(DECK.format(
            amplitude=amplitude, header=self.header, netlist=self.netlist, extra=self.extra,
            vdd=self.vdd, onset=ONSET, rise_end=ONSET + 1e-9, top_end=ONSET + 3e-9,
            fall_end=ONSET + 4e-9, root=ROOT, buffer=BUFFER_CELL, print_step=PRINT_STEP,
            stop_time=stop_time, max_step=MAX_STEP, data=data, arm_check=ARM_CHECK,
            half=0.5 * self.vdd))
        log = self.workdir / f"{name}.log"
        (self.workdir / data).unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT)
        text = log.read_text(errors="replace") if log.is_file() else ""
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
        failure = LOG_FAILURES.search(text)
        if failure:
            raise BenchError(f"ngspice reported {failure.group(0).strip()!r}, see {log}")
        if not re.search(r"^late_arm run done\s*$", text, re.MULTILINE):
            raise BenchError(f"the run did not finish, see {log}")
        time, arm, difference, stop = read_waves(self.workdir / data)
        if not run_complete(time, arm, stop_time, self.vdd):
            raise BenchError(f"{data} ends at {time[-1]:.3e} s")
        return echo_timing(time, arm, difference, stop, self.vdd)


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        workdir = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        workdir.mkdir(parents=True, exist_ok=True)
        runner = Runner(header, netlist, workdir, vdd)

        # REFERENCE AND FLOOR
        reference, lowest = runner.echoes([REFERENCE_AMPLITUDE, FLOOR_AMPLITUDE], SEARCH_END)
        if reference["arm_rise"] is None or reference["stops"].size != 1:
            raise BenchError("the 2 uA echo is not armed and marked once")
        reference_delay = reference["stops"][0] - ONSET

        def lead_of(timing):
            if timing["arm_rise"] is None:
                return None
            return timing["crossing"] - timing["arm_rise"]

        # AMPLITUDE SEARCH
        # Three amplitudes a round, side by side, close in on the one whose arm comes with the
        # crossing.
        points = [(REFERENCE_AMPLITUDE, lead_of(reference))]
        if points[0][1] <= 0:
            raise BenchError("the 2 uA echo does not arm ahead of its zero crossing")
        floor = FLOOR_AMPLITUDE
        if lead_of(lowest) is not None:
            raise BenchError(f"an echo of {floor:.3g} A already arms")
        low, high = floor, REFERENCE_AMPLITUDE
        for _ in range(SEARCH_ROUNDS):
            amplitudes = search_amplitudes(low, high)
            results = [(amplitude, lead_of(timing))
                       for amplitude, timing in zip(amplitudes, runner.echoes(amplitudes, SEARCH_END))]
            floor, points = bracket(floor, points, results)
            low, high = narrow(low, high, results)
        print(f"zero_lead_na = {1e9 * next_amplitude(points, 0.0, floor):.4f}")

        # FLOOR
        # The search closes in on the zero lead, and may leave the floor far below the arming
        # threshold. The lead follows the logarithm of the overdrive over the threshold, so with
        # a distant floor the interpolation put every target below about -0.5 ns near one
        # amplitude at ss_cold. The interval under the smallest armed echo is quartered again.
        for _ in range(FLOOR_ROUNDS):
            amplitudes = search_amplitudes(floor, min(amplitude for amplitude, _ in points))
            results = [(amplitude, lead_of(timing))
                       for amplitude, timing in zip(amplitudes, runner.echoes(amplitudes, SEARCH_END))]
            floor, points = bracket(floor, points, results)
        print(f"floor_na = {1e9 * floor:.4f}")

        # STEPPED LEADS
        # Targets run WORKERS at a time, each planned from the points found before its batch, and
        # the leads are cut into WORKERS runs that step down side by side. An echo that does not
        # arm still counts, and its lead is tried again above it once the other targets have had
        # their first echo, at most ATTEMPTS times in all.
        leads, verdicts = [], []
        unreached = 0

        def step(targets):
            nonlocal floor, unreached
            queue = [(target, 1) for target in targets]
            while queue:
                retries = []
                while queue:
                    batch, queue = queue[:WORKERS], queue[WORKERS:]
                    amplitudes = plan(points, [target for target, _ in batch], floor)
                    unreached += sum(amplitude is None for amplitude in amplitudes)
                    runs = [(target, attempt, amplitude)
                            for (target, attempt), amplitude in zip(batch, amplitudes) if amplitude is not None]
                    timings = runner.echoes([amplitude for _, _, amplitude in runs], WINDOW_END)
                    for (target, attempt, amplitude), timing in zip(runs, timings):
                        if timing["arm_rise"] is not None and timing["arm_fall"] is None:
                            raise BenchError(f"the arm window of {amplitude:.4e} A lasts past the run")
                        lead = lead_of(timing)
                        verdict = judge(timing, reference_delay)
                        leads.append(lead)
                        verdicts.append(verdict)
                        shown = "unarmed" if lead is None else f"{1e12 * lead:.1f} ps"
                        stops = " ".join(f"{1e9 * (t - ONSET):.3f}" for t in timing["stops"])
                        print(f"echo {1e9 * amplitude:.4f} nA, lead {shown}, stop at {stops or '-'} ns: "
                              f"{verdict}", file=sys.stderr)
                        if lead is not None:
                            points.append((amplitude, lead))
                        else:
                            floor = max(floor, amplitude)
                            if attempt < ATTEMPTS:
                                retries.append((target, attempt + 1))
                queue = retries

        step(interleave(list(LEADS[::-1])))

        # HOLES
        # The reset race is about one step wide, so a hole left by a missed target gets one more
        # echo in its middle, the widest holes first and up to HOLE_FILLS in all.
        fills = 0
        while fills < HOLE_FILLS:
            targets = widest_holes(leads, LEADS[0], LEADS[-1], HOLE_LIMIT, min(WORKERS, HOLE_FILLS - fills))
            if not targets:
                break
            fills += len(targets)
            step(targets)
        figures = summarise(leads, verdicts)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"late_arm: {error}", file=sys.stderr)
        return 1

    print(f"reference_delay_ps = {1e12 * reference_delay:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"leads_unreached = {unreached}")
    print(f"runs = {runner.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
