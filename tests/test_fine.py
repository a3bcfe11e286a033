import os
import re
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import fine  # noqa: E402


class Netlist(unittest.TestCase):
    def test_committed_netlist_is_current(self):
        with open(os.path.join(ROOT, "spice", "fine.spice")) as handle:
            self.assertEqual(handle.read(), fine.netlist(), "run python3 spice/fine.py")

    def test_thirty_units_one_gate_each(self):
        text = fine.netlist()
        header = re.search(r"^\.subckt fine (.*)$", text, re.MULTILINE).group(1).split()
        self.assertEqual(header, ["VDD", "VSS", "LP", "LN"] + [f"T{index}" for index in range(30)] + ["VPLATE"])
        units = re.findall(r"^XU(\d+) (LP LN|LN LP) T(\d+) VPLATE VDD VSS fine_unit$", text, re.MULTILINE)
        expected = [(str(index), "LN LP" if index % 2 else "LP LN", str(index)) for index in range(30)]
        self.assertEqual(units, expected)

    def test_every_device_has_junctions_and_a_reason(self):
        body = fine.netlist().split(".subckt fine_unit", 1)[1]
        devices = [line for line in body.splitlines() if line.startswith("X")]
        self.assertGreater(len(devices), 4)
        for line in devices:
            self.assertIn(" $ ", line, line)
            if "fet_01v8" in line:
                for key in ("ad=", "as=", "pd=", "ps="):
                    self.assertIn(key, line, line)

    def test_unit_stays_small(self):
        # every whole-circuit run carries thirty units
        body = fine.netlist().split(".subckt fine_unit", 1)[1]
        transistors = [line for line in body.splitlines() if line.startswith("X") and "fet_01v8" in line]
        self.assertGreater(len(transistors), 0)
        self.assertLessEqual(len(transistors), 7)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
