"""Synthetic whole-circuit records for the measurement tests"""

import numpy as np

VSUP = 1.2
RING_DELAY = 110e-12
FRAME_DELAY = 90e-12
EDGE = 20e-12
LOGIC_DELAY = 300e-12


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


def record(paths, fs_mhz, sequence, frames=16, release_slots=3, full_scale_ma=4.0,
           load_ohm=50.0, tau=5e-12, wrong_sample=None, late_code=None, polarity=1.0,
           slot_error=None, overlap=0.0, points=40, skew=None, lag=0.0):
    """Ring, logic and output as the design intends, with optional faults.

    wrong_sample: (path, frame) whose slot plays the next frame's sample.
    late_code: (path, frame, ps) whose code changes that far into its own slot, every frame with None.
    slot_error: (path, lsb) added to that path's level in every slot.
    overlap: seconds that each pass window stays open into the next slot.
    skew: (path, seconds) by which that path's output follows its pass window.
    lag: seconds by which every path's output follows its pass window.
    Each slot's level is a pulse of one period through the output pole, and the
    time points include every step, as a simulator's breakpoints would."""
    period = 1e-6 / fs_mhz
    slots_total = frames * paths
    steps = np.arange(slots_total) * period + RING_DELAY + lag
    if skew:
        steps[np.arange(slots_total) % paths == skew[0]] += skew[1]
    time = np.union1d(np.arange(0, (slots_total + 1) * period, period / points),
                      np.concatenate([steps, steps + period]))
    release = release_slots * period + 0.3 * period
    parallel = 1 / (1 / 50 + 1 / load_ohm)
    lsb = polarity * 2 * full_scale_ma * 1e-3 / 63 * parallel
    rec = {"time": time, "vsup": np.full_like(time, VSUP), "ref": np.full_like(time, 2e-3 * load_ohm)}
    rec["rst"] = VSUP * np.clip((time - release) / EDGE + 0.5, 0, 1)

    # frame edges after reset, then the pattern index of every slot
    edge_times = [((f + 1) * paths - 0.5) * period + FRAME_DELAY for f in range(frames)]
    first = next(i for i, t in enumerate(edge_times) if t > release)
    frame = np.zeros_like(time)
    for t in edge_times:
        frame = np.maximum(frame, pulse(time, t, t + period))
    rec["frame"] = VSUP * frame

    gates = np.zeros((4, len(time)))
    codes = np.zeros((4, len(time)))
    out = np.zeros_like(time)
    for s in range(slots_total):
        path, f = s % paths, s // paths
        start = s * period + RING_DELAY
        gates[path] = np.maximum(gates[path], pulse(time, start, start + period + overlap))
        edge = f - 2 - first
        code = sequence[(edge * paths + path) % len(sequence)] if edge >= 0 else 0
        if wrong_sample == (path, f):
            code = sequence[((edge + 1) * paths + path) % len(sequence)]
        target = lsb * code - lsb * 31.5
        if slot_error and slot_error[0] == path:
            target += slot_error[1] * lsb
        out += target * (settled(time - steps[s], tau) - settled(time - steps[s] - period, tau))

        # code register of this path loads at the end of its previous slot
        change = start - (paths - 1) * period + LOGIC_DELAY
        if late_code and late_code[0] == path and late_code[1] in (f, None):
            change = start + late_code[2] * 1e-12
        codes[path] = np.where(time >= change, code, codes[path])
    rec["out"] = out
    for path in range(4):
        rec[f"gp{path}"] = VSUP * gates[path]
        bits = np.array([decode(int(c)) for c in codes[path]]).T
        for bit in range(10):
            rec[f"c{path}{bit}"] = VSUP * bits[bit].astype(float)
    return rec


def write(rec, path):
    names = list(rec)
    names.remove("time")
    names.insert(0, "time")
    np.savetxt(path, np.column_stack([rec[n] for n in names]), header=" ".join(names), comments="")
