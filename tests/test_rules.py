import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = Path(__file__).resolve().parent / "cases" / "rule_layouts.py"

# case: (lu_b_violations, wide_metal_violations)
EXPECTED = {
    "lu_b_19p5": (0, 0),
    "lu_b_20p5": (1, 0),
    "lu_b_diagonal_19p5": (0, 0),
    "lu_b_diagonal_20p5": (1, 0),
    "lu_b_both_sides_20p5": (2, 0),
    "lu_b_in_nwell": (0, 0),
    "lu_b_tie_in_nwell": (1, 0),
    "lu_b_in_pwell_block": (0, 0),
    "lu_b_nsd_block": (0, 0),
    "lu_b_hierarchy": (1, 0),
    "m1_space_0p23": (0, 0),
    "m1_space_0p21": (0, 1),
    "m1_run_0p8_space_0p23": (0, 0),
    "m1_run_0p8_space_0p21": (0, 0),
    "m1_narrow_0p25_space_0p21": (0, 0),
    "m1_width_0p30_space_0p21": (0, 0),
    "m1_both_sides_space_0p21": (0, 2),
    "m1_two_wide_space_0p21": (0, 1),
    "m2_space_0p25": (0, 0),
    "m2_space_0p23": (0, 1),
    "m3_space_0p25": (0, 0),
    "m3_space_0p23": (0, 1),
    "m4_space_0p25": (0, 0),
    "m4_space_0p23": (0, 1),
    "m5_space_0p25": (0, 0),
    "m5_space_0p23": (0, 1),
    "m1_wide_space_0p61": (0, 0),
    "m1_wide_space_0p59": (0, 1),
    "m1_wide_run_8_space_0p59": (0, 0),
    "m1_wide_behind_short_line": (0, 2),
    "m5_wide_space_0p61": (0, 0),
    "m5_wide_space_0p59": (0, 1),
    "tm2_space_5p1": (0, 0),
    "tm2_space_4p9": (0, 1),
    "tm2_run_40_space_4p9": (0, 0),
    "tm2_ind_space_4p9": (0, 0),
}
UNJUDGED = ["empty", "poly_only"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True, capture_output=True)
    return folder


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT,
    )


def counts(result):
    found = dict(re.findall(r"^(\w+_violations) = (\d+)$", result.stdout, re.MULTILINE))
    return int(found["lu_b_violations"]), int(found["wide_metal_violations"])


# Known answers

def test_generator_writes_every_case(cases):
    written = {path.stem for path in cases.glob("*.gds")}
    assert written == set(EXPECTED) | set(UNJUDGED)


@pytest.mark.parametrize("case", EXPECTED)
def test_case(cases, case):
    result = run(cases / f"{case}.gds")
    assert counts(result) == EXPECTED[case], result.stdout
    assert result.returncode == (1 if any(EXPECTED[case]) else 0), result.stderr


def test_places_listed(cases):
    lines = run(cases / "m1_both_sides_space_0p21.gds").stdout.splitlines()
    places = [line for line in lines if line.startswith("  Metal1 space 0.210 um < 0.22 um")]
    assert len(places) == 2

    lines = run(cases / "lu_b_20p5.gds").stdout.splitlines()
    assert "  N+ active beyond 20 um of a substrate tie, (21.000, 0.000) to (21.500, 1.000) um" in lines


def test_child_cell(cases):
    # the strip alone has no tie at all
    result = run(cases / "lu_b_hierarchy.gds", "--cell", "n_strip")
    assert counts(result) == (1, 0)
    assert result.returncode == 1


# Layouts that cannot be judged

def assert_refused(result, message):
    assert result.returncode == 2
    assert "_violations" not in result.stdout
    assert message in result.stderr


def test_missing_file(tmp_path):
    assert_refused(run(tmp_path / "input_stage.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_refused(run(path), "cannot read")


def test_truncated_file(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    whole = (cases / "lu_b_20p5.gds").read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert_refused(run(path), "cannot read")


@pytest.mark.parametrize("case", UNJUDGED)
def test_nothing_to_judge(cases, case):
    assert_refused(run(cases / f"{case}.gds"), "no active area and no metal")


def test_wrong_cell(cases):
    assert_refused(run(cases / "lu_b_19p5.gds", "--cell", "nocell"), "no cell named nocell")
