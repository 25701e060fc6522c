import os
import re
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import centroid  # noqa: E402
import draw  # noqa: E402

DRAWINGS = {"dac_array": draw.draw_dac_array, "mixer_core": draw.draw_mixer_core,
            "lo_divider": draw.draw_lo_divider}
OFF_CENTROID = "AAAAABBABBBB"


def drawn(folder, cell, **placement):
    """A cell as the drawing script draws it, optionally with other placement constants."""
    saved = {name: getattr(draw, name) for name in placement}
    for name, value in placement.items():
        setattr(draw, name, value)
    try:
        layout = db.Layout()
        layout.dbu = 0.001
        DRAWINGS[cell](draw.Canvas(layout, cell))
        path = os.path.join(folder, f"{cell}.gds")
        layout.write(path)
    finally:
        for name, value in saved.items():
            setattr(draw, name, value)
    return path


def swapped(places, first, second):
    """The map with two places exchanged, each given as (row from the top, column)."""
    rows = [list(line) for line in places.split()]
    (r1, c1), (r2, c2) = first, second
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]
    return "\n".join("".join(row) for row in rows)


def failed(failures, *names):
    return all(any(failure.startswith(f"{name} ") for failure in failures) for name in names)


class FolderTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()


class DacCentroidTest(FolderTest):
    def test_drawn_array_is_centred(self):
        rows, failures = centroid.check(drawn(self.folder.name, "dac_array"))
        self.assertEqual(failures, [])
        self.assertEqual(len(rows), len(centroid.SEGMENT_UNITS) + 1)
        # The LSB sits half a row below the centre, in the place under the centre's corner.
        lsb = [row for row in rows if row.startswith("S0:")][0]
        self.assertIn(f"(+0.000, {-draw.PITCH_Y / 2:+.3f})", lsb)

    def test_swapped_pair_fails(self):
        rows = draw.PLACES.split()
        first = (2, rows[2].index("5"))
        second = (2, rows[2].index("4"))
        self.assertNotEqual(rows[first[0]][first[1]], rows[second[0]][second[1]])
        path = drawn(self.folder.name, "dac_array", PLACES=swapped(draw.PLACES, first, second))
        _, failures = centroid.check(path)
        self.assertTrue(failed(failures, "S5", "S4"), failures)

    def test_lsb_far_from_centre_fails(self):
        rows = draw.PLACES.split()
        lsb = [(r, line.index("0")) for r, line in enumerate(rows) if "0" in line][0]
        corner_dummy = (1, 1)
        self.assertEqual(rows[1][1], "D")
        path = drawn(self.folder.name, "dac_array", PLACES=swapped(draw.PLACES, lsb, corner_dummy))
        _, failures = centroid.check(path)
        self.assertTrue(failed(failures, "S0"), failures)


class MixerCentroidTest(FolderTest):
    def test_drawn_core_is_centred(self):
        rows, failures = centroid.check(drawn(self.folder.name, "mixer_core"))
        self.assertEqual(failures, [])
        for name in ("Gm units", "bias units", "xswp", "xswn", "OUTP loads", "OUTN loads", "replica"):
            row = [row for row in rows if row.startswith(name)][0]
            self.assertIn("centroid offset (+0.000, +0.000)", row)
        # The diode sits one place left of the centre, which holds a dummy.
        diode = [row for row in rows if row.startswith("reference diode")][0]
        self.assertIn(f"({-draw.GM_PITCH:+.3f}, +0.000)", diode)

    def test_quad_without_cross_coupling_fails(self):
        path = drawn(self.folder.name, "mixer_core", QUAD=(("P", "P"), ("N", "N")))
        _, failures = centroid.check(path)
        self.assertTrue(failed(failures, "xswp", "xswn"), failures)
        self.assertEqual(len(failures), 2, failures)

    def test_quad_with_halves_exchanged_passes(self):
        path = drawn(self.folder.name, "mixer_core", QUAD=(("N", "P"), ("P", "N")))
        _, failures = centroid.check(path)
        self.assertEqual(failures, [])

    def test_load_row_aabb_fails(self):
        path = drawn(self.folder.name, "mixer_core", LOAD_ROW="XPPNNRRRPPNNX")
        rows, failures = centroid.check(path)
        self.assertTrue(failed(failures, "OUTP loads", "OUTN loads"), failures)
        # Each side's loads sit one strip off the centre, in opposite directions.
        for name, sign in (("OUTP", -1), ("OUTN", 1)):
            row = [row for row in rows if row.startswith(f"{name} loads")][0]
            self.assertIn(f"({sign * draw.LOAD_PITCH:+.3f}, +0.000)", row)

    def test_replica_off_centre_fails(self):
        path = drawn(self.folder.name, "mixer_core", LOAD_ROW="XPNNPNRRRPPNX")
        _, failures = centroid.check(path)
        self.assertTrue(failed(failures, "replica"), failures)

    def test_bias_units_at_an_end_fail(self):
        path = drawn(self.folder.name, "mixer_core", GM_ROW="XDKKGXGGGGX")
        _, failures = centroid.check(path)
        self.assertTrue(failed(failures, "bias units", "reference diode", "Gm units"), failures)


class DividerCentroidTest(FolderTest):
    def test_drawn_divider_passes(self):
        rows, failures = centroid.check(drawn(self.folder.name, "lo_divider"))
        self.assertEqual(failures, [])
        for name in ("CKP", "CKN"):
            row = [row for row in rows if row.startswith(f"{name}:")][0]
            self.assertIn(f"{centroid.CLOCK_FINGERS} fingers, centroid offset (+0.000, +0.000)", row)
        latches = [row for row in rows if row.startswith("latches:")][0]
        self.assertIn("158 of 158 devices", latches)
        self.assertIn("master on the left", latches)

    def test_common_resistors_keep_vdd_apart(self):
        # n-diffusion under its 65/13 marker is a resistor body, not a wire from VDD to TOP
        layout, top = centroid.read(drawn(self.folder.name, "lo_divider"))
        l2n, circuit = centroid.extract(layout, top, "lo_divider")
        found = [device for device in circuit.each_device() if device.device_class().name == "RESND"]
        self.assertEqual(len(found), 2)
        for device in found:
            ends = sorted(centroid.terminals(device).values())
            self.assertIn("VDD", ends)
            self.assertNotEqual(ends[0], ends[1])
            self.assertAlmostEqual(device.parameter("R"), draw.COMMON_SIZE[1] / draw.COMMON_SIZE[0], places=3)

    def test_clock_pair_off_centroid_fails(self):
        # Units 4 and 7 stay A, since the tracking sources land over them.
        path = drawn(self.folder.name, "lo_divider", CLOCK_UNITS=OFF_CENTROID)
        rows, failures = centroid.check(path)
        self.assertTrue(failed(failures, "CKP", "CKN"), failures)
        self.assertEqual(len(failures), 2, failures)
        # Units count from the axis outward. The master's A units average unit 17/6 against the
        # row's 5.5, so they sit 8/3 units right of the master's centre, and the slave's B units,
        # which CKP drives too, 8/3 units right of the slave's.
        unit = 2 * (draw.CLOCK_LENGTH + draw.SD_MID)
        for name, sign in (("CKP", 1), ("CKN", -1)):
            row = [row for row in rows if row.startswith(f"{name}:")][0]
            self.assertIn(f"({sign * 8 / 3 * unit:+.3f}, +0.000)", row)

    def test_slave_outputs_swapped_fail_the_mirror(self):
        slave, master = draw.DIVIDER_HALVES
        swapped_slave = (slave[0], {**slave[1], "out_p": "QN", "out_n": "QP"})
        path = drawn(self.folder.name, "lo_divider", DIVIDER_HALVES=(swapped_slave, master))
        _, failures = centroid.check(path)
        self.assertTrue(failures)
        self.assertTrue(all(failure.startswith("latches:") for failure in failures), failures)

    def test_missing_cap_label_fails(self):
        path = drawn(self.folder.name, "lo_divider")
        layout = db.Layout()
        layout.read(path)
        layout.clear_layer(layout.layer(71, 5))
        layout.write(path)
        with self.assertRaises(centroid.CentroidError):
            centroid.check(path)


class MirrorTest(unittest.TestCase):
    # A master device left of the axis, as xmtp: drain IN, gate QN, source on an unnamed net
    MASTER = ("NMOS", -5.0, 1.0, (10.0, 0.15), ("QN", ("$1", "IN")))

    def test_twin_on_mapped_nets_matches(self):
        twin = ("NMOS", 5.0, 1.0, (10.0, 0.15), ("IP", ("$7", "QN")))
        self.assertEqual(centroid.unmatched([self.MASTER, twin], 0.0, centroid.MIRROR_NETS), [])

    def test_twin_on_unmapped_nets_fails(self):
        twin = ("NMOS", 5.0, 1.0, (10.0, 0.15), ("IN", ("$7", "QN")))
        self.assertEqual(len(centroid.unmatched([self.MASTER, twin], 0.0, centroid.MIRROR_NETS)), 2)
        # Read with the master on the right, the same pair fails too.
        self.assertEqual(len(centroid.unmatched([self.MASTER, twin], 0.0, {})), 2)

    def test_twin_off_its_place_fails(self):
        for x, y in ((5.02, 1.0), (5.0, 0.98), (-5.0, 1.0)):
            twin = ("NMOS", x, y, (10.0, 0.15), ("IP", ("$7", "QN")))
            self.assertEqual(len(centroid.unmatched([self.MASTER, twin], 0.0, centroid.MIRROR_NETS)), 2, (x, y))

    def test_twin_of_another_size_fails(self):
        twin = ("NMOS", 5.0, 1.0, (8.0, 0.15), ("IP", ("$7", "QN")))
        self.assertEqual(len(centroid.unmatched([self.MASTER, twin], 0.0, centroid.MIRROR_NETS)), 2)

    def test_axis_is_the_cells(self):
        twin = ("NMOS", 7.0, 1.0, (10.0, 0.15), ("IP", ("$7", "QN")))
        self.assertEqual(centroid.unmatched([self.MASTER, twin], 1.0, centroid.MIRROR_NETS), [])
        self.assertEqual(len(centroid.unmatched([self.MASTER, twin], 0.0, centroid.MIRROR_NETS)), 2)


class InputTest(FolderTest):
    def test_missing_file_fails(self):
        with self.assertRaises(centroid.CentroidError):
            centroid.check(os.path.join(self.folder.name, "absent.gds"))

    def test_garbled_file_fails(self):
        cases = {
            "header_then_text": b"\x00\x06\x00\x02\x00\x05garbled layout",
            "text": b"This is not a GDS stream but a garbled layout: HEADER BGNLIB\n"
                    b"\x00\x06\x00\x02\x00\x07 lo_divider\n",
            "truncated": b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\x00\x7e\x00\x0c",
        }
        for name, stream in cases.items():
            path = os.path.join(self.folder.name, name + ".gds")
            with open(path, "wb") as handle:
                handle.write(stream)
            with self.assertRaises(centroid.CentroidError, msg=name):
                centroid.check(path)

    def test_unknown_cell_fails(self):
        layout = db.Layout()
        draw.Canvas(layout, "other").box("met1", 0, 0, 1, 1)
        path = os.path.join(self.folder.name, "other.gds")
        layout.write(path)
        with self.assertRaises(centroid.CentroidError):
            centroid.check(path)

    def test_command_line_fails_on_any_bad_file(self):
        good = drawn(self.folder.name, "mixer_core")
        self.assertEqual(centroid.main([good]), 0)
        self.assertEqual(centroid.main([good, os.path.join(self.folder.name, "absent.gds")]), 1)

    def test_command_line_fails_on_an_off_centroid_divider(self):
        good = drawn(self.folder.name, "lo_divider")
        self.assertEqual(centroid.main([good]), 0)
        bad = drawn(tempfile.mkdtemp(dir=self.folder.name), "lo_divider", CLOCK_UNITS=OFF_CENTROID)
        self.assertEqual(centroid.main([good, bad]), 1)


# STRESS DECK
# tb/stress.sp carries copies of the schematic core and mixer with the drawn SA and SB.

def device_lines(text):
    """Instance lines without their end-of-line comments, by instance name."""
    lines = {}
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if re.match(r"^x\w+ ", line):
            lines[line.split()[0]] = line
    return lines


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if match is None:
        raise AssertionError(f"no subcircuit {name}")
    return match.group(0)


class StressDeckTest(FolderTest):
    def setUp(self):
        super().setUp()
        with open(os.path.join(ROOT, "tb", "stress.sp")) as handle:
            self.deck = handle.read()

    def test_deck_has_the_drawn_lengths(self):
        layout, top = centroid.read(drawn(self.folder.name, "mixer_core"))
        l2n, circuit = centroid.extract(layout, top, "mixer_core")
        units = centroid.gm_units(layout, top, circuit)
        names = {"gm": iter(f"xgm{k}" for k in range(1, 6)), "diode": iter(["xbd"]),
                 "k": iter(["xbk1", "xbk2"])}
        core = device_lines(subcircuit(self.deck, "mixer_core_stress"))
        checked = 0
        for role, x, y, sa, sb in units:
            if role == "dummy":
                continue
            name = next(names[role])
            found = re.search(r" sa=([\d.]+) sb=([\d.]+)$", core[name])
            self.assertIsNotNone(found, core[name])
            self.assertAlmostEqual(float(found.group(1)), sa, places=3, msg=name)
            self.assertAlmostEqual(float(found.group(2)), sb, places=3, msg=name)
            checked += 1
        self.assertEqual(checked, 8)

    def test_copies_equal_the_cells(self):
        with open(os.path.join(ROOT, "cells", "mixer_core.sp")) as handle:
            core = device_lines(handle.read())
        with open(os.path.join(ROOT, "cells", "mixer.sp")) as handle:
            mixer = device_lines(handle.read())
        copy = device_lines(subcircuit(self.deck, "mixer_core_stress"))
        self.assertEqual({name: re.sub(r" sa=\S+ sb=\S+$", "", line) for name, line in copy.items()}, core)
        copy = device_lines(subcircuit(self.deck, "mixer_stress"))
        self.assertEqual(copy.pop("xcore").replace("mixer_core_stress", "mixer_core"), mixer.pop("xcore"))
        self.assertEqual(copy, mixer)


if __name__ == "__main__":
    unittest.main()
