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

    def test_each_unit_turns_on_once_and_off_in_reverse_order(self):
        sources = re.findall(r"^vs(\d+) s\d+ 0 pwl\(0 0 \{lead\+(\d+)\*dwell\} .* \{lead\+(\d+)\*dwell\} \{vdd\}",
                             finestep_deck.deck(), re.MULTILINE)
        self.assertEqual([int(unit) for unit, _, _ in sources], list(range(15, 30)))
        for unit, on, off in sources:
            self.assertEqual(int(on), int(unit) - 15)
            self.assertEqual(int(off), 44 - int(unit))
        # the last unit up is the first down, one dwell later
        self.assertEqual(int(sources[-1][2]), int(sources[-1][1]) + 1)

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
