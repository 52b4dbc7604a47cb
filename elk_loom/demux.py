"""elk_demux model"""

PATHS = 4
CELLS = 10


def path_count(nsel):
    return {0b00: 2, 0b01: 3}.get(nsel, 4)


def decode(sample):
    # binary cells, then thermometer cell j set when sample[5:3] > j
    cells = sample & 0b111
    for j in range(7):
        if (sample >> 3) > j:
            cells |= 1 << (3 + j)
    return cells


def join(codes):
    return sum(code << (CELLS * k) for k, code in enumerate(codes))


def split(word):
    return [(word >> (CELLS * k)) & ((1 << CELLS) - 1) for k in range(PATHS)]


class Demux:
    def __init__(self):
        self.rst_n = 0
        self.nsel = 0
        self.clear()

    def clear(self):
        self.rank = [0] * PATHS
        self.last_entry = 0
        self.shadow = 0
        self.code = [0] * PATHS

    def inputs(self, rst_n, nsel):
        self.rst_n = rst_n
        self.nsel = nsel
        if not rst_n:
            self.clear()

        # a path beyond N is held at code 0 through its register's reset
        for k in range(path_count(nsel), PATHS):
            self.code[k] = 0

    def edges(self, frame, loads):
        # Take every register's input before any of them moves, because
        # edges on the same step are simultaneous in the RTL.
        if not self.rst_n:
            return
        active = path_count(self.nsel)
        last = active - 1
        rank, last_entry, shadow = list(self.rank), self.last_entry, self.shadow

        # rank and the last path's entry on frame, in the mode of that edge
        if frame is not None:
            self.rank = [decode(s) if k < active else 0 for k, s in enumerate(frame)]
            self.last_entry = decode(frame[last])

        # path 0 and the shadow on load[0]
        if 0 in loads:
            self.code[0] = rank[0]
            self.shadow = last_entry

        # paths 1 to 3, the last one and path 3 from the shadow
        for k in loads:
            if 0 < k < active:
                self.code[k] = shadow if k in (last, PATHS - 1) else rank[k]

    def outputs(self):
        return list(self.code)
