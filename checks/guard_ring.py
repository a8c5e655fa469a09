"""Guard ring of P+ tap on VSS around the input pair of pseudoexp."""

import argparse
import os
import sys
import time

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard_ring: FAIL: the klayout Python module is missing ({error})")
    sys.exit(2)

PAIR_NETS = ("A", "IREF")
RING_NET = "VSS"

# sky130 GDS layers as Magic writes them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class CannotRun(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(x, y, dbu):
    return f"x = {um(x, dbu)} um, y = {um(y, dbu)} um"


def box_text(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to "
            f"({um(box.right, dbu)}, {um(box.top, dbu)}) um")


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CannotRun(f"cannot read GDS {path}: {message}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise CannotRun(f"{path} must have one top cell, it has {len(tops)} ({names})")
    return layout, tops[0]


def extract(layout, cell):
    # flat, so that every device and net shape lies in the one cell
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*number), name + "_label")
             for name, number in LABELS.items()}

    ndiff = (layer["diff"] & layer["nsdm"]) - layer["nwell"]
    ngate = ndiff & layer["poly"]
    nsd = ndiff - layer["poly"]
    ptap = (layer["tap"] & layer["psdm"]) - layer["nwell"]
    ntap = layer["tap"] & layer["nsdm"]
    psd = (layer["diff"] & layer["psdm"]) - layer["poly"]
    # a via 3 on a capacitor joins the top plate, not the metal 3 under it
    via3_top = layer["via3"] & layer["capm"]
    via3_bottom = layer["via3"] - layer["capm"]
    for name, region in (("ngate", ngate), ("nsd", nsd), ("ptap", ptap), ("ntap", ntap),
                         ("psd", psd), ("via3_top", via3_top), ("via3_bottom", via3_bottom)):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": nsd, "G": ngate, "P": layer["poly"]})

    stack = [
        (layer["poly"], layer["licon"]), (nsd, layer["licon"]), (ptap, layer["licon"]),
        (ntap, layer["licon"]), (psd, layer["licon"]), (layer["licon"], layer["li"]),
        (layer["li"], layer["mcon"]), (layer["mcon"], layer["met1"]),
        (layer["met1"], layer["via"]), (layer["via"], layer["met2"]),
        (layer["met2"], layer["via2"]), (layer["via2"], layer["met3"]),
        (layer["met3"], via3_bottom), (via3_bottom, layer["met4"]),
        (layer["capm"], via3_top), (via3_top, layer["met4"]),
    ]
    for lower, upper in stack:
        l2n.connect(lower, upper)
    for name in ("poly", "li", "met1", "met2", "met3", "met4", "capm"):
        l2n.connect(layer[name])
    for region in (nsd, ptap, ntap, psd):
        l2n.connect(region)
    for name, text in texts.items():
        l2n.connect(layer[name], text)
    l2n.extract_netlist()
    return l2n, layer, ndiff, ngate, ptap


def net_names(net):
    if net is None or not net.name:
        return []
    return [name for name in net.name.split(",") if name]


def pair_units(l2n, cell, ndiff, ngate):
    circuit = l2n.netlist().circuit_by_name(cell.name)
    dbu = l2n.internal_layout().dbu
    gates = list(ngate.merged().each())
    diffusions = ndiff.merged()
    units = []
    for device in circuit.each_device():
        gate_net = device.net_for_terminal(db.DeviceClassMOS3Transistor.TERMINAL_G)
        names = [name for name in net_names(gate_net) if name in PAIR_NETS]
        if not names:
            continue
        centre = device.trans.disp
        spot = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        gate = min(gates, key=lambda g: (not g.inside(spot), g.bbox().center().distance(spot)))
        body = (db.Region(gate) + diffusions.interacting(db.Region(gate))).merged()
        units.append({"nets": names, "net": "/".join(names), "body": body, "at": gate.bbox().center()})
    return units


class Ring:
    def __init__(self, polygon):
        self.polygon = polygon
        self.box = polygon.bbox()
        hull = db.Polygon(list(polygon.each_point_hull()))
        self.holes = db.Region(hull) - db.Region(polygon)
        self.free = (db.Region(self.box) - db.Region(polygon)).merged()
        self.outline = db.Region(self.box).edges()

    def status(self, unit):
        body = unit["body"]
        if not body.interacting(db.Region(self.box)).count():
            return "outside", []
        if not (body & db.Region(self.polygon)).is_empty():
            return "overlaps", []
        if (body - self.holes).is_empty():
            return "enclosed", []
        gaps = []
        for part in self.free.interacting(body).each():
            gaps.extend(openings(db.Region(part).edges() & self.outline))
        return ("open", gaps) if gaps else ("outside", [])


def openings(edges):
    """Centres of the runs of outline edges that meet end to end, so that a
    gap at a corner counts once."""
    runs = []
    for edge in edges.merged().each():
        box, ends = edge.bbox(), {edge.p1, edge.p2}
        for run in [run for run in runs if run[1] & ends]:
            box += run[0]
            ends |= run[1]
            runs.remove(run)
        runs.append((box, ends))
    return [box.center() for box, _ in runs]


def ring_net(l2n, ptap, ring):
    piece = ring.polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    dbu = l2n.internal_layout().dbu
    x = sum(p.x for p in points) / len(points) * dbu
    y = sum(p.y for p in points) / len(points) * dbu
    return l2n.probe_net(ptap, db.DPoint(x, y))


def check(path, cell_name):
    start = time.perf_counter()
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    l2n, layer, ndiff, ngate, ptap = extract(layout, cell)
    findings = []

    labelled = set()
    for net in l2n.netlist().circuit_by_name(cell.name).each_net():
        labelled.update(net_names(net))
    units = pair_units(l2n, cell, ndiff, ngate)
    for name in PAIR_NETS:
        if name not in labelled:
            findings.append(f"no net is labelled {name}, so the input pair cannot be found")
        elif not any(name in unit["nets"] for unit in units):
            findings.append(f"no input pair: no NMOS device has its gate on {name}")
    if findings:
        return findings, None, time.perf_counter() - start

    counts = ", ".join(f"{sum(1 for unit in units if name in unit['nets'])} with gate on {name}"
                       for name in PAIR_NETS)
    # taps that meet only at a corner are not joined: a ring closed by a
    # corner point is open
    rings = [Ring(polygon) for polygon in ptap.merged(True, 0).each()]
    candidates = []
    for ring in rings:
        statuses = [ring.status(unit) for unit in units]
        enclosed = sum(1 for state, _ in statuses if state == "enclosed")
        near = sum(1 for state, _ in statuses if state != "outside")
        if near:
            candidates.append((enclosed, near, -ring.box.area(), ring, statuses))
    if not candidates:
        findings.append(f"no P+ tap ring surrounds the input pair ({counts})")
        return findings, None, time.perf_counter() - start

    candidates.sort(key=lambda item: (item[0], item[1], item[2]), reverse=True)
    enclosed, near, _, ring, statuses = candidates[0]
    where = box_text(ring.box, dbu)

    gaps = {}
    for unit, (state, spots) in zip(units, statuses):
        if state == "open":
            for spot in spots:
                gaps.setdefault((spot.x, spot.y), []).append(unit)
    for (x, y) in sorted(gaps):
        findings.append(f"gap in the P+ ring at {point_text(x, y, dbu)}"
                        f" (ring {where}, {len(gaps[(x, y)])} units of the pair open to it)")
    for index, (unit, (state, _)) in enumerate(zip(units, statuses)):
        at = unit["at"]
        if state == "outside":
            others = [other for _, _, _, other, other_statuses in candidates[1:]
                      if other_statuses[index][0] == "enclosed"]
            if others:
                findings.append(f"unit with gate on {unit['net']} at {point_text(at.x, at.y, dbu)}"
                                f" is enclosed by another ring ({box_text(others[0].box, dbu)}),"
                                f" not by the ring around the rest of the pair ({where})")
            else:
                findings.append(f"unit with gate on {unit['net']} at {point_text(at.x, at.y, dbu)}"
                                f" lies outside the ring ({where})")
        elif state == "overlaps":
            findings.append(f"unit with gate on {unit['net']} at {point_text(at.x, at.y, dbu)}"
                            f" overlaps the ring ({where})")

    net = ring_net(l2n, ptap, ring)
    names = net_names(net)
    if net is None:
        findings.append(f"the ring ({where}) is on no net")
    elif names != [RING_NET]:
        shown = ",".join(names) if names else f"an unlabelled net {net.expanded_name()}"
        findings.append(f"the ring ({where}) is on {shown}, not {RING_NET}")
    if net is not None and l2n.shapes_of_net(net, layer["met1"], True).is_empty():
        findings.append(f"the ring ({where}) is not contacted to metal")

    summary = (f"one closed P+ tap ring on {RING_NET}, {where}, encloses all {len(units)}"
               f" units of the input pair ({counts})")
    return findings, summary, time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(
        description="one closed ring of P+ tap on VSS, contacted to metal, around every NMOS "
                    "device whose gate is on the net labelled A or IREF",
        epilog="exit status: 0 pass, 1 the layout fails, 2 the check cannot run")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, the single top cell by default")
    options = parser.parse_args()

    try:
        findings, summary, seconds = check(options.gds, options.cell)
    except CannotRun as error:
        print(f"guard_ring: FAIL: {error}")
        return 2
    for finding in findings:
        print(f"guard_ring: {finding}")
    if findings:
        count = f"{len(findings)} finding" + ("s" if len(findings) > 1 else "")
        print(f"guard_ring: FAIL: {count} on {options.gds} ({seconds:.2f} s)")
        return 1
    print(f"guard_ring: {summary}")
    print(f"guard_ring: PASS on {options.gds} ({seconds:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
