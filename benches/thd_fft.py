#!/usr/bin/env python3
"""THD of v(out) and v(src) from the thd bench's wrdata record."""

import argparse
import math
import os
import sys

# One FFT needs no BLAS threads, and sign-off runs many of these side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

HARMONICS = range(2, 11)


class RecordError(Exception):
    pass


def read_record(path):
    # wrdata after linearize writes "time v(out) time v(src)" on every line.
    # Lines starting with # are skipped so that a committed test record can carry a header.
    try:
        with open(path) as wave:
            lines = wave.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4:
            raise RecordError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: non-numeric field in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)

    if len(rows) < 2:
        raise RecordError(f"{path}: no waveform (found {len(rows)} samples)")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise RecordError(f"{path}: the two time columns differ")
    return table[:, 0], table[:, 1], table[:, 3]


def last_periods(time, f0, periods):
    """Indices of the last whole periods, the closing sample left out."""
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    # wrdata prints 9 digits, so the step in the file carries rounding of about 1e-4 of itself
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise RecordError(f"non-uniform sampling (step {steps.min():.6g} to {steps.max():.6g} s)")

    span = periods / f0
    count = span / step
    if abs(count - round(count)) > 1e-3:
        raise RecordError(f"step {step:.6g} s does not divide the {span:.6g} s span")
    count = round(count)
    if count > len(time) - 1:
        raise RecordError(f"record of {time[-1] - time[0]:.6g} s is shorter than the {span:.6g} s span")
    if HARMONICS[-1] * periods >= count / 2:
        raise RecordError(f"step {step:.6g} s is too coarse for harmonic {HARMONICS[-1]}")
    return slice(len(time) - 1 - count, len(time) - 1)


def amplitudes(signal):
    """Peak amplitude of each bin of a record of whole periods."""
    return 2 * np.abs(np.fft.rfft(signal - signal.mean())) / len(signal)


def thd_db(signal, periods):
    amplitude = amplitudes(signal)
    fundamental = amplitude[periods]
    # wrdata prints about 1e-8 V resolution, so anything below 1 uV is print noise
    if fundamental < 1e-6:
        raise RecordError("fundamental amplitude is zero")
    harmonics = amplitude[[h * periods for h in HARMONICS]]
    ratio = math.sqrt(np.sum(harmonics**2)) / fundamental
    # floor at -300 dB so an exact sine still prints a number
    return 20 * math.log10(max(ratio, 1e-15))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/thd_wave.txt)")
    parser.add_argument("--f0", type=float, default=10e3, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2, help="whole periods at the end of the record")
    options = parser.parse_args()
    if options.f0 <= 0 or options.periods < 1:
        parser.error("f0 and periods must be positive")

    path = options.wave
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give a wave file or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "thd_wave.txt")

    try:
        time, out, src = read_record(path)
        window = last_periods(time, options.f0, options.periods)
        out_db = thd_db(out[window], options.periods)
        src_db = thd_db(src[window], options.periods)
    except RecordError as error:
        print(f"thd_fft: {error}", file=sys.stderr)
        return 1

    print(f"thd_db = {out_db:.3f}")
    print(f"thd_source_db = {src_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
