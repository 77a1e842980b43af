# ------------------------------------------------------------------------------
# test_ci_time.py    Known answers for the bench time table
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import ci_time  # noqa: E402
from ci_time import TimeError  # noqa: E402


def make_run(root, relative, seconds, start=1000.0, name="run.log"):
    folder = Path(root, relative)
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.cmd", folder / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


class Table(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_known_sums(self):
        make_run(self.root, "spec/system/tt", 1200)
        make_run(self.root, "spec/system/slow", 1500)
        make_run(self.root, "spec/detector/fast_sample_1", 6)
        make_run(self.root, "spec/detector/fast_sample_2", 9)
        rows = ci_time.table(ci_time.runs(self.root))
        self.assertEqual([row[1] for row in rows], ["system", "detector"])
        system = rows[0]
        self.assertEqual(system[2], 2)
        self.assertAlmostEqual(system[3]["tt"], 20.0)
        self.assertAlmostEqual(system[3]["slow"], 25.0)
        self.assertAlmostEqual(system[3]["fast"], 0.0)
        self.assertAlmostEqual(system[4], 25.0)
        self.assertAlmostEqual(rows[1][3]["fast"], 0.25)

    def test_worst_first_in_either_order(self):
        make_run(self.root, "spec/short/tt", 60)
        make_run(self.root, "spec/long/tt", 600)
        self.assertEqual([row[1] for row in ci_time.table(ci_time.runs(self.root))], ["long", "short"])
        other = tempfile.mkdtemp()
        make_run(other, "spec/long/tt", 60)
        make_run(other, "spec/short/tt", 600)
        self.assertEqual([row[1] for row in ci_time.table(ci_time.runs(other))], ["short", "long"])

    def test_fault_runs_count_apart(self):
        make_run(self.root, "spec/detector/tt_sample_1", 10)
        make_run(self.root, "faults/divider_width/spec/detector/tt_sample_1", 30)
        rows = ci_time.table(ci_time.runs(self.root))
        self.assertEqual({(row[0], row[1]) for row in rows}, {("", "detector"), ("divider_width", "detector")})
        self.assertIn("(fault divider_width)", ci_time.render(rows))

    def test_fault_wrapper_not_counted(self):
        make_run(self.root, "faults/divider_width/run/spec/detector/tt_sample_1", 30)
        make_run(self.root, "faults/divider_width", 500)
        make_run(self.root, "faults/divider_width", 50, name="build.log")
        rows = ci_time.table(ci_time.runs(self.root))
        self.assertEqual(len(rows), 1)
        self.assertAlmostEqual(rows[0][3]["tt"], 0.5)

    def test_total(self):
        make_run(self.root, "spec/a/tt", 120)
        make_run(self.root, "spec/b/fast", 240)
        self.assertIn("6.0", ci_time.render(ci_time.table(ci_time.runs(self.root))).splitlines()[-1])

    def test_command_bench(self):
        make_run(self.root, "spec/model/slow", 450, name="command.log")
        rows = ci_time.table(ci_time.runs(self.root))
        self.assertAlmostEqual(rows[0][3]["slow"], 7.5)

    def test_missing_log_fails(self):
        make_run(self.root, "spec/a/tt", 120)
        os.remove(Path(self.root, "spec/a/tt/run.log"))
        with self.assertRaises(TimeError):
            ci_time.runs(self.root)

    def test_empty_folder_fails(self):
        with self.assertRaises(TimeError):
            ci_time.runs(self.root)

    def test_folder_without_corner_fails(self):
        make_run(self.root, "spec/a/typical", 5)
        with self.assertRaises(TimeError):
            ci_time.runs(self.root)

    def test_log_older_than_command_fails(self):
        make_run(self.root, "spec/a/tt", -5)
        with self.assertRaises(TimeError):
            ci_time.runs(self.root)


if __name__ == "__main__":
    unittest.main()
