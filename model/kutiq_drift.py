#!/usr/bin/env python3
"""Reach left to hold the target after calibration at one temperature end and a hold at the other."""

import argparse
import json
import math
import sys

import numpy as np

import kutiq_model as model


class CurveSet:
    """The QVCO's curves at one temperature and the tracking varactor's frequencies at its ends.
    The tracking varactor adds a fixed capacitance over its range, so each end moves 1/f^2 by
    the same amount on every band and control voltage, as a bank step does."""

    def __init__(self, data, source="curve set"):
        if not isinstance(data, dict):
            raise model.ModelInputError(f"{source} is no JSON object")
        for key in ("temperature_c", "curves", "tracking"):
            if key not in data:
                raise model.ModelInputError(f"{source} has no {key}")
        try:
            self.temperature = float(data["temperature_c"])
            self.reference = float(data.get("reference_hz", model.REFERENCE_HZ))
            curves = {int(band): np.asarray(points, float) for band, points in data["curves"].items()}
        except (TypeError, ValueError, AttributeError) as error:
            raise model.ModelInputError(f"{source} holds a value that is no number: {error}") from error
        if not math.isfinite(self.temperature) or not self.reference > 0:
            raise model.ModelInputError(f"{source} has no finite temperature or reference")
        for band, points in curves.items():
            if points.ndim != 2 or not np.all(np.isfinite(points)) or np.any(points[:, 1] <= 0):
                raise model.ModelInputError(f"{source}: band {band} holds a frequency that is not positive")
        self.oscillator = model.Oscillator(curves)
        self.shifts = []
        self.tracking = data["tracking"]
        if self.tracking is not None:
            try:
                points = np.asarray(self.tracking["points"], float)
                middle = float(self.tracking["middle_v"])
                self.track_band = int(self.tracking["band"])
                self.track_vctrl = float(self.tracking["vctrl_v"])
            except (KeyError, TypeError, ValueError) as error:
                raise model.ModelInputError(f"{source}: the tracking points are garbled: {error}") from error
            if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3 or np.any(points[:, 1] <= 0):
                raise model.ModelInputError(f"{source}: the tracking varactor needs its middle and both ends")
            match = np.nonzero(np.abs(points[:, 0] - middle) < 1e-6)[0]
            if not len(match):
                raise model.ModelInputError(f"{source}: the tracking points hold no point at the middle, {middle} V")
            centre = points[match[0], 1]
            self.shifts = [1 / frequency ** 2 - 1 / centre ** 2 for volts, frequency in points if abs(volts - middle) > 1e-6]
            self.track_points = points

    def reach(self, band, vctrl):
        """Lowest and highest frequency at a band and control voltage over the tracking range."""
        frequency = self.oscillator.frequency(band, vctrl)
        reached = [frequency] + [1 / math.sqrt(1 / frequency ** 2 + shift) for shift in self.shifts]
        return min(reached), max(reached)


def load_curves(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise model.ModelInputError(f"cannot read {path}: {error}") from error
    return CurveSet(data, path)


class CalibrationPlant(model.Plant):
    """kutiq_ctrl's calibration reads only the oscillator and the reference period."""

    def __init__(self, oscillator, reference_hz):
        self.oscillator = oscillator
        self.reference = reference_hz
        self.period = 1.0 / reference_hz
        # the hold judges the band and preset that calibration picks, not its time, so the band
        # search starts when the sequencer's waits run out
        self.startup = 0.0
        # The drift model judges the hold, not the start-up, so its counts read the settled
        # curves through a table of zero error
        self.startup_error = model.StartupError({"time_s": [0.0, 1.0], "relative": [0.0, 0.0]})


def hold(calibrated, held, ratio):
    """Calibrate on one curve set and hold band and preset on the other. The margin is in Hz."""
    result = CalibrationPlant(calibrated.oscillator, calibrated.reference).calibrate(ratio)
    row = {"ratio": ratio, "from": calibrated.temperature, "to": held.temperature, "failed": result["failed"]}
    if result["failed"]:
        return row
    target = ratio * calibrated.reference
    preset = model.preset_volts(result["preset"])
    low, high = held.reach(result["band"], preset)
    row.update(band=result["band"], preset=result["preset"], preset_v=preset, low=low, high=high,
               calibrated=calibrated.oscillator.frequency(result["band"], preset),
               margin=min(high - target, target - low))
    return row


def ends(first, second):
    if first.temperature == second.temperature:
        raise model.ModelInputError(f"both curve sets are at {first.temperature:g} C")
    if abs(first.reference - second.reference) > 1e-3:
        raise model.ModelInputError("the curve sets name different reference frequencies")
    return (first, second) if first.temperature < second.temperature else (second, first)


def evaluate(first, second, ratios):
    """Rows of both directions over the ratios, cold to hot first."""
    cold, hot = ends(first, second)
    return {"cold_to_hot": [hold(cold, hot, ratio) for ratio in ratios],
            "hot_to_cold": [hold(hot, cold, ratio) for ratio in ratios]}


def least(rows):
    return min((row for row in rows if not row["failed"]), key=lambda row: row["margin"], default=None)


def report(first, second, ratios, log=print):
    """Prints the figures; returns False where a calibration failed, and then no least margin."""
    cold, hot = ends(first, second)
    directions = evaluate(cold, hot, ratios)
    names = {"cold_to_hot": "calibrated at {0:g} C and held at {1:g} C", "hot_to_cold": "calibrated at {1:g} C and held at {0:g} C"}
    log("# figures from the QVCO's transistor curves at both temperature ends and kutiq_ctrl's calibration")
    for curve_set, name in ((cold, "cold"), (hot, "hot")):
        log(f"# {curve_set.temperature:g} C: tuning fit's largest error {100 * curve_set.oscillator.fit_error:.3f}%")
        if curve_set.tracking is None:
            log(f"# {curve_set.temperature:g} C: the QVCO has no tracking varactor, so its reach is taken as zero")
    middle = 8
    frequencies = [curve_set.oscillator.frequency(middle, 0.85) for curve_set in (cold, hot)]
    span = hot.temperature - cold.temperature
    figures = [("band8_cold_ghz", frequencies[0] / 1e9, "%.5f"), ("band8_hot_ghz", frequencies[1] / 1e9, "%.5f"),
               ("drift_ppm_per_c", 1e6 * (frequencies[1] / frequencies[0] - 1) / span, "%.1f")]
    for curve_set, name in ((cold, "cold"), (hot, "hot")):
        if curve_set.tracking is not None:
            low, high = curve_set.reach(curve_set.track_band, curve_set.track_vctrl)
            centre = curve_set.oscillator.frequency(curve_set.track_band, curve_set.track_vctrl)
            figures += [(f"tracking_down_{name}_mhz", (centre - low) / 1e6, "%.2f"),
                        (f"tracking_up_{name}_mhz", (high - centre) / 1e6, "%.2f")]

    failed = False
    for key, rows in directions.items():
        words = names[key].format(cold.temperature, hot.temperature)
        for row in rows:
            if row["failed"]:
                failed = True
                log(f"# N {row['ratio']:.3f}, {words}: calibration fails, {row['failed']}")
                continue
            log(f"# N {row['ratio']:.3f}, {words}: band {row['band']:2d}, preset {row['preset_v']:.2f} V, "
                f"{row['calibrated'] / 1e9:.5f} GHz calibrated, reach {row['low'] / 1e9:.5f} to "
                f"{row['high'] / 1e9:.5f} GHz held, margin {row['margin'] / 1e6:+.2f} MHz")
        worst = least(rows)
        if worst is not None:
            figures.append((f"hold_{key}_mhz", worst["margin"] / 1e6, "%.2f"))
            figures.append((f"hold_{key}_n", worst["ratio"], "%.3f"))

    every = [row for rows in directions.values() for row in rows]
    worst = least(every)
    if failed:
        log("# hold_margin_mhz is left out: a calibration that fails leaves the loop open, so no reach is held")
    elif worst is not None:
        key = "cold_to_hot" if worst["from"] == cold.temperature else "hot_to_cold"
        log(f"# least margin at N {worst['ratio']:.3f}, {names[key].format(cold.temperature, hot.temperature)}")
        figures += [("hold_margin_mhz", worst["margin"] / 1e6, "%.2f"), ("hold_worst_n", worst["ratio"], "%.3f"),
                    ("hold_worst_from_c", worst["from"], "%g")]
    for name, value, form in figures:
        print(f"{name} = {form % value}")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kutiq hold across temperature after calibration")
    parser.add_argument("first", help="curve set at one temperature end (JSON)")
    parser.add_argument("second", help="curve set at the other end (JSON)")
    parser.add_argument("--step", type=float, default=0.05, help="step of the N sweep")
    arguments = parser.parse_args(argv)
    try:
        passed = report(load_curves(arguments.first), load_curves(arguments.second), model.ratio_grid(arguments.step))
    except model.ModelInputError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
