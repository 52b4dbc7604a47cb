"""Model parameters from block simulations"""

from pathlib import Path

import numpy as np

from . import model, ngspice, plan, slots

ROOT = Path(__file__).resolve().parent.parent
CODES = 1 << model.BITS
EDGE_CODES = (8, 55)
# Codes of the DC sweep, in sweep order. Each step switches one cell, up through
# every cell and down again through four of them, so that the eleven unknowns of
# the cell fit are overdetermined and each point starts from its neighbour's solution.
FIT_CODES = (0, 1, 3, 7, 15, 23, 31, 39, 47, 55, 63, 62, 60, 56, 48)
LEAD_SLOTS = 3
AC_HZ = 1e9
FIT_LIMIT_LSB = 0.5
FRAME_AGREEMENT_S = 1e-12
SETTLED_MIN_A = 20e-6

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


def switched_codes(first, second):
    """Every path at code first, then at code second from the time tswitch on."""
    lines = []
    for path in range(model.PATHS):
        for cell, (before, after) in enumerate(zip(model.cell_bits(first), model.cell_bits(second))):
            lines.append(f"Vcode{path}{cell} c{path}{cell} 0 pwl(0 {{vdd*{before}}} {{tswitch}} {{vdd*{before}}} "
                         f"{{tswitch+40p}} {{vdd*{after}}})")
    return "\n".join(lines) + "\n"


def edge_schedule(paths, fs_mhz):
    """Time of the code switch and end of the edge run (s).

    The first code plays for a lead and one frame, and every slot of the
    second code's frame starts at least two slots after the switch, whatever
    the ring's phase, so every switch has settled before it passes."""
    period = 1e-6 / fs_mhz
    switch = (LEAD_SLOTS + paths + 1) * period
    return switch, switch + (2 * paths + 2.5) * period


def dc_deck(header, netlist):
    """The linearity deck's sweep of each held path, over the fit's codes alone.

    Each path's code follows an index swept in steps of one through a
    piecewise-linear table, so every point is an integer code and the sweep
    keeps its continuation from one point to the next."""
    body = (ROOT / "benches/linearity.sp").read_text()
    body = body.split("elk_dac\n", 1)[1]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include circuits/")) + "\n"
    table = ", ".join(f"{i}, {code}" for i, code in enumerate(FIT_CODES))
    last = len(FIT_CODES) - 1
    for k in range(model.PATHS):
        source = f"Vcode{k} code{k} 0 0\n"
        if source not in body or f"dc vcode{k} 0 63 1" not in body:
            raise ValueError(f"the linearity deck's sweep of path {k} has changed")
        body = body.replace(source, f"Vindex{k} index{k} 0 0\nBcode{k} code{k} 0 v = pwl(v(index{k}), {table})\n")
        body = body.replace(f"dc vcode{k} 0 63 1", f"dc vindex{k} 0 {last} 1")
    return top("elk_loom characterisation, held paths over the fit's codes, DC", header, netlist) + body


def read_fit_sweep(path):
    """Levels of one held path at FIT_CODES, in rising order of code."""
    data = read_columns(path, 2)
    if data.shape[0] != len(FIT_CODES) or not np.allclose(data[:, 0], np.arange(len(FIT_CODES))):
        raise ValueError(f"{path}: {data.shape[0]} points, expected the {len(FIT_CODES)} fit codes")
    return data[np.argsort(FIT_CODES), 1]


def pass_current(path, side):
    return f"@n.xdac.xslice{path}.xpath.xpass{side}.nsg13_lv_nmos[ids]"


def edge_deck(header, netlist, modes):
    """Mux lines, pass currents and output of every path in a short transient of each mode,
    every path at the low edge code and then at the high one."""
    gates = " ".join(f"v(xdac.xslice{k}.gp) v(xdac.xslice{k}.gd)" for k in range(model.PATHS))
    currents = " ".join(pass_current(k, side) for k in range(model.PATHS) for side in model.SIDES)
    names = " ".join(f"pass{k}{side}" for k in range(model.PATHS) for side in model.SIDES)
    lets = "\n".join(f"let pass{k}{side} = {pass_current(k, side)}"
                      for k in range(model.PATHS) for side in model.SIDES)
    runs = []
    for paths, fs_mhz in modes:
        switch, stop = edge_schedule(paths, fs_mhz)
        nsel1, nsel0 = {2: (0, 0), 3: (0, 1), 4: (1, 0)}[paths]
        runs.append(f"""alterparam fs={fs_mhz}e6
alterparam nsel1v={nsel1}
alterparam nsel0v={nsel0}
alterparam tswitch={switch * 1e9:.4f}n
reset
tran 10p {stop * 1e9:.4f}n
{lets}
wrdata edges{paths}.dat v(clk) v(vdd) v(outp) v(outn) {gates} {names}""")
    return top("elk_loom characterisation, mux lines and pass currents at two codes", header, netlist) + LINE + f"""
Vdd vdd 0 {{vdd}}
Vnsel1 nsel1 0 {{vdd*nsel1v}}
Vnsel0 nsel0 0 {{vdd*nsel0v}}
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0
Vclock clocksource 0 pulse(0 {{vdd}} {{0.5/fs}} 30p 30p {{0.5/fs-30p}} {{1/fs}})
Rclock clocksource clk 50
{switched_codes(*EDGE_CODES)}
.options method=gear reltol=3e-4 xtrtol=7 rshunt=1e10 klu
.param fs=1880e6 nsel1v=1 nsel0v=0 tswitch=1n
.ic v(xdac.xring.q0)={{vdd}} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={{vdd}}
+ v(xdac.xring.q2)=0 v(xdac.xring.qb2)={{vdd}} v(xdac.xring.q3)=0 v(xdac.xring.qb3)={{vdd}}
.save v(clk) v(vdd) v(outp) v(outn) {gates}
.save {currents}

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


def fit_cells(levels, r_set, r_clear, codes=None):
    """Current of every cell and the offset of one path, from its DC levels at codes.

    level(c) = polarity * (R(I_set) * I_set - R(I_clear) * I_clear) + offset,
    with I_set the sum of the cells switched by code c and R of each side
    moving with the share of full scale that it carries. codes defaults to
    all 64, and must hold both ends."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != codes.shape:
        raise ValueError(f"{levels.shape[0]} levels, expected {len(codes)}")
    if codes[0] != 0 or codes[-1] != CODES - 1 or len(set(codes.tolist())) <= model.CELLS + 1:
        raise ValueError("the fit needs both end codes and more codes than unknowns")
    polarity = float(np.sign(levels[-1] - levels[0]))
    if polarity == 0:
        raise ValueError("no output step between the end codes")
    bits = model.BIT_TABLE[codes]
    trial = model.Model(cells_a=np.zeros((1, model.CELLS)), offset_v=np.zeros(1),
                        polarity=polarity, r_empty=r_clear, r_full=r_set)
    set_r = np.full(len(codes), r_set)
    clear_r = np.full(len(codes), r_clear)
    for _ in range(4):
        columns = polarity * (bits * set_r[:, None] - (1 - bits) * clear_r[:, None])
        matrix = np.column_stack([columns, np.ones(len(codes))])
        solution, *_ = np.linalg.lstsq(matrix, levels, rcond=None)
        trial.cells_a = solution[None, :model.CELLS]
        set_current = bits @ solution[:model.CELLS]
        clear_current = np.sum(solution[:model.CELLS]) - set_current
        set_r = trial.side_resistance(set_current[None, :])[0]
        clear_r = trial.side_resistance(clear_current[None, :])[0]
    trial.offset_v = np.array([solution[model.CELLS]])
    residual = levels - trial.levels()[0][codes]
    lsb = abs(levels[-1] - levels[0]) / (CODES - 1)
    worst = float(np.max(np.abs(residual)) / lsb)
    if worst > FIT_LIMIT_LSB or np.any(solution[:model.CELLS] <= 0):
        raise ValueError(f"cell fit leaves {worst:.2f} LSB, or a cell carries no current")
    return solution[:model.CELLS], float(solution[model.CELLS]), polarity, worst


def measured_frames(time, gate, half, period, paths, switch):
    """Path 0's pass-on crossing that starts the frame measured at each code.

    The first code's frame is the last whose slots all start before the
    switch, the second code's the last in the record whose slots all start
    at least two slots after it."""
    ons = slots.crossings(time, gate, half, True)
    first = ons[(ons >= LEAD_SLOTS * period - 0.5 * period) & (ons + (paths - 1) * period < switch)]
    second = ons[(ons >= switch + 2 * period) & (ons + paths * period <= time[-1] - 0.25 * period)]
    if not len(first) or not len(second):
        raise ValueError(f"path 0 passes {len(ons)} times, without a whole frame at each code")
    return first[-1], second[-1]


def place(phases, origin, period, frame, late):
    """Times against the clock edge of their own slot, late edges against the slot's end."""
    slot_start = origin + period * (np.arange(len(phases))[:, None] + late)
    return (phases - slot_start + 0.5 * frame - 0.5 * period) % frame - 0.5 * frame + 0.5 * period


def pass_edges(time, current, start, period):
    """On and off edge of one side's current in the pass window that opens at start (s).

    Each edge is where a step of the settled current would deliver the same
    charge as the current does up to the slot's middle or from it on. The
    current is clipped at its settled value first, because the overshoot of
    the mux source node's charge is no edge; the slot means carry it."""
    settled = slots.bin_means(time, current, [start + 0.5 * period, start + 0.8 * period])[0]
    if settled < SETTLED_MIN_A:
        raise ValueError(f"carries {settled * 1e6:.1f} uA in its window")
    middle = start + 0.65 * period
    share = np.minimum(current, settled) / settled
    before, after = slots.bin_means(time, share, [start - 0.5 * period, middle, start + 1.5 * period])
    on = middle - before * (middle - start + 0.5 * period)
    off = middle + after * (start + 1.5 * period - middle)
    for name, edge, low, high in (("on", on, -0.5, 0.6), ("off", off, 0.7, 1.5)):
        if not start + low * period < edge < start + high * period:
            raise ValueError(f"{name} edge {(edge - start) / period:.2f} of a slot from its start")
    return on, off


def read_edges(path, paths, fs_mhz):
    """Line crossings, pass-current edges and slot means of every path at both edge codes.

    Returns the crossings of both lines of every path after the clock edge of
    its own slot (s), each side's on and off edge at each code, shape
    (code, path, side, edge), and each path's mean output over its own slot at
    each code, shape (code, path).

    Each line must cross exactly once in each direction in each measured
    frame, at the same time in both, and the paths beyond N never. Path 0's
    pass-on edge fixes which clock edge starts slot 0; every other edge is
    placed against its own slot's edge, so a path that fires in another path's
    slot keeps that error."""
    lines = [f"v(xdac.xslice{k}.{line})" for k in range(paths) for line in ("gp", "gd")]
    currents = [f"pass{k}{side}" for k in range(paths) for side in model.SIDES]
    columns = slots.read_record(path, ("time", "v(clk)", "v(vdd)", "v(outp)", "v(outn)", *lines, *currents))
    time = columns["time"]
    half = 0.5 * float(np.median(columns["v(vdd)"]))
    period = 1e-6 / fs_mhz
    frame = paths * period
    switch, _ = edge_schedule(paths, fs_mhz)
    starts = measured_frames(time, columns["v(xdac.xslice0.gp)"], half, period, paths, switch)
    clock = slots.crossings(time, columns["v(clk)"], half, True)
    if len(clock) < 2 * paths:
        raise ValueError(f"{path}: {len(clock)} clock edges")
    reference = clock[-1]

    # Each crossing against the last clock edge, once in each frame
    found = np.zeros((2, paths, 4))
    opening = np.zeros((2, paths))
    for k in range(model.PATHS):
        gp, gd = columns[f"v(xdac.xslice{k}.gp)"], columns[f"v(xdac.xslice{k}.gd)"]
        if k >= paths:
            if np.any(gp[time > starts[0] - 0.5 * period] > half):
                raise ValueError(f"{path}: path {k} passes with {paths} paths")
            continue
        lines = ((gp, True), (gd, False), (gd, True), (gp, False))
        for e, (signal, rising) in enumerate(lines):
            times = slots.crossings(time, signal, half, rising)
            for f, start in enumerate(starts):
                inside = times[(times > start - 0.5 * period) & (times <= start - 0.5 * period + frame)]
                if len(inside) != 1:
                    raise ValueError(f"{path}: path {k} has {len(inside)} {model.EDGE_NAMES[e]} crossings "
                                     f"at code {EDGE_CODES[f]}, expected 1")
                found[f, k, e] = (inside[0] - reference) % frame
                if e == 0:
                    opening[f, k] = inside[0]
            if abs(found[1, k, e] - found[0, k, e]) > FRAME_AGREEMENT_S:
                raise ValueError(f"{path}: path {k} {model.EDGE_NAMES[e]} moves "
                                 f"{abs(found[1, k, e] - found[0, k, e]) * 1e12:.2f} ps between frames")

    # Slot 0 starts at the clock edge before path 0's pass-on edge
    mean = np.mean(found, axis=0)
    origin = mean[0, 0] - mean[0, 0] % period
    edges = np.zeros((model.PATHS, 4))
    edges[:paths] = place(mean, origin, period, frame, np.array([0, 0, 1, 1]))

    # Each side's current from its own pass window, and the output over each slot, at both codes
    output = columns["v(outp)"] - columns["v(outn)"]
    side_edges = np.zeros((2, model.PATHS, 2, 2))
    means = np.zeros((2, model.PATHS))
    for k in range(paths):
        for side, name in enumerate(model.SIDES):
            current = columns[f"pass{k}{name}"]
            current = current * np.sign(current[np.argmax(np.abs(current))])
            for f in range(len(starts)):
                try:
                    on, off = pass_edges(time, current, opening[f, k], period)
                except ValueError as error:
                    raise ValueError(f"{path}: side {name} of path {k} at code {EDGE_CODES[f]}: {error}") from None
                phases = (np.array([[on, off]]) - reference) % frame
                side_edges[f, k, side] = place(phases, origin + k * period, period, frame, np.array([0, 1]))[0]
        for f, start in enumerate(starts):
            means[f, k] = slots.bin_means(time, output, [start + k * period, start + (k + 1) * period])[0]
    return edges, side_edges, means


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
    sweeps = [read_fit_sweep(folder / f"linearity{k}.dat") for k in range(model.PATHS)]
    rising = sweeps[0][-1] > sweeps[0][0]
    r_set, r_clear = (r_n, r_p) if rising else (r_p, r_n)
    cells, offsets, polarities, residuals = [], [], [], []
    for levels in sweeps:
        current, offset, polarity, residual = fit_cells(levels, r_set, r_clear, sorted(FIT_CODES))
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
        edges, side_edges, means = read_edges(folder / f"edges{paths}.dat", paths, fs_mhz)
        dac.edges_s[paths] = edges
        dac.side_edges_s[paths] = fit_side_edges(dac, side_edges)
        dac.dynamic_offset_v[paths], dac.dynamic_gain[paths] = fit_dynamic(dac, means, paths, fs_mhz)
    return dac, residuals


def fit_side_edges(dac, side_edges):
    """Each side's edges as a straight line in the share of full scale that the side carries.

    side_edges holds the edges at the two edge codes, shape (code, path, side, edge);
    the result is (path, side, edge, term), the edge at no current and its move per full scale."""
    set_current, clear_current = dac.side_currents()
    set_side = 1 if dac.polarity > 0 else 0
    fit = np.zeros((model.PATHS, 2, 2, 2))
    for k in range(model.PATHS):
        full_scale = np.sum(dac.cells_a[k])
        for side in range(2):
            current = set_current[k] if side == set_side else clear_current[k]
            share = current[list(EDGE_CODES)] / full_scale
            slope = (side_edges[1, k, side] - side_edges[0, k, side]) / (share[1] - share[0])
            fit[k, side, :, 1] = slope
            fit[k, side, :, 0] = side_edges[0, k, side] - slope * share[0]
    return fit


def fit_dynamic(dac, means, paths, fs_mhz):
    """Dynamic offset and gain of every path from its slot means at the two edge codes.

    The model with its levels and edges gives slot means of its own; what the
    transistors deliver beyond them is offset + gain * level on each path. Each
    path's term reaches a little into its neighbours' slots, so the terms come
    from solving with the model's own response to a unit term on each path."""
    dynamic_offset = np.zeros(model.PATHS)
    dynamic_gain = np.zeros(model.PATHS)
    dac.dynamic_offset_v[paths] = np.zeros(model.PATHS)
    dac.dynamic_gain[paths] = np.zeros(model.PATHS)

    # Model's response to a unit term on each path
    base = [model.slot_means(dac, [code] * paths, paths, fs_mhz) for code in EDGE_CODES]
    response = np.zeros((paths, paths))
    for k in range(paths):
        dac.dynamic_offset_v[paths][k] = 1.0
        response[:, k] = model.slot_means(dac, [EDGE_CODES[0]] * paths, paths, fs_mhz) - base[0]
        dac.dynamic_offset_v[paths][k] = 0.0

    # Terms at each code, then offset and gain
    terms = [np.linalg.solve(response, means[f, :paths] - base[f]) for f in range(2)]
    levels = dac.levels()[:paths][:, list(EDGE_CODES)]
    dynamic_gain[:paths] = (terms[1] - terms[0]) / (levels[:, 1] - levels[:, 0])
    dynamic_offset[:paths] = terms[0] - dynamic_gain[:paths] * levels[:, 0]
    return dynamic_offset, dynamic_gain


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
        for k in range(paths):
            for side, name in enumerate(model.SIDES):
                on, off = dac.side_edges_s[paths][k, side]
                out(f"N={paths} path {k} side {name} current (ps after its clock edge, and per full scale): "
                    f"on {on[0] * 1e12:.2f} {on[1] * 1e12:+.2f}, off {off[0] * 1e12:.2f} {off[1] * 1e12:+.2f}")
        for k in range(paths):
            out(f"N={paths} path {k} dynamic offset {dac.dynamic_offset_v[paths][k] * 1e3:.3f} mV, "
                f"dynamic gain {dac.dynamic_gain[paths][k] * 100:.3f} %")

