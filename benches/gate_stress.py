#!/usr/bin/env python3
"""Largest gate-to-channel voltage of every hv device class at four operating states."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

RATING = 3.3
# a device at exactly the rating is not counted over it
ROUNDING = 1e-3
LINES = ["ladder_en", "tap0", "tap1", "tap2", "pin_off", "fb_en",
         "bus_out", "bus_in", "nonly", "ponly"]
BLOCKS = {"xmux": "test_mux", "xbias": "bias", "xin": "input_stage",
          "xsum": "summing_stage", "xout": "output_stage"}

# operating states: input source level and the control lines held high
STATES = [
    ("normal, input at VSSA", "0", []),
    ("normal, input at VDDA", "{vdd}", []),
    ("test, low tap, bus on input", "{vdd/2}", ["ladder_en", "pin_off", "fb_en", "tap0", "bus_in", "ponly"]),
    ("test, high tap, bus on output", "{vdd/2}", ["ladder_en", "pin_off", "fb_en", "tap2", "bus_out", "nonly"]),
]


class ShowError(Exception):
    pass


def device_names(text):
    """Full names of the hv MOS devices, from the internal nodes in 'print all' output."""
    names = sorted(set(re.findall(r"^(n\.\S+\.nsg13_hv_[np]mos)#\w+ = ", text, re.M)))
    if not names:
        raise ShowError("no hv devices in the operating point")
    return names


def gate_voltage(values):
    """Largest of gate-source, gate-drain and gate-bulk, type-corrected as PSP reports them."""
    vgs, vds, vsb = values["vgs"], values["vds"], values["vsb"]
    return max(abs(vgs), abs(vgs - vds), abs(vgs + vsb))


def device_class(name):
    """n.x1.xmux.xls_tap0_ipp.nsg13_hv_pmos -> ('test_mux', 'xls_*_ipp', 'pmos')."""
    parts = name.split(".")
    if len(parts) < 4 or parts[0] != "n" or not parts[-1].startswith("nsg13_hv_"):
        raise ShowError(f"unexpected device name {name}")
    block = BLOCKS.get(parts[2], parts[2])
    instance = ".".join(parts[3:-1])
    if block == "input_stage" and re.fullmatch(r"x\d+", instance):
        instance = "extracted device"
    for line in LINES:
        instance = re.sub(rf"_{line}(?=_|$)", "_*", instance)
    return block, instance, parts[-1][len("nsg13_hv_"):]


def worst_by_device(devices_per_state):
    """Device -> (largest gate voltage over every state, the state that gives it)."""
    worst = {}
    for state, devices in devices_per_state:
        for name, values in devices.items():
            voltage = gate_voltage(values)
            if name not in worst or voltage > worst[name][0]:
                worst[name] = (voltage, state)
    return worst


def by_class(worst):
    """Class -> (largest gate voltage, devices, devices over the rating, state)."""
    table = {}
    for name, (voltage, state) in worst.items():
        key = device_class(name)
        largest, count, over, where = table.get(key, (-1.0, 0, 0, ""))
        if voltage > largest:
            largest, where = voltage, state
        table[key] = (largest, count + 1, over + (voltage > RATING + ROUNDING), where)
    return table


def summarise(table):
    """(block, type) -> (devices over the rating, devices, largest gate voltage)."""
    summary = {}
    for (block, _, kind), (voltage, count, over, _) in table.items():
        old_over, old_count, largest = summary.get((block, kind), (0, 0, 0.0))
        summary[(block, kind)] = (old_over + over, old_count + count, max(largest, voltage))
    return summary


def deck(level, high, control):
    """The follower with its input at level and the control lines in high at 1 us."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path(__file__).resolve().parent.parent
    out = ["Amarail gate voltages at one operating state",
           f".include {header}",
           f".include {netlist}",
           f".include {root}/analog/amarail.spice",
           "vdda vdda 0 {vdd}",
           "vddd vddd 0 {vddd}",
           "vmid mid 0 {vdd/2}",
           "ibias 0 ibias {ibias}",
           "x1 vdda 0 vddd inp inn out ibias tbus " + " ".join(LINES) + " amarail",
           "rload out mid 10k",
           "cload out 0 12p",
           "ctbus tbus 0 2p",
           "rtbus tbus 0 1g",
           f"vin src 0 pwl(0 {{vdd/2}} 1u {{vdd/2}} 1.1u {level})",
           "rin src inp 1k",
           "vfb out inn 0"]
    for line in LINES:
        # the pins are cut off before any tap or feedback gate closes
        start = 1.0 if line in ("ladder_en", "pin_off", "nonly", "ponly") else 1.1
        level_on = "{vddd}" if line in high else "0"
        out += [f"v{line} {line}_src 0 pwl(0 0 {start}u 0 {start + 0.002:.3f}u {level_on})",
                f"r{line} {line}_src {line} 1k"]
    out += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(out) + "\n"


def ngspice(text, path):
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ShowError(f"ngspice failed on {path.name}")
    return result.stdout


def parse_last_row(text, names):
    """Device name -> {vgs, vds, vsb} from the last row of a wrdata record.

    wrdata writes the time and the value of each vector in turn, so a row has
    two columns for each of the three parameters of every device."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ShowError("empty wrdata record")
    width = 2 * 3 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise ShowError(f"row {number}: {len(row)} columns, expected {width}")
    try:
        last = [float(field) for field in rows[-1]]
    except ValueError:
        raise ShowError(f"last row does not parse: {' '.join(rows[-1])[:80]}")
    if not all(math.isfinite(value) for value in last):
        raise ShowError("non-finite value in the last row")
    if len(set(last[0::2])) != 1:
        raise ShowError("the time columns of the last row differ")
    values = last[1::2]
    return {name: {"vgs": values[3 * index], "vds": values[3 * index + 1], "vsb": values[3 * index + 2]}
            for index, name in enumerate(names)}


def run_state(state, names, folder, index):
    """Each state is reached by a transient from the normal-mode operating point, as on the tester."""
    _, level, high = state
    vectors = " ".join(f"@{name}[{parameter}]" for name in names for parameter in ("vgs", "vds", "vsb"))
    record = f"gate_state{index}.txt"
    control = [f"save {vectors}", "tran 10n 15u", f"wrdata {record} {vectors}"]
    ngspice(deck(level, high, control), folder / f"gate_state{index}.sp")
    try:
        text = (folder / record).read_text()
    except OSError as error:
        raise ShowError(f"cannot read {record}: {error.strerror}")
    return parse_last_row(text, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names = device_names(ngspice(deck("{vdd/2}", [], ["op", "print all"]), folder / "gate_names.sp"))
        results = [(state[0], run_state(state, names, folder, index)) for index, state in enumerate(STATES)]
        table = by_class(worst_by_device(results))
    except (ShowError, KeyError, OSError) as error:
        print(f"gate_stress: {error}", file=sys.stderr)
        return 1

    rows = sorted(table.items(), key=lambda item: -item[1][0])
    report = [f"{'block':14} {'device':28} {'type':5} {'count':>5} {'over':>5} {'gate V':>7}  state"]
    for (block, instance, kind), (voltage, count, over, state) in rows:
        report.append(f"{block:14} {instance:28} {kind:5} {count:5d} {over:5d} {voltage:7.3f}  {state}")
    (folder / "gate_table.txt").write_text("\n".join(report) + "\n")
    for line in report:
        print("# " + line, file=sys.stderr)

    summary = summarise(table)
    lines = [f"{'block':14} {'type':5} {'over 3.3 V':>10} {'devices':>8} {'largest V':>9}"]
    for (block, kind), (over, total, voltage) in sorted(summary.items()):
        lines.append(f"{block:14} {kind:5} {over:10d} {total:8d} {voltage:9.3f}")
    (folder / "gate_summary.txt").write_text("\n".join(lines) + "\n")

    largest = max(value[0] for value in table.values())
    supply = float(os.environ["SIGNOFF_VDD"])
    print(f"gate_max_v = {largest:.4f}")
    print(f"gate_over_supply_mv = {(largest - supply) * 1000:.3f}")
    print(f"devices_over_rating = {sum(value[0] for value in summary.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
