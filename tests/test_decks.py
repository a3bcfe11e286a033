import os
import re
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import finestep_deck  # noqa: E402


class FineStep(unittest.TestCase):
    def test_committed_deck_is_current(self):
        with open(os.path.join(ROOT, "benches", "finestep.sp")) as handle:
            self.assertEqual(handle.read(), finestep_deck.deck(), "run python3 scripts/finestep_deck.py")

    def test_each_unit_steps_once_in_order_either_way(self):
        sources = re.findall(r"^vs(\d+) s\d+ 0 pwl\(0 \{down\*vdd\} \{lead\+\(\(1-down\)\*(\d+)\+down\*(\d+)\)\*dwell\} "
                             r"\{down\*vdd\} \{lead\+\(\(1-down\)\*\2\+down\*\3\)\*dwell\+100p\} \{\(1-down\)\*vdd\}\)$",
                             finestep_deck.deck(), re.MULTILINE)
        self.assertEqual([int(unit) for unit, _, _ in sources], list(range(15, 30)))
        for unit, up, down in sources:
            # up: unit 15 first; down: unit 29 first; one unit each dwell
            self.assertEqual(int(up), int(unit) - 15)
            self.assertEqual(int(down), 29 - int(unit))

    def test_run_covers_every_dwell(self):
        text = finestep_deck.deck()
        lead, dwell = (float(value) for value in re.search(r"lead=(\d+)n dwell=(\d+)n", text).groups())
        stop = float(re.search(r"^tran 20p (\d+)n", text, re.MULTILINE).group(1))
        self.assertGreaterEqual(stop, lead + (finestep_deck.UNITS - finestep_deck.FIXED) * dwell)

    def test_fixed_units_and_coarse_code(self):
        text = finestep_deck.deck()
        self.assertEqual(re.findall(r"^rf(\d+) fix t\1 50$", text, re.MULTILINE), [str(unit) for unit in range(15)])
        levels = re.findall(r"^vt(\d) t\1src 0 (\S+)$", text, re.MULTILINE)
        self.assertEqual(levels, [("0", "0"), ("1", "0"), ("2", "0"), ("3", "{vdd}")])


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
