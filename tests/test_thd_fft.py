import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "thd_fft.py"
CASES = Path(__file__).resolve().parent / "cases"

F0 = 10e3
AMPLITUDE = 1.3
MID = 1.65


def run(*arguments, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tone(time, harmonics_db=None):
    """Mid-supply sine with harmonics given as {order: dBc}."""
    signal = MID + AMPLITUDE * np.sin(2 * np.pi * F0 * time)
    for order, level in (harmonics_db or {}).items():
        signal += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * order * F0 * time + 0.3 * order)
    return signal


def expected_db(harmonics_db):
    return 10 * math.log10(sum(10 ** (level / 10) for level in harmonics_db.values()))


def write_wave(path, time, out, src):
    # same layout and precision as ngspice wrdata
    with open(path, "w") as wave:
        for row in zip(time, out, src):
            wave.write(" {0: .8e}  {1: .8e}  {0: .8e}  {2: .8e} \n".format(*row))
    return path


def timebase(step=0.5e-6, stop=300e-6):
    return np.arange(round(stop / step) + 1) * step


# Measurement

@pytest.mark.parametrize("out_db, src_db", [
    ({2: -60, 3: -70}, {}),
    ({}, {2: -60, 3: -70}),
    ({2: -50}, {3: -80}),
    ({3: -80}, {2: -50}),
    ({5: -66, 10: -75}, {4: -90}),
])
def test_known_harmonics(tmp_path, out_db, src_db):
    time = timebase()
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time, out_db), tone(time, src_db))
    values = figures(run(wave))

    for name, harmonics in (("thd_db", out_db), ("thd_source_db", src_db)):
        if harmonics:
            assert values[name] == pytest.approx(expected_db(harmonics), abs=0.1)
        else:
            assert values[name] < -120


def test_harmonics_above_tenth_ignored(tmp_path):
    time = timebase(step=0.1e-6)
    out = tone(time, {2: -60, 11: -40, 13: -40})
    wave = write_wave(tmp_path / "thd_wave.txt", time, out, tone(time))
    assert figures(run(wave))["thd_db"] == pytest.approx(-60, abs=0.1)


def test_startup_transient_in_first_period(tmp_path):
    time = timebase()
    out = tone(time, {2: -60, 3: -70})
    first = time < 1 / F0 - 1e-9
    # slewing start, a 37 kHz ring and a step, none of them periodic in the record
    out[first] += 0.8 * np.exp(-time[first] / 20e-6) + 0.2 * np.sin(2 * np.pi * 37e3 * time[first]) - 0.1
    wave = write_wave(tmp_path / "thd_wave.txt", time, out, tone(time))

    values = figures(run(wave))
    assert values["thd_db"] == pytest.approx(expected_db({2: -60, 3: -70}), abs=0.1)

    values = figures(run(wave, "--periods", 3))
    assert values["thd_db"] > -50


def test_other_frequency_and_periods(tmp_path):
    time = timebase(step=5e-6, stop=5e-3)
    out = MID + np.sin(2 * np.pi * 1e3 * time) + 0.01 * np.sin(2 * np.pi * 2e3 * time)
    src = MID + np.sin(2 * np.pi * 1e3 * time)
    wave = write_wave(tmp_path / "thd_wave.txt", time, out, src)
    values = figures(run(wave, "--f0", 1e3, "--periods", 4))
    assert values["thd_db"] == pytest.approx(-40, abs=0.1)


def test_reads_signoff_dir(tmp_path):
    time = timebase()
    write_wave(tmp_path / "thd_wave.txt", time, tone(time, {2: -70}), tone(time))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(env=env))["thd_db"] == pytest.approx(-70, abs=0.1)


# Real ngspice record

KNOWN_DB = expected_db({2: -60, 3: -70})


def test_ngspice_record(tmp_path):
    # a missing ngspice fails here, because the record is made when the test runs
    shutil.copy(CASES / "thd_wave.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "thd_wave.sp"], cwd=tmp_path, capture_output=True, check=True)
    values = figures(run(tmp_path / "thd_wave.txt"))
    assert values["thd_db"] == pytest.approx(KNOWN_DB, abs=0.1)
    assert values["thd_source_db"] < -120


# Bad records

def assert_rejected(result, message):
    assert result.returncode != 0
    assert "thd_db" not in result.stdout
    assert "thd_source_db" not in result.stdout
    assert message in result.stderr


def test_missing_file(tmp_path):
    assert_rejected(run(tmp_path / "thd_wave.txt"), "cannot read")


def test_missing_signoff_dir(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert_rejected(run(env=env), "cannot read")


def test_empty_file(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("")
    assert_rejected(run(tmp_path / "thd_wave.txt"), "no waveform")


def good_lines(tmp_path):
    time = timebase()
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time, {2: -60}), tone(time))
    return wave, wave.read_text().splitlines()


def test_non_numeric_field(tmp_path):
    wave, lines = good_lines(tmp_path)
    lines[250] = lines[250].replace("e-04", "x-04", 1)
    wave.write_text("\n".join(lines) + "\n")
    assert_rejected(run(wave), ":251: non-numeric")


def test_nan_field(tmp_path):
    wave, lines = good_lines(tmp_path)
    fields = lines[250].split()
    fields[1] = "nan"
    lines[250] = " ".join(fields)
    wave.write_text("\n".join(lines) + "\n")
    assert_rejected(run(wave), "non-finite")


@pytest.mark.parametrize("keep", [2, 3, 5])
def test_wrong_column_count(tmp_path, keep):
    wave, lines = good_lines(tmp_path)
    fields = (lines[100].split() * 2)[:keep]
    lines[100] = " ".join(fields)
    wave.write_text("\n".join(lines) + "\n")
    assert_rejected(run(wave), "expected 4 columns")


def test_truncated_last_line(tmp_path):
    wave, lines = good_lines(tmp_path)
    wave.write_text("\n".join(lines)[:-30])
    assert_rejected(run(wave), "columns")


def test_time_columns_differ(tmp_path):
    wave, lines = good_lines(tmp_path)
    fields = lines[100].split()
    fields[2] = "1.00500000e-04"
    lines[100] = " ".join(fields)
    wave.write_text("\n".join(lines) + "\n")
    assert_rejected(run(wave), "time columns differ")


def test_record_too_short(tmp_path):
    time = timebase(stop=150e-6)
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time), tone(time))
    assert_rejected(run(wave), "shorter than")


def test_non_uniform_spacing(tmp_path):
    # a raw transient record, as written without linearize
    time = np.sort(np.concatenate([timebase(), timebase()[1:-1:7] + 0.2e-6]))
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time), tone(time))
    assert_rejected(run(wave), "non-uniform")


def test_step_not_dividing_span(tmp_path):
    time = timebase(step=0.3e-6, stop=300.3e-6)
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time), tone(time))
    assert_rejected(run(wave), "does not divide")


def test_zero_fundamental(tmp_path):
    time = timebase()
    flat = np.full_like(time, MID)
    wave = write_wave(tmp_path / "thd_wave.txt", time, flat, tone(time))
    assert_rejected(run(wave), "fundamental amplitude is zero")


def test_harmonic_only(tmp_path):
    time = timebase()
    doubled = MID + 0.1 * np.sin(2 * np.pi * 2 * F0 * time)
    wave = write_wave(tmp_path / "thd_wave.txt", time, tone(time), doubled)
    assert_rejected(run(wave), "fundamental amplitude is zero")
