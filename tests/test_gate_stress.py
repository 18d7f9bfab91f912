import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gate_stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NMOS = "n.x1.xmux.xls_tap0_b_n.nsg13_hv_nmos"
PMOS = "n.x1.xin.x17.nsg13_hv_pmos"


def record(rows):
    """wrdata rows: time then value, for vgs, vds and vsb of each device in turn."""
    return "\n".join(" ".join(f"{time} {value}" for value in values) for time, values in rows) + "\n"


def test_names_from_print_all():
    names = gate_stress.device_names((CASES / "gate_print_all.txt").read_text())
    assert names == sorted([NMOS, PMOS])


def test_no_devices_fails():
    with pytest.raises(gate_stress.ShowError):
        gate_stress.device_names("g = 1.5\ny = 2.0\n")


def test_last_row_known_answer():
    text = record([("0", ["0", "0", "0", "0", "0", "0"]),
                   ("1.5e-05", ["3.6", "0.01", "-1e-9", "1.2", "3.3", "0"])])
    devices = gate_stress.parse_last_row(text, [NMOS, PMOS])
    assert devices[NMOS] == {"vgs": 3.6, "vds": 0.01, "vsb": -1e-9}
    assert devices[PMOS] == {"vgs": 1.2, "vds": 3.3, "vsb": 0.0}


@pytest.mark.parametrize("text", [
    "",                                                       # empty
    record([("1e-6", ["3.6", "0.01"])]),                      # a column short
    record([("1e-6", ["3.6", "0.01", "x"])]),                 # garbled
    record([("1e-6", ["3.6", "nan", "0"])]),                  # not finite
    "1e-6 3.6 2e-6 0.01 1e-6 0\n",                           # times differ
])
def test_last_row_bad_input_fails(text):
    with pytest.raises(gate_stress.ShowError):
        gate_stress.parse_last_row(text, [NMOS])


def test_gate_voltage_takes_drain_side():
    # gate at 0.3 V, drain 3.3 V above the source: 3.0 V across the drain end
    assert gate_stress.gate_voltage({"vgs": 0.3, "vds": 3.3, "vsb": 0.0}) == pytest.approx(3.0)


def test_gate_voltage_takes_bulk_with_its_sign():
    # source 1.5 V above the bulk: the gate sees vgs + vsb against the bulk
    assert gate_stress.gate_voltage({"vgs": 2.0, "vds": 0.0, "vsb": 1.5}) == pytest.approx(3.5)
    assert gate_stress.gate_voltage({"vgs": 2.0, "vds": 0.0, "vsb": -1.5}) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_in_either_order(order):
    low = ("normal", {NMOS: {"vgs": 1.0, "vds": 0.0, "vsb": 0.0}})
    high = ("test", {NMOS: {"vgs": 3.5, "vds": 0.0, "vsb": 0.0}})
    states = [low, high] if order == 0 else [high, low]
    assert gate_stress.worst_by_device(states)[NMOS] == (3.5, "test")


def test_classes_merge_the_control_lines_and_count_over_rating():
    worst = {"n.x1.xmux.xls_tap0_b_n.nsg13_hv_nmos": (3.6, "a"),
             "n.x1.xmux.xls_bus_in_b_n.nsg13_hv_nmos": (3.0, "b"),
             PMOS: (3.4, "c")}
    table = gate_stress.by_class(worst)
    assert table[("test_mux", "xls_*_b_n", "nmos")] == (3.6, 2, 1, "a")
    assert table[("input_stage", "extracted device", "pmos")] == (3.4, 1, 1, "c")
    summary = gate_stress.summarise(table)
    assert summary[("test_mux", "nmos")] == (1, 2, 3.6)


def test_unexpected_name_fails():
    with pytest.raises(gate_stress.ShowError):
        gate_stress.device_class("m.x1.xm1")


def test_a_device_at_the_rating_is_not_over_it():
    worst = {NMOS: (3.3000004, "a"), PMOS: (3.302, "b")}
    table = gate_stress.by_class(worst)
    assert table[("test_mux", "xls_*_b_n", "nmos")][2] == 0
    assert table[("input_stage", "extracted device", "pmos")][2] == 1
