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
        self.shadow = 0
        self.code = [0] * PATHS

    def inputs(self, rst_n, nsel):
        self.rst_n = rst_n
        self.nsel = nsel
        if not rst_n:
            self.clear()

    def edges(self, frame, loads):
        # Take every register's input before any of them moves, because
        # edges on the same step are simultaneous in the RTL.
        if not self.rst_n:
            return
        last = path_count(self.nsel) - 1
        rank, shadow = list(self.rank), self.shadow

        # rank on frame
        if frame is not None:
            active = path_count(self.nsel)
            self.rank = [decode(s) if k < active else 0 for k, s in enumerate(frame)]

        # path 0 and the shadow on load[0]
        if 0 in loads:
            self.code[0] = rank[0]
            self.shadow = rank[last]

        # paths 1 to 3, the last one from the shadow
        for k in loads:
            if k > 0:
                self.code[k] = shadow if k == last else rank[k]

    def outputs(self):
        # a path beyond N shows code 0 whatever its register holds
        active = path_count(self.nsel)
        return [code if k < active else 0 for k, code in enumerate(self.code)]
