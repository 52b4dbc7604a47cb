"""Datasheet of elk-loom"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import linearity, patterns, plan, spectrum, tone_bench

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).with_name("datasheet.md")
CONFIGS = ("elk_loom", "elk_path")
COMMAND = "make datasheet"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOMINAL = "typ"
SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<index>\d+)$")

TONE_CENTRE_MHZ = 850.0
SPUR_FLOOR_DBC = -55.0
FIGURE_TOLERANCE_DB = 0.02
PLOT_SIZE_IN = (8.0, 4.5)
PLOT_DPI = 100
PLOT_COLOURS = 64
PLOT_BYTES = 100 * 1024
WIDTH = 96

# benches whose figures come from no transistors
OWN_VIEWS = {"model": "model", "logic": "logic", "flow": "flow"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    samples: int
    stretch: bool


@dataclass
class Run:
    config: str
    folder: Path
    report: dict
    values: list
    rows: list = field(default_factory=list)
    corners: list = field(default_factory=list)


def fail(message):
    raise DatasheetError(message)


# Configuration

def read_config(path):
    """Rows and corners of one configuration, its included files first."""
    path = Path(path)
    if not path.exists():
        fail(f"no configuration {path}")
    text = tomllib.loads(path.read_text())
    included = text.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(ROOT / name)
        corners += more_corners
        rows += more_rows
    corners += [c["name"] for c in text.get("corner", [])]
    rows += text.get("spec", [])
    return corners, rows


def config_rows(config):
    corners, specs = read_config(ROOT / "signoff" / f"{config}.toml")
    if not corners:
        fail(f"signoff/{config}.toml names no corner")
    rows = []
    for spec in specs:
        rows.append(Row(config, spec["name"], spec["figure"], spec.get("about", spec["name"]),
                        spec.get("unit", ""), spec.get("min"), spec.get("max"),
                        list(spec.get("corners", corners)), int(spec.get("samples", 0)),
                        bool(spec.get("stretch", False))))
    return corners, rows


def read_pending(path):
    """Open items, key to reason."""
    pending = {}
    if not path.exists():
        return pending
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key in (f"{config}:spec:{row}", f"{config}:spec:*", f"{config}:spec"):
        if key in pending:
            return pending[key]
    return None


# Runs

def read_values(path):
    if not path.exists():
        fail(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            fail(f"{path}: header {header}, expected {VALUES_HEADER}")
        values = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                fail(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
            entry = dict(zip(VALUES_HEADER, line))
            try:
                entry["number"] = float(entry["value"])
            except ValueError:
                fail(f"{path}:{number}: value {entry['value']!r} is not a number")
            if not math.isfinite(entry["number"]):
                fail(f"{path}:{number}: value {entry['value']!r} is not finite")
            values.append(entry)
    return values


def read_run(runs, config):
    folder = Path(runs) / config
    if not folder.is_dir():
        fail(f"no run folder {folder}: run `signoff run signoff/{config}.toml` first")
    report_path = folder / "report.json"
    if not report_path.exists():
        fail(f"no report {report_path}: the run did not finish")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{report_path}: {error}")
    for key in ("name", "verdict", "checks"):
        if key not in report:
            fail(f"{report_path}: no {key!r}")
    if report["name"] != config:
        fail(f"{report_path} is a run of {report['name']}, not {config}")
    corners, rows = config_rows(config)
    run = Run(config, folder, report, read_values(folder / "spec" / "values.csv"), rows, corners)
    known = {row.name for row in rows}
    for entry in run.values:
        if entry["row"] not in known:
            fail(f"{folder}/spec/values.csv: row {entry['row']!r} is not in signoff/{config}.toml")
        where = SAMPLE.match(entry["where"])
        corner = where["corner"] if where else entry["where"]
        if corner not in corners:
            fail(f"{folder}/spec/values.csv: corner {entry['where']!r} is not in signoff/{config}.toml")
    return run


def folder_of(run, bench, where):
    """Run folder of one bench at one corner or sample."""
    return run.folder / "spec" / bench / where.replace(" ", "_")


def cells_view(folder):
    """Extracted and schematic cells of one run, from the cells that signoff wrote for it."""
    path = folder / "cells.spice"
    if not path.exists():
        fail(f"no cell netlist {path}")
    extracted = re.findall(r"^\* (\w+), extracted by ", path.read_text(), flags=re.M)
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def view(run, row, wheres):
    bench = row.figure.split(".")[0]
    if bench in OWN_VIEWS:
        return OWN_VIEWS[bench]
    seen = sorted({cells_view(folder_of(run, bench, where)) for where in wheres})
    return "; ".join(seen)


# Figures of each row

@dataclass
class Figures:
    nominal: dict
    samples: list
    wheres: list


def row_figures(run, row):
    nominal, samples, wheres = {}, [], []
    for entry in run.values:
        if entry["row"] != row.name:
            continue
        if entry["where"] in wheres:
            fail(f"{run.folder}/spec/values.csv: row {row.name} has two figures at {entry['where']}")
        if row.unit and entry["unit"] != row.unit:
            fail(f"{run.folder}/spec/values.csv: row {row.name} in {entry['unit']!r}, expected {row.unit!r}")
        wheres.append(entry["where"])
        if SAMPLE.match(entry["where"]):
            samples.append(entry)
        else:
            nominal[entry["where"]] = entry
    return Figures(nominal, samples, wheres)


def margin(row, value):
    """Distance inside the nearer bound, negative outside."""
    room = []
    if row.low is not None:
        room.append(value - row.low)
    if row.high is not None:
        room.append(row.high - value)
    return min(room)


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry["number"]))


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    return f"at least {row.low:g}{unit}"


# Plan and modes

def nsel_text(paths):
    return {2: "00", 3: "01", 4: "10 or 11"}[paths]


def modes_table():
    lines = []
    rows = plan.table()
    for paths, fs_mhz in plan.MODES:
        centres = [r[0] for r in rows if r[1] == paths]
        lines.append(f"| {nsel_text(paths)} | {paths} | {fs_mhz:g} | {1e6 / fs_mhz:.1f} | "
                     f"{min(centres):g} to {max(centres):g} |")
    return "\n".join(lines)


def plan_tables():
    blocks = []
    rows = plan.table()
    for paths, fs_mhz in plan.MODES:
        low, high = plan.clean_range(paths, fs_mhz)
        lines = [f"### N = {paths}, {fs_mhz:g} MS/s", "",
                 f"Clean centres lie between {low:g} and {high:g} MHz.", "",
                 "| centre (MHz) | offset tones (MHz) | gain and timing tones (MHz) | image (MHz) | clearance (MHz) |",
                 "|---|---|---|---|---|"]
        for centre, mode_paths, _, tones, image, clearance in rows:
            if mode_paths != paths:
                continue
            offsets = ", ".join(f"{t.freq_mhz:g}" for t in tones if t.kind == "offset")
            others = ", ".join(f"{t.freq_mhz:g}" for t in tones if t.kind != "offset")
            lines.append(f"| {centre:g} | {offsets} | {others} | {image.freq_mhz:g} | {clearance:g} |")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


# Curves

def save(figure, path):
    """Write a plot as a palette PNG, which keeps it small."""
    from io import BytesIO
    from PIL import Image
    import matplotlib.pyplot as plt

    buffer = BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PLOT_COLOURS).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        fail(f"{path} is {size // 1024} kB, more than {PLOT_BYTES // 1024} kB")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_name(run, path):
    """A folder of a run, named from the folder of runs that holds it."""
    return Path(path).relative_to(run.folder.parent).as_posix()


def nominal_figure(run, row_name, where):
    for entry in run.values:
        if entry["row"] == row_name and entry["where"] == where:
            return entry["number"]
    return None


def tone_spectrum(run):
    """Spurs of the tone run at typ, from the window that the tone bench kept."""
    folder = folder_of(run, "tone", NOMINAL)
    window = folder / "tone_window.dat"
    if not window.exists():
        fail(f"no tone record {window}")
    try:
        output = np.loadtxt(window, ndmin=1)
        paths, fs_mhz = plan.mode_for(TONE_CENTRE_MHZ)
        result = spectrum.analyse(output, patterns.sequence("tone"), fs_mhz, paths,
                                  tone_bench.CENTRE_BIN, tone_bench.POINTS)
    except ValueError as error:
        fail(f"{window}: {error}")

    # The window holds no codes, so check that it gives the run's own figure.
    printed = nominal_figure(run, "harmonics_850", NOMINAL)
    if printed is None:
        fail(f"{run.folder}/spec/values.csv has no harmonics_850 figure at {NOMINAL}")
    if abs(result["harmonic_dbc"] - printed) > FIGURE_TOLERANCE_DB:
        fail(f"{window} gives a harmonic spur of {result['harmonic_dbc']:.2f} dBc, "
             f"the run printed {printed:g}")
    view_text = cells_view(folder)
    return {"result": result, "paths": paths, "fs_mhz": fs_mhz, "folder": folder, "view": view_text,
            "name": run_name(run, folder)}


def spur_class(label):
    return "harmonic" if label.startswith("harmonic") else label


def plot_spectrum(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = data["result"]
    freqs, levels = result["freqs"], result["spectrum"]
    carrier = np.abs(levels[tone_bench.CENTRE_BIN])
    last = tone_bench.SLOTS - tone_bench.CENTRE_BIN + 8
    bins = np.arange(1, last)
    output_dbc = 20 * np.log10(np.maximum(np.abs(levels[bins]), 1e-30) / carrier)

    figure, axes = plt.subplots(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    axes.vlines(freqs[bins], -100, output_dbc, color="0.75", linewidth=1, label="output")
    low, high = TONE_CENTRE_MHZ - plan.CHANNEL_WIDTH_MHZ / 2, TONE_CENTRE_MHZ + plan.CHANNEL_WIDTH_MHZ / 2
    axes.axvspan(low, high, color="tab:green", alpha=0.5, label="channel")

    # Labelled spurs above the floor, and every interleaving tone
    styles = {"harmonic": ("tab:blue", "o"), "offset": ("tab:red", "s"),
              "gain/timing": ("tab:orange", "D"), "image": ("tab:purple", "^")}
    spurs = result["spurs"] + [result["image"]]
    for kind, (colour, marker) in styles.items():
        chosen = [s for s in spurs if spur_class(s.label) == kind
                  and (s.from_error or kind == "image" or s.level_dbc > SPUR_FLOOR_DBC)]
        if chosen:
            axes.plot([s.freq_mhz for s in chosen], [s.level_dbc for s in chosen], marker,
                      color=colour, markersize=5, linestyle="none", label=kind)
        for spur in chosen:
            if kind != "harmonic" or spur.level_dbc == result["harmonic_dbc"]:
                axes.annotate(f"{spur.freq_mhz:.0f}", (spur.freq_mhz, spur.level_dbc),
                              textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    axes.axhline(-38, color="tab:blue", linestyle="--", linewidth=0.8, label="harmonic limit")
    axes.axhline(-40, color="tab:red", linestyle=":", linewidth=0.8, label="interleaving limit")

    axes.set_xlim(0, freqs[last])
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Output at {TONE_CENTRE_MHZ:g} MHz, N={data['paths']}, {data['fs_mhz']:g} MS/s, -1 dBFS\n"
                   f"{data['view']}, {data['name']}", fontsize=9)
    axes.legend(fontsize=7, ncol=4, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def linearity_curves(levels):
    """Endpoint INL and DNL of one sweep, code by code."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return inl, np.diff(levels) / lsb - 1


def linearity_sweeps(run):
    """Sweeps of the linearity run at typ, or of its worst mismatch sample."""
    bench = run.folder / "spec" / "linearity"
    folders = [bench / NOMINAL] if (bench / NOMINAL).is_dir() else sorted(bench.glob(f"{NOMINAL}_sample_*"))
    if not folders:
        fail(f"no linearity run at {NOMINAL} under {bench}")
    chosen = None
    for folder in folders:
        try:
            sweeps = [linearity.read_sweep(folder / f"linearity{path}.dat") for path in range(4)]
        except (OSError, ValueError) as error:
            fail(f"{folder}: {error}")
        curves = [linearity_curves(levels) for levels in sweeps]
        worst_inl = max(np.max(np.abs(inl)) for inl, _ in curves)
        worst_dnl = max(np.max(np.abs(dnl)) for _, dnl in curves)
        where = folder.name.replace("_", " ")
        for row_name, figure in (("inl", worst_inl), ("dnl", worst_dnl)):
            printed = nominal_figure(run, row_name, where)
            if printed is not None and abs(printed - figure) > 2e-4:
                fail(f"{folder} gives {row_name} {figure:.4f} LSB, the run printed {printed:g}")
        if chosen is None or worst_inl > chosen["worst_inl"]:
            chosen = {"curves": curves, "worst_inl": worst_inl, "folder": folder, "where": where,
                      "count": len(folders)}
    chosen["view"] = cells_view(chosen["folder"])
    chosen["name"] = run_name(run, chosen["folder"])
    return chosen


def plot_linearity(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI, sharex=True)
    codes = np.arange(linearity.CODES)
    for index, (inl, dnl) in enumerate(data["curves"]):
        top.plot(codes, inl, linewidth=1, label=f"path {index}")
        bottom.plot(codes[1:], dnl, linewidth=1, label=f"path {index}")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=4)
    which = data["where"] if data["count"] == 1 else f"{data['where']}, the worst INL of {data['count']} samples"
    top.set_title(f"INL and DNL of the held paths, {which}\n{data['view']}, {data['name']}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


CHANNEL_HEADER = ["centre_mhz", "paths", "fs_mhz", "sndr_db", "interleave_dbc", "clearance_mhz"]


def read_channels(path):
    if not path.exists():
        fail(f"no channel table {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != CHANNEL_HEADER:
            fail(f"{path}: header is not {','.join(CHANNEL_HEADER)}")
        try:
            table = np.array([[float(v) for v in line] for line in reader], dtype=float)
        except ValueError as error:
            fail(f"{path}: {error}")
    if table.shape != (len(plan.CENTRES_MHZ), len(CHANNEL_HEADER)) or not np.all(np.isfinite(table)):
        fail(f"{path}: {table.shape[0]} rows, expected {len(plan.CENTRES_MHZ)} finite rows of {len(CHANNEL_HEADER)}")
    if not np.allclose(table[:, 0], plan.CENTRES_MHZ):
        fail(f"{path}: centres are not those of the plan")
    return table


def model_channels(run):
    """Channel tables of the model run at typ and of its mismatch samples."""
    bench = run.folder / "spec" / "model"
    folders = [f for f in [bench / NOMINAL] if f.is_dir()] + sorted(bench.glob(f"{NOMINAL}_sample_*"))
    if not folders:
        fail(f"no model run at {NOMINAL} under {bench}")
    tables = {}
    for folder in folders:
        table = read_channels(folder / "model_channels.csv")
        where = folder.name.replace("_", " ")
        printed = nominal_figure(run, "sndr", where)
        if printed is not None and abs(printed - table[:, 3].min()) > FIGURE_TOLERANCE_DB:
            fail(f"{folder} gives a worst SNDR of {table[:, 3].min():.2f} dB, the run printed {printed:g}")
        tables[where] = table
    return {"tables": tables, "bench": bench, "name": run_name(run, bench)}


def plot_channels(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI, sharex=True)
    for where, table in data["tables"].items():
        nominal = where == NOMINAL
        style = dict(linewidth=1.5, color="black", label="nominal") if nominal else \
            dict(linewidth=0.6, color="tab:blue", alpha=0.5)
        top.plot(table[:, 0], table[:, 3], **style)
        bottom.plot(table[:, 0], table[:, 4], **style)
    samples = sum(1 for where in data["tables"] if where != NOMINAL)
    if samples:
        top.plot([], [], linewidth=0.6, color="tab:blue", label=f"{samples} mismatch samples")
    top.axhline(52, color="tab:red", linestyle="--", linewidth=0.8, label="limit")
    top.axhline(55, color="tab:orange", linestyle=":", linewidth=0.8, label="stretch")
    bottom.axhline(-40, color="tab:red", linestyle="--", linewidth=0.8)

    # Modes behind the curves
    for paths, fs_mhz in plan.MODES:
        centres = [c for c in plan.CENTRES_MHZ if plan.mode_for(c)[0] == paths]
        for axes in (top, bottom):
            axes.axvspan(min(centres) - 4, max(centres) + 4, color=f"C{paths}", alpha=0.08)
        top.annotate(f"N={paths}", ((min(centres) + max(centres)) / 2, 1), xycoords=("data", "axes fraction"),
                     xytext=(0, -10), textcoords="offset points", ha="center", fontsize=8)
    top.set_ylabel("in-channel SNDR (dB)")
    bottom.set_ylabel("interleaving tone (dBc)")
    bottom.set_xlabel("channel centre (MHz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=4, loc="lower right")
    top.set_title(f"Model over the channel centres of the plan at {NOMINAL}, -1 dBFS\n{data['name']}",
                  fontsize=9)
    figure.tight_layout()
    save(figure, path)


# Results

def spec_items(run):
    """Items of the run's spec check, by row."""
    check = run.report["checks"].get("spec")
    if check is None:
        return None
    items = {}
    for item in check.get("items", []):
        if "name" not in item or "status" not in item:
            fail(f"{run.folder}/report.json: spec item without a name or status: {item}")
        items.setdefault(item["name"].split("/")[0], []).append(item)
    return items


def row_status(run, row, items):
    """Status of a row as the run judged it, and the run's words where it gave no figure."""
    if items is None:
        return "not run", "the run did not include the spec check"
    found = items.get(row.name)
    if not found:
        return "not run", "the run lists no item for this row"
    statuses = sorted({item["status"] for item in found})
    words = "; ".join(item.get("text", "") for item in found if item.get("text"))
    status = {"pass": "met", "fail": "missed"}.get(statuses[0], statuses[0]) if len(statuses) == 1 \
        else ", ".join(statuses)
    return status, words


def escape(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def results(runs, pending):
    corners = list(dict.fromkeys(c for run in runs for c in run.corners))
    header = ["row", "limit", *corners, "samples (worst)", "status", "run", "view"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    notes, open_rows = {}, []
    for run in runs:
        items = spec_items(run)
        for row in run.rows:
            figures = row_figures(run, row)
            status, words = row_status(run, row, items)
            if row.stretch:
                status = "stretch, not judged"
            cells = []
            for corner in corners:
                if corner not in run.corners or corner not in row.corners or \
                        (row.samples and corner not in figures.nominal):
                    cells.append("n/a")
                elif corner in figures.nominal:
                    cells.append(figures.nominal[corner]["value"])
                else:
                    cells.append("no figure")
            if not row.samples:
                sampled = "n/a"
            elif not figures.samples:
                sampled = "no figure"
            else:
                chosen = worst(row, figures.samples)
                count = f"{len(figures.samples)}" if len(figures.samples) == row.samples \
                    else f"{len(figures.samples)} of {row.samples}"
                sampled = f"{chosen['value']} (worst of {count})"
            if not figures.wheres:
                notes.setdefault((run.config, words), []).append(f"`{row.name}`")
            reason = pending_reason(pending, run.config, row.name)
            if reason is not None and not row.stretch:
                open_rows.append(f"`{row.name}` is open: {reason}.")
                status = f"open ({status})"
            seen = view(run, row, figures.wheres) if figures.wheres else ""
            label = f"`{row.name}` {row.about}"
            lines.append("| " + " | ".join(escape(c) for c in
                                            [label, limit_text(row), *cells, sampled, status, run.config, seen]) + " |")

    missing = [f"In the run of {config}, {', '.join(names)} "
               f"{'has' if len(names) == 1 else 'have'} no figure" + (f": {words}." if words else ".")
               for (config, words), names in notes.items()]
    return "\n".join(lines), missing, open_rows


def layout_checks(runs):
    """DRC and LVS items of the drawn block, as the runs judged them."""
    lines = ["| check | cell | result | status | run |", "|---|---|---|---|---|"]
    for run in runs:
        for name in ("drc", "lvs"):
            check = run.report["checks"].get(name)
            if check is None:
                continue
            for entry in check.get("items", []):
                status = {"pass": "met", "fail": "missed"}.get(entry.get("status"), entry.get("status"))
                lines.append("| " + " | ".join(escape(c) for c in
                                                [name.upper(), entry.get("name", ""), entry.get("text", ""),
                                                 status, run.config]) + " |")
    if len(lines) == 2:
        return "No run holds a DRC or LVS check of the drawn path."
    return "The runs judge the DRC and LVS of the drawn path as follows.\n\n" + "\n".join(lines)


def project_commit():
    """Commit of the project's checkout, or None outside a git repository."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    commit = done.stdout.strip()
    return commit if done.returncode == 0 and re.fullmatch(r"[0-9a-f]+", commit) else None


def signoff_version():
    """Version that `signoff --version` prints, or None where it cannot run."""
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    version = done.stdout.strip()
    return version if done.returncode == 0 and version else None


def runs_text(runs, commit, version):
    names = " and ".join(run.config for run in runs)
    commit_text = f"commit `{commit}` of the project" if commit else "a commit of the project that is unknown"
    version_text = version if version else "a version of signoff that is unknown"
    lines = [f"The runs {names} are those of {commit_text}, judged by {version_text}."]
    for run in runs:
        sentence = f"The run {run.config} of signoff/{run.config}.toml ended in SIGNOFF {run.report['verdict']}"
        not_run = run.report.get("not_run") or []
        if not_run:
            sentence += f", and did not run {', '.join(not_run)}"
        lines.append(sentence + ".")
    return " ".join(lines)


def wrap(text):
    return "\n".join(textwrap.wrap(text, WIDTH, break_on_hyphens=False, break_long_words=False))


def fill(template, fields):
    text = template
    for key, value in fields.items():
        token = "{{" + key + "}}"
        if token not in text:
            fail(f"{TEMPLATE.name} has no place for {key}")
        text = text.replace(token, value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        fail(f"{TEMPLATE.name} has unfilled {', '.join(left)}")
    return text


def runs_option(runs_dir):
    """The --runs option as given, where it names a folder inside the project."""
    runs_dir = Path(runs_dir).resolve()
    if runs_dir == ROOT / "build/signoff":
        return ""
    if runs_dir.is_relative_to(ROOT):
        return f" --runs {runs_dir.relative_to(ROOT).as_posix()}"
    return " --runs RUNS"


def render(runs, pending, spectrum_data, linearity_data, channel_data, runs_dir, commit=None, version=None):
    table, notes, open_rows = results(runs, pending)
    folders = " and ".join(run.config for run in runs)
    generated = (f"This file is generated by `{COMMAND}` (`python3 -m elk_loom.datasheet{runs_option(runs_dir)}`) "
                 f"from the sign-off runs {folders}, and is not edited by hand. Run folders are named relative to "
                 f"the folder that holds the runs.")
    missing = "\n\n".join(wrap(n) for n in notes) if notes else \
        "Every row has a figure in its run."
    opened = ("Open rows, as listed in the open items of the sign-off:\n\n"
              + "\n".join(wrap(f"- {n}").replace("\n", "\n  ") for n in open_rows)) \
        if open_rows else "No row is open."
    samples = sum(1 for where in channel_data["tables"] if where != NOMINAL)
    fields = {
        "generated": generated,
        "modes": modes_table(),
        "plan": plan_tables(),
        "runs": wrap(runs_text(runs, commit, version)),
        "results": table + "\n\n" + layout_checks(runs),
        "open": missing + "\n\n" + opened,
        "spectrum_caption": (
            f"The output of the transistor tone run at {NOMINAL} ({spectrum_data['view']}, "
            f"{spectrum_data['name']}), -1 dBFS at {TONE_CENTRE_MHZ:g} MHz. Every spur above "
            f"{SPUR_FLOOR_DBC:g} dBc is marked by its kind, and every interleaving tone is shown as its level "
            f"in the error record (output less the ideal codes). The largest harmonic spur reads "
            f"{spectrum_data['result']['harmonic_dbc']:.2f} dBc, and the ideal codes alone give a largest spur "
            f"of {spectrum_data['result']['ideal_harmonic_dbc']:.2f} dBc."),
        "linearity_caption": (
            f"Endpoint INL and DNL of the four held paths in the linearity run at {linearity_data['where']}"
            + ("" if linearity_data["count"] == 1 else f", the worst INL of its {linearity_data['count']} samples")
            + f" ({linearity_data['view']}, {linearity_data['name']})."),
        "channels_caption": (
            f"In-channel SNDR and the largest interleaving tone of the model at every channel centre of the plan "
            f"({channel_data['name']}, {NOMINAL}"
            + (f", {samples} mismatch samples" if samples else "") + "), with the limits of the specification."),
    }
    for key in ("spectrum_caption", "linearity_caption", "channels_caption"):
        fields[key] = wrap(fields[key])
    return fill(TEMPLATE.read_text(), fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff",
                        help="folder holding the run folders elk_loom and elk_path")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the datasheet and its plots")
    args = parser.parse_args(argv)

    try:
        # Read and check every input before writing
        runs = []
        for config in CONFIGS:
            print(f"datasheet: reading the run of {config} in {shown(args.runs / config)}", flush=True)
            runs.append(read_run(args.runs, config))
        loom = runs[0]
        pending = read_pending(ROOT / "signoff" / "pending")
        print("datasheet: reading the tone, linearity and model runs at typ", flush=True)
        spectrum_data = tone_spectrum(loom)
        linearity_data = linearity_sweeps(loom)
        channel_data = model_channels(loom)
        text = render(runs, pending, spectrum_data, linearity_data, channel_data, args.runs,
                      project_commit(), signoff_version())

        # Write the plots, then the datasheet
        args.doc.mkdir(parents=True, exist_ok=True)
        for name, plot, data in (("spectrum_850.png", plot_spectrum, spectrum_data),
                                 ("linearity.png", plot_linearity, linearity_data),
                                 ("channels.png", plot_channels, channel_data)):
            plot(data, args.doc / name)
            print(f"datasheet: wrote {shown(args.doc / name)}, {(args.doc / name).stat().st_size // 1024} kB", flush=True)
        (args.doc / "datasheet.md").write_text(text)
        print(f"datasheet: wrote {shown(args.doc / 'datasheet.md')}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
