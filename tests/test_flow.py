"""Flow report readers"""

import pytest

from elk_loom import flow


def timing_log(paths, setup="0.2500", hold="0.0400", code=None, done=True):
    lines = [
        "Clock                   Period          Waveform",
        "frame                     1.64        1.23      2.05",
        "worst slack 0.25",
        f"elk_timing setup {setup}",
        f"elk_timing hold {hold}",
    ]
    for bit in range(10 * paths):
        slack, delay, early = code(bit) if code else (0.5, 0.3, 0.2)
        lines.append(f"elk_code code[{bit}] max {slack} {delay}")
        lines.append(f"elk_code code[{bit}] min {early} {early}")
    if done:
        lines.append("elk_timing done")
    return "\n".join(lines) + "\n"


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
