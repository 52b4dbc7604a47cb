"""Error record and spur table"""

from dataclasses import dataclass

import numpy as np

from . import plan


@dataclass
class Spur:
    bin: int
    freq_mhz: float
    level_dbc: float
    label: str
    from_error: bool


def zoh_record(codes, points_per_slot):
    return np.repeat(np.asarray(codes, dtype=float), points_per_slot)


def _bin_labels(slots, centre_bin, paths, max_order=None):
    """Label every bin of the first Nyquist band."""
    half = slots // 2
    labels = {centre_bin: "carrier"}
    if slots % paths == 0:
        step = slots // paths
        for k in range(1, paths):
            for b in (k * step % slots, -k * step % slots):
                if b <= half:
                    labels.setdefault(b, "offset")
        for k in range(1, paths):
            for sign in (1, -1):
                b = (sign * centre_bin + k * step) % slots
                b = min(b, slots - b)
                labels.setdefault(b, "gain/timing")
    order_limit = max_order or slots
    for order in range(2, order_limit + 1):
        b = order * centre_bin % slots
        b = min(b, slots - b)
        labels.setdefault(b, f"harmonic {order}")
    return labels


def _fit_delay(y_spectrum, z_spectrum, freqs, centre_bin, band):
    """Gain and delay of the ideal record that best match the output in band."""
    def gain_for(tau):
        rotated = z_spectrum[band] * np.exp(-2j * np.pi * freqs[band] * tau)
        num = np.real(np.sum(y_spectrum[band] * np.conj(rotated)))
        den = np.sum(np.abs(rotated) ** 2)
        return num / den, rotated

    def residual(tau):
        gain, rotated = gain_for(tau)
        return np.sum(np.abs(y_spectrum[band] - gain * rotated) ** 2)

    # coarse from the carrier phase, then golden section about it
    period = 1.0 / freqs[centre_bin]
    phase = np.angle(y_spectrum[centre_bin] / z_spectrum[centre_bin])
    tau0 = -phase / (2 * np.pi * freqs[centre_bin])
    candidates = [tau0 + n * period for n in range(-2, 3)]
    tau0 = min(candidates, key=residual)
    low, high = tau0 - 0.25 * period, tau0 + 0.25 * period
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(80):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if residual(a) < residual(b):
            high = b
        else:
            low = a
    tau = 0.5 * (low + high)
    gain, _ = gain_for(tau)
    return gain, tau


def analyse(output, codes, fs_mhz, paths, centre_bin, points_per_slot, max_order=None):
    """Spurs of a coherent record: interleaving tones from the error record,
    harmonics from the output itself."""
    y = np.asarray(output, dtype=float)
    codes = np.asarray(codes)
    slots = len(codes)
    if y.ndim != 1 or len(y) != slots * points_per_slot:
        raise ValueError(f"record has {y.size} points, expected {slots * points_per_slot}")
    if not np.all(np.isfinite(y)):
        raise ValueError("record holds a non-finite value")
    if np.gcd(centre_bin, slots) != 1 or not 0 < centre_bin < slots // 2:
        raise ValueError(f"bin {centre_bin} of {slots} slots is not a coherent tone")

    length = slots * points_per_slot
    z = zoh_record(codes, points_per_slot)
    spectrum_y = np.fft.rfft(y) / length
    spectrum_z = np.fft.rfft(z) / length
    freqs = np.fft.rfftfreq(length, d=1.0 / (fs_mhz * points_per_slot))
    half = slots // 2
    band = np.arange(1, half + 1)

    gain, tau = _fit_delay(spectrum_y, spectrum_z, freqs, centre_bin, band)
    error = spectrum_y - gain * spectrum_z * np.exp(-2j * np.pi * freqs * tau)
    carrier = abs(spectrum_y[centre_bin])
    if carrier == 0:
        raise ValueError("record has no carrier")
    ideal_carrier = abs(spectrum_z[centre_bin])

    def dbc(value, reference):
        return 20 * np.log10(max(abs(value), 1e-30) / reference)

    labels = _bin_labels(slots, centre_bin, paths, max_order)
    spurs = []
    for b in band:
        label = labels.get(b, "harmonic")
        if label == "carrier":
            continue
        interleaving = label in ("offset", "gain/timing")
        source = error[b] if interleaving else spectrum_y[b]
        spurs.append(Spur(int(b), float(freqs[b]), dbc(source, carrier), label, interleaving))

    interleaving = [s for s in spurs if s.from_error]
    harmonics = [s for s in spurs if not s.from_error]
    ideal_harmonics = [dbc(spectrum_z[s.bin], ideal_carrier) for s in harmonics]
    image_bin = slots - centre_bin
    image = Spur(image_bin, float(freqs[image_bin]), dbc(spectrum_y[image_bin], carrier),
                 "image", False)
    centre_mhz = freqs[centre_bin]
    tones = plan.interleaving_tones(centre_mhz, paths, fs_mhz)
    return {
        "slots": slots,
        "centre_bin": centre_bin,
        "gain": gain,
        "delay_ps": tau * 1e6,
        "spurs": spurs,
        "image": image,
        "interleave_dbc": max((s.level_dbc for s in interleaving), default=float("nan")),
        "interleave_clearance_mhz": plan.clearance_mhz(centre_mhz, tones),
        "harmonic_dbc": max(s.level_dbc for s in harmonics),
        "ideal_harmonic_dbc": max(ideal_harmonics),
        "freqs": freqs,
        "spectrum": spectrum_y,
        "error": error,
    }


def harmonic_bins(slots, centre_bin, max_order):
    """Bins of the carrier's harmonics 2 to max_order, folded into the first Nyquist band."""
    bins = set()
    for order in range(2, max_order + 1):
        b = order * centre_bin % slots
        bins.add(min(b, slots - b))
    return bins


def planned_bins(result, paths, fs_mhz, max_order):
    """The carrier, its interleaving tones for N paths at fs, and its harmonics to max_order."""
    width = fs_mhz / result["slots"]
    tones = plan.interleaving_tones(result["centre_bin"] * width, paths, fs_mhz)
    return ({result["centre_bin"]} | {int(round(t.freq_mhz / width)) for t in tones}
            | harmonic_bins(result["slots"], result["centre_bin"], max_order))


def error_dbc(result):
    """Error spectrum against the carrier, bin by bin."""
    carrier = abs(result["spectrum"][result["centre_bin"]])
    return 20 * np.log10(np.maximum(np.abs(result["error"]), 1e-30) / carrier)


def unplanned_tones(result, paths, fs_mhz, floor_dbc, max_order):
    """Error tones above the floor on bins where the plan puts no tone."""
    planned = planned_bins(result, paths, fs_mhz, max_order)
    levels = error_dbc(result)
    return [Spur(int(b), float(result["freqs"][b]), float(levels[b]), "unplanned", True)
            for b in range(1, result["slots"] // 2 + 1) if b not in planned and levels[b] > floor_dbc]


def measured_clearance(result, max_order):
    """Distance from the channel edge to the largest error tone that is not a harmonic, and that tone.

    The distance is negative when the tone lies inside the channel."""
    centre = result["centre_bin"]
    excluded = harmonic_bins(result["slots"], centre, max_order) | {centre}
    candidates = [b for b in range(1, result["slots"] // 2 + 1) if b not in excluded]
    levels = error_dbc(result)
    largest = max(candidates, key=lambda b: levels[b])
    freqs = result["freqs"]
    distance = abs(freqs[largest] - freqs[centre]) - plan.CHANNEL_WIDTH_MHZ / 2
    return float(distance), Spur(largest, float(freqs[largest]), float(levels[largest]), "largest", True)


def print_spurs(result, out=print, floor_dbc=None):
    """Every spur, or with a floor those above it and every interleaving tone."""
    out(f"{'bin':>4} {'MHz':>8} {'dBc':>8}  label")
    listed = [s for s in result["spurs"] + [result["image"]]
              if floor_dbc is None or s.from_error or s.level_dbc > floor_dbc]
    for s in sorted(listed, key=lambda s: s.bin):
        source = " (error record)" if s.from_error else ""
        out(f"{s.bin:4d} {s.freq_mhz:8.1f} {s.level_dbc:8.2f}  {s.label}{source}")
