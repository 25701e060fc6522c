import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402


SCRATCH = tempfile.TemporaryDirectory()


def tearDownModule():
    SCRATCH.cleanup()


def case(name):
    return os.path.join(CASES, name)


def scratch_folder():
    return tempfile.mkdtemp(dir=SCRATCH.name)


class RunFolder:
    """A run folder laid out as signoff leaves it, filled from the cases."""

    def __init__(self):
        self.root = scratch_folder()

    def add(self, bench, corner, files):
        folder = os.path.join(self.root, "spec", bench, corner)
        os.makedirs(folder, exist_ok=True)
        for target, source in files.items():
            shutil.copy(case(source), os.path.join(folder, target))
        return folder

    def values(self, source="plots_values.csv"):
        os.makedirs(os.path.join(self.root, "spec"), exist_ok=True)
        shutil.copy(case(source), os.path.join(self.root, "spec", "values.csv"))


def edited_copy(source, old, new):
    """A copy of a case file with one piece of text replaced, in a folder of its own."""
    with open(case(source)) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"{old!r} not in {source}")
    path = os.path.join(scratch_folder(), source)
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))
    return path


class TableTest(unittest.TestCase):
    def test_known_values(self):
        table = plots.read_table(case("plots_lna_band.dat"), ("frequency", "s11_db", "nf_band_db"))
        self.assertEqual(list(table["frequency"]), [902e6, 915e6, 928e6])
        self.assertAlmostEqual(table["s11_db"][1], -19.314)
        self.assertAlmostEqual(table["nf_band_db"][2], 2.1959321835)

    def test_columns_by_name_in_any_order(self):
        table = plots.read_table(case("plots_lna_band.dat"), ("NF_BAND_DB", "frequency"))
        self.assertAlmostEqual(table["NF_BAND_DB"][0], 2.1322763969)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no column nf_db"):
            plots.read_table(case("plots_lna_band.dat"), ("frequency", "nf_db"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no file"):
            plots.read_table(case("plots_none.dat"), ("frequency",))

    def test_garbled_number_fails(self):
        path = edited_copy("plots_lna_band.dat", "-1.9314000000e+01", "-1.93x4000000e+01")
        with self.assertRaisesRegex(plots.PlotError, ":3: not a number"):
            plots.read_table(path, ("frequency", "s11_db"))

    def test_short_row_fails(self):
        path = edited_copy("plots_lna_band.dat", " 2.1592588223e+00", "")
        with self.assertRaisesRegex(plots.PlotError, "2 fields"):
            plots.read_table(path, ("frequency",))

    def test_one_row_fails(self):
        path = os.path.join(scratch_folder(), "one.dat")
        with open(path, "w") as handle:
            handle.write("frequency s11_db\n9.15e8 -19\n")
        with self.assertRaisesRegex(plots.PlotError, "fewer than two rows"):
            plots.read_table(path, ("frequency",))


class ViewTest(unittest.TestCase):
    def view_of(self, cells):
        return plots.view(RunFolder().add("channel", "tt", {"cells.spice": cells}))

    def test_views(self):
        self.assertEqual(self.view_of("plots_cells_extracted.spice"), "extracted core")
        self.assertEqual(self.view_of("plots_cells_schematic.spice"), "schematic")
        self.assertEqual(self.view_of("plots_cells_lna.spice"), "extracted mixer core")

    def test_missing_cell_list_fails(self):
        folder = RunFolder().add("channel", "tt", {})
        with self.assertRaises(plots.PlotError):
            plots.view(folder)


class LimitTest(unittest.TestCase):
    def test_limits_of_the_plotted_rows(self):
        self.assertEqual(plots.spec_row("cal.residual_mv")["name"], "residual")
        self.assertEqual(plots.limit("cal.residual_mv", "max"), 10)
        self.assertEqual(plots.limit("lna.s11_max_db", "max"), -8)
        self.assertEqual(plots.limit("lna.nf_db", "max"), 4.5)

    def test_unknown_figure_and_bound_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.spec_row("lna.no_such_figure")
        with self.assertRaises(plots.PlotError):
            plots.limit("lna.nf_db", "min")


class LnaBandTest(unittest.TestCase):
    def test_three_corners(self):
        run = RunFolder()
        for corner in plots.CORNERS:
            run.add("lna", corner, {"lna_band.dat": "plots_lna_band.dat", "cells.spice": "plots_cells_lna.spice"})
        curves = plots.lna_band(run.root)
        self.assertEqual(sorted(curves), sorted(plots.CORNERS))
        self.assertAlmostEqual(curves["ss_cold"]["nf_band_db"][1], 2.1592588223)
        self.assertEqual(curves["ff_hot"]["view"], "extracted mixer core")

    def test_missing_corner_fails(self):
        run = RunFolder()
        for corner in ("tt", "ss_cold"):
            run.add("lna", corner, {"lna_band.dat": "plots_lna_band.dat", "cells.spice": "plots_cells_lna.spice"})
        with self.assertRaisesRegex(plots.PlotError, "ff_hot"):
            plots.lna_band(run.root)

    def test_deck_without_the_band_file_fails(self):
        run = RunFolder()
        for corner in plots.CORNERS:
            run.add("lna", corner, {"cells.spice": "plots_cells_lna.spice"})
        with self.assertRaisesRegex(plots.PlotError, "lna_band.dat"):
            plots.lna_band(run.root)


class GainOverBasebandTest(unittest.TestCase):
    def run_with(self, source):
        run = RunFolder()
        for corner in plots.CORNERS:
            run.add("model", corner, {"gain_over_baseband.txt": source})
        return run.root

    def test_known_values_with_missing_transistor_points(self):
        curves = plots.gain_over_baseband(self.run_with("plots_gain_over_baseband.txt"))
        table = curves["tt"]
        self.assertEqual(list(table["baseband_hz"]), [1e6, 5e6, 10e6, 20e6, 50e6])
        self.assertEqual(list(np.isfinite(table["transistor_db"])), [False, True, False, False, False])
        self.assertAlmostEqual(table["transistor_db"][1], 38.9)
        self.assertAlmostEqual(table["model_db"][4], 29.4)

    def test_missing_column_fails(self):
        run = self.run_with(edited_copy("plots_gain_over_baseband.txt", "model_db", "model"))
        with self.assertRaisesRegex(plots.PlotError, "no column model_db"):
            plots.gain_over_baseband(run)

    def test_model_without_a_value_fails(self):
        run = self.run_with(edited_copy("plots_gain_over_baseband.txt", "37.9", "nan"))
        with self.assertRaisesRegex(plots.PlotError, "model_db"):
            plots.gain_over_baseband(run)

    def test_no_transistor_point_fails(self):
        run = self.run_with(edited_copy("plots_gain_over_baseband.txt", "38.9", "nan"))
        with self.assertRaisesRegex(plots.PlotError, "transistor_db"):
            plots.gain_over_baseband(run)


class TwoToneTest(unittest.TestCase):
    def table(self, source="plots_two_tone.txt"):
        run = RunFolder()
        folder = run.add("model", "tt", {})
        shutil.copy(source if os.path.isabs(source) else case(source), os.path.join(folder, "two_tone.txt"))
        return plots.two_tone(run.root)

    def test_sorted_by_input(self):
        table = self.table()
        self.assertEqual(list(table["input_dbm"]), [-50, -45, -40, -35, -30, -25])
        self.assertEqual(list(table["im3_dbm"][:2]), [-90, -75])

    def test_intercept_of_known_lines(self):
        # fundamental = input + 20 dB and IM3 = 3 input + 60 dB below compression meet at -20 dBm in
        line = plots.intercept(self.table())
        self.assertEqual(line["points"], 2)
        self.assertAlmostEqual(line["input_dbm"], -20.0, places=9)
        self.assertAlmostEqual(line["output_dbm"], 0.0, places=9)
        self.assertAlmostEqual(line["fundamental_offset_db"], 20.0, places=9)
        self.assertAlmostEqual(line["im3_offset_db"], 60.0, places=9)

    def test_floor_under_the_products_fails(self):
        path = edited_copy("plots_two_tone.txt", "-50 -30 -90", "-50 -30 -76")
        with self.assertRaisesRegex(plots.PlotError, "slopes"):
            plots.intercept(self.table(path))

    def test_missing_column_fails(self):
        path = edited_copy("plots_two_tone.txt", "im3_dbm", "im3")
        with self.assertRaisesRegex(plots.PlotError, "no column im3_dbm"):
            self.table(path)

    def test_repeated_input_fails(self):
        path = edited_copy("plots_two_tone.txt", "-30 -10.5 -31", "-35 -10.5 -31")
        with self.assertRaisesRegex(plots.PlotError, "twice"):
            self.table(path)


class CalibrationTest(unittest.TestCase):
    def run_with(self, record="plots_channel.dat", deck="plots_run.sp"):
        run = RunFolder()
        folder = run.add("channel", "tt", {"cells.spice": "plots_cells_extracted.spice"})
        shutil.copy(record if os.path.isabs(record) else case(record), os.path.join(folder, "channel.dat"))
        shutil.copy(deck if os.path.isabs(deck) else case(deck), os.path.join(folder, "run.sp"))
        return run.root

    def test_known_record(self):
        record = plots.calibration(self.run_with())
        self.assertEqual(record["view"], "extracted core")
        self.assertAlmostEqual(record["enabled"], 100.1e-9, delta=1e-15)
        self.assertAlmostEqual(record["tone"], 700e-9)
        self.assertEqual(list(record["code"]), [32, 32, 32, 52, 52, 52])
        self.assertAlmostEqual(record["output"][3], 0.1)
        self.assertAlmostEqual(record["output"][4], -0.02)
        self.assertEqual(list(record["done"] > 0.9), [False] * 4 + [True] * 2)

    def test_code_msb_first(self):
        high, low = np.array([1.8]), np.array([0.0])
        self.assertEqual(plots.code_over_time([high, low, low, low, low, high], 0.9)[0], 33)
        self.assertEqual(plots.code_over_time([low, high, high, high, high, low], 0.9)[0], 30)

    def test_missing_code_pin_fails(self):
        path = edited_copy("plots_channel.dat", "v(code3)", "v(code9)")
        with self.assertRaisesRegex(plots.PlotError, r"no column v\(code3\)"):
            plots.calibration(self.run_with(record=path))

    def test_deck_without_supply_fails(self):
        path = edited_copy("plots_run.sp", ".param vdd=1.8", "")
        with self.assertRaisesRegex(plots.PlotError, "sets no vdd"):
            plots.calibration(self.run_with(deck=path))

    def test_record_without_calibration_fails(self):
        path = os.path.join(scratch_folder(), "channel.dat")
        with open(case("plots_channel.dat")) as source, open(path, "w") as handle:
            lines = source.read().splitlines()
            handle.write("\n".join(lines[:3]) + "\n")
        with self.assertRaisesRegex(plots.PlotError, "CAL_EN"):
            plots.calibration(self.run_with(record=path))


class ResidualTest(unittest.TestCase):
    def test_samples_of_each_corner(self):
        run = RunFolder()
        run.values()
        samples = plots.residuals(run.root)
        self.assertEqual(samples["tt"], [(1, 2.33225), (2, 2.481)])
        self.assertEqual(samples["ss_cold"], [(1, 0.37), (2, 3.72223)])
        self.assertEqual(samples["ff_hot"], [(1, 0.84), (2, 1.4)])

    def test_missing_corner_fails(self):
        run = RunFolder()
        os.makedirs(os.path.join(run.root, "spec"))
        with open(case("plots_values.csv")) as source:
            kept = "".join(line for line in source if not line.startswith("residual,ff_hot"))
        with open(os.path.join(run.root, "spec", "values.csv"), "w") as handle:
            handle.write(kept)
        with self.assertRaisesRegex(plots.PlotError, "ff_hot"):
            plots.residuals(run.root)

    def test_garbled_value_and_place_fail(self):
        for old, new, message in (("3.72223", "3.7x223", "not a number"),
                                  ("residual,tt sample 1", "residual,tt", "not at a sample")):
            with self.subTest(new=new):
                run = RunFolder()
                os.makedirs(os.path.join(run.root, "spec"))
                target = os.path.join(run.root, "spec", "values.csv")
                shutil.copy(edited_copy("plots_values.csv", old, new), target)
                with self.assertRaisesRegex(plots.PlotError, message):
                    plots.residuals(run.root)

    def test_missing_value_column_fails(self):
        run = RunFolder()
        os.makedirs(os.path.join(run.root, "spec"))
        shutil.copy(edited_copy("plots_values.csv", "row,where,value", "row,where,number"),
                    os.path.join(run.root, "spec", "values.csv"))
        with self.assertRaisesRegex(plots.PlotError, "lacks"):
            plots.residuals(run.root)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no file"):
            plots.residuals(RunFolder().root)

    def test_one_view_over_the_samples(self):
        run = RunFolder()
        run.values()
        samples = plots.residuals(run.root)
        for corner in plots.CORNERS:
            for sample in (1, 2):
                run.add("cal", f"{corner}_sample_{sample}", {"cells.spice": "plots_cells_extracted.spice"})
        self.assertEqual(plots.residual_view(run.root, samples), "extracted core")
        run.add("cal", "ss_cold_sample_2", {"cells.spice": "plots_cells_schematic.spice"})
        with self.assertRaisesRegex(plots.PlotError, "simulated"):
            plots.residual_view(run.root, samples)


class GainBandTest(unittest.TestCase):
    GAINS = {"tt": (31.9342, 31.8214, 31.6941), "ss_cold": (32.6497, 32.4874, 32.3174),
             "ff_hot": (30.1321, 30.0742, 29.9986)}
    FREQUENCIES = (902e6, 915e6, 928e6)

    def run_with(self, gains=GAINS):
        """A make gain-band run with one folder a corner and tone, named as signoff names them."""
        run = RunFolder()
        for corner, values in gains.items():
            for frequency, gain in zip(self.FREQUENCIES, values):
                folder = run.add("gain", self.folder_name(corner, frequency),
                                 {"cells.spice": "plots_cells_extracted.spice"})
                shutil.copy(edited_copy("plots_gain_band_run.sp", "f_rf=902000000.0", f"f_rf={frequency}"),
                            os.path.join(folder, "run.sp"))
                shutil.copy(edited_copy("plots_gain_band_post.log", "31.9342", f"{gain}"),
                            os.path.join(folder, "post.log"))
        return run

    @staticmethod
    def folder_name(corner, frequency):
        return f"{corner}_f_rf_{frequency}_t_stop_1.1e-06"

    def test_three_corners_over_the_band(self):
        curves = plots.gain_band(self.run_with().root)
        self.assertEqual(sorted(curves), sorted(plots.CORNERS))
        for corner, gains in self.GAINS.items():
            self.assertEqual(list(curves[corner]["frequency"]), list(self.FREQUENCIES))
            self.assertEqual(list(curves[corner]["gain_db"]), list(gains))
            self.assertEqual(curves[corner]["views"], {"extracted core"})

    def test_last_parameter_line_of_the_deck(self):
        folder = RunFolder().add("gain", "tt", {"run.sp": "plots_gain_band_run.sp"})
        self.assertEqual(plots.deck_parameter(folder, "f_rf"), 902e6)
        self.assertEqual(plots.supply(folder), 1.8)
        with self.assertRaisesRegex(plots.PlotError, "sets no f_lo"):
            plots.deck_parameter(folder, "f_lo")

    def test_garbled_gain_fails(self):
        run = self.run_with()
        run.add("gain", self.folder_name("ff_hot", 928e6), {"post.log": "plots_gain_band_post_garbled.log"})
        with self.assertRaisesRegex(plots.PlotError, "post.log:1: .* holds no number"):
            plots.gain_band(run.root)

    def test_missing_gain_fails(self):
        run = self.run_with()
        os.remove(os.path.join(run.root, "spec", "gain", self.folder_name("ss_cold", 915e6), "post.log"))
        with self.assertRaisesRegex(plots.PlotError, "no file .*post.log"):
            plots.gain_band(run.root)

    def test_deck_frequency_not_a_number_fails(self):
        run = self.run_with()
        shutil.copy(edited_copy("plots_gain_band_run.sp", "f_rf=902000000.0", "f_rf=902meg"),
                    os.path.join(run.root, "spec", "gain", self.folder_name("tt", 902e6), "run.sp"))
        with self.assertRaisesRegex(plots.PlotError, "not a plain number"):
            plots.gain_band(run.root)

    def test_corner_with_one_tone_fails(self):
        gains = dict(self.GAINS)
        gains["ff_hot"] = gains["ff_hot"][:1]
        with self.assertRaisesRegex(plots.PlotError, "fewer than two frequencies at ff_hot"):
            plots.gain_band(self.run_with(gains).root)

    def test_two_runs_at_one_tone_fail(self):
        run = self.run_with()
        run.add("gain", self.folder_name("tt", 928e6), {"run.sp": "plots_gain_band_run.sp"})
        with self.assertRaisesRegex(plots.PlotError, "two runs at tt and 902 MHz"):
            plots.gain_band(run.root)

    def test_other_corner_and_missing_folder_fail(self):
        run = self.run_with()
        run.add("gain", "ss_hot_f_rf_902000000.0", {})
        with self.assertRaisesRegex(plots.PlotError, "ss_hot_f_rf_902000000.0 is not a run at"):
            plots.gain_band(run.root)
        with self.assertRaisesRegex(plots.PlotError, "no run folder"):
            plots.gain_band(RunFolder().root)


class CalibrationRecordTest(unittest.TestCase):
    def folder_with(self, source):
        folder = scratch_folder()
        shutil.copy(source if os.path.isabs(source) else case(source), os.path.join(folder, "calibrations.txt"))
        return folder

    def test_signed_residuals_of_each_corner(self):
        record = plots.calibration_record(self.folder_with("plots_calibrations.txt"))
        self.assertEqual(list(record["tt"]), [3.2035, 2.2078, -0.138])
        self.assertEqual(list(record["ss_cold"]), [0.967, -4.9465])
        self.assertEqual(list(record["ff_hot"]), [5.8506, -0.05])

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(plots.PlotError, ":6: not a number"):
            plots.calibration_record(self.folder_with("plots_calibrations_garbled.txt"))

    def test_cut_row_fails(self):
        path = edited_copy("plots_calibrations.txt", "-0.0500 -0.0500\n", "-0.05")
        with self.assertRaisesRegex(plots.PlotError, ":8: 6 fields"):
            plots.calibration_record(self.folder_with(path))

    def test_other_header_fails(self):
        path = edited_copy("plots_calibrations.txt", "residual_mv residual_quiet_mv",
                           "residual_quiet_mv residual_mv")
        with self.assertRaisesRegex(plots.PlotError, "header"):
            plots.calibration_record(self.folder_with(path))

    def test_other_or_missing_corner_fails(self):
        path = edited_copy("plots_calibrations.txt", "ss_cold 1", "ss_hot 1")
        with self.assertRaisesRegex(plots.PlotError, ":5: corner 'ss_hot'"):
            plots.calibration_record(self.folder_with(path))
        with open(case("plots_calibrations.txt")) as source:
            kept = "".join(line for line in source if not line.startswith("ff_hot"))
        path = os.path.join(scratch_folder(), "calibrations.txt")
        with open(path, "w") as handle:
            handle.write(kept)
        with self.assertRaisesRegex(plots.PlotError, "no calibration at ff_hot"):
            plots.calibration_record(self.folder_with(path))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no file"):
            plots.calibration_record(scratch_folder())


class MainTest(unittest.TestCase):
    def test_new_plots_without_their_folders_fail(self):
        for name, message in (("gain_over_band", "--gain-band"), ("residual_histogram", "--records")):
            with self.subTest(name=name):
                command = [sys.executable, "doc/plots.py", "--only", name, "--out", scratch_folder()]
                result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)


class ImportTest(unittest.TestCase):
    def test_readers_import_no_matplotlib(self):
        command = "import sys; sys.path.insert(0, 'doc'); import plots; print('matplotlib' in sys.modules)"
        result = subprocess.run([sys.executable, "-c", command], cwd=ROOT, capture_output=True, text=True,
                                check=True)
        self.assertEqual(result.stdout.strip(), "False")


if __name__ == "__main__":
    unittest.main()
