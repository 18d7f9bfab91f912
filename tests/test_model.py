import dataclasses
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import amarail_model as model  # noqa: E402
import block_runs  # noqa: E402

GRID = 0.1 + 0.05 * np.arange(63)


def amplifier(**changes):
    """Linear amplifier on a 3.3 V supply: 80 uS flat, 2 pF, 80 dB, no offset, second pole far out."""
    level = np.linspace(-1.6, 1.6, 33)
    base = model.Amplifier(
        supply=3.3, vcm=GRID, gm_n=np.full(63, 40e-6), gm_p=np.full(63, 40e-6),
        tail_n=np.full(63, 20e-6), tail_p=np.full(63, 20e-6), vos_n=0.0, vos_p=0.0,
        level=level, hold=level / 1e4, miller=2e-12, second_pole=1e12,
        fold_delay_n=0.0, fold_delay_p=0.0, slew_rise=1.0, slew_fall=1.0,
        noise_frequency=np.array([1.0, 1e7]), noise_density=np.array([50e-9, 50e-9]))
    return dataclasses.replace(base, **changes)


# Square law

def test_square_law_textbook():
    # K' = 200 uA/V^2, W/L = 10, 10 uA: sqrt(2 * 200e-6 * 10 * 10e-6) = 200 uS
    assert model.square_law_gm(200e-6, 10, 10e-6) == pytest.approx(200e-6, rel=1e-12)


def test_square_law_pair_with_equal_tails():
    # N pair alone at the top, P pair alone at the bottom, equal 20 uA tails in between
    tail_n = np.clip((GRID - 1.0) / 1.3, 0, 1) * 40e-6
    tail_p = 40e-6 - tail_n
    gm_n = model.square_law_gm(200e-6, 10, tail_n / 2)
    gm_p = model.square_law_gm(80e-6, 25, tail_p / 2)
    k_n, k_p, sq_n, sq_p = model.square_law(GRID, gm_n, gm_p, tail_n, tail_p)

    equal = np.argmin(np.abs(tail_n - tail_p))
    assert tail_n[equal] == pytest.approx(tail_p[equal])
    textbook = math.sqrt(2 * 200e-6 * 10 * tail_n[equal] / 2)
    assert sq_n[equal] == pytest.approx(textbook, rel=1e-9)
    assert sq_p[equal] == pytest.approx(textbook, rel=1e-9)
    assert model.ratio_range(gm_n + gm_p, sq_n + sq_p) == pytest.approx((1.0, 1.0))


def test_square_law_needs_each_pair_at_its_end():
    tail = np.full(63, 20e-6)
    with pytest.raises(model.ModelError):
        model.square_law(GRID, tail, tail, tail, np.zeros(63))


# Small signal

def test_ugf_of_the_integrator():
    # 80 uS into 2 pF: 80e-6 / (2 pi 2e-12) = 6.366 MHz
    assert model.unity_gain_frequency(amplifier()) == pytest.approx(6.366e6, rel=1e-3)


def test_gm_doubled_doubles_ugf():
    single = model.unity_gain_frequency(amplifier())
    double = model.unity_gain_frequency(amplifier(gm_n=np.full(63, 80e-6), gm_p=np.full(63, 80e-6)))
    assert double / single == pytest.approx(2, rel=1e-3)


def test_dc_gain_from_the_hold_table():
    assert model.dc_gain(amplifier()) == pytest.approx(1e4, rel=1e-9)


# Follower in time

def test_linear_model_thd_at_floor():
    assert model.follower_thd(amplifier()) < -150


def test_gm_step_across_common_mode_distorts():
    gm_n = np.where(GRID > 1.65, 60e-6, 40e-6)
    assert model.follower_thd(amplifier(gm_n=gm_n)) > -100


def ramp_error(amp, start, at):
    """Follower error where a 0.1 V/us ramp from start passes the level at."""
    step = 10e-9
    time = np.arange(2001) * step
    source = start + np.clip(time - 5e-6, 0, None) * 1e5
    out = model.follow(amp, step, source)
    index = np.argmin(np.abs(source - at))
    return source[index] - out[index], out[index]


def test_tracking_error_of_the_integrator():
    # a ramp of 0.1 V/us needs Cm r / gm = 2 pF * 1e5 V/s / 80 uS = 2.5 mV, plus OUT / A0
    error, out = ramp_error(amplifier(), 0.5, 1.4)
    assert error == pytest.approx(2.5e-3 + (out - 1.65) / 1e4, rel=0.01)


def test_fold_current_helps_a_rising_tail():
    # IN rises 40 uA/V, so tau_n = 10 ns takes 10 ns * 40 uA/V = 0.4 pF off the 2 pF
    tail_n = np.clip(GRID - 0.6, 0, 1) * 40e-6
    error, out = ramp_error(amplifier(tail_n=tail_n, fold_delay_n=10e-9), 0.8, 1.3)
    assert error == pytest.approx(1.6e-12 * 1e5 / 80e-6 + (out - 1.65) / 1e4, rel=0.01)


def test_slew_limits_each_edge():
    amp = amplifier(slew_rise=20e-6, slew_fall=8e-6)
    step = 2e-9
    time = np.arange(4001) * step
    source = np.where((time > 1e-6) & (time < 5e-6), 2.65, 0.65)
    out = model.follow(amp, step, source)
    rising = np.max(np.diff(out)) / step
    falling = -np.min(np.diff(out)) / step
    # 20 uA / 2 pF = 10 V/us up, 8 uA / 2 pF = 4 V/us down
    assert rising == pytest.approx(10e6, rel=0.02)
    assert falling == pytest.approx(4e6, rel=0.02)


def test_offset_takes_the_pair_weights():
    gm_n = np.where(GRID > 1.65, 60e-6, 20e-6)
    amp = amplifier(gm_n=gm_n, vos_n=1e-3, vos_p=-2e-3)
    # 20 and 40 uS at 1.0 V, 60 and 40 uS at 2.5 V
    assert model.offset(amp, 1.0) == pytest.approx((20 * 1e-3 - 40 * 2e-3) / 60)
    assert model.offset(amp, 2.5) == pytest.approx((60 * 1e-3 - 40 * 2e-3) / 100)


# Noise and dynamic range

def test_white_noise_density():
    step = 0.2e-6
    record = model.noise_record([1, 1e7], [100e-9, 100e-9], 2**18, step, seed=3)
    # 100 nV/rtHz up to 2.5 MHz is 158 uV rms
    assert np.std(record) == pytest.approx(100e-9 * math.sqrt(0.5 / step), rel=0.02)


def test_noise_is_seeded():
    first = model.noise_record([1, 1e7], [1e-7, 1e-7], 1000, 1e-6, seed=5)
    assert np.array_equal(first, model.noise_record([1, 1e7], [1e-7, 1e-7], 1000, 1e-6, seed=5))
    assert not np.array_equal(first, model.noise_record([1, 1e7], [1e-7, 1e-7], 1000, 1e-6, seed=6))


def test_band_powers_known_tone():
    step = 1e-6
    time = np.arange(50000) * step
    record = 1.2 * np.sin(2 * np.pi * 1e3 * time) + 1.2e-3 * np.sin(2 * np.pi * 3e3 * time) \
        + 1e-3 * np.sin(2 * np.pi * 25e3 * time)
    signal, distortion, noise = model.band_powers(record, step, 1e3, 20e3)
    assert signal == pytest.approx(0.72, rel=1e-6)
    assert distortion == pytest.approx(0.72e-6, rel=1e-6)
    assert noise == pytest.approx(0, abs=1e-12)


def test_band_starts_at_20_hz():
    # 10 Hz lies below the band and 30 Hz inside it
    step = 1e-5
    time = np.arange(10000) * step
    tone = np.sin(2 * np.pi * 1e3 * time)
    below = model.band_powers(tone + 0.01 * np.sin(2 * np.pi * 10 * time), step, 1e3, 20e3)
    inside = model.band_powers(tone + 0.01 * np.sin(2 * np.pi * 30 * time), step, 1e3, 20e3)
    assert below[2] == pytest.approx(0, abs=1e-12)
    assert inside[2] == pytest.approx(0.5e-4, rel=1e-6)


def test_band_powers_needs_whole_periods():
    with pytest.raises(model.ModelError):
        model.band_powers(np.zeros(50100), 1e-6, 1.5e3, 20e3)


def test_dynamic_range_of_white_noise():
    # 1.55 V peak over 50 nV/rtHz in 20 kHz: 20 log(1.55 / sqrt(2) / 7.07 uV) = 103.8 dB
    dr_db, *_ = model.dynamic_range(amplifier(), 50e-3, seed=1)
    assert dr_db == pytest.approx(103.8, abs=0.3)


# Worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_flatness_in_both_orders(order):
    gm = np.full(63, 80e-6)
    gm[5], gm[55] = 72e-6, 92e-6
    assert model.gm_flatness(GRID, gm[::order], 1.65) == pytest.approx((0.9, 1.15))


def test_flatness_reference_at_mid():
    gm = np.linspace(60e-6, 100e-6, 63)
    low, high = model.gm_flatness(GRID, gm, 1.65)
    assert low == pytest.approx(60 / 80) and high == pytest.approx(100 / 80)


@pytest.mark.parametrize("first, second", [(-70.0, -73.5), (-73.5, -70.0)])
def test_thd_error_in_both_orders(first, second):
    assert model.thd_error(first, second) == pytest.approx(3.5)


def test_ideal_steering_holds_the_sum():
    # sqrt(IN) + sqrt(IP) = 2 sqrt(10 uA) along the whole table
    root_n = np.linspace(0, 2, 63) * math.sqrt(10e-6)
    tail_n, tail_p = root_n ** 2, (2 * math.sqrt(10e-6) - root_n) ** 2
    assert model.steering_range(tail_n, tail_p) == pytest.approx((1.0, 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_steering_range_in_both_orders(order):
    # IN + IP = 40 uA with equal halves gives the largest sum, sqrt(2)
    tail_n = np.array([0, 20e-6, 40e-6, 40e-6])
    tail_p = np.array([36e-6, 20e-6, 0, 0])
    if order == -1:
        tail_n, tail_p = tail_n[[2, 1, 0, 3]], tail_p[[2, 1, 0, 3]]
    low, high = model.steering_range(tail_n, tail_p)
    assert low == pytest.approx(math.sqrt(36 / 40)) and high == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_range_in_both_orders(order):
    measured = np.array([0.9, 1.0, 1.1])[::order]
    assert model.ratio_range(measured, np.ones(3)) == pytest.approx((0.9, 1.1))


# Block runs: fold-node currents

def corner(tmp_path, supply=3.3):
    return block_runs.Corner("tt", supply, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def write_sweep(path, grid, columns):
    with open(path, "w") as out:
        for index, point in enumerate(np.concatenate([grid, grid])):
            out.write("".join(f" {point: .10e} {value[index]: .10e}" for value in columns) + "\n")


def synthetic_sweep(grid, gm_n, gm_p, tail_n, tail_p, vos):
    """Fold-device currents of pairs with known gm, for probe steps of -6 and +6 mV."""
    vos = np.full(len(grid), vos)
    vid = np.concatenate([vos - 6e-3, vos + 6e-3])
    gm_n, gm_p, tail_n, tail_p = (np.concatenate([x, x]) for x in (gm_n, gm_p, tail_n, tail_p))
    n_plus, n_minus = tail_n / 2 + gm_n * vid / 2, tail_n / 2 - gm_n * vid / 2
    p_plus, p_minus = tail_p / 2 - gm_p * vid / 2, tail_p / 2 + gm_p * vid / 2
    source = 40e-6
    inp = np.concatenate([grid, grid])
    return [inp, inp - vid, np.full_like(inp, 1.65),
            np.full_like(inp, source), np.full_like(inp, source), source - n_minus, source - n_plus,
            source - p_minus, source - p_plus, np.full_like(inp, source), np.full_like(inp, source)]


def test_gm_table_known_pairs(tmp_path):
    here = corner(tmp_path)
    grid = here.grid()
    gm_n = np.linspace(0, 80e-6, len(grid))
    gm_p = np.linspace(90e-6, 0, len(grid))
    tail_n = np.linspace(0, 40e-6, len(grid))
    tail_p = 40e-6 - tail_n
    write_sweep(tmp_path / "gm_sweep.txt", grid, synthetic_sweep(grid, gm_n, gm_p, tail_n, tail_p, 20e-6))
    table = block_runs.gm_table(here, tmp_path / "gm_sweep.txt")
    assert table.gm_n == pytest.approx(gm_n, abs=1e-12)
    assert table.gm_p == pytest.approx(gm_p, abs=1e-12)
    assert table.tail_n == pytest.approx(tail_n, abs=1e-15)
    assert table.tail_p == pytest.approx(tail_p, abs=1e-15)
    assert table.vid == pytest.approx(np.full(len(grid), 20e-6), abs=1e-15)


def test_gm_table_of_an_ngspice_run(tmp_path):
    # recorded by the gm block run at tt on the extracted input stage
    table = block_runs.gm_table(corner(tmp_path), CASES / "model_gm_sweep.txt")
    assert np.interp(1.65, table.vcm, table.gm) == pytest.approx(79.08e-6, rel=1e-3)
    assert table.tail_p[0] == pytest.approx(40.26e-6, rel=1e-3)
    assert table.tail_n[-1] == pytest.approx(40.11e-6, rel=1e-3)


def test_gm_table_wrong_grid(tmp_path):
    # a 3.0 V corner has fewer points than the 3.3 V record
    with pytest.raises(block_runs.BlockRunError, match="rows"):
        block_runs.gm_table(corner(tmp_path, 3.0), CASES / "model_gm_sweep.txt")


def test_gm_table_probe_without_effect(tmp_path):
    here = corner(tmp_path)
    grid = here.grid()
    columns = synthetic_sweep(grid, np.full(len(grid), 8e-5), np.zeros(len(grid)),
                              np.full(len(grid), 4e-5), np.zeros(len(grid)), 0.0)
    columns[1] = columns[0].copy()
    write_sweep(tmp_path / "gm_sweep.txt", grid, columns)
    with pytest.raises(block_runs.BlockRunError, match="probe"):
        block_runs.gm_table(here, tmp_path / "gm_sweep.txt")


# Block runs: bad output

def good_sweep_lines():
    return (CASES / "model_gm_sweep.txt").read_text().splitlines()


def rejected(tmp_path, lines, message):
    path = tmp_path / "gm_sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(block_runs.BlockRunError, match=message):
        block_runs.gm_table(corner(tmp_path), path)


def test_missing_sweep(tmp_path):
    with pytest.raises(block_runs.BlockRunError, match="cannot read"):
        block_runs.gm_table(corner(tmp_path), tmp_path / "gm_sweep.txt")


def test_empty_sweep(tmp_path):
    rejected(tmp_path, [], "0 rows")


def test_nan_in_sweep(tmp_path):
    lines = good_sweep_lines()
    fields = lines[40].split()
    fields[7] = "nan"
    lines[40] = " ".join(fields)
    rejected(tmp_path, lines, "non-finite")


def test_garbled_field_in_sweep(tmp_path):
    lines = good_sweep_lines()
    lines[40] = lines[40].replace("e-05", "x-05", 1)
    rejected(tmp_path, lines, "non-numeric")


@pytest.mark.parametrize("keep", [21, 23])
def test_wrong_column_count_in_sweep(tmp_path, keep):
    lines = good_sweep_lines()
    lines[40] = " ".join((lines[40].split() * 2)[:keep])
    rejected(tmp_path, lines, "expected 22 columns")


def test_missing_row_in_sweep(tmp_path):
    lines = good_sweep_lines()
    del lines[70]
    rejected(tmp_path, lines, "125 rows")


def test_scale_columns_differ(tmp_path):
    lines = good_sweep_lines()
    fields = lines[40].split()
    fields[2] = "9.9e-01"
    lines[40] = " ".join(fields)
    rejected(tmp_path, lines, "scale")


# Block runs: ngspice logs

OPENLOOP_ROWS = [126, 63, 91, 1, 1]


def test_recorded_log_passes():
    # open-loop log of the tt run, less the resistor models' vmax warnings
    block_runs.check_log((CASES / "model_openloop.txt").read_text(), OPENLOOP_ROWS)


def test_log_with_a_missing_analysis():
    text = (CASES / "model_openloop.txt").read_text().replace("No. of Data Rows : 91", "")
    with pytest.raises(block_runs.BlockRunError, match="4 analyses"):
        block_runs.check_log(text, OPENLOOP_ROWS)


def test_log_with_a_missing_value():
    text = (CASES / "model_openloop.txt").read_text().replace("No. of Data Rows : 63", "No. of Data Rows : ")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.check_log(text, OPENLOOP_ROWS)


def test_log_with_a_short_sweep():
    text = (CASES / "model_openloop.txt").read_text().replace("No. of Data Rows : 126", "No. of Data Rows : 80")
    with pytest.raises(block_runs.BlockRunError, match="80 rows"):
        block_runs.check_log(text, OPENLOOP_ROWS)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x1.gp)",
    "doAnalyses: iteration limit reached",
    "Note: Transient op started",
    "run simulation(s) aborted",
])
def test_log_with_an_error(line):
    text = (CASES / "model_openloop.txt").read_text() + line + "\n"
    with pytest.raises(block_runs.BlockRunError):
        block_runs.check_log(text, OPENLOOP_ROWS)


def test_transient_count_may_vary():
    block_runs.check_log("No. of Data Rows : 71\nNo. of Data Rows : 1\nNo. of Data Rows : 1234\n"
                         "No. of Data Rows : 3500\n", block_runs.FOLLOWER_ROWS)


# Block runs: open loop and step

def test_parameters_from_an_open_loop(tmp_path):
    # the block-run arithmetic gives back the model that made the AC record
    amp = amplifier(second_pole=15e6)
    frequency = np.logspace(-1, 8, block_runs.AC_POINTS)
    gain = model.open_loop_gain(amp, frequency)
    loop = block_runs.OpenLoop(frequency, gain)
    omega = 2 * math.pi * block_runs.FOLD_FREQUENCY
    reference = complex(model.open_loop_gain(amp, block_runs.FOLD_FREQUENCY)) / 80e-6
    fold_n, fold_p = 1j * omega * 7e-9 * reference, -1j * omega * 9e-9 * reference
    table = block_runs.GmTable(GRID, amp.gm_n, amp.gm_p, amp.tail_n, amp.tail_p, np.zeros(63))
    derived = block_runs.derive(corner(tmp_path), table, amp.level, amp.hold, loop, fold_n, fold_p,
                                5e6, 4e6, amp.noise_frequency, amp.noise_density)
    assert derived.miller == pytest.approx(2e-12, rel=1e-3)
    assert derived.second_pole == pytest.approx(15e6, rel=0.02)
    assert derived.fold_delay_n == pytest.approx(7e-9, rel=1e-3)
    assert derived.fold_delay_p == pytest.approx(-9e-9, rel=1e-3)
    assert derived.slew_rise == pytest.approx(10e-6, rel=1e-3)
    assert derived.slew_fall == pytest.approx(8e-6, rel=1e-3)


def test_slew_rates_each_edge(tmp_path):
    time = np.arange(7001) * 1e-9
    rise = np.clip(0.65 + (time - 1e-6) * 10e6, 0.65, 2.65)
    out = np.where(time < 4.01e-6, rise, np.clip(2.65 - (time - 4.01e-6) * 4e6, 0.65, 2.65))
    with open(tmp_path / "step_wave.txt", "w") as wave:
        for row in zip(time, out):
            wave.write(" {: .8e} {: .8e}\n".format(*row))
    rising, falling = block_runs.slew_rates(tmp_path / "step_wave.txt")
    assert rising == pytest.approx(10e6, rel=1e-3)
    assert falling == pytest.approx(4e6, rel=1e-3)


# Tables left in a run folder

def test_tables_give_back_the_model(tmp_path):
    amp = amplifier(vos_n=-27e-6, fold_delay_p=-8e-9, slew_fall=30e-6)
    table = block_runs.GmTable(GRID, amp.gm_n, amp.gm_p, amp.tail_n, amp.tail_p, np.zeros(63))
    block_runs.write_amplifier(tmp_path, amp, table, block_runs.square_law_columns(table))
    again = block_runs.read_amplifier(tmp_path)
    for field in dataclasses.fields(model.Amplifier):
        assert np.allclose(getattr(again, field.name), getattr(amp, field.name), rtol=1e-6, atol=1e-15)


def test_recorded_tables_thd():
    # the tt run of the model bench gave -73.03 dB
    amp = block_runs.read_amplifier(CASES / "model_tables_tt")
    assert model.follower_thd(amp) == pytest.approx(-73.03, abs=0.05)


def copy_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES / "model_tables_tt", folder)
    return folder


def test_missing_table(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "noise_table.txt").unlink()
    with pytest.raises(block_runs.BlockRunError, match="cannot read"):
        block_runs.read_amplifier(folder)


def test_missing_parameter(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "model_parameters.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("miller")))
    with pytest.raises(block_runs.BlockRunError, match="miller"):
        block_runs.read_amplifier(folder)


def test_parameter_in_wrong_unit(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "model_parameters.txt"
    path.write_text(path.read_text().replace(" pF", " nF"))
    with pytest.raises(block_runs.BlockRunError, match="unexpected"):
        block_runs.read_amplifier(folder)


@pytest.mark.parametrize("damage, message", [
    (lambda fields: fields[:-1], "columns"),
    (lambda fields: fields[:3] + ["nan"] + fields[4:], "non-finite"),
    (lambda fields: fields[:3] + ["--"] + fields[4:], "non-numeric"),
])
def test_garbled_gm_table(tmp_path, damage, message):
    folder = copy_tables(tmp_path)
    path = folder / "gm_table.txt"
    lines = path.read_text().splitlines()
    lines[20] = " ".join(damage(lines[20].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(block_runs.BlockRunError, match=message):
        block_runs.read_amplifier(folder)


# Benches that cannot run

@pytest.mark.parametrize("script", ["bench.py", "gm_bench.py"])
def test_bench_outside_signoff_fails(script):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / script)], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_gm_run_without_cells(tmp_path):
    # a missing ngspice fails here too
    (tmp_path / "header.spice").write_text("* no models\n.param vdd=3.3\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.measure_gm(corner(tmp_path))
