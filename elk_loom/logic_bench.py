"""elk_demux logic bench and reset test"""

import os
import random
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from . import demux

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "elk_demux.sv"
REPLAY = ROOT / "benches" / "logic" / "elk_demux_replay.sv"
TOP = "elk_demux_replay"
SEED = 17
QUARTERS = 4

# nsel, frames, and how the mode is entered
PLAN = (
    (0b00, 2000, "reset"),
    (0b01, 2000, "live"),
    (0b10, 2000, "live"),
    (0b11, 2000, "live"),
    (0b01, 250, "live"),
    (0b00, 250, "live"),
    (0b10, 250, "live"),
    (0b00, 250, "live"),
    (0b11, 250, "reset"),
)
RESET_MODES = (0b00, 0b01, 0b10, 0b11)
RESET_FRAMES = 3

# A path's load edge presents its sample of the frame written 1.5 + k slots
# before it. The check needs the mode and the reset settled over this many
# quarters before that frame edge, which covers the ring's own recovery.
SETTLED = 8 * QUARTERS

Step = namedtuple("Step", "tick rst_n nsel frame load samples")
Record = namedtuple("Record", "kind tick bits")

RECORD = re.compile(r"(step|reset|frame|load[0-3]) (\d+) ([01xzXZ]{40})")


class Ring:
    def __init__(self, tokens=(1, 0, 1, 0)):
        self.q = list(tokens)

    @staticmethod
    def lengths(nsel):
        en3 = int(nsel != 0b00)
        en4 = nsel >> 1
        return en3, en4, int(nsel == 0b00), int(nsel == 0b01)

    def d0(self, nsel):
        en3, en4, _, _ = self.lengths(nsel)
        return int(not (self.q[0] or (self.q[1] and en3) or (self.q[2] and en4)))

    def frame_select(self, nsel):
        # q of stage N-2, which the frame stage samples on the falling clock edge
        _, en4, len2, len3 = self.lengths(nsel)
        q = self.q
        return int((q[0] and len2) or (q[1] and len3) or (q[2] and en4))

    def clock(self, nsel):
        en3, en4, _, _ = self.lengths(nsel)
        q = self.q
        self.q = [self.d0(nsel), q[0], q[1] & en3, q[2] & en4]

    def loads(self, nsel):
        # load[k] is stage k itself, low beyond N
        return sum(bit << k for k, bit in enumerate(self.q))


def schedule(plan, seed):
    # Place every change of nsel and rst_n a quarter slot away from the clock edges
    rng = random.Random(seed)
    nsel_at = {}
    rst_at = {1: 0}
    slot = 2
    for index, (nsel, frames, entry) in enumerate(plan):
        paths = demux.path_count(nsel)
        if entry == "reset":
            if index:
                rst_at[QUARTERS * (slot - 2) + 3] = 0
            nsel_at[QUARTERS * slot + 1] = nsel
            release = slot + rng.randint(8, 16)
            rst_at[QUARTERS * release + rng.choice((1, 3))] = 1
        else:
            nsel_at[QUARTERS * slot + 1] = nsel

        # one reset pulse in the middle of the mode
        middle = slot + frames * paths // 2 + rng.randint(-paths, paths)
        rst_at[QUARTERS * middle + rng.choice((1, 3))] = 0
        rst_at[QUARTERS * (middle + rng.randint(1, 3 * paths)) + rng.choice((1, 3))] = 1
        slot += frames * paths
    return nsel_at, rst_at, QUARTERS * slot


def stimulus(plan=PLAN, seed=SEED):
    nsel_at, rst_at, end = schedule(plan, seed)
    rng = random.Random(seed + 1)
    ring = Ring()
    rst_n, nsel, frame, load = 1, plan[0][0], 0, 0
    samples = [0] * demux.PATHS
    steps = [Step(0, rst_n, nsel, frame, load, tuple(samples))]
    rose = None

    # Start the ring with two tokens at the first clock edge
    for tick in range(1, end + QUARTERS):
        phase = tick % QUARTERS
        if phase == 0 and tick > QUARTERS:
            ring.clock(nsel)
        nsel = nsel_at.get(tick, nsel)
        rst_n = rst_at.get(tick, rst_n)

        # Hold the frame's samples only around its edge
        if phase == 1 and not frame and ring.frame_select(nsel) and tick > QUARTERS:
            samples = [rng.randrange(64) for _ in range(demux.PATHS)]
        if phase == 3 and rose == tick - 1:
            samples = [rng.randrange(64) for _ in range(demux.PATHS)]

        if phase == 2 and tick > QUARTERS:
            if ring.frame_select(nsel) and not frame:
                rose = tick
            frame = ring.frame_select(nsel)
        if tick >= QUARTERS:
            load = ring.loads(nsel)

        step = Step(tick, rst_n, nsel, frame, load, tuple(samples))
        if step[1:] != steps[-1][1:]:
            steps.append(step)
    return steps


def reset_stimulus(nsel, seed):
    # Drive every input unknown except rst_n, as at power-up
    rng = random.Random(seed)
    paths = demux.path_count(nsel)
    steps = [Step(1, 0, None, None, None, None)]
    ring = Ring()
    frame, load, rst_n = 0, 0, 0
    samples = tuple(rng.randrange(64) for _ in range(demux.PATHS))
    steps.append(Step(2, 0, nsel, 0, 0, samples))

    # Release a quarter slot after a frame edge, so that load[N-1] reads the
    # shadow register before any copy into it
    release = None
    tick = QUARTERS
    while release is None or tick < release + QUARTERS * RESET_FRAMES * paths:
        phase = tick % QUARTERS
        if phase == 0 and tick > QUARTERS:
            ring.clock(nsel)
        if phase == 1 and not frame and ring.frame_select(nsel):
            samples = tuple(rng.randrange(64) for _ in range(demux.PATHS))
        if phase == 2:
            rose = ring.frame_select(nsel) and not frame
            frame = ring.frame_select(nsel)
        if phase == 3 and rose and release is None and tick > QUARTERS * RESET_FRAMES * paths:
            release = tick
            rst_n = 1
        load = ring.loads(nsel)
        step = Step(tick, rst_n, nsel, frame, load, samples)
        if step[1:] != steps[-1][1:]:
            steps.append(step)
        tick += 1
    return steps


def write_stimulus(steps, path):
    def field(value, width, base):
        if value is None:
            return "x" * width
        return format(value, f"0{width}{base}")

    with open(path, "w") as out:
        for step in steps:
            word = None if step.samples is None else sum(s << (6 * k) for k, s in enumerate(step.samples))
            out.write(f"{step.tick} {field(step.rst_n, 1, 'b')} {field(step.nsel, 2, 'b')} "
                      f"{field(step.frame, 1, 'b')} {field(step.load, 4, 'b')} {field(word, 6, 'x')}\n")


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise ValueError(f"{path}: the trace does not end, the simulation stopped early")
    records = []
    for number, line in enumerate(lines[:-1], 1):
        match = RECORD.fullmatch(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable trace line {line!r}")
        records.append(Record(match[1], int(match[2]), match[3].lower()))
    return records


def path_codes(bits):
    # bits run from code[39] down to code[0]
    return [bits[len(bits) - demux.CELLS * (k + 1):len(bits) - demux.CELLS * k] for k in range(demux.PATHS)]


def expected_records(steps):
    model = demux.Demux()
    known = False
    expected = {}
    previous = steps[0]
    for step in steps:
        model.inputs(step.rst_n, step.nsel)
        known = known or not step.rst_n
        kinds = ["step"]
        if previous.rst_n and not step.rst_n:
            kinds.append("reset")
        frame = step.samples if step.frame and not previous.frame else None
        if frame is not None:
            kinds.append("frame")
        loads = [k for k in range(demux.PATHS) if (step.load >> k) & 1 and not (previous.load >> k) & 1]
        kinds += [f"load{k}" for k in loads]
        model.edges(frame, loads)
        for kind in kinds:
            expected[(kind, step.tick)] = model.outputs() if known else None
        previous = step
    return expected


def settled_at(steps):
    # last tick at which nsel changed or rst_n was low, for every step
    result = {}
    unsettled = 0
    previous = steps[0]
    for step in steps:
        if step.nsel != previous.nsel or not step.rst_n or not previous.rst_n:
            unsettled = step.tick
        result[step.tick] = unsettled
        previous = step
    return result


def compare(steps, records):
    expected = expected_records(steps)
    seen = {}
    failures = {"mismatch": 0, "missing": 0, "extra": 0, "latency": 0, "idle path": 0, "unchecked mode": 0}

    # every record against the model
    for record in records:
        key = (record.kind, record.tick)
        if key not in expected or key in seen:
            failures["extra"] += 1
            continue
        seen[key] = record
        codes = expected[key]
        if codes is None:
            continue
        for k, bits in enumerate(path_codes(record.bits)):
            if bits != format(codes[k], f"0{demux.CELLS}b"):
                failures["mismatch"] += 1
    failures["missing"] = sum(1 for key in expected if key not in seen)

    # latency: sample k of the frame written 1.5 + k slots before load[k]
    by_tick = {step.tick: step for step in steps}
    frames = {key[1] for key in expected if key[0] == "frame"}
    settled = settled_at(steps)
    checked = {step.nsel: 0 for step in steps}
    for (kind, tick), record in seen.items():
        if not kind.startswith("load"):
            continue
        k = int(kind[-1])
        nsel = by_tick[tick].nsel
        paths = demux.path_count(nsel)
        written = tick - (QUARTERS * k + QUARTERS + QUARTERS // 2)
        if k >= paths or settled[tick] >= written - SETTLED or written < SETTLED:
            continue
        checked[nsel] += 1
        codes = path_codes(record.bits)
        if written not in frames:
            failures["latency"] += 1
        elif codes[k] != format(demux.decode(by_tick[written].samples[k]), f"0{demux.CELLS}b"):
            failures["latency"] += 1
        failures["idle path"] += sum(1 for j in range(paths, demux.PATHS) if codes[j] != "0" * demux.CELLS)

    # a mode whose latency check compared nothing has not been checked
    failures["unchecked mode"] = sum(1 for count in checked.values() if count == 0)
    return failures, checked


def rising_edges(steps):
    # ticks of every rising clock edge, by clock name, in settled stretches of each nsel
    settled = settled_at(steps)
    edges = {}
    previous = steps[0]
    for step in steps:
        clocks = {"frame": step.frame and not previous.frame}
        for k in range(demux.PATHS):
            clocks[f"load{k}"] = (step.load >> k) & 1 and not (previous.load >> k) & 1
        for name, rose in clocks.items():
            if rose and settled[step.tick] < step.tick - SETTLED:
                edges.setdefault(step.nsel, {}).setdefault(name, []).append(step.tick)
        previous = step
    return edges


def transfers(steps):
    # shortest length in slots of every register transfer, for each nsel
    result = {}
    for nsel, edges in sorted(rising_edges(steps).items()):
        last = demux.path_count(nsel) - 1
        pairs = [("frame to rank", "frame", "frame"),
                 ("frame to last entry", "frame", "frame"),
                 ("last entry to shadow on load[0]", "frame", "load0"),
                 (f"shadow to load[{last}]", "load0", f"load{last}")]
        pairs += [(f"rank to load[{k}]", "frame", f"load{k}") for k in range(last)]
        lengths = []
        for name, launch, capture in pairs:
            captures = edges.get(capture, [])
            gaps = [next((c for c in captures if c > tick), None) for tick in edges.get(launch, [])]
            gaps = [c - tick for c, tick in zip(gaps, edges.get(launch, [])) if c is not None]
            if not gaps:
                raise ValueError(f"nsel {nsel:02b}: no {launch} edge followed by {capture}")
            lengths.append((name, min(gaps) / QUARTERS))
        result[nsel] = lengths
    return result


def unknown_bits(records):
    return sum(sum(1 for bit in record.bits if bit in "xz") for record in records)


def run(command, log, what):
    print(f"logic: {what}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode:
        sys.stdout.write(Path(log).read_text()[-4000:])
        raise RuntimeError(f"{what} failed with status {result.returncode}, see {log}")


def logic_bench(folder):
    stimulus_file = folder / "stimulus.txt"
    trace_file = folder / "trace.txt"
    steps = stimulus()
    write_stimulus(steps, stimulus_file)
    print(f"logic: {len(steps)} stimulus steps, seed {SEED}", flush=True)

    # Build and run the Verilator bench
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    binary = build / TOP
    # The replay loop skips its computed delay when the step is due, so no
    # delay is ever zero and Verilator's zero-delay scheduling can stay off.
    run(["verilator", "--binary", "--timing", "-j", "2", "--x-assign", "unique", "--x-initial", "unique",
         "--no-sched-zero-delay", "--top-module", TOP, "-Mdir", str(build), "-o", TOP, str(RTL), str(REPLAY)],
        folder / "verilator.log", "building the Verilator bench")
    if not binary.is_file():
        raise RuntimeError(f"Verilator wrote no {binary}")
    run([str(binary), f"+stimulus={stimulus_file}", f"+trace={trace_file}",
         "+verilator+seed+7", "+verilator+rand+reset+2"],
        folder / "replay.log", "running the Verilator bench")

    # Register transfers of the stimulus
    for nsel, lengths in transfers(steps).items():
        for name, slots in lengths:
            print(f"logic: N={demux.path_count(nsel)} (nsel {nsel:02b}) {name}, {slots:.2f} slot", flush=True)

    # Compare with the model
    records = read_trace(trace_file)
    failures, checked = compare(steps, records)
    print(f"logic: {len(records)} records", flush=True)
    for nsel, count in sorted(checked.items()):
        print(f"logic: nsel {nsel:02b}, {count} load edges under the latency check", flush=True)
    for name, count in failures.items():
        print(f"logic: {name} failures {count}", flush=True)
    return sum(failures.values())


def reset_test(folder):
    program = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(program), str(RTL), str(REPLAY)],
        folder / "iverilog.log", "building the Icarus reset test")
    total = 0
    for nsel in RESET_MODES:
        steps = reset_stimulus(nsel, SEED + nsel)
        stimulus_file = folder / f"reset_{nsel:02b}.txt"
        trace_file = folder / f"reset_{nsel:02b}_trace.txt"
        write_stimulus(steps, stimulus_file)
        run(["vvp", "-n", str(program), f"+stimulus={stimulus_file}", f"+trace={trace_file}"],
            folder / f"reset_{nsel:02b}.log", f"reset test, nsel {nsel:02b}")
        records = read_trace(trace_file)
        points = sum(1 for record in records if record.kind == "step")
        if points != len(steps):
            raise RuntimeError(f"reset test, nsel {nsel:02b}: {points} check points of {len(steps)}")
        frames = sum(1 for record in records if record.kind == "frame")
        unknowns = unknown_bits(records)
        print(f"logic: nsel {nsel:02b}, {len(records)} check points, {frames} frames, {unknowns} unknown bits",
              flush=True)
        total += unknowns
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp", "g++", "make"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is missing", file=sys.stderr)
            return 1
    try:
        failures = logic_bench(folder)
        unknowns = reset_test(folder)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
