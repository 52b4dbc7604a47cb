"""elk_demux through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import plan

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "elk_demux"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
CODE_PINS = 10
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


class FlowError(Exception):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"no finite figure in {text!r}")
    return value


def parse_violations(text):
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    return int(counts[-1])


def parse_timing(text, paths):
    worst = {}
    code = {"max": {}, "min": {}}
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("elk_timing", "elk_code"):
            continue
        if words[0] == "elk_timing" and words[1:] == ["done"]:
            done = True
        elif words[0] == "elk_timing" and len(words) == 3 and words[1] in ("setup", "hold"):
            worst[words[1]] = number(words[2])
        elif words[0] == "elk_code" and len(words) == 5 and words[2] in code:
            code[words[2]][words[1]] = (number(words[3]), number(words[4]))
        else:
            raise FlowError(f"unread timing line: {line.strip()}")

    # every figure and every active code pin
    if not done:
        raise FlowError("the timing run stopped before its end")
    for check in ("setup", "hold"):
        if check not in worst:
            raise FlowError(f"the timing run gives no {check} slack")
    expected = {f"code[{bit}]" for bit in range(CODE_PINS * paths)}
    for check, pins in code.items():
        if set(pins) != expected:
            missing = sorted(expected - set(pins))
            extra = sorted(set(pins) - expected)
            raise FlowError(f"{check} code pins timed wrongly, missing {missing}, idle but timed {extra}")
    return {
        "setup": worst["setup"],
        "hold": worst["hold"],
        "code_slack": min(slack for slack, _ in code["max"].values()),
        "code_delay_max": max(delay for _, delay in code["max"].values()),
        "code_delay_min": min(delay for _, delay in code["min"].values()),
    }


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def build(work, flow_home):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        start = time.time()
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={orfs}", "NUM_CORES=2", stage], work / f"{stage}.log")
        print(f"flow: {stage} took {time.time() - start:.0f} s", flush=True)
    return orfs


def time_mode(work, results, flow_home, corner, paths):
    env = dict(os.environ)
    env.update({
        "ELK_LIBERTY": str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY.get(corner, TYPICAL)),
        "ELK_NETLIST": str(results / "6_final.v"),
        "ELK_SPEF": str(results / "6_final.spef"),
        "ELK_SDC": str(FLOW / f"mode_n{paths}.sdc"),
    })
    log = work / f"timing_n{paths}_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, env)
    return parse_timing(log.read_text(), paths)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is missing")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # synthesis through routing
    orfs = build(work, flow_home)
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    violations = parse_violations((logs / "5_2_route.log").read_text())
    print(f"route_violations = {violations}")

    # every mode at each corner, one corner loaded at a time
    figures = {}
    for corner in LIBERTY:
        for paths, fs_mhz in plan.MODES:
            print(f"flow: timing N={paths} at {fs_mhz:g} MS/s, {corner} corner", flush=True)
            result = time_mode(work, results, flow_home, corner, paths)
            figures[corner, paths] = result
            print(f"n{paths}_{corner}_setup_slack_ns = {result['setup']:.4f}")
            print(f"n{paths}_{corner}_hold_slack_ns = {result['hold']:.4f}")
            print(f"n{paths}_{corner}_load_to_code_slack_ns = {result['code_slack']:.4f}")
            print(f"n{paths}_{corner}_code_delay_ns = {result['code_delay_max']:.4f}")
            print(f"n{paths}_{corner}_code_delay_min_ns = {result['code_delay_min']:.4f}")

    # worst over modes and corners
    print(f"setup_slack_ns = {min(r['setup'] for r in figures.values()):.4f}")
    print(f"hold_slack_ns = {min(r['hold'] for r in figures.values()):.4f}")
    print(f"load_to_code_slack_ns = {min(r['code_slack'] for r in figures.values()):.4f}")
    for corner in LIBERTY:
        modes = [r for (c, _), r in figures.items() if c == corner]
        print(f"code_delay_{corner}_ns = {max(r['code_delay_max'] for r in modes):.4f}")
        print(f"code_delay_{corner}_min_ns = {min(r['code_delay_min'] for r in modes):.4f}")

    # code delay at the typical library too, for the benches' d_cosim delay
    typical = [time_mode(work, results, flow_home, "typ", paths) for paths, _ in plan.MODES]
    print(f"code_delay_typ_ns = {max(r['code_delay_max'] for r in typical):.4f}")
    print(f"code_delay_typ_min_ns = {min(r['code_delay_min'] for r in typical):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
