import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import lo_divider_post as post  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
OUTPUT_HZ = 910e6
PERIOD = 1 / OUTPUT_HZ


def uneven_time(stop, points, start=0.0, seed=5):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    time = start + np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * (stop - start)))
    time[-1] = stop
    return time


def output(time, frequency, phase_deg, amplitude=0.64):
    """A divider output with its rounded edges: differential, peak amplitude."""
    return amplitude * np.tanh(3 * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))) / math.tanh(3)


def write_record(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder, arguments=(), vdd=1.8):
    """The post script's main in a run folder; its figures, or the MeasureError it raised."""
    printed = io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(vdd)}):
        with contextlib.redirect_stdout(printed):
            post.main(list(arguments))
    figures = {}
    for line in printed.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def pair(differential, common):
    return common + differential / 2, common - differential / 2


# QUADRATURE

class QuadratureTest(unittest.TestCase):
    def setUp(self):
        self.time = uneven_time(200e-9, 40000)
        self.start, self.stop = post.whole_periods(self.time, 0.0, OUTPUT_HZ)

    def read(self, lag_deg, amplitude_q=0.64):
        vi = output(self.time, OUTPUT_HZ, 30)
        vq = output(self.time, OUTPUT_HZ, 30 - lag_deg, amplitude_q)
        return post.quadrature(self.time, vi, vq, OUTPUT_HZ, self.start, self.stop)

    def test_known_lag_either_side_of_quadrature(self):
        for lag_deg in (90.4, 89.6):
            with self.subTest(lag_deg=lag_deg):
                lag, _, _ = self.read(lag_deg)
                self.assertAlmostEqual(lag, lag_deg, delta=0.005)
                self.assertAlmostEqual(post.quadrature_error(lag), 0.4, delta=0.005)

    def test_q_leading_is_half_a_turn_off(self):
        lag, _, _ = self.read(-90.0)
        self.assertAlmostEqual(lag, -90.0, delta=0.005)
        self.assertAlmostEqual(post.quadrature_error(lag), 180.0, delta=0.005)

    def test_inverted_q_is_half_a_turn_off(self):
        vi = output(self.time, OUTPUT_HZ, 30)
        vq = -output(self.time, OUTPUT_HZ, 30 - 90)
        lag, _, _ = post.quadrature(self.time, vi, vq, OUTPUT_HZ, self.start, self.stop)
        self.assertAlmostEqual(post.quadrature_error(lag), 180.0, delta=0.005)

    def test_lag_stays_in_one_turn(self):
        lag, _, _ = self.read(270.0)
        self.assertAlmostEqual(lag, -90.0, delta=0.005)
        lag, _, _ = self.read(180.0)
        self.assertAlmostEqual(lag, 180.0, delta=0.005)

    def test_fundamental_amplitudes(self):
        # The fundamental of tanh(3 sin x) / tanh(3) is 1.2134 times the peak
        _, amplitude_i, amplitude_q = self.read(90.0, amplitude_q=0.32)
        self.assertAlmostEqual(amplitude_i, 0.64 * 1.2134, delta=0.64 * 1e-3)
        self.assertAlmostEqual(amplitude_q, 0.32 * 1.2134, delta=0.32 * 1e-3)

    def test_fundamental_of_a_known_sine(self):
        value = 0.3 * np.cos(2 * math.pi * OUTPUT_HZ * self.time + 0.7) + 0.05
        phasor = post.phasor(self.time, value, OUTPUT_HZ, self.start, self.stop)
        self.assertAlmostEqual(abs(phasor), 0.3, delta=1e-4)
        self.assertAlmostEqual(math.atan2(phasor.imag, phasor.real), 0.7, delta=1e-4)

    def test_window_of_whole_periods(self):
        self.assertEqual(post.whole_periods(self.time, 0.0, OUTPUT_HZ), (0.0, 182 / OUTPUT_HZ))
        start, stop = post.whole_periods(self.time, 0.5e-9, 902e6)
        self.assertAlmostEqual((stop - start) * 902e6, 179, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            post.whole_periods(self.time, 199.5e-9, OUTPUT_HZ)

    def test_part_periods_fail(self):
        vi = output(self.time, OUTPUT_HZ, 0)
        with self.assertRaises(measure.MeasureError):
            post.quadrature(self.time, vi, vi, OUTPUT_HZ, 0.0, 100.5 * PERIOD)

    def test_no_output_fails(self):
        vi = output(self.time, OUTPUT_HZ, 0)
        with self.assertRaises(measure.MeasureError):
            post.quadrature(self.time, vi, 0 * vi, OUTPUT_HZ, self.start, self.stop)


class LevelsTest(unittest.TestCase):
    def test_high_common_mode_swing_and_duty(self):
        time = uneven_time(20 * PERIOD, 8000)
        positive, negative = pair(output(time, OUTPUT_HZ, 0, amplitude=0.66), 1.35)
        high, common, swing = post.levels(time, positive, negative, 0.0, 20 * PERIOD)
        self.assertAlmostEqual(high, 1.35 + 0.33, delta=1e-3)
        self.assertAlmostEqual(common, 1.35, delta=1e-4)
        self.assertAlmostEqual(swing, 0.66, delta=2e-3)
        duty = post.duty_pct(time, positive - negative + 0.1, 0.0, 20 * PERIOD)
        self.assertGreater(duty, 51)
        self.assertAlmostEqual(post.duty_pct(time, positive - negative, 0.0, 20 * PERIOD), 50, delta=0.2)


# LOCK

def divider_run(stop, locks_at, lo_on, lag_deg=90.0, free_hz=2424e6, step=10e-12, swing_from=None):
    """Differential I and Q: free-running until locks_at, then at 910 MHz with Q lagging by lag_deg,
    the first I rising edge a quarter period after locks_at. Before swing_from, if given, the locked
    outputs carry half their final amplitude."""
    time = np.arange(0, stop, step)
    free = time < locks_at
    locked_time = time - locks_at
    vi = np.where(free, output(time, free_hz, 0, 0.3), output(locked_time, OUTPUT_HZ, -90))
    vq = np.where(free, output(time, free_hz, -90, 0.3), output(locked_time, OUTPUT_HZ, -90 - lag_deg))
    if swing_from is not None:
        scale = np.where(time < swing_from, 0.5, 1.0)
        vi = np.where(free, vi, vi * scale)
        vq = np.where(free, vq, vq * scale)
    return time, vi, vq


class LockTest(unittest.TestCase):
    def test_known_lock(self):
        time, vi, vq = divider_run(250e-9, 173e-9, 150e-9)
        locked = post.lock_time(time, vi, vq, PERIOD, 150e-9)
        self.assertAlmostEqual(locked, 173e-9 + PERIOD / 4, delta=2e-12)

    def test_locked_from_the_start(self):
        time, vi, vq = divider_run(250e-9, 100e-9, 150e-9)
        first = post.rising_crossings(time, vi, 150e-9)[0]
        self.assertEqual(post.lock_time(time, vi, vq, PERIOD, 150e-9), first)

    def test_swing_still_growing_delays_the_lock(self):
        time, vi, vq = divider_run(250e-9, 160e-9, 150e-9, swing_from=190e-9)
        locked = post.lock_time(time, vi, vq, PERIOD, 150e-9)
        self.assertGreater(locked, 190e-9 - PERIOD)
        self.assertLess(locked, 190e-9)

    def test_q_off_quadrature_never_locks(self):
        for lag_deg in (-90.0, 85.0):
            with self.subTest(lag_deg=lag_deg):
                time, vi, vq = divider_run(250e-9, 160e-9, 150e-9, lag_deg=lag_deg)
                with self.assertRaises(measure.MeasureError):
                    post.lock_time(time, vi, vq, PERIOD, 150e-9)

    def test_wrong_frequency_never_locks(self):
        time, vi, vq = divider_run(250e-9, 160e-9, 150e-9)
        with self.assertRaises(measure.MeasureError):
            post.lock_time(time, vi, vq, 2 * PERIOD, 150e-9)

    def test_too_few_periods_fail(self):
        time, vi, vq = divider_run(165e-9, 100e-9, 150e-9)
        with self.assertRaises(measure.MeasureError):
            post.lock_time(time, vi, vq, PERIOD, 150e-9)

    def test_free_running_frequency_and_swing(self):
        time, vi, _ = divider_run(250e-9, 200e-9, 200e-9)
        frequency, swing = post.free_running(time, vi, 1.3 + vi / 2, 100e-9, 200e-9)
        self.assertAlmostEqual(frequency, 2424, delta=1)
        self.assertAlmostEqual(swing, 0.3, delta=2e-3)

    def test_divider_at_rest_reads_zero(self):
        time = np.arange(0, 200e-9, 10e-12)
        self.assertEqual(post.free_running(time, 1e-3 + 0 * time, 1.3 + 0 * time, 100e-9, 200e-9), (0.0, 0.0))


# RUN FOLDERS

def steady_columns(lag_deg=90.3, startup_runs=0, stop=200e-9):
    time = uneven_time(stop, 20000)
    ip, in_ = pair(output(time, OUTPUT_HZ, 10), 1.39)
    qp, qn = pair(output(time, OUTPUT_HZ, 10 - lag_deg), 1.40)
    return {"time": time, "freq_lo2": 1820 + 0 * time, "startup_runs": startup_runs + 0 * time,
            "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn,
            "i_divider": 1.885e-3 + 1e-5 * np.sin(2 * math.pi * 3.64e9 * time),
            "isw_i": 448.5e-6 + 0 * time, "isw_q": 447.0e-6 + 0 * time,
            "sw_i": 0.86 + 0 * time, "sw_q": 0.861 + 0 * time}


def startup_columns(lo_on_ns, locks_at, above_at=None, above_v=0.0, output_name="v(ip)"):
    """A start-up record as the deck writes it: the supply ramps over 200 ns, the run ends 350 ns
    after the start or 150 ns after the LO2 arrives, and one output, if asked, stands above_v over
    the supply for a moment at above_at."""
    time, vi, vq = divider_run(max(350e-9, lo_on_ns * 1e-9 + 150e-9), locks_at, lo_on_ns * 1e-9)
    supply = np.minimum(time / 200e-9, 1.0) * 1.8
    common = supply - 0.45
    ip, in_ = pair(vi, common)
    qp, qn = pair(vq, common)
    columns = {"time": time, "freq_lo2": 1820 + 0 * time, "ramp_ns": 200 + 0 * time,
               "lo_on_ns": lo_on_ns + 0 * time, "v(vdd)": supply,
               "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn}
    if above_at is not None:
        index = np.argmin(abs(time - above_at))
        columns[output_name][index] = supply[index] + above_v
    return columns


class RunFolderTest(unittest.TestCase):
    def folder(self):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        return directory.name

    def test_steady_case_file(self):
        folder = self.folder()
        with open(os.path.join(CASES, "lo_divider_steady.dat")) as source, \
                open(os.path.join(folder, "steady.dat"), "w") as target:
            target.write(source.read())
        figures = run_post(folder)
        self.assertAlmostEqual(figures["quadrature_error_deg"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["lag_deg"], 90.6, delta=0.01)
        self.assertAlmostEqual(figures["i_high_v"], 1.70, delta=2e-3)
        self.assertAlmostEqual(figures["q_cm_v"], 1.38, delta=1e-3)
        self.assertAlmostEqual(figures["i_divider_ma"], 1.9, delta=1e-3)
        self.assertAlmostEqual(figures["isw_q_ua"], 452.0, delta=0.1)
        self.assertNotIn("lock_after_lo_ns", figures)

    def test_garbled_or_moving_steady_records_fail(self):
        for case in ("lo_divider_steady_garbled.dat", "lo_divider_steady_moving_lo2.dat"):
            with self.subTest(case=case):
                folder = self.folder()
                with open(os.path.join(CASES, case)) as source, open(os.path.join(folder, "steady.dat"), "w") as target:
                    target.write(source.read())
                with self.assertRaises(measure.MeasureError):
                    run_post(folder)

    def test_missing_steady_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            run_post(self.folder())

    def test_whole_bench(self):
        folder = self.folder()
        write_record(folder, "steady.dat", steady_columns(startup_runs=1))
        write_record(folder, "startup_lo.dat", startup_columns(0, 190e-9))
        write_record(folder, "startup_nolo.dat", startup_columns(400, 421e-9))
        figures = run_post(folder)
        self.assertAlmostEqual(figures["quadrature_error_deg"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["isw_i_ua"], 448.5, delta=0.1)
        self.assertEqual(figures["lock_after_ramp_ns"], 0.0)
        self.assertAlmostEqual(figures["lock_after_lo_ns"], 21 + PERIOD / 4 * 1e9, delta=0.01)
        self.assertAlmostEqual(figures["free_running_mhz"], 2424, delta=1)
        self.assertAlmostEqual(figures["startup_above_vdd_mv"], 0.0, delta=1e-9)

    def test_lock_after_the_ramp(self):
        folder = self.folder()
        write_record(folder, "steady.dat", steady_columns(startup_runs=1))
        write_record(folder, "startup_lo.dat", startup_columns(0, 230e-9))
        write_record(folder, "startup_nolo.dat", startup_columns(400, 421e-9))
        figures = run_post(folder)
        self.assertAlmostEqual(figures["lock_after_ramp_ns"], 30 + PERIOD / 4 * 1e9, delta=0.01)

    def test_highest_excursion_of_either_run(self):
        for ramp_mv, late_mv in ((30, 12), (12, 30)):
            with self.subTest(ramp_mv=ramp_mv, late_mv=late_mv):
                folder = self.folder()
                write_record(folder, "steady.dat", steady_columns(startup_runs=1))
                write_record(folder, "startup_lo.dat", startup_columns(0, 190e-9, 100e-9, ramp_mv * 1e-3, "v(qn)"))
                write_record(folder, "startup_nolo.dat", startup_columns(400, 421e-9, 300e-9, late_mv * 1e-3, "v(in)"))
                figures = run_post(folder)
                self.assertAlmostEqual(figures["startup_above_vdd_mv"], 30, delta=1e-3)

    def test_missing_start_up_record_fails(self):
        folder = self.folder()
        write_record(folder, "steady.dat", steady_columns(startup_runs=1))
        write_record(folder, "startup_lo.dat", startup_columns(0, 190e-9))
        with self.assertRaises(measure.MeasureError):
            run_post(folder)

    def test_start_up_flag_must_be_zero_or_one(self):
        folder = self.folder()
        write_record(folder, "steady.dat", steady_columns(startup_runs=2))
        with self.assertRaises(measure.MeasureError):
            run_post(folder)

    def test_unknown_argument_fails(self):
        with self.assertRaises(measure.MeasureError):
            post.main(["ranges"])


def range_columns(lock_after_ns, lag_deg=90.0, lo_on=150e-9, stop=500e-9):
    time, vi, vq = divider_run(stop, lo_on + lock_after_ns * 1e-9, lo_on, lag_deg=lag_deg)
    ip, in_ = pair(vi, 1.39)
    qp, qn = pair(vq, 1.39)
    return {"time": time, "freq_lo2": 1820 + 0 * time, "lo2_peak_v": 0.3 + 0 * time,
            "lo_on_ns": lo_on * 1e9 + 0 * time, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn}


class RangeTest(unittest.TestCase):
    def run_range(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, "range.dat", columns)
            return run_post(folder, ["range"])

    def test_locked_point(self):
        figures = self.run_range(range_columns(12, lag_deg=90.25))
        self.assertEqual(figures["locked"], 1.0)
        self.assertAlmostEqual(figures["lock_after_lo_ns"], 12 + PERIOD / 4 * 1e9, delta=0.01)
        self.assertAlmostEqual(figures["quadrature_error_deg"], 0.25, delta=0.01)
        self.assertAlmostEqual(figures["output_mhz"], 910, delta=0.5)
        self.assertAlmostEqual(figures["free_running_mhz"], 2424, delta=1)
        self.assertAlmostEqual(figures["lo2_peak_v"], 0.3)

    def test_point_that_never_locks(self):
        figures = self.run_range(range_columns(1000))
        self.assertEqual(figures["locked"], 0.0)
        self.assertAlmostEqual(figures["output_mhz"], 2424, delta=2)
        self.assertNotIn("quadrature_error_deg", figures)

    def test_point_with_q_leading(self):
        figures = self.run_range(range_columns(12, lag_deg=-90))
        self.assertEqual(figures["locked"], 0.0)

    def test_missing_column_fails(self):
        columns = range_columns(12)
        del columns["lo2_peak_v"]
        with self.assertRaises(measure.MeasureError):
            self.run_range(columns)


if __name__ == "__main__":
    unittest.main()
