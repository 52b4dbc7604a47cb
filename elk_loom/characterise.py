"""Model parameters from block simulations"""

from pathlib import Path

import numpy as np

from . import linearity, model, ngspice, plan, slots

ROOT = Path(__file__).resolve().parent.parent
CODES = 1 << model.BITS
EDGE_CODE = 42
LEAD_SLOTS = 3
FRAMES = 2
AC_HZ = 1e9
FIT_LIMIT_LSB = 0.5
FRAME_AGREEMENT_S = 1e-12

INSTANCE = """Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ frame load0 load1 load2 load3 outp outn vdd 0 elk_dac
.include {root}/circuits/elk_slice.spice
.include {root}/circuits/elk_dac.spice
"""

LINE = """Iref vdd iref 127u
Rlinep outp vdd 50
Rlinen outn vdd 50
Cpadp outp 0 200f
Cpadn outn 0 200f
"""


def top(title, header, netlist):
    # The DAC comes first, so the kit draws its mismatch as in every other deck.
    return f"* {title}\n.include {header}\n.include {netlist}\n" + INSTANCE.format(root=ROOT)


def static_codes(codes):
    lines = []
    for path, code in enumerate(codes):
        for cell, bit in enumerate(model.cell_bits(code)):
            lines.append(f"Vcode{path}{cell} c{path}{cell} 0 {{vdd*{bit}}}")
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist):
    """The linearity deck's sweep of each held path."""
    body = (ROOT / "benches/linearity.sp").read_text()
    body = body.split("elk_dac\n", 1)[1].replace(".include circuits/", f".include {ROOT}/circuits/")
    return top("elk_loom characterisation, held paths over 64 codes, DC", header, netlist) + body


def edge_deck(header, netlist, modes):
    """Mux lines of every path in a short transient of each mode."""
    gates = " ".join(f"v(xdac.xslice{k}.gp) v(xdac.xslice{k}.gd)" for k in range(model.PATHS))
    runs = []
    for paths, fs_mhz in modes:
        stop = (LEAD_SLOTS + paths * FRAMES + 0.5) / (fs_mhz * 1e6)
        nsel1, nsel0 = {2: (0, 0), 3: (0, 1), 4: (1, 0)}[paths]
        runs.append(f"""alterparam fs={fs_mhz}e6
alterparam nsel1v={nsel1}
alterparam nsel0v={nsel0}
reset
tran 10p {stop * 1e9:.4f}n
wrdata edges{paths}.dat v(clk) v(vdd) {gates}""")
    return top("elk_loom characterisation, mux line crossings", header, netlist) + LINE + f"""
Vdd vdd 0 {{vdd}}
Vnsel1 nsel1 0 {{vdd*nsel1v}}
Vnsel0 nsel0 0 {{vdd*nsel0v}}
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0
Vclock clocksource 0 pulse(0 {{vdd}} {{0.5/fs}} 30p 30p {{0.5/fs-30p}} {{1/fs}})
Rclock clocksource clk 50
{static_codes([EDGE_CODE] * model.PATHS)}
.options method=gear reltol=3e-4 xtrtol=7 rshunt=1e10
.param fs=1880e6 nsel1v=1 nsel0v=0
.ic v(xdac.xring.q0)={{vdd}} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={{vdd}}
+ v(xdac.xring.q2)=0 v(xdac.xring.qb2)={{vdd}} v(xdac.xring.q3)=0 v(xdac.xring.qb3)={{vdd}}
.save v(clk) v(vdd) {gates}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def ac_deck(header, netlist):
    """Impedance of each output side and output noise, path 0 held at full scale."""
    return top("elk_loom characterisation, output impedance and noise", header, netlist) + LINE + f"""
Vdd vdd 0 {{vdd}}
Vclk clk 0 {{vdd}}
Vnsel1 nsel1 0 {{vdd}}
Vnsel0 nsel0 0 0
Vhold hold 0 {{vdd}}
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0
{static_codes([CODES - 1, 0, 0, 0])}
Iprobep 0 outp dc 0 ac 1
Iproben 0 outn dc 0 ac 0
.option rshunt=1e10

.control
set wr_singlescale
noise v(outp,outn) iprobep dec 20 100meg 2g
setplot noise1
wrdata noise.dat onoise_spectrum
ac dec 20 10meg 20g
wrdata impedancep.dat v(outp)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac dec 20 10meg 20g
wrdata impedancen.dat v(outn)
.endc
.end
"""


def read_columns(path, columns):
    path = Path(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape} is not {columns} finite columns")
    return data


def read_impedance(path):
    """Complex impedance of one side against frequency."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def side_figures(freq, impedance):
    """DC resistance and time constant of one side, as a single pole."""
    resistance = float(np.real(impedance[0]))
    admittance = 1 / complex(np.interp(AC_HZ, freq, impedance.real), np.interp(AC_HZ, freq, impedance.imag))
    capacitance = admittance.imag / (2 * np.pi * AC_HZ)
    if not 1 < resistance < 100 or not 0 < capacitance < 10e-12:
        raise ValueError(f"side impedance {resistance:.2f} ohm and {capacitance * 1e15:.0f} fF are not an output")
    return resistance, resistance * capacitance


def fit_cells(levels, r_set, r_clear):
    """Current of every cell and the offset of one path, from its 64 DC levels.

    level(c) = polarity * (R(I_set) * I_set - R(I_clear) * I_clear) + offset,
    with I_set the sum of the cells switched by code c and R of each side
    moving with the share of full scale that it carries."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise ValueError(f"{levels.shape[0]} levels, expected {CODES}")
    polarity = float(np.sign(levels[-1] - levels[0]))
    if polarity == 0:
        raise ValueError("no output step between the end codes")
    bits = model.BIT_TABLE
    trial = model.Model(cells_a=np.zeros((1, model.CELLS)), offset_v=np.zeros(1),
                        polarity=polarity, r_empty=r_clear, r_full=r_set)
    set_r = np.full(CODES, r_set)
    clear_r = np.full(CODES, r_clear)
    for _ in range(4):
        columns = polarity * (bits * set_r[:, None] - (1 - bits) * clear_r[:, None])
        matrix = np.column_stack([columns, np.ones(CODES)])
        solution, *_ = np.linalg.lstsq(matrix, levels, rcond=None)
        trial.cells_a = solution[None, :model.CELLS]
        set_current = bits @ solution[:model.CELLS]
        clear_current = np.sum(solution[:model.CELLS]) - set_current
        set_r = trial.side_resistance(set_current[None, :])[0]
        clear_r = trial.side_resistance(clear_current[None, :])[0]
    trial.offset_v = np.array([solution[model.CELLS]])
    residual = levels - trial.levels()[0]
    lsb = abs(levels[-1] - levels[0]) / (CODES - 1)
    worst = float(np.max(np.abs(residual)) / lsb)
    if worst > FIT_LIMIT_LSB or np.any(solution[:model.CELLS] <= 0):
        raise ValueError(f"cell fit leaves {worst:.2f} LSB, or a cell carries no current")
    return solution[:model.CELLS], float(solution[model.CELLS]), polarity, worst


def read_edges(path, paths, fs_mhz):
    """Crossings of both lines of every path, after the clock edge of its own slot (s).

    Each line must cross exactly once a frame in each direction in the last
    FRAMES frames, at the same time in each, and the paths beyond N never.
    Path 0's pass-on edge fixes which clock edge starts slot 0; every other
    edge is placed against its own slot's edge, so a path that fires in
    another path's slot keeps that error."""
    lines = [f"v(xdac.xslice{k}.{line})" for k in range(paths) for line in ("gp", "gd")]
    columns = slots.read_record(path, ("time", "v(clk)", "v(vdd)", *lines))
    time = columns["time"]
    half = 0.5 * float(np.median(columns["v(vdd)"]))
    period = 1e-6 / fs_mhz
    frame = paths * period
    stop = time[-1] - 0.5 * period
    start = stop - FRAMES * frame
    clock = slots.crossings(time, columns["v(clk)"], half, True)
    if len(clock) < FRAMES * paths:
        raise ValueError(f"{path}: {len(clock)} clock edges")
    reference = clock[-1]

    # Each crossing against the last clock edge, once a frame
    found = np.zeros((paths, 4))
    for k in range(model.PATHS):
        gp, gd = columns[f"v(xdac.xslice{k}.gp)"], columns[f"v(xdac.xslice{k}.gd)"]
        if k >= paths:
            if np.any(gp[time > start] > half):
                raise ValueError(f"{path}: path {k} passes with {paths} paths")
            continue
        lines = ((gp, True), (gd, False), (gd, True), (gp, False))
        for e, (signal, rising) in enumerate(lines):
            times = slots.crossings(time, signal, half, rising)
            times = times[(times > start) & (times <= stop)]
            if len(times) != FRAMES:
                raise ValueError(f"{path}: path {k} has {len(times)} {model.EDGE_NAMES[e]} crossings, "
                                 f"expected {FRAMES}")
            phases = (times - reference) % frame
            if np.ptp(phases) > FRAME_AGREEMENT_S:
                raise ValueError(f"{path}: path {k} {model.EDGE_NAMES[e]} moves {np.ptp(phases) * 1e12:.2f} ps "
                                 "between frames")
            found[k, e] = np.mean(phases)

    # Slot 0 starts at the clock edge before path 0's pass-on edge
    origin = found[0, 0] - found[0, 0] % period
    slot_start = origin + period * (np.arange(paths)[:, None] + np.array([0, 0, 1, 1])[None, :])
    edges = np.zeros((model.PATHS, 4))
    edges[:paths] = (found - slot_start + 0.5 * frame - 0.5 * period) % frame - 0.5 * frame + 0.5 * period
    return edges


def read_noise(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1] ** 2


def build(folder, modes):
    """The model from the three block runs' output in folder."""
    folder = Path(folder)
    freq, impedance_p = read_impedance(folder / "impedancep.dat")
    _, impedance_n = read_impedance(folder / "impedancen.dat")
    r_p, tau_p = side_figures(freq, impedance_p)
    r_n, tau_n = side_figures(freq, impedance_n)

    # Path 0 held at full scale puts its set cells on one side
    sweeps = [linearity.read_sweep(folder / f"linearity{k}.dat") for k in range(model.PATHS)]
    rising = sweeps[0][-1] > sweeps[0][0]
    r_set, r_clear = (r_n, r_p) if rising else (r_p, r_n)
    cells, offsets, polarities, residuals = [], [], [], []
    for levels in sweeps:
        current, offset, polarity, residual = fit_cells(levels, r_set, r_clear)
        cells.append(current)
        offsets.append(offset)
        polarities.append(polarity)
        residuals.append(residual)
    if len(set(polarities)) != 1:
        raise ValueError("the paths do not share one polarity")

    noise_freq, noise_v2 = read_noise(folder / "noise.dat")
    dac = model.Model(cells_a=np.array(cells), offset_v=np.array(offsets), polarity=polarities[0],
                      r_empty=r_clear, r_full=r_set, tau_s=0.5 * (tau_p + tau_n),
                      noise_freq_hz=noise_freq, noise_v2_hz=noise_v2)
    for paths, fs_mhz in modes:
        dac.edges_s[paths] = read_edges(folder / f"edges{paths}.dat", paths, fs_mhz)
    return dac, residuals


def run(folder, header, netlist, modes=plan.MODES):
    """Simulate the blocks, then build the model."""
    folder = Path(folder)
    ngspice.run(folder, "dc", dc_deck(header, netlist))
    ngspice.run(folder, "ac", ac_deck(header, netlist))
    ngspice.run(folder, "edges", edge_deck(header, netlist, modes))
    dac, residuals = build(folder, modes)
    describe(dac, residuals, modes)
    return dac


def describe(dac, residuals, modes, out=print):
    """What the model was given."""
    levels = dac.levels()
    for k in range(model.PATHS):
        lsb = (levels[k, -1] - levels[k, 0]) / (CODES - 1)
        cells = " ".join(f"{c * 1e6:.2f}" for c in dac.cells_a[k])
        out(f"path {k}: lsb {lsb * 1e3:.4f} mV, code 0 at {levels[k, 0] * 1e3:.3f} mV, "
            f"offset {dac.offset_v[k] * 1e3:.3f} mV, fit residual {residuals[k]:.3f} LSB")
        out(f"path {k}: cells (uA) {cells}")
    out(f"sides: {dac.r_full:.3f} ohm at full scale, {dac.r_empty:.3f} ohm empty, "
        f"tau {dac.tau_s * 1e12:.2f} ps")
    out(f"noise: {np.sqrt(dac.noise_density(660e6)) * 1e9:.3f} nV/rtHz at 660 MHz (estimate from .noise)")
    for paths, _ in modes:
        for k in range(paths):
            times = " ".join(f"{name} {t * 1e12:.2f}" for name, t in zip(model.EDGE_NAMES, dac.edges_s[paths][k]))
            out(f"N={paths} path {k} edges (ps after its clock edge): {times}")

