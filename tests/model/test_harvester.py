# ------------------------------------------------------------------------------
# test_harvester.py    Steady states of the model against closed forms
# ------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

# round numbers, no corner's
BASE = {
    "STORE_CAPACITANCE":    2.2e-9,
    "SOURCE_LOW_DBM":       -20.0,
    "SOURCE_LOW_VOC":       2.0,
    "SOURCE_LOW_ROUT":      300e3,
    "SOURCE_MID_DBM":       -10.0,
    "SOURCE_MID_VOC":       4.0,
    "SOURCE_MID_ROUT":      100e3,
    "SOURCE_HIGH_DBM":      0.0,
    "SOURCE_HIGH_VOC":      6.0,
    "SOURCE_HIGH_ROUT":     30e3,
    "RECTIFIER_IDLE":       0.8e-6,
    "RECTIFIER_IDLE_SLOPE": 2e-6,
    "QUIESCENT":            0.5e-6,
    "QUIESCENT_SLOPE":      0.3e-6,
    "QUIESCENT_VOLTAGE":    1.55,
    "DETECTOR_RISE":        2.5,
    "DETECTOR_FALL":        2.3,
    "LDO_REGULATION":       1.2,
    "LDO_VOLTAGE":          1.8,
    "LDO_LINE":             0.0,
    "LDO_SLEW":             1e6,
    "LDO_QUIESCENT":        2.6e-6,
    "RELEASE":              0.8,
    "CLAMP_KNEE":           3.0,
    "CLAMP_KNEE_CURRENT":   1e-6,
    "CLAMP_CONDUCTANCE":    1e-3,
}


def steady(voc, rout, load=80e3, extra=0.0, conductance=0.0):
    """vstore where (voc - v)/rout = v/load + quiescent(v) + extra + conductance*v."""
    quiescent = BASE["QUIESCENT"] - BASE["QUIESCENT_SLOPE"] * BASE["QUIESCENT_VOLTAGE"]
    return (voc / rout - quiescent - extra) / (1 / rout + 1 / load + BASE["QUIESCENT_SLOPE"] + conductance)


class Steady(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, values, *plusargs):
        folder = Path(tempfile.mkdtemp(dir=self.folder.name))
        (folder / "harvester_params.svh").write_text(
            "".join(f".{name} ({value!r}),\n" for name, value in values.items()))
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "steady.vvp"),
             str(ROOT / "model" / "harvester.sv"), str(ROOT / "model" / "steady_tb.sv")],
            capture_output=True, text=True)
        self.assertEqual(compiled.returncode, 0, compiled.stderr)
        return subprocess.run(["vvp", "-n", str(folder / "steady.vvp"), *plusargs],
                              capture_output=True, text=True)

    def vstore(self, values, *plusargs):
        run = self.run_model(values, *plusargs)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        return measure.read_figure(run.stdout, "vstore_v"), measure.read_figure(run.stdout, "det")

    def test_source_into_load(self):
        vstore, det = self.vstore(BASE)
        self.assertAlmostEqual(vstore / steady(4.0, 100e3), 1.0, places=4)
        self.assertEqual(det, 0)

    def test_other_load(self):
        vstore, _ = self.vstore(BASE, "+store_load=40e3")
        self.assertAlmostEqual(vstore / steady(4.0, 100e3, load=40e3), 1.0, places=4)

    def test_power_between_points(self):
        vstore, _ = self.vstore(BASE, "+pin_dbm=-15")
        self.assertAlmostEqual(vstore / steady(3.0, 200e3), 1.0, places=4)

    def test_detector_enables_ldo(self):
        values = dict(BASE, DETECTOR_RISE=1.6, DETECTOR_FALL=1.4)
        vstore, det = self.vstore(values)
        self.assertEqual(det, 1)
        self.assertAlmostEqual(vstore / steady(4.0, 100e3, extra=2.6e-6), 1.0, places=4)

    def test_clamp_above_knee(self):
        values = dict(BASE, CLAMP_KNEE=1.6, CLAMP_CONDUCTANCE=10e-6)
        vstore, _ = self.vstore(values)
        expected = steady(4.0, 100e3, extra=1e-6 - 10e-6 * 1.6, conductance=10e-6)
        self.assertGreater(expected, 1.6)
        self.assertAlmostEqual(vstore / expected, 1.0, places=4)

    def test_no_rf_stays_low(self):
        vstore, _ = self.vstore(BASE, "+pin_dbm=-60")
        self.assertLess(vstore, 0.01)

    def test_missing_parameter_fails(self):
        for name in ("STORE_CAPACITANCE", "SOURCE_MID_ROUT", "RECTIFIER_IDLE", "QUIESCENT_SLOPE",
                     "DETECTOR_FALL", "LDO_LINE", "CLAMP_KNEE"):
            with self.subTest(name=name):
                values = {key: value for key, value in BASE.items() if key != name}
                self.assertNotEqual(self.run_model(values).returncode, 0)

    def test_unsettled_run_fails(self):
        run = self.run_model(BASE, "+run_us=200")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("vstore_v", run.stdout)


if __name__ == "__main__":
    unittest.main()
