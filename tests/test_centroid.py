import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import centroid  # noqa: E402
import draw  # noqa: E402


def drawn_array(folder, places=None):
    """The DAC array as the drawing script draws it, optionally with another placement map."""
    saved = draw.PLACES
    if places is not None:
        draw.PLACES = places
    try:
        layout = db.Layout()
        layout.dbu = 0.001
        draw.draw_dac_array(draw.Canvas(layout, "dac_array"))
        path = os.path.join(folder, "dac_array.gds")
        layout.write(path)
    finally:
        draw.PLACES = saved
    return path


def swapped(places, first, second):
    """The map with two places exchanged, each given as (row from the top, column)."""
    rows = [list(line) for line in places.split()]
    (r1, c1), (r2, c2) = first, second
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]
    return "\n".join("".join(row) for row in rows)


class CentroidTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_drawn_array_is_centred(self):
        rows, failures, centre = centroid.check(drawn_array(self.folder.name))
        self.assertEqual(failures, [])
        self.assertEqual(len(rows), len(centroid.SEGMENT_UNITS))
        # The LSB sits half a row below the centre, in the place under the centre's corner.
        lsb = [row for row in rows if row.startswith("S0:")][0]
        self.assertIn(f"(+0.000, {-draw.PITCH_Y / 2:+.3f})", lsb)

    def test_swapped_pair_fails(self):
        rows = draw.PLACES.split()
        first = (2, rows[2].index("5"))
        second = (2, rows[2].index("4"))
        self.assertNotEqual(rows[first[0]][first[1]], rows[second[0]][second[1]])
        path = drawn_array(self.folder.name, swapped(draw.PLACES, first, second))
        _, failures, _ = centroid.check(path)
        self.assertTrue(any(failure.startswith("S5 ") for failure in failures), failures)
        self.assertTrue(any(failure.startswith("S4 ") for failure in failures), failures)

    def test_lsb_far_from_centre_fails(self):
        rows = draw.PLACES.split()
        lsb = [(r, line.index("0")) for r, line in enumerate(rows) if "0" in line][0]
        corner_dummy = (1, 1)
        self.assertEqual(rows[1][1], "D")
        _, failures, _ = centroid.check(drawn_array(self.folder.name, swapped(draw.PLACES, lsb, corner_dummy)))
        self.assertTrue(any(failure.startswith("S0 ") for failure in failures), failures)

    def test_missing_file_fails(self):
        with self.assertRaises(centroid.CentroidError):
            centroid.check(os.path.join(self.folder.name, "absent.gds"))

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x00\x05garbled layout")
        with self.assertRaises(centroid.CentroidError):
            centroid.check(path)


if __name__ == "__main__":
    unittest.main()
