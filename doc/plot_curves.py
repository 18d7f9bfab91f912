#!/usr/bin/env python3
"""Makes the datasheet's curves (doc/*.png) from the records of a signoff run.

Run it after `make test` (or `signoff run signoff/amarail.toml`), which leaves
each bench's run folders in build/signoff/amarail/spec/BENCH/CORNER/.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
FIGURE_WIDTH = 6.4
DPI = 80


class RecordError(Exception):
    pass


def read_rows(path, widths):
    """Rows of numbers from a whitespace table; '#' lines are comments.

    Every row must have one of the column counts in widths."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) not in widths:
            raise RecordError(f"{path}:{number}: expected {' or '.join(map(str, sorted(widths)))}"
                              f" columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: non-numeric field in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def read_columns(path, columns):
    return np.array(read_rows(path, {columns}))


def figure_from_log(path, name):
    """The number printed as 'name = number' in a run log, exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines of '{name} = ...'")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{path}: '{found[0]}' is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is {found[0]}")
    return value


def read_ugf(path):
    """Common mode, UGF and DC gain from the open-loop bench's record.

    A point that lost its UGF has its common mode and gain only, and one that
    lost its AC analysis has its common mode only. The missing values come
    back as nan, so that the curves show the gaps."""
    points = []
    for row in read_rows(path, {1, 2, 3}):
        if len(row) == 3:
            points.append(row)
        elif len(row) == 2:
            points.append([row[0], math.nan, row[1]])
        else:
            points.append([row[0], math.nan, math.nan])
    if not any(math.isfinite(point[1]) for point in points):
        raise RecordError(f"{path}: no UGF")
    return np.array(points)


def read_loop(path):
    """Input, UGF, phase margin and 10 Hz loop gain from the loop bench's record."""
    table = read_columns(path, 4)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: inputs not in rising order")
    return table


def figure(plt, height=3.6, rows=1):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(FIGURE_WIDTH, height), dpi=DPI)
    for axis in np.atleast_1d(axes):
        axis.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, out, source):
    fig.text(0.99, 0.01, f"doc/plot_curves.py, {source}", ha="right", va="bottom",
             fontsize=6, alpha=0.6)
    fig.tight_layout()
    fig.savefig(out / name, metadata={"Software": "doc/plot_curves.py"})


def ugf_against_cm(plt, runs, out):
    fig, axis = figure(plt)
    drawn = 0
    for corner in CORNERS:
        path = runs / "openloop" / corner / "ugf_cm.txt"
        if not path.exists():
            continue
        table = read_ugf(path)
        lost = int(np.sum(np.isnan(table[:, 1])))
        label = corner + (f" ({lost} points lost)" if lost else "")
        axis.plot(table[:, 0], table[:, 1] / 1e6, marker=".", label=label)
        drawn += 1
    if not drawn:
        raise RecordError("no openloop/*/ugf_cm.txt")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("open-loop UGF (MHz)")
    axis.legend(fontsize=8)
    save(fig, "ugf_vs_cm.png", out, "openloop bench, extracted input stage")


def loop_against_cm(plt, runs, out, corners=("tt", "ss_cold", "ff_hot")):
    fig, (top, bottom) = figure(plt, height=4.8, rows=2)
    for corner in corners:
        table = read_loop(runs / "loop" / corner / "loop_cm.txt")
        top.plot(table[:, 0], table[:, 1] / 1e6, marker=".", label=corner)
        bottom.plot(table[:, 0], table[:, 2], marker=".", label=corner)
    top.axhline(4, color="black", linestyle="--", linewidth=1, label="row limit, 0.3 V to VDDA-0.3 V")
    bottom.axhline(55, color="black", linestyle="--", linewidth=1, label="row limit, 0.3 V to VDDA-0.3 V")
    top.set_ylabel("loop UGF (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("follower input (V)")
    top.legend(fontsize=8)
    save(fig, "loop_vs_cm.png", out, "loop bench, unity-gain follower, extracted input stage")


def bode(plt, runs, out, corner="tt"):
    table = read_columns(runs / "openloop" / corner / "openloop_ac.txt", 4)
    frequency, gain, phase = table[:, 0], table[:, 1], table[:, 3]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(FIGURE_WIDTH, 4.4), dpi=DPI)
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    # vp() gives radians
    bottom.semilogx(frequency, np.degrees(np.unwrap(phase)))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    save(fig, "openloop_bode.png", out, f"openloop bench at {corner}, mid-rail, extracted input stage")


def offset_histogram(plt, runs, out):
    folders = sorted((runs / "offset").glob("tt_sample_*"))
    if not folders:
        raise RecordError("no offset/tt_sample_* folders")
    mid = [figure_from_log(folder / "run.log", "vos_mid_mv") for folder in folders]
    shift = [figure_from_log(folder / "run.log", "vos_shift_mv") for folder in folders]
    fig, axis = figure(plt)
    bins = np.linspace(min(mid + shift), max(mid + shift), 16)
    axis.hist(mid, bins=bins, alpha=0.6, label="offset at mid-rail")
    axis.hist(shift, bins=bins, alpha=0.6, label="offset shift, VDDA-0.3 V less 0.3 V")
    axis.set_xlabel("mV")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    save(fig, "offset_histogram.png", out, f"offset bench, tt, {len(folders)} mismatch samples")


def harmonic_levels(signal, periods, count=10):
    """Level of harmonics 1..count in dB below the fundamental, from whole periods."""
    sys.path.insert(0, str(ROOT / "benches"))
    import thd_fft

    amplitude = thd_fft.amplitudes(signal)
    fundamental = amplitude[periods]
    if fundamental <= 0:
        raise RecordError("no fundamental in the record")
    return [20 * math.log10(max(amplitude[h * periods], 1e-15) / fundamental)
            for h in range(1, count + 1)]


def thd_spectrum(plt, runs, out, corner="tt", frequency=10e3, periods=2):
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "model"))
    import thd_fft
    import amarail_model
    import block_runs

    try:
        time, wave, _ = thd_fft.read_record(runs / "thd" / corner / "thd_wave.txt")
        window = thd_fft.last_periods(time, frequency, periods)
    except thd_fft.RecordError as error:
        raise RecordError(str(error))
    transistors = harmonic_levels(wave[window], periods)

    # the model's follower with the thd bench's stimulus and sampling
    try:
        amp = block_runs.read_amplifier(runs / "model" / corner)
    except (block_runs.BlockRunError, amarail_model.ModelError) as error:
        raise RecordError(str(error))
    model_time, model_out = amarail_model.follower_record(amp, frequency, 1.3, periods + 1)
    model = harmonic_levels(model_out[thd_fft.last_periods(model_time, frequency, periods)], periods)

    fig, axis = figure(plt)
    order = np.arange(2, 11)
    axis.bar(order - 0.2, transistors[1:], width=0.4, label="transistors (thd bench)")
    axis.bar(order + 0.2, model[1:], width=0.4, label="model")
    axis.set_xticks(order)
    axis.set_xlabel("harmonic of 10 kHz")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-160, 0)
    axis.legend(fontsize=8)
    save(fig, "thd_spectrum.png", out, f"thd and model benches at {corner}, 2.6 Vpp follower, extracted input stage")


def noise_spectrum(plt, runs, out):
    sys.path.insert(0, str(ROOT / "model"))
    import block_runs

    fig, axis = figure(plt)
    drawn = 0
    for corner in CORNERS:
        path = runs / "model" / corner / "noise_table.txt"
        if not path.exists():
            continue
        try:
            frequency, density = block_runs.read_columns(path, ["frequency_Hz", "density_nV"])
        except block_runs.BlockRunError as error:
            raise RecordError(str(error))
        axis.loglog(frequency, density, label=corner)
        drawn += 1
    if not drawn:
        raise RecordError("no model/*/noise_table.txt")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "noise_spectrum.png", out, ".noise in the model bench, extracted input stage")


FIGURES = {
    "ugf_vs_cm": ugf_against_cm,
    "loop_vs_cm": loop_against_cm,
    "openloop_bode": bode,
    "offset_histogram": offset_histogram,
    "thd_spectrum": thd_spectrum,
    "noise_spectrum": noise_spectrum,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/amarail/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"one of {', '.join(FIGURES)}; every one if none is named")
    options = parser.parse_args()
    unknown = [name for name in options.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure named {', '.join(unknown)}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, out = Path(options.runs), Path(options.out)
    try:
        for name in options.figures or FIGURES:
            FIGURES[name](plt, runs, out)
    except RecordError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
