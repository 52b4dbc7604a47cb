"""Synthetic whole-circuit records for the measurement tests"""

import numpy as np

from elk_loom import slots

VSUP = 1.2
RING_DELAY = 110e-12
FRAME_DELAY = 90e-12
EDGE = 20e-12
LOGIC_DELAY = 300e-12
SWITCH_DELAY = 100e-12


def decode(code):
    bits = [(code >> b) & 1 for b in range(3)]
    bits += [int((code >> 3) > j) for j in range(7)]
    return bits


def pulse(time, start, end, edge=EDGE):
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - time) / edge + 0.5, 0, 1)
    return np.minimum(rise, fall)


def settled(time, tau):
    """Unit step at time 0 through the output pole."""
    return np.where(time > 0, -np.expm1(-np.maximum(time, 0) / tau), 0.0)


def timing_tone_dbc(freq_hz, centre_hz, shift, tau, paths, fs_hz, points=16):
    """Tone of one path late by shift in an N-path hold, against the carrier.

    The late path's part of the output is delayed by shift, which leaves
    (exp(-j 2 pi f shift) - 1) times a 1/N share of the signal at the tone, of
    magnitude 2 |sin(pi f shift)| / N. Tone and carrier then pass through the
    hold (sinc(f/fs)), the output pole (1/|1 + j 2 pi f tau|) and the mean over
    a sixteenth of a slot (sinc(f/(points fs)))."""
    def through(f):
        return (abs(np.sinc(f / fs_hz)) / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
                * abs(np.sinc(f / (points * fs_hz))))
    share = 2 * abs(np.sin(np.pi * freq_hz * shift)) / paths
    return 20 * np.log10(share * through(freq_hz) / through(centre_hz))


def held_bits(time, times, codes, edge=EDGE):
    """Cell bits that move from code 0 to each code in turn at its time, each move a ramp of edge."""
    if not len(times):
        return np.zeros((len(time), 10))
    order = np.argsort(times)
    times = np.asarray(times, dtype=float)[order]
    levels = np.array([decode(0)] + [decode(int(codes[i])) for i in order], dtype=float)
    done = np.searchsorted(times + edge / 2, time, side="right")
    following = np.minimum(done, len(times) - 1)
    fraction = np.clip((time - times[following]) / edge + 0.5, 0, 1) * (done < len(times))
    return levels[done] + (levels[np.minimum(done + 1, len(times))] - levels[done]) * fraction[:, None]


def record(paths, fs_mhz, sequence, frames=16, release_slots=3, full_scale_ma=4.0,
           load_ohm=50.0, tau=5e-12, wrong_sample=None, late_switch=None, polarity=1.0,
           slot_error=None, overlap=0.0, points=40, skew=None, lag=0.0, logic_delay=LOGIC_DELAY,
           dead_path=None, switches=True):
    """Ring, logic, switch latches and output as the design intends, with optional faults.

    wrong_sample: (path, frame) whose slot plays the next frame's sample.
    late_switch: (path, frame, ps) whose switches move that far into its own window, every frame with None.
    slot_error: (path, lsb) added to that path's level in every slot, or a dict of them.
    overlap: seconds that each pass window stays open into the next slot.
    skew: (path, seconds) by which that path's output follows its pass window.
    lag: seconds by which every path's output follows its pass window.
    logic_delay: seconds from load[k] at the opening of window k to path k's next code.
    dead_path: path whose pass line stays low.
    Each slot's level is a pulse of one period through the output pole, and the
    time points include every step, as a simulator's breakpoints would. A path's
    switches follow its code while the path dumps and hold while it passes."""
    period = 1e-6 / fs_mhz
    slots_total = frames * paths
    steps = np.arange(slots_total) * period + RING_DELAY + lag
    if skew:
        steps[np.arange(slots_total) % paths == skew[0]] += skew[1]
    starts = np.arange(slots_total) * period + RING_DELAY
    release = release_slots * period + 0.3 * period
    parallel = 1 / (1 / 50 + 1 / load_ohm)
    lsb = polarity * 2 * full_scale_ma * 1e-3 / 63 * parallel
    errors = slot_error if isinstance(slot_error, dict) else dict([slot_error] if slot_error else [])

    # frame edges after reset, then the code and switch time of every slot
    edge_times = [((f + 1) * paths - slots.PLAY_LAG_SLOTS) * period + FRAME_DELAY for f in range(frames)]
    first = next(i for i, t in enumerate(edge_times) if t > release)
    played, changes, moves = [], [], []
    for s in range(slots_total):
        path, f = s % paths, s // paths
        edge = f - 2 - first
        code = sequence[(edge * paths + path) % len(sequence)] if edge >= 0 else 0
        if wrong_sample == (path, f):
            code = sequence[((edge + 1) * paths + path) % len(sequence)]
        change = starts[s] - paths * period + logic_delay

        # the latch holds a code that arrives in a window until that window closes
        windows = [] if path == dead_path else starts[path::paths]
        move = change
        for opening in windows:
            if opening < change < opening + period + overlap:
                move = opening + period + overlap
        move += SWITCH_DELAY
        if late_switch and late_switch[0] == path and late_switch[1] in (f, None):
            move = starts[s] + late_switch[2] * 1e-12
        played.append(code)
        changes.append(change)
        moves.append(move)

    time = np.union1d(np.arange(0, (slots_total + 1) * period, period / points),
                      np.concatenate([steps, steps + period, moves]))
    time = time[time >= 0]
    rec = {"time": time, "vsup": np.full_like(time, VSUP), "ref": np.full_like(time, 2e-3 * load_ohm)}
    rec["rst"] = VSUP * np.clip((time - release) / EDGE + 0.5, 0, 1)
    frame = np.zeros_like(time)
    for t in edge_times:
        frame = np.maximum(frame, pulse(time, t, t + period))
    rec["frame"] = VSUP * frame

    # pass lines, output and code lines
    gates = np.zeros((4, len(time)))
    codes = np.zeros((4, len(time)))
    out = np.zeros_like(time)
    for s in range(slots_total):
        path = s % paths
        codes[path] = np.where(time >= changes[s], played[s], codes[path])
        if path == dead_path:
            continue
        gates[path] = np.maximum(gates[path], pulse(time, starts[s], starts[s] + period + overlap))
        target = lsb * played[s] - lsb * 31.5
        target += errors.get(path, 0.0) * lsb
        out += target * (settled(time - steps[s], tau) - settled(time - steps[s] - period, tau))
    rec["out"] = out
    for path in range(4):
        rec[f"gp{path}"] = VSUP * gates[path]
        bits = np.array([decode(int(c)) for c in codes[path]]).T
        for bit in range(10):
            rec[f"c{path}{bit}"] = VSUP * bits[bit].astype(float)

    # switch gates, xn high for a 1
    if switches:
        for path in range(4):
            mine = slice(path, slots_total, paths) if path < paths else slice(0, 0)
            held = held_bits(time, moves[mine], played[mine])
            for bit in range(10):
                rec[f"xn{path}{bit}"] = VSUP * held[:, bit]
                rec[f"xp{path}{bit}"] = VSUP * (1 - held[:, bit])
    return rec


def static_levels(sequence, full_scale_ma=4.0, load_ohm=50.0, polarity=1.0, paths=4):
    """Held level of every path at every code of a pattern, as (path, code, level)."""
    parallel = 1 / (1 / 50 + 1 / load_ohm)
    lsb = polarity * 2 * full_scale_ma * 1e-3 / 63 * parallel
    return [(path, code, lsb * code - lsb * 31.5) for path in range(paths) for code in sorted(set(sequence))]


def write_static(rows, path, names=("path", "vsup", "code", "level")):
    """A static file with its columns in any order, and one the reader ignores."""
    lines = [" ".join(names)]
    for row_path, code, level in rows:
        value = {"path": row_path, "code": code, "level": level, "vsup": VSUP}
        lines.append(" ".join(f"{value[n]:g}" if n != "level" else f"{value[n]:.9e}" for n in names))
    path.write_text("\n".join(lines) + "\n")


def write(rec, path):
    names = list(rec)
    names.remove("time")
    names.insert(0, "time")
    np.savetxt(path, np.column_stack([rec[n] for n in names]), header=" ".join(names), comments="")
