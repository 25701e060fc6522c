import math
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402


def uneven_time(stop, points, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


class ToneTest(unittest.TestCase):
    def test_known_amplitude_on_uneven_steps(self):
        time = uneven_time(400e-9, 40000)
        value = 0.3 + 0.025 * np.sin(2 * math.pi * 5e6 * time + 0.4) + 0.002 * np.sin(2 * math.pi * 910e6 * time)
        self.assertAlmostEqual(measure.tone(time, value, 5e6, 0, 400e-9), 0.025, delta=0.025 * 1e-3)
        self.assertAlmostEqual(measure.tone(time, value, 910e6, 0, 400e-9), 0.002, delta=0.002 * 2e-2)

    def test_other_frequency_reads_nothing(self):
        time = uneven_time(400e-9, 40000)
        value = 0.025 * np.sin(2 * math.pi * 5e6 * time)
        self.assertLess(measure.tone(time, value, 10e6, 0, 400e-9), 0.025 * 1e-2)

    def test_window_of_part_periods_fails(self):
        time = uneven_time(400e-9, 4000)
        with self.assertRaises(measure.MeasureError):
            measure.tone(time, np.sin(2 * math.pi * 5e6 * time), 5e6, 0, 300e-9)

    def test_window_outside_run_fails(self):
        time = uneven_time(400e-9, 4000)
        with self.assertRaises(measure.MeasureError):
            measure.tone(time, time, 5e6, 200e-9, 600e-9)


class FrequencyTest(unittest.TestCase):
    def test_window_of_the_default_tone_is_one_period(self):
        time = np.linspace(0, 300e-9, 12001)
        self.assertEqual(measure.whole_window(time, 100e-9, (5e6, 915e6)), (100e-9, 300e-9))

    def test_window_at_the_band_edges_is_five_periods(self):
        time = np.linspace(0, 1100e-9, 44001)
        for rf_hz in (902e6, 915e6, 928e6):
            with self.subTest(rf_hz=rf_hz):
                self.assertEqual(measure.whole_window(time, 100e-9, (5e6, rf_hz)), (100e-9, 1100e-9))

    def test_run_too_short_for_the_band_edge_fails(self):
        time = np.linspace(0, 300e-9, 12001)
        with self.assertRaisesRegex(measure.MeasureError, "902"):
            measure.whole_window(time, 100e-9, (5e6, 902e6))

    def test_frequencies_carried_in_megahertz(self):
        waves = {"freq_rf": np.full(4, 902.0), "freq_lo": np.full(4, 897.0)}
        self.assertEqual(measure.run_frequencies(waves), [902e6, 897e6])

    def test_changing_or_missing_frequency_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "one positive frequency"):
            measure.run_frequencies({"freq_rf": np.array([915.0, 0.0]), "freq_lo": np.full(2, 910.0)})
        with self.assertRaisesRegex(measure.MeasureError, "no vector freq_lo"):
            measure.run_frequencies({"freq_rf": np.full(2, 915.0)})

    def test_moved_tone_refused_where_fixed(self):
        kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_F_")}
        with mock.patch.dict(os.environ, kept, clear=True):
            measure.fixed_frequencies()
            os.environ["SIGNOFF_F_RF"] = "902000000.0"
            with self.assertRaisesRegex(measure.MeasureError, "f_rf"):
                measure.fixed_frequencies()


class TimeDomainTest(unittest.TestCase):
    def test_moving_average_removes_whole_periods(self):
        time = uneven_time(400e-9, 40000)
        value = 2.0 + 0.5 * np.sin(2 * math.pi * 910e6 * time) + 1e6 * time
        averaged = measure.moving_average(time, value, 4 / 910e6)
        late = time > 100e-9
        expected = 2.0 + 1e6 * (time - 2 / 910e6)
        self.assertLess(float(np.max(np.abs(averaged[late] - expected[late]))), 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.moving_average(time, value, 0.0)

    def test_settling_of_a_known_exponential(self):
        time = uneven_time(10e-6, 50000)
        value = 3e-3 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.5e-6))
        settled = measure.settling_time(time, value, 3e-3, 0.01 * 3e-3, 0.0)
        self.assertAlmostEqual(settled, 1e-6 + 0.5e-6 * math.log(100), delta=5e-9)
        self.assertEqual(measure.settling_time(time, value, 3e-3, 0.01 * 3e-3, 9e-6), 9e-6)

    def test_settling_skips_windows_in_either_order(self):
        time = np.linspace(0, 10e-6, 10001)
        value = np.where((time > 2e-6) & (time < 3e-6), 0.0, 1.0)
        value = np.where((time > 5e-6) & (time < 6e-6), 0.5, value)
        self.assertAlmostEqual(measure.settling_time(time, value, 1.0, 0.01, 0.0), 6e-6, delta=2e-8)
        for skip in (((2e-6, 3e-6), (5e-6, 6e-6)), ((5e-6, 6e-6), (2e-6, 3e-6))):
            self.assertEqual(measure.settling_time(time, value, 1.0, 0.01, 0.0, skip), 0.0)
        self.assertAlmostEqual(measure.settling_time(time, value, 1.0, 0.01, 0.0, ((5e-6, 6e-6),)), 3e-6, delta=2e-8)

    def test_settling_that_never_ends_fails(self):
        time = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.settling_time(time, time * 1e6, 0.5, 0.01, 0.0)

    def test_mean_of_known_offset(self):
        time = uneven_time(1e-6, 20000)
        value = -4.3e-3 + 1e-3 * np.sin(2 * math.pi * 910e6 * time)
        self.assertAlmostEqual(measure.mean(time, value, 100e-9, 300e-9), -4.3e-3, delta=2e-6)

    def test_crossing_edges(self):
        time = np.linspace(0, 100e-9, 1001)
        value = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
        self.assertAlmostEqual(measure.crossing(time, value, 0.9), 20.05e-9, delta=0.06e-9)
        self.assertAlmostEqual(measure.crossing(time, value, 0.9, rising=False), 59.95e-9, delta=0.06e-9)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, value, 0.9, after=61e-9)

    def test_periods_of_a_clock(self):
        measure.check_periods([20.1e-9, 60.1e-9, 100.1e-9, 140.1e-9], 40e-9)
        with self.assertRaises(measure.MeasureError):
            measure.check_periods([20.1e-9, 60.1e-9, 180.1e-9, 220.1e-9], 40e-9)
        with self.assertRaises(measure.MeasureError):
            measure.check_periods([20.1e-9, 40.1e-9, 60.1e-9], 40e-9)
        with self.assertRaises(measure.MeasureError):
            measure.check_periods([20.1e-9], 40e-9)

    def test_rising_edges_of_a_clock(self):
        time = np.linspace(0, 200e-9, 20001)
        clock = 1.8 * ((np.arange(len(time)) // 2000) % 2)
        edges = measure.rising_edges(time, clock, 0.9, 30e-9, 3)
        self.assertEqual(len(edges), 3)
        for edge, expected in zip(edges, (60e-9, 100e-9, 140e-9)):
            self.assertAlmostEqual(edge, expected, delta=0.02e-9)
        with self.assertRaises(measure.MeasureError):
            measure.rising_edges(time, clock, 0.9, 30e-9, 5)

    def test_power_reference(self):
        self.assertAlmostEqual(measure.dbm(math.sqrt(2 * 50 * 1e-9)), -60.0, places=6)
        with self.assertRaises(measure.MeasureError):
            measure.dbm(0.0)


class CodeTest(unittest.TestCase):
    def test_margin_in_both_orders(self):
        self.assertEqual(measure.code_margin(5), 5)
        self.assertEqual(measure.code_margin(60), 3)
        self.assertEqual(measure.code_margin(0), 0)
        with self.assertRaises(measure.MeasureError):
            measure.code_margin(64)

    def test_pins_msb_first(self):
        self.assertEqual(measure.code_from_pins([1.8, 0, 0, 0, 0, 1.8], 0.9), 33)
        self.assertEqual(measure.code_from_pins([0, 1.8, 1.8, 1.8, 1.8, 0], 0.9), 30)
        with self.assertRaises(measure.MeasureError):
            measure.code_from_pins([1.8, 0.9, 0, 0, 0, 0], 0.9)


class FileTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
        waves = measure.load(path)
        self.assertEqual(list(measure.vector(waves, "V(B)")), [2.0, 4.0])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load("/nonexistent/run/channel.dat")

    def test_garbled_rows_fail(self):
        for text in ("time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n1e-9 x\n", "v(a) time\n0 1\n1 2\n",
                     "time v(a)\n0 1\n", "time v(a)\n1e-9 1\n0 2\n"):
            with self.assertRaises(measure.MeasureError, msg=text):
                measure.load(self.write(text))

    def test_missing_vector_fails(self):
        waves = measure.load(self.write("time v(a)\n0 1\n1e-9 3\n"))
        with self.assertRaises(measure.MeasureError):
            measure.vector(waves, "v(b)")

    def test_report_refuses_nan(self):
        with self.assertRaises(measure.MeasureError):
            measure.report({"gain_db": float("nan")})


if __name__ == "__main__":
    unittest.main()


class ExtractedCellsTest(unittest.TestCase):
    HEADER = "* The cells of bench channel\n"

    def listing(self, text):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(text)
        return folder

    def test_counts_extracted_cells(self):
        text = (self.HEADER + "* dac_array, extracted by Magic\n.subckt dac_array A\n.ends\n* bias\n"
                ".subckt bias A\n.ends\n* mixer_core, extracted by Magic\n.subckt mixer_core A\n.ends\n")
        self.assertEqual(measure.extracted_cells(self.listing(text)), ["dac_array", "mixer_core"])

    def test_schematic_cells_count_none(self):
        text = self.HEADER + "* dac_array\n.subckt dac_array A\n.ends\n* mixer_core\n.subckt mixer_core A\n.ends\n"
        self.assertEqual(measure.extracted_cells(self.listing(text)), [])

    def test_missing_listing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.extracted_cells(tempfile.mkdtemp())

    def test_garbled_listing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.extracted_cells(self.listing("XM1 a b c d nfet\n* dac_array, extracted by Magic\n"))
