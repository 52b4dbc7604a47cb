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
CHECKS = ("unconstrained_endpoints", "loops", "no_clock", "multiple_clock", "generated_clocks")
CAP_NETS = ("frame", "load[0]", "load[1]", "load[2]", "load[3]")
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
    checks = {}
    caps = {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("elk_timing", "elk_code", "elk_check", "elk_cap"):
            continue
        if words[0] == "elk_timing" and words[1:] == ["done"]:
            done = True
        elif words[0] == "elk_timing" and len(words) == 3 and words[1] in ("setup", "hold"):
            worst[words[1]] = number(words[2])
        elif words[0] == "elk_code" and len(words) == 5 and words[2] in code:
            code[words[2]][words[1]] = (number(words[3]), number(words[4]))
        elif words[0] == "elk_check" and len(words) == 3 and words[1] in CHECKS and words[2].isdigit():
            checks[words[1]] = int(words[2])
        elif words[0] == "elk_cap" and len(words) == 4 and words[1] in CAP_NETS:
            caps[words[1]] = number(words[2]) + number(words[3])
        else:
            raise FlowError(f"unread timing line: {line.strip()}")

    # every figure and every active code pin
    if not done:
        raise FlowError("the timing run stopped before its end")
    for check in ("setup", "hold"):
        if check not in worst:
            raise FlowError(f"the timing run gives no {check} slack")
    for category in CHECKS:
        if category not in checks:
            raise FlowError(f"the timing run gives no count of {category}")
    for net in CAP_NETS:
        if net not in caps:
            raise FlowError(f"the timing run gives no capacitance of {net}")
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
        "code_hold_slack": min(slack for slack, _ in code["min"].values()),
        "code_delay_max": max(delay for _, delay in code["max"].values()),
        "code_delay_min": min(delay for _, delay in code["min"].values()),
        "checks": checks,
        "caps": caps,
    }


def summary(figures, typical):
    # figures maps (corner, paths) to parse_timing results, typical maps paths to the
    # typical library's results, which time the code delay only
    lines = []
    for (corner, paths), result in figures.items():
        prefix = f"n{paths}_{corner}"
        lines += [
            (f"{prefix}_setup_slack_ns", result["setup"]),
            (f"{prefix}_hold_slack_ns", result["hold"]),
            (f"{prefix}_load_to_code_slack_ns", result["code_slack"]),
            (f"{prefix}_load_to_code_hold_slack_ns", result["code_hold_slack"]),
            (f"{prefix}_code_delay_ns", result["code_delay_max"]),
            (f"{prefix}_code_delay_min_ns", result["code_delay_min"]),
        ]

    # worst over modes and corners
    results = list(figures.values())
    lines += [
        ("setup_slack_ns", min(r["setup"] for r in results)),
        ("hold_slack_ns", min(r["hold"] for r in results)),
        ("load_to_code_slack_ns", min(r["code_slack"] for r in results)),
        ("load_to_code_hold_slack_ns", min(r["code_hold_slack"] for r in results)),
    ]
    everything = results + list(typical.values())
    for category in CHECKS:
        lines.append((f"check_{category}", max(r["checks"][category] for r in everything)))

    # code delay at each library, for the benches' d_cosim delay
    by_library = {corner: [r for (c, _), r in figures.items() if c == corner] for corner in LIBERTY}
    by_library["typ"] = list(typical.values())
    for corner in ("slow", "typ", "fast"):
        if not by_library[corner]:
            raise FlowError(f"no timing run at the {corner} library")
        lines.append((f"code_delay_{corner}_ns", max(r["code_delay_max"] for r in by_library[corner])))
        lines.append((f"code_delay_{corner}_min_ns", min(r["code_delay_min"] for r in by_library[corner])))

    # clock pin and wire capacitance, the largest over the libraries
    for net in CAP_NETS:
        name = net.replace("[", "").replace("]", "")
        lines.append((f"{name}_load_ff", max(r["caps"][net] for r in everything)))
    return lines


def check_constraints(lines):
    # Unconstrained endpoints, loops and clock problems fail the bench outright.
    problems = [f"{name} {value}" for name, value in lines if name.startswith("check_") and value]
    if problems:
        raise FlowError(f"the constraints are incomplete: {', '.join(problems)}")


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    digits = 2 if name.endswith("_ff") else 4
    return f"{name} = {value:.{digits}f}"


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
            figures[corner, paths] = time_mode(work, results, flow_home, corner, paths)

    # the typical library for the code delay alone
    typical = {}
    for paths, fs_mhz in plan.MODES:
        print(f"flow: timing N={paths} at {fs_mhz:g} MS/s, typical library", flush=True)
        typical[paths] = time_mode(work, results, flow_home, "typ", paths)

    lines = summary(figures, typical)
    for name, value in lines:
        print(format_figure(name, value))
    check_constraints(lines)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
