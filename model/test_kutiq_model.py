"""Known-answer tests of the phase-domain model."""

import argparse
import contextlib
import copy
import io
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kutiq_model as model  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def synthetic_frequency(band, vctrl):
    """A varactor of 0.2 pF/V on a tank of 2 pF less 20 fF a band step, with 2.2 nH."""
    capacitance = 2e-12 - 20e-15 * band - 0.2e-12 * (vctrl - 0.85)
    return 1 / (2 * math.pi * math.sqrt(2.2e-9 * capacitance))


MIDDLE_RATIO = synthetic_frequency(8, 0.85) / 1e8


def synthetic_parameters():
    """A plant near the design: bands about 0.5% apart, 60 MHz/V, 5 uA trim steps."""
    curves = {}
    for band, volts in ((8, [0.40, 0.625, 0.85, 1.075, 1.30]), (0, [0.40, 0.85, 1.30]), (15, [0.40, 0.85, 1.30])):
        curves[str(band)] = [[v, synthetic_frequency(band, v)] for v in volts]
    codes = list(range(16))
    vcp = [0.45, 0.85, 1.25]
    up = [[(16 + code) * 5e-6] * 3 for code in codes]
    down = [[(16 + code) * 5e-6 * 1.02] * 3 for code in codes]
    icp = 120e-6
    phase = [-1.0e-9, -0.5e-9, 0.0, 0.25e-9, 0.5e-9, 0.75e-9, 1.0e-9, 1.5e-9]
    idle = -6.25e-6
    charge = [icp * p + idle * 10e-9 + 0.2e-15 * math.sin(p / 0.3e-9) for p in phase]
    grid = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    return {
        "corner": "synthetic",
        "temperature_c": 27,
        "reference_hz": 100e6,
        "curves": curves,
        "pump": {"codes": codes, "vcp_v": vcp, "up_a": up, "down_a": down, "idle_a": [idle] * 3},
        "filter": dict(model.DESIGN_FILTER),
        "divider_delay_s": 100e-12,
        "divider_jitter_s": 50e-15,
        "charge": {"phase_s": phase, "charge_c": charge, "code": 8, "up_width_s": 0.2e-9,
                   "down_width_s": 0.2e-9},
        "isf": {"phase_rad": list(np.linspace(0, 2 * math.pi, 24, endpoint=False)),
                "shift_rad_per_c": list(1e12 * np.cos(np.linspace(0, 2 * math.pi, 24, endpoint=False)) + 5e10),
                "frequency_hz": 2.4e9},
        "qvco_noise": {"frequency_hz": grid, "current_a2_hz": [[1e-22 * (1 + 1e6 / f) for f in grid]] * 8,
                       "carrier_a2_hz": [1e-22] * 8},
        "pump_noise": {"frequency_hz": grid, "up_a2_hz": [1e-23] * 6, "down_a2_hz": [1e-23] * 6,
                       "idle_a2_hz": [1e-25] * 6},
        "ldo_noise": {"frequency_hz": grid, "voltage_v2_hz": [1e-15] * 6},
        "supply_gain_hz_per_v": 20e6,
        "tracking_gain_hz_per_v": 200e6,
        "startup_s": 1.5e-6,
        "startup_error": {"time_s": [0.0, 50e-6], "relative": [0.0, 0.0]},
    }


class SecondOrderLoop(unittest.TestCase):
    """R1 and C1 alone: G = wn^2 (1 + s tau) / s^2 has closed forms."""

    icp, kvco, ratio, r1, c1 = 100e-6, 50e6, 24.0, 20e3, 100e-12

    def setUp(self):
        self.filter = model.Filter({"r1": self.r1, "c1": self.c1, "c2": 0.0, "r3": 0.0, "c3": 0.0})
        self.wn = math.sqrt(self.icp * self.kvco / (self.ratio * self.c1))
        self.tau = self.r1 * self.c1

    def test_bandwidth(self):
        zeta = self.tau * self.wn / 2
        a = 1 + 2 * zeta ** 2
        expected = self.wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
        found = model.bandwidth(self.icp, self.kvco, self.ratio, self.filter)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.005)

    def test_phase_margin(self):
        wn4 = self.wn ** 4
        crossover = math.sqrt((wn4 * self.tau ** 2 + math.sqrt(wn4 ** 2 * self.tau ** 4 + 4 * wn4)) / 2)
        expected = math.degrees(math.atan(crossover * self.tau))
        margin, found = model.phase_margin(self.icp, self.kvco, self.ratio, self.filter)
        self.assertAlmostEqual(margin, expected, delta=0.1)
        self.assertAlmostEqual(found * 2 * math.pi / crossover, 1.0, delta=0.005)

    def test_delay_costs_phase(self):
        margin, crossover = model.phase_margin(self.icp, self.kvco, self.ratio, self.filter)
        delayed, _ = model.phase_margin(self.icp, self.kvco, self.ratio, self.filter, delay=10e-9)
        self.assertAlmostEqual(margin - delayed, 360 * crossover * 10e-9, delta=0.05)

    def test_swapped_gain_fails(self):
        with self.assertRaises(model.ModelInputError):
            model.bandwidth(self.icp, -self.kvco, self.ratio, self.filter)


class ThirdOrderFilter(unittest.TestCase):
    def test_impedance_limits(self):
        loop_filter = model.Filter(model.DESIGN_FILTER)
        low = loop_filter.impedance(2j * math.pi * 1.0)
        total = model.DESIGN_FILTER["c1"] + model.DESIGN_FILTER["c2"] + model.DESIGN_FILTER["c3"]
        self.assertAlmostEqual(abs(low) * 2 * math.pi * total, 1.0, delta=0.01)

    def test_resistor_noise_above_poles(self):
        """Far above every corner, R1's noise reaches vctrl through C2 and C3 alone."""
        values = model.DESIGN_FILTER
        loop_filter = model.Filter(values)
        frequency = 1e9
        s = 2j * math.pi * frequency
        found = loop_filter.resistor_noise(s, 300.0)["r1"]
        divider = 1 / abs(1 + values["r1"] * s * values["c2"]) / abs(1 + s * values["r3"] * values["c3"])
        expected = 4 * model.BOLTZMANN * 300 * values["r1"] * divider ** 2
        self.assertAlmostEqual(found / expected, 1.0, delta=0.02)


class Noise(unittest.TestCase):
    def test_white_integral(self):
        frequency = np.logspace(4, math.log10(5e7), 2000)
        psd = 2 * 10 ** (-100 / 10) * np.ones_like(frequency)
        expected = math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * 2.4e9)
        self.assertAlmostEqual(model.integrate_jitter(frequency, psd, 2.4e9) / expected, 1.0, delta=1e-3)

    def test_integral_needs_band(self):
        with self.assertRaises(model.ModelInputError):
            model.integrate_jitter([1e3, 2e3], [1.0, 1.0], 2.4e9)

    def test_reference_profile(self):
        levels = model.reference_noise(np.array([1e3, 1e4, 1e6]))
        np.testing.assert_allclose(levels, [-130, -150, -160])

    def test_line_power(self):
        count = 4096
        index = np.arange(count)
        sequence = 3.0 * np.cos(2 * math.pi * 64 * index / count)
        frequency, power = model.line_spectrum(sequence, 100e6)
        self.assertAlmostEqual(power[63], 4.5, places=9)
        self.assertAlmostEqual(frequency[63], 64 * 100e6 / count)
        self.assertAlmostEqual(power.sum(), 4.5, places=9)

    def test_isf_white_level(self):
        """A pure cosine sensitivity h has h_rms^2 = h^2 / 2; two tanks double it."""
        parameters = synthetic_parameters()
        parameters["isf"]["shift_rad_per_c"] = list(
            1e12 * np.cos(np.array(parameters["isf"]["phase_rad"])))
        parameters["qvco_noise"]["current_a2_hz"] = [[1e-22] * 6] * 8
        noise = model.Noise(parameters)
        expected = 2 * 0.5 * 1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(noise.qvco_free(np.array([1e6]))[0] / expected, 1.0, delta=1e-6)

    def test_isf_weights_each_point(self):
        """Noise only where the sensitivity is zero (phases pi/2 and 3 pi/2) leaves no phase noise."""
        parameters = synthetic_parameters()
        phases = np.array(parameters["isf"]["phase_rad"])
        parameters["isf"]["shift_rad_per_c"] = list(1e12 * np.cos(phases))
        quiet = [0, 0, 1e-22, 0, 0, 0, 1e-22, 0]
        parameters["qvco_noise"]["carrier_a2_hz"] = quiet
        parameters["qvco_noise"]["current_a2_hz"] = [[value] * 6 for value in quiet]
        noise = model.Noise(parameters)
        self.assertLess(noise.qvco_free(np.array([1e6]))[0], 1e-12 * 1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2)


class Modulator(unittest.TestCase):
    def test_mean_and_range(self):
        word = 24248
        sequence = model.mash_sequence(word, 1 << 16)
        self.assertEqual(sequence.sum(), word)
        self.assertEqual((sequence.min(), sequence.max()), (-1, 2))

    def test_lag_is_bounded(self):
        word = 40000
        sequence = model.mash_sequence(word, 1 << 16)
        lag = model.divider_lag(sequence, word / 65536, 1 / 2.4e9)
        self.assertLess(np.ptp(lag) * 2.4e9, 2.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(model.worst([1.2, 0.8]), 1.2)
        self.assertEqual(model.worst([0.8, 1.2]), 1.2)
        self.assertEqual(model.worst([1.2, 0.8], lowest=True), 0.8)
        self.assertEqual(model.worst([0.8, 1.2], lowest=True), 0.8)

    def test_comparison_both_orders(self):
        self.assertAlmostEqual(model.comparison_error((1.1, 0.3), (1.0, 0.2)), 0.5)
        self.assertAlmostEqual(model.comparison_error((1.0, 0.2), (1.1, 0.3)), 1 / 3)

    def test_nothing(self):
        with self.assertRaises(model.ModelInputError):
            model.worst([])


class Step(unittest.TestCase):
    def test_exponential(self):
        period = 10e-9
        times = np.arange(2000) * period
        lags = 1e-9 * np.exp(-times / 1e-6)
        settle, overshoot, peak = model.step_figures(times, lags, smoothing=1)
        self.assertAlmostEqual(settle / (1e-6 * math.log(10)), 1.0, delta=0.01)
        self.assertLess(overshoot, 1e-4)

    def test_overshoot(self):
        period = 10e-9
        times = np.arange(4000) * period
        omega = 2 * math.pi * 1e6
        lags = -2e-9 * np.exp(-times / 1e-6) * np.cos(omega * times)
        settle, overshoot, peak = model.step_figures(times, lags, smoothing=1)
        expected = math.exp(-0.5e-6 / 1e-6)
        self.assertAlmostEqual(overshoot / expected, 1.0, delta=0.02)

    def test_peak_time(self):
        """The first lobe of -exp(-t/tau) cos(wt) peaks where tan(wt) = -1/(w tau), at 0.475 us
        for 1 MHz and 1 us. The centroid sits within 2% of it on either sign of step."""
        period = 10e-9
        times = np.arange(4000) * period
        omega = 2 * math.pi * 1e6
        lags = -2e-9 * np.exp(-times / 1e-6) * np.cos(omega * times)
        expected = (math.pi - math.atan(1 / (omega * 1e-6))) / omega
        for sign in (1, -1):
            peak = model.step_figures(times + 3e-6, sign * lags, smoothing=1)[2]
            self.assertAlmostEqual(peak / expected, 1.0, delta=0.02)

    def test_peak_time_through_ripple(self):
        """A ripple of 1.5% of the step at any phase moves the peak time by under 1%, where
        the largest sample of the lobe moves by up to 10%."""
        times = np.arange(4000) * 10e-9
        omega = 2 * math.pi * 0.5e6
        lags = -2e-9 * np.exp(-times / 2e-6) * np.cos(omega * times)
        clean = model.step_figures(times, lags, smoothing=1)[2]
        for phase in np.linspace(0, 2 * math.pi, 7):
            ripple = 0.03e-9 * np.sin(2 * math.pi * times / 170e-9 + phase)
            peak = model.step_figures(times, lags + ripple, smoothing=1)[2]
            self.assertAlmostEqual(peak / clean, 1.0, delta=0.01)

    def test_no_overshoot(self):
        times = np.arange(2000) * 10e-9
        lags = 1e-9 * np.exp(-times / 0.2e-6) + 1e-9
        self.assertLess(model.step_figures(times, lags, smoothing=1)[1], 1e-9)

    def test_garbled_response_fails(self):
        times = np.arange(2000) * 10e-9
        lags = 1e-9 * np.exp(-times / 0.5e-6)
        lags[100] = np.nan
        with self.assertRaises(model.ModelInputError):
            model.step_figures(times, lags)

    def test_overshoot_through_ripple(self):
        """A ripple of 1.5% of the step that crosses the final value several times keeps the
        whole first lobe, not the first sample below it."""
        period = 10e-9
        times = np.arange(4000) * period
        omega = 2 * math.pi * 0.2e6
        ripple = 0.03e-9 * (-1.0) ** np.arange(4000)
        lags = 2e-9 * np.exp(-times / 5e-6) * np.cos(omega * times) + ripple
        settle, overshoot, peak = model.step_figures(times, lags, smoothing=1)
        expected = math.exp(-2.5e-6 / 5e-6)
        self.assertAlmostEqual(overshoot / expected, 1.0, delta=0.04)
        falling = model.step_figures(times, -lags, smoothing=1)[1]
        self.assertAlmostEqual(falling / expected, 1.0, delta=0.04)


class Tracking(unittest.TestCase):
    def test_crossover_known_answer(self):
        # 1000 V/s per V with a tracking varactor four times the main one crosses at 4000 rad/s
        self.assertAlmostEqual(model.tracking_crossover(1000.0, 200e6, 50e6), 4000 / (2 * math.pi), places=6)
        self.assertAlmostEqual(model.tracking_crossover(1000.0, 100e6, 50e6), 2000 / (2 * math.pi), places=6)

    def test_crossover_swapped_sign_fails(self):
        with self.assertRaises(model.ModelInputError):
            model.tracking_crossover(1000.0, -200e6, 50e6)
        with self.assertRaises(model.ModelInputError):
            model.tracking_crossover(-1000.0, 200e6, 50e6)

    def test_reach_each_way(self):
        down, up = model.tracking_reach(20e6)
        self.assertAlmostEqual(down, 10e6, places=3)
        self.assertAlmostEqual(up, 10e6, places=3)
        # an off-centre mid-range gives unequal reaches, each on its own side
        down, up = model.tracking_reach(20e6, 0.35, 0.75, 1.35)
        self.assertAlmostEqual(down, 8e6, places=3)
        self.assertAlmostEqual(up, 12e6, places=3)
        down, up = model.tracking_reach(20e6, 0.35, 0.95, 1.35)
        self.assertAlmostEqual(down, 12e6, places=3)
        self.assertAlmostEqual(up, 8e6, places=3)

    def test_reach_outside_range_fails(self):
        with self.assertRaises(model.ModelInputError):
            model.tracking_reach(20e6, 0.35, 1.5, 1.35)

    def test_noise_far_above_the_loop(self):
        # far above the loop's bandwidth the tracking noise passes as Kt^2 S_v / f^2
        plant = model.Plant(synthetic_parameters())
        point = plant.operating_point(MIDDLE_RATIO, 8, 8)
        frequency = np.array([1e7])
        psd = plant.noise_sources(point, frequency)["tracking"][0]
        voltage = (model.TRACK_NOISE_NV[-1] * 1e-9) ** 2
        expected = voltage * (200e6 / 1e7) ** 2
        gain = model.open_loop(frequency, *point["loop"])
        self.assertAlmostEqual(psd / (expected * abs(1 / (1 + gain[0])) ** 2), 1.0, places=6)
        self.assertAlmostEqual(abs(1 / (1 + gain[0])) ** 2, 1.0, delta=0.1)

    def test_noise_scales_with_gain_squared(self):
        parameters = synthetic_parameters()
        plant = model.Plant(parameters)
        point = plant.operating_point(MIDDLE_RATIO, 8, 8)
        frequency = np.logspace(4, 7, 31)
        single = plant.noise_sources(point, frequency)["tracking"]
        parameters["tracking_gain_hz_per_v"] = 400e6
        doubled = model.Plant(parameters).noise_sources(point, frequency)["tracking"]
        np.testing.assert_allclose(doubled / single, 4.0, rtol=1e-9)

    def test_missing_or_swapped_gain_fails(self):
        parameters = synthetic_parameters()
        del parameters["tracking_gain_hz_per_v"]
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)
        parameters = synthetic_parameters()
        parameters["tracking_gain_hz_per_v"] = -200e6
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)
        parameters["tracking_gain_hz_per_v"] = "garbled"
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)


class Inputs(unittest.TestCase):
    def test_swapped_pump_sign(self):
        parameters = synthetic_parameters()
        parameters["charge"]["charge_c"] = [-value for value in parameters["charge"]["charge_c"]]
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)

    def test_swapped_tuning_sign(self):
        parameters = synthetic_parameters()
        for band, points in parameters["curves"].items():
            parameters["curves"][band] = [[v, 2 * points[len(points) // 2][1] - f] for v, f in points]
        plant = model.Plant(parameters)
        with self.assertRaises(model.ModelInputError):
            plant.oscillator.gain(8, 0.85)

    def test_missing_measurement(self):
        parameters = synthetic_parameters()
        del parameters["filter"]
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)
        parameters = synthetic_parameters()
        del parameters["pump"]["down_a"]
        with self.assertRaises(model.ModelInputError):
            model.check_parameters(parameters)

    def test_command_fails_on_missing_file(self):
        result = subprocess.run([sys.executable, os.path.join(HERE, "kutiq_model.py"), "corner", "/nonexistent.json"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_step_command(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            json.dump(dict(synthetic_parameters(), pump_capacitance_f=0.25e-12), handle)
        result = subprocess.run([sys.executable, os.path.join(HERE, "kutiq_model.py"), "step", handle.name,
                                 "--band", "8", "--trim", "8", "--vctrl", "0.85", "--phase-error-ns", "2",
                                 "--ratio", f"{MIDDLE_RATIO:.6f}", "--duration-us", "6"],
                                capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        settle = float(result.stdout.split("model_step_settle_us = ")[1].split()[0])
        self.assertGreater(settle, 0.2)
        self.assertLess(settle, 6.0)

    def test_command_fails_on_garbled_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            handle.write("{\"corner\": ")
        result = subprocess.run([sys.executable, os.path.join(HERE, "kutiq_model.py"), "corner", handle.name],
                                capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertNotEqual(result.returncode, 0)


class Plant(unittest.TestCase):
    def setUp(self):
        self.plant = model.Plant(synthetic_parameters())

    def test_trim_target_gives_bandwidth(self):
        target = model.trim_target()
        width = model.bandwidth(target * model.DESIGN_N / model.DESIGN_KVCO, model.DESIGN_KVCO,
                                model.DESIGN_N, model.Filter(model.DESIGN_FILTER))
        self.assertAlmostEqual(width / 1e6, 1.0, delta=1e-4)

    def test_band_fit(self):
        """Bands fitted from the middle curve and two end bands land on the formula."""
        oscillator = self.plant.oscillator
        self.assertLess(oscillator.fit_error, 1e-6)
        for band in (3, 12):
            for vctrl in (0.5, 1.1):
                self.assertAlmostEqual(oscillator.frequency(band, vctrl) / synthetic_frequency(band, vctrl), 1.0, delta=1e-5)

    def test_calibration_fails_outside_reach(self):
        result = self.plant.calibrate(27.0)
        self.assertNotEqual(result["failed"], "")

    def test_synthetic_varactor_is_beyond_trim(self):
        """About 140 MHz/V, three times what code 0 of the trim suits."""
        result = self.plant.calibrate(synthetic_frequency(8, 0.86) / 1e8)
        self.assertIn("trim range", result["failed"])


class Calibration(unittest.TestCase):
    """The logic's arithmetic on a straight tuning curve, 25 MHz a band and 52 MHz/V."""

    def setUp(self):
        self.plant = model.Plant(synthetic_parameters())

    def curve(self, lock, slope=52e6, step=25e6, chord_shift=0.0):
        """chord_shift moves the frequency of the 128 and 256-cycle counts alone, as a tank that
        drifts after the first counts would. The plant's start-up error applies as in its own count."""
        def frequency(band, vctrl, cycles):
            shift = chord_shift if cycles >= 128 else 0.0
            return (2.4e9 + step * (band - 8) + slope * (vctrl - lock)) * (1 + shift)
        self.plant.count = lambda band, vctrl, cycles, start=None, offset=0.0: math.floor(
            frequency(band, vctrl, cycles) * self.plant.startup_factor(start, cycles) * (1 + offset) / 2 * cycles
            * self.plant.period)

    def slow_band(self, hertz, shortest):
        """Band 7 reads hertz slow in counts of more than shortest cycles, on top of the curve."""
        count = self.plant.count
        self.plant.count = lambda band, vctrl, cycles, start=None, offset=0.0: count(
            band, vctrl - (hertz / 52e6 if band == 7 and cycles > shortest else 0), cycles, start, offset)

    def test_known_answer(self):
        """Band 8 locks at 0.81 V, so the chord spans codes 4 to 10 (rise 20 counts) and D = 50 gives
        (16 + 3) x 50 / 24 nearest 40."""
        self.curve(0.81)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertEqual((result["band"], result["preset"], result["trim"]), (8, 7, 3))
        self.assertEqual(result["counts"]["chord"], 4)
        self.assertEqual(result["counts"]["high"] - result["counts"]["low"], 20)
        self.assertAlmostEqual(result["kvco_counted"] / 52e6, 1.0, delta=0.05)

    def test_preset_both_sides(self):
        """0.82 V lies nearer code 7 (0.80 V) and 0.83 V nearer code 8 (0.85 V)."""
        self.curve(0.82)
        self.assertEqual(self.plant.calibrate(24.0)["preset"], 7)
        self.curve(0.83)
        self.assertEqual(self.plant.calibrate(24.0)["preset"], 8)

    def test_late_preset(self):
        """Code 7 (0.80 V) under a lock at 0.82 V starts 430 ppm slow and asks for a late edge,
        one at 0.803 V (65 ppm) does not, and code 8 above 0.83 V starts fast."""
        for lock, late in ((0.82, True), (0.803, False), (0.83, False)):
            self.curve(lock)
            self.assertEqual(self.plant.calibrate(24.0)["late"], late)

    def test_time_counts_every_wait(self):
        """No neighbour to measure: 255 cycles to code 6, four searches of 53, one choice, the
        64-cycle count at code 6 (85) and the counts at the chord's ends (287 each), solve and
        scan (91), and the preset (51): 1269 cycles."""
        self.curve(0.81)
        self.assertAlmostEqual(self.plant.calibrate(24.0)["time"] / 10e-9, 1269, delta=1e-6)

    def test_time_waits_for_the_supply(self):
        """A start-up of 4.001 us, past the sequencer's 255 cycles, puts the band search at cycle
        401 and the release 146 cycles later; one of 2.5 us leaves it at 255."""
        self.curve(0.81)
        self.plant.startup = 4.001e-6
        self.assertAlmostEqual(self.plant.calibrate(24.0)["time"] / 10e-9, 1269 + 146, delta=1e-6)
        self.plant.startup = 2.5e-6
        self.assertAlmostEqual(self.plant.calibrate(24.0)["time"] / 10e-9, 1269, delta=1e-6)

    def test_startup_is_required(self):
        parameters = synthetic_parameters()
        del parameters["startup_s"]
        with self.assertRaises(model.ModelInputError):
            model.Plant(parameters)

    def record_gates(self):
        """Wraps the count to log each gate's start, length and count."""
        gates = []
        count = self.plant.count

        def recording(band, vctrl, cycles, start=None, offset=0.0):
            value = count(band, vctrl, cycles, start, offset)
            gates.append((start, cycles, value))
            return value

        self.plant.count = recording
        return gates

    def test_zero_error_keeps_the_codes(self):
        """A table of zero error, however many points it holds, leaves the band, preset and trim
        of the settled counts."""
        self.curve(0.81)
        self.plant.startup_error = model.StartupError(
            {"time_s": [0.0, 3e-6, 7e-6, 20e-6], "relative": [0.0, 0.0, 0.0, 0.0]})
        for ratio, codes in ((23.7, (7, 5, 3)), (23.86, (7, 11, 3)), (24.0, (8, 7, 3)), (24.3, (9, 9, 3))):
            result = self.plant.calibrate(ratio)
            self.assertEqual(result["failed"], "")
            self.assertEqual((result["band"], result["preset"], result["trim"]), codes)

    def test_gate_times(self):
        """The gates open 15 cycles after each count starts: the first search count at cycle
        270 (2.70 us after enable), the chord's at 578 and 865."""
        self.curve(0.81)
        gates = self.record_gates()
        self.plant.calibrate(24.0)
        self.assertEqual([gate[:2] for gate in gates],
                         [(270, 32), (323, 32), (376, 32), (429, 32), (483, 64), (578, 256), (865, 256)])

    def test_constant_error_scales_the_counts(self):
        """+1% over the whole calibration reads band 8 at 0.85 V (2.5015 GHz) as 3233 in 256
        cycles against 3201 settled, and -1% as 3169. The first search count, at 0.75 V on the
        straight curve, reads 387 for 383."""
        parameters = synthetic_parameters()
        for error, expected in ((0.0, 3201), (0.01, 3233), (-0.01, 3169)):
            parameters["startup_error"] = {"time_s": [0.0, 50e-6], "relative": [error, error]}
            plant = model.Plant(parameters)
            self.assertEqual(plant.count(8, 0.85, 256, 300), expected)
            self.assertEqual(plant.count(8, 0.85, 256), 3201)
        for error, expected in ((0.0, 383), (0.01, 387)):
            self.curve(0.81)
            self.plant.startup_error = model.StartupError({"time_s": [0.0, 50e-6], "relative": [error, error]})
            gates = self.record_gates()
            self.plant.calibrate(24.0)
            self.assertEqual(gates[0], (270, 32, expected))

    def test_skewed_chord_moves_the_trim(self):
        """An error on the low chord count alone changes the rise of 20 counts. Read 0.1% slow
        it steepens the chord to 23, so the trim falls from 3 to 1, and read 0.1% fast it
        flattens it to 17 and the trim rises to 7."""
        self.curve(0.81)
        for error, rise, trim in ((-0.001, 23, 1), (0.001, 17, 7)):
            # zero up to the end of the 64-cycle count, the error over the low chord count alone
            times = [0.0, 5.47e-6, 5.78e-6, 8.34e-6, 8.65e-6, 50e-6]
            self.plant.startup_error = model.StartupError(
                {"time_s": times, "relative": [0.0, 0.0, error, error, 0.0, 0.0]})
            result = self.plant.calibrate(24.0)
            self.assertEqual(result["failed"], "")
            self.assertEqual((result["band"], result["counts"]["chord"]), (8, 4))
            self.assertEqual(result["counts"]["high"] - result["counts"]["low"], rise)
            self.assertEqual(result["trim"], trim)

    def test_count_outside_the_table_fails(self):
        """The high chord count ends 11.21 us after enable, past a table that stops at 11 us,
        and the first search count opens at 2.70 us, before one that starts at 3 us."""
        self.curve(0.81)
        for times in ([0.0, 11e-6], [3e-6, 50e-6]):
            self.plant.startup_error = model.StartupError({"time_s": times, "relative": [0.0, 0.0]})
            with self.assertRaises(model.ModelInputError):
                self.plant.calibrate(24.0)

    def test_low_lock_code_steps_down(self):
        """Band 8 locking at 0.53 V puts the first chord below code 0, so band 7 is counted at
        code 6 as well (85 more cycles) and its lock at 1.01 V gives preset code 11."""
        self.curve(0.53)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertTrue(result["counts"]["stepped"])
        self.assertEqual((result["band"], result["preset"], result["counts"]["chord"]), (7, 11, 8))
        self.assertAlmostEqual(result["time"] / 10e-9, 1408, delta=1e-6)

    def test_lock_code_three_stays(self):
        """At 0.57 V the 64-cycle count at code 6 (770) stands for 3082 against the target 3072,
        so the first chord starts exactly at code 0 and band 8 is kept. At 0.56 V it reads 771
        and the band below is counted. Bands 40 MHz apart keep the lock within half a step of
        the centre."""
        self.curve(0.56, step=40e6)
        self.assertTrue(self.plant.calibrate(24.0)["counts"]["stepped"])
        self.curve(0.57, step=40e6)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertFalse(result["counts"]["stepped"])
        self.assertEqual((result["band"], result["preset"], result["counts"]["chord"]), (8, 2, 0))
        self.assertAlmostEqual(result["time"] / 10e-9, 1323, delta=1e-6)

    def test_centring_from_first_count(self):
        """Band 8 locking at 0.60 V: the 64-cycle count at code 6 (770) lies 10 counts over the
        target, so the lock code is 3 and the chord would start at code 0, but with neighbours 4
        counts apart (a step of 32) it lies more than half a step below code 8, as
        17 (-10 + 16) < 128. Band 7 is counted, locks at 1.08 V and takes code 13."""
        self.curve(0.60)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertTrue(result["counts"]["stepped"])
        self.assertEqual(result["counts"]["centred"], 0)
        self.assertEqual((result["band"], result["preset"], result["counts"]["chord"]), (7, 13, 9))
        self.curve(0.60, step=40e6)
        self.assertFalse(self.plant.calibrate(24.0)["counts"]["stepped"])

    def test_centring_step_undone_on_flat_top(self):
        """A band 7 running 20 MHz below its place after the search puts the lock at 1.47 V
        after a centring step from 0.60 V on band 8, so the chord would start at code 16: band 8
        is kept with its first count, at the step's 85 cycles, and the chord does not move there
        again. A step taken for a lock code below 3 (0.55 V) is kept."""
        self.curve(0.60)
        still = self.plant.calibrate(24.0)
        self.slow_band(20e6, 32)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertTrue(result["counts"]["stepped"] and result["counts"]["returned"])
        self.assertEqual((result["band"], result["preset"], result["counts"]["centred"]), (8, 3, 0))
        self.assertAlmostEqual((result["time"] - still["time"]) / 10e-9, 0, delta=1e-6)
        self.curve(0.55)
        self.slow_band(20e6, 32)
        result = self.plant.calibrate(24.0)
        self.assertTrue(result["counts"]["stepped"])
        self.assertFalse(result["counts"]["returned"])

    def test_centring_after_chord(self):
        """The first counts see band 8 lock at 0.675 V, but the chord's counts run 0.5% fast, so
        the chord puts the lock near 0.44 V, 27 counts below the count at code 8 against a limit
        of 20. Band 7 is taken with a chord of two 128-cycle counts at codes 7 and 13, about code
        10, where 0.44 V plus a step of 0.48 V lies: 369 more cycles (the scan up to the move, two
        counts of 159 and the solve)."""
        self.curve(0.675)
        still = self.plant.calibrate(24.0)
        self.curve(0.675, chord_shift=0.005)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertFalse(result["counts"]["stepped"])
        self.assertEqual(result["counts"]["centred"], -1)
        self.assertEqual((result["counts"]["rechord"]["code"], result["counts"]["rechord"]["chord"]), (10, 7))
        self.assertEqual((result["band"], result["moved"]), (7, -1))
        self.assertIn(result["preset"], (9, 10))
        self.assertAlmostEqual((result["time"] - still["time"]) / 10e-9, 369, delta=1e-6)

    def test_trim_from_the_new_band(self):
        """As above, but band 7 gains 39 MHz/V, three quarters of band 8's 52 MHz/V. Its chord
        of doubled 128-cycle counts rises 16 (15.05 unfloored) against band 8's 20, so D = 40
        and the trim is 8, where (16 + 8) x 40 / 24 = 40, and not band 8's 3. Band 7's lock at
        1.008 V gives preset code 11."""
        def frequency(band, vctrl, cycles):
            slope = 39e6 if band == 7 else 52e6
            shift = 0.005 if cycles >= 128 else 0.0
            return (2.4e9 + 25e6 * (band - 8) + slope * (vctrl - 0.675)) * (1 + shift)
        self.plant.count = lambda band, vctrl, cycles, start=None, offset=0.0: math.floor(
            frequency(band, vctrl, cycles) * self.plant.startup_factor(start, cycles) * (1 + offset) / 2 * cycles
            * self.plant.period)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertEqual((result["band"], result["counts"]["centred"]), (7, -1))
        rechord = result["counts"]["rechord"]
        self.assertEqual(rechord["high"] - rechord["low"], 16)
        self.assertEqual((result["trim"], result["preset"]), (8, 11))
        self.assertAlmostEqual(result["kvco_counted"] / 39e6, 1.0, delta=0.1)

    def test_centring_up_after_chord(self):
        """Chord counts 1% slow put band 8's lock at 1.26 V, above the centre by more than half
        a step, so band 9 is taken, where it lies near 0.78 V."""
        self.curve(0.80, chord_shift=-0.01)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertEqual((result["band"], result["counts"]["centred"]), (9, 1))
        self.assertIn(result["preset"], (6, 7))

    def test_no_return_to_the_band_left_low(self):
        """Band 8 locking at 0.58 V (code 2.6) steps to band 7 before the chord. Band 7 runs 6 MHz
        slow in the 256-cycle counts alone, so the chord puts its lock near 1.17 V, 0.32 V above the
        centre against a limit of 0.30 V. Band 8, left because its lock lay low, is not taken
        again: band 7 is released with its own chord (codes 9 to 15) and no move."""
        self.curve(0.58)
        self.slow_band(6e6, 127)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertTrue(result["counts"]["stepped"])
        self.assertFalse(result["counts"]["returned"])
        self.assertEqual((result["band"], result["moved"], result["counts"]["centred"]), (7, 0, 0))
        self.assertEqual(result["counts"]["chord"], 9)
        self.assertIsNone(result["counts"]["rechord"])
        self.assertIn(result["preset"], (14, 15))

    def test_reach_move_counts_the_new_band(self):
        """Band 8 locking at 0.57 V (code 2.4) steps to band 7, whose 64-cycle count puts the chord
        at codes 9 to 15. Band 7 runs 10 MHz slow in the 256-cycle counts, so the target lies above
        the chord's count at code 15 and band 8 is taken again, with a chord of its own about code
        6, where band 7's chord less the band step that the neighbours' counts measure puts the
        lock, codes 3 to 9, rising 20 doubled counts. Trim 3 and preset code 3 (0.60 V) come from
        that chord: the count at code 3 floors 1536.998 to 1536, so the chord puts the lock at
        code 2.7 against 2.4."""
        self.curve(0.57)
        self.slow_band(10e6, 127)
        result = self.plant.calibrate(24.0)
        self.assertEqual(result["failed"], "")
        self.assertEqual((result["band"], result["moved"], result["counts"]["chord"]), (8, 1, 9))
        rechord = result["counts"]["rechord"]
        self.assertEqual((rechord["code"], rechord["chord"], rechord["high"] - rechord["low"]), (6, 3, 20))
        self.assertEqual((result["preset"], result["trim"]), (3, 3))

    def test_retry_counts_the_new_band(self):
        """Band 8 gains 26 MHz/V at 0.90 V (code 9), half what the trim can serve, so band 9 is
        tried with a chord of its own at codes 0 to 6, where a slope of 52 MHz/V gives trim 3; a
        band 9 as flat as band 8 fails."""
        for slope9, trim in ((52e6, 3), (26e6, None)):
            def frequency(band, vctrl, cycles, slope9=slope9):
                slope = slope9 if band == 9 else 26e6 if band == 8 else 52e6
                return 2.4e9 + 25e6 * (band - 8) + slope * (vctrl - 0.90)
            self.plant.count = lambda band, vctrl, cycles, start=None, offset=0.0, frequency=frequency: math.floor(
                frequency(band, vctrl, cycles) * (1 + offset) / 2 * cycles * self.plant.period)
            result = self.plant.calibrate(24.0)
            if trim is None:
                self.assertIn("trim range", result["failed"])
                continue
            self.assertEqual(result["failed"], "")
            self.assertEqual((result["band"], result["moved"], result["trim"]), (9, 1, trim))
            self.assertIsNotNone(result["counts"]["rechord"])

    def test_step_to_falling_band_fails(self):
        """A band below whose curve falls is not trusted after the step."""
        self.curve(0.53)
        count = self.plant.count
        self.plant.count = lambda band, vctrl, cycles, start=None, offset=0.0: count(
            band, 2 * 0.53 - vctrl if band == 7 else vctrl, cycles, start, offset)
        result = self.plant.calibrate(24.0)
        self.assertTrue(result["counts"]["stepped"])
        self.assertIn("do not rise", result["failed"])

    def test_gain_out_of_range(self):
        """Twice or half the slope lies outside what the trim codes cover."""
        for slope in (104e6, 26e6):
            self.curve(0.81, slope)
            self.assertIn("trim range", self.plant.calibrate(24.0)["failed"])

    def test_falling_curve_fails(self):
        self.curve(0.81, -52e6)
        self.assertIn("do not rise", self.plant.calibrate(24.0)["failed"])

    def test_lock_point_and_wide_flag(self):
        point = self.plant.operating_point(MIDDLE_RATIO, 8, 8)
        lag = self.plant.pump.lock_point(8, point["lock_v"])
        self.assertAlmostEqual(lag / (6.25e-6 * 10e-9 / 120e-6), 1.0, delta=0.05)

    def test_acquisition_locks(self):
        times, lags, phases, wide = self.plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 4e-9, 8e-6)
        locked = self.plant.lock_time(MIDDLE_RATIO, times, phases, wide)
        self.assertIsNotNone(locked)
        self.assertLess(locked, 8e-6)
        self.assertGreater(locked, model.LOCK_WINDOW)

    def test_release_lags(self):
        """A preset exactly on target leaves the aligner's spread of the ideal edge alone, -0.75
        to 1 cycle (-0.313 to 0.417 ns at 2.4 GHz). One 1000 ppm slow adds 10 ps a reference
        cycle for up to 80 cycles, and one 1000 ppm fast takes 10 ps a cycle for up to the 15
        after the stop."""
        calibration = {"band": 8, "preset": 8}
        frequency = self.plant.oscillator.frequency(8, model.preset_volts(8))
        ratio = frequency / 1e8
        early, late = model.release_lags(self.plant, ratio, calibration)
        self.assertAlmostEqual(early, -0.75 / frequency, delta=1e-15)
        self.assertAlmostEqual(late, 1.0 / frequency, delta=1e-15)
        early, late = model.release_lags(self.plant, ratio / 0.999, calibration)
        self.assertAlmostEqual(early * 1e9, -0.75 / frequency * 1e9 * 0.999, delta=2e-3)
        self.assertAlmostEqual(late * 1e9, 1.0 / frequency * 1e9 * 0.999 + 0.8, delta=2e-3)
        early, late = model.release_lags(self.plant, ratio / 1.001, calibration)
        self.assertAlmostEqual(early * 1e9, -0.75 / frequency * 1e9 * 1.001 - 0.15, delta=2e-3)
        self.assertAlmostEqual(late * 1e9, 1.0 / frequency * 1e9 * 1.001, delta=2e-3)

    def test_release_lags_late(self):
        """A preset that the chord puts slow moves the spread half a cycle later, -0.25 to 1.25."""
        calibration = {"band": 8, "preset": 8, "late": True}
        frequency = self.plant.oscillator.frequency(8, model.preset_volts(8))
        early, late = model.release_lags(self.plant, frequency / 1e8, calibration)
        self.assertAlmostEqual(early, -0.25 / frequency, delta=1e-15)
        self.assertAlmostEqual(late, 1.25 / frequency, delta=1e-15)

    def test_aligned_release_locks_sooner(self):
        """A release 0.6 ns late locks sooner than one 4 ns out."""
        times = []
        for start in (0.6e-9, 4e-9):
            run = self.plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, start, 8e-6)
            times.append(self.plant.lock_time(MIDDLE_RATIO, run[0], run[2], run[3]))
        self.assertLess(times[0], times[1] - 1e-6)

    def test_step_sign(self):
        """A div that starts late must be pulled earlier: the lag falls toward the lock point."""
        times, lags, phases, wide = self.plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 3e-9, 2e-6)
        self.assertLess(lags[20], lags[0])


class StartupErrorTable(unittest.TestCase):
    def test_ramp_mean_both_signs(self):
        """A ramp from -1% at 2 us to +1% at 6 us averages +0.14% over a 256-cycle gate from
        3 us, its value at the gate's middle, and the ramp the other way -0.14%."""
        for sign in (1, -1):
            table = model.StartupError({"time_s": [2e-6, 6e-6], "relative": [-0.01 * sign, 0.01 * sign]})
            self.assertAlmostEqual(table.mean(3e-6, 5.56e-6), 0.0014 * sign, places=12)
            parameters = synthetic_parameters()
            parameters["startup_error"] = {"time_s": [2e-6, 6e-6], "relative": [-0.01 * sign, 0.01 * sign]}
            self.assertAlmostEqual(model.Plant(parameters).startup_factor(300, 256), 1 + 0.0014 * sign, places=12)

    def test_mean_over_a_corner(self):
        """A peak of 2% at 4 us averages 1.75% from 3 to 5 us, not the 2% at the middle."""
        for sign in (1, -1):
            table = model.StartupError({"time_s": [0.0, 4e-6, 8e-6], "relative": [0.0, 0.02 * sign, 0.0]})
            self.assertAlmostEqual(table.mean(3e-6, 5e-6), 0.0175 * sign, places=12)

    def test_window_outside_fails(self):
        table = model.StartupError({"time_s": [2e-6, 6e-6], "relative": [0.0, 0.0]})
        for start, stop in ((1.9e-6, 3e-6), (5e-6, 6.1e-6), (4e-6, 4e-6)):
            with self.assertRaises(model.ModelInputError):
                table.mean(start, stop)

    def test_bad_tables_fail(self):
        good = {"time_s": [2.55e-6, 3e-6, 20e-6], "relative": [-0.016, -0.0024, 0.0003]}
        tables = [None, "garbled", 0.01, {"time_s": good["time_s"]}, {"relative": good["relative"]},
                  {"time_s": [2.55e-6], "relative": [-0.016]},
                  {"time_s": [2.55e-6, 3e-6], "relative": [-0.016, -0.0024, 0.0003]},
                  {"time_s": [3e-6, 2.55e-6, 20e-6], "relative": good["relative"]},
                  {"time_s": [2.55e-6, 2.55e-6, 20e-6], "relative": good["relative"]},
                  {"time_s": [2.55e-6, float("nan"), 20e-6], "relative": good["relative"]},
                  {"time_s": good["time_s"], "relative": [-0.016, float("inf"), 0.0003]},
                  {"time_s": good["time_s"], "relative": [-0.016, "fast", 0.0003]},
                  {"time_s": good["time_s"], "relative": [-0.016, True, 0.0003]},
                  {"time_s": [-1e-6, 3e-6, 20e-6], "relative": good["relative"]},
                  {"time_s": good["time_s"], "relative": [-1.6, -0.0024, 0.0003]}]
        model.check_parameters(dict(synthetic_parameters(), startup_error=good))
        for table in tables:
            parameters = synthetic_parameters()
            parameters["startup_error"] = table
            with self.assertRaises(model.ModelInputError, msg=repr(table)):
                model.check_parameters(parameters)
        parameters = synthetic_parameters()
        del parameters["startup_error"]
        with self.assertRaises(model.ModelInputError):
            model.Plant(parameters)


def calibrating_parameters():
    """The synthetic plant with a varactor of 86 fF/V (52 MHz/V) and bands 25 MHz apart, which
    the trim covers, so that calibration succeeds from N = 23.4 to 24.6."""
    def frequency(band, vctrl):
        capacitance = 1.9989e-12 - 41.6e-15 * (band - 8) - 86e-15 * (vctrl - 0.85)
        return 1 / (2 * math.pi * math.sqrt(2.2e-9 * capacitance))

    parameters = synthetic_parameters()
    parameters["curves"] = {str(band): [[v, frequency(band, v)] for v in volts] for band, volts in (
        (8, [0.40, 0.625, 0.85, 1.075, 1.30]), (0, [0.40, 0.85, 1.30]), (15, [0.40, 0.85, 1.30]))}
    return parameters


class ResponseGrid(unittest.TestCase):
    def report(self, ratios, response_ratios):
        lines = []
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            model.report(calibrating_parameters(), ratios, log=lines.append, response_ratios=response_ratios)
        figures = [line.split(" = ") for line in output.getvalue().splitlines()]
        return lines, figures

    def test_count_offset_scales_the_count(self):
        """Band 8 at 0.85 V (2.5015 GHz, 3201.9 counts) reads 3201 in 256 cycles, 3205 with every
        count 1000 ppm fast and 3198 with it 1000 ppm slow, on top of the start-up error."""
        plant = model.Plant(synthetic_parameters())
        for offset, expected in ((0.0, 3201), (1e-3, 3205), (-1e-3, 3198)):
            self.assertEqual(plant.count(8, 0.85, 256, offset=offset), expected)
            self.assertEqual(plant.count(8, 0.85, 256, 300, offset), expected)

    def test_offset_grid_takes_the_worst(self):
        """The offset figures are the narrowest and widest bandwidth and the least margin over
        every ratio and offset, whichever order the offsets come in, and the zero-offset figures
        stay those of the settled counts."""
        plant = model.Plant(calibrating_parameters())
        ratios = [24.0, 24.1, 24.15]
        offsets = [-3e-3, 0.0, 3e-3]
        every = [model.loop_response(plant, ratio, offset) for ratio in ratios for offset in offsets]
        widths = [row["bandwidth"] for row in every]
        self.assertGreater(max(widths) - min(widths), 1e3)
        for order in (offsets, offsets[::-1]):
            lines = []
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                model.report(calibrating_parameters(), [24.0], log=lines.append, response_ratios=ratios,
                             count_offsets=order)
            figures = [line.split(" = ") for line in output.getvalue().splitlines()]
            shifted = [float(value) for name, value in figures if name == "count_offset_bandwidth_mhz"]
            self.assertEqual(len(shifted), 2)
            self.assertAlmostEqual(shifted[0], min(widths) / 1e6, places=4)
            self.assertAlmostEqual(shifted[1], max(widths) / 1e6, places=4)
            self.assertAlmostEqual(float(dict(figures)["count_offset_phase_margin_deg"]),
                                   min(row["margin"] for row in every), places=2)
            settled = [float(value) for name, value in figures if name == "bandwidth_mhz"]
            self.assertAlmostEqual(settled[0], min(row["bandwidth"] for row in every if row["count_offset"] == 0) / 1e6,
                                   places=4)

    def test_garbled_offsets_fail(self):
        """Offsets that are no numbers, or 1% and more, stop the command."""
        for text in ("-50,x", "", "20000"):
            with self.assertRaises(argparse.ArgumentTypeError):
                model.offset_list(text)
        self.assertEqual([round(value * 1e6) for value in model.offset_list("-50,0,50")], [-50, 0, 50])
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            model.main(["corner", "missing.json", "--count-offsets-ppm=-50,y"])

    def test_worst_from_either_grid(self):
        """Over N = 24.0, 24.1 and 24.15 the loop is narrowest at 24.15 (band 9, trim 2) and
        widest at 24.0 (band 8, trim 4). Each is found whichever grid holds it."""
        plant = model.Plant(calibrating_parameters())
        expected = {ratio: model.loop_response(plant, ratio) for ratio in (24.0, 24.1, 24.15)}
        self.assertLess(expected[24.15]["bandwidth"], expected[24.1]["bandwidth"])
        self.assertLess(expected[24.1]["bandwidth"], expected[24.0]["bandwidth"])
        for ratios, response_ratios in (([24.0], [24.1, 24.15]), ([24.15], [24.0, 24.1])):
            lines, figures = self.report(ratios, response_ratios)
            widths = [float(value) for name, value in figures if name == "bandwidth_mhz"]
            self.assertAlmostEqual(widths[0], expected[24.15]["bandwidth"] / 1e6, places=4)
            self.assertAlmostEqual(widths[1], expected[24.0]["bandwidth"] / 1e6, places=4)
            margin = min(row["margin"] for row in expected.values())
            self.assertAlmostEqual(float(dict(figures)["phase_margin_deg"]), margin, places=2)
            self.assertTrue(any(line.startswith("# narrowest bandwidth") and "at N 24.150: band 9," in line
                                and line.endswith("trim 2, moved +0") for line in lines), lines)
            self.assertTrue(any(line.startswith("# widest bandwidth") and "at N 24.000: band 8," in line
                                and line.endswith("trim 4, moved +0") for line in lines), lines)
            self.assertIn("# bandwidth and phase margin over 3 ratios, the other figures over 1", lines)

    def test_command_takes_the_response_grid(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            json.dump(calibrating_parameters(), handle)
        try:
            result = subprocess.run([sys.executable, os.path.join(HERE, "kutiq_model.py"), "corner", handle.name,
                                     "--step", "0.6", "--response-step", "0.3"], capture_output=True, text=True)
        finally:
            os.unlink(handle.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("# bandwidth and phase margin over 5 ratios, the other figures over 3", result.stdout)
        self.assertRegex(result.stdout, r"(?m)^# N 23\.700: band +\d+, trim +\d+, .* PM \d+\.\d deg$")


def settling_parameters():
    """The settling run's blocks alone: band 8's curve, the design filter, a clean pump of
    120 uA each way with a standing current of -6.25 uA, and 0.25 pF of the pump's on vcp."""
    phase = [-1.0e-9, -0.5e-9, 0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.5e-9]
    return {
        "corner": "synthetic",
        "reference_hz": 100e6,
        "curves": {"8": [[v, synthetic_frequency(8, v)] for v in (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)]},
        "filter": dict(model.DESIGN_FILTER),
        "pump_capacitance_f": 0.25e-12,
        "divider_delay_s": 0.0,
        "charge": {"phase_s": phase, "charge_c": [120e-6 * p - 6.25e-6 * 10e-9 for p in phase], "code": 8,
                   "up_width_s": 0.2e-9, "down_width_s": 0.2e-9},
    }


def run_step(parameters, *options):
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
        json.dump(parameters, handle)
    try:
        return subprocess.run([sys.executable, os.path.join(HERE, "kutiq_model.py"), "step", handle.name,
                               "--band", "8", "--trim", "8", "--vctrl", "0.85", "--phase-error-ns", "2",
                               "--ratio", f"{MIDDLE_RATIO:.6f}", *options], capture_output=True, text=True)
    finally:
        os.unlink(handle.name)


def printed(output, name):
    return float(output.split(f"{name} = ")[1].split()[0])


def write_lags(times, lags):
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        for time, lag in zip(times, lags):
            handle.write(f"{time:.6e} {lag:.6e}\n")
    return handle.name


class SettlingPlant(unittest.TestCase):
    def setUp(self):
        self.plant = model.SettlingPlant(settling_parameters(), 8)

    def test_oscillator_is_linear_between_points(self):
        """The behavioural oscillator's pwl is linear, so the middle of a segment is the mean of its ends."""
        spline = self.plant.oscillator.spline(8)
        expected = 0.5 * (synthetic_frequency(8, 0.85) + synthetic_frequency(8, 1.00))
        self.assertAlmostEqual(float(spline(0.925)) / expected, 1.0, delta=1e-9)

    def test_other_band_fails(self):
        with self.assertRaises(model.ModelInputError):
            self.plant.oscillator.spline(9)
        with self.assertRaises(model.ModelInputError):
            model.SettlingPlant(settling_parameters(), 9)

    def test_pump_from_outer_slopes(self):
        up, down = self.plant.pump.currents(8, 0.85)
        self.assertAlmostEqual(up / 120e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(down / 120e-6, 1.0, delta=1e-6)
        charge = self.plant.pump.charge_map(8, 0.85)
        self.assertAlmostEqual(float(charge(4e-9)) / (120e-6 * 4e-9 - 6.25e-14), 1.0, delta=1e-6)
        self.assertAlmostEqual(float(charge(-3e-9)) / (-120e-6 * 3e-9 - 6.25e-14), 1.0, delta=1e-6)

    def test_other_trim_fails(self):
        with self.assertRaises(model.ModelInputError):
            self.plant.acquire(MIDDLE_RATIO, 8, 9, 0.85, 2e-9, 2e-6)

    def test_step_sign(self):
        """A div that starts late is pulled earlier, and one that starts early is pushed later."""
        for start in (2e-9, -2e-9):
            times, lags, phases, wide = self.plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, start, 1e-6)
            self.assertLess(abs(lags[30]), abs(lags[0]))
            self.assertEqual(np.sign(lags[0]), np.sign(start))

    def test_integer_cycles(self):
        """With the pump all but off, each lag step is the modulus less f T in VCO periods: the
        first divisions at the integer alone, then the modulator's sequence from reset."""
        parameters = settling_parameters()
        parameters["charge"]["charge_c"] = [1e-9 * p for p in parameters["charge"]["phase_s"]]
        plant = model.SettlingPlant(parameters, 8)
        frequency = synthetic_frequency(8, 0.85)
        ratio = 24 + 24248 / 65536
        for integer_cycles in (0, 2):
            times, lags, phases, wide = plant.acquire(ratio, 8, 8, 0.85, 1e-9, 0.1e-6, 24248,
                                                      integer_cycles=integer_cycles)
            moduli = [24] * integer_cycles + list(24 + model.mash_sequence(24248, 6))
            for index in range(6):
                expected = (moduli[index] - frequency * 10e-9) / frequency
                self.assertAlmostEqual((lags[index + 1] - lags[index]) * 1e12, expected * 1e12, delta=1.0)
        with self.assertRaises(model.ModelInputError):
            plant.acquire(ratio, 8, 8, 0.85, 1e-9, 0.1e-6, 24248, integer_cycles=-1)

    def test_swapped_charge_fails(self):
        parameters = settling_parameters()
        parameters["charge"]["charge_c"] = [-value for value in parameters["charge"]["charge_c"]]
        with self.assertRaises(model.ModelInputError):
            model.SettlingPlant(parameters, 8)

    def test_missing_filter_fails(self):
        parameters = settling_parameters()
        del parameters["filter"]["c2"]
        with self.assertRaises(model.ModelInputError):
            model.SettlingPlant(parameters, 8)

    def test_pump_capacitance_on_vcp(self):
        """The pump's capacitance adds to C2 and to nothing else."""
        filter_values = self.plant.filter
        self.assertAlmostEqual(filter_values.c2 / (model.DESIGN_FILTER["c2"] + 0.25e-12), 1.0, delta=1e-12)
        self.assertEqual(filter_values.c1, model.DESIGN_FILTER["c1"])
        self.assertEqual(filter_values.c3, model.DESIGN_FILTER["c3"])

    def test_pump_capacitance_missing_or_wrong_fails(self):
        for value in (None, -0.1e-12, 5e-12, "0.25p"):
            parameters = settling_parameters()
            if value is None:
                del parameters["pump_capacitance_f"]
            else:
                parameters["pump_capacitance_f"] = value
            with self.assertRaises(model.ModelInputError):
                model.SettlingPlant(parameters, 8)

    def test_start_state(self):
        """With the pump all but off, the filter's nodes share their charge: C1 10 mV below vcp
        and vctrl leaves vctrl at the capacitance-weighted mean, which sets the final frequency."""
        parameters = settling_parameters()
        parameters["charge"]["charge_c"] = [1e-12 * p for p in parameters["charge"]["phase_s"]]
        plant = model.SettlingPlant(parameters, 8)
        spline = plant.oscillator.spline(8)
        c1, c2, c3 = plant.filter.c1, plant.filter.c2, plant.filter.c3
        expected = (c1 * 0.84 + (c2 + c3) * 0.85) / (c1 + c2 + c3)
        for start, volts in (((0.84, 0.85, 0.85), expected), (None, 0.85)):
            times, lags, phases, wide = plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 0.0, 20e-6, start=start)
            final = (phases[-1] - phases[-2]) / (times[-1] - times[-2])
            self.assertAlmostEqual(final / float(spline(volts)), 1.0, delta=2e-7)


class StepComparison(unittest.TestCase):
    def test_run_equal_to_model(self):
        """The model's own lags as the run give no difference, and the run's figures match the model's."""
        plant = model.SettlingPlant(settling_parameters(), 8)
        times, lags, phases, wide = plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 2e-9, 4e-6)
        path = write_lags(times + 1.234e-6, lags)
        try:
            result = run_step(settling_parameters(), "--run", path)
        finally:
            os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(printed(result.stdout, "model_error_pct"), 0.0, delta=0.05)
        self.assertAlmostEqual(printed(result.stdout, "model_curve_difference_pct"), 0.0, delta=0.05)
        self.assertAlmostEqual(printed(result.stdout, "run_step_settle_us"),
                               printed(result.stdout, "model_step_settle_us"), delta=1e-3)
        self.assertGreater(printed(result.stdout, "model_step_settle_us"), 0.1)

    def test_slower_run(self):
        """A run twice as slow as the model reads a settling time and a peak time twice the
        model's, so 50% on each, and the responses differ by more."""
        plant = model.SettlingPlant(settling_parameters(), 8)
        times, lags, phases, wide = plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 2e-9, 3e-6)
        slow = np.interp(np.arange(2 * len(lags)) / 2.0, np.arange(len(lags)), lags)
        path = write_lags(np.arange(len(slow)) * 10e-9, slow)
        try:
            result = run_step(settling_parameters(), "--run", path)
        finally:
            os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        model_settle = printed(result.stdout, "model_step_settle_us")
        run_settle = printed(result.stdout, "run_step_settle_us")
        self.assertAlmostEqual(run_settle / model_settle, 2.0, delta=0.1)
        self.assertAlmostEqual(printed(result.stdout, "model_settle_overshoot_error_pct"), 50.0, delta=5.0)
        self.assertAlmostEqual(printed(result.stdout, "model_peak_difference_pct"), 50.0, delta=5.0)
        self.assertGreater(printed(result.stdout, "model_error_pct"), 50.0)

    def test_start_from_nodes(self):
        """C1 and vcp at the start reach the model together; one alone fails."""
        plant = model.SettlingPlant(settling_parameters(), 8)
        times, lags, phases, wide = plant.acquire(MIDDLE_RATIO, 8, 8, 0.85, 2e-9, 4e-6, start=(0.84, 0.85, 0.85))
        path = write_lags(times, lags)
        try:
            together = run_step(settling_parameters(), "--run", path, "--c1", "0.84", "--vcp", "0.85")
            alone = run_step(settling_parameters(), "--run", path, "--c1", "0.84")
            default = run_step(settling_parameters(), "--run", path)
        finally:
            os.unlink(path)
        self.assertEqual(together.returncode, 0, together.stderr)
        self.assertAlmostEqual(printed(together.stdout, "model_curve_difference_pct"), 0.0, delta=0.05)
        self.assertGreater(printed(default.stdout, "model_curve_difference_pct"), 0.5)
        self.assertNotEqual(alone.returncode, 0)
        self.assertIn("together", alone.stderr)

    def test_curve_difference(self):
        """A model 0.1 ns later than a run that falls from 2 ns differs by 5% of the step, and a
        model of the opposite sign by more than one and a half steps."""
        times = np.arange(3000) * 10e-9
        run = 2e-9 * np.exp(-times / 0.5e-6)
        self.assertAlmostEqual(model.curve_difference(run + 0.1e-9, run), 0.05, delta=1e-3)
        self.assertGreater(model.curve_difference(-run, run), 1.5)
        with self.assertRaises(model.ModelInputError):
            model.curve_difference(run[:20], run[:20])

    def test_garbled_run_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("0 1e-9\n1e-8 oops\n")
        result = run_step(settling_parameters(), "--run", handle.name)
        os.unlink(handle.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_missing_run_fails(self):
        result = run_step(settling_parameters(), "--run", "/nonexistent.txt")
        self.assertNotEqual(result.returncode, 0)

    def test_times_out_of_order_fail(self):
        path = write_lags([0.0, 2e-8, 1e-8], [1e-9, 0.5e-9, 0.2e-9])
        result = run_step(settling_parameters(), "--run", path)
        os.unlink(path)
        self.assertNotEqual(result.returncode, 0)


def ringing_step(count=700, initial=2e-9, final=0.4e-9):
    """A lag that falls from its initial value and rings about its final value, 10 ns a cycle."""
    times = np.arange(count) * 10e-9
    omega = 2 * math.pi * 0.6e6
    return times, final + (initial - final) * np.exp(-times / 0.8e-6) * np.cos(omega * times)


class ResponseDifference(unittest.TestCase):
    def test_equal(self):
        times, run = ringing_step()
        self.assertEqual(model.response_difference(run, run), 0.0)

    def test_scale_both_orders(self):
        """About a final value of zero, 1.1 times the run reads 0.1 of the run's own RMS, and the
        run against 1.1 times itself 0.1 / 1.1."""
        times, run = ringing_step(final=0.0)
        self.assertAlmostEqual(model.response_difference(1.1 * run, run), 0.1, places=9)
        self.assertAlmostEqual(model.response_difference(run, 1.1 * run), 0.1 / 1.1, places=9)

    def test_swapped_sign(self):
        times, run = ringing_step(final=0.0)
        self.assertAlmostEqual(model.response_difference(-run, run), 2.0, places=9)

    def test_own_final_value(self):
        """A lock point 0.2 ns away moves the raw curves apart but not the step responses."""
        times, run = ringing_step()
        self.assertAlmostEqual(model.response_difference(run + 0.2e-9, run), 0.0, places=9)
        self.assertGreater(model.curve_difference(run + 0.2e-9, run), 0.1)

    def test_smooth_in_the_responses(self):
        """Overshoots of 9.85 and 10.17% straddle the 10% band, which moves the old figure by tens
        of percent and the new one by a few."""
        times = np.arange(700) * 10e-9
        omega = 2 * math.pi * 0.6e6

        def response(decay):
            return 2e-9 * np.exp(-times / decay) * np.cos(omega * times)

        below, above = response(0.320e-6), response(0.325e-6)
        self.assertLess(model.step_figures(times, below)[1], 0.1)
        self.assertGreater(model.step_figures(times, above)[1], 0.1)
        comparison = model.step_comparison(below, above, model.step_figures(times, below),
                                           model.step_figures(times, above))
        self.assertGreater(comparison["settle_overshoot"], 0.3)
        self.assertLess(comparison["response"], 0.05)
        self.assertLess(comparison["error"], 0.05)

    def test_bad_inputs_fail(self):
        times, run = ringing_step()
        broken = run.copy()
        broken[50] = np.inf
        for mine, theirs in ((run[:40], run[:40]), (broken, run), (run, broken), (run, np.full(700, 1e-9))):
            with self.assertRaises(model.ModelInputError):
                model.response_difference(mine, theirs)


class ModelError(unittest.TestCase):
    def compare(self, mine, theirs):
        times = np.arange(len(theirs)) * 10e-9
        return model.step_comparison(mine, theirs, model.step_figures(times, mine), model.step_figures(times, theirs))

    def test_equal(self):
        times, run = ringing_step()
        comparison = self.compare(run, run)
        self.assertEqual(comparison["error"], 0.0)
        self.assertEqual(comparison["settle_overshoot"], 0.0)

    def test_scale_sets_the_error(self):
        """A response scaled by 1.1 keeps its overshoot and peak time, so the RMS difference of
        0.1 is the error, and 1 / 11 the other way round."""
        times, run = ringing_step(final=0.0)
        comparison = self.compare(1.1 * run, run)
        self.assertAlmostEqual(comparison["overshoot"], 0.0, places=9)
        self.assertAlmostEqual(comparison["peak"], 0.0, places=9)
        self.assertAlmostEqual(comparison["error"], 0.1, places=9)
        self.assertAlmostEqual(self.compare(run, 1.1 * run)["error"], 1 / 11, places=9)

    def test_overshoot_sets_the_error_both_orders(self):
        """A first lobe 1.5 times the run's reads 50% on overshoot, more than its RMS difference,
        and the run against it 1 / 3."""
        times, run = ringing_step(final=0.0)
        larger = np.where(run < 0, 1.5 * run, run)
        comparison = self.compare(larger, run)
        self.assertLess(comparison["response"], 0.4)
        self.assertAlmostEqual(comparison["peak"], 0.0, delta=0.01)
        self.assertAlmostEqual(comparison["error"], 0.5, delta=0.01)
        self.assertAlmostEqual(comparison["error"], comparison["overshoot"])
        swapped = self.compare(run, larger)
        self.assertAlmostEqual(swapped["error"], 1 / 3, delta=0.01)
        self.assertAlmostEqual(swapped["error"], swapped["overshoot"])

    def test_swapped_sign(self):
        times, run = ringing_step(final=0.0)
        self.assertAlmostEqual(self.compare(-run, run)["error"], 2.0, places=6)

    def test_small_overshoot_against_the_hysteresis(self):
        """Under the 5% hysteresis the overshoot's difference is a share of the hysteresis: 2%
        against 3% reads 0.2 in both orders, the same as 5% against 6% reads as a relative
        difference, and the peak's difference is weighed by the run's overshoot over 5%."""
        run = ringing_step()[1]
        small = model.step_comparison(run, run, (1e-6, 0.03, 1.1e-6), (1e-6, 0.02, 1.0e-6))
        self.assertAlmostEqual(small["overshoot"], 0.2, places=9)
        self.assertAlmostEqual(small["peak"], 0.1 * 0.02 / 0.05, places=9)
        self.assertAlmostEqual(small["error"], 0.2, places=9)
        swapped = model.step_comparison(run, run, (1e-6, 0.02, 1.0e-6), (1e-6, 0.03, 1.1e-6))
        self.assertAlmostEqual(swapped["overshoot"], 0.2, places=9)
        edge = model.step_comparison(run, run, (1e-6, 0.06, 1e-6), (1e-6, 0.05, 1e-6))
        self.assertAlmostEqual(edge["overshoot"], 0.2, places=9)

    def test_run_without_overshoot(self):
        """A run with no lobe compares on the RMS difference and the model's own overshoot over
        the hysteresis, with no peak time."""
        times = np.arange(700) * 10e-9
        flat = 1e-9 * np.exp(-times / 0.2e-6) + 1e-9
        comparison = self.compare(flat, flat)
        self.assertEqual(comparison["error"], 0.0)
        ringing = ringing_step()[1]
        against = self.compare(ringing, flat)
        figures = model.step_figures(times, ringing)
        self.assertAlmostEqual(against["overshoot"], figures[1] / 0.05, places=9)
        self.assertAlmostEqual(against["peak"], 0.0, places=9)

    def test_garbled_overshoot_fails(self):
        run = ringing_step()[1]
        for figures in ((1e-6, float("nan"), 1e-6), (1e-6, -0.01, 1e-6)):
            with self.assertRaises(model.ModelInputError):
                model.step_comparison(run, run, figures, (1e-6, 0.1, 1e-6))
            with self.assertRaises(model.ModelInputError):
                model.step_comparison(run, run, (1e-6, 0.1, 1e-6), figures)


if __name__ == "__main__":
    unittest.main()
