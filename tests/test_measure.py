import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def tank(time, frequency, envelope):
    return envelope * np.sin(2 * np.pi * frequency * time)


def square(time, frequency, duty, low, high, delay=0.0):
    phase = np.mod((time - delay) * frequency, 1.0)
    return np.where(phase < duty, high, low)


def table_text(columns):
    """The columns as the decks' wrdata writes them: a header of names, then one row of numbers a line."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in data)


def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(table_text(columns))


class Envelope(unittest.TestCase):
    def test_settled_amplitude_and_settle_time(self):
        time = np.arange(0, 300e-9, 5e-12)
        tau = 20e-9
        enable = 5e-9
        envelope = 0.6 * (1 - np.exp(-np.clip(time - enable, 0, None) / tau))
        times, peaks = measure.half_cycle_peaks(time, tank(time, 2e9, envelope))
        amplitude = measure.settled_amplitude(times, peaks, 30e-9, time[-1])
        self.assertAlmostEqual(amplitude, 0.6, delta=0.003)
        settle = measure.settle_time(times, peaks, amplitude, enable)
        self.assertAlmostEqual(settle, tau * math.log(10), delta=0.5e-9)

    def test_two_percent_settling_and_drift(self):
        time = np.arange(0, 200e-9, 5e-12)
        tau = 20e-9
        enable = 5e-9
        for sign in (1, -1):
            envelope = 0.6 * (1 - sign * 0.5 * np.exp(-np.clip(time - enable, 0, None) / tau))
            times, peaks = measure.half_cycle_peaks(time, tank(time, 2e9, envelope))
            settle = measure.settle_time(times, peaks, 0.6, enable, band=0.02)
            self.assertAlmostEqual(settle, tau * math.log(0.5 / 0.02), delta=0.5e-9)
            amplitude, drift = measure.window_drift(times, peaks, 30e-9, 100e-9)
            def mean_decay(start, stop):
                return tau * (math.exp(-(start - 5e-9) / tau) - math.exp(-(stop - 5e-9) / tau)) / (stop - start)
            first, second = mean_decay(70e-9, 85e-9), mean_decay(85e-9, 100e-9)
            expected = sign * 0.5 * (first - second) / (1 - sign * 0.5 * mean_decay(70e-9, 100e-9))
            self.assertAlmostEqual(drift, expected, delta=2e-4)
            self.assertEqual(drift > 0, sign > 0)

    def test_settle_time_sees_late_overshoot(self):
        time = np.arange(0, 300e-9, 5e-12)
        envelope = np.where(time < 50e-9, 0.3, 0.6)
        envelope = np.where((time > 120e-9) & (time < 140e-9), 0.7, envelope)
        times, peaks = measure.half_cycle_peaks(time, tank(time, 2e9, envelope))
        settle = measure.settle_time(times, peaks, 0.6, 5e-9)
        self.assertAlmostEqual(settle, 135e-9, delta=1e-9)

    def test_moving_envelope_fails(self):
        time = np.arange(0, 100e-9, 5e-12)
        envelope = 0.3 + 3e6 * time
        times, peaks = measure.half_cycle_peaks(time, tank(time, 2e9, envelope))
        with self.assertRaises(measure.MeasureError):
            measure.settled_amplitude(times, peaks, 30e-9, time[-1])


class Clock(unittest.TestCase):
    time = np.arange(0, 40e-9, 2e-12)

    def test_duty_both_ways(self):
        for duty in (0.4, 0.6):
            clock = square(self.time, 2e9, duty, 0.0, 1.8, delay=0.13e-9)
            value = measure.duty_cycle(self.time, clock, 0.9, 5e-9, 35e-9)
            self.assertAlmostEqual(value, 100 * duty, delta=0.5)

    def test_clock_per_tank(self):
        wave = tank(self.time, 2e9, 0.3)
        for delay in (0.0, 0.11e-9, 0.37e-9):
            clock = square(self.time, 2e9, 0.5, 0.0, 1.8, delay=delay)
            value = measure.clock_per_tank(self.time, wave, clock, 0.18, 1.62, 5e-9, 35e-9)
            self.assertAlmostEqual(value, 1.0, delta=1e-3)
        half = square(self.time, 1e9, 0.5, 0.0, 1.8)
        self.assertAlmostEqual(measure.clock_per_tank(self.time, wave, half, 0.18, 1.62, 5e-9, 35e-9), 0.5,
                               delta=0.02)
        missing = np.where((self.time > 19.9e-9) & (self.time < 20.4e-9), 0.0, square(self.time, 2e9, 0.5, 0.0, 1.8))
        self.assertLess(measure.clock_per_tank(self.time, wave, missing, 0.18, 1.62, 5e-9, 35e-9), 0.99)
        stopped = np.where(self.time > 15e-9, 0.0, square(self.time, 2e9, 0.5, 0.0, 1.8))
        self.assertLess(measure.clock_per_tank(self.time, wave, stopped, 0.18, 1.62, 5e-9, 35e-9), 0.4)
        weak = square(self.time, 2e9, 0.5, 0.4, 1.4)
        self.assertEqual(measure.clock_per_tank(self.time, wave, weak, 0.18, 1.62, 5e-9, 35e-9), 0)

    def test_clock_per_tank_with_edges_near_the_window(self):
        time = np.arange(0, 40e-9, 20e-12)
        frequency = 1.79e9
        wave = tank(time, frequency, 0.3)
        ramp = 40e-12 * frequency
        phase = np.mod(time * frequency + (0.9 * 40e-12 + 8e-12) * frequency, 1.0)
        clock = 1.8 * np.clip(np.minimum(phase / ramp, (0.5 - phase) / ramp + 1.0), 0.0, 1.0)
        for start in np.arange(5e-9, 6e-9, 0.1e-9):
            value = measure.clock_per_tank(time, wave, clock, 0.18, 1.62, start, start + 30e-9)
            self.assertAlmostEqual(value, 1.0, delta=1e-3)

    def test_frequency(self):
        wave = tank(self.time, 2.25e9, 0.3)
        self.assertAlmostEqual(measure.frequency(self.time, wave, 5e-9, 35e-9), 2.25e9, delta=1e6)


class DividedClock(unittest.TestCase):
    time = np.arange(0, 210e-9, 5e-12)
    wave = tank(time, 2e9, 0.3)

    def divided(self, clock, start=5e-9, stop=205e-9):
        return measure.divided_clock_per_tank(self.time, self.wave, clock, 0.18, 1.62, start, stop)

    def test_divide_by_16_at_any_phase(self):
        for delay in (0.0, 0.13e-9, 3.7e-9, 7.9e-9):
            clock = square(self.time, 2e9 / 16, 0.5, 0.0, 1.8, delay=delay)
            self.assertAlmostEqual(self.divided(clock), 1.0, delta=1e-3)

    def test_wrong_division_reads_off(self):
        for divisor in (8, 15, 17):
            clock = square(self.time, 2e9 / divisor, 0.5, 0.0, 1.8)
            self.assertAlmostEqual(self.divided(clock), 16 / divisor, delta=2e-3)
        # a period longer than the end guard allows is spread over the window, so it reads lower still
        self.assertLess(self.divided(square(self.time, 2e9 / 32, 0.5, 0.0, 1.8)), 0.5)

    def test_stopped_or_weak_clock(self):
        clock = square(self.time, 2e9 / 16, 0.5, 0.0, 1.8)
        stopped = np.where(self.time > 100e-9, 0.0, clock)
        self.assertLess(self.divided(stopped), 0.6)
        self.assertEqual(self.divided(square(self.time, 2e9 / 16, 0.5, 0.4, 1.4)), 0)

    def test_short_window_fails(self):
        clock = square(self.time, 2e9 / 16, 0.5, 0.0, 1.8)
        with self.assertRaises(measure.MeasureError):
            self.divided(clock, 5e-9, 25e-9)


class Sweep(unittest.TestCase):
    def test_smallest_drop_both_orders(self):
        falling = np.array([2.3e9, 2.25e9, 2.24e9, 2.1e9])
        self.assertAlmostEqual(measure.smallest_drop(falling), 0.01e9)
        self.assertAlmostEqual(measure.smallest_drop(falling[::-1]), -0.14e9)
        rise = np.array([2.3e9, 2.31e9, 2.2e9])
        self.assertAlmostEqual(measure.smallest_drop(rise), -0.01e9)


class SweepWarp(unittest.TestCase):
    def sweep_table(self, folder, name, scale):
        """A 16-code staircase, 2.3 GHz falling by 30 MHz a code, each dwell 30 ns after a 130 ns lead."""
        time = np.arange(0, 615e-9, 4e-12)
        code = np.clip(np.floor((time - 130e-9) / 30e-9), 0, 15)
        phase = 2 * np.pi * np.cumsum(scale * (2.3e9 - 30e6 * code)) * 4e-12
        path = os.path.join(folder, name)
        write_table(path, {"time": time, "vd": 0.6 * np.sin(phase)})
        return path

    def run_warp(self, *paths):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sweep_warp.py"), *paths,
                               "--lead-ns", "130", "--dwell-ns", "30", "--window-ns", "15"],
                              capture_output=True, text=True)

    def test_difference_of_a_slow_run(self):
        with tempfile.TemporaryDirectory() as folder:
            coarse = self.sweep_table(folder, "coarse.dat", 0.995)
            fine = self.sweep_table(folder, "fine.dat", 1.0)
            result = self.run_warp(coarse, fine)
            self.assertEqual(result.returncode, 0, result.stderr)
            cells = [line.split("- ")[1] for line in result.stdout.splitlines() if line.startswith("     - ")]
            rows = [cells[index:index + 3] for index in range(3, len(cells), 3)]
            self.assertEqual(len(rows), 16)
            for code, (low, high, difference) in enumerate(rows):
                self.assertAlmostEqual(float(high), 2.3 - 0.03 * code, delta=2e-4)
                self.assertAlmostEqual(float(difference), -0.5, delta=0.01)
            result = self.run_warp(fine, coarse)
            differences = [float(cell) for cell in [line.split("- ")[1] for line in result.stdout.splitlines()
                                                     if line.startswith("     - ")][5::3]]
            self.assertTrue(all(abs(value - 100 * (1 / 0.995 - 1)) < 0.01 for value in differences))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fine = self.sweep_table(folder, "fine.dat", 1.0)
            result = self.run_warp(os.path.join(folder, "none.dat"), fine)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such file", result.stderr)


class Overshoot(unittest.TestCase):
    def run_step(self, sign, zeta):
        time = np.arange(0, 400e-9, 5e-12)
        natural = 2 * np.pi * 10e6
        damped = natural * math.sqrt(1 - zeta ** 2)
        since = np.clip(time - 100e-9, 0, None)
        response = 1 - np.exp(-zeta * natural * since) * (
            np.cos(damped * since) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * since))
        envelope = 0.6 + 0.05 * sign * response
        times, peaks = measure.half_cycle_peaks(time, tank(time, 2e9, envelope))
        return measure.step_overshoot(times, peaks, 100e-9, 400e-9, 30e-9, 4)

    def test_no_overshoot_is_zero(self):
        self.assertAlmostEqual(self.run_step(+1, 0.99), 0.0, delta=0.5)
        self.assertAlmostEqual(self.run_step(-1, 0.99), 0.0, delta=0.5)

    def test_overshoot_both_signs(self):
        zeta = 0.5
        expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        self.assertAlmostEqual(self.run_step(+1, zeta), expected, delta=1.5)
        self.assertAlmostEqual(self.run_step(-1, zeta), expected, delta=1.5)


def run_measure(bench, text, *args):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, f"{bench}.dat"), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench, *args],
                              env=environment, capture_output=True, text=True)


class Files(unittest.TestCase):
    def run_main(self, bench, text, *args):
        return run_measure(bench, text, *args)

    def test_missing_file_fails(self):
        result = self.run_main("startup", None)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_files_fail(self):
        for name in sorted(os.listdir(CASES)):
            if name.startswith("garbled_"):
                with open(os.path.join(CASES, name)) as handle:
                    result = self.run_main("startup", handle.read())
                self.assertNotEqual(result.returncode, 0, name)
                self.assertIn("measure:", result.stderr, name)

    def test_missing_vdd_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "startup"],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_startup_on_a_known_signal(self):
        time = np.arange(0, 200e-9, 5e-12)
        envelope = 0.6 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 15e-9))
        columns = {"time": time, "vd": tank(time, 2e9, envelope),
                   "clk": square(time, 2e9, 0.48, 0.0, 1.8), "clkdiv": square(time, 2e9 / 16, 0.5, 0.0, 1.8),
                   "idd": np.full(time.size, 9e-3)}
        result = self.run_main("startup", table_text(columns))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["amp_v"]), 0.6, delta=0.005)
        self.assertAlmostEqual(float(figures["peak_v"]), 0.6, delta=0.005)
        self.assertAlmostEqual(float(figures["clkdiv_per_16"]), 1.0, delta=1e-3)
        self.assertAlmostEqual(float(figures["settle_ns"]), 15 * math.log(10), delta=0.6)
        self.assertAlmostEqual(float(figures["settle_2pct_ns"]), 15 * math.log(50), delta=0.6)
        self.assertAlmostEqual(float(figures["drift_pct"]), 0.0, delta=0.01)
        self.assertAlmostEqual(float(figures["duty_pct"]), 48, delta=0.5)
        self.assertAlmostEqual(float(figures["clk_per_tank"]), 1.0, delta=1e-3)
        self.assertAlmostEqual(float(figures["idd_ma"]), 9.0, delta=0.05)
        self.assertAlmostEqual(float(figures["f_ghz"]), 2.0, delta=0.002)

    def test_startup_peak_and_divider(self):
        time = np.arange(0, 200e-9, 5e-12)
        rise = np.clip(time - 5e-9, 0, None)
        envelope = 0.6 * (1 - np.exp(-rise / 5e-9)) + 0.2 * (rise / 10e-9) * np.exp(1 - rise / 10e-9)
        columns = {"time": time, "vd": tank(time, 2e9, envelope),
                   "clk": square(time, 2e9, 0.5, 0.0, 1.8), "clkdiv": square(time, 2e9 / 8, 0.5, 0.0, 1.8),
                   "idd": np.full(time.size, 9e-3)}
        result = self.run_main("startup", table_text(columns))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        expected = float(np.max(envelope[time > 5e-9]))
        self.assertGreater(expected, 0.72)
        self.assertAlmostEqual(float(figures["peak_v"]), expected, delta=0.01)
        # a clock divided by 8 gives two cycles for every 16 tank cycles
        self.assertAlmostEqual(float(figures["clkdiv_per_16"]), 2.0, delta=2e-3)

    def test_clock_start_after_enable(self):
        time = np.arange(0, 200e-9, 5e-12)
        envelope = 0.6 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 15e-9))
        clock = np.where(time >= 17.25e-9, square(time, 2e9, 0.5, 0.0, 1.8), 0.0)
        half_swing = np.where(time >= 17.25e-9, clock, square(time, 2e9, 0.5, 0.5, 1.3))
        columns = {"time": time, "vd": tank(time, 2e9, envelope), "clk": clock,
                   "clkdiv": square(time, 2e9 / 16, 0.5, 0.0, 1.8), "idd": np.full(time.size, 9e-3)}
        text = table_text(columns)
        columns["clk"] = half_swing
        half_swing_text = table_text(columns)
        columns["clk"] = np.zeros(time.size)
        stopped_text = table_text(columns)
        # the clock starts low at 17.25 ns and first rises at 17.5 ns, 12.5 ns after enable
        for source in (text, half_swing_text):
            result = self.run_main("startup", source)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["clk_start_ns"]), 12.5, delta=0.02)
        self.assertNotEqual(self.run_main("startup", stopped_text).returncode, 0)

    def test_codestep_on_a_known_signal(self):
        time = np.arange(0, 400e-9, 5e-12)
        rate = np.where((time >= 200e-9) & (time < 300e-9), 1.9e9, 2.0e9)
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
        envelope = 0.6 - 0.08 * np.exp(-np.abs(time - 215e-9) / 5e-9) - 0.05 * np.exp(-np.abs(time - 320e-9) / 5e-9)
        columns = {"time": time, "vd": envelope * np.sin(phase),
                   "clk": np.where(np.sin(phase) >= 0, 1.8, 0.0)}
        text = table_text(columns)
        steps = ("--up-ns", "200", "--down-ns", "300", "--end-ns", "400")
        result = self.run_main("codestep", text, *steps)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["f_before_ghz"]), 2.0, delta=0.002)
        self.assertAlmostEqual(float(figures["f_up_ghz"]), 1.9, delta=0.002)
        self.assertAlmostEqual(float(figures["f_down_ghz"]), 2.0, delta=0.002)
        self.assertAlmostEqual(float(figures["amp_before_v"]), 0.6, delta=0.003)
        self.assertAlmostEqual(float(figures["amp_min_up_v"]), 0.52, delta=0.003)
        self.assertAlmostEqual(float(figures["amp_min_down_v"]), 0.55, delta=0.003)
        self.assertAlmostEqual(float(figures["clk_per_tank"]), 1.0, delta=1e-3)
        self.assertLess(float(figures["f_fastest_up_ghz"]), 2.001)
        without_clock = "\n".join(" ".join(line.split()[:2]) for line in text.splitlines()) + "\n"
        self.assertNotEqual(self.run_main("codestep", without_clock, *steps).returncode, 0)

    def test_finestep_on_a_known_signal(self):
        # six steps of 20 ns from 100 ns, the frequency falling 10 MHz a step
        time = np.arange(0, 260e-9, 5e-12)
        step = np.clip(np.floor((time - 100e-9) / 20e-9) + 1, 0, 6)
        rate = 2.0e9 - 10e6 * step
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
        envelope = 0.6 - 0.07 * np.exp(-np.abs(time - 121e-9) / 2e-9) + 0.04 * np.exp(-np.abs(time - 181e-9) / 2e-9)
        clock = np.where(np.sin(phase) >= 0, 1.8, 0.0)
        columns = {"time": time, "vd": envelope * np.sin(phase), "clk": clock}
        text = table_text(columns)
        columns["clk"] = np.where(time < 170e-9, clock, 0.0)
        stopped = table_text(columns)
        steps = ("--lead-ns", "100", "--dwell-ns", "20", "--steps", "6")
        result = self.run_main("finestep", text, *steps)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["f_start_ghz"]), 2.0, delta=0.002)
        self.assertAlmostEqual(float(figures["f_end_ghz"]), 1.94, delta=0.002)
        self.assertAlmostEqual(float(figures["amp_before_v"]), 0.6, delta=0.003)
        self.assertAlmostEqual(float(figures["amp_min_v"]), 0.53, delta=0.004)
        self.assertAlmostEqual(float(figures["amp_max_v"]), 0.64, delta=0.004)
        self.assertAlmostEqual(float(figures["clk_per_tank"]), 1.0, delta=1e-3)
        result = self.run_main("finestep", stopped, *steps)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertLess(float(figures["clk_per_tank"]), 0.8)
        self.assertNotEqual(self.run_main("finestep", text, "--lead-ns", "100", "--dwell-ns", "30", "--steps", "6")
                            .returncode, 0)

    def prescaler_files(self, folder, divisors):
        time = np.arange(0, 200e-9, 10e-12)
        for case, (frequency, divisor) in divisors.items():
            enabled = time >= 5e-9
            clock = np.where(time >= 9e-9, square(time, frequency / divisor, 0.5, 0.0, 1.8, delay=9e-9), 0.0)
            columns = {"time": time, "vd": tank(time, frequency, 0.5), "clkdiv": clock,
                       "ipre": np.where(enabled, 60e-6, 0.2e-6)}
            write_table(os.path.join(folder, f"prescaler_{case}.dat"), columns)

    def run_prescaler(self, divisors, drop=None, garble=None):
        with tempfile.TemporaryDirectory() as folder:
            self.prescaler_files(folder, divisors)
            if drop:
                os.unlink(os.path.join(folder, f"prescaler_{drop}.dat"))
            if garble:
                with open(os.path.join(folder, f"prescaler_{garble}.dat"), "a") as handle:
                    handle.write("1.0e-7 nan 0.5\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "prescaler"],
                                  env=environment, capture_output=True, text=True)

    def test_prescaler_on_known_signals(self):
        divisors = {"1g6": (1.6e9, 16), "2g5": (2.5e9, 15), "powerup": (2.0e9, 17)}
        result = self.run_prescaler(divisors)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["ratio_1g6"]), 16.0, delta=2e-3)
        self.assertAlmostEqual(float(figures["ratio_2g5"]), 15.0, delta=2e-3)
        self.assertAlmostEqual(float(figures["ratio_powerup"]), 17.0, delta=2e-3)
        self.assertAlmostEqual(float(figures["clkdiv_first_ns_1g6"]), 9.0, delta=0.02)
        self.assertAlmostEqual(float(figures["idd_ua_2g5"]), 60.0, delta=0.1)
        self.assertAlmostEqual(float(figures["idd_off_na"]), 200, delta=1)

    def test_prescaler_missing_or_garbled_fails(self):
        divisors = {"1g6": (1.6e9, 16), "2g5": (2.5e9, 16), "powerup": (2.0e9, 16)}
        for case in divisors:
            self.assertNotEqual(self.run_prescaler(divisors, drop=case).returncode, 0, case)
            self.assertNotEqual(self.run_prescaler(divisors, garble=case).returncode, 0, case)


class FineUnit(unittest.TestCase):
    """Per-cycle admittance of a unit whose capacitance and loss change on cycle boundaries."""

    frequency = 2e9
    period = 0.5e-9
    time = np.arange(0, 40e-9 + 1e-13, 5e-12)

    def signal(self, off_capacitance, off_conductance, sign=1.0):
        time = self.time
        capacitance = np.full(time.size, 2e-15)
        conductance = np.full(time.size, 1 / 300e3)
        capacitance[(time >= 3e-9) & (time < 10e-9)] = 12e-15
        capacitance[(time >= 3e-9) & (time < 3.5e-9)] = 7e-15
        for cycle, (value, loss) in enumerate(zip(off_capacitance, off_conductance)):
            inside = (time >= 10e-9 + cycle * self.period) & (time < 10e-9 + (cycle + 1) * self.period)
            capacitance[inside] = value
            conductance[inside] = loss
        omega = 2 * np.pi * self.frequency
        vd = 0.6 * np.sin(omega * time)
        current = sign * (capacitance * 0.6 * omega * np.cos(omega * time) + conductance * vd)
        plate = np.where(time < 10e-9, 0.0, 1.2 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 2e-9)))
        vplate = 1.25 - 0.02 * np.exp(-((time - 11e-9) / 0.5e-9) ** 2)
        return {"time": time, "vd": vd, "id": current, "cm": plate, "vplate": vplate}

    def run_signal(self, columns, end="40"):
        text = table_text(columns)
        return run_measure("finetran", text, "--on-ns", "3", "--off-ns", "10", "--end-ns", end)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    def test_known_unit(self):
        figures = self.figures(self.run_signal(self.signal([7e-15, 5e-15, 2.6e-15], [1 / 25e3, 1 / 50e3, 1 / 300e3])))
        self.assertAlmostEqual(figures["c_on_ff"], 12.0, delta=0.02)
        self.assertAlmostEqual(figures["c_off_ff"], 2.0, delta=0.02)
        self.assertEqual(figures["on_cycles"], 1)
        self.assertEqual(figures["off_cycles"], 3)
        self.assertAlmostEqual(figures["r_min_kohm"], 25.0, delta=0.3)
        self.assertAlmostEqual(figures["r_off_kohm"], 300.0, delta=3.0)
        self.assertAlmostEqual(figures["plate_1ns_v"], 1.2 * (1 - math.exp(-0.5)), delta=0.003)
        self.assertAlmostEqual(figures["plate_end_v"], 1.2, delta=0.003)
        self.assertAlmostEqual(figures["vplate_dip_mv"], 20.0, delta=0.2)

    def test_worst_cycle_in_either_order(self):
        late = self.figures(self.run_signal(self.signal([7e-15, 2.3e-15, 2.7e-15], [1 / 50e3, 1 / 25e3, 1 / 300e3])))
        self.assertEqual(late["off_cycles"], 3)
        self.assertAlmostEqual(late["r_min_kohm"], 25.0, delta=0.3)
        early = self.figures(self.run_signal(self.signal([2.7e-15, 7e-15, 2.3e-15], [1 / 25e3, 1 / 50e3, 1 / 300e3])))
        self.assertEqual(early["off_cycles"], 2)
        self.assertAlmostEqual(early["r_min_kohm"], 25.0, delta=0.3)

    def test_reversed_current_fails(self):
        result = self.run_signal(self.signal([7e-15], [1 / 25e3], sign=-1.0))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("measure:", result.stderr)

    def test_short_or_garbled_runs_fail(self):
        columns = self.signal([7e-15], [1 / 25e3])
        self.assertNotEqual(self.run_signal(columns, end="60").returncode, 0)
        del columns["vplate"]
        self.assertNotEqual(self.run_signal(columns).returncode, 0)
        timing = ("--on-ns", "3", "--off-ns", "10", "--end-ns", "40")
        self.assertNotEqual(run_measure("finetran", "time vd id cm vplate\n0 1 2 x 4\n", *timing).returncode, 0)
        self.assertNotEqual(run_measure("finetran", None, *timing).returncode, 0)

    def test_admittance_of_a_capacitor_and_resistor(self):
        omega = 2 * np.pi * self.frequency
        time = np.arange(0, 5e-9, 1e-12)
        vd = 0.3 * np.sin(omega * time + 0.4)
        current = 10e-15 * 0.3 * omega * np.cos(omega * time + 0.4) + vd / 1e3
        admittance = measure.cycle_admittance(time, vd, current, self.frequency, 1e-9, 4)
        self.assertTrue(np.allclose(admittance.imag / omega, 10e-15, rtol=1e-3))
        self.assertTrue(np.allclose(admittance.real, 1e-3, rtol=1e-3))
        with self.assertRaises(measure.MeasureError):
            measure.cycle_admittance(time, vd, current, self.frequency, 4e-9, 4)


class SafeStates(unittest.TestCase):
    def figures(self, bench, columns, *args):
        result = run_measure(bench, table_text(columns), *args)
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    def stopped_tank(self, partial_high, partial_low):
        """A tank that decays from 0.6 V with a 10 ns time constant after 150 ns and restarts at 450 ns, a divided
        clock with two partial highs and partial_low partial lows once the swing is under 0.35 V, and NOCLK
        rising 80 ns after the swing falls under 0.1 V."""
        time = np.arange(0, 600e-9, 10e-12)
        decay = 0.6 * np.exp(-np.clip(time - 150e-9, 0, None) / 10e-9)
        envelope = np.where(time < 450e-9, decay, 0.6 * (1 - np.exp(-(time - 450e-9) / 5e-9)))
        threshold = 150e-9 + 10e-9 * math.log(0.6 / 0.35)
        floor = 150e-9 + 10e-9 * math.log(0.6 / 0.1)
        clkdiv = np.where((time < threshold) | (time > 460e-9), square(time, 2e9 / 16, 0.5, 0.0, 1.8), 0.0)
        for index in range(partial_high):
            clkdiv[(time > threshold + (2 + 4 * index) * 1e-9) & (time < threshold + (3 + 4 * index) * 1e-9)] = 1.0
        gap = (time > threshold + 20e-9) & (time < 300e-9)
        clkdiv[gap] = 1.8
        for index in range(partial_low):
            clkdiv[(time > threshold + (25 + 4 * index) * 1e-9) & (time < threshold + (26 + 4 * index) * 1e-9)] = 0.9
        clock = np.where(time < floor, square(time, 2e9, 0.5, 0.0, 1.8), 0.0)
        noclk = np.where((time > floor + 80e-9) & (time < 470e-9), 1.8, 0.0)
        columns = {"time": time, "vd": tank(time, 2e9, envelope), "clk": clock, "clkdiv": clkdiv, "noclk": noclk}
        # READY from 100 ns, and fine code 20, until NOCLK resets the sequencer
        running = (time > 100e-9) & (time < floor + 80e-9)
        columns["v(ready)"] = np.where(running, 1.8, 0.0)
        for unit in range(30):
            columns[f"v(t{unit})"] = np.where(running & (unit < 20), 1.8, 0.0)
        return columns

    def test_tankstop_on_a_known_signal(self):
        arguments = ("--stop-ns", "150", "--return-ns", "450", "--threshold-v", "0.35")
        for high, low in ((2, 1), (0, 3)):
            figures = self.figures("tankstop", self.stopped_tank(high, low), *arguments)
            self.assertAlmostEqual(figures["stop_ns"], 10 * math.log(6), delta=0.5)
            self.assertAlmostEqual(figures["noclk_after_stop_ns"], 80, delta=0.5)
            self.assertEqual(figures["partial_pulses"], high + low)
            self.assertEqual(figures["clk_partial_pulses"], 0)
            self.assertEqual(figures["clk_pulses_stopped"], 0)
            self.assertAlmostEqual(figures["noclk_fall_ns"], 20, delta=0.1)
            self.assertAlmostEqual(figures["ready_after_stop_ns"], 80, delta=0.5)
            self.assertAlmostEqual(figures["t_reset_after_stop_ns"], 80, delta=0.5)

    def test_tankstop_fails_with_ready_or_t_held(self):
        arguments = ("--stop-ns", "150", "--return-ns", "450", "--threshold-v", "0.35")
        columns = self.stopped_tank(0, 0)
        columns["v(ready)"] = np.where(columns["time"] > 100e-9, 1.8, 0.0)
        result = run_measure("tankstop", table_text(columns), *arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("READY does not fall", result.stderr)
        columns = self.stopped_tank(0, 0)
        columns["v(t0)"] = np.where(columns["time"] > 100e-9, 1.8, 0.0)
        result = run_measure("tankstop", table_text(columns), *arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not return to its reset code", result.stderr)

    def test_tankstop_fails_without_noclk(self):
        columns = self.stopped_tank(0, 0)
        columns["noclk"] = np.zeros(columns["time"].size)
        result = run_measure("tankstop", table_text(columns), "--stop-ns", "150", "--return-ns", "450",
                             "--threshold-v", "0.35")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("NOCLK does not rise", result.stderr)

    def spread(self, skip=False, dip=0.0):
        """A 0.6 V tank at 2 GHz with CLK and CLKDIV, READY at 100 ns, and the fine code rising one unit a
        CLKDIV cycle from 15 to 30 and back, twice; with skip, one step moves two units."""
        time = np.arange(0, 1000e-9, 10e-12)
        envelope = np.where((time > 400e-9) & (time < 410e-9), 0.6 - dip, 0.6)
        columns = {"time": time, "vd": tank(time, 2e9, envelope), "v(clk)": square(time, 2e9, 0.5, 0.0, 1.8),
                   "v(clkdiv)": square(time, 2e9 / 16, 0.5, 0.0, 1.8, delay=1e-9)}
        columns["v(ready)"] = np.where(time > 100e-9, 1.8, 0.0)
        triangle = list(range(15, 31)) + list(range(29, 14, -1))
        if skip:
            triangle[5] = triangle[6]
        cycle = np.floor((time - 1e-9 - 0.1e-9) * 2e9 / 16).astype(int)
        codes = np.array(triangle * 5)[np.clip(cycle, 0, None)]
        for unit in range(30):
            columns[f"v(t{unit})"] = np.where(codes > unit, 1.8, 0.0)
        return columns

    def test_sscstep_on_a_known_signal(self):
        figures = self.figures("sscstep", self.spread(dip=0.15))
        self.assertAlmostEqual(figures["ready_ns"], 100, delta=0.1)
        self.assertAlmostEqual(figures["amp_min_v"], 0.45, delta=0.005)
        self.assertAlmostEqual(figures["amp_max_v"], 0.6, delta=0.005)
        self.assertAlmostEqual(figures["clk_per_tank"], 1.0, delta=1e-3)
        self.assertEqual(figures["bits_per_edge"], 1)
        self.assertEqual(figures["code_min"], 15)
        self.assertEqual(figures["code_max"], 30)
        self.assertGreaterEqual(figures["turns"], 2)
        self.assertEqual(self.figures("sscstep", self.spread(skip=True))["bits_per_edge"], 2)

    def test_sscstep_fails_without_ready_or_thermometer(self):
        columns = self.spread()
        columns["v(ready)"] = np.zeros(columns["time"].size)
        result = run_measure("sscstep", table_text(columns))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("READY never rises", result.stderr)
        columns = self.spread()
        columns["v(t29)"] = np.full(columns["time"].size, 1.8)
        result = run_measure("sscstep", table_text(columns))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a thermometer code", result.stderr)

    def lost_bias(self, noclk_ns, peak):
        time = np.arange(0, 300e-9, 10e-12)
        after = np.clip(time - 150e-9, 0, None)
        envelope = np.where(time < 150e-9, 0.6, 0.6 + (peak - 0.6) * (after / 5e-9) * np.exp(1 - after / 5e-9))
        envelope = envelope * np.exp(-np.clip(time - 160e-9, 0, None) / 5e-9)
        noclk = np.where((time > 20e-9) & (time < 150e-9 + noclk_ns * 1e-9), 0.0, 1.8)
        clock = np.where(time < 150e-9 + noclk_ns * 1e-9 - 1e-9, square(time, 2e9, 0.5, 0.0, 1.8), 0.0)
        return {"time": time, "vd": tank(time, 2e9, envelope), "clk": clock, "noclk": noclk}

    def test_biasloss_on_a_known_signal(self):
        for noclk_ns, peak in ((12.0, 0.7), (30.0, 0.9)):
            columns = self.lost_bias(noclk_ns, peak)
            figures = self.figures("biasloss", columns, "--loss-ns", "150")
            expected = float(np.max(np.abs(columns["vd"][columns["time"] >= 150e-9])))
            self.assertAlmostEqual(figures["swing_after_loss_v"], expected, delta=1e-3)
            self.assertAlmostEqual(figures["noclk_after_loss_ns"], noclk_ns, delta=0.05)
            self.assertEqual(figures["clk_pulses_after_noclk"], 0)

    def test_biasloss_with_noclk_high_throughout(self):
        columns = self.lost_bias(12.0, 0.7)
        columns["noclk"] = np.full(columns["time"].size, 1.8)
        for arguments in (("--loss-ns", "0"), ("--loss-ns", "150", "--missing", "1")):
            figures = self.figures("biasloss", columns, *arguments)
            self.assertEqual(figures["noclk_after_loss_ns"], 0)
            self.assertAlmostEqual(figures["swing_after_loss_v"], float(np.max(np.abs(columns["vd"]))), delta=1e-3)

    def test_biasloss_noclk_low_at_the_end_reads_the_rest_of_the_run(self):
        for loss in ("150", "100"):
            columns = self.lost_bias(12.0, 0.7)
            columns["noclk"] = np.zeros(columns["time"].size)
            figures = self.figures("biasloss", columns, "--loss-ns", loss)
            self.assertAlmostEqual(figures["noclk_after_loss_ns"], 300 - float(loss) - 0.01, delta=0.02)

    def test_biasloss_garbled_noclk_fails(self):
        columns = self.lost_bias(12.0, 0.7)
        del columns["noclk"]
        result = run_measure("biasloss", table_text(columns), "--loss-ns", "150")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column noclk", result.stderr)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
