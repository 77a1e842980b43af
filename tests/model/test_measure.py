# ------------------------------------------------------------------------------
# test_measure.py    Known answers for the model's measurements and fits
# ------------------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_times(stop, count):
    return [stop * (k / count) ** 1.3 for k in range(count + 1)]


def triangle(times, peak_time, peak):
    return [peak * (t / peak_time if t <= peak_time else 2 - t / peak_time) for t in times]


class Table(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time  i(vhold) \n 0.0  1e-6 \n 1e-9  2e-6 \n 2e-9  -3e-6 \n")
        table = measure.read_table(path, ["time", "i(vhold)"])
        self.assertEqual(table["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(table["i(vhold)"], [1e-6, 2e-6, -3e-6])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table("/nonexistent/run.dat", ["time", "i(vhold)"])

    def test_garbled_value_fails(self):
        path = self.write("time i(vhold)\n0 1e-6\n1e-9 1.2.3e-6\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, ["time", "i(vhold)"])

    def test_short_row_fails(self):
        path = self.write("time i(vhold)\n0 1e-6\n1e-9\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, ["time", "i(vhold)"])

    def test_wrong_columns_fail(self):
        path = self.write("time v(det)\n0 1\n1e-9 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, ["time", "i(vhold)"])

    def test_empty_and_header_only_fail(self):
        for text in ("", "time i(vhold)\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_table(self.write(text), ["time", "i(vhold)"])

    def test_nan_fails(self):
        path = self.write("time i(vhold)\n0 nan\n1e-9 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, ["time", "i(vhold)"])

    def test_backwards_time_fails(self):
        path = self.write("time i(vhold)\n0 1\n2e-9 1\n1e-9 1\n")
        with self.assertRaises(MeasureError):
            measure.read_table(path, ["time", "i(vhold)"])


class Figure(unittest.TestCase):

    def test_reads_once(self):
        self.assertEqual(measure.read_figure("det = 0\nvstore_v = 1.654321\n", "vstore_v"), 1.654321)

    def test_missing_twice_or_garbled_fail(self):
        for text in ("det = 0\n", "vstore_v = 1.6\nvstore_v = 1.7\n", "vstore_v = 1.6x\n",
                     "vstore_v = nan\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_figure(text, "vstore_v")


class Waveform(unittest.TestCase):

    def test_average_of_offset_sine(self):
        # 90 periods of 900 MHz about 21 uA, sampled unevenly
        period = 1 / 900e6
        times = uneven_times(300e-9, 20000)
        signal = [21e-6 + 15e-6 * math.sin(2 * math.pi * t / period) for t in times]
        start = 200e-9
        stop = start + 90 * period
        self.assertAlmostEqual(measure.average(times, signal, start, stop) / 21e-6, 1.0, places=4)

    def test_average_of_ramp_over_part_window(self):
        times = [0.0, 1.0, 3.0, 4.0]
        self.assertAlmostEqual(measure.average(times, [2 * t for t in times], 0.5, 3.5), 4.0)

    def test_average_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
        with self.assertRaises(MeasureError):
            measure.average([0.0, 1.0], [1.0, 1.0], 0.6, 0.4)

    def test_crossing_edges(self):
        # up 0 to 2 V over 1 ms and back down; 0.5 V is passed at 0.25 and 1.75 ms
        times = uneven_times(2e-3, 400)
        voltage = triangle(times, 1e-3, 2.0)
        self.assertAlmostEqual(measure.crossing(times, voltage, 0.5, "rise") / 0.25e-3, 1.0, places=6)
        self.assertAlmostEqual(measure.crossing(times, voltage, 0.5, "fall") / 1.75e-3, 1.0, places=6)

    def test_crossing_after_start(self):
        times = [0, 1, 2, 3, 4, 5]
        level = [0, 1, 0, 1, 0, 1]
        self.assertAlmostEqual(measure.crossing(times, level, 0.5, "rise", start=1.5), 2.5)

    def test_crossing_missing_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossing([0, 1, 2], [0, 0.4, 0.3], 0.5, "rise")
        with self.assertRaises(MeasureError):
            measure.crossing([0, 1, 2], [0, 1, 2], 0.5, "fall")

    def test_slew_of_known_ramp(self):
        # 1.5 V/us after a 1 us delay
        times = uneven_times(3e-6, 3000)
        voltage = [max(0.0, min(1.2, 1.5e6 * (t - 1e-6))) for t in times]
        self.assertAlmostEqual(measure.slew(times, voltage, 0.2, 0.9) / 1.5e6, 1.0, places=5)

    def test_slew_of_falling_ramp_fails(self):
        times = [0, 1e-6, 2e-6]
        with self.assertRaises(MeasureError):
            measure.slew(times, [1.2, 0.6, 0.0], 0.2, 0.9)
        with self.assertRaises(MeasureError):
            measure.slew(times, [0.0, 0.6, 1.2], 0.9, 0.2)


class Fits(unittest.TestCase):

    def test_thevenin_in_both_orders(self):
        # I = (4.2 V - V) / 130 kohm
        def point(voltage):
            return voltage, (4.2 - voltage) / 130e3
        for first, second in ((1.4, 1.8), (1.8, 1.4)):
            with self.subTest(first=first):
                voc, rout = measure.thevenin(point(first), point(second))
                self.assertAlmostEqual(voc, 4.2, places=9)
                self.assertAlmostEqual(rout / 130e3, 1.0, places=9)

    def test_thevenin_rising_current_fails(self):
        with self.assertRaises(MeasureError):
            measure.thevenin((1.4, 20e-6), (1.8, 22e-6))
        with self.assertRaises(MeasureError):
            measure.thevenin((1.4, 20e-6), (1.4, 19e-6))

    def test_line_fit(self):
        slope, intercept = measure.line_fit([1.45, 1.55, 1.65], [0.50e-6, 0.53e-6, 0.56e-6])
        self.assertAlmostEqual(slope / 0.3e-6, 1.0, places=9)
        self.assertAlmostEqual((intercept + slope * 1.55) / 0.53e-6, 1.0, places=9)
        with self.assertRaises(MeasureError):
            measure.line_fit([1.5, 1.5], [1e-6, 2e-6])

    def test_clamp_knee_and_conductance(self):
        # 1 uA at 2.05 V, then 1 mS, on a ramp of 1 V/ms from 1.4 V
        times = [k * 1e-6 for k in range(1001)]
        voltage = [1.4 + 1e3 * t for t in times]
        current = [1e-6 + 1e-3 * (v - 2.05) if v >= 2.049 else 0.0 for v in voltage]
        knee, conductance = measure.clamp_fit(times, voltage, current, 1e-6, 0.05)
        self.assertAlmostEqual(knee, 2.05, places=6)
        self.assertAlmostEqual(conductance / 1e-3, 1.0, places=6)

    def test_clamp_jump_with_source_drop(self):
        # current leaps to 130 uA at 1.988 V while vstore sags 1 mV, then 10 mS
        times = [k * 1e-6 for k in range(1001)]
        supply = [1.4 + 1e3 * t for t in times]
        current = [0.0 if v < 1.988 else 130e-6 + 10e-3 * (v - 1.988) for v in supply]
        voltage = [v - 10 * i for v, i in zip(supply, current)]
        knee, conductance = measure.clamp_fit(times, voltage, current, 1e-6, 0.05)
        self.assertAlmostEqual(knee, 1.988, delta=2e-3)
        self.assertGreater(conductance, 5e-3)
        self.assertLess(conductance, 20e-3)

    def test_clamp_without_knee_fails(self):
        times = [k * 1e-6 for k in range(101)]
        voltage = [1.4 + 1e4 * t for t in times]
        with self.assertRaises(MeasureError):
            measure.clamp_fit(times, voltage, [1e-8] * len(times), 1e-6, 0.05)
        with self.assertRaises(MeasureError):
            measure.clamp_fit(times, voltage, [2e-6] * len(times), 1e-6, -0.05)


class Search(unittest.TestCase):

    def test_linear_source_into_load(self):
        # (4 V - v) / 100 kohm into 80 kohm settles at 1.7778 V
        def net(voltage):
            return (4.0 - voltage) / 100e3 - voltage / 80e3
        root, trials = measure.find_root(net, 1.3, 1.7, 1e-3, 6, (1.0, 3.0))
        self.assertAlmostEqual(root, 4.0 * 80 / 180, places=6)
        self.assertLessEqual(len(trials), 4)

    def test_curved_source_from_either_side(self):
        def net(voltage):
            return 24e-6 * (1 - (voltage / 2.8) ** 4) - voltage / 80e3
        for first, second in ((1.3, 1.7), (1.9, 1.5)):
            with self.subTest(first=first):
                root, _ = measure.find_root(net, first, second, 1e-4, 8, (1.0, 3.0))
                self.assertLess(abs(net(root)), 1e-9)

    def test_no_root_fails(self):
        with self.assertRaises(MeasureError):
            measure.find_root(lambda voltage: 1e-6 + 1e-9 * voltage, 1.3, 1.7, 1e-3, 6, (1.0, 3.0))
        with self.assertRaises(MeasureError):
            measure.find_root(lambda voltage: 1e-6, 1.3, 1.7, 1e-3, 6, (1.0, 3.0))

    def test_failed_trial_fails(self):
        with self.assertRaises(MeasureError):
            measure.find_root(lambda voltage: float("nan"), 1.3, 1.7, 1e-3, 6, (1.0, 3.0))


class Agreement(unittest.TestCase):

    def test_error_in_both_orders(self):
        self.assertAlmostEqual(measure.error_pct(1.05, 1.0), 5.0)
        self.assertAlmostEqual(measure.error_pct(0.95, 1.0), 5.0)
        self.assertAlmostEqual(measure.error_pct(1.0, 2.0), 50.0)
        self.assertAlmostEqual(measure.error_pct(2.0, 1.0), 100.0)

    def test_bad_reference_fails(self):
        for reference in (0.0, -1.6):
            with self.subTest(reference=reference), self.assertRaises(MeasureError):
                measure.error_pct(1.6, reference)


if __name__ == "__main__":
    unittest.main()
