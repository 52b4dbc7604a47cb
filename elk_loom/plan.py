"""Frequency plan"""

from dataclasses import dataclass

CHANNEL_WIDTH_MHZ = 6.0
IMAGE_GAP_MHZ = 150.0
CENTRES_MHZ = tuple(float(f) for f in range(474, 851, 8))

# path number and sample rate of each mode, smallest N first
MODES = ((2, 1220.0), (3, 1580.0), (4, 1880.0))


@dataclass(frozen=True)
class Tone:
    freq_mhz: float
    kind: str          # offset, gain/timing or image
    k: int


def clean_range(paths, fs_mhz):
    """R_N: centres whose interleaving tones and image stay clear."""
    half = CHANNEL_WIDTH_MHZ / 2
    low = (paths - 1) / (2 * paths) * fs_mhz + half
    high = (fs_mhz - IMAGE_GAP_MHZ - CHANNEL_WIDTH_MHZ) / 2
    return low, high


def mode_for(centre_mhz):
    for paths, fs_mhz in MODES:
        low, high = clean_range(paths, fs_mhz)
        if low < centre_mhz < high:
            return paths, fs_mhz
    raise ValueError(f"no mode holds a channel at {centre_mhz} MHz")


def fold(freq_mhz, fs_mhz):
    """Alias a frequency into the first Nyquist band."""
    f = freq_mhz % fs_mhz
    return min(f, fs_mhz - f)


def interleaving_tones(centre_mhz, paths, fs_mhz):
    tones = {}
    step = fs_mhz / paths
    for k in range(1, paths):
        f = round(fold(k * step, fs_mhz), 6)
        tones.setdefault(("offset", f), Tone(f, "offset", k))
    for k in range(1, paths):
        for sign in (1, -1):
            f = round(fold(sign * centre_mhz + k * step, fs_mhz), 6)
            tones.setdefault(("gain/timing", f), Tone(f, "gain/timing", k))
    return sorted(tones.values(), key=lambda t: (t.kind != "offset", t.freq_mhz))


def image(centre_mhz, fs_mhz):
    return Tone(fs_mhz - centre_mhz, "image", 1)


def clearance_mhz(centre_mhz, tones):
    """Distance from the nearer channel edge to the nearest tone."""
    half = CHANNEL_WIDTH_MHZ / 2
    return min(abs(t.freq_mhz - centre_mhz) for t in tones) - half


def table():
    rows = []
    for centre in CENTRES_MHZ:
        paths, fs_mhz = mode_for(centre)
        tones = interleaving_tones(centre, paths, fs_mhz)
        rows.append((centre, paths, fs_mhz, tones, image(centre, fs_mhz),
                     clearance_mhz(centre, tones)))
    return rows


def main():
    print(f"{'centre':>7} {'N':>2} {'fs':>6}  {'clear':>6}  {'image':>6}  tones (MHz)")
    for centre, paths, fs_mhz, tones, img, clear in table():
        listed = ", ".join(f"{t.freq_mhz:g} {t.kind}" for t in tones)
        print(f"{centre:7.0f} {paths:2d} {fs_mhz:6.0f}  {clear:6.1f}  {img.freq_mhz:6.0f}  {listed}")


if __name__ == "__main__":
    main()
