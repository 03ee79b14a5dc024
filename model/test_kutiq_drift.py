import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import kutiq_drift as drift
import kutiq_model as model

HERE = os.path.dirname(os.path.abspath(__file__))

# synthetic QVCO: band 8 rises 50 MHz/V about 2.4 GHz, and a bank step adds a fixed 1/f^2
VOLTS = [0.40, 0.625, 0.85, 1.075, 1.30]
STEP = 1 / 2.37e9 ** 2 - 1 / 2.40e9 ** 2


def cold_frequency(band, vctrl):
    middle = 2.40e9 + 50e6 * (vctrl - 0.85)
    return 1 / math.sqrt(1 / middle ** 2 - (band - 8) * STEP)


def curve_set(temperature, scale, reach=None):
    """Every frequency of the cold QVCO times scale; reach is the tracking varactor's relative
    move each way at band 8, 0.85 V, or None for a QVCO without one."""
    curves = {8: [[v, scale * cold_frequency(8, v)] for v in VOLTS]}
    for band in (0, 15):
        curves[band] = [[v, scale * cold_frequency(band, v)] for v in (0.40, 0.85, 1.30)]
    tracking = None
    if reach is not None:
        centre = scale * cold_frequency(8, 0.85)
        tracking = {"band": 8, "vctrl_v": 0.85, "middle_v": 0.85,
                    "points": [[0.35, centre * (1 - reach)], [0.85, centre], [1.35, centre * (1 + reach)]]}
    return {"corner": "tt", "temperature_c": temperature, "reference_hz": 1e8,
            "curves": {str(band): points for band, points in curves.items()}, "tracking": tracking}


def by_hand(calibrated_scale, held_scale, reach, ratio, band, preset):
    """Margin of one hold from the synthetic formula, in MHz."""
    held = held_scale * cold_frequency(band, model.preset_volts(preset))
    centre = held_scale * cold_frequency(8, 0.85)
    ends = [held]
    for factor in (1 - reach, 1 + reach):
        shift = 1 / (centre * factor) ** 2 - 1 / centre ** 2
        ends.append(1 / math.sqrt(1 / held ** 2 + shift))
    target = ratio * 1e8
    return min(max(ends) - target, target - min(ends)) / 1e6


class HoldTest(unittest.TestCase):
    def test_known_drift_without_tracking(self):
        # 3% slower hot: the preset lands within half a code (1.25 MHz) of 2.4 GHz cold
        cold = drift.CurveSet(curve_set(-40, 1.0))
        hot = drift.CurveSet(curve_set(105, 0.97))
        row = drift.hold(cold, hot, 24.0)
        self.assertFalse(row["failed"])
        expected = by_hand(1.0, 0.97, 0.0, 24.0, row["band"], row["preset"])
        self.assertAlmostEqual(row["margin"] / 1e6, expected, places=3)
        self.assertAlmostEqual(row["margin"] / 1e6, -72.0, delta=2.5)
        self.assertEqual(row["low"], row["high"])

    def test_known_tracking_reach(self):
        cold = drift.CurveSet(curve_set(-40, 1.0, 0.04))
        hot = drift.CurveSet(curve_set(105, 0.97, 0.04))
        row = drift.hold(cold, hot, 24.0)
        expected = by_hand(1.0, 0.97, 0.04, 24.0, row["band"], row["preset"])
        self.assertAlmostEqual(row["margin"] / 1e6, expected, places=3)
        # 2.328 GHz held with 4% up reaches about 2.421 GHz: about +21 MHz
        self.assertAlmostEqual(row["margin"] / 1e6, 21.0, delta=3.5)

    def test_swapped_temperatures_give_the_other_direction(self):
        cold = curve_set(-40, 1.0, 0.01)
        hot = curve_set(105, 0.97, 0.01)
        rows = drift.evaluate(drift.CurveSet(cold), drift.CurveSet(hot), [24.0, 24.3])
        cold["temperature_c"], hot["temperature_c"] = 105, -40
        swapped = drift.evaluate(drift.CurveSet(cold), drift.CurveSet(hot), [24.0, 24.3])
        for mine, theirs in zip(rows["cold_to_hot"], swapped["hot_to_cold"]):
            self.assertAlmostEqual(mine["margin"], theirs["margin"])
        self.assertNotAlmostEqual(rows["cold_to_hot"][0]["margin"], rows["hot_to_cold"][0]["margin"], places=-5)

    def test_least_over_both_orders(self):
        # held cold after a hot calibration the QVCO runs about 3% fast; a smaller drift the
        # other way is not the worst, whichever file comes first
        cold = drift.CurveSet(curve_set(-40, 1.0))
        hot = drift.CurveSet(curve_set(105, 1.01))
        for first, second in ((cold, hot), (hot, cold)):
            lines = []
            output = []
            original = print
            try:
                drift.print = output.append
                drift.report(first, second, [24.0], log=lines.append)
            finally:
                drift.print = original
            figures = dict(line.split(" = ") for line in output)
            self.assertLess(float(figures["hold_margin_mhz"]), -20)
            self.assertEqual(float(figures["hold_margin_mhz"]), min(float(figures["hold_cold_to_hot_mhz"]),
                                                                    float(figures["hold_hot_to_cold_mhz"])))
            self.assertEqual(figures["hold_worst_from_c"], "-40")
            self.assertAlmostEqual(float(figures["drift_ppm_per_c"]), 1e6 * 0.01 / 145, places=1)

    def test_failed_calibration_leaves_no_margin(self):
        cold = drift.CurveSet(curve_set(-40, 1.0))
        hot = drift.CurveSet(curve_set(105, 0.85))
        output = []
        original = print
        try:
            drift.print = output.append
            passed = drift.report(cold, hot, [23.4, 24.0], log=lambda line: None)
        finally:
            drift.print = original
        self.assertFalse(passed)
        self.assertFalse(any(line.startswith("hold_margin_mhz") for line in output))


class InputTest(unittest.TestCase):
    def run_script(self, first, second):
        return subprocess.run([sys.executable, os.path.join(HERE, "kutiq_drift.py"), first, second, "--step", "0.6"],
                              capture_output=True, text=True)

    def test_command_prints_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, data in (("cold", curve_set(-40, 1.0, 0.04)), ("hot", curve_set(105, 0.99, 0.04))):
                paths.append(os.path.join(folder, name + ".json"))
                with open(paths[-1], "w") as handle:
                    json.dump(data, handle)
            result = self.run_script(*paths)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertRegex(result.stdout, r"(?m)^hold_margin_mhz = -?\d+\.\d\d$")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cold.json")
            with open(path, "w") as handle:
                json.dump(curve_set(-40, 1.0), handle)
            result = self.run_script(path, os.path.join(folder, "absent.json"))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cannot read", result.stderr)
            self.assertNotIn("hold_margin_mhz", result.stdout)

    def test_garbled_curves_fail(self):
        truncated = json.dumps(curve_set(-40, 1.0))[:-20]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.json")
            with open(path, "w") as handle:
                handle.write(truncated)
            with self.assertRaises(model.ModelInputError):
                drift.load_curves(path)
        broken = curve_set(-40, 1.0)
        broken["curves"]["8"][2][1] = "fast"
        with self.assertRaises(model.ModelInputError):
            drift.CurveSet(broken)
        del broken["tracking"]
        with self.assertRaises(model.ModelInputError):
            drift.CurveSet(broken)
        lone = curve_set(-40, 1.0, 0.02)
        lone["tracking"]["points"] = lone["tracking"]["points"][:2]
        with self.assertRaises(model.ModelInputError):
            drift.CurveSet(lone)

    def test_equal_temperatures_fail(self):
        with self.assertRaises(model.ModelInputError):
            drift.evaluate(drift.CurveSet(curve_set(27, 1.0)), drift.CurveSet(curve_set(27, 0.99)), [24.0])


if __name__ == "__main__":
    unittest.main()
