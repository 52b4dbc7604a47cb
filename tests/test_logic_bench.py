"""elk_demux model and logic bench checks"""

import pytest

from elk_loom import demux, logic_bench

SAMPLES = (5, 42, 63, 8)
LATER = (7, 0, 17, 56)


def drive(nsel, events):
    model = demux.Demux()
    model.inputs(0, nsel)
    model.inputs(1, nsel)
    for event in events:
        if event == "frame":
            model.edges(SAMPLES, [])
        elif event == "later":
            model.edges(LATER, [])
        else:
            model.edges(None, [event])
    return model.code


def clean_records(steps):
    return [logic_bench.Record(kind, tick, "".join(format(c, "010b") for c in reversed(codes or [0] * 4)))
            for (kind, tick), codes in logic_bench.expected_records(steps).items()]


def one_mode(nsel, frames=40):
    return logic_bench.stimulus(plan=((nsel, frames, "reset"),), seed=3)


def test_decode_by_hand():
    print("decode of 0, 7, 8, 42 and 63")
    assert demux.decode(0) == 0
    assert demux.decode(7) == 0b0000000111
    assert demux.decode(8) == 0b0000001000
    assert demux.decode(42) == 0b0011111010
    assert demux.decode(63) == 0b1111111111


@pytest.mark.parametrize("nsel, events, codes", [
    # N=2: path 1 still plays the shadow's reset value, path 0 the new frame
    (0b00, ["frame", 1, 0], [0b0000000101, 0, 0, 0]),
    (0b00, ["frame", 1, 0, "later", 1], [0b0000000101, 0b0011111010, 0, 0]),
    # N=3: path 2 from the shadow copied on load[0]
    (0b01, ["frame", 2, 0, 1, "later", 2], [0b0000000101, 0b0011111010, 0b1111111111, 0]),
    # N=4, both codes: path 3 takes the earlier frame, paths 0 to 2 the later one
    (0b10, ["frame", 3, 0, 1, 2, "later", 3, 0, 1, 2],
     [0b0000000111, 0b0000000000, 0b0000011001, 0b0000001000]),
    (0b11, ["frame", 0, 1, 2, "later", 3], [0b0000000101, 0b0011111010, 0b1111111111, 0b0000001000]),
])
def test_model_by_hand(nsel, events, codes):
    print(f"nsel {nsel:02b}: {events}")
    assert drive(nsel, events) == codes


def test_last_entry_follows_the_mode_of_its_frame():
    print("frame at N=2, then N=3 before load[0]: path 2 plays the entry of path 1")
    model = demux.Demux()
    model.inputs(0, 0b00)
    model.inputs(1, 0b00)
    model.edges(SAMPLES, [])
    model.inputs(1, 0b01)
    model.edges(None, [0])
    model.edges(None, [2])
    assert model.outputs() == [demux.decode(SAMPLES[0]), 0, demux.decode(SAMPLES[1]), 0]


def test_idle_path_cleared_by_the_mode():
    print("N=4 path 3 loaded, then N=3 clears it, then N=4 again before its next load")
    model = demux.Demux()
    model.inputs(0, 0b10)
    model.inputs(1, 0b10)
    model.edges(SAMPLES, [])
    model.edges(None, [0])
    model.edges(None, [3])
    assert model.outputs()[3] == demux.decode(SAMPLES[3])
    model.inputs(1, 0b01)
    model.inputs(1, 0b10)
    assert model.outputs()[3] == 0


def test_idle_paths_written_zero():
    print("N=2: load[2] after a frame takes code 0")
    assert drive(0b00, ["frame", 2, 3]) == [0, 0, 0, 0]


@pytest.mark.parametrize("nsel", [0b00, 0b01, 0b10])
def test_ring_order(nsel):
    print(f"nsel {nsel:02b}: frame half a slot after load[N-2] and before load[N-1], 1.5 slots before load[0]")
    steps = one_mode(nsel)
    paths = demux.path_count(nsel)
    expected = logic_bench.expected_records(steps)
    frames = sorted(tick for kind, tick in expected if kind == "frame")[4:-2]
    assert frames
    for tick in frames:
        assert tick % logic_bench.QUARTERS == 2
        assert (f"load{paths - 2}", tick - 2) in expected
        assert (f"load{paths - 1}", tick + 2) in expected
        assert ("load0", tick + 6) in expected
        assert not any((kind, tick) in expected for kind in ("load0", "load1", "load2", "load3"))


@pytest.mark.parametrize("nsel", [0b00, 0b01, 0b10])
def test_load_rises_with_its_stage(nsel):
    print(f"nsel {nsel:02b}: load[k] rises on the clock edge that makes stage k high, one at a time")
    ring = logic_bench.Ring(tokens=(1, 0, 0, 0))
    paths = demux.path_count(nsel)
    for edge in range(3 * paths):
        assert ring.loads(nsel) == 1 << (edge % paths)
        assert ring.frame_select(nsel) == int(edge % paths == paths - 2)
        ring.clock(nsel)


@pytest.mark.parametrize("nsel", [0b00, 0b01, 0b11])
def test_clean_trace_passes(nsel):
    steps = one_mode(nsel)
    failures, checked = logic_bench.compare(steps, clean_records(steps))
    print(f"nsel {nsel:02b}: {failures}, {checked} load edges checked")
    assert sum(failures.values()) == 0
    assert checked[nsel] > 20 * demux.path_count(nsel)


def test_latency_check_that_compares_nothing_fails():
    print("N=3 for three frames, never settled long enough to compare an edge")
    steps = logic_bench.stimulus(plan=((0b01, 3, "reset"),), seed=3)
    failures, checked = logic_bench.compare(steps, clean_records(steps))
    assert checked == {0b01: 0}
    assert failures["unchecked mode"] == 1


@pytest.mark.parametrize("nsel, lengths", [
    (0b00, {"last entry to shadow on load[0]": 1.5, "shadow to load[1]": 1.0, "rank to load[0]": 1.5,
            "frame to rank": 2.0}),
    (0b01, {"shadow to load[2]": 2.0, "rank to load[0]": 1.5, "rank to load[1]": 2.5}),
    (0b10, {"last entry to shadow on load[0]": 1.5, "shadow to load[3]": 3.0, "rank to load[0]": 1.5,
            "rank to load[2]": 3.5, "frame to last entry": 4.0}),
])
def test_transfer_lengths(nsel, lengths):
    print(f"nsel {nsel:02b}: {lengths}")
    found = dict(logic_bench.transfers(one_mode(nsel))[nsel])
    for name, slots in lengths.items():
        assert found[name] == pytest.approx(slots)


def test_transfers_without_loads_fail():
    print("a stimulus whose loads never rise")
    steps = [step._replace(load=0) for step in one_mode(0b01)]
    with pytest.raises(ValueError):
        logic_bench.transfers(steps)


def test_swapped_paths_fail():
    print("paths 1 and 2 swapped in every record")
    steps = one_mode(0b10)
    records = [logic_bench.Record(r.kind, r.tick, r.bits[:10] + r.bits[20:30] + r.bits[10:20] + r.bits[30:])
               for r in clean_records(steps)]
    failures, _ = logic_bench.compare(steps, records)
    assert failures["mismatch"] > 40
    assert failures["latency"] > 20


@pytest.mark.parametrize("nsel", [0b00, 0b10])
def test_one_frame_latency_slip_fails(nsel):
    print(f"nsel {nsel:02b}: every path plays the frame before its own")
    steps = one_mode(nsel)
    records = clean_records(steps)
    previous = ["0" * 10] * 4
    current = ["0" * 10] * 4
    slipped = []
    for record in sorted(records, key=lambda r: r.tick):
        codes = logic_bench.path_codes(record.bits)
        for k in range(4):
            if codes[k] != current[k]:
                previous[k], current[k] = current[k], codes[k]
        slipped.append(logic_bench.Record(record.kind, record.tick, "".join(reversed(previous))))
    failures, _ = logic_bench.compare(steps, slipped)
    assert failures["latency"] > 20


def test_missing_and_extra_records_fail():
    print("one load record dropped, one added")
    steps = one_mode(0b01)
    records = clean_records(steps)
    dropped = next(r for r in records if r.kind == "load2")
    records.remove(dropped)
    records.append(logic_bench.Record("load3", dropped.tick, dropped.bits))
    failures, _ = logic_bench.compare(steps, records)
    assert failures["missing"] == 1
    assert failures["extra"] == 1


def test_stale_idle_path_fails():
    print("path 3 keeps a code at N=3")
    steps = one_mode(0b01)
    records = [logic_bench.Record(r.kind, r.tick, "0000000001" + r.bits[10:]) for r in clean_records(steps)]
    failures, _ = logic_bench.compare(steps, records)
    assert failures["idle path"] > 20


def test_trace_reader(tmp_path):
    print("a good trace, then a missing end, a short code and an unknown kind")
    good = tmp_path / "good.txt"
    good.write_text("step 4 " + "0" * 39 + "1\nload3 8 " + "x" * 40 + "\nend\n")
    records = logic_bench.read_trace(good)
    assert [r.kind for r in records] == ["step", "load3"]
    assert logic_bench.path_codes(records[0].bits)[0] == "0000000001"
    assert logic_bench.unknown_bits(records) == 40

    for name, text in [("cut", "step 4 " + "0" * 40 + "\n"),
                       ("short", "step 4 " + "0" * 39 + "\nend\n"),
                       ("kind", "load4 4 " + "0" * 40 + "\nend\n"),
                       ("empty", "")]:
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            logic_bench.read_trace(bad)


def test_unknown_and_high_impedance_bits_counted():
    record = logic_bench.Record("step", 1, "z" + "0" * 38 + "x")
    assert logic_bench.unknown_bits([record]) == 2


def test_missing_tool_fails(monkeypatch, tmp_path):
    print("iverilog hidden from the bench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    real = logic_bench.shutil.which
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else real(tool))
    assert logic_bench.main() != 0
