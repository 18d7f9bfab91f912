"""Block runs that give the model its parameters, at the corner of the calling bench."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import amarail_model as model

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "analog" / "amarail.spice"
NORMAL_MODE = ROOT / "benches" / "normal_mode.inc"

GRID_START = 0.1
GRID_STEP = 0.05
PROBE_CURRENT = 0.5e-6
THD_FREQUENCY = 10e3
THD_AMPLITUDE = 1.3
FOLD_FREQUENCY = 10e3
STEP_HEIGHT = 1.0
NOISE_POINTS = 71  # dec 10 from 1 Hz to 10 MHz
AC_POINTS = 91  # dec 10 from 0.1 Hz to 100 MHz

FOLD_DEVICES = {
    # N pair device currents by KCL at DNP and DNM, P pair at DPP and DPM
    "top_m": "@n.x1.xsum.xm1.nsg13_hv_pmos[ids]",
    "top_p": "@n.x1.xsum.xm2.nsg13_hv_pmos[ids]",
    "cascode_m": "@n.x1.xsum.xm3.nsg13_hv_pmos[ids]",
    "cascode_p": "@n.x1.xsum.xm4.nsg13_hv_pmos[ids]",
    "low_cascode_m": "@n.x1.xsum.xm9.nsg13_hv_nmos[ids]",
    "low_cascode_p": "@n.x1.xsum.xm10.nsg13_hv_nmos[ids]",
    "sink_m": "@n.x1.xsum.xm11.nsg13_hv_nmos[ids]",
    "sink_p": "@n.x1.xsum.xm12.nsg13_hv_nmos[ids]",
}
SWEEP_VECTORS = ["v(x1.inp_int)", "v(x1.inn_int)", "v(out)"] + list(FOLD_DEVICES.values())

ERROR_PATTERN = re.compile(r"\berror\b|doanalyses|aborted|timestep too small|transient op", re.IGNORECASE)
ROWS_PATTERN = re.compile(r"No\. of Data Rows[ \t]*:[ \t]*(\S*)")


class BlockRunError(Exception):
    pass


@dataclass
class Corner:
    name: str
    supply: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockRunError("not started by signoff: " + ", ".join(missing) + " unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist, TOP, NORMAL_MODE):
            if not path.is_file():
                raise BlockRunError(f"missing {path}")
        return corner

    @property
    def mid(self):
        return self.supply / 2

    def grid(self):
        """Input common modes from 0.1 V to VDDA-0.1 V in 50 mV steps."""
        count = round((self.supply - 2 * GRID_START) / GRID_STEP) + 1
        return GRID_START + GRID_STEP * np.arange(count)


# ngspice

def preamble(corner, title):
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
            f".include {TOP}\n.include {NORMAL_MODE}\nvdda vdda 0 {{vdd}}\n")


def run_ngspice(corner, name, deck, rows):
    """Run deck as NAME.sp in the corner's folder and check its log against the expected row counts."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / f"{name}.sp").write_text(deck)
    log_path = corner.folder / f"{name}.log"
    # stderr goes to a file of its own, so that its lines cannot break into those of the log
    with open(log_path, "w") as log, open(corner.folder / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=log, stderr=err)
    text = log_path.read_text(errors="replace") + (corner.folder / f"{name}.err").read_text(errors="replace")
    check_log(text, rows, log_path)
    if result.returncode != 0:
        raise BlockRunError(f"{log_path}: ngspice exited with {result.returncode}")
    return text


def check_log(text, rows, source="log"):
    """Raise on an ngspice error or an analysis whose row count differs from rows.

    rows lists each analysis in order, None where any count above zero will do (a transient).
    """
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise BlockRunError(f"{source}: {line.strip()}")
    found = ROWS_PATTERN.findall(text)
    if len(found) != len(rows):
        raise BlockRunError(f"{source}: {len(found)} analyses reported, expected {len(rows)}")
    for index, (value, expected) in enumerate(zip(found, rows), 1):
        if not value.isdigit():
            raise BlockRunError(f"{source}: analysis {index} reports rows '{value}'")
        if expected is None and int(value) > 0:
            continue
        if int(value) != expected:
            raise BlockRunError(f"{source}: analysis {index} has {value} rows, expected {expected}")


def read_wrdata(path, vectors, rows, complex_values=False):
    """Scale and values of a wrdata file of `vectors` vectors; each repeats the scale."""
    width = 3 if complex_values else 2
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}")
    table = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width * vectors:
            raise BlockRunError(f"{path}:{number}: expected {width * vectors} columns, found {len(words)}")
        try:
            values = [float(field) for field in words]
        except ValueError:
            raise BlockRunError(f"{path}:{number}: non-numeric field in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        table.append(values)
    if len(table) != rows:
        raise BlockRunError(f"{path}: {len(table)} rows, expected {rows}")
    table = np.array(table)
    scale = table[:, 0]
    for column in range(width, width * vectors, width):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise BlockRunError(f"{path}: scale columns differ")
    if complex_values:
        return scale, table[:, 1::3] + 1j * table[:, 2::3]
    return scale, table[:, 1::2]


def check_scale(path, scale, expected):
    if len(scale) != len(expected) or not np.allclose(scale, expected, rtol=0, atol=1e-6):
        raise BlockRunError(f"{path}: sweep points differ from the expected grid")


# Open-loop runs

def openloop_deck(corner, full=True):
    """Follower opened at AC as in the open-loop bench, OUT held at a level set by vlevel.

    The probe current at GP moves the pairs' differential current while the DC loop holds
    every node, so gm comes from the fold-node currents at two probe values.
    """
    grid = corner.grid()
    last = f"{grid[-1] + 1e-6:.6f}"
    saves = " ".join(SWEEP_VECTORS)
    lines = [
        preamble(corner, "Amarail model block runs, open loop at the input common mode"),
        f"vin src 0 dc {corner.mid} ac 1",
        "rin src inp 1k",
        f"vlevel level 0 dc {corner.mid}",
        "eshift out shifted level src 1",
        "lfb shifted inn 1G",
        "cfb inn 0 1",
        "",
        "* Test currents into inner nets, all zero unless a run sets them",
        "iprobe x1.gp 0 dc 0",
        "ifold_np x1.dnp 0 dc 0 ac 0",
        "ifold_nm x1.dnm 0 dc 0 ac 0",
        "ifold_pp 0 x1.dpp dc 0 ac 0",
        "ifold_pm 0 x1.dpm dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* gm and tails over the common mode",
        f"save {saves}",
        f"dc vin {GRID_START} {last} {GRID_STEP} iprobe {-PROBE_CURRENT} {PROBE_CURRENT} {2 * PROBE_CURRENT}",
        f"wrdata gm_sweep.txt {saves}",
    ]
    if full:
        lines += [
            "",
            "* input that holds OUT at each level, common mode at mid-supply",
            f"dc vlevel {GRID_START} {last} {GRID_STEP}",
            "wrdata output_sweep.txt v(x1.inp_int) v(x1.inn_int) v(out)",
            "delete all",
            "",
            "* open-loop gain",
            "save v(out) v(x1.inp_int) v(x1.inn_int)",
            "ac dec 10 0.1 100meg",
            "wrdata ac_sweep.txt v(out) v(x1.inp_int) v(x1.inn_int)",
            "",
            "* a tail step of 1 A, half into each fold node, N pair then P pair",
            "alter vin acmag = 0",
            "alter ifold_np acmag = 0.5",
            "alter ifold_nm acmag = 0.5",
            f"ac lin 1 {FOLD_FREQUENCY} {FOLD_FREQUENCY}",
            "wrdata fold_n.txt v(out)",
            "alter ifold_np acmag = 0",
            "alter ifold_nm acmag = 0",
            "alter ifold_pp acmag = 0.5",
            "alter ifold_pm acmag = 0.5",
            f"ac lin 1 {FOLD_FREQUENCY} {FOLD_FREQUENCY}",
            "wrdata fold_p.txt v(out)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def openloop_rows(corner, full=True):
    count = len(corner.grid())
    return [2 * count, count, AC_POINTS, 1, 1] if full else [2 * count]


@dataclass
class GmTable:
    vcm: np.ndarray
    gm_n: np.ndarray
    gm_p: np.ndarray
    tail_n: np.ndarray
    tail_p: np.ndarray
    vid: np.ndarray

    @property
    def gm(self):
        return self.gm_n + self.gm_p


def gm_table(corner, path):
    """gm_n, gm_p, the tails and the input offset at each common mode from the probed sweep."""
    grid = corner.grid()
    count = len(grid)
    scale, values = read_wrdata(path, len(SWEEP_VECTORS), 2 * count)
    check_scale(path, scale[:count], grid)
    check_scale(path, scale[count:], grid)
    inp, inn, _, *currents = values.T
    device = dict(zip(FOLD_DEVICES, currents))
    vid = inp - inn
    n_plus = device["top_p"] - device["cascode_p"]
    n_minus = device["top_m"] - device["cascode_m"]
    p_plus = device["sink_p"] - device["low_cascode_p"]
    p_minus = device["sink_m"] - device["low_cascode_m"]

    def split(column):
        return column[:count], column[count:]

    low, high = split(vid)
    step = high - low
    if np.any(np.abs(step) < 1e-4):
        raise BlockRunError(f"{path}: the probe current did not move the input")
    n_low, n_high = split(n_plus - n_minus)
    p_low, p_high = split(p_minus - p_plus)
    tail_n = np.mean(split(n_plus + n_minus), axis=0)
    tail_p = np.mean(split(p_plus + p_minus), axis=0)
    return GmTable(grid, (n_high - n_low) / step, (p_high - p_low) / step, tail_n, tail_p, (low + high) / 2)


def hold_table(corner, path):
    """OUT less mid-supply, and the input that holds it there less its value at mid-supply."""
    grid = corner.grid()
    scale, values = read_wrdata(path, 3, len(grid))
    check_scale(path, scale, grid)
    inp, inn, out = values.T
    level = out - corner.mid
    if np.any(np.diff(level) <= 0):
        raise BlockRunError(f"{path}: OUT does not rise with the set level")
    vid = inp - inn
    return level, vid - np.interp(0.0, level, vid)


@dataclass
class OpenLoop:
    frequency: np.ndarray
    gain: np.ndarray  # complex, OUT over the input difference

    def at(self, frequency):
        magnitude = np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(np.abs(self.gain))))
        phase = np.interp(np.log(frequency), np.log(self.frequency), np.unwrap(np.angle(self.gain)))
        return magnitude * np.exp(1j * phase)

    def dc_gain(self):
        return float(abs(self.gain[0]))

    def unity_gain(self):
        magnitude = np.abs(self.gain)
        above = np.nonzero(magnitude >= 1)[0]
        if len(above) == 0 or above[-1] + 1 >= len(magnitude) or above[-1] != len(above) - 1:
            raise BlockRunError("open-loop gain does not cross 1 once in the sweep")
        k = above[-1]
        f0, f1 = np.log(self.frequency[k]), np.log(self.frequency[k + 1])
        m0, m1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        return float(np.exp(f0 + (f1 - f0) * m0 / (m0 - m1)))

    def phase_deg(self, frequency):
        phase = np.interp(np.log(frequency), np.log(self.frequency), np.unwrap(np.angle(self.gain)))
        return float(np.degrees(phase))


def open_loop(path):
    scale, values = read_wrdata(path, 3, AC_POINTS, complex_values=True)
    out, inp, inn = values.T
    difference = inp - inn
    if np.any(np.abs(difference) == 0):
        raise BlockRunError(f"{path}: no input difference")
    return OpenLoop(scale, out / difference)


def fold_response(path):
    _, values = read_wrdata(path, 1, 1, complex_values=True)
    return complex(values[0, 0])


# Follower runs

def follower_deck(corner):
    """The thd bench's set-up, with .noise before the sine and a large step after it."""
    mid = corner.mid
    lines = [
        preamble(corner, "Amarail model block runs, follower"),
        "* vstep stays at 0 V until the step run",
        "vstep base 0 pulse(0 0 0 10n 10n 1 2)",
        f"vin src base dc {mid} ac 1 sin({mid} {THD_AMPLITUDE} {THD_FREQUENCY:g})",
        "rin src inp 1k noisy=0",
        "vfb out inn 0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* input-referred noise, on the default solver because KLU breaks .noise",
        "noise v(out) vin dec 10 1 10meg",
        "setplot noise1",
        "wrdata noise_sweep.txt inoise_spectrum",
        "",
        "* transistor THD, as the thd bench",
        "save v(out) v(src)",
        "tran 0.5u 300u 0 0.25u",
        "linearize v(out) v(src)",
        "wrdata thd_wave.txt v(out) v(src)",
        "",
        "* large step for the slew current",
        f"alter @vin[sin] = [ {mid} 0 {THD_FREQUENCY:g} ]",
        f"alter @vstep[pulse] = [ {-STEP_HEIGHT} {STEP_HEIGHT} 1u 10n 10n 3u 10u ]",
        "tran 1n 7u 0 2n",
        "linearize v(out)",
        "wrdata step_wave.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# noise spectrum and its total, then the THD and step transients
FOLLOWER_ROWS = [NOISE_POINTS, 1, None, None]


def noise_table(path):
    scale, values = read_wrdata(path, 1, NOISE_POINTS)
    density = values[:, 0]
    if np.any(density <= 0):
        raise BlockRunError(f"{path}: noise density is not positive")
    return scale, density


def slew_rates(path):
    """Rising and falling slew rate (V/s) between 20% and 80% of the large step."""
    time, values = read_wrdata(path, 1, 7001)
    out = values[:, 0]

    def settled(at):
        return float(np.interp(at, time, out))

    rates = []
    for start, stop, before, after in ((1e-6, 4e-6, 0.9e-6, 3.9e-6), (4.01e-6, 7e-6, 3.9e-6, 6.9e-6)):
        low, high = settled(before), settled(after)
        if abs(high - low) < STEP_HEIGHT:
            raise BlockRunError(f"{path}: the output moved {high - low:.3f} V on a {2 * STEP_HEIGHT} V step")
        inside = (time >= start) & (time <= stop)
        t, v = time[inside], (out[inside] - low) / (high - low)
        crossings = []
        for level in (0.2, 0.8):
            index = np.nonzero(v >= level)[0]
            if len(index) == 0 or index[0] == 0:
                raise BlockRunError(f"{path}: no {level:.0%} crossing")
            k = index[0]
            crossings.append(t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1]))
        rates.append(0.6 * abs(high - low) / (crossings[1] - crossings[0]))
    return rates


# Parameter set

def square_law_columns(table):
    k_n, k_p, sq_n, sq_p = model.square_law(table.vcm, table.gm_n, table.gm_p, table.tail_n, table.tail_p)
    return k_n, k_p, sq_n, sq_p


def write_gm_table(path, table, square):
    k_n, k_p, sq_n, sq_p = square
    with open(path, "w") as out:
        out.write("# Amarail input stage over the common mode, written by model/block_runs.py\n")
        out.write(f"# square law gm = K sqrt(I_tail): K_n = {k_n * 1e3:.4f} uS/sqrt(uA) fitted at the top point"
                  f" (N pair alone), K_p = {k_p * 1e3:.4f} uS/sqrt(uA) at the bottom point (P pair alone)\n")
        out.write("# vcm_V tail_n_uA tail_p_uA gm_n_uS gm_p_uS gm_uS gm_sq_n_uS gm_sq_p_uS gm_sq_uS"
                  " gm_over_sq vid_uV\n")
        for row in zip(table.vcm, table.tail_n, table.tail_p, table.gm_n, table.gm_p, table.gm,
                       sq_n, sq_p, sq_n + sq_p, table.gm / (sq_n + sq_p), table.vid):
            vcm, *rest = row
            out.write(f"{vcm:.3f} " + " ".join(f"{value * 1e6:.4f}" for value in rest[:8])
                      + f" {rest[8]:.5f} {rest[9] * 1e6:.3f}\n")


def read_columns(path, names):
    """Columns of a table written here, by the names on its last comment line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}")
    header = [line for line in lines if line.startswith("#")]
    if not header:
        raise BlockRunError(f"{path}: no column names")
    columns = header[-1].lstrip("#").split()
    missing = [name for name in names if name not in columns]
    if missing:
        raise BlockRunError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines, 1):
        if line.startswith("#") or not line.strip():
            continue
        values = line.split()
        if len(values) != len(columns):
            raise BlockRunError(f"{path}:{number}: expected {len(columns)} columns, found {len(values)}")
        try:
            values = [float(value) for value in values]
        except ValueError:
            raise BlockRunError(f"{path}:{number}: non-numeric field in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise BlockRunError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    return [table[:, columns.index(name)] for name in names]


SCALARS = {
    # name: (unit, scale from SI)
    "supply": ("V", 1),
    "vos_n": ("uV", 1e6),
    "vos_p": ("uV", 1e6),
    "miller": ("pF", 1e12),
    "second_pole": ("MHz", 1e-6),
    "fold_delay_n": ("ns", 1e9),
    "fold_delay_p": ("ns", 1e9),
    "slew_rise": ("uA", 1e6),
    "slew_fall": ("uA", 1e6),
}


def write_amplifier(folder, amp, table, square):
    folder = Path(folder)
    write_gm_table(folder / "gm_table.txt", table, square)
    with open(folder / "output_table.txt", "w") as out:
        out.write("# Input that holds OUT at a level, VCM at mid-supply, written by model/block_runs.py\n")
        out.write("# level_V hold_uV\n")
        for level, hold in zip(amp.level, amp.hold):
            out.write(f"{level:.6f} {hold * 1e6:.5f}\n")
    with open(folder / "noise_table.txt", "w") as out:
        out.write("# Input-referred noise from .noise, written by model/block_runs.py\n")
        out.write("# frequency_Hz density_nV\n")
        for frequency, density in zip(amp.noise_frequency, amp.noise_density):
            out.write(f"{frequency:.6e} {density * 1e9:.5f}\n")
    with open(folder / "model_parameters.txt", "w") as out:
        out.write("# Scalar parameters of the Amarail model, written by model/block_runs.py\n")
        out.write("# name value unit\n")
        for name, (unit, scale) in SCALARS.items():
            out.write(f"{name} {getattr(amp, name) * scale:.8g} {unit}\n")


def read_amplifier(folder):
    """The model as a bench left it in its run folder."""
    folder = Path(folder)
    path = folder / "model_parameters.txt"
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}")
    scalars = {}
    for words in lines:
        if len(words) != 3 or words[0] not in SCALARS or words[2] != SCALARS[words[0]][0]:
            raise BlockRunError(f"{path}: unexpected line '{' '.join(words)}'")
        try:
            value = float(words[1])
        except ValueError:
            raise BlockRunError(f"{path}: non-numeric value for {words[0]}")
        if not math.isfinite(value):
            raise BlockRunError(f"{path}: non-finite value for {words[0]}")
        scalars[words[0]] = value / SCALARS[words[0]][1]
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise BlockRunError(f"{path}: no value for {', '.join(missing)}")

    vcm, tail_n, tail_p, gm_n, gm_p = read_columns(
        folder / "gm_table.txt", ["vcm_V", "tail_n_uA", "tail_p_uA", "gm_n_uS", "gm_p_uS"])
    level, hold = read_columns(folder / "output_table.txt", ["level_V", "hold_uV"])
    frequency, density = read_columns(folder / "noise_table.txt", ["frequency_Hz", "density_nV"])
    return model.Amplifier(
        vcm=vcm, gm_n=gm_n * 1e-6, gm_p=gm_p * 1e-6, tail_n=tail_n * 1e-6, tail_p=tail_p * 1e-6,
        level=level, hold=hold * 1e-6, noise_frequency=frequency, noise_density=density * 1e-9,
        **scalars)


# Whole sets

def measure_gm(corner):
    """Only the gm sweep, for the short bench."""
    run_ngspice(corner, "gm", openloop_deck(corner, full=False), openloop_rows(corner, full=False))
    return gm_table(corner, corner.folder / "gm_sweep.txt")


@dataclass
class Measured:
    amplifier: model.Amplifier
    table: GmTable
    open_loop: OpenLoop
    thd_db: float
    thd_source_db: float


def measure_all(corner):
    """Every block run at the corner, the transistor THD transient among them."""
    folder = corner.folder
    run_ngspice(corner, "openloop", openloop_deck(corner), openloop_rows(corner))
    table = gm_table(corner, folder / "gm_sweep.txt")
    level, hold = hold_table(corner, folder / "output_sweep.txt")
    loop = open_loop(folder / "ac_sweep.txt")
    fold_n = fold_response(folder / "fold_n.txt")
    fold_p = fold_response(folder / "fold_p.txt")

    run_ngspice(corner, "follower", follower_deck(corner), FOLLOWER_ROWS)
    frequency, density = noise_table(folder / "noise_sweep.txt")
    rise, fall = slew_rates(folder / "step_wave.txt")
    time, out, src = model.thd_fft.read_record(folder / "thd_wave.txt")
    window = model.thd_fft.last_periods(time, THD_FREQUENCY, 2)
    thd_db = model.thd_fft.thd_db(out[window], 2)
    thd_source_db = model.thd_fft.thd_db(src[window], 2)

    amp = derive(corner, table, level, hold, loop, fold_n, fold_p, rise, fall, frequency, density)
    write_amplifier(folder, amp, table, square_law_columns(table))
    write_open_loop(folder / "ac_table.txt", loop)
    return Measured(amp, table, loop, thd_db, thd_source_db)


def derive(corner, table, level, hold, loop, fold_n, fold_p, rise, fall, frequency, density):
    """Model parameters from the block-run results.

    vos_n and vos_p are the input offsets of the probed sweep at VDDA/2 + 0.6 V and
    VDDA/2 - 0.6 V, where one pair works alone. OUT sits at mid-supply there, so the finite
    gain adds nothing to them. Cm gives the measured loop gain at 10 kHz and f2 the excess
    phase at the UGF. A fold delay is the output for a tail step at the fold nodes over the
    output for the same signal current (A / gm_mid), divided by j w.
    """
    gm_mid = float(np.interp(corner.mid, table.vcm, table.gm))
    vos_n = float(np.interp(corner.mid + 0.6, table.vcm, table.vid))
    vos_p = float(np.interp(corner.mid - 0.6, table.vcm, table.vid))

    unity = loop.unity_gain()
    excess = -90.0 - loop.phase_deg(unity)
    if not 0 < excess < 90:
        raise BlockRunError(f"excess phase {excess:.1f} deg at the UGF has no second pole")
    second_pole = unity / math.tan(math.radians(excess))

    omega = 2 * math.pi * FOLD_FREQUENCY
    gain = complex(loop.at(FOLD_FREQUENCY))
    slope = float(np.interp(0.0, level[:-1] + np.diff(level) / 2, np.diff(hold) / np.diff(level)))
    leak = gm_mid * slope
    squared = gm_mid ** 2 / (abs(gain) ** 2 * (1 + (FOLD_FREQUENCY / second_pole) ** 2)) - leak ** 2
    if squared <= 0:
        raise BlockRunError("open-loop gain at 10 kHz is above what the DC gain allows")
    miller = math.sqrt(squared) / omega

    reference = gain / gm_mid
    delay_n = (fold_n / reference).imag / omega
    delay_p = (fold_p / reference).imag / omega

    return model.Amplifier(
        supply=corner.supply, vcm=table.vcm, gm_n=table.gm_n, gm_p=table.gm_p,
        tail_n=table.tail_n, tail_p=table.tail_p, vos_n=vos_n, vos_p=vos_p,
        level=level, hold=hold, miller=miller, second_pole=second_pole,
        fold_delay_n=delay_n, fold_delay_p=delay_p,
        slew_rise=rise * miller, slew_fall=fall * miller,
        noise_frequency=frequency, noise_density=density)


def write_open_loop(path, loop):
    with open(path, "w") as out:
        out.write("# Open-loop gain at mid-supply, written by model/block_runs.py\n")
        out.write("# frequency_Hz gain_dB phase_deg\n")
        for frequency, gain, phase in zip(loop.frequency, loop.gain, np.degrees(np.unwrap(np.angle(loop.gain)))):
            out.write(f"{frequency:.6e} {20 * math.log10(abs(gain)):.4f} {phase:.3f}\n")


def print_gm_table(table, square, stream=sys.stderr):
    k_n, k_p, sq_n, sq_p = square
    print(f"square law gm = K sqrt(I_tail), K_n = {k_n * 1e3:.3f} uS/sqrt(uA) at {table.vcm[-1]:.2f} V"
          f" (N pair alone), K_p = {k_p * 1e3:.3f} uS/sqrt(uA) at {table.vcm[0]:.2f} V (P pair alone)",
          file=stream)
    print("  vcm     IN     IP   gm_n  sq_n   gm_p  sq_p    gm    sq  gm/sq", file=stream)
    for row in zip(table.vcm, table.tail_n * 1e6, table.tail_p * 1e6, table.gm_n * 1e6, sq_n * 1e6,
                   table.gm_p * 1e6, sq_p * 1e6, table.gm * 1e6, (sq_n + sq_p) * 1e6):
        print("{:5.2f} {:6.2f} {:6.2f} {:6.2f} {:5.1f} {:6.2f} {:5.1f} {:5.1f} {:5.1f}".format(*row)
              + f" {row[7] / row[8]:6.3f}", file=stream)
