import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "zcd_test" / "base"
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 1200     # ten times a normal run


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)):
        fail(f"{key} missing from {path}")
    return value


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME") or fail("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    log = work / "flow.log"

    # The flow starts from scratch, so no report of an earlier run can be read as this one's
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # A parent make's flags and overrides must not reach the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    start = time.monotonic()
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            fail(f"timed out after {TIME_LIMIT_S} s, see {log}")
    if status != 0:
        fail(f"make stopped with exit {status}, see {log}")
    return time.monotonic() - start


def corner_figures(path):
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (-?[\d.]+)$", text, re.MULTILINE)}
    names = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]
    for name in names + ["max_slew_ns"]:
        if name not in figures:
            fail(f"{name} missing from {path}")

    # An unconstrained design reports an infinite slack
    for name in names:
        if abs(figures[name]) > 1e6:
            fail(f"{name} is {figures[name]}, so no path was timed")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    seconds = run_flow(work)
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE

    route_path = logs / "5_2_route.json"
    violations = metric(read_json(route_path), "detailedroute__route__drc_errors", route_path)

    corners_path = reports / "6_corners.rpt"
    figures = corner_figures(corners_path)

    final_path = logs / "6_report.json"
    final = read_json(final_path)
    cells = (metric(final, "finish__design__instance__count__stdcell", final_path)
             - metric(final, "finish__design__instance__count__class:tap_cell", final_path))
    core_area = metric(final, "finish__design__core__area", final_path)

    print(f"route_violations = {violations}")
    for kind in ("setup", "hold"):
        slacks = {corner: figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS}
        worst = min(slacks, key=slacks.get)
        flow_worst = metric(final, f"finish__timing__{kind}__ws", final_path)
        if abs(flow_worst - slacks[worst]) > 0.001:
            fail(f"worst {kind} slack {flow_worst} ns in {final_path} differs from "
                 f"{slacks[worst]} ns at the {worst} corner")
        for corner in CORNERS:
            print(f"{kind}_slack_{corner}_ns = {slacks[corner]:.4f}")
        print(f"{kind}_slack_ns = {slacks[worst]:.4f}")
        print(f"worst {kind} slack at the {worst} corner")
    print(f"max_slew_ns = {figures['max_slew_ns']:.4f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"run_time_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
