#!/usr/bin/env python3
"""Long model records at every corner: THD, dynamic range and in-band spectra."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

import amarail_model as model
import block_runs

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
SEED = 1
TONE = 1e3
BAND = 20e3
STEP = 0.2e-6

# frequency, peak amplitude (None for full scale), record step, substeps
THD_CASES = [
    (1e3, 1.3, 2e-6, 10),
    (10e3, 1.3, 0.5e-6, 20),
    (20e3, 1.3, 0.5e-6, 20),
    (1e3, None, 2e-6, 10),
]
THD_PERIODS = 101


def model_folder(corner, source, config, scratch):
    """Run folder with the model bench's tables, from a finished run or a fresh one."""
    if source is not None:
        folder = Path(source.format(corner=corner)) / "spec" / "model" / corner
    else:
        out = Path(scratch) / corner
        command = ["signoff", "sim", config, "model", "--corner", corner, "--out", str(out)]
        print("running " + " ".join(command), file=sys.stderr)
        subprocess.run(command, check=False)
        folder = out / "spec" / "model" / corner
    if not (folder / "model_parameters.txt").is_file():
        raise block_runs.BlockRunError(f"no model tables in {folder}")
    return folder


def spectrum(record, step, segments):
    """Mean power of each bin (V^2) over equal segments, and the bin frequencies."""
    length = len(record) // segments
    power = np.mean([2 * np.abs(np.fft.rfft(part - part.mean()) / length) ** 2
                     for part in np.split(record[:length * segments], segments)], axis=0)
    return np.fft.rfftfreq(length, step), power


def long_record(amp, duration):
    amplitude = amp.mid - 0.1
    kept = round(duration / STEP)
    count = round(1 / TONE / STEP) + kept
    time = np.arange(count) * STEP
    source = amp.mid + amplitude * np.sin(2 * math.pi * TONE * time)
    noise = model.noise_record(amp.noise_frequency, amp.noise_density, count, STEP, SEED)
    return model.follow(amp, STEP, source, noise)[-kept:]


def run_corner(corner, folder, duration, segments, out):
    amp = block_runs.read_amplifier(folder)
    row = {"corner": corner}
    for frequency, amplitude, record_step, substeps in THD_CASES:
        level = "fs" if amplitude is None else f"{2 * amplitude:g}vpp"
        amplitude = amp.mid - 0.1 if amplitude is None else amplitude
        name = f"thd_{frequency / 1e3:g}k_{level}_db"
        row[name] = model.follower_thd(amp, frequency, amplitude, THD_PERIODS, record_step, substeps)

    record = long_record(amp, duration)
    signal, distortion, noise = model.band_powers(record, STEP, TONE, BAND)
    row["dr_db"] = 10 * math.log10(signal / (distortion + noise))
    row["distortion_dbfs"] = 10 * math.log10(distortion / signal)
    row["noise_dbfs"] = 10 * math.log10(noise / signal)

    frequency, power = spectrum(record, STEP, segments)
    inside = (frequency >= 20) & (frequency <= BAND)
    with open(out / f"spectrum_{corner}.txt", "w") as table:
        table.write(f"# Follower output spectrum at {corner} from the model, written by model/long_runs.py\n")
        table.write(f"# full-scale {TONE:g} Hz sine, {duration:g} s in {segments} averaged segments,"
                    f" noise seed {SEED}, tables from {folder}\n")
        table.write("# frequency_Hz level_dBFS\n")
        for f, p in zip(frequency[inside], power[inside]):
            table.write(f"{f:.1f} {10 * math.log10(max(p, 1e-30) / signal):.2f}\n")
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="source",
                        help="signoff out folder whose model runs to read ({corner} is replaced)")
    parser.add_argument("--config", default="signoff/amarail.toml")
    parser.add_argument("--scratch", default="build/model", help="out folder for fresh model runs")
    parser.add_argument("--out", default="runs/model")
    parser.add_argument("--duration", type=float, default=1.0, help="dynamic-range record in s")
    parser.add_argument("--segments", type=int, default=10)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    options = parser.parse_args()
    if round(options.duration * TONE) % options.segments:
        parser.error("each segment must hold whole periods of the tone")

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    rows, failures = [], []
    for corner in options.corners:
        try:
            folder = model_folder(corner, options.source, options.config, options.scratch)
            rows.append(run_corner(corner, folder, options.duration, options.segments, out))
        except (block_runs.BlockRunError, model.ModelError, model.thd_fft.RecordError) as error:
            failures.append((corner, str(error)))

    with open(out / "summary.txt", "w") as summary:
        summary.write("# Long model records at each corner, written by model/long_runs.py\n")
        summary.write(f"# dynamic range: full-scale {TONE:g} Hz sine (0.1 V to VDDA-0.1 V) against noise"
                      f" and distortion from 20 Hz to {BAND / 1e3:g} kHz, {options.duration:g} s, noise seed {SEED}\n")
        summary.write(f"# THD: last {THD_PERIODS - 1} of {THD_PERIODS} periods, harmonics 2 to 10\n")
        if rows:
            names = list(rows[0])
            summary.write("# " + " ".join(names) + "\n")
            for row in rows:
                summary.write(row["corner"] + " " + " ".join(f"{row[name]:.2f}" for name in names[1:]) + "\n")
        for corner, reason in failures:
            summary.write(f"# {corner} failed: {reason}\n")
    print((out / "summary.txt").read_text(), end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
