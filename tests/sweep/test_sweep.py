# ------------------------------------------------------------------------------
# test_sweep.py    Known answers for the sweep's log reading and judgement
# ------------------------------------------------------------------------------

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

LOG = """\
inet                =  -1.695947e-05 from=  2.000000e-07 to=  3.000000e-07
trial at 1.3 V: net 6.75305 uA
trial at 1.7 V: net -0.729352 uA
trial at 1.66391 V: net 0.0201 uA
vstore_v = 1.66489
pce_pct = 34.6477
match_pct = 72.2818
rectifier_pct = 47.9341
search_step_mv = 0.98
residual_ua = 0.0201
det = 0
largest lv pair: xmp3 gs
"""


def figures(**changes):
    values = {"vstore_v": 1.5, "pce_pct": 28.1, "match_pct": 70.0, "rectifier_pct": 40.1,
              "search_step_mv": 0.5, "residual_ua": 0.01, "det": 0.0}
    values.update(changes)
    return values


class ReadLog(unittest.TestCase):
    def test_known_log(self):
        values, trials, pair = sweep.read_log(LOG)
        self.assertEqual(values["vstore_v"], 1.66489)
        self.assertEqual(values["pce_pct"], 34.6477)
        self.assertEqual(values["det"], 0.0)
        self.assertEqual(trials, [(1.3, 6.75305), (1.7, -0.729352), (1.66391, 0.0201)])
        self.assertEqual(pair, "xmp3 gs")

    def test_measure_lines_are_not_figures(self):
        values, _, _ = sweep.read_log(LOG)
        self.assertNotIn("inet", values)

    def test_garbled_figure_reads_as_nan(self):
        values, _, _ = sweep.read_log("vstore_v = 1.6x\n")
        self.assertTrue(math.isnan(values["vstore_v"]))

    def test_garbled_trial_fails(self):
        with self.assertRaises(SweepError):
            sweep.read_log("trial at 1.3q V: net 2 uA\n")


class JudgeSearch(unittest.TestCase):
    def judge(self, values, trials=3):
        sweep.judge_search(values, [(1.0, 0.0)] * trials, 3, 0.0005, 2.5)

    def test_early_stop(self):
        sweep.judge_search(figures(), [(1.0, 0.0)] * 3, 8, 0.0005, 2.5)

    def test_converged(self):
        self.judge(figures())

    def test_step_at_twice_the_tolerance_fails(self):
        # 0.1% of 1.5 V is 1.5 mV
        self.judge(figures(search_step_mv=1.4))
        with self.assertRaises(SweepError):
            self.judge(figures(search_step_mv=3.0))

    def test_tolerance_has_a_floor(self):
        self.judge(figures(vstore_v=0.003, search_step_mv=0.04))
        with self.assertRaises(SweepError):
            self.judge(figures(vstore_v=0.003, search_step_mv=0.1))

    def test_root_on_the_floor_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(vstore_v=0.0005, search_step_mv=0.0))

    def test_root_below_the_floor_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(vstore_v=-0.01, search_step_mv=0.0))

    def test_root_on_the_ceiling_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(vstore_v=2.5, search_step_mv=0.0))

    def test_missing_figure_fails(self):
        values = figures()
        del values["pce_pct"]
        with self.assertRaises(SweepError):
            self.judge(values)

    def test_nan_figure_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(vstore_v=math.nan))

    def test_short_search_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(), trials=2)

    def test_long_search_fails(self):
        with self.assertRaises(SweepError):
            self.judge(figures(), trials=4)


class Worst(unittest.TestCase):
    def results(self, first, second):
        return [{"corner": "slow", "figures": {"lv_pair_max_v": first}, "failure": None},
                {"corner": "fast", "figures": {"lv_pair_max_v": second}, "failure": None}]

    def test_largest_in_both_orders(self):
        self.assertEqual(sweep.worst(self.results(1.2, 1.5), "lv_pair_max_v")["corner"], "fast")
        self.assertEqual(sweep.worst(self.results(1.5, 1.2), "lv_pair_max_v")["corner"], "slow")

    def test_failed_run_is_not_picked(self):
        results = self.results(1.2, 1.5)
        results[1]["failure"] = "signoff sim exited with 1"
        self.assertEqual(sweep.worst(results, "lv_pair_max_v")["corner"], "slow")

    def test_nothing_to_pick(self):
        self.assertIsNone(sweep.worst([], "lv_pair_max_v"))


if __name__ == "__main__":
    unittest.main()
