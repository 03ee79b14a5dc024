#!/usr/bin/env python3
"""Phase-domain model of the Kutiq loop, fitted to block measurements at one corner."""

import argparse
import json
import math
import sys

import numpy as np
from scipy import interpolate, optimize

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 100e6
N_LOW, N_HIGH = 23.4, 24.6
VCTRL_LOW, VCTRL_HIGH = 0.40, 1.30
JITTER_LOW_HZ, JITTER_HIGH_HZ = 10e3, 50e6
TARGET_BANDWIDTH_HZ = 1.0e6

# design values the logic's trim target is computed from
DESIGN_FILTER = {"r1": 20e3, "c1": 100e-12, "c2": 3e-12, "r3": 20e3, "c3": 0.8e-12}
DESIGN_KVCO = 47e6
DESIGN_N = 24.0

# calibration as kutiq_ctrl runs it, in reference cycles at the register defaults
WAIT_POWER = 200
WAIT_START = 50
WAIT_PRESET = 50
CHORD_SETTLE = 20
WAIT_BAND = 10
SEARCH_CYCLES = 32
PLACE_CYCLES = 64
COUNT_CYCLES = 256
# counts of the chord on a new band after a band move
RECHORD_CYCLES = 128
# calcnt's clear, the gap before the gate, the synchronisers' hold and the done flag
COUNT_OVERHEAD = 10
# calcnt's clear and gap, from the start flag to the gate, within the overhead
COUNT_LEAD = 4
SCAN_CYCLES = 90
# the scan up to the move decision, when a band move after the chord cuts it short
CENTRE_SCAN_CYCLES = 50
# Where the aligner leaves the ideal edge against ref, in oscillator cycles. It slips one cycle
# while an edge that the modulator put at least a quarter cycle late (offset o >= 16/64) still
# leads, so it ends with the ideal edge from -o_min to 1 - o_min, o_min being the smallest such
# offset that the fraction's pattern holds: 16/64 to 32/64 over the fractions in use (32/64 at
# .5), and near 0 where the pattern hardly swings and the threshold falls to the latest offset
# less 8/64 (N = 24.0 ends from 0 to 1). With a slow preset it counts down to o >= -16/64 and
# ends a half cycle later. A div that first leads by nearly half a period needs about twelve
# steps of five or six div cycles, which the 80 cycles before the stop only just hold, so we
# take a quarter cycle more at the early end (the logic bench's tt_reset case releases with
# the ideal edge 0.72 cycles ahead). The run below restarts the modulator at the released edge
# with a mean offset of zero, so it starts from the ideal edge and not from the released one,
# which carries that edge's own offset (up to a cycle either side) as well.
ALIGN_SPREAD = (-0.75, 1.0)
ALIGN_LATE_SPREAD = (-0.25, 1.25)
# a preset the chord puts more than half a 256-cycle count slow, in 96ths of a count
LATE_ERROR = 48
# Reference cycles over which a preset off its target drifts the phase before release. The
# aligner follows a fast preset until it is stopped, 10 cycles before release and up to 5 more
# to carry the stop, but a slow one drifts from its last step. Either can have slipped a few
# cycles before release (ss_middle in the logic bench, 323 ppm fast, releases 0.73 cycles
# behind ref), so every end is also taken with no drift.
ALIGN_STOP = 15
ALIGN_IDLE = 80
MIDDLE_CODE = 8
SEARCH_CODE = 6
CHORD_SPAN = 6
LOWEST_LOCK_CODE = 3
MOVE_SHIFT = 9
CHORD_FACTOR = 140
# trim goal: (16 + trim) x D / N = 40, D in 256-cycle counts over 15 codes, applied as
# 2048 N x mean count x (1 + 1/16 + 1/32) against 56 D
TRIM_GOAL_SHIFTS = (0, 4, 5)
TRIM_UNIT = 5e-6
TRIM_BASE = 16

# lock definition
LOCK_PPM = 10.0
LOCK_WANDER = 50e-12
LOCK_WINDOW = 2e-6
LOCK_FLAG_CYCLES = 64
WIDE_PULSE = 1.5e-9
ACQUIRE_LIMIT = 10e-6

MASH_BITS = 16

# Tracking integrator, schematic, from track_tran at tt (signoff sim signoff/kutiq.toml track_tran
# --corner tt on commit cea4b3f): its gain in V/s per volt of vctrl - vlock, and its output noise
# on vtrack from .noise with the tracking loop closed. Above the tracking loop's crossover, near
# 1 kHz, that is the integrator's own output noise, falling about 20 dB a decade.
TRACK_INTEGRATOR_GAIN = 1411.24
TRACK_NOISE_HZ = (1e3, 1e4, 1e5, 1e6, 1e7)
TRACK_NOISE_NV = (297.283, 36.3045, 3.03877, 0.249627, 0.0329266)
# vtrack's range and its mid-range preset
TRACK_LOW_V, TRACK_MID_V, TRACK_HIGH_V = 0.35, 0.85, 1.35
# the tracking loop must cross over at most this share of the main loop's crossover
TRACK_CROSSOVER_SHARE = 0.01


class ModelInputError(Exception):
    pass


def preset_volts(code):
    return 0.45 + 0.05 * code


# Inputs

REQUIRED = {
    "corner": None,
    "temperature_c": None,
    "curves": None,
    "pump": ["codes", "vcp_v", "up_a", "down_a", "idle_a"],
    "filter": ["r1", "c1", "c2", "r3", "c3"],
    "divider_delay_s": None,
    "divider_jitter_s": None,
    "charge": ["phase_s", "charge_c", "code", "up_width_s", "down_width_s"],
    "isf": ["phase_rad", "shift_rad_per_c", "frequency_hz"],
    "qvco_noise": ["frequency_hz", "current_a2_hz", "carrier_a2_hz"],
    "pump_noise": ["frequency_hz", "up_a2_hz", "down_a2_hz", "idle_a2_hz"],
    "ldo_noise": ["frequency_hz", "voltage_v2_hz"],
    "supply_gain_hz_per_v": None,
    "tracking_gain_hz_per_v": None,
    "startup_s": None,
    "startup_error": ["time_s", "relative"],
}


def check_parameters(parameters):
    for key, fields in REQUIRED.items():
        if key not in parameters:
            raise ModelInputError(f"measurement {key} is missing")
        if fields and not isinstance(parameters[key], dict):
            raise ModelInputError(f"measurement {key} is no JSON object")
        if fields:
            for field in fields:
                if field not in parameters[key]:
                    raise ModelInputError(f"measurement {key}.{field} is missing")
    for name, value in parameters["filter"].items():
        if not value > 0:
            raise ModelInputError(f"filter {name} = {value} is not positive")
    tracking = parameters["tracking_gain_hz_per_v"]
    if not isinstance(tracking, (int, float)) or not tracking > 0:
        raise ModelInputError(f"the tracking varactor's gain of {tracking} Hz/V is not positive, "
                              "so the tracking loop would run away")
    if len(parameters["curves"]) < 2:
        raise ModelInputError("tuning curves of two or more bands are needed")
    charge = np.asarray(parameters["charge"]["charge_c"], float)
    phase = np.asarray(parameters["charge"]["phase_s"], float)
    if len(phase) < 4 or np.any(np.diff(phase) <= 0):
        raise ModelInputError("the charge curve needs four or more phases in rising order")
    if np.polyfit(phase, charge, 1)[0] <= 0:
        raise ModelInputError("the pump's charge falls as div lags: the correction has the wrong sign")
    for name in ("up_a", "down_a"):
        if np.any(np.asarray(parameters["pump"][name], float) <= 0):
            raise ModelInputError(f"pump {name} holds a current that is not positive")
    StartupError(parameters["startup_error"])
    return parameters


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelInputError(f"cannot read {path}: {error}") from error
    return check_parameters(parameters)


# Plant fitted to the measurements

class StartupError:
    """The QVCO's relative frequency error against its settled curve after the enable bit,
    linear between the measured times (s)."""

    def __init__(self, table):
        values = {}
        for name in ("time_s", "relative"):
            column = table.get(name) if isinstance(table, dict) else None
            if not isinstance(column, (list, tuple)) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) for value in column):
                raise ModelInputError(f"startup_error.{name} is missing or holds a value that is no number")
            values[name] = np.asarray(column, float)
        self.times, self.errors = values["time_s"], values["relative"]
        if len(self.times) < 2 or len(self.times) != len(self.errors):
            raise ModelInputError("startup_error needs two or more times, each with its error")
        if not (np.all(np.isfinite(self.times)) and np.all(np.isfinite(self.errors))):
            raise ModelInputError("startup_error holds a value that is not finite")
        if self.times[0] < 0 or np.any(np.diff(self.times) <= 0):
            raise ModelInputError("startup_error's times do not rise from the enable bit")
        if np.any(self.errors <= -1):
            raise ModelInputError("startup_error holds an error of -100% or less")

    def mean(self, start, stop):
        """Mean error between two times after the enable bit (s)."""
        if not start < stop:
            raise ModelInputError(f"a window from {start} to {stop} s has no length")
        if start < self.times[0] or stop > self.times[-1]:
            raise ModelInputError(
                f"a count from {start * 1e6:.3f} to {stop * 1e6:.3f} us after enable lies outside the start-up "
                f"error's {self.times[0] * 1e6:.3f} to {self.times[-1] * 1e6:.3f} us")
        inside = (self.times > start) & (self.times < stop)
        times = np.concatenate(([start], self.times[inside], [stop]))
        return float(np.trapezoid(np.interp(times, self.times, self.errors), times)) / (stop - start)


class Oscillator:
    """f(band, vctrl) from the middle band's curve. Each band step switches a fixed capacitance,
    so 1/f^2 of band b is that of the middle band plus (b - middle) times a step that is fitted
    at each voltage where other bands were measured, and interpolated between them."""

    def __init__(self, curves):
        bands = {int(band): np.asarray(points, float) for band, points in curves.items()}
        for band, points in bands.items():
            if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
                raise ModelInputError(f"band {band} needs two or more points in rising vctrl")
        self.middle = max(bands, key=lambda band: (len(bands[band]), -abs(band - 7.5)))
        reference = bands[self.middle]
        if len(reference) < 4:
            raise ModelInputError("the middle band needs four or more points along the window")
        self.volts = reference[:, 0]
        self.reference = interpolate.PchipInterpolator(self.volts, reference[:, 1])
        others = [band for band in bands if band != self.middle]
        if not others:
            raise ModelInputError("tuning points of a second band are needed")
        step_volts = sorted({round(v, 6) for band in others for v in bands[band][:, 0]})
        steps = []
        for volts in step_volts:
            offsets, deltas = [], []
            for band in others:
                match = np.nonzero(np.abs(bands[band][:, 0] - volts) < 1e-6)[0]
                if len(match):
                    frequency = bands[band][match[0], 1]
                    offsets.append(band - self.middle)
                    deltas.append(1 / frequency ** 2 - 1 / float(self.reference(volts)) ** 2)
            offsets = np.asarray(offsets, float)
            steps.append(float(np.dot(offsets, deltas) / np.dot(offsets, offsets)))
        self.step_volts = np.asarray(step_volts)
        self.steps = np.asarray(steps)
        errors = [abs(self.frequency(band, v) / f - 1) for band in others for v, f in bands[band]]
        self.fit_error = float(max(errors))

    def step_at(self, vctrl):
        if len(self.step_volts) == 1:
            return np.full_like(np.asarray(vctrl, float), self.steps[0])
        return np.interp(vctrl, self.step_volts, self.steps)

    def curve(self, band):
        inverse = 1 / self.reference(self.volts) ** 2 + (band - self.middle) * self.step_at(self.volts)
        return 1.0 / np.sqrt(inverse)

    def spline(self, band):
        if band == self.middle:
            return self.reference
        return interpolate.PchipInterpolator(self.volts, self.curve(band))

    def frequency(self, band, vctrl):
        return float(self.spline(band)(np.clip(vctrl, self.volts[0], self.volts[-1])))

    def gain(self, band, vctrl):
        slope = float(self.spline(band).derivative()(vctrl))
        if slope <= 0:
            raise ModelInputError(f"band {band} falls with vctrl at {vctrl:.3f} V: the tuning sign is swapped")
        return slope

    def lock_volts(self, band, target):
        spline = self.spline(band)
        low, high = self.volts[0], self.volts[-1]
        if not spline(low) <= target <= spline(high):
            return None
        return optimize.brentq(lambda v: float(spline(v)) - target, low, high, xtol=1e-7)


class Pump:
    def __init__(self, pump, charge, reference_hz):
        self.codes = np.asarray(pump["codes"], int)
        self.vcp = np.asarray(pump["vcp_v"], float)
        self.up = np.asarray(pump["up_a"], float)
        self.down = np.asarray(pump["down_a"], float)
        self.idle = float(np.mean(pump["idle_a"]))
        self.period = 1.0 / reference_hz
        self.curve_code = int(charge["code"])
        self.phase = np.asarray(charge["phase_s"], float)
        self.charge = np.asarray(charge["charge_c"], float)
        self.up_width = float(charge["up_width_s"])
        self.down_width = float(charge["down_width_s"])

    def currents(self, code, vcp):
        row = list(self.codes).index(code)
        up = np.interp(vcp, self.vcp, self.up[row])
        down = np.interp(vcp, self.vcp, self.down[row])
        return float(up), float(down)

    def gain(self, code, vcp):
        up, down = self.currents(code, vcp)
        return 0.5 * (up + down)

    def charge_map(self, code, vcp):
        """Charge per cycle against div lag (s): the measured curve, its switched part scaled
        to the code's current, then extended by the pump's currents outside the measured span."""
        scale = self.gain(code, vcp) / self.gain(self.curve_code, vcp)
        standing = self.idle * self.period
        switched = (self.charge - standing) * scale
        charge = switched + standing
        up, down = self.currents(code, vcp)
        phase = self.phase

        def evaluate(lag):
            lag = np.asarray(lag, float)
            inside = np.interp(lag, phase, charge)
            above = charge[-1] + up * (lag - phase[-1])
            below = charge[0] + down * (lag - phase[0])
            return np.where(lag > phase[-1], above, np.where(lag < phase[0], below, inside))

        return evaluate

    def lock_point(self, code, vcp):
        charge = self.charge_map(code, vcp)
        low, high = self.phase[0] - 5e-9, self.phase[-1] + 5e-9
        return optimize.brentq(lambda lag: float(charge(lag)), low, high, xtol=1e-15)


class Filter:
    def __init__(self, values):
        self.r1 = values["r1"]
        self.c1 = values["c1"]
        self.c2 = values["c2"]
        self.r3 = values["r3"]
        self.c3 = values["c3"]

    def _branches(self, s):
        series = self.r1 + 1.0 / (s * self.c1)
        rest = s * self.c2 + (1.0 / (self.r3 + 1.0 / (s * self.c3)) if self.c3 > 0 else 0)
        return series, rest

    def impedance(self, s):
        """Vctrl over pump current."""
        series, rest = self._branches(s)
        vcp = 1.0 / (1.0 / series + rest)
        return vcp / (1.0 + s * self.r3 * self.c3)

    def resistor_noise(self, s, temperature):
        """Squared transfer of each resistor's thermal noise to vctrl, times 4kTR."""
        series, rest = self._branches(s)
        four_kt = 4.0 * BOLTZMANN * temperature
        from_r1 = 1.0 / (1.0 + series * rest) / (1.0 + s * self.r3 * self.c3)
        node = 1.0 / (s * self.c2 + 1.0 / series)
        from_r3 = (1.0 / (s * self.c3)) / (node + self.r3 + 1.0 / (s * self.c3))
        return {
            "r1": four_kt * self.r1 * np.abs(from_r1) ** 2,
            "r3": four_kt * self.r3 * np.abs(from_r3) ** 2,
        }

    def state_matrices(self):
        """dx/dt = A x + B i for x = (v_c1, v_vcp, v_vctrl)."""
        a = np.array([
            [-1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1), 0],
            [1 / (self.r1 * self.c2), -1 / (self.r1 * self.c2) - 1 / (self.r3 * self.c2), 1 / (self.r3 * self.c2)],
            [0, 1 / (self.r3 * self.c3), -1 / (self.r3 * self.c3)],
        ])
        b = np.array([0, 1 / self.c2, 0])
        return a, b


# Loop response

def open_loop(frequency, icp, kvco, ratio, loop_filter, delay=0.0):
    """Icp Z(s) Kvco / (N s), with Kvco in Hz/V (the 2 pi of the detector and of the
    oscillator cancel), and the divider's delay."""
    if icp <= 0 or kvco <= 0:
        raise ModelInputError("a loop needs a positive pump current and oscillator gain")
    s = 2j * np.pi * np.asarray(frequency, float)
    return icp * loop_filter.impedance(s) * kvco / (ratio * s) * np.exp(-s * delay)


def jitter_transfer(frequency, *loop):
    gain = open_loop(frequency, *loop)
    return gain / (1.0 + gain)


def bandwidth(icp, kvco, ratio, loop_filter, delay=0.0):
    """-3 dB frequency of the closed-loop jitter transfer, above any peaking."""
    def excess(log_frequency):
        value = abs(jitter_transfer(10 ** log_frequency, icp, kvco, ratio, loop_filter, delay))
        return value - 1 / math.sqrt(2)

    grid = np.linspace(3, 9, 601)
    values = np.array([excess(x) for x in grid])
    above = np.nonzero(values >= 0)[0]
    if len(above) == 0 or above[-1] + 1 >= len(grid):
        raise ModelInputError("the jitter transfer has no -3 dB point between 1 kHz and 1 GHz")
    last = above[-1]
    return 10 ** optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-9)


def phase_margin(icp, kvco, ratio, loop_filter, delay=0.0):
    def excess(log_frequency):
        return abs(open_loop(10 ** log_frequency, icp, kvco, ratio, loop_filter, delay)) - 1.0

    grid = np.linspace(2, 10, 801)
    values = np.array([excess(x) for x in grid])
    crossings = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(crossings) != 1:
        raise ModelInputError(f"the open loop crosses unity gain {len(crossings)} times")
    index = crossings[0]
    crossover = 10 ** optimize.brentq(excess, grid[index], grid[index + 1], xtol=1e-9)
    angle = np.angle(open_loop(crossover, icp, kvco, ratio, loop_filter, delay), deg=True)
    return 180.0 + angle, crossover


def tracking_crossover(integrator_gain, tracking_gain, kvco):
    """Crossover (Hz) of the tracking loop. The main loop holds the frequency, so a move of
    vtrack moves vctrl by -tracking_gain / kvco of it, and the integrator sees that: the loop
    gain is integrator_gain tracking_gain / (kvco s)."""
    if integrator_gain <= 0 or tracking_gain <= 0 or kvco <= 0:
        raise ModelInputError("the tracking loop needs a positive integrator gain, tracking gain and Kvco")
    return integrator_gain * tracking_gain / kvco / (2 * math.pi)


def tracking_reach(tracking_gain, low=TRACK_LOW_V, mid=TRACK_MID_V, high=TRACK_HIGH_V):
    """Frequency (Hz) that the tracking varactor reaches from mid-range, down and up."""
    if not low < mid < high:
        raise ModelInputError(f"vtrack's mid-range {mid} V lies outside {low} to {high} V")
    if tracking_gain <= 0:
        raise ModelInputError("the tracking varactor's gain is not positive")
    return tracking_gain * (mid - low), tracking_gain * (high - mid)


def trim_target(reference_hz=REFERENCE_HZ):
    """Icp Kvco / N that gives the target bandwidth on the design's filter."""
    loop_filter = Filter(DESIGN_FILTER)
    icp = optimize.brentq(
        lambda current: bandwidth(current, DESIGN_KVCO, DESIGN_N, loop_filter) - TARGET_BANDWIDTH_HZ,
        5e-6, 2e-3, xtol=1e-10)
    return icp * DESIGN_KVCO / DESIGN_N


# Worst of a set

def worst(values, key=lambda value: value, lowest=False):
    """Item of values with the largest key, or the smallest with lowest."""
    values = list(values)
    if not values:
        raise ModelInputError("worst of nothing")
    keys = [key(value) for value in values]
    index = int(np.argmin(keys) if lowest else np.argmax(keys))
    return values[index]


# MASH 1-1 and the pump's charge

def mash_sequence(fraction_word, cycles, bits=MASH_BITS):
    """MASH 1-1 output (-1 to +2) for a constant input, from reset."""
    modulus = 1 << bits
    first = 0
    second = 0
    carry_before = 0
    output = np.empty(cycles, dtype=int)
    for index in range(cycles):
        first += fraction_word
        carry_first = first >> bits
        first &= modulus - 1
        second += first
        carry_second = second >> bits
        second &= modulus - 1
        output[index] = carry_first + carry_second - carry_before
        carry_before = carry_second
    return output


def divider_lag(sequence, fraction, vco_period):
    """Lag of each div edge behind its ideal place, in seconds."""
    return np.cumsum(sequence - fraction) * vco_period


def line_spectrum(sequence, reference_hz):
    """One-sided power of each line of a periodic sequence, and the line frequencies."""
    count = len(sequence)
    transform = np.fft.rfft(sequence - np.mean(sequence)) / count
    power = 2.0 * np.abs(transform) ** 2
    power[-1] /= 2.0 if count % 2 == 0 else 1.0
    frequency = np.arange(len(power)) * reference_hz / count
    return frequency[1:], power[1:]


# Phase noise by source

def reference_noise(frequency):
    """Reference phase noise (dBc/Hz): -130 at 1 kHz, -150 at 10 kHz, then a -160 floor."""
    frequency = np.asarray(frequency, float)
    slope = -130.0 - 20.0 * np.log10(frequency / 1e3)
    return np.maximum(slope, -160.0)


def integrate_jitter(frequency, phase_psd, carrier_hz, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """rms jitter (s) of a one-sided phase PSD (rad^2/Hz) between two offsets."""
    frequency = np.asarray(frequency, float)
    phase_psd = np.asarray(phase_psd, float)
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 2:
        raise ModelInputError("the noise grid does not cover the jitter band")
    variance = np.trapezoid(phase_psd[keep], frequency[keep])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def log_interpolate(frequency, grid, values):
    grid = np.asarray(grid, float)
    values = np.maximum(np.asarray(values, float), 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


class Noise:
    def __init__(self, parameters):
        isf = parameters["isf"]
        phase = np.asarray(isf["phase_rad"], float)
        shift = np.asarray(isf["shift_rad_per_c"], float)
        if len(phase) < 8:
            raise ModelInputError("the impulse sensitivity needs eight or more kicks")
        # three harmonics by least squares, so the kicks need not be evenly spread
        columns = [np.ones_like(phase)]
        for harmonic in (1, 2, 3):
            columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
        design = np.vstack(columns).T
        self.isf_fit, *_ = np.linalg.lstsq(design, shift, rcond=None)
        self.isf_residual = float(np.sqrt(np.mean((design @ self.isf_fit - shift) ** 2)))
        self.isf_dc = self.isf_fit[0]
        self.isf_rms = math.sqrt(self.isf_dc ** 2 + 0.5 * np.sum(self.isf_fit[1:] ** 2))
        self.carrier = float(isf["frequency_hz"])
        qvco = parameters["qvco_noise"]
        self.qvco_grid = np.asarray(qvco["frequency_hz"], float)
        self.qvco_current = np.atleast_2d(np.asarray(qvco["current_a2_hz"], float))
        self.qvco_carrier = np.asarray(qvco["carrier_a2_hz"], float)
        if len(self.qvco_current) != len(self.qvco_carrier):
            raise ModelInputError("the tank noise has unequal numbers of bias points")
        # bias points spread evenly over the cycle unless their phases are given
        points = len(self.qvco_carrier)
        self.qvco_phase = np.asarray(qvco.get("phase_rad", 2 * np.pi * np.arange(points) / points), float)
        self.qvco_weight = self.isf(self.qvco_phase)
        pump = parameters["pump_noise"]
        self.pump_grid = np.asarray(pump["frequency_hz"], float)
        self.pump_up = np.asarray(pump["up_a2_hz"], float)
        self.pump_down = np.asarray(pump["down_a2_hz"], float)
        self.pump_idle = np.asarray(pump["idle_a2_hz"], float)
        ldo = parameters["ldo_noise"]
        self.ldo_grid = np.asarray(ldo["frequency_hz"], float)
        self.ldo_voltage = np.asarray(ldo["voltage_v2_hz"], float)
        self.supply_gain = float(parameters["supply_gain_hz_per_v"])
        self.tracking_gain = float(parameters["tracking_gain_hz_per_v"])
        self.tracking_grid = np.asarray(TRACK_NOISE_HZ, float)
        self.tracking_voltage = (np.asarray(TRACK_NOISE_NV, float) * 1e-9) ** 2
        self.divider_jitter = float(parameters["divider_jitter_s"])
        self.temperature = float(parameters["temperature_c"]) + 273.15

    def isf(self, phase):
        phase = np.asarray(phase, float)
        value = self.isf_fit[0] * np.ones_like(phase)
        for harmonic in (1, 2, 3):
            value += self.isf_fit[2 * harmonic - 1] * np.cos(harmonic * phase)
            value += self.isf_fit[2 * harmonic] * np.sin(harmonic * phase)
        return value

    def qvco_free(self, frequency):
        """Free-running phase PSD (rad^2/Hz, one-sided) of the QVCO. Each bias point's noise at
        the carrier is weighted by the sensitivity squared at its phase (white part), and its
        excess at the offset is weighted by the sensitivity's cycle mean (flicker part). Both
        tanks add alike."""
        frequency = np.atleast_1d(np.asarray(frequency, float))
        white = np.mean(self.qvco_weight ** 2 * self.qvco_carrier)
        excess = np.array([np.maximum(log_interpolate(frequency, self.qvco_grid, row) - carrier, 0)
                           for row, carrier in zip(self.qvco_current, self.qvco_carrier)])
        flicker = np.mean(self.qvco_weight[:, None] * np.sqrt(excess), axis=0) ** 2
        return 2.0 * (white + flicker) / (2 * np.pi * frequency) ** 2

    def pump_current(self, frequency, up_width, down_width, period):
        return (log_interpolate(frequency, self.pump_grid, self.pump_up) * up_width / period
                + log_interpolate(frequency, self.pump_grid, self.pump_down) * down_width / period
                + log_interpolate(frequency, self.pump_grid, self.pump_idle))


# One locked operating point

class Plant:
    def __init__(self, parameters):
        check_parameters(parameters)
        self.parameters = parameters
        self.reference = float(parameters.get("reference_hz", REFERENCE_HZ))
        self.period = 1.0 / self.reference
        self.oscillator = Oscillator(parameters["curves"])
        self.pump = Pump(parameters["pump"], parameters["charge"], self.reference)
        self.filter = Filter(parameters["filter"])
        self.delay = float(parameters["divider_delay_s"])
        # time from enable until vdd_vco holds within 2 mV of its operating point (start-up bench)
        self.startup = float(parameters["startup_s"])
        self.startup_error = StartupError(parameters["startup_error"])
        self.noise = Noise(parameters)
        self.target_gain = trim_target(self.reference)

    # calibration as the logic runs it

    def count(self, band, vctrl, cycles, start=None, offset=0.0):
        """calcnt's count over a gate of cycles. A gate that opens start reference cycles after
        the enable bit reads the curve off by the start-up error's mean over the gate, and one
        without a start reads the settled curve. offset is a relative error that every count
        carries as well, as a reference off its frequency or a count's own noise would give."""
        frequency = self.oscillator.frequency(band, vctrl) * self.startup_factor(start, cycles) * (1.0 + offset)
        return math.floor(frequency / 2 * cycles * self.period)

    def startup_factor(self, start, cycles):
        if start is None:
            return 1.0
        # the error is measured at band 8 and applied to every band and preset code
        return 1.0 + self.startup_error.mean(start * self.period, (start + cycles) * self.period)

    def calibrate(self, ratio, count_offset=0.0):
        """Band, trim and preset code that kutiq_ctrl picks, in its own integer arithmetic, and
        the time from the enable bit to the release of the loop. count_offset is a relative
        error on every count."""
        integer = 24 if ratio >= 24 else 23
        word = integer * 65536 + int(round((ratio - integer) * 65536))
        # The band search starts once the sequencer's waits have run out, but not before the
        # measured start-up has put vdd_vco at its operating point
        elapsed = max(2 + WAIT_POWER + 1 + max(WAIT_START, WAIT_PRESET) + 2,
                      math.ceil(self.startup / self.period))

        def counted(band, code, cycles, settle):
            nonlocal elapsed
            gate = elapsed + settle + 1 + COUNT_LEAD
            elapsed += settle + 1 + cycles + COUNT_OVERHEAD
            return self.count(band, preset_volts(code), cycles, gate, offset=count_offset)

        def result(failed, **values):
            return {"failed": failed, "time": elapsed * self.period, **values}

        # binary search at code 6, then the nearer of two neighbours
        found, trial = 0, MIDDLE_CODE
        below = above = None
        for bit in (3, 2, 1, 0):
            count = counted(trial, SEARCH_CODE, SEARCH_CYCLES, WAIT_BAND)
            if count * 65536 <= word * 16:
                found, below = trial, count
            elif bit == 0:
                above = count
            if bit:
                trial = (trial if count * 65536 <= word * 16 else found) | (1 << (bit - 1))
        while True:
            elapsed += 1
            if below is None:
                below = counted(found, SEARCH_CODE, SEARCH_CYCLES, WAIT_BAND)
            elif above is None and found != 15:
                above = counted(found + 1, SEARCH_CODE, SEARCH_CYCLES, WAIT_BAND)
            else:
                break
        if found != 15 and above * 65536 - word * 16 < word * 16 - below * 65536:
            found += 1

        # a 64-cycle count at code 6 places the chord, three codes either side of the lock code
        # that a nominal 64/17 counts a code gives; four times the count plus two stands for a
        # 256-cycle count
        target_count = (word * 128) >> 16

        def first_code(count):
            return ((target_count - (4 * count + 2)) * 17 + 32) >> 6

        middle = counted(found, SEARCH_CODE, PLACE_CYCLES, WAIT_BAND)
        first = first_code(middle)

        # a lock code below 3 would clip the chord at code 0 on the flat foot of the curve, and
        # one more than half a band step below code 8 is off centre, so we count the band below
        # once. A band step is about 8 times the neighbours' 32-cycle count difference in
        # 256-cycle counts, and on the nominal slope a code is 64/17 counts.
        difference = above - below if above is not None else 0

        def low_code(count):
            return first_code(count) < LOWEST_LOCK_CODE - SEARCH_CODE

        def off_centre(count):
            return difference > 0 and 17 * (target_count - (4 * count + 2) + 4 * difference) < 128

        stepped = (low_code(middle) or off_centre(middle)) and found != 0
        returned = False
        if stepped:
            found -= 1
            kept = middle
            middle = counted(found, SEARCH_CODE, PLACE_CYCLES, WAIT_BAND)
            first = first_code(middle)
            # a step taken for centring alone that puts the chord past code 15, on the flat top
            # of the curve, is undone with the first band's count
            if not low_code(kept) and first + SEARCH_CODE - CHORD_SPAN // 2 > 15 - CHORD_SPAN:
                found += 1
                middle = kept
                first = first_code(middle)
                returned = True
        chord = int(np.clip(first + SEARCH_CODE - CHORD_SPAN // 2, 0, 15 - CHORD_SPAN))
        low = counted(found, chord, COUNT_CYCLES, CHORD_SETTLE)
        high = counted(found, chord + CHORD_SPAN, COUNT_CYCLES, CHORD_SETTLE)
        elapsed += 1 + SCAN_CYCLES
        counts = {"middle": middle, "low": low, "high": high, "chord": chord, "stepped": stepped,
                  "returned": returned}
        target = word * 128
        moved = 0
        if high <= low or high - low > 511:
            return result("the counts do not rise with the preset", counts=counts)
        if target < low * 65536 and chord == 0:
            if found == 0:
                return result("the target lies below the reach of band 0", counts=counts)
            moved = -1
        elif target > high * 65536 and chord == 15 - CHORD_SPAN:
            if found == 15:
                return result("the target lies above the reach of band 15", counts=counts)
            moved = 1

        # preset code nearest the target on the chord, from -16 to 31, with half a count added
        # to the floored counts. The error at index i is 96 times the target less the chord's
        # count at code i, in 256-cycle counts.
        rise = high - low

        def scan(base, code, aim=0):
            error = CHORD_SPAN * ((word >> 5) - base) + 16 * rise * (16 + code) - aim
            best, best_error, slow = -16, None, False
            for index in range(-16, 32):
                if best_error is None or abs(error) < best_error:
                    best, best_error = index, abs(error)
                    slow = index > 15 or (index >= 0 and error > LATE_ERROR)
                error -= 16 * rise
            return best, slow

        def nearest(base, code, aim=0):
            return scan(base, code, aim)[0]

        best, slow = scan(16 * low + 8, chord)

        # centring from the chord: the floored counts put a step within 8 (difference +- 1)
        # 256-cycle counts, and a lock more than half the largest of those from code 8 moves one
        # band, so that the move never leaves it further off. A band below already found on the
        # flat top is not tried again, nor the band above that the step to this one left because
        # its lock lay low.
        centre_error = CHORD_SPAN * ((word >> 5) - 16 * low - 8) - 16 * rise * (MIDDLE_CODE - chord)
        step = 768 * difference
        limit = 384 * (difference + 1)
        centred = 0
        if not moved and difference > 0:
            if centre_error < -limit and found != 0 and not returned:
                centred = -1
            elif centre_error > limit and found != 15 and not (stepped and not returned):
                centred = 1
        counts["centred"] = centred

        # trim from the chord's slope: (16 + trim) x D / N nearest 40
        def trim_for(low, high, rise):
            local = min(CHORD_FACTOR * rise, 65535)
            mean = (low + high) >> 1
            product = (word >> 5) * mean
            goal = sum(product >> shift for shift in TRIM_GOAL_SHIFTS)
            unit = local * (mean & 0xFFFF)
            errors = [abs((TRIM_BASE + code) * unit - goal) for code in range(16)]
            code = int(np.argmin(errors))
            high_gain = 23 * unit > 2 * goal
            out_of_range = high_gain or 63 * unit < 2 * goal
            kvco = local / 56 * 2 / (COUNT_CYCLES * self.period) / 0.75
            return code, out_of_range, high_gain, kvco

        trim, out_of_range, high_gain, kvco = trim_for(low, high, rise)
        preset = int(np.clip(best, 0, 15))

        # Outside the trim range, the neighbour band that puts the lock voltage on the other half
        # of the curve is tried once
        retried = 0
        if out_of_range and not moved and not centred:
            if not high_gain and preset > MIDDLE_CODE and found != 15:
                retried = 1
            elif high_gain and preset < MIDDLE_CODE and found != 0:
                retried = -1

        # Any band move counts a chord on the new band about the lock code that the old chord
        # and the band step predict (the step that the neighbours' counts measure where they
        # are known, else MOVE_SHIFT codes), and the preset and trim come from it alone
        move = moved or centred or retried
        counts["rechord"] = None
        if move:
            if centred:
                code = nearest(16 * low + 8, chord, centred * step)
                elapsed += CENTRE_SCAN_CYCLES
            elif moved and difference > 0:
                code = nearest(16 * low + 8, chord, moved * step)
                elapsed += CENTRE_SCAN_CYCLES
            elif moved:
                code = best - MOVE_SHIFT * moved
                elapsed += CENTRE_SCAN_CYCLES
            else:
                code = preset - MOVE_SHIFT * retried
                elapsed += SCAN_CYCLES
            found += move
            chord = int(np.clip(code - CHORD_SPAN // 2, 0, 15 - CHORD_SPAN))
            scale = COUNT_CYCLES // RECHORD_CYCLES
            low = scale * counted(found, chord, RECHORD_CYCLES, CHORD_SETTLE)
            high = scale * counted(found, chord + CHORD_SPAN, RECHORD_CYCLES, CHORD_SETTLE)
            elapsed += 1
            counts["rechord"] = {"code": int(code), "chord": chord, "low": low, "high": high}
            rise = high - low
            if high <= low or rise > 511:
                return result("the counts on the new band do not rise with the preset", counts=counts)
            best, slow = scan(16 * low + 8 * scale, chord)
            trim, out_of_range, high_gain, kvco = trim_for(low, high, rise)
            preset = int(np.clip(best, 0, 15))
        if out_of_range:
            return result("the counted slope lies outside the trim range", counts=counts)
        elapsed += WAIT_PRESET + 1
        return result("", band=found, trim=trim, preset=preset, moved=move, counts=counts,
                      kvco_counted=kvco, late=slow)

    # small-signal loop at the lock voltage

    def operating_point(self, ratio, band, trim):
        target = ratio * self.reference
        lock = self.oscillator.lock_volts(band, target)
        if lock is None or not VCTRL_LOW <= lock <= VCTRL_HIGH:
            return None
        kvco = self.oscillator.gain(band, lock)
        icp = self.pump.gain(trim, lock)
        return {"ratio": ratio, "band": band, "trim": trim, "lock_v": lock, "kvco": kvco, "icp": icp,
                "loop": (icp, kvco, ratio, self.filter, self.delay)}

    def response(self, point):
        width = bandwidth(*point["loop"])
        margin, crossover = phase_margin(*point["loop"])
        return width, margin, crossover

    # phase noise by source, at the VCO output

    def noise_sources(self, point, frequency):
        loop = point["loop"]
        icp, kvco, ratio = point["icp"], point["kvco"], point["ratio"]
        gain = open_loop(frequency, *loop)
        low_pass = np.abs(gain / (1 + gain)) ** 2
        high_pass = np.abs(1 / (1 + gain)) ** 2
        vco_gain = (kvco / frequency) ** 2
        noise = self.noise
        sources = {}
        sources["reference"] = 2 * 10 ** (reference_noise(frequency) / 10) * ratio ** 2 * low_pass
        lag = self.pump.lock_point(point["trim"], point["lock_v"])
        up_width = self.pump.up_width + max(lag, 0.0)
        down_width = self.pump.down_width + max(-lag, 0.0)
        current = noise.pump_current(frequency, up_width, down_width, self.period)
        sources["pump"] = current * (2 * np.pi / icp) ** 2 * ratio ** 2 * low_pass
        resistors = self.filter.resistor_noise(2j * np.pi * frequency, noise.temperature)
        sources["filter_r1"] = resistors["r1"] * vco_gain * high_pass
        sources["filter_r3"] = resistors["r3"] * vco_gain * high_pass
        sources["qvco"] = noise.qvco_free(frequency) * high_pass
        divider = 2 * noise.divider_jitter ** 2 * self.period * (2 * np.pi * self.reference) ** 2
        sources["divider"] = divider * np.ones_like(frequency) * ratio ** 2 * low_pass
        supply = log_interpolate(frequency, noise.ldo_grid, noise.ldo_voltage)
        sources["ldo"] = supply * (noise.supply_gain / frequency) ** 2 * high_pass
        tracking = log_interpolate(frequency, noise.tracking_grid, noise.tracking_voltage)
        sources["tracking"] = tracking * (noise.tracking_gain / frequency) ** 2 * high_pass
        return sources

    def mash_jitter(self, point, fraction_word):
        """Jitter and worst line of the modulator's lag, alone and through the pump's curve."""
        cycles = 1 << MASH_BITS
        ratio = point["ratio"]
        fraction = fraction_word / float(1 << MASH_BITS)
        carrier = ratio * self.reference
        sequence = mash_sequence(fraction_word, cycles + 64)[64:]
        lag = divider_lag(sequence, fraction, 1.0 / carrier)
        lag -= np.mean(lag)
        charge_map = self.pump.charge_map(point["trim"], point["lock_v"])
        lock = self.pump.lock_point(point["trim"], point["lock_v"])
        charge = charge_map(lock + lag)
        step = 2e-12
        slope = (charge_map(lock + step) - charge_map(lock - step)) / (2 * step)
        equivalent = (charge - np.mean(charge)) / slope
        results = {}
        for name, series in (("linear", lag), ("total", equivalent), ("folded", equivalent - lag)):
            frequency, power = line_spectrum(series, self.reference)
            gain = open_loop(frequency, *point["loop"])
            shaped = power * np.abs(gain / (1 + gain)) ** 2
            keep = (frequency >= JITTER_LOW_HZ) & (frequency <= JITTER_HIGH_HZ)
            jitter = math.sqrt(np.sum(shaped[keep]))
            phase_power = shaped * (2 * np.pi * carrier) ** 2
            spur = 10 * np.log10(np.max(phase_power) / 2 + 1e-300)
            results[name] = (jitter, spur, float(frequency[np.argmax(phase_power)]))
        return results

    # time-domain acquisition

    def acquire(self, ratio, band, trim, preset_v, phase_error, duration, fraction_word=None, substeps=8,
                integer_cycles=0, start=None):
        """Cycle-by-cycle run from a released preset. Returns ref edge times, div lag behind
        each ref edge, the oscillator's phase in cycles at each ref edge and the wide flags.
        The first integer_cycles divisions use the integer alone, as the divider does before
        the modulator's first output. start holds C1, vcp and vctrl at the first ref edge
        where they are known; otherwise all three start at the preset."""
        if fraction_word is None:
            fraction_word = int(round((ratio - math.floor(ratio)) * (1 << MASH_BITS)))
        integer = math.floor(ratio)
        cycles = int(round(duration / self.period))
        if not 0 <= integer_cycles <= cycles:
            raise ModelInputError(f"{integer_cycles} integer divisions do not fit a run of {cycles} cycles")
        sequence = np.concatenate([np.zeros(integer_cycles, int), mash_sequence(fraction_word, cycles + 2)]) + integer
        spline = self.oscillator.spline(band)
        low_volts, high_volts = self.oscillator.volts[0], self.oscillator.volts[-1]
        a, b = self.filter.state_matrices()
        step = self.period / substeps
        propagate = _expm(a * step)
        state = np.array([preset_v] * 3 if start is None else start, float)
        charge_map = self.pump.charge_map(trim, preset_v)
        frequency = float(spline(preset_v))
        lag = phase_error
        # oscillator phase in cycles at the first ref edge; div edge when it reaches threshold
        phase = 0.0
        threshold = frequency * lag
        lags = np.empty(cycles)
        phases = np.empty(cycles)
        for index in range(cycles):
            lags[index] = lag
            phases[index] = phase
            state[1] += float(charge_map(lag)) * b[1]
            threshold += sequence[index]
            previous = float(spline(np.clip(state[2], low_volts, high_volts)))
            for _ in range(substeps):
                state = propagate @ state
                present = float(spline(np.clip(state[2], low_volts, high_volts)))
                phase += 0.5 * (previous + present) * step
                previous = present
            # next div edge, on the frequency the cycle ended with where it falls past the ref edge
            lag = (threshold - phase) / previous
            if abs(lag) > self.period:
                lag = math.copysign(self.period * 0.999, lag)
                threshold = phase + lag * previous
        times = np.arange(cycles) * self.period
        return times, lags, phases, np.abs(lags) > WIDE_PULSE

    def lock_time(self, ratio, times, phases, wide):
        """First time the lock definition holds: frequency within 10 ppm and phase wander
        within 50 ps over the last 2 us, with the flag set."""
        target = ratio * self.reference
        span = int(round(LOCK_WINDOW / self.period))
        clean = 0
        for index in range(len(times)):
            clean = 0 if wide[index] else clean + 1
            if index < span or clean < LOCK_FLAG_CYCLES:
                continue
            first = index - span
            window_times = times[first:index + 1]
            window_phases = phases[first:index + 1]
            measured = (window_phases[-1] - window_phases[0]) / (window_times[-1] - window_times[0])
            ppm = 1e6 * (measured - target) / target
            wander = (window_phases - window_phases[0]) / target - (window_times - window_times[0])
            if abs(ppm) <= LOCK_PPM and np.ptp(wander) <= LOCK_WANDER:
                return times[index]
        return None


def _expm(matrix):
    from scipy.linalg import expm
    return expm(matrix)


# Step response for the comparison with the transistor settling run

def step_figures(times, lags, smoothing=16, hysteresis=0.05):
    """10% settling time, first overshoot and its peak time of the div lag about its final
    value. The modulator's pattern survives the smoothing as a ripple of a few percent, so the
    overshoot ends only where the lag comes back past the final value by the hysteresis, a
    share of the step; a ripple at the crossing would otherwise end it on its first sample.
    The same ripple moves the largest sample of a flat lobe top by a tenth of its period, so
    the peak time is the centroid of the lobe above half its height, weighted by the height
    above that half, which moves smoothly with the curve."""
    if len(lags) < 4 * smoothing:
        raise ModelInputError("the run is too short for a step response")
    if not np.all(np.isfinite(lags)):
        raise ModelInputError("the step response holds values that are no numbers")
    kernel = np.ones(smoothing) / smoothing
    smooth = np.convolve(lags, kernel, mode="valid")
    smooth_times = times[:len(smooth)] + 0.5 * (smoothing - 1) * (times[1] - times[0])
    final = np.mean(smooth[-len(smooth) // 5:])
    error = smooth - final
    initial = lags[0] - final
    if abs(initial) < 1e-15:
        raise ModelInputError("the step starts with no phase error")
    outside = np.nonzero(np.abs(error) > 0.1 * abs(initial))[0]
    settle = smooth_times[outside[-1]] - times[0] if len(outside) else 0.0
    opposite = error * math.copysign(1, initial) < 0
    returned = error * math.copysign(1, initial) > hysteresis * abs(initial)
    overshoot = 0.0
    peak = 0.0
    if np.any(opposite):
        first = np.argmax(opposite)
        after = np.nonzero(returned[first:])[0]
        end = first + (after[0] if len(after) else len(error) - first)
        lobe = np.abs(error[first:end])
        overshoot = float(np.max(lobe)) / abs(initial)
        weights = np.maximum(lobe - 0.5 * np.max(lobe), 0.0)
        peak = float(np.sum(weights * smooth_times[first:end]) / np.sum(weights)) - times[0]
    return settle, overshoot, peak


def step_response(plant, band, trim, vctrl, phase_error, ratio, duration=9e-6, fraction_word=None, integer_cycles=0,
                  start=None):
    times, lags, phases, wide = plant.acquire(ratio, band, trim, vctrl, phase_error, duration, fraction_word,
                                              integer_cycles=integer_cycles, start=start)
    return times, lags, step_figures(times, lags)


def _smoothed_pair(model_lags, run_lags, smoothing):
    count = min(len(model_lags), len(run_lags))
    if count < 4 * smoothing:
        raise ModelInputError("the run is too short for a step response")
    mine = np.asarray(model_lags[:count], float)
    theirs = np.asarray(run_lags[:count], float)
    if not (np.all(np.isfinite(mine)) and np.all(np.isfinite(theirs))):
        raise ModelInputError("the step responses hold values that are no numbers")
    kernel = np.ones(smoothing) / smoothing
    return np.convolve(mine, kernel, mode="valid"), np.convolve(theirs, kernel, mode="valid")


def curve_difference(model_lags, run_lags, smoothing=16):
    """Largest difference of the two smoothed lag curves, cycle by cycle from the first ref
    edge, as a share of the run's step."""
    mine, theirs = _smoothed_pair(model_lags, run_lags, smoothing)
    step = run_lags[0] - np.mean(theirs[-len(theirs) // 5:])
    if abs(step) < 1e-15:
        raise ModelInputError("the step starts with no phase error")
    return float(np.max(np.abs(mine - theirs))) / abs(step)


def response_difference(model_lags, run_lags, smoothing=16):
    """RMS difference of the two smoothed step responses, each about its own final value,
    cycle by cycle from the first ref edge over the run, relative to the run's own RMS
    deviation from its final value. A lock point that differs leaves it alone, and a model
    whose response is 1.1 times the run's reads 0.1."""
    mine, theirs = _smoothed_pair(model_lags, run_lags, smoothing)
    mine = mine - np.mean(mine[-len(mine) // 5:])
    theirs = theirs - np.mean(theirs[-len(theirs) // 5:])
    spread = math.sqrt(float(np.mean(theirs ** 2)))
    if spread < 1e-15:
        raise ModelInputError("the run holds no step response")
    return math.sqrt(float(np.mean((mine - theirs) ** 2))) / spread


def comparison_error(model, transistors):
    """Largest relative difference of figures given in the same order."""
    differences = []
    for mine, theirs in zip(model, transistors):
        if theirs == 0:
            raise ModelInputError("a transistor figure of zero cannot be compared")
        differences.append(abs(mine - theirs) / abs(theirs))
    if not differences:
        raise ModelInputError("no figures to compare")
    return max(differences)


def step_comparison(model_lags, run_lags, model_figures, run_figures, hysteresis=0.05):
    """The model's error on the step response: the largest of the responses' RMS difference
    and the relative differences of first overshoot and peak time. The figures are the
    (settle, overshoot, peak) of step_figures. A run whose lobe stays inside the overshoot's
    hysteresis has no overshoot worth a relative difference, so there the overshoot's
    difference is taken as a share of the hysteresis, which meets the relative difference at
    the hysteresis. Such a lobe does not end inside the run, so its peak time says little, and
    the peak's difference is weighed by the run's overshoot over the hysteresis. The older
    figure, the larger relative difference of 10% settling time and overshoot, jumps where a
    lobe grazes the 10% band and is kept beside it."""
    difference = response_difference(model_lags, run_lags)
    run_overshoot, model_overshoot = run_figures[1], model_figures[1]
    if not (math.isfinite(run_overshoot) and math.isfinite(model_overshoot)) or run_overshoot < 0 or model_overshoot < 0:
        raise ModelInputError("an overshoot is no number or negative")
    if run_overshoot >= hysteresis:
        overshoot = comparison_error(model_figures[1:2], run_figures[1:2])
        peak = comparison_error(model_figures[2:3], run_figures[2:3])
    else:
        overshoot = abs(model_overshoot - run_overshoot) / hysteresis
        peak = 0.0
        if run_overshoot > 0:
            peak = comparison_error(model_figures[2:3], run_figures[2:3]) * run_overshoot / hysteresis
    return {
        "response": difference,
        "overshoot": overshoot,
        "peak": peak,
        "error": max(difference, overshoot, peak),
        "settle_overshoot": comparison_error(model_figures[:2], run_figures[:2]),
        "curve": curve_difference(model_lags, run_lags),
    }


# The settling run's own blocks

STEP_REQUIRED = {
    "curves": None,
    "filter": ["r1", "c1", "c2", "r3", "c3"],
    "charge": ["phase_s", "charge_c", "code", "up_width_s", "down_width_s"],
    "pump_capacitance_f": None,
}


def check_step_parameters(parameters):
    for key, fields in STEP_REQUIRED.items():
        if key not in parameters:
            raise ModelInputError(f"measurement {key} is missing")
        for field in fields or []:
            if field not in parameters[key]:
                raise ModelInputError(f"measurement {key}.{field} is missing")
    for name, value in parameters["filter"].items():
        if not value > 0:
            raise ModelInputError(f"filter {name} = {value} is not positive")
    capacitance = parameters["pump_capacitance_f"]
    if not isinstance(capacitance, (int, float)) or not 0 <= capacitance < parameters["filter"]["c2"]:
        raise ModelInputError(f"the pump's capacitance on vcp of {capacitance} F is not between 0 and C2")
    charge = np.asarray(parameters["charge"]["charge_c"], float)
    phase = np.asarray(parameters["charge"]["phase_s"], float)
    if len(phase) < 4 or len(charge) != len(phase) or np.any(np.diff(phase) <= 0):
        raise ModelInputError("the charge curve needs four or more phases in rising order")
    if np.polyfit(phase, charge, 1)[0] <= 0:
        raise ModelInputError("the pump's charge falls as div lags: the correction has the wrong sign")
    return parameters


class FittedOscillator:
    """f(vctrl) of one band, linear between the measured points, as the settling run's
    behavioural oscillator has it."""

    def __init__(self, curves, band):
        if str(band) not in curves:
            raise ModelInputError(f"band {band} has no measured curve")
        points = np.asarray(curves[str(band)], float)
        if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
            raise ModelInputError(f"band {band} needs two or more points in rising vctrl")
        if np.any(np.diff(points[:, 1]) <= 0):
            raise ModelInputError(f"band {band} falls with vctrl: the tuning sign is swapped")
        self.band = band
        self.volts = points[:, 0]
        self.frequencies = points[:, 1]

    def spline(self, band):
        if band != self.band:
            raise ModelInputError(f"the fitted oscillator holds band {self.band}, not {band}")
        return lambda vctrl: np.interp(vctrl, self.volts, self.frequencies)


def pump_from_charge(charge, period):
    """Pump table of the charge curve's own code. The currents are the curve's outer slopes,
    which carry it past its measured lags, and the standing current is its charge per period
    at zero lag."""
    phase = np.asarray(charge["phase_s"], float)
    values = np.asarray(charge["charge_c"], float)
    up = (values[-1] - values[-2]) / (phase[-1] - phase[-2])
    down = (values[1] - values[0]) / (phase[1] - phase[0])
    if up <= 0 or down <= 0:
        raise ModelInputError("the charge curve does not rise at its ends")
    idle = float(np.interp(0.0, phase, values)) / period
    return {"codes": [int(charge["code"])], "vcp_v": [0.0, 1.8], "up_a": [[up, up]],
            "down_a": [[down, down]], "idle_a": [idle]}


class SettlingPlant(Plant):
    """The blocks of the settling run alone, for the step response: one band's fitted curve,
    the filter with the pump's own capacitance on vcp, and the pump's charge curve at the trim
    code. The noise and calibration measurements of a whole corner are not needed, so Plant's
    own set-up is skipped."""

    def __init__(self, parameters, band):
        check_step_parameters(parameters)
        self.parameters = parameters
        self.reference = float(parameters.get("reference_hz", REFERENCE_HZ))
        self.period = 1.0 / self.reference
        self.oscillator = FittedOscillator(parameters["curves"], band)
        pump = parameters.get("pump") or pump_from_charge(parameters["charge"], self.period)
        self.pump = Pump(pump, parameters["charge"], self.reference)

        # the charge run holds vcp on a source, so the pump's capacitance there is measured apart
        values = dict(parameters["filter"])
        values["c2"] += parameters["pump_capacitance_f"]
        self.filter = Filter(values)
        self.delay = float(parameters.get("divider_delay_s", 0.0))

    def acquire(self, ratio, band, trim, preset_v, *arguments, **options):
        if trim not in list(self.pump.codes):
            raise ModelInputError(f"the pump holds no currents at trim code {trim}")
        return super().acquire(ratio, band, trim, preset_v, *arguments, **options)


def read_run_lags(path):
    """Times and div lags of a run, two columns a reference cycle, in seconds."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelInputError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 2:
        raise ModelInputError(f"{path} needs two columns, time and lag, and two or more rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ModelInputError(f"{path} holds times that do not rise or values that are no numbers")
    return table[:, 0], table[:, 1]


# The whole corner

def ratio_grid(step=0.025):
    count = int(round((N_HIGH - N_LOW) / step))
    return [round(N_LOW + index * step, 6) for index in range(count + 1)]


def release_lags(plant, ratio, calibration):
    """Least and greatest lag of the ideal div edge behind ref at release (s): the aligner's
    spread, later where the chord put the preset slow, and the drift of a preset off its
    target over none to the most idle cycles, which for a fast one end at the aligner's stop."""
    spread = ALIGN_LATE_SPREAD if calibration.get("late") else ALIGN_SPREAD
    target = ratio * plant.reference
    preset = plant.oscillator.frequency(calibration["band"], preset_volts(calibration["preset"]))
    drift = (1 - preset / target) * plant.period
    idles = (0, ALIGN_STOP, ALIGN_IDLE) if drift > 0 else (0, ALIGN_STOP)
    ends = [end / target + idle * drift for end in spread for idle in idles]
    return (min(ends), max(ends))


def loop_response(plant, ratio, count_offset=0.0):
    """Calibration at one ratio, every count carrying count_offset, then bandwidth and phase
    margin on the settled curves at the released band, trim and lock voltage."""
    calibration = plant.calibrate(ratio, count_offset)
    setting = f"N = {ratio}" + (f" with counts {count_offset * 1e6:+.0f} ppm" if count_offset else "")
    if calibration["failed"]:
        raise ModelInputError(f"calibration fails at {setting}: {calibration['failed']}")
    point = plant.operating_point(ratio, calibration["band"], calibration["trim"])
    if point is None:
        raise ModelInputError(f"{setting} has no lock voltage inside the window on band {calibration['band']}")
    width, margin, crossover = plant.response(point)
    return {"ratio": ratio, "count_offset": count_offset, "calibration": calibration, "point": point,
            "bandwidth": width, "margin": margin, "crossover": crossover}


def offset_responses(plant, ratios, count_offsets, responses, log=print):
    """Bandwidth and phase margin over ratios with every count off by each of count_offsets
    (relative); an offset of zero reuses responses where they hold the ratio. Each calibration
    that moved a band after its first chord is logged with its lock time, which its own grid
    does not hold."""
    settled = {response["ratio"]: response for response in responses}
    results = []
    for offset in count_offsets:
        for ratio in ratios:
            if offset == 0 and ratio in settled:
                results.append(settled[ratio])
                continue
            response = loop_response(plant, ratio, offset)
            calibration = response["calibration"]
            if calibration["moved"]:
                response = {**response, "lock_time": lock_time(plant, ratio, calibration, log=log)}
                log(f"# N {ratio:.3f}, counts {offset * 1e6:+.0f} ppm: band {calibration['band']:2d}, trim "
                    f"{calibration['trim']:2d}, preset {calibration['preset']:2d}, moved {calibration['moved']:+d}, "
                    f"bandwidth {response['bandwidth'] / 1e6:.3f} MHz, PM {response['margin']:.1f} deg, "
                    f"lock {response['lock_time'] * 1e6:.2f} us")
            results.append(response)
    return results


def lock_time(plant, ratio, calibration, phase_errors=None, log=print):
    """Time from the enable bit to lock: the calibration, then the slowest acquisition from
    the released preset over the release lags."""
    fraction_word = int(round((ratio - math.floor(ratio)) * (1 << MASH_BITS)))
    slowest = None
    for phase_error in phase_errors or release_lags(plant, ratio, calibration):
        times, lags, phases, wide = plant.acquire(
            ratio, calibration["band"], calibration["trim"], preset_volts(calibration["preset"]),
            phase_error, ACQUIRE_LIMIT, fraction_word)
        locked = plant.lock_time(ratio, times, phases, wide)
        if locked is None:
            log(f"# N {ratio:.3f}, start {phase_error * 1e9:+.1f} ns: no lock within "
                f"{ACQUIRE_LIMIT * 1e6:.0f} us of release, so calibration fails and the lock time "
                f"printed is its lower bound")
        acquisition = ACQUIRE_LIMIT if locked is None else locked
        slowest = acquisition if slowest is None else max(slowest, acquisition)
    return calibration["time"] + slowest


def evaluate(parameters, ratios=None, phase_errors=None, log=print, response_ratios=()):
    """Every figure over ratios, and bandwidth and phase margin alone over response_ratios as
    well. Returns the plant, the rows of ratios and the responses of both grids."""
    plant = Plant(parameters)
    ratios = ratios or ratio_grid()
    log(f"# tuning fit: largest error {100 * plant.oscillator.fit_error:.3f}% over the measured bands")
    aim = 2048 * sum(2.0 ** -shift for shift in TRIM_GOAL_SHIFTS) / 56 * TRIM_UNIT / (0.75 * COUNT_CYCLES * plant.period / 2)
    log(f"# trim target Icp Kvco / N = {plant.target_gain:.4g} A/(V s), the logic aims at {aim:.4g}")
    log(f"# isf: rms {plant.noise.isf_rms:.4g} rad/C, mean {plant.noise.isf_dc:.4g} rad/C, fit residual {plant.noise.isf_residual:.3g} rad/C")
    frequency = np.logspace(np.log10(JITTER_LOW_HZ), np.log10(JITTER_HIGH_HZ), 600)
    rows = []
    responses = []
    full = set(ratios)
    for ratio in sorted(full | set(response_ratios)):
        response = loop_response(plant, ratio)
        responses.append(response)
        calibration, point = response["calibration"], response["point"]
        width, margin, crossover = response["bandwidth"], response["margin"], response["crossover"]
        settings = (f"# N {ratio:.3f}: band {calibration['band']:2d}, trim {calibration['trim']:2d}, preset "
                    f"{preset_volts(calibration['preset']):.2f} V, lock at {point['lock_v']:.3f} V, Kvco "
                    f"{point['kvco'] / 1e6:.1f} MHz/V, Icp {point['icp'] * 1e6:.1f} uA, bandwidth {width / 1e6:.3f} MHz, "
                    f"PM {margin:.1f} deg")
        if ratio not in full:
            log(settings)
            continue

        sources = plant.noise_sources(point, frequency)
        carrier = ratio * plant.reference
        tracking = tracking_crossover(TRACK_INTEGRATOR_GAIN, plant.noise.tracking_gain, point["kvco"])
        reach_down, reach_up = tracking_reach(plant.noise.tracking_gain)
        jitters = {name: integrate_jitter(frequency, psd, carrier) for name, psd in sources.items()}
        fraction_word = int(round((ratio - math.floor(ratio)) * (1 << MASH_BITS)))
        mash = plant.mash_jitter(point, fraction_word)
        jitters["mash_quantization"] = mash["linear"][0]
        jitters["mash_folded"] = mash["folded"][0]
        independent = [value for name, value in jitters.items() if not name.startswith("mash")]
        total = math.sqrt(sum(value ** 2 for value in independent) + mash["total"][0] ** 2)
        rows.append({**response, "jitters": jitters, "jitter": total,
                     "tracking_crossover": tracking, "tracking_share": tracking / crossover,
                     "reach_down": reach_down / carrier, "reach_up": reach_up / carrier,
                     "spur": mash["total"][1], "spur_offset": mash["total"][2],
                     "lock_time": lock_time(plant, ratio, calibration, phase_errors, log)})
        log(f"{settings}, jitter {total * 1e12:.3f} ps, lock {rows[-1]['lock_time'] * 1e6:.2f} us")
    return plant, rows, responses


def response_note(label, row, value):
    calibration = row["calibration"]
    offset = row.get("count_offset", 0.0)
    return (f"# {label} {value} at N {row['ratio']:.3f}" + (f", counts {offset * 1e6:+.0f} ppm" if offset else "")
            + f": band {calibration['band']}, preset {calibration['preset']} "
            f"({preset_volts(calibration['preset']):.2f} V), trim {calibration['trim']}, moved {calibration['moved']:+d}")


def report(parameters, ratios=None, log=print, response_ratios=(), count_offsets=(), offset_ratios=()):
    plant, rows, responses = evaluate(parameters, ratios, log=log, response_ratios=response_ratios)
    narrowest = worst(responses, key=lambda row: row["bandwidth"], lowest=True)
    widest = worst(responses, key=lambda row: row["bandwidth"])
    least_margin = worst(responses, key=lambda row: row["margin"], lowest=True)
    noisiest = worst(rows, key=lambda row: row["jitter"])
    spurious = worst(rows, key=lambda row: row["spur"])
    shifted = []
    if count_offsets:
        grid = sorted(offset_ratios or {response["ratio"] for response in responses})
        shifted = offset_responses(plant, grid, count_offsets, responses, log)
    # the lock time also takes every calibration of the offset sweep that moved a band
    moved = [row for row in shifted if "lock_time" in row]
    slowest = worst(rows + moved, key=lambda row: row["lock_time"])
    tracking = worst(rows, key=lambda row: row["tracking_share"])
    short_down = worst(rows, key=lambda row: row["reach_down"], lowest=True)
    short_up = worst(rows, key=lambda row: row["reach_up"], lowest=True)
    if tracking["tracking_share"] > TRACK_CROSSOVER_SHARE:
        log(f"# the tracking loop crosses over at {tracking['tracking_share'] * 100:.2f}% of the main loop's "
            f"at N {tracking['ratio']:.3f}, above {TRACK_CROSSOVER_SHARE * 100:.0f}%")
    log("# figures from the phase-domain model, fitted to this corner's block measurements;")
    log("# jitter and phase noise are estimates from simulated sensitivities and device noise")
    log(f"# bandwidth and phase margin over {len(responses)} ratios, the other figures over {len(rows)}")
    log(response_note("narrowest bandwidth", narrowest, f"{narrowest['bandwidth'] / 1e6:.4f} MHz"))
    log(response_note("widest bandwidth", widest, f"{widest['bandwidth'] / 1e6:.4f} MHz"))
    log(response_note("least phase margin", least_margin, f"{least_margin['margin']:.2f} deg"))
    figures = [
        ("lock_time_us", slowest["lock_time"] * 1e6, "%.3f"),
        ("bandwidth_mhz", narrowest["bandwidth"] / 1e6, "%.4f"),
        ("bandwidth_mhz", widest["bandwidth"] / 1e6, "%.4f"),
        ("phase_margin_deg", least_margin["margin"], "%.2f"),
        ("jitter_ps", noisiest["jitter"] * 1e12, "%.4f"),
    ]
    for name, value in noisiest["jitters"].items():
        figures.append((f"jitter_{name}_ps", value * 1e12, "%.4f"))
    figures += [
        ("jitter_worst_n", noisiest["ratio"], "%.4f"),
        ("frac_spur_dbc", spurious["spur"], "%.2f"),
        ("frac_spur_offset_mhz", spurious["spur_offset"] / 1e6, "%.4f"),
        ("frac_spur_n", spurious["ratio"], "%.4f"),
        ("qvco_pn_1mhz_dbc_hz", 10 * math.log10(plant.noise.qvco_free(np.array([1e6]))[0] / 2), "%.2f"),
        ("lock_time_worst_n", slowest["ratio"], "%.4f"),
        ("tracking_crossover_hz", tracking["tracking_crossover"], "%.1f"),
        ("tracking_crossover_share_pct", tracking["tracking_share"] * 100, "%.4f"),
        ("tracking_gain_mhz_per_v", plant.noise.tracking_gain / 1e6, "%.3f"),
        ("tracking_reach_down_pct", short_down["reach_down"] * 100, "%.3f"),
        ("tracking_reach_up_pct", short_up["reach_up"] * 100, "%.3f"),
    ]
    if count_offsets:
        log(f"# {len(moved)} calibrations of the offset sweep moved a band after the first chord"
            + (f"; the slowest locks {max(row['lock_time'] for row in moved) * 1e6:.2f} us after enable" if moved else ""))
        offset_narrowest = worst(shifted, key=lambda row: row["bandwidth"], lowest=True)
        offset_widest = worst(shifted, key=lambda row: row["bandwidth"])
        offset_margin = worst(shifted, key=lambda row: row["margin"], lowest=True)
        named = ", ".join(f"{offset * 1e6:+.0f}" for offset in count_offsets)
        log(f"# bandwidth and phase margin over {len(grid)} ratios with every count off by {named} ppm")
        log(response_note("narrowest bandwidth with a count offset", offset_narrowest,
                          f"{offset_narrowest['bandwidth'] / 1e6:.4f} MHz"))
        log(response_note("widest bandwidth with a count offset", offset_widest,
                          f"{offset_widest['bandwidth'] / 1e6:.4f} MHz"))
        log(response_note("least phase margin with a count offset", offset_margin, f"{offset_margin['margin']:.2f} deg"))
        figures += [
            ("count_offset_bandwidth_mhz", offset_narrowest["bandwidth"] / 1e6, "%.4f"),
            ("count_offset_bandwidth_mhz", offset_widest["bandwidth"] / 1e6, "%.4f"),
            ("count_offset_phase_margin_deg", offset_margin["margin"], "%.2f"),
        ]
    for name, value, form in figures:
        print(f"{name} = {form % value}")
    return figures


def offset_list(text):
    """Comma-separated count offsets in ppm, as relative values."""
    try:
        values = [float(item) * 1e-6 for item in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"count offsets need numbers in ppm: {text}") from error
    if not all(math.isfinite(value) and abs(value) < 0.01 for value in values):
        raise argparse.ArgumentTypeError(f"count offsets must lie within 10000 ppm: {text}")
    return values


def step_command(arguments):
    try:
        with open(arguments.parameters) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelInputError(f"cannot read {arguments.parameters}: {error}") from error
    plant = SettlingPlant(parameters, arguments.band)
    duration = arguments.duration_us * 1e-6
    if arguments.run:
        run_times, run_lags = read_run_lags(arguments.run)
        duration = len(run_lags) * plant.period
    if (arguments.c1 is None) != (arguments.vcp is None):
        raise ModelInputError("C1 and vcp at the start are given together or not at all")
    start = None if arguments.c1 is None else (arguments.c1, arguments.vcp, arguments.vctrl)
    times, lags, figures = step_response(
        plant, arguments.band, arguments.trim, arguments.vctrl, arguments.phase_error_ns * 1e-9,
        arguments.ratio, duration, arguments.fraction_word, arguments.integer_cycles, start)
    print_step_figures("model", figures)
    if arguments.run:
        run = step_figures(run_times, run_lags)
        print_step_figures("run", run)
        comparison = step_comparison(lags, run_lags, figures, run)
        print(f"model_response_difference_pct = {comparison['response'] * 100:.2f}")
        print(f"model_overshoot_difference_pct = {comparison['overshoot'] * 100:.2f}")
        print(f"model_peak_difference_pct = {comparison['peak'] * 100:.2f}")
        print(f"model_error_pct = {comparison['error'] * 100:.2f}")
        print(f"model_settle_overshoot_error_pct = {comparison['settle_overshoot'] * 100:.2f}")
        print(f"model_curve_difference_pct = {comparison['curve'] * 100:.2f}")


def print_step_figures(source, figures):
    settle, overshoot, peak = figures
    print(f"{source}_step_settle_us = {settle * 1e6:.4f}")
    print(f"{source}_step_overshoot_pct = {overshoot * 100:.3f}")
    print(f"{source}_step_peak_us = {peak * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kutiq phase-domain loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="every figure of one corner")
    corner.add_argument("parameters")
    corner.add_argument("--step", type=float, default=0.025, help="step of the N sweep")
    corner.add_argument("--response-step", type=float, default=0.02,
                        help="step of the N sweep that bandwidth and phase margin take in as well")
    corner.add_argument("--count-offsets-ppm", type=offset_list, default=[],
                        help="comma-separated offsets on every calibration count, in ppm, over which bandwidth "
                        "and phase margin are taken again on the --offset-step grid")
    corner.add_argument("--offset-step", type=float, default=0.001,
                        help="step of the N sweep that the count offsets are taken over")
    step = commands.add_parser("step", help="step response from a start, against a run's if given")
    step.add_argument("parameters")
    step.add_argument("--band", type=int, required=True)
    step.add_argument("--trim", type=int, required=True)
    step.add_argument("--vctrl", type=float, required=True)
    step.add_argument("--c1", type=float, help="C1 at the first reference edge, with --vcp")
    step.add_argument("--vcp", type=float, help="vcp at the first reference edge, with --c1")
    step.add_argument("--phase-error-ns", type=float, required=True)
    step.add_argument("--ratio", type=float, required=True)
    step.add_argument("--fraction-word", type=int)
    step.add_argument("--duration-us", type=float, default=9.0)
    step.add_argument("--integer-cycles", type=int, default=0,
                      help="divisions at the integer alone before the modulator's sequence")
    step.add_argument("--run", help="times and div lags of a run to compare with; the model then "
                      "runs as many reference cycles as the run holds")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "corner":
            report(load_parameters(arguments.parameters), ratio_grid(arguments.step),
                   response_ratios=ratio_grid(arguments.response_step), count_offsets=arguments.count_offsets_ppm,
                   offset_ratios=ratio_grid(arguments.offset_step))
        else:
            step_command(arguments)
    except ModelInputError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
