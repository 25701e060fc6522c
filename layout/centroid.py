import math
import os
import sys

import klayout.db as db

# DAC ARRAY
# Each unit (an nfet of L = 8 um) is given to the segment whose switch gate carries its bit, and
# each segment's centroid is compared with the centre of the array of unit places.
UNIT_LENGTH = 8.0
SEGMENT_UNITS = {"S0": 1, "S1": 2, "S2": 4, "S3": 8, "S4": 16, "S5": 32, "half": 2}
SWITCH_GATES = {**{f"B{k}": f"S{k}" for k in range(6)}, **{f"BB{k}": f"S{k}" for k in range(6)},
                "H": "half", "HB": "half"}
# A segment of two or more units is placed symmetrically about the centre, so its centroid lies
# on it to the drawing grid. The single LSB unit sits in a place next to the centre.
TOLERANCE_UM = 0.01
LSB_PLACES = 1.0

# MIXER CORE
# Gm row devices are the nfets of L = 0.18 um, switch fingers those of L = 0.15 um, and loads the
# poly resistors; each group is known by its nets. The row's, quad's and load row's centres are
# the middle of all their places, dummies included. Groups placed symmetrically are held to
# TOLERANCE_UM. Five Gm units and three bias units can't both be centred with the diode on the
# centre place, so the diode is held to one place. The replica's three neighbouring strips can
# only be centred on a strip, so half a strip pitch tells centred from one strip off.
GM_LENGTH = 0.18
GM_ROLES = {"gm": 5, "diode": 1, "k": 2, "dummy": None}
GM_NAMES = {"gm": "Gm units", "diode": "reference diode", "k": "K units", "dummy": "dummies"}
DIODE_PLACES = 1.0
LENGTH_TOLERANCE_UM = 0.005
SWITCH_LENGTH = 0.15
SWITCH_FINGERS = 4
LOAD_STRIPS = 4
REPLICA_STRIPS = 3
REPLICA_PLACES = 0.5

# LO DIVIDER
# The clock pair's fingers are the nfets of L = 0.3 um and W = 16 um, dummies included. CKP and CKN
# are the bottom plates of the caps whose top plates carry INP and INN. Each clock net's fingers are
# held to the middle of the pair's places. The latches are mirror images when every device on a
# latch net (or IBIAS) has a twin of its size at its reflection through the cell's axis, on the
# mirrored nets. The slave's outputs follow the master's by a quarter period, so the master's I
# nets map to Q and its Q nets to the opposite I.
CLOCK_LENGTH = 0.3
CLOCK_WIDTH = 16.0
CLOCK_FINGERS = 24
MIRROR_NETS = {"IP": "QP", "IN": "QN", "QP": "IN", "QN": "IP", "CKP": "CKN", "CKN": "CKP"}
LATCH_NETS = {"IBIAS", "CKP", "CKN", "IP", "IN", "QP", "QN"}
CAP_PORTS = {"INP": "CKP", "INN": "CKN"}


class CentroidError(Exception):
    pass


def read(path):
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
    return layout, tops[0]


def extract(layout, top, path):
    """MOS devices and poly and n-diffusion resistors with their nets, wired from diffusion up to
    met3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype, name):
        return l2n.make_polygon_layer(layout.layer(number, datatype), name)

    diff = layer(65, 20, "diff")
    poly = layer(66, 20, "poly")
    marker = layer(66, 13, "poly_res")
    diff_marker = layer(65, 13, "diff_res")
    nsdm = layer(93, 44, "nsdm")
    licon = layer(66, 44, "licon")
    li = layer(67, 20, "li")
    mcon = layer(67, 44, "mcon")
    met1 = layer(68, 20, "met1")
    via = layer(68, 44, "via")
    met2 = layer(69, 20, "met2")
    via2 = layer(69, 44, "via2")
    met3 = layer(70, 20, "met3")
    labels = {name: l2n.make_text_layer(layout.layer(number, 5), f"{name}_label")
              for name, number in (("li", 67), ("met1", 68), ("met2", 69))}

    wire = poly - marker
    body = poly & marker
    gate = wire & diff & nsdm
    diff_body = (diff & diff_marker) - wire
    source_drain = (diff - wire - diff_marker) & nsdm
    for region, name in ((wire, "wire"), (body, "body"), (gate, "gate"), (source_drain, "source_drain"),
                         (diff_body, "diff_body")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": wire})
    # A sheet resistance of one, so R counts squares
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": wire})
    l2n.extract_devices(db.DeviceExtractorResistor("RESND", 1.0), {"R": diff_body, "C": source_drain})

    conductors = (source_drain, wire, licon, li, mcon, met1, via, met2, via2, met3)
    for conductor in conductors:
        l2n.connect(conductor)
    for lower, upper in zip(conductors[2:], conductors[3:]):
        l2n.connect(lower, upper)
    l2n.connect(source_drain, licon)
    l2n.connect(wire, licon)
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


def mos_devices(circuit):
    return [device for device in circuit.each_device() if device.device_class().name == "NMOS"]


def segments(circuit):
    """Each segment's unit positions in um, and every unit place (dummies too)."""
    node_of = {}
    for device in mos_devices(circuit):
        if device.parameter("L") >= UNIT_LENGTH - 1e-6:
            continue
        pins = terminals(device)
        if pins["G"] in SWITCH_GATES:
            for side in ("S", "D"):
                if pins[side] not in ("OUTP", "OUTN"):
                    node_of[pins[side]] = SWITCH_GATES[pins["G"]]

    units = []
    for device in mos_devices(circuit):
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


def offset(positions, centre):
    count = len(positions)
    return (sum(x for x, _ in positions) / count - centre[0], sum(y for _, y in positions) / count - centre[1])


def judge(rows, failures, name, positions, centre, bound, what="units", bound_text=None):
    """One centroid row: the group's offset from the centre against a bound in um."""
    dx, dy = offset(positions, centre)
    if len(positions) == 1:
        what = what[:-1]
    rows.append(f"{name}: {len(positions)} {what}, centroid offset ({dx:+.3f}, {dy:+.3f}) um, "
                f"bound {bound_text or f'{bound:g} um'}")
    if math.hypot(dx, dy) > bound + 1e-6:
        failures.append(f"{name} centroid is ({dx:+.3f}, {dy:+.3f}) um from the centre")


def middle(positions):
    xs = [x for x, _ in positions]
    ys = [y for _, y in positions]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def pitch(values):
    values = sorted(set(round(value, 4) for value in values))
    return min((b - a for a, b in zip(values, values[1:])), default=0.0)


# DAC ARRAY

def check_dac(circuit):
    found, places = segments(circuit)
    if not places:
        raise CentroidError(f"no unit of L = {UNIT_LENGTH} um")
    centre = middle(places)
    pitch_x = pitch(x for x, _ in places)
    pitch_y = pitch(y for _, y in places)

    rows = [f"array centre at ({centre[0]:.3f}, {centre[1]:.3f}) um"]
    failures = []
    for name, count in SEGMENT_UNITS.items():
        positions = found[name]
        if len(positions) != count:
            failures.append(f"{name} has {len(positions)} units, not {count}")
            continue
        if count > 1:
            judge(rows, failures, name, positions, centre, TOLERANCE_UM)
            continue
        dx, dy = offset(positions, centre)
        rows.append(f"{name}: 1 unit, centroid offset ({dx:+.3f}, {dy:+.3f}) um, bound {LSB_PLACES:g} place")
        if abs(dx) > LSB_PLACES * pitch_x + 1e-6 or abs(dy) > LSB_PLACES * pitch_y + 1e-6:
            failures.append(f"{name} centroid is ({dx:+.3f}, {dy:+.3f}) um from the centre")
    return rows, failures


# MIXER CORE

def gm_units(layout, top, circuit):
    """Every device of the Gm row, left to right, as (role, x, y, SA, SB) in um. SA and SB are the
    distances from the gate's left and right edges to the ends of its diffusion."""
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    found = []
    for device in mos_devices(circuit):
        if abs(device.parameter("L") - GM_LENGTH) > 1e-3:
            continue
        pins = terminals(device)
        nets = {pins["S"], pins["D"]}
        if pins["G"] == "RF" and nets == {"SW", "VSS"}:
            role = "gm"
        elif pins["G"] == "GB" and nets == {"DS", "VSS"}:
            role = "diode"
        elif pins["G"] == "GB" and nets == {"KD", "KS"}:
            role = "k"
        elif pins["G"] == "VSS" and nets == {"VSS"}:
            role = "dummy"
        else:
            raise CentroidError(f"Gm row device at {device.trans.disp} is on {pins}")
        where = device.trans.disp
        gate = db.DBox(where.x - GM_LENGTH / 2, where.y - 0.01, where.x + GM_LENGTH / 2, where.y + 0.01)
        pieces = [polygon.bbox().to_dtype(layout.dbu) for polygon in diffusion.each()
                  if polygon.bbox().to_dtype(layout.dbu).contains(gate.center())]
        if len(pieces) != 1:
            raise CentroidError(f"Gm row device at {where} lies on {len(pieces)} diffusions")
        found.append((role, where.x, where.y, gate.left - pieces[0].left, pieces[0].right - gate.right))
    return sorted(found, key=lambda unit: unit[1])


def check_gm_row(units, rows, failures):
    if not units:
        failures.append(f"no Gm row device of L = {GM_LENGTH} um")
        return
    everything = [(x, y) for _, x, y, _, _ in units]
    centre = middle(everything)
    place = pitch(x for x, _ in everything)
    rows.append(f"Gm row centre at ({centre[0]:.3f}, {centre[1]:.3f}) um, place {place:.3f} um")
    groups = {role: [(x, y) for kind, x, y, _, _ in units if kind == role] for role in GM_ROLES}
    for role, count in GM_ROLES.items():
        if count is not None and len(groups[role]) != count:
            failures.append(f"{GM_NAMES[role]} has {len(groups[role])} units, not {count}")
            return
    judge(rows, failures, GM_NAMES["gm"], groups["gm"], centre, TOLERANCE_UM)
    judge(rows, failures, "bias units (diode and K units)", groups["diode"] + groups["k"], centre, TOLERANCE_UM)
    judge(rows, failures, GM_NAMES["diode"], groups["diode"], centre, DIODE_PLACES * place,
          bound_text=f"{DIODE_PLACES:g} place")

    lengths = [(sa, sb) for kind, _, _, sa, sb in units if kind != "dummy"]
    spread = max(max(abs(sa - lengths[0][0]), abs(sb - lengths[0][1])) for sa, sb in lengths)
    rows.append(f"Gm row diffusion: SA {lengths[0][0]:.3f} um and SB {lengths[0][1]:.3f} um, "
                f"largest difference {spread:.3f} um over {len(lengths)} units, bound {LENGTH_TOLERANCE_UM} um")
    if spread > LENGTH_TOLERANCE_UM:
        failures.append(f"Gm row units differ by {spread:.3f} um in SA or SB")


def check_quad(circuit, rows, failures):
    fingers = {"LOP": [], "LON": [], "VSS": []}
    for device in mos_devices(circuit):
        if abs(device.parameter("L") - SWITCH_LENGTH) > 1e-3:
            continue
        gate = terminals(device)["G"]
        if gate not in fingers:
            raise CentroidError(f"switch quad device at {device.trans.disp} has its gate on {gate}")
        fingers[gate].append((device.trans.disp.x, device.trans.disp.y))
    everything = [place for group in fingers.values() for place in group]
    if not everything:
        failures.append(f"no switch device of L = {SWITCH_LENGTH} um")
        return
    centre = middle(everything)
    rows.append(f"switch quad centre at ({centre[0]:.3f}, {centre[1]:.3f}) um")
    for gate, name in (("LOP", "xswp"), ("LON", "xswn")):
        if len(fingers[gate]) != SWITCH_FINGERS:
            failures.append(f"{name} has {len(fingers[gate])} fingers, not {SWITCH_FINGERS}")
            continue
        judge(rows, failures, name, fingers[gate], centre, TOLERANCE_UM, "fingers")


def check_loads(circuit, rows, failures):
    strips = {"OUTP": [], "OUTN": [], "replica": [], "dummy": []}
    replica_nets = []
    for device in circuit.each_device():
        if device.device_class().name != "RES":
            continue
        pins = terminals(device)
        nets = {pins["A"], pins["B"]}
        where = (device.trans.disp.x, device.trans.disp.y)
        if len(nets) == 1:
            strips["dummy"].append(where)
        elif nets in ({"VDD", "OUTP"}, {"VDD", "OUTN"}):
            strips[(nets - {"VDD"}).pop()].append(where)
        else:
            strips["replica"].append(where)
            replica_nets.append(nets)
    everything = [place for group in strips.values() for place in group]
    if not everything:
        failures.append("no load strip")
        return
    centre = middle(everything)
    strip_pitch = pitch(x for x, _ in everything)
    rows.append(f"load row centre at ({centre[0]:.3f}, {centre[1]:.3f}) um, strip pitch {strip_pitch:.3f} um")
    for name in ("OUTP", "OUTN"):
        if len(strips[name]) != LOAD_STRIPS:
            failures.append(f"{name} loads have {len(strips[name])} strips, not {LOAD_STRIPS}")
            continue
        judge(rows, failures, f"{name} loads", strips[name], centre, TOLERANCE_UM, "strips")

    # The replica is a chain from VDD to REP through two nets of its own.
    ends = [net for nets in replica_nets for net in nets]
    inner = {net for net in ends if net not in ("VDD", "REP")}
    chain = (len(replica_nets) == REPLICA_STRIPS and ends.count("VDD") == 1 and ends.count("REP") == 1
             and len(inner) == REPLICA_STRIPS - 1 and all(ends.count(net) == 2 for net in inner))
    if not chain:
        failures.append(f"replica strips are not one chain from VDD to REP: {replica_nets}")
        return
    judge(rows, failures, "replica", strips["replica"], centre, REPLICA_PLACES * strip_pitch, "strips",
          f"{REPLICA_PLACES:g} strip pitch")


def check_mixer(layout, top, circuit):
    rows, failures = [], []
    check_gm_row(gm_units(layout, top, circuit), rows, failures)
    check_quad(circuit, rows, failures)
    check_loads(circuit, rows, failures)
    return rows, failures


# LO DIVIDER

def clock_nets(layout, top, l2n):
    """The extracted names of CKP and CKN, found under the INP and INN labels on met4."""
    capm = db.Region(top.begin_shapes_rec(layout.layer(89, 44))).merged()
    plates = [polygon.bbox().to_dtype(layout.dbu) for polygon in capm.each()]
    names = {}
    for found in top.begin_shapes_rec(layout.layer(71, 5)):
        text = found.shape()
        if not text.is_text() or text.text_string not in CAP_PORTS:
            continue
        port = text.text_string
        where = found.dtrans() * text.dtext.trans.disp.to_p()
        inside = [plate for plate in plates if plate.contains(where)]
        if len(inside) != 1:
            raise CentroidError(f"the {port} label lies on {len(inside)} caps")
        net = l2n.probe_net(l2n.layer_by_name("met3"), inside[0].center())
        if net is None:
            raise CentroidError(f"the cap under {port} has no bottom plate on met3")
        names[CAP_PORTS[port]] = net.expanded_name()
    for port, clock in CAP_PORTS.items():
        if clock not in names:
            raise CentroidError(f"no cap carries the {port} label on met4")
    if names["CKP"] == names["CKN"]:
        raise CentroidError("CKP and CKN are one net")
    return names


def check_clock_pair(circuit, names, rows, failures):
    fingers = {"CKP": [], "CKN": [], "dummy": []}
    clock_of = {net: clock for clock, net in names.items()}
    for device in mos_devices(circuit):
        if abs(device.parameter("L") - CLOCK_LENGTH) > 1e-3 or abs(device.parameter("W") - CLOCK_WIDTH) > 1e-3:
            continue
        pins = terminals(device)
        where = (device.trans.disp.x, device.trans.disp.y)
        if pins["G"] in clock_of:
            fingers[clock_of[pins["G"]]].append(where)
        elif pins["G"] == pins["S"] == pins["D"]:
            fingers["dummy"].append(where)
        else:
            raise CentroidError(f"clock pair device at ({where[0]:.3f}, {where[1]:.3f}) um is on {pins}")
    everything = [place for group in fingers.values() for place in group]
    if not everything:
        failures.append(f"no clock pair device of L = {CLOCK_LENGTH} um and W = {CLOCK_WIDTH} um")
        return
    centre = middle(everything)
    rows.append(f"clock pair centre at ({centre[0]:.3f}, {centre[1]:.3f}) um, "
                f"{len(everything)} fingers with {len(fingers['dummy'])} dummies")
    for clock in ("CKP", "CKN"):
        if len(fingers[clock]) != CLOCK_FINGERS:
            failures.append(f"{clock} has {len(fingers[clock])} fingers, not {CLOCK_FINGERS}")
            continue
        judge(rows, failures, clock, fingers[clock], centre, TOLERANCE_UM, "fingers")


def latch_devices(circuit, names):
    """(kind, x, y, sizes, nets) of every device with a terminal on a latch net, CKP and CKN by name
    and every other net by its extracted name."""
    rename = {net: clock for clock, net in names.items()}
    found = []
    for device in circuit.each_device():
        kind = device.device_class().name
        pins = {terminal: rename.get(net, net) for terminal, net in terminals(device).items()}
        if not LATCH_NETS & set(pins.values()):
            continue
        if kind == "NMOS":
            sizes = (round(device.parameter("W"), 3), round(device.parameter("L"), 3))
            nets = (pins["G"], tuple(sorted((pins["S"], pins["D"]))))
        else:
            sizes = (round(device.parameter("W"), 3), round(device.parameter("R"), 3))
            nets = (tuple(sorted((pins["A"], pins["B"]))),)
        found.append((kind, device.trans.disp.x, device.trans.disp.y, sizes, nets))
    return found


def mapped(nets, table):
    """Nets as the other latch holds them. Names that the table lacks stay, and extracted names
    ($N) match anything."""
    def one(net):
        return table.get(net, net) if not net.startswith("$") else "$"
    return tuple(tuple(sorted(one(net) for net in group)) if isinstance(group, tuple) else one(group)
                 for group in nets)


def unmatched(devices, axis, table):
    """Devices left of the axis with no twin right of it, and the right-hand devices left over."""
    left = [device for device in devices if device[1] < axis - TOLERANCE_UM]
    right = [device for device in devices if device[1] > axis + TOLERANCE_UM]
    lonely = []
    for kind, x, y, sizes, nets in left:
        want = mapped(nets, table)
        twin = [other for other in right if other[0] == kind and other[3] == sizes
                and abs(other[1] - axis - (axis - x)) <= TOLERANCE_UM
                and abs(other[2] - y) <= TOLERANCE_UM and mapped(other[4], {}) == want]
        if twin:
            right.remove(twin[0])
        else:
            lonely.append((kind, x, y, sizes, nets))
    return lonely + right


def check_mirror(devices, axis, rows, failures):
    inverse = {net: master for master, net in MIRROR_NETS.items()}
    options = [("left", unmatched(devices, axis, MIRROR_NETS)), ("right", unmatched(devices, axis, inverse))]
    master, lonely = min(options, key=lambda option: len(option[1]))
    off_axis = [device for device in devices if abs(device[1] - axis) > TOLERANCE_UM]
    rows.append(f"latches: {len(off_axis) - len(lonely)} of {len(off_axis)} devices off the axis mirrored "
                f"about x = {axis:.3f} um, master on the {master}, bound {TOLERANCE_UM:g} um")
    if not off_axis:
        failures.append("latches have no device off the axis")
    for kind, x, y, sizes, nets in lonely[:3]:
        failures.append(f"latches: {kind} at ({x:.3f}, {y:.3f}) um on {nets} has no mirror twin")
    if len(lonely) > 3:
        failures.append(f"latches: {len(lonely) - 3} more devices have no mirror twin")


def check_divider(layout, top, l2n, circuit):
    rows, failures = [], []
    names = clock_nets(layout, top, l2n)
    check_clock_pair(circuit, names, rows, failures)
    check_mirror(latch_devices(circuit, names), top.dbbox().center().x, rows, failures)
    return rows, failures


def check(path):
    """Rows and failures of one drawn cell, chosen by its top cell's name."""
    layout, top = read(path)
    if top.name not in ("dac_array", "mixer_core", "lo_divider"):
        raise CentroidError(f"{path} holds {top.name}, which has no centroid check")
    # The netlist lives only as long as its extractor.
    l2n, circuit = extract(layout, top, path)
    if top.name == "dac_array":
        return check_dac(circuit)
    if top.name == "lo_divider":
        return check_divider(layout, top, l2n, circuit)
    return check_mixer(layout, top, circuit)


def main(paths):
    status = 0
    for path in paths or ["build/gds/dac_array.gds", "build/gds/mixer_core.gds", "build/gds/lo_divider.gds"]:
        try:
            rows, failures = check(path)
        except CentroidError as error:
            print(f"centroid: {error}", file=sys.stderr)
            status = 1
            continue
        print(path)
        for row in rows:
            print(f"  {row}")
        for failure in failures:
            print(f"  FAIL {failure}")
        print(f"  centroid failures = {len(failures)}")
        status = status or (1 if failures else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
