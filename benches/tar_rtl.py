#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = "rtl/agref_tar_tb.sv"
RTL = "rtl/agref_tar.sv"
GATES = "build/agref_tar.v"
ROUTED = "build/flow/results/ihp-sg13g2/agref_tar/base/6_final.v"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIGURES = ("checks", "failures", "unknown_outputs")


class BenchError(Exception):
    pass


def run(command, log):
    log.write("$ " + " ".join(str(part) for part in command) + "\n")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    log.write(result.stdout + result.stderr)
    log.flush()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log.name}")
    return result.stdout


def read_figures(text, netlist):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the {netlist} run printed {len(found)} '{name} = N' lines, expected one")
        values[name] = int(found[0])
    return values


def simulate(netlist, sources, work, log):
    binary = work / f"agref_tar_tb_{netlist}.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-o", binary, "-s", "agref_tar_tb", *sources], log)
    return read_figures(run(["vvp", "-n", binary], log), netlist)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/tar_rtl"))
    work.mkdir(parents=True, exist_ok=True)

    with open(work / "tar_rtl.log", "w", encoding="utf-8") as log:
        try:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise BenchError("PDK_ROOT is not set")
            models = Path(root) / CELL_MODELS
            cells = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
            for path in cells + [Path(BENCH), Path(RTL)]:
                if not path.is_file():
                    raise BenchError(f"{path} is missing")

            # Both netlists are remade from the RTL under test, so an edited
            # RTL is never judged against a stale netlist. The routed one is
            # the netlist that tar_flow times.
            run(["make", "-s", GATES, ROUTED], log)

            results = {
                "rtl": simulate("rtl", [BENCH, RTL], work, log),
                "gates": simulate("gates", cells + [BENCH, GATES], work, log),
                "routed": simulate("routed", cells + [BENCH, ROUTED], work, log),
            }
        except BenchError as error:
            print(f"tar_rtl: error: {error}", file=sys.stderr)
            return 1

    for netlist, values in results.items():
        print(f"tar_rtl: {netlist} made {values['checks']} checks with "
              f"{values['failures']} failures and {values['unknown_outputs']} unknown outputs")
    print(f"failures = {sum(values['failures'] for values in results.values())}")
    print(f"checks = {min(values['checks'] for values in results.values())}")
    print(f"unknown_outputs = {sum(values['unknown_outputs'] for values in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
