import math
import os
import sys

import klayout.db as db

# The DAC array's segments are read back from the drawn GDS: the devices and nets are extracted,
# each unit (an nfet of L = 8 um) is given to the segment whose switch gate carries its bit, and
# each segment's centroid is compared with the centre of the array of unit places.

UNIT_LENGTH = 8.0
SEGMENT_UNITS = {"S0": 1, "S1": 2, "S2": 4, "S3": 8, "S4": 16, "S5": 32, "half": 2}
SWITCH_GATES = {**{f"B{k}": f"S{k}" for k in range(6)}, **{f"BB{k}": f"S{k}" for k in range(6)},
                "H": "half", "HB": "half"}
# A segment of two or more units is placed symmetrically about the centre, so its centroid lies
# on it to the drawing grid. The single LSB unit sits in a place next to the centre.
TOLERANCE_UM = 0.01
LSB_PLACES = 1.0


class CentroidError(Exception):
    pass


def extract(path):
    if not os.path.isfile(path):
        raise CentroidError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CentroidError(f"{path} is not a readable layout: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path} has {len(tops)} top cells")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))

    def layer(number, datatype, name):
        return l2n.make_polygon_layer(layout.layer(number, datatype), name)

    diff = layer(65, 20, "diff")
    poly = layer(66, 20, "poly")
    nsdm = layer(93, 44, "nsdm")
    licon = layer(66, 44, "licon")
    li = layer(67, 20, "li")
    mcon = layer(67, 44, "mcon")
    met1 = layer(68, 20, "met1")
    via = layer(68, 44, "via")
    met2 = layer(69, 20, "met2")
    labels = {name: l2n.make_text_layer(layout.layer(number, 5), f"{name}_label")
              for name, number in (("li", 67), ("met1", 68), ("met2", 69))}

    gate = poly & diff & nsdm
    source_drain = (diff - poly) & nsdm
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": poly})

    for conductor in (source_drain, poly, licon, li, mcon, met1, via, met2):
        l2n.connect(conductor)
    for lower, upper in ((source_drain, licon), (poly, licon), (licon, li), (li, mcon), (mcon, met1),
                         (met1, via), (via, met2)):
        l2n.connect(lower, upper)
    l2n.connect(li, labels["li"])
    l2n.connect(met1, labels["met1"])
    l2n.connect(met2, labels["met2"])
    l2n.extract_netlist()
    circuits = list(l2n.netlist().each_circuit_top_down())
    if not circuits:
        raise CentroidError(f"{path} holds no circuit")
    return l2n, circuits[0]


def terminals(device):
    names = {}
    for terminal in device.device_class().terminal_definitions():
        net = device.net_for_terminal(terminal.id())
        names[terminal.name] = net.expanded_name() if net else ""
    return names


def segments(circuit):
    """Each segment's unit positions in um, and every unit place (dummies too)."""
    node_of = {}
    for device in circuit.each_device():
        if device.parameter("L") >= UNIT_LENGTH - 1e-6:
            continue
        pins = terminals(device)
        if pins["G"] in SWITCH_GATES:
            for side in ("S", "D"):
                if pins[side] not in ("OUTP", "OUTN"):
                    node_of[pins[side]] = SWITCH_GATES[pins["G"]]

    units = []
    for device in circuit.each_device():
        if device.parameter("L") < UNIT_LENGTH - 1e-6:
            continue
        where = device.trans.disp
        units.append((where.x, where.y, terminals(device)))

    # The half-step cell's lower unit reaches the switch only through the upper one.
    for _ in range(2):
        for _, _, pins in units:
            nodes = [pins[side] for side in ("S", "D") if pins[side] != "VSS"]
            known = [node_of[node] for node in nodes if node in node_of]
            for node in nodes:
                if known and node not in node_of:
                    node_of[node] = known[0]

    found = {name: [] for name in SEGMENT_UNITS}
    places = []
    for x, y, pins in units:
        places.append((x, y))
        nodes = [pins[side] for side in ("S", "D") if pins[side] != "VSS"]
        if not nodes and pins["G"] == "VSS":
            continue
        if pins["G"] != "VB":
            raise CentroidError(f"unit at ({x:.3f}, {y:.3f}) um has its gate on {pins['G'] or 'no net'}, not VB")
        names = {node_of.get(node) for node in nodes}
        if len(names) != 1 or None in names:
            raise CentroidError(f"unit at ({x:.3f}, {y:.3f}) um is on no segment: {nodes}")
        found[names.pop()].append((x, y))
    return found, places


def check(path):
    l2n, circuit = extract(path)
    found, places = segments(circuit)
    if not places:
        raise CentroidError(f"{path} holds no unit of L = {UNIT_LENGTH} um")
    xs = sorted({x for x, _ in places})
    ys = sorted({y for _, y in places})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    pitch_x = min((b - a for a, b in zip(xs, xs[1:])), default=0.0)
    pitch_y = min((b - a for a, b in zip(ys, ys[1:])), default=0.0)

    failures = []
    rows = []
    for name, count in SEGMENT_UNITS.items():
        positions = found[name]
        if len(positions) != count:
            failures.append(f"{name} has {len(positions)} units, not {count}")
            continue
        dx = sum(x for x, _ in positions) / count - centre[0]
        dy = sum(y for _, y in positions) / count - centre[1]
        if count == 1:
            held = abs(dx) <= LSB_PLACES * pitch_x + 1e-6 and abs(dy) <= LSB_PLACES * pitch_y + 1e-6
            bound = f"{LSB_PLACES:g} place"
        else:
            held = math.hypot(dx, dy) <= TOLERANCE_UM
            bound = f"{TOLERANCE_UM} um"
        rows.append(f"{name}: {count} units, centroid offset ({dx:+.3f}, {dy:+.3f}) um, bound {bound}")
        if not held:
            failures.append(f"{name} centroid is ({dx:+.3f}, {dy:+.3f}) um from the centre")
    return rows, failures, centre


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_array.gds"
    try:
        rows, failures, centre = check(path)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    print(f"array centre at ({centre[0]:.3f}, {centre[1]:.3f}) um")
    for row in rows:
        print(row)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"centroid failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
