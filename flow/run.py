#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run(command, log_path, cwd=None, env=None):
    with open(log_path, "w", encoding="utf-8") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log_path}")
    return Path(log_path).read_text(encoding="utf-8")


def route_violations(log_path):
    if not log_path.is_file():
        raise FlowError(f"{log_path} is missing")
    found = re.findall(r"Number of violations = (\d+)", log_path.read_text(encoding="utf-8"))
    if not found:
        raise FlowError(f"{log_path} reports no violation count")
    return int(found[-1])


def worst_slacks(text, log_path):
    found = dict(re.findall(r"^worst slack (max|min) (-?\d+\.\d+)\s*$", text, re.M))
    if set(found) != {"max", "min"}:
        raise FlowError(f"{log_path} lacks a worst setup or hold slack")
    return float(found["max"]), float(found["min"])


def main():
    root = Path.cwd()
    flow_home = os.environ.get("FLOW_HOME")
    work = root / "build" / "flow"
    logs = Path(os.environ.get("SIGNOFF_DIR", work))
    work.mkdir(parents=True, exist_ok=True)
    logs.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "ihp-sg13g2" / "agref_tar" / "base"

    try:
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")

        # FLOW
        # The routed netlist is a target of the project's Makefile, remade
        # only when the RTL or the flow's configuration changed
        run(["make", "-s", str((results / "6_final.v").relative_to(root))], logs / "flow_make.log", cwd=root)
        violations = route_violations(work / "logs" / "ihp-sg13g2" / "agref_tar" / "base" / "5_2_route.log")

        # TIMING, ONE CORNER AT A TIME
        figures = {}
        for corner, library in CORNERS.items():
            env = dict(os.environ,
                       AGREF_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/{library}",
                       AGREF_RESULTS=str(results),
                       AGREF_SDC=str(root / "flow" / "constraint.sdc"))
            log_path = logs / f"timing_{corner}.log"
            text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(root / "flow" / "timing.tcl")],
                       log_path, env=env)
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(text, log_path)
    except FlowError as error:
        print(f"tar_flow: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
