"""Behavioural model of the Amarail follower, with its parameters taken from block runs."""

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# The model runs beside many ngspice jobs, so numpy gets one thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import thd_fft  # noqa: E402

NEWTON_LIMIT = 50
NEWTON_TOLERANCE = 1e-12  # V


class ModelError(Exception):
    pass


@dataclass
class Amplifier:
    supply: float                  # VDDA, V
    vcm: np.ndarray                # input common mode, V
    gm_n: np.ndarray               # N pair transconductance, S
    gm_p: np.ndarray               # P pair transconductance, S
    tail_n: np.ndarray             # N pair tail current, A
    tail_p: np.ndarray             # P pair tail current, A
    vos_n: float                   # offset with the N pair alone, V
    vos_p: float                   # offset with the P pair alone, V
    level: np.ndarray              # output less mid-supply, V
    hold: np.ndarray               # input that holds OUT at that level, less its value at mid-supply, V
    miller: float                  # effective Miller capacitance, F
    second_pole: float             # Hz
    fold_delay_n: float            # s
    fold_delay_p: float            # s
    slew_rise: float               # A
    slew_fall: float               # A
    noise_frequency: np.ndarray    # Hz
    noise_density: np.ndarray      # input-referred, V/rtHz

    @property
    def mid(self):
        return self.supply / 2


# Input stage

def transconductance(amp, vcm):
    """gm(VCM) = gm_n(VCM) + gm_p(VCM)."""
    return np.interp(vcm, amp.vcm, amp.gm_n) + np.interp(vcm, amp.vcm, amp.gm_p)


def offset(amp, vcm):
    """vos(VCM) = (gm_n vos_n + gm_p vos_p) / (gm_n + gm_p)."""
    gm_n = np.interp(vcm, amp.vcm, amp.gm_n)
    gm_p = np.interp(vcm, amp.vcm, amp.gm_p)
    return (gm_n * amp.vos_n + gm_p * amp.vos_p) / (gm_n + gm_p)


def fold_current(amp, vcm, step):
    """i_fold = tau_n dIN/dt + tau_p dIP/dt along a common-mode record.

    A change of tail current splits equally into the two fold nodes of a pair. The output
    branch passes its half at once, but the mirror that cancels it answers only after the
    fold mirror's delay, so a moving common mode adds to the signal current.
    """
    tail_n = np.interp(vcm, amp.vcm, amp.tail_n)
    tail_p = np.interp(vcm, amp.vcm, amp.tail_p)
    return amp.fold_delay_n * np.gradient(tail_n, step) + amp.fold_delay_p * np.gradient(tail_p, step)


def hold_gain(amp):
    """gm at mid-supply, which carried the hold table's current when it was measured."""
    return float(transconductance(amp, amp.mid))


# Small signal

def open_loop_gain(amp, frequency, vcm=None):
    """A(f) = gm / (j w Cm + gm_mid / A0) / (1 + j f / f2) about OUT at mid-supply."""
    vcm = amp.mid if vcm is None else vcm
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    _, slope = _Hold(amp.level, amp.hold).at(0.0)
    leak = hold_gain(amp) * slope
    return transconductance(amp, vcm) / (s * amp.miller + leak) / (1 + s / (2 * math.pi * amp.second_pole))


def dc_gain(amp):
    return abs(complex(open_loop_gain(amp, 0.0)))


def unity_gain_frequency(amp, vcm=None):
    low, high = 1e-3, 1e12
    if abs(open_loop_gain(amp, low, vcm)) < 1:
        raise ModelError("open-loop gain is below 1 at DC")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(amp, middle, vcm)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Follower in time

class _Hold:
    """Piecewise-linear hold table, flat beyond its ends."""

    def __init__(self, level, hold):
        self.level = [float(value) for value in level]
        self.hold = [float(value) for value in hold]
        if len(self.level) < 2 or any(b <= a for a, b in zip(self.level, self.level[1:])):
            raise ModelError("hold table needs at least two rising output levels")
        self.slope = [(h1 - h0) / (l1 - l0) for l0, l1, h0, h1
                      in zip(self.level, self.level[1:], self.hold, self.hold[1:])]

    def at(self, y):
        if y <= self.level[0]:
            return self.hold[0], 0.0
        if y >= self.level[-1]:
            return self.hold[-1], 0.0
        index = bisect.bisect_right(self.level, y) - 1
        return self.hold[index] + self.slope[index] * (y - self.level[index]), self.slope[index]


def follow(amp, step, source, noise=None):
    """Follower output (V) for input samples (V) taken every step seconds.

    State y is the Miller integrator's output in volts of OUT and v is OUT less mid-supply:
        Cm dy/dt = clip(gm(vcm) (vin - OUT - vos(vcm)), -Islew_fall, Islew_rise) + i_fold - gm_mid hold(y)
        dv/dt = 2 pi f2 (y - v)
    with INN = OUT and vcm = vin. BDF2 at a fixed step, with Newton on each step.
    """
    source = np.asarray(source, dtype=float)
    vin = source if noise is None else source + np.asarray(noise, dtype=float)
    if vin.ndim != 1 or len(vin) < 3:
        raise ModelError("the input record needs at least three samples")
    if not np.all(np.isfinite(vin)):
        raise ModelError("the input record is not finite")

    gm = transconductance(amp, vin).tolist()
    drive = (vin - amp.mid - offset(amp, vin)).tolist()
    fold = fold_current(amp, vin, step).tolist()
    cap = amp.miller
    pole = 2 * math.pi * amp.second_pole
    leak = hold_gain(amp)
    rise, fall = amp.slew_rise, amp.slew_fall
    table = _Hold(amp.level, amp.hold)

    def residual(y, v, base_y, base_v, gamma, k):
        hold, slope = table.at(y)
        current = gm[k] * (drive[k] - v)
        derivative = -gm[k]
        if current > rise:
            current, derivative = rise, 0.0
        elif current < -fall:
            current, derivative = -fall, 0.0
        r1 = y - base_y - gamma * (current + fold[k] - leak * hold) / cap
        r2 = v - base_v - gamma * pole * (y - v)
        return r1, r2, 1 + gamma * leak * slope / cap, -gamma * derivative / cap, -gamma * pole, 1 + gamma * pole

    y = v = _dc_output(amp, table, gm[0], drive[0], fold[0], leak)
    out = [v]
    y_last, v_last = y, v
    for k in range(1, len(vin)):
        # backward Euler for the first step, BDF2 after it
        if k == 1:
            gamma, base_y, base_v = step, y, v
        else:
            gamma = 2 * step / 3
            base_y = (4 * y - y_last) / 3
            base_v = (4 * v - v_last) / 3
        new_y, new_v = 2 * y - y_last, 2 * v - v_last
        for _ in range(NEWTON_LIMIT):
            r1, r2, j11, j12, j21, j22 = residual(new_y, new_v, base_y, base_v, gamma, k)
            det = j11 * j22 - j12 * j21
            dy = (r1 * j22 - j12 * r2) / det
            dv = (j11 * r2 - j21 * r1) / det
            new_y -= dy
            new_v -= dv
            if abs(dy) + abs(dv) < NEWTON_TOLERANCE:
                break
        else:
            raise ModelError(f"Newton did not converge at sample {k}")
        y_last, v_last, y, v = y, v, new_y, new_v
        out.append(v)
    return np.array(out) + amp.mid


def _dc_output(amp, table, gm, drive, fold, leak):
    """OUT less mid-supply where the input current balances the hold current."""

    def balance(v):
        current = min(max(gm * (drive - v), -amp.slew_fall), amp.slew_rise)
        return current + fold - leak * table.at(v)[0]

    low, high = -amp.supply, amp.supply
    if balance(low) < 0 or balance(high) > 0:
        raise ModelError("no DC operating point for the follower")
    return brentq(balance, low, high, xtol=1e-15, rtol=4 * np.finfo(float).eps)


# Noise

def noise_record(frequency, density, count, step, seed):
    """Gaussian noise with the one-sided density table (V/rtHz), seeded, count samples."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise table needs rising positive frequencies")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise table needs positive finite densities")

    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shaped = np.zeros(len(bins))
    inside = bins > 0
    shaped[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    # unit-variance samples at rate 1/step have a one-sided density of 2 step
    spectrum = np.fft.rfft(white) * shaped / math.sqrt(2 * step)
    return np.fft.irfft(spectrum, count)


# Figures

def follower_record(amp, frequency, amplitude, periods, record_step=0.5e-6, substeps=20):
    """Follower output for a sine at mid-supply, sampled as the thd bench's record."""
    count = round(periods / frequency / record_step) * substeps
    step = record_step / substeps
    time = np.arange(count + 1) * step
    out = follow(amp, step, amp.mid + amplitude * np.sin(2 * math.pi * frequency * time))
    return time[::substeps], out[::substeps]


def follower_thd(amp, frequency=10e3, amplitude=1.3, periods=3, record_step=0.5e-6, substeps=20):
    """THD of the follower as the thd bench takes it: the last periods - 1 of the record."""
    time, out = follower_record(amp, frequency, amplitude, periods, record_step, substeps)
    window = thd_fft.last_periods(time, frequency, periods - 1)
    return thd_fft.thd_db(out[window], periods - 1)


def band_powers(record, step, frequency, band, low=20.0):
    """Signal, harmonic and noise power (V^2) from low to band in a record of whole periods."""
    count = len(record)
    periods = count * step * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ModelError(f"record holds {periods:.6g} periods, not a whole number")
    periods = round(periods)
    power = 2 * np.abs(np.fft.rfft(record - np.mean(record)) / count) ** 2
    first = max(1, math.ceil(low * count * step - 1e-9))
    top = int(band * count * step + 1e-9)
    if not first <= periods < top < len(power):
        raise ModelError("the band must hold the tone and lie below half the sample rate")
    harmonics = [periods * order for order in range(2, top // periods + 1)]
    signal = power[periods]
    distortion = float(np.sum(power[harmonics]))
    noise = float(np.sum(power[first:top + 1])) - signal - distortion
    return float(signal), distortion, noise


def dynamic_range(amp, duration, seed, frequency=1e3, band=20e3, step=0.2e-6, settle=1e-3):
    """Full-scale sine (0.1 V to VDDA-0.1 V) against noise and distortion from 20 Hz to band.

    Returns the dynamic range in dB and the signal, distortion and noise powers.
    """
    amplitude = amp.mid - 0.1
    kept = round(duration / step)
    count = round(settle / step) + kept
    time = np.arange(count) * step
    source = amp.mid + amplitude * np.sin(2 * math.pi * frequency * time)
    noise = noise_record(amp.noise_frequency, amp.noise_density, count, step, seed)
    out = follow(amp, step, source, noise)
    signal, distortion, noise_power = band_powers(out[-kept:], step, frequency, band)
    return 10 * math.log10(signal / (distortion + noise_power)), signal, distortion, noise_power


def gm_flatness(vcm, gm, mid):
    """Least and greatest gm over the table, relative to gm at mid."""
    vcm = np.asarray(vcm, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if len(vcm) != len(gm) or len(vcm) < 2:
        raise ModelError("gm table needs matching columns of at least two points")
    if not vcm[0] <= mid <= vcm[-1]:
        raise ModelError(f"mid-rail {mid} V lies outside the table")
    reference = np.interp(mid, vcm, gm)
    if not reference > 0:
        raise ModelError("gm at mid-rail is not positive")
    ratio = gm / reference
    return float(ratio.min()), float(ratio.max())


def thd_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


# Square law

def square_law_gm(transconductance_parameter, aspect, drain_current):
    """gm = sqrt(2 K' (W/L) I_D) of one device."""
    return np.sqrt(2 * transconductance_parameter * aspect * np.asarray(drain_current, dtype=float))


def square_law(vcm, gm_n, gm_p, tail_n, tail_p):
    """Square-law gm of each pair, gm_sq = K sqrt(I_tail), beside the measured gm.

    K_n is fitted at the top of the table (the N pair alone) and K_p at the bottom
    (the P pair alone). Returns K_n, K_p and the predicted gm_n, gm_p.
    """
    tail_n = np.asarray(tail_n, dtype=float)
    tail_p = np.asarray(tail_p, dtype=float)
    if tail_n[-1] <= 0 or tail_p[0] <= 0:
        raise ModelError("a pair carries no tail current at its own end of the table")
    k_n = gm_n[-1] / math.sqrt(tail_n[-1])
    k_p = gm_p[0] / math.sqrt(tail_p[0])
    return k_n, k_p, k_n * np.sqrt(np.clip(tail_n, 0, None)), k_p * np.sqrt(np.clip(tail_p, 0, None))


def steering_range(tail_n, tail_p):
    """Least and greatest (sqrt(IN) + sqrt(IP)) / sqrt(IN at the top of the table).

    The square-root circuit holds the sum at 2 sqrt(Iref), which is sqrt(IN) where the N pair
    works alone.
    """
    tail_n = np.clip(np.asarray(tail_n, dtype=float), 0, None)
    tail_p = np.clip(np.asarray(tail_p, dtype=float), 0, None)
    if not tail_n[-1] > 0:
        raise ModelError("the N pair carries no tail current at the top of the table")
    ratio = (np.sqrt(tail_n) + np.sqrt(tail_p)) / math.sqrt(tail_n[-1])
    return float(ratio.min()), float(ratio.max())


def ratio_range(measured, predicted):
    ratio = np.asarray(measured, dtype=float) / np.asarray(predicted, dtype=float)
    if not np.all(np.isfinite(ratio)):
        raise ModelError("square-law prediction is zero somewhere in the table")
    return float(ratio.min()), float(ratio.max())
