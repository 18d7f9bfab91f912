import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_curves  # noqa: E402


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_columns_known_answer(tmp_path):
    path = write(tmp_path, "# vcm ugf\n0.1 4.5E+06\n0.15 4.4e6\n")
    table = plot_curves.read_columns(path, 2)
    assert table.shape == (2, 2)
    assert table[0, 0] == 0.1 and table[1, 1] == 4.4e6


@pytest.mark.parametrize("text", ["0.1 4.5e6 7\n", "0.1 four\n", "0.1 nan\n", "# only a header\n", ""])
def test_columns_bad_input_fails(tmp_path, text):
    with pytest.raises(plot_curves.RecordError):
        plot_curves.read_columns(write(tmp_path, text), 2)


def test_columns_missing_file_fails(tmp_path):
    with pytest.raises(plot_curves.RecordError):
        plot_curves.read_columns(tmp_path / "absent.txt", 2)


def test_figure_from_log_known_answer(tmp_path):
    path = write(tmp_path, "noise\nvos_mid_mv = -0.356297\nvos_shift_mv = 0.11099\n", "run.log")
    assert plot_curves.figure_from_log(path, "vos_mid_mv") == -0.356297
    assert plot_curves.figure_from_log(path, "vos_shift_mv") == 0.11099


@pytest.mark.parametrize("text", [
    "vos_shift_mv = 0.1\n",                          # missing
    "vos_mid_mv = 0.1\nvos_mid_mv = 0.2\n",          # twice
    "vos_mid_mv = 0.1x\n",                           # garbled
    "vos_mid_mv = nan\n",                            # not finite
])
def test_figure_from_log_bad_input_fails(tmp_path, text):
    with pytest.raises(plot_curves.RecordError):
        plot_curves.figure_from_log(write(tmp_path, text, "run.log"), "vos_mid_mv")


def test_harmonic_levels_known_answer():
    import numpy as np
    periods, samples = 2, 400
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    signal = np.sin(phase) + 0.01 * np.sin(3 * phase) + 0.001 * np.sin(2 * phase)
    levels = plot_curves.harmonic_levels(signal, periods, count=3)
    assert levels[0] == pytest.approx(0.0, abs=1e-9)
    assert levels[1] == pytest.approx(-60.0, abs=0.01)
    assert levels[2] == pytest.approx(-40.0, abs=0.01)


def test_harmonic_levels_without_fundamental_fails():
    import numpy as np
    with pytest.raises(plot_curves.RecordError):
        plot_curves.harmonic_levels(np.zeros(100), 2)


def test_ugf_record_known_answer(tmp_path):
    table = plot_curves.read_ugf(write(tmp_path, "# vcm ugf gain_db\n0.6 4.9E+06 84.5\n0.65 4.8e6 85\n"))
    assert table.shape == (2, 3)
    assert table[0, 1] == 4.9e6 and table[1, 0] == 0.65 and table[1, 2] == 85


def test_ugf_record_keeps_lost_points_as_gaps(tmp_path):
    import math
    table = plot_curves.read_ugf(write(tmp_path, "# vcm ugf gain_db\n0.6 4.9E+06 84.5\n0.65  84.7\n0.7\n"))
    assert table[0, 1] == 4.9e6 and table[2, 0] == 0.7
    assert math.isnan(table[1, 1]) and table[1, 2] == 84.7
    assert math.isnan(table[2, 1]) and math.isnan(table[2, 2])


@pytest.mark.parametrize("text", ["0.6 4.9e6 84 1\n", "0.6 x 84\n", "0.65 84\n0.7\n", "0.6 inf 84\n", ""])
def test_ugf_record_bad_input_fails(tmp_path, text):
    with pytest.raises(plot_curves.RecordError):
        plot_curves.read_ugf(write(tmp_path, text))


LOOP_RECORD = """# vin ugf_hz pm_deg gain10_db
0.1 4.1893E+06 63.4087 74.3667
0.2 4.94044E+06 63.0085 91.4195
0.3 5.07116E+06 62.9974 103.819
"""


def test_loop_record_known_answer(tmp_path):
    table = plot_curves.read_loop(write(tmp_path, LOOP_RECORD))
    assert table.shape == (3, 4)
    assert table[0, 1] == 4.1893e6 and table[1, 2] == 63.0085 and table[2, 3] == 103.819


@pytest.mark.parametrize("text", [
    LOOP_RECORD + "0.4 5.1e6 62.7\n",                 # short row
    LOOP_RECORD + "0.4 5.1e6 62.7 ?\n",               # garbled
    LOOP_RECORD + "0.3 5.1e6 62.7 104\n",             # input repeated
    "# vin ugf_hz pm_deg gain10_db\n",                # no rows
])
def test_loop_record_bad_input_fails(tmp_path, text):
    with pytest.raises(plot_curves.RecordError):
        plot_curves.read_loop(write(tmp_path, text))


@pytest.mark.parametrize("reader", [plot_curves.read_ugf, plot_curves.read_loop])
def test_record_missing_file_fails(tmp_path, reader):
    with pytest.raises(plot_curves.RecordError):
        reader(tmp_path / "absent.txt")
