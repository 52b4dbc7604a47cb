"""Flow report readers"""

import re

import pytest

from elk_loom import flow

CAPS = {"frame": (8.16, 11.66), "load[0]": (8.16, 8.23), "load[1]": (8.16, 7.21), "load[2]": (8.16, 3.41),
        "load[3]": (8.16, 9.36)}


def timing_log(paths, setup="0.2500", hold="0.0400", code=None, done=True, checks=None, caps=CAPS):
    lines = [
        "Clock                   Period          Waveform",
        "frame                     1.64        0.41      1.23",
        "worst slack 0.25",
    ]
    counts = dict.fromkeys(flow.CHECKS, 0)
    counts.update(checks or {})
    lines += [f"elk_check {category} {count}" for category, count in counts.items()]
    lines += [f"elk_timing setup {setup}", f"elk_timing hold {hold}"]
    lines += [f"elk_cap {net} {pins} {wire}" for net, (pins, wire) in caps.items()]
    for bit in range(10 * paths):
        slack, delay, early = code(bit) if code else (0.5, 0.3, 0.2)
        lines.append(f"elk_code code[{bit}] max {slack} {delay}")
        lines.append(f"elk_code code[{bit}] min {early} {early}")
    if done:
        lines.append("elk_timing done")
    return "\n".join(lines) + "\n"


def result(setup=0.25, hold=0.04, code_slack=0.5, code_hold=0.2, delay=(0.3, 0.2), checks=None, caps=None):
    return {
        "setup": setup,
        "hold": hold,
        "code_slack": code_slack,
        "code_hold_slack": code_hold,
        "code_delay_max": delay[0],
        "code_delay_min": delay[1],
        "checks": {**dict.fromkeys(flow.CHECKS, 0), **(checks or {})},
        "caps": caps or {net: pins + wire for net, (pins, wire) in CAPS.items()},
    }


def figures_of(lines):
    # read printed figures by exact name, as signoff does
    text = "\n".join(flow.format_figure(name, value) for name, value in lines)
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line)
        assert match, line
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return found


def code_spread(first, last):
    # one pin early and one late, the rest between them
    def pin(bit):
        if bit == 0:
            return first
        if bit == 19:
            return last
        return (0.2, 0.4, 0.25)
    return pin


def test_known_report_gives_its_numbers():
    print("N=2 report with one slow and one fast code pin")
    result = flow.parse_timing(
        timing_log(2, setup="-0.0125", hold="0.0831",
                   code=code_spread((0.1, 0.35, 0.31), (-0.05, 0.5, 0.12))), 2)
    assert result["setup"] == pytest.approx(-0.0125)
    assert result["hold"] == pytest.approx(0.0831)
    assert result["code_slack"] == pytest.approx(-0.05)
    assert result["code_delay_max"] == pytest.approx(0.5)
    assert result["code_delay_min"] == pytest.approx(0.12)


def test_worst_pin_is_found_in_either_order():
    print("worst code pin first, then last")
    early = flow.parse_timing(timing_log(2, code=code_spread((-0.05, 0.5, 0.12), (0.1, 0.35, 0.31))), 2)
    late = flow.parse_timing(timing_log(2, code=code_spread((0.1, 0.35, 0.31), (-0.05, 0.5, 0.12))), 2)
    for result in (early, late):
        assert result["code_slack"] == pytest.approx(-0.05)
        assert result["code_delay_max"] == pytest.approx(0.5)
        assert result["code_delay_min"] == pytest.approx(0.12)


@pytest.mark.parametrize("paths", [2, 3, 4])
def test_every_active_code_pin_is_needed(paths):
    print(f"N={paths}, one pin short, then one idle pin timed")
    text = timing_log(paths)
    last = 10 * paths - 1
    short = "\n".join(line for line in text.splitlines() if f"code[{last}] max" not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_timing(short, paths)
    if paths < 4:
        with pytest.raises(flow.FlowError):
            flow.parse_timing(timing_log(paths + 1), paths)


@pytest.mark.parametrize("change", [
    {"setup": "nan"},
    {"hold": "1e+30"},
    {"setup": "0.2.1"},
    {"hold": ""},
    {"done": False},
])
def test_garbled_report_fails(change):
    print(f"garbled report: {change}")
    with pytest.raises((flow.FlowError, ValueError)):
        flow.parse_timing(timing_log(3, **change), 3)


def test_missing_report_fails():
    print("empty report, and a stray line")
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", 2)
    with pytest.raises(flow.FlowError):
        flow.parse_timing(timing_log(2) + "elk_timing recovery 0.1\n", 2)


def test_violation_count_is_the_last_iteration():
    print("detailed routing log with three iterations")
    log = "\n".join([
        "[INFO DRT-0195] Start 0th optimization iteration.",
        "[INFO DRT-0199]   Number of violations = 12.",
        "[INFO DRT-0199]   Number of violations = 3.",
        "[INFO DRT-0199]   Number of violations = 0.",
        "[INFO DRT-0198] Complete detail routing.",
    ])
    assert flow.parse_violations(log) == 0
    assert flow.parse_violations(log.replace("= 0.", "= 7.")) == 7


def test_missing_violation_count_fails():
    print("routing log without a count")
    with pytest.raises(flow.FlowError):
        flow.parse_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("change", [
    "elk_check loops 1x",
    "elk_check latches 0",
    "elk_cap load[4] 1.0 2.0",
    "elk_cap frame 1.0",
    "elk_cap frame 1.0 nan",
])
def test_garbled_check_or_capacitance_line_fails(change):
    print(f"stray line: {change}")
    with pytest.raises((flow.FlowError, ValueError)):
        flow.parse_timing(timing_log(2) + change + "\n", 2)


@pytest.mark.parametrize("dropped", ["elk_check unconstrained_endpoints", "elk_check loops", "elk_cap load[3]",
                                     "elk_cap frame", "elk_timing hold"])
def test_missing_check_or_capacitance_line_fails(dropped):
    print(f"report without {dropped}")
    text = "\n".join(line for line in timing_log(4).splitlines() if not line.startswith(dropped + " "))
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, 4)


def test_counts_and_capacitance_are_read():
    print("two unconstrained endpoints, frame at 8.16 + 11.66 fF")
    parsed = flow.parse_timing(timing_log(3, checks={"unconstrained_endpoints": 2}), 3)
    assert parsed["checks"]["unconstrained_endpoints"] == 2
    assert parsed["checks"]["loops"] == 0
    assert parsed["caps"]["frame"] == pytest.approx(19.82)
    assert parsed["caps"]["load[2]"] == pytest.approx(11.57)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_least_slack_over_modes_and_corners(order):
    print(f"N=2 slow holds the least setup, N=4 fast the least hold, {order}")
    keys = [("slow", 2), ("slow", 3), ("slow", 4), ("fast", 2), ("fast", 3), ("fast", 4)]
    values = {
        ("slow", 2): result(setup=-0.031, hold=0.07, code_slack=0.12, delay=(0.74, 0.41)),
        ("slow", 3): result(setup=0.20, hold=0.06, code_slack=0.55, delay=(0.73, 0.40)),
        ("slow", 4): result(setup=0.07, hold=0.05, code_slack=0.72, delay=(0.75, 0.42)),
        ("fast", 2): result(setup=0.11, hold=0.04, code_slack=0.61, code_hold=0.33, delay=(0.33, 0.18)),
        ("fast", 3): result(setup=0.52, hold=0.039, code_slack=0.90, delay=(0.34, 0.17)),
        ("fast", 4): result(setup=0.39, hold=0.012, code_slack=1.00, code_hold=0.31, delay=(0.32, 0.19)),
    }
    if order == "worst last":
        keys.reverse()
    typical = {2: result(delay=(0.48, 0.27)), 3: result(delay=(0.50, 0.26)), 4: result(delay=(0.47, 0.28))}
    found = figures_of(flow.summary({key: values[key] for key in keys}, typical))
    assert found["setup_slack_ns"] == pytest.approx(-0.031)
    assert found["hold_slack_ns"] == pytest.approx(0.012)
    assert found["load_to_code_slack_ns"] == pytest.approx(0.12)
    assert found["load_to_code_hold_slack_ns"] == pytest.approx(0.2)
    assert found["code_delay_slow_ns"] == pytest.approx(0.75)
    assert found["code_delay_slow_min_ns"] == pytest.approx(0.40)
    assert found["code_delay_typ_ns"] == pytest.approx(0.50)
    assert found["code_delay_typ_min_ns"] == pytest.approx(0.26)
    assert found["code_delay_fast_ns"] == pytest.approx(0.34)
    assert found["code_delay_fast_min_ns"] == pytest.approx(0.17)
    assert found["n4_fast_hold_slack_ns"] == pytest.approx(0.012)


def test_per_mode_line_is_not_the_worst_line():
    print("per-mode lines end like the worst lines but carry other values")
    keys = [("slow", 2), ("fast", 2)]
    values = {("slow", 2): result(setup=0.3), ("fast", 2): result(setup=-0.2)}
    found = figures_of(flow.summary({key: values[key] for key in keys}, {2: result()}))
    assert found["n2_slow_setup_slack_ns"] == pytest.approx(0.3)
    assert found["setup_slack_ns"] == pytest.approx(-0.2)
    worst = [name for name in found if name.endswith("setup_slack_ns")]
    assert sorted(worst) == ["n2_fast_setup_slack_ns", "n2_slow_setup_slack_ns", "setup_slack_ns"]


def test_largest_capacitance_over_libraries():
    print("frame heavier on the typical library, load[1] on the slow one")
    slow = {net: pins + wire for net, (pins, wire) in CAPS.items()}
    typical = dict(slow, frame=21.5)
    slow["load[1]"] = 16.0
    values = {("slow", 2): result(caps=slow), ("fast", 2): result()}
    found = figures_of(flow.summary(values, {2: result(caps=typical)}))
    assert found["frame_load_ff"] == pytest.approx(21.5)
    assert found["load1_load_ff"] == pytest.approx(16.0)
    assert found["load3_load_ff"] == pytest.approx(17.52)


@pytest.mark.parametrize("category", flow.CHECKS)
def test_nonzero_check_count_fails(category):
    print(f"one mode with {category}")
    clean = {("slow", 2): result(), ("fast", 2): result()}
    lines = flow.summary({**clean, ("fast", 3): result(checks={category: 3})}, {2: result()})
    assert dict(lines)[f"check_{category}"] == 3
    with pytest.raises(flow.FlowError):
        flow.check_constraints(lines)
    flow.check_constraints(flow.summary(clean, {2: result()}))


def test_missing_library_fails():
    print("no run at the fast library")
    with pytest.raises(flow.FlowError):
        flow.summary({("slow", 2): result()}, {2: result()})
