"""Small layouts for tests/guard_ring.test, in nm on a 1 nm database unit.

    $PYTHON_EXE tests/cases/guard_ring_cases.py build/guard_ring

cases.tsv beside the GDS files gives the centre of every gap drawn.
"""

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "met1_label": (68, 5),
}
TAP = 600
IMPLANT = 125


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("guard_case")
        self.gaps = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["met1_label"])).insert(db.Text(text, x, y))

    def contact(self, x, y, metal=True):
        self.box("licon", x - 85, y - 85, x + 85, y + 85)
        self.box("li", x - 200, y - 200, x + 200, y + 200)
        if metal:
            self.box("mcon", x - 85, y - 85, x + 85, y + 85)
            self.box("met1", x - 200, y - 200, x + 200, y + 200)

    def nmos(self, x, y, net, width=900, length=1000):
        # source and drain of 400 nm, the gate contacted above the diffusion
        self.box("diff", x, y, x + 800 + length, y + width)
        self.box("nsdm", x - IMPLANT, y - IMPLANT, x + 800 + length + IMPLANT, y + width + IMPLANT)
        self.box("poly", x + 400, y - 150, x + 400 + length, y + width + 500)
        centre = x + 400 + length // 2
        self.contact(centre, y + width + 300)
        if net:
            self.label(net, centre, y + width + 300)

    def ring(self, x1, y1, x2, y2, net="VSS", gap=None, cut=None, metal=True, kind="p"):
        """A ring of tap squares; gap leaves out the square at that centre and
        cut splits the square at that centre with a 5 nm slit across the ring."""
        implant = "psdm" if kind == "p" else "nsdm"
        squares = []
        for x in range(x1, x2, TAP):
            squares.append((x, y1, "x"))
            squares.append((x, y2 - TAP, "x"))
        for y in range(y1 + TAP, y2 - TAP, TAP):
            squares.append((x1, y, "y"))
            squares.append((x2 - TAP, y, "y"))
        for x, y, along in squares:
            centre = (x + TAP // 2, y + TAP // 2)
            if gap == centre:
                self.gaps.append(centre)
                continue
            self.box(implant, x - IMPLANT, y - IMPLANT, x + TAP + IMPLANT, y + TAP + IMPLANT)
            if cut == centre:
                self.gaps.append(centre)
                if along == "x":
                    self.box("tap", x, y, centre[0] - 2, y + TAP)
                    self.box("tap", centre[0] + 3, y, x + TAP, y + TAP)
                else:
                    self.box("tap", x, y, x + TAP, centre[1] - 2)
                    self.box("tap", x, centre[1] + 3, x + TAP, y + TAP)
            else:
                self.box("tap", x, y, x + TAP, y + TAP)
            self.box("licon", centre[0] - 85, centre[1] - 85, centre[0] + 85, centre[1] + 85)
            if metal:
                self.box("mcon", centre[0] - 85, centre[1] - 85, centre[0] + 85, centre[1] + 85)

        # local interconnect and metal 1 run on over a gap
        sides = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
                 (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
        for side in sides:
            self.box("li", *side)
            if metal:
                self.box("met1", *side)
        if kind == "n":
            for side in sides:
                self.box("nwell", side[0] - 200, side[1] - 200, side[2] + 200, side[3] + 200)
        if metal and net:
            self.label(net, x1 + TAP // 2, y1 + TAP // 2)

    def pair(self, names=("A", "IREF")):
        first, second = names
        self.nmos(1500, 1500, first)
        self.nmos(5000, 1500, first)
        self.nmos(1500, 4000, second)
        self.nmos(5000, 4000, second)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def cases():
    made = []

    def case(name):
        made.append(Case(name))
        return made[-1]

    # the pair in a ring from (0, 0) to (12, 7.2) um, inner edge 0.6 um in
    c = case("clean")
    c.pair()
    c.ring(0, 0, 12000, 7200)

    c = case("gap_right")
    c.pair()
    c.ring(0, 0, 12000, 7200, gap=(11700, 3300))

    c = case("gap_bottom")
    c.pair()
    c.ring(0, 0, 12000, 7200, gap=(8100, 300))

    c = case("gap_corner")
    c.pair()
    c.ring(0, 0, 12000, 7200, gap=(11700, 6900))

    c = case("cut_top")
    c.pair()
    c.ring(0, 0, 12000, 7200, cut=(6300, 6900))

    c = case("wrong_net")
    c.pair()
    c.ring(0, 0, 12000, 7200, net="VDD")

    c = case("unlabelled")
    c.pair()
    c.ring(0, 0, 12000, 7200, net=None)

    c = case("no_metal")
    c.pair()
    c.ring(0, 0, 12000, 7200, metal=False)

    c = case("n_ring")
    c.pair()
    c.ring(0, 0, 12000, 7200, kind="n")

    c = case("no_ring")
    c.pair()

    c = case("outside")
    c.nmos(1500, 1500, "A")
    c.nmos(5000, 1500, "A")
    c.nmos(1500, 4000, "IREF")
    c.nmos(14000, 4000, "IREF")
    c.ring(0, 0, 12000, 7200)

    # one unit 5 nm into the ring and one 5 nm clear of it
    c = case("overlap")
    c.pair()
    c.nmos(9605, 1500, "IREF")
    c.ring(0, 0, 12000, 7200)

    c = case("clear")
    c.pair()
    c.nmos(9595, 1500, "IREF")
    c.ring(0, 0, 12000, 7200)

    # each half of the pair in a closed ring of its own
    c = case("second_ring")
    c.nmos(1500, 1500, "A")
    c.nmos(1500, 4000, "A")
    c.ring(0, 0, 4800, 7200)
    c.nmos(7500, 1500, "IREF")
    c.nmos(7500, 4000, "IREF")
    c.ring(6000, 0, 10800, 7200)

    # three units in the large ring and one in the small, in both orders
    c = case("rings_large_first")
    c.nmos(1500, 1500, "A")
    c.nmos(5000, 1500, "A")
    c.nmos(5000, 4000, "IREF")
    c.ring(0, 0, 12000, 7200)
    c.nmos(14700, 1500, "IREF")
    c.ring(13200, 0, 18000, 4200)

    c = case("rings_small_first")
    c.nmos(1500, 1500, "IREF")
    c.ring(0, 0, 4800, 4200)
    c.nmos(7500, 1500, "A")
    c.nmos(11000, 1500, "A")
    c.nmos(7500, 4000, "IREF")
    c.ring(6000, 0, 18000, 7200)

    c = case("no_label_A")
    c.pair(names=("B", "IREF"))
    c.ring(0, 0, 12000, 7200)

    c = case("no_gate_on_A")
    c.pair(names=(None, "IREF"))
    c.box("met1", 8000, 5000, 8400, 5400)
    c.label("A", 8200, 5200)
    c.ring(0, 0, 12000, 7200)

    c = case("two_tops")
    c.pair()
    c.ring(0, 0, 12000, 7200)
    c.layout.create_cell("stray")

    return made


def main():
    if len(sys.argv) != 2:
        print("usage: guard_ring_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cases.tsv"), "w") as table:
        table.write("case\tgap_x_um\tgap_y_um\n")
        for case in cases():
            case.write(folder)
            for x, y in case.gaps:
                table.write(f"{case.name}\t{x / 1000:.3f}\t{y / 1000:.3f}\n")
    with open(os.path.join(folder, "unreadable.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    open(os.path.join(folder, "empty.gds"), "w").close()
    with open(os.path.join(folder, "clean.gds"), "rb") as handle:
        stream = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(stream[:len(stream) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
