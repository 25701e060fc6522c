import glob
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def includes_inside_bodies(text):
    """Lines of .include that stand between a .subckt and its .ends."""
    found = []
    depth = 0
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip().split(" ")[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".include" and depth > 0:
            found.append(number)
    return found


class IncludeTest(unittest.TestCase):
    # ngspice takes a definition nested in a parent before a global one, so a leaf included in a
    # parent's body would hide the extracted netlist of a drawn cell.
    def test_no_cell_includes_a_leaf_in_its_body(self):
        cells = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")))
        self.assertTrue(cells)
        for path in cells:
            with self.subTest(cell=os.path.basename(path)), open(path) as handle:
                self.assertEqual(includes_inside_bodies(handle.read()), [])

    def test_nested_include_is_found(self):
        text = ".include a.sp\n.subckt top A B\n.include leaf.sp\nX1 A B leaf\n.ends\n"
        self.assertEqual(includes_inside_bodies(text), [3])

    def test_include_after_body_passes(self):
        text = ".subckt top A B\nX1 A B leaf\n.ends\n.include leaf.sp\n"
        self.assertEqual(includes_inside_bodies(text), [])


if __name__ == "__main__":
    unittest.main()
