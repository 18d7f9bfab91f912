import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "headroom_table.py"
CASES = Path(__file__).resolve().parent / "cases" / "headroom"
NETLIST = CASES / "summing_stage.spice"

BENCHES = {"open": "headroom_open", "follower": "headroom_follower"}
RECORDS = {
    ("tt", "open"): "tt.open.txt",
    ("tt", "follower"): "tt.follower.txt",
    ("ss_cold", "open"): "ss_cold.open.txt",
    ("ss_cold", "follower"): "ss_cold.follower.txt",
}

# device: (least margin in mV, corner, case, input in V)
EXPECTED = {
    "xm1": ("10.0", "tt", "open loop", "0.20"),
    "xm2": ("5.0", "ss_cold", "follower", "0.25"),
    "xm3": ("-12.0", "tt", "follower", "0.40"),
}


def run(*arguments, netlist=NETLIST):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--netlist", str(netlist), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT,
    )


def build_tree(base, replace=None, leave_out=None):
    """Run folders laid out as signoff leaves them, with one record file swapped or left out."""
    for (corner, case), name in RECORDS.items():
        if (corner, case) == leave_out:
            continue
        if replace and (corner, case) == replace[0]:
            name = replace[1]
        bench = BENCHES[case]
        folder = base / f"{corner}.{bench}" / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / "headroom.txt")
    return base


def table(tmp_path, corners="tt ss_cold", **tree):
    build = build_tree(tmp_path / "build", **tree)
    out = tmp_path / "out"
    return run("table", build, out, "--corners", corners), out


def least_rows(out):
    rows = {}
    for line in (out / "table.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith("xm"):
            device, _, margin, _, _, corner, case, level = cells
            rows[device] = (margin, corner, case, level)
    return rows


# Device list

def test_device_script_lists_only_the_summing_stage(tmp_path):
    script = tmp_path / "devices.sp"
    result = run("devices", script)
    assert result.returncode == 0, result.stderr
    assert script.read_text().splitlines() == [
        "*ng_script",
        "set devices = ( xm1 xm2 xm3 )",
        "set models = ( sg13_hv_pmos sg13_hv_nmos sg13_hv_nmos )",
    ]


def test_device_script_from_the_design(tmp_path):
    script = tmp_path / "devices.sp"
    result = run("devices", script, netlist=ROOT / "analog" / "summing_stage.spice")
    assert result.returncode == 0, result.stderr
    lines = script.read_text().splitlines()
    devices = lines[1].split()[4:-1]
    models = lines[2].split()[4:-1]
    assert devices[:2] == ["xm1", "xm2"]
    assert len(devices) == len(set(devices)) == len(models)
    assert set(models) <= {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt other A B\nxm1 A B B B sg13_hv_nmos w=1u l=1u\n.ends\n")
    result = run("devices", tmp_path / "devices.sp", netlist=netlist)
    assert result.returncode == 1
    assert "no xm devices" in result.stderr
    assert not (tmp_path / "devices.sp").exists()


# Table

def test_known_answer(tmp_path):
    result, out = table(tmp_path)
    assert result.returncode == 0, result.stderr
    assert least_rows(out) == EXPECTED

    margins = (out / "margins.txt").read_text().splitlines()
    assert len(margins) == 1 + 2 * (4 + 3) * 3
    assert margins[1].split() == ["tt", "openloop", "0.100", "xm1", "0.26000", "0.21000", "50.00"]


def test_least_does_not_follow_corner_order(tmp_path):
    result, out = table(tmp_path, corners="ss_cold tt")
    assert result.returncode == 0, result.stderr
    assert least_rows(out) == EXPECTED


def test_walk_order_is_sorted_by_input(tmp_path):
    result, out = table(tmp_path)
    assert result.returncode == 0, result.stderr
    levels = [
        float(line.split()[2])
        for line in (out / "margins.txt").read_text().splitlines()[1:]
        if line.startswith("ss_cold  openloop") and " xm1 " in line
    ]
    assert levels == [0.1, 0.2, 0.3, 0.4]


@pytest.mark.parametrize("name, case, message", [
    ("garbled.txt", "follower", "headroom.txt:7: '3.0e-2x' is not a number"),
    ("truncated_line.txt", "open", "headroom.txt:14: expected 6 columns"),
    ("not_finite.txt", "follower", "headroom.txt:3: nan is not finite"),
    ("unknown_device.txt", "open", "xm13 is not in the summing stage"),
    ("short_sweep.txt", "open", "no reading of xm1 at 0.4 V"),
])
def test_faulty_records_fail(tmp_path, name, case, message):
    result, out = table(tmp_path, replace=(("tt", case), name))
    assert result.returncode == 1
    assert f"tt.{BENCHES[case]}" in result.stderr
    assert message in result.stderr
    assert not (out / "table.md").exists()


def test_missing_device_fails(tmp_path):
    result, out = table(tmp_path, replace=(("ss_cold", "open"), "missing_device.txt"))
    assert result.returncode == 1
    assert "no reading of xm3 at 0.3 V" in result.stderr
    assert "ss_cold.headroom_open" in result.stderr
    assert not (out / "table.md").exists()


def test_missing_file_fails(tmp_path):
    result, out = table(tmp_path, leave_out=("ss_cold", "follower"))
    assert result.returncode == 1
    assert "ss_cold.headroom_follower" in result.stderr and "missing" in result.stderr
    assert not (out / "table.md").exists()


def test_missing_corner_fails(tmp_path):
    result, out = table(tmp_path, corners="tt ss_cold ff_hot")
    assert result.returncode == 1
    assert "ff_hot.headroom_open" in result.stderr
