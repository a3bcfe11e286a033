import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, source) for source in model.MODEL_SOURCES]

# tank of the cases: 2 pF and 300 ohm differential at 2 GHz, and a fine unit of 20 fF
CAPACITANCE = 2e-12
RESISTANCE = 300.0
FREQUENCY = 2e9
FINE_UNIT = 20e-15
INDUCTANCE = 1 / ((2 * math.pi * FREQUENCY) ** 2 * CAPACITANCE)

# the sequencer's dwell in the spread's testbench, short enough for two triangles in 1.4 us
SHORT_DWELL = 2


def compile_model(binary, *options):
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + list(options) + SOURCES, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog: {result.stderr}")


def setUpModule():
    global WORK, BINARY, SHORT_BINARY
    WORK = tempfile.mkdtemp(prefix="purtone_model_")
    BINARY = os.path.join(WORK, "purtone.vvp")
    SHORT_BINARY = os.path.join(WORK, "purtone_short.vvp")
    compile_model(BINARY)
    compile_model(SHORT_BINARY, f"-Ppurtone_bench.DWELL={SHORT_DWELL}")


def run_model(parameters, *plusargs, binary=None):
    return subprocess.run(["vvp", "-n", binary or BINARY, f"+purtone_params={parameters}"] + list(plusargs),
                          capture_output=True, text=True)


def tank_frequency(fine_code):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (CAPACITANCE + fine_code * FINE_UNIT)))


def figures_of(result):
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise AssertionError(result.stdout + result.stderr)
    return model.parse_figures(result.stdout)


def read_trace(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def variant(name, old, new):
    """A copy of a case with one line changed, for the garbled and missing inputs."""
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {name}")
    path = os.path.join(WORK, f"variant_{abs(hash((name, old, new)))}.par")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


class Envelope(unittest.TestCase):
    def test_growth_below_saturation(self):
        trace = os.path.join(WORK, "growth.txt")
        figures_of(run_model(os.path.join(CASES, "model_growth.par"), "+end_ns=40", "+trace=" + trace))
        table = read_trace(trace)
        points = [(time, amp) for time, amp in zip(table["time"], table["amp"]) if 1e-3 < amp < 3e-2]
        self.assertGreater(len(points), 20)
        (t0, a0), (t1, a1) = points[0], points[-1]
        rate = math.log(a1 / a0) / (t1 - t0)
        expected = (0.020 / 2 - 1 / RESISTANCE) / (2 * CAPACITANCE)
        self.assertAlmostEqual(rate / expected, 1.0, delta=0.01)

    def test_fixed_tail_settles_at_describing_function_amplitude(self):
        figures = figures_of(run_model(os.path.join(CASES, "model_fixed_tail.par"), "+code=0"))
        expected = 2 / math.pi * 1e-3 * RESISTANCE
        self.assertAlmostEqual(figures["amp_v"] / expected, 1.0, delta=0.003)

    def test_saturation_factor_scales_the_fully_switched_current(self):
        # the core held 20% more swing than a square tail current gives, so the model must too
        parameters = variant("model_fixed_tail.par", "saturation 0 0.190985 1\nsaturation 15 0.190985 1",
                             "saturation 0 0.229182 1\nsaturation 15 0.229182 1")
        figures = figures_of(run_model(parameters, "+code=0"))
        self.assertAlmostEqual(figures["amp_v"] / (1.2 * 2 / math.pi * 1e-3 * RESISTANCE), 1.0, delta=0.003)

    def test_clock_runs_at_tank_frequency(self):
        figures = figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=15"))
        self.assertAlmostEqual(figures["f_ghz"], 2.0, delta=1e-3)
        # the clock starts within a few ns of enable at 5 ns and runs to 250 ns
        self.assertGreater(figures["clock_edges"], 2.0 * 235)
        self.assertLess(figures["clock_edges"], 2.0 * 245 + 1)


class Loop(unittest.TestCase):
    def settled(self, *plusargs):
        return figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=8", *plusargs))

    def test_settles_where_detector_meets_replica(self):
        self.assertAlmostEqual(self.settled()["amp_v"], (1.355 - 0.8 - 0.3) / 0.35, delta=0.003)

    def test_gate_and_reference_pins_move_the_amplitude_in_opposite_senses(self):
        self.assertAlmostEqual(self.settled("+vbd=1.135")["amp_v"], (1.355 - 0.8 - 0.335) / 0.35, delta=0.003)
        self.assertAlmostEqual(self.settled("+vref=1.390")["amp_v"], (1.390 - 0.8 - 0.3) / 0.35, delta=0.003)

    def test_phase_margin_of_the_straight_loop(self):
        figures = self.settled()
        gain = 10 ** (64 / 20) * (20e-3 / 1.8) * (2 / math.pi) * RESISTANCE * 0.35
        poles = [20e3, 150e6, 1 / (2 * math.pi * 2 * RESISTANCE * CAPACITANCE), 1 / (2 * math.pi * 3e-9)]

        def magnitude(frequency):
            return gain / math.prod(math.sqrt(1 + (frequency / pole) ** 2) for pole in poles)

        low, high = 1.0, 1e11
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
        margin = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
        self.assertAlmostEqual(figures["crossover_mhz"], low / 1e6, delta=0.01 * low / 1e6)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)

    def test_margin_comes_from_the_settled_point_not_the_run(self):
        settled = self.settled()
        before_enable = self.settled("+end_ns=4", "+window_ns=2")
        self.assertLess(before_enable["amp_v"], 1e-3)
        self.assertAlmostEqual(before_enable["pm_deg"], settled["pm_deg"], delta=0.2)
        self.assertAlmostEqual(before_enable["crossover_mhz"], settled["crossover_mhz"],
                               delta=0.01 * settled["crossover_mhz"])

    def test_no_loop_gives_no_margin(self):
        result = run_model(os.path.join(CASES, "model_fixed_tail.par"), "+code=0")
        figures = figures_of(result)
        self.assertNotIn("pm_deg", figures)
        self.assertIn("loop: ", result.stdout)
        with self.assertRaises(model.BenchError):
            model.run_model(BINARY, os.path.join(CASES, "model_fixed_tail.par"), 0)

    def test_preset_follows_the_code_before_enable(self):
        parameters = variant("model_loop.par", "preset 15 1.0", "preset 15 0.7")
        for code, expected in ((0, 1.0), (5, 0.9), (15, 0.7)):
            figures = figures_of(run_model(parameters, f"+code={code}", "+end_ns=4", "+window_ns=2"))
            self.assertAlmostEqual(figures["vctrl_v"], expected, delta=1e-4)

    def test_kick_lifts_vctrl_at_enable(self):
        parameters = variant("model_loop.par", "kick 0", "kick 0.08")
        lifted = figures_of(run_model(parameters, "+code=8", "+end_ns=5.2", "+window_ns=0.1"))["vctrl_v"]
        plain = figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=8", "+end_ns=5.2",
                                     "+window_ns=0.1"))["vctrl_v"]
        self.assertAlmostEqual(lifted - plain, 0.08, delta=0.005)

    def test_reference_step_overshoot_is_printed(self):
        figures = self.settled("+end_ns=600", "+up_ns=250", "+down_ns=400")
        self.assertGreaterEqual(figures["overshoot_up_pct"], 0.0)
        self.assertGreaterEqual(figures["overshoot_down_pct"], 0.0)


class FineTrim(unittest.TestCase):
    def test_fine_code_adds_its_units_to_the_tank(self):
        figures = figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=8", "+ftrim=9", "+end_ns=400"))
        self.assertEqual(figures["fine_code"], 9)
        self.assertEqual(figures["ready"], 1)
        self.assertAlmostEqual(figures["f_ghz"], tank_frequency(9) / 1e9, delta=2e-6)

    def test_no_spread_gives_no_period(self):
        figures = figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=8", "+ftrim=3", "+end_ns=400"))
        self.assertEqual(figures["fine_code"], 3)
        self.assertNotIn("spread_period_ns", figures)

    def test_spread_period_at_depth_15(self):
        # every code from FTRIM to FTRIM + 15 dwells 2 DWELL clocks of 16 tank cycles between two returns
        ftrim = 1
        figures = figures_of(run_model(os.path.join(CASES, "model_loop.par"), "+code=8", f"+ftrim={ftrim}", "+ssc=3",
                                       "+end_ns=1400", binary=SHORT_BINARY))
        self.assertEqual(figures["spread_period_cycles"], 32 * SHORT_DWELL * 16)
        expected = sum(2 * SHORT_DWELL * 16 / tank_frequency(ftrim + level) for level in range(16))
        self.assertAlmostEqual(figures["spread_period_ns"] / (1e9 * expected), 1.0, delta=1e-4)


class ParameterFile(unittest.TestCase):
    def assertFails(self, parameters):
        result = run_model(parameters)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("purtone model", result.stdout + result.stderr)

    def test_missing_file(self):
        self.assertFails(os.path.join(WORK, "no_such_file.par"))

    def test_text_in_a_number(self):
        self.assertFails(variant("model_loop.par", "tank 15 2.0 2.0 300", "tank 15 2.0 two 300"))

    def test_extra_field(self):
        self.assertFails(variant("model_loop.par", "hold 0.5 3", "hold 0.5 3 7"))

    def test_short_line(self):
        self.assertFails(variant("model_loop.par", "amplifier 64 20000 1.5e8 1000", "amplifier 64 20000"))

    def test_unknown_key(self):
        self.assertFails(variant("model_loop.par", "preset 0 1.0", "presets 0 1.0"))

    def test_preset_without_a_code(self):
        self.assertFails(variant("model_loop.par", "preset 0 1.0\npreset 15 1.0", "preset 1.0"))

    def test_missing_key(self):
        self.assertFails(variant("model_loop.par", "replica 1.355 0.555 1.1\n", ""))

    def test_missing_end_code(self):
        self.assertFails(variant("model_loop.par", "tank 15 2.0 2.0 300\n", ""))
        self.assertFails(variant("model_loop.par", "saturation 15 0.190985 1\n", ""))
        self.assertFails(variant("model_loop.par", "preset 15 1.0\n", ""))
        self.assertFails(variant("model_loop.par", "kick 0\n", ""))

    def test_missing_fine_unit_or_clock_monitor(self):
        self.assertFails(variant("model_loop.par", "fine_cap 20\n", ""))
        self.assertFails(variant("model_loop.par", "clkmon 100 100\n", ""))

    def test_garbled_fine_unit_or_clock_monitor(self):
        self.assertFails(variant("model_loop.par", "fine_cap 20", "fine_cap -20"))
        self.assertFails(variant("model_loop.par", "fine_cap 20", "fine_cap 20 20"))
        self.assertFails(variant("model_loop.par", "clkmon 100 100", "clkmon 100"))
        self.assertFails(variant("model_loop.par", "clkmon 100 100", "clkmon 100 0"))

    def test_saturation_far_from_a_current_tail(self):
        self.assertFails(variant("model_loop.par", "saturation 0 0.190985 1", "saturation 0 0.190985 0.001"))
        self.assertFails(variant("model_loop.par", "saturation 0 0.190985 1", "saturation 0 0.0190985 1"))

    def test_saturation_with_too_little_gm(self):
        self.assertFails(variant("model_loop.par", "pair 0.1 1000\npair 100 1000", "pair 0.1 5\npair 100 5"))

    def test_table_out_of_order(self):
        self.assertFails(variant("model_loop.par", "tail 1.8 0", "tail -0.1 0"))


class Fitting(unittest.TestCase):
    def test_figures_from_an_ngspice_log(self):
        text = "\n".join([
            "a5                  =  4.990112e-01 at=  7.012750e-08",
            "gain_db = 65.5722",
            "Note: no compatibility mode selected!",
            "p2_mhz = nan",
            "gain_db = 64.5",
            "x = 1.0e",
        ])
        figures = model.parse_figures(text)
        self.assertAlmostEqual(figures["a5"], 0.4990112)
        self.assertEqual(figures["gain_db"], 64.5)
        self.assertNotIn("p2_mhz", figures)
        self.assertNotIn("x", figures)
        with self.assertRaises(model.BenchError):
            model.need(figures, ["gain_db", "p2_mhz"], "test")

    def test_compose_sets_params_before_control(self):
        deck = os.path.join(WORK, "deck.sp")
        with open(deck, "w") as handle:
            handle.write("* title\n.include spice/purtone.spice\n.param code=8\n.control\nop\n.endc\n.end\n")
        text = model.compose(deck, {"code": 15}, "/h.spice", "/n.spice").splitlines()
        self.assertEqual(text[:3], ["* title", ".include /h.spice", ".include /n.spice"])
        self.assertIn(f".include {os.path.join(model.ROOT, 'spice/purtone.spice')}", text)
        self.assertLess(text.index(".param code=15"), text.index(".control"))
        self.assertGreater(text.index(".param code=15"), text.index(".param code=8"))
        with open(deck, "w") as handle:
            handle.write("* title\n.param code=8\n.end\n")
        with self.assertRaises(model.BenchError):
            model.compose(deck, {"code": 15}, "/h.spice", "/n.spice")

    def test_tail_table(self):
        path = os.path.join(WORK, "tailiv.dat")
        with open(path, "w") as handle:
            handle.write(" v-sweep itail_ma\n 0.2 18.8\n 0.3 16.1\n")
        self.assertEqual(model.read_table(path, ["v-sweep", "itail_ma"]), [[0.2, 18.8], [0.3, 16.1]])
        for garbled in (" v-sweep itail_ma\n 0.2 18.8\n 0.3\n", " v-sweep itail_ma\n 0.2 18.8\n 0.3 x\n",
                        " v-sweep\n 0.2\n 0.3\n", " v-sweep itail_ma\n 0.2 18.8\n"):
            with open(path, "w") as handle:
                handle.write(garbled)
            with self.assertRaises(model.BenchError):
                model.read_table(path, ["v-sweep", "itail_ma"])
        with self.assertRaises(model.BenchError):
            model.read_table(os.path.join(WORK, "none.dat"), ["v-sweep"])

    def test_longest_hold_in_both_orders(self):
        self.assertEqual(model.detector_timing([[2.0, 3.0], [1.0, 3.4], [3.0, 2.9]]), (2.0, 3.4))
        self.assertEqual(model.detector_timing([[3.0, 2.9], [1.0, 3.4], [2.0, 3.0]]), (2.0, 3.4))
        self.assertEqual(model.detector_timing([[1.0, 3.4], [2.0, 3.0]])[1], 3.4)
        with self.assertRaises(model.BenchError):
            model.detector_timing([])

    def test_control_voltage_for_a_tail_current(self):
        tail = [[0.2, 18.0], [0.6, 10.0], [1.0, 4.0], [1.4, 0.0]]
        self.assertAlmostEqual(model.control_for(tail, 7.0), 0.8)
        self.assertAlmostEqual(model.control_for(tail, 14.0), 0.4)
        with self.assertRaises(model.BenchError):
            model.control_for(tail, 20.0)

    def test_worst_amplitude_error_in_both_orders(self):
        transistors = {0: 0.60, 8: 0.62, 15: 0.64}
        high_first = {0: 0.66, 8: 0.62, 15: 0.64}
        high_last = {0: 0.60, 8: 0.62, 15: 0.576}
        self.assertAlmostEqual(model.amplitude_error(high_first, transistors), 10.0)
        self.assertAlmostEqual(model.amplitude_error(high_last, transistors), 10.0)
        with self.assertRaises(model.BenchError):
            model.amplitude_error({1: 0.6}, transistors)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
