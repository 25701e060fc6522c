import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import characterise  # noqa: E402
import measure  # noqa: E402
import measures  # noqa: E402
import records  # noqa: E402

CASES = os.path.join(HERE, "cases")


def uneven_time(stop, points, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def cubic(x, a1, a3):
    return a1 * x + a3 * x ** 3


# TONES

class ToneTest(unittest.TestCase):
    def test_known_amplitude(self):
        time = uneven_time(400e-9, 40000)
        value = -0.004 + 0.0273 * np.cos(2 * math.pi * 5e6 * time + 1.1) + 0.011 * np.sin(2 * math.pi * 10e6 * time)
        self.assertAlmostEqual(measures.tone(time, value, 5e6, 0, 400e-9), 0.0273, delta=0.0273 * 1e-3)
        self.assertAlmostEqual(measures.tone(time, value, 10e6, 0, 400e-9), 0.011, delta=0.011 * 1e-3)
        self.assertAlmostEqual(measures.mean(time, value, 0, 400e-9), -0.004, delta=1e-6)

    def test_one_period_window_rounded_below_one(self):
        time = uneven_time(800e-9, 20000)
        value = 0.5 * np.sin(2 * math.pi * 5e6 * time)
        start = 330e-9 + 30e-9
        self.assertAlmostEqual(measures.tone(time, value, 5e6, start, start + 200e-9), 0.5, delta=1e-3)

    def test_part_periods_fail(self):
        time = uneven_time(400e-9, 4000)
        with self.assertRaises(measures.MeasureError):
            measures.tone(time, np.sin(2 * math.pi * 5e6 * time), 5e6, 0, 300e-9)

    def test_window_outside_run_fails(self):
        time = uneven_time(400e-9, 4000)
        with self.assertRaises(measures.MeasureError):
            measures.tone(time, time, 5e6, 200e-9, 600e-9)

    def test_available_power(self):
        self.assertAlmostEqual(measures.available_dbm(632.5e-6), -60.0, delta=0.01)
        self.assertAlmostEqual(measures.available_dbm(measures.emf_from_dbm(-17.3)), -17.3, delta=1e-9)
        with self.assertRaises(measures.MeasureError):
            measures.available_dbm(0.0)


# THIRD-ORDER TERM

class CubicTest(unittest.TestCase):
    # a1 = 4, a3 = -3: IIP3 amplitude sqrt(4/3 x 4/3) = 4/3
    A1, A3 = 4.0, -3.0
    IP3 = math.sqrt(4 / 3 * abs(4.0 / -3.0))

    def compression_points(self, levels):
        """Fundamental gain of the cubic at each amplitude, read from a sampled waveform."""
        time = np.linspace(0, 1e-6, 20001)
        gains = []
        for level in levels:
            output = cubic(level * np.cos(2 * math.pi * 5e6 * time), self.A1, self.A3)
            gains.append(measures.tone(time, output, 5e6, 0, 1e-6) / level)
        return gains

    def test_intercept_from_compression(self):
        levels = [0.01, 0.1, 0.2, 0.3]
        small_signal, coefficient = measures.cubic_coefficient(levels, self.compression_points(levels))
        self.assertAlmostEqual(small_signal, self.A1, delta=1e-3)
        self.assertAlmostEqual(measures.ip3_amplitude(coefficient), self.IP3, delta=self.IP3 * 1e-3)

    def test_order_of_levels_does_not_matter(self):
        levels = [0.3, 0.01, 0.2]
        _, forward = measures.cubic_coefficient(levels, self.compression_points(levels))
        _, backward = measures.cubic_coefficient(levels[::-1], self.compression_points(levels[::-1]))
        self.assertAlmostEqual(forward, backward, delta=abs(forward) * 1e-9)

    def test_expansion_has_no_intercept(self):
        levels = [0.01, 0.2]
        gains = [cubic(level, 4.0, 3.0) / level for level in levels]
        _, coefficient = measures.cubic_coefficient(levels, gains)
        self.assertGreater(coefficient, 0)
        with self.assertRaises(measures.MeasureError):
            measures.ip3_amplitude(coefficient)

    def test_one_level_fails(self):
        with self.assertRaises(measures.MeasureError):
            measures.cubic_coefficient([0.1], [4.0])
        with self.assertRaises(measures.MeasureError):
            measures.cubic_coefficient([0.1, 0.1], [4.0, 3.9])

    def test_two_tone_intercept(self):
        # IM3 of two equal tones of amplitude A through the cubic is 3/4 |a3| A^3
        amplitude = 0.01
        fundamental = measures.available_dbm(self.A1 * amplitude)
        intermodulation = measures.available_dbm(0.75 * abs(self.A3) * amplitude ** 3)
        intercept = measures.intercept_dbm(measures.available_dbm(amplitude), fundamental, intermodulation)
        self.assertAlmostEqual(intercept, measures.available_dbm(self.IP3), delta=1e-6)

    def test_two_tone_cubic_from_a_waveform(self):
        # equal tones at 5 and 6 MHz through the cubic, as the mixer and BB amp benches read them
        time = np.linspace(0, 1.2e-6, 48001)
        amplitude = 0.02
        wave = amplitude * (np.cos(2 * math.pi * 5e6 * time) + np.cos(2 * math.pi * 6e6 * time))
        output = cubic(wave, self.A1, self.A3)
        level, gain, coefficient = characterise.intermodulation(time, wave, output, (5e6, 6e6),
                                                                (5e6, 6e6, 4e6, 7e6), 0.2e-6, 1.2e-6)
        self.assertAlmostEqual(level, amplitude, delta=amplitude * 1e-4)
        self.assertAlmostEqual(gain, self.A1, delta=self.A1 * 0.01)
        self.assertAlmostEqual(measures.ip3_amplitude(coefficient), self.IP3, delta=self.IP3 * 0.01)

    def test_cascade_refers_later_stages_by_gain(self):
        # the second stage, behind a gain of 10, has 100 times the weight of the first
        total = measures.cascade_coefficient([-0.5, -0.02], [10.0])
        self.assertAlmostEqual(total, -0.5 - 2.0, delta=1e-12)
        total = measures.cascade_coefficient([-0.02, -0.5], [10.0])
        self.assertAlmostEqual(total, -0.02 - 50.0, delta=1e-12)
        with self.assertRaises(measures.MeasureError):
            measures.cascade_coefficient([-0.5, -0.02], [10.0, 3.0])


# BASEBAND POLES

class PoleTest(unittest.TestCase):
    def response(self, frequency, poles, gain):
        value = gain * np.ones(len(frequency), dtype=complex)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        return value

    def test_two_unequal_poles_recovered(self):
        frequency = np.logspace(5, 9, 81)
        for poles in ((30e6, 120e6), (120e6, 30e6)):
            found = measures.fit_poles(frequency, self.response(frequency, poles, 808.0), 2, 300e6)
            self.assertAlmostEqual(found[0], 30e6, delta=30e6 * 1e-4)
            self.assertAlmostEqual(found[1], 120e6, delta=120e6 * 1e-4)

    def test_pole_response(self):
        self.assertAlmostEqual(measures.pole_response(50e6, [50e6]), 1 / math.sqrt(2), delta=1e-12)
        self.assertAlmostEqual(measures.pole_response(0.0, [1e6, 2e6]), 1.0, delta=1e-12)

    def test_resonant_response_fails(self):
        frequency = np.logspace(5, 9, 81)
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * 50e6
        resonant = omega ** 2 / (s ** 2 + 0.2 * omega * s + omega ** 2)
        with self.assertRaises(measures.MeasureError):
            measures.fit_poles(frequency, resonant, 2, 300e6)

    def section(self, frequency, f0, q):
        s = 1j * frequency / f0
        return 5.0 / (s ** 2 + s / q + 1)

    def test_section_recovered_with_real_and_complex_poles(self):
        frequency = np.logspace(5, 9, 81)
        for f0, q in ((76e6, 0.77), (76e6, 0.4), (150e6, 1.2)):
            found_f0, found_q = measures.fit_section(frequency, self.section(frequency, f0, q), 500e6)
            self.assertAlmostEqual(found_f0, f0, delta=f0 * 1e-4)
            self.assertAlmostEqual(found_q, q, delta=q * 1e-4)
        self.assertAlmostEqual(measures.section_response(76e6, 76e6, 0.77), 0.77, delta=1e-12)
        self.assertAlmostEqual(measures.section_response(0.0, 76e6, 0.77), 1.0, delta=1e-12)

    def test_unstable_section_fails(self):
        frequency = np.logspace(5, 9, 81)
        s = 1j * frequency / 76e6
        with self.assertRaises(measures.MeasureError):
            measures.fit_section(frequency, 1 / (s ** 2 - s / 0.8 + 1), 500e6)


# DAC

class DacTest(unittest.TestCase):
    STEP, HALF = 4.5e-3, 2.1e-3
    ERRORS = [0.02, -0.01, 0.005, 0.0, -0.003, 0.001]

    def outputs(self, offset=7e-3, sign=1):
        total = sum(2 ** k * e for k, e in enumerate(self.ERRORS))
        errors = [e - total / 63 for e in self.ERRORS]  # the average step is the step
        table = {code: offset - sign * measures.dac_term(code, 0, self.STEP, self.HALF, errors)
                 for code in (0, 1, 2, 4, 8, 16, 32, 63)}
        half = offset - sign * measures.dac_term(32, 1, self.STEP, self.HALF, errors)
        return table, half, errors

    def test_known_step_half_step_and_errors(self):
        table, half, errors = self.outputs()
        step, half_step, found = measures.dac_parameters(table, half)
        self.assertAlmostEqual(step, self.STEP, delta=1e-12)
        self.assertAlmostEqual(half_step, self.HALF, delta=1e-12)
        for expected, value in zip(errors, found):
            self.assertAlmostEqual(value, expected, delta=1e-9)

    def test_dac_term_at_the_ends(self):
        self.assertAlmostEqual(measures.dac_term(63, 0, 4.8, 2.4, [0.0] * 6), 63 * 2.4 + 1.2, delta=1e-9)
        self.assertAlmostEqual(measures.dac_term(0, 1, 4.8, 2.4, [0.0] * 6), -63 * 2.4 - 1.2, delta=1e-9)

    def test_rising_output_fails(self):
        table, half, _ = self.outputs(sign=-1)
        with self.assertRaises(measures.MeasureError):
            measures.dac_parameters(table, half)

    def test_missing_code_fails(self):
        table, half, _ = self.outputs()
        del table[16]
        with self.assertRaises(measures.MeasureError):
            measures.dac_parameters(table, half)


# COMPARATOR

class ThresholdTest(unittest.TestCase):
    def test_rising_staircase(self):
        inputs = [-1e-3 + 0.1e-3 * k for k in range(21)]
        decisions = [level > 0.23e-3 for level in inputs]
        self.assertAlmostEqual(measure.decision_threshold(inputs, decisions), 0.25e-3, delta=1e-9)

    def test_decisions_that_turn_twice_fail(self):
        inputs = [0.1e-3 * k for k in range(6)]
        with self.assertRaises(measures.MeasureError):
            measure.decision_threshold(inputs, [False, True, False, True, True, True])

    def test_decisions_that_never_turn_fail(self):
        inputs = [0.1e-3 * k for k in range(6)]
        with self.assertRaises(measures.MeasureError):
            measure.decision_threshold(inputs, [False] * 6)
        with self.assertRaises(measures.MeasureError):
            measure.decision_threshold(inputs, [True] * 6)


# NGSPICE OUTPUT

class OutputTest(unittest.TestCase):
    def test_figures_read_last_value(self):
        figures = measures.read_figures(os.path.join(CASES, "model_ngspice.log"),
                                        ["lna_input_noise_nv", "lna_gain_ac_db", "offset_output"])
        self.assertEqual(figures["lna_gain_ac_db"], 12.5)
        self.assertAlmostEqual(figures["offset_output"], 7.773984e-3, delta=1e-12)

    def test_missing_figure_fails(self):
        with self.assertRaises(measures.MeasureError):
            measures.read_figures(os.path.join(CASES, "model_ngspice.log"), ["cal_noise_mv"])

    def test_garbled_figures_fail(self):
        for names in (["lna_input_noise_nv"], ["lna_gain_ac_db"]):
            with self.assertRaises(measures.MeasureError):
                measures.read_figures(os.path.join(CASES, "model_ngspice_garbled.log"), names)

    def test_missing_log_fails(self):
        with self.assertRaises(measures.MeasureError):
            measures.read_figures(os.path.join(CASES, "model_no_such.log"), ["gain"])

    def test_garbled_table_fails(self):
        with self.assertRaises(measures.MeasureError):
            measures.load_table(os.path.join(CASES, "model_table_garbled.dat"), "time")

    def test_table_with_other_first_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.dat")
            with open(path, "w") as handle:
                handle.write("frequency a\n1 2\n3 4\n")
            self.assertEqual(list(measures.load_table(path, "frequency")["a"]), [2.0, 4.0])
            with self.assertRaises(measures.MeasureError):
                measures.load_table(path, "time")

    def test_spice_error_line_fails_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "broken.sp")
            with open(deck, "w") as handle:
                handle.write("broken deck\nR1 a 0 1k\n.control\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
            with self.assertRaises(characterise.SpiceError):
                characterise.run_spice(deck, folder)


# LOGIC IN A RUN FOLDER

class LogicCosimulationTest(unittest.TestCase):
    """The search logic's co-simulation, set up as the model bench sets it up, in a folder whose path
    holds capital letters. ngspice lowercases the deck, so a path written into it would name a
    file that is not there, and the logic would start with no ports."""

    DECK = """logic co-simulation in a run folder
VCLK clk 0 pulse(0 1.8 20n 200p 200p 19.8n 40n)
VRST rst_n 0 pwl(0 1.8 1n 1.8 1.2n 0 10n 0 10.2n 1.8)
VCAL cal_en 0 0
VCMP cmp 0 0
ABIN [clk rst_n cal_en cmp] [d_clk d_rst_n d_cal_en d_cmp] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
ASAR [d_clk d_rst_n d_cal_en d_cmp] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_lna_en d_cmp_clk_en d_cmp_clk d_done] sar
{model}
ABOUT [d_c5 d_c4 d_lna_en d_done] [c5 c4 lna_en done] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
.control
tran 0.1n 200n
meas tran code5 find v(c5) at=190n
meas tran code4 find v(c4) at=190n
meas tran lna find v(lna_en) at=190n
echo "code5_v = $&code5"
echo "code4_v = $&code4"
echo "lna_en_v = $&lna"
.endc
.end
"""

    def test_reset_code_from_a_mixed_case_folder(self):
        model = [line for line in characterise.parent_text("cells/rx_i.sp").splitlines()
                 if line.lower().startswith(".model sar ")]
        self.assertEqual(len(model), 1)
        with tempfile.TemporaryDirectory() as parent:
            folder = os.path.join(parent, "Release_Checkout", "Spec")
            os.makedirs(folder)
            characterise.stage_logic(folder)
            deck = characterise.write_deck("logic.sp", self.DECK.format(model=model[0]), folder)
            log = characterise.run_spice(deck, folder)
            figures = measures.read_figures(log, ["code5_v", "code4_v", "lna_en_v"])
        self.assertGreater(figures["code5_v"], 1.7)
        self.assertLess(figures["code4_v"], 0.1)
        self.assertGreater(figures["lna_en_v"], 1.7)

    def test_other_root_paths_fail(self):
        with tempfile.NamedTemporaryFile("w", dir=os.path.join(HERE, "cases"), suffix=".sp") as handle:
            handle.write('.model other d_cosim simulation="ivlng" sim_args=["$ROOT/build/other.vvp"]\n')
            handle.flush()
            with self.assertRaises(measures.MeasureError):
                characterise.parent_text(os.path.relpath(handle.name, os.path.join(HERE, "..")))


# MODEL

class ModelRunTest(unittest.TestCase):
    """The model in Icarus against its own equations: gain with its poles, and the DAC's sign."""

    QUIET = {"noise_nv": 0.0, "cal_noise_mv": 0.0, "cmp_noise_mv": 0.0, "lna_gain_db": 12.0,
             "mixer_gain_db": 7.0, "bb_gain_db": 20.0, "filter_pole1_mhz": 30.0, "filter_pole2_mhz": 120.0,
             "bb_f0_mhz": 70.0, "bb_q": 0.6, "iip3_dbm": -10.0, "offset_mv": 3.0,
             "lna_shift_mv": -1.0, "dac_step_mv": 5.0, "half_step_mv": 2.0}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = characterise.build_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, tones, code, half):
        parameters = dict(self.QUIET)
        arguments = ["vvp", "-n", self.vvp] + characterise.plusargs(parameters) + [f"+code={code}", f"+half={half}"]
        for index, (frequency, emf) in enumerate(tones):
            arguments += [f"+tone_{index}_hz={frequency}", f"+tone_{index}_emf={emf}"]
        path = os.path.join(self.folder.name, "run.txt")
        arguments += ["+stop_ns=600", "+record_ns=0.25", f"+output={path}"]
        subprocess.run(arguments, check=True, capture_output=True, timeout=60)
        table = measures.load_table(path, "time")
        return table["time"], table["bb_v"]

    def test_gain_with_poles(self):
        emf = 632.5e-6
        time, value = self.run_model([(5e6, emf)], 32, 0)
        gain = 20 * math.log10(measures.tone(time, value, 5e6, 200e-9, 600e-9) / (emf / 2))
        expected = 39.0 + 20 * math.log10(measures.channel_response(5e6, self.QUIET))
        self.assertAlmostEqual(gain, expected, delta=0.02)

    def test_gain_near_the_section(self):
        emf = 632.5e-6
        time, value = self.run_model([(50e6, emf)], 32, 0)
        gain = 20 * math.log10(measures.tone(time, value, 50e6, 200e-9, 600e-9) / (emf / 2))
        expected = 39.0 + 20 * math.log10(measures.channel_response(50e6, self.QUIET))
        self.assertAlmostEqual(gain, expected, delta=0.05)

    def test_dac_sign_and_half_step(self):
        for code, half in ((0, 1), (63, 0), (40, 1)):
            time, value = self.run_model([], code, half)
            level = measures.mean(time, value, 400e-9, 600e-9) * 1e3
            expected = 3.0 - 1.0 - measures.dac_term(code, half, 5.0, 2.0, [0.0] * 6)
            self.assertAlmostEqual(level, expected, delta=1e-3, msg=f"code {code} half {half}")
        self.assertGreater(self.run_model([], 0, 1)[1][-1], self.run_model([], 63, 0)[1][-1])


class ModelKnownAnswerTest(unittest.TestCase):
    """Intercept and noise of the model in Icarus against the values it was given. Each must catch a
    factor of 2: a halved intercept amplitude is 6 dB, a doubled noise sigma 6 dB or a decision
    probability far off its normal value."""

    PARAMETERS = dict(ModelRunTest.QUIET, iip3_dbm=-14.0)

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = characterise.build_model(cls.folder.name)
        cls.decision_vvp = os.path.join(cls.folder.name, "decision.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", cls.decision_vvp,
                        os.path.join(HERE, "..", "model", "rx_i_model.sv"),
                        os.path.join(HERE, "model_decision_test.sv")], check=True, capture_output=True, timeout=60)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_two_tone_intercept(self):
        rows = characterise.two_tone(self.vvp, self.folder.name, self.PARAMETERS, [-44.0, -40.0])
        for row in rows:
            self.assertAlmostEqual(measures.intercept_dbm(*row), -14.0, delta=0.3, msg=f"tones at {row[0]} dBm")

    def test_noise_floor(self):
        noisy = dict(self.PARAMETERS, noise_nv=3.0, seed=7)
        time, value = characterise.run_model(self.vvp, self.folder.name, "noise.txt", noisy, [], 16700)
        samples = value[time > 0.2e-6][-65536:]
        self.assertEqual(len(samples), 65536)
        samples = samples - np.mean(samples)
        transform = np.fft.rfft(samples * np.hanning(len(samples)))
        frequency = np.fft.rfftfreq(len(samples), 0.25e-9)
        density = 2 * np.abs(transform) ** 2 / (4e9 * np.sum(np.hanning(len(samples)) ** 2))
        band = (frequency > 8e6) & (frequency < 20e6)
        expected = [records.small_signal_gain(noisy) * 3e-9 * measures.channel_response(f, noisy) for f in frequency[band]]
        ratio_db = 10 * math.log10(np.mean(density[band]) / np.mean(np.square(expected)))
        self.assertAlmostEqual(ratio_db, 0.0, delta=1.0)

    def decisions(self, **parameters):
        arguments = ["vvp", "-n", self.decision_vvp] + characterise.plusargs(
            dict(self.PARAMETERS, dac_step_mv=0.0, half_step_mv=0.0, offset_mv=0.0, lna_shift_mv=0.0,
                 cmp_offset_mv=0.0, seed=11, **parameters)) + ["+strobes=4000", "+level_mv=1.0"]
        result = subprocess.run(arguments, check=True, capture_output=True, text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            if value:
                figures[name] = float(value)
        self.assertAlmostEqual(figures["level_mv"], 1.0, delta=1e-3)
        return figures["highs"] / figures["strobes"]

    def test_decision_noise_sigma(self):
        # P(high) at 1 mV over the threshold: 0.841 for a sigma of 1 mV, 0.691 for 2 mV
        self.assertAlmostEqual(self.decisions(cal_noise_mv=1.0, cmp_noise_mv=0.0), 0.8413, delta=0.03)
        self.assertAlmostEqual(self.decisions(cal_noise_mv=0.0, cmp_noise_mv=1.0), 0.8413, delta=0.03)
        self.assertAlmostEqual(self.decisions(cal_noise_mv=0.0, cmp_noise_mv=0.0), 1.0, delta=1e-9)


# RECORDS

class RecordTest(unittest.TestCase):
    def test_parameter_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_parameters.txt")
            with open(path, "w") as handle:
                handle.write("name value\nlna_gain_db 12.7\nmixer_gain_db 6.4\nbb_gain_db 19.8\n"
                             "iip3_dbm -26.6\ndac_step_mv 4.98\ncal_noise_mv 1.6\n")
            self.assertEqual(records.read_parameters(path)["iip3_dbm"], -26.6)
            with open(path, "a") as handle:
                handle.write("offset_mv -0.3x\n")
            with self.assertRaises(measures.MeasureError):
                records.read_parameters(path)
            with self.assertRaises(measures.MeasureError):
                records.read_parameters(os.path.join(folder, "missing.txt"))

    def write_samples(self, folder, bench, figure, values, corner="tt"):
        for index, value in enumerate(values, start=1):
            path = os.path.join(folder, "spec", bench, f"{corner}_sample_{index}")
            os.makedirs(path, exist_ok=True)
            with open(os.path.join(path, "post.log"), "w") as handle:
                handle.write(value if isinstance(value, str) else f"other = 1\n{figure} = {value}\n")

    def test_mismatch_sigmas(self):
        offsets = [0.3, -0.9, 1.2, 0.1, -0.4, 0.7]
        shifts = [0.2, 0.5, -0.1, 0.9, 0.0, 0.4, "lna_shift_mv not measured: final code 31 is too close\n"]
        with tempfile.TemporaryDirectory() as folder:
            self.write_samples(folder, "comparator", "cmp_offset_mv", offsets)
            self.write_samples(folder, "cal", "lna_shift_mv", shifts)
            os.makedirs(os.path.join(folder, "spec", "cal", "tt"))
            sigmas = records.mismatch_sigmas(folder, ["tt"])["tt"]
        self.assertAlmostEqual(sigmas["cmp_offset_mv"], float(np.std(offsets, ddof=1)), delta=1e-12)
        self.assertAlmostEqual(sigmas["lna_shift_mv"], float(np.std(shifts[:6], ddof=1)), delta=1e-12)

    def test_mismatch_sigmas_pool_the_corners_when_a_corner_has_few(self):
        offsets = [0.3, -0.9, 1.2, 0.1, -0.4, 0.7]
        shifts_tt = [0.2, 0.5, -0.1, 0.9]
        shifts_hot = [0.0, -0.6, 0.4]
        with tempfile.TemporaryDirectory() as folder:
            self.write_samples(folder, "comparator", "cmp_offset_mv", offsets)
            self.write_samples(folder, "comparator", "cmp_offset_mv", offsets, corner="ff_hot")
            self.write_samples(folder, "cal", "lna_shift_mv", shifts_tt)
            self.write_samples(folder, "cal", "lna_shift_mv", shifts_hot, corner="ff_hot")
            sigmas = records.mismatch_sigmas(folder, ["tt", "ff_hot"])
        pooled = float(np.std(shifts_hot + shifts_tt, ddof=1))
        self.assertAlmostEqual(sigmas["tt"]["lna_shift_mv"], pooled, delta=1e-12)
        self.assertAlmostEqual(sigmas["ff_hot"]["lna_shift_mv"], pooled, delta=1e-12)
        self.assertNotAlmostEqual(pooled, float(np.std(shifts_tt, ddof=1)), delta=1e-3)
        self.assertAlmostEqual(sigmas["tt"]["cmp_offset_mv"], float(np.std(offsets, ddof=1)), delta=1e-12)

    def test_mismatch_sigmas_fail_without_samples(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_samples(folder, "comparator", "cmp_offset_mv", [0.1, 0.2, 0.3, 0.4, 0.5])
            with self.assertRaises(measures.MeasureError):
                records.mismatch_sigmas(folder, ["tt"])
            self.write_samples(folder, "cal", "lna_shift_mv", [0.1, 0.2, 0.3, 0.4])
            with self.assertRaises(measures.MeasureError):
                records.mismatch_sigmas(folder, ["tt"])
            with self.assertRaises(measures.MeasureError):
                records.mismatch_sigmas(folder, ["ss_cold"])

    def test_mismatch_sigmas_fail_on_a_garbled_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_samples(folder, "comparator", "cmp_offset_mv", [0.1, 0.2, 0.3, 0.4, "cmp_offset_mv = 0.3x\n"])
            self.write_samples(folder, "cal", "lna_shift_mv", [0.1, 0.2, 0.3, 0.4, 0.5])
            with self.assertRaises(measures.MeasureError):
                records.mismatch_sigmas(folder, ["tt"])

    def test_dac_draw_keeps_the_average_step(self):
        generator = np.random.default_rng(5)
        for _ in range(20):
            errors, _ = records.dac_draw(generator)
            self.assertAlmostEqual(float(np.sum(errors * 2 ** np.arange(6))), 0.0, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
