"""Datasheet tables from sign-off runs"""

import json
import re

import numpy as np
import pytest

from elk_loom import datasheet, patterns, plan, spectrum, tone_bench

EXTRACTED = "* The cells of bench {bench}\n* elk_path, extracted by the project\n* elk_path\n"
HEADER = "row,where,value,unit,netlist"


def write_run(runs, config, values, items, bench_folders=()):
    folder = runs / config
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join([HEADER, *values]) + "\n")
    report = {"version": "test", "name": config, "verdict": "FAIL", "not_run": [],
              "checks": {"spec": {"status": "fail", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    for bench, where in bench_folders:
        (folder / "spec" / bench / where).mkdir(parents=True)
        (folder / "spec" / bench / where / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    return folder


def item(name, status="pass", text=""):
    return {"name": name, "status": status, "text": text}


def table_line(table, row):
    for line in table.splitlines():
        if line.startswith(f"| `{row}` "):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no line for {row}")


@pytest.fixture
def loom(tmp_path):
    values = ["headroom_mux,typ,345.774,mV,schematic",
              "headroom_mux,slow_cold,425.1,mV,schematic",
              "inl,typ sample 1,0.0978,LSB,schematic",
              "inl,typ sample 2,0.1022,LSB,schematic",
              "inl,typ sample 3,0.0655,LSB,schematic",
              "fullscale,typ,4.08,mA,schematic"]
    items = [item("headroom_mux"), item("inl"), item("fullscale"),
             item("flow_violations", "fail", "no bench flow in the configuration"),
             item("corners", "pass", "typ, slow_cold, slow_hot, fast_cold")]
    folders = [("headroom", "typ"), ("headroom", "slow_cold"), ("func", "typ")] + \
        [("linearity", f"typ_sample_{k}") for k in (1, 2, 3)]
    write_run(tmp_path, "elk_loom", values, items, folders)
    return tmp_path


def test_rows_carry_the_run_figures(loom):
    print("table from a small run folder")
    run = datasheet.read_run(loom, "elk_loom")
    table, notes, _ = datasheet.results([run], {})

    mux = table_line(table, "headroom_mux")
    assert mux[2:6] == ["345.774", "425.1", "no figure", "no figure"]
    assert mux[1] == "at least 0 mV" and mux[6] == "n/a" and mux[7] == "met"
    assert mux[8] == "elk_loom" and mux[9] == "extracted elk_path, other blocks schematic"

    inl = table_line(table, "inl")
    assert inl[2:6] == ["n/a"] * 4
    assert inl[6] == "0.1022 (worst of 3 of 20)"

    # rows of the logic and the model keep their own view
    flow = table_line(table, "flow_violations")
    assert flow[2] == "no figure" and flow[7] == "missed" and flow[9] == ""
    assert any("`flow_violations`" in note and "no bench flow" in note for note in notes)


@pytest.mark.parametrize("order", [(0.5, 0.2, 0.9), (0.9, 0.5, 0.2)])
def test_worst_sample_in_both_orders(tmp_path, order):
    print(f"samples in the order {order}")
    values = [f"inl,typ sample {k + 1},{v},LSB,schematic" for k, v in enumerate(order)]
    values += [f"sndr,typ sample {k + 1},{50 + v},dB,configured" for k, v in enumerate(order)]
    folders = [("linearity", f"typ_sample_{k + 1}") for k in range(3)]
    write_run(tmp_path, "elk_loom", values, [item("inl"), item("sndr")], folders)
    table, _, _ = datasheet.results([datasheet.read_run(tmp_path, "elk_loom")], {})
    assert table_line(table, "inl")[6].startswith("0.9 ")
    assert table_line(table, "sndr")[6].startswith("50.2 ")
    assert table_line(table, "sndr")[9] == "model"


@pytest.mark.parametrize("low", [56.0, 54.0])
def test_stretch_row_is_shown_as_printed(tmp_path, low):
    print(f"stretch row with a sample at {low} dB")
    values = [f"{row},typ sample {k + 1},{v},dB,configured"
              for row in ("sndr", "sndr_stretch") for k, v in enumerate((57.0, low))]
    write_run(tmp_path, "elk_loom", values, [item("sndr")])
    pending = {"elk_loom:spec:sndr_stretch": "not met yet"}
    table, _, open_rows = datasheet.results([datasheet.read_run(tmp_path, "elk_loom")], pending)
    line = table_line(table, "sndr_stretch")
    assert line[7] == "stretch, not judged"
    assert line[6].startswith(f"{low} ")
    assert not open_rows


def test_pending_row_is_open(loom):
    run = datasheet.read_run(loom, "elk_loom")
    pending = {"elk_loom:spec:sndr": "the numpy model is not built yet"}
    table, _, open_rows = datasheet.results([run], pending)
    assert table_line(table, "sndr")[7].startswith("open")
    assert table_line(table, "headroom_mux")[7] == "met"
    assert open_rows == ["`sndr` is open: the numpy model is not built yet."]


def test_pending_file_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("elk_loom:spec:sndr      the model is not built\n\nflow  not written yet\n")
    assert datasheet.read_pending(path) == {"elk_loom:spec:sndr": "the model is not built",
                                             "flow": "not written yet"}


@pytest.mark.parametrize("damage", ["no folder", "no report", "no values", "header", "value", "row",
                                    "corner", "twice", "unit"])
def test_broken_run_fails(loom, damage):
    print(f"damage: {damage}")
    folder = loom / "elk_loom"
    values = folder / "spec" / "values.csv"
    if damage == "no folder":
        folder.rename(loom / "other")
    elif damage == "no report":
        (folder / "report.json").unlink()
    elif damage == "no values":
        values.unlink()
    elif damage == "header":
        values.write_text(values.read_text().replace("netlist", "view"))
    elif damage == "value":
        values.write_text(values.read_text().replace("345.774", "nan"))
    elif damage == "row":
        values.write_text(values.read_text() + "gain,typ,1,dB,schematic\n")
    elif damage == "corner":
        values.write_text(values.read_text() + "fullscale,nokit_corner,4.0,mA,schematic\n")
    elif damage == "twice":
        values.write_text(values.read_text() + "fullscale,typ,4.1,mA,schematic\n")
    elif damage == "unit":
        values.write_text(values.read_text().replace("4.08,mA", "4.08,uA"))
    with pytest.raises(datasheet.DatasheetError):
        run = datasheet.read_run(loom, "elk_loom")
        datasheet.results([run], {})


def test_missing_run_fails_the_command(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def tone_folder(runs, harmonic):
    codes = patterns.sequence("tone")
    window = 0.01 * spectrum.zoh_record(codes, tone_bench.POINTS)
    write_run(runs, "elk_loom", [f"harmonics_850,typ,{harmonic},dBc,configured"], [item("harmonics_850")],
              [("tone", "typ")])
    np.savetxt(runs / "elk_loom" / "spec" / "tone" / "typ" / "tone_window.dat", window, header="out")
    paths, fs_mhz = plan.mode_for(850)
    return spectrum.analyse(window, codes, fs_mhz, paths, tone_bench.CENTRE_BIN, tone_bench.POINTS)


def test_tone_window_must_give_the_run_figure(tmp_path):
    ideal = tone_folder(tmp_path, 0)["harmonic_dbc"]
    (tmp_path / "elk_loom" / "spec" / "values.csv").write_text(
        f"{HEADER}\nharmonics_850,typ,{ideal:.2f},dBc,configured\n")
    data = datasheet.tone_spectrum(datasheet.read_run(tmp_path, "elk_loom"))
    assert data["result"]["interleave_dbc"] < -80

    # a window that does not give the printed figure
    (tmp_path / "elk_loom" / "spec" / "values.csv").write_text(
        f"{HEADER}\nharmonics_850,typ,{ideal + 1:.2f},dBc,configured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tone_spectrum(datasheet.read_run(tmp_path, "elk_loom"))


def test_short_tone_window_fails(tmp_path):
    tone_folder(tmp_path, -45)
    window = tmp_path / "elk_loom" / "spec" / "tone" / "typ" / "tone_window.dat"
    window.write_text("\n".join(window.read_text().splitlines()[:-16]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tone_spectrum(datasheet.read_run(tmp_path, "elk_loom"))


def test_channel_table_is_checked(tmp_path):
    path = tmp_path / "model_channels.csv"
    lines = [",".join(datasheet.CHANNEL_HEADER)]
    for centre, paths, fs_mhz, _, _, clearance in plan.table():
        lines.append(f"{centre:g},{paths},{fs_mhz:g},54.0,-50.0,{clearance:g}")
    path.write_text("\n".join(lines) + "\n")
    assert datasheet.read_channels(path).shape == (48, 6)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_channels(path)


def test_plan_tables_hold_the_specification_cases():
    text = datasheet.plan_tables()
    assert "| 850 | 470, 940 | 90, 380, 560 | 1030 |" in text
    assert "| 474 | 610 | 136 | 746 |" in text
    assert datasheet.limit_text(datasheet.Row("x", "r", "b.f", "", "dB", -3, 3, [], 0, False)) == "-3 to 3 dB"


def write_sweeps(folder, bump):
    folder.mkdir(parents=True, exist_ok=True)
    for path in range(4):
        levels = np.arange(64) * 0.003
        levels[20] += bump * 0.003 * (path + 1) / 4
        np.savetxt(folder / f"linearity{path}.dat", np.column_stack([np.arange(64), levels]))
    (folder / "cells.spice").write_text(EXTRACTED.format(bench="linearity"))


def write_channels(folder, low):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [",".join(datasheet.CHANNEL_HEADER)]
    for centre, paths, fs_mhz, _, _, clearance in plan.table():
        sndr = low if centre == 530 else 56.0
        lines.append(f"{centre:g},{paths},{fs_mhz:g},{sndr},-50.0,{clearance:g}")
    (folder / "model_channels.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    """Both configurations' runs with every file that the datasheet reads."""
    runs = tmp_path / "runs"
    harmonic = tone_folder(runs, 0)["harmonic_dbc"]
    loom = runs / "elk_loom"
    values = [f"harmonics_850,typ,{harmonic:.2f},dBc,configured",
              "inl,typ,0.8000,LSB,schematic",
              "dnl,typ,0.8000,LSB,schematic",
              "sndr,typ,54.00,dB,configured",
              "sndr_stretch,typ,54.00,dB,configured",
              "fullscale,typ,4.08,mA,schematic"]
    (loom / "spec" / "values.csv").write_text("\n".join([HEADER, *values]) + "\n")
    report = json.loads((loom / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item("harmonics_850"), item("inl"), item("dnl"), item("sndr"),
                                         item("fullscale")]
    (loom / "report.json").write_text(json.dumps(report))
    write_sweeps(loom / "spec" / "linearity" / "typ", 0.8)
    (loom / "spec" / "func" / "typ").mkdir(parents=True)
    (loom / "spec" / "func" / "typ" / "cells.spice").write_text(EXTRACTED.format(bench="func"))
    write_channels(loom / "spec" / "model" / "typ", 54.0)
    write_run(runs, "elk_path", ["settle_extracted,typ,0.1200,LSB,extracted"], [item("settle_extracted")],
              [("settle", "typ")])
    return runs


def render(runs, tmp_path, monkeypatch, commit, version):
    monkeypatch.setattr(datasheet, "project_commit", lambda: commit)
    monkeypatch.setattr(datasheet, "signoff_version", lambda: version)
    assert datasheet.main(["--runs", str(runs), "--doc", str(tmp_path / "doc")]) == 0
    return (tmp_path / "doc" / "datasheet.md").read_text()


def test_rendered_datasheet_names_no_machine_path(runs, tmp_path, monkeypatch):
    print("datasheet rendered from runs in a temporary folder")
    text = render(runs, tmp_path, monkeypatch, "0123456789ab", "signoff 1.6c")
    for folder in (str(tmp_path), str(datasheet.ROOT), "/tmp", "/work"):
        assert folder not in text
    absolute = re.findall(r"(?<![\w.)\]])/(?:[\w.-]+/)+[\w.-]*", text)
    assert not absolute, f"absolute paths {absolute[:3]}"
    assert "elk_loom/spec/tone/typ" in text and "elk_loom/spec/linearity/typ" in text
    assert "commit `0123456789ab` of the project, judged by signoff 1.6c" in " ".join(text.split())
    assert table_line(text, "sndr_stretch")[7] == "stretch, not judged"
    assert table_line(text, "sndr_stretch")[2] == "54.00"
    for name in ("spectrum_850.png", "linearity.png", "channels.png"):
        assert (tmp_path / "doc" / name).stat().st_size > 0


def test_unknown_commit_and_version_are_said(runs, tmp_path, monkeypatch):
    text = render(runs, tmp_path, monkeypatch, None, None)
    assert "a commit of the project that is unknown" in " ".join(text.split())
    assert "a version of signoff that is unknown" in " ".join(text.split())


def test_commit_and_version_of_this_checkout():
    commit, version = datasheet.project_commit(), datasheet.signoff_version()
    print(f"commit {commit}, {version}")
    assert commit is None or re.fullmatch(r"[0-9a-f]{12}", commit)
    assert version is None or version.startswith("signoff")
