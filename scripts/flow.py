import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd", "lm_trim", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
NO_PATH_NS = 1e6  # a slack this large means the corner timed no path
AGREE_NS = 1e-3  # the corner report against the flow's own worst slack


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"missing report {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None


def route_violations(metrics_path, drc_report_path):
    """The router's own count of its final iteration, checked against its DRC report."""
    metrics = read_json(metrics_path)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{metrics_path} has no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_path}: {key} = {count!r} is not a count")
    try:
        report = Path(drc_report_path).read_text()
    except FileNotFoundError:
        raise FlowError(f"missing report {drc_report_path}") from None
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"{drc_report_path} lists {listed} violations, the metrics {count}")
    return count


def corner_slack(report_path):
    """{(corner, check): slack_ns} from flow/corner_slack.tcl's report, every pair once."""
    try:
        text = Path(report_path).read_text()
    except FileNotFoundError:
        raise FlowError(f"missing report {report_path}") from None
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"{report_path}: unreadable line {line!r}")
        key = (words[0], words[1])
        if key in found:
            raise FlowError(f"{report_path}: {words[0]} {words[1]} given twice")
        value = number(words[2], f"{report_path}: {words[0]} {words[1]}")
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"{report_path}: {words[0]} {words[1]} slack {value} ns: no path timed")
        found[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in found]
    if missing:
        raise FlowError(f"{report_path} lacks {', '.join(missing)}")
    return found


def worst_slack(slack, metrics_path):
    """Worst setup and hold over the corners, checked against the final metrics."""
    metrics = read_json(metrics_path)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slack[(corner, check)] for corner in CORNERS)
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"{metrics_path} has no {key}")
        flow = number(metrics[key], f"{metrics_path}: {key}")
        if abs(flow - worst[check]) > AGREE_NS:
            raise FlowError(f"{check} slack {worst[check]} ns by corner, but {key} = {flow}")
    return worst


def figures(work):
    logs, reports = Path(work, "logs", DESIGN), Path(work, "reports", DESIGN)
    slack = corner_slack(reports / "6_corner_slack.rpt")
    worst = worst_slack(slack, logs / "6_report.json")
    return {
        "violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "corners": slack,
    }


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    work = Path(work).resolve()
    inside = [p for p in (ROOT, Path(flow_home).resolve()) if work == p or p in work.parents]
    if inside and not (ROOT / "build") in [work, *work.parents]:
        raise FlowError(f"{work} lies in {inside[0]}: the flow works outside the sources")
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:  # never a stale result
        shutil.rmtree(work / folder, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp")  # Yosys's abc hangs under a long TMPDIR
    command = ["make", "-C", str(work), "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed ({done.returncode}); log in {work / 'flow.log'}")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="lm_trim through the stock OpenROAD flow")
    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    parser.add_argument("--work", default=default, help="the flow's WORK_HOME")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "1")))
    parser.add_argument("--parse-only", action="store_true", help="read an earlier run")
    args = parser.parse_args(argv)
    try:
        work = Path(args.work) if args.parse_only else run_flow(args.work, args.cores)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in found["corners"].items():
        print(f"# {corner} {check} slack {value:.4f} ns")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
