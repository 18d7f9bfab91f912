#!/usr/bin/env python3
"""Operating-point margin of the summing stage's devices, from the headroom benches."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "analog" / "summing_stage.spice"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]

# bench, the case its records name, and the words for the table
BENCHES = [
    ("headroom_open", "openloop", "open loop"),
    ("headroom_follower", "follower", "follower"),
]
STEP = 0.1


class RecordError(Exception):
    pass


def netlist_devices(path, subckt="summing_stage"):
    """(instance, model) of every xm line of the subcircuit, in netlist order."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    devices = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif keyword == ".ends":
            if inside:
                break
        elif inside and keyword.startswith("xm"):
            if len(words) < 6 or "=" in words[5]:
                raise RecordError(f"{path}: no model on {words[0]}")
            devices.append((keyword, words[5].lower()))
    if not devices:
        raise RecordError(f"{path}: no xm devices in .subckt {subckt}")
    return devices


def write_device_script(devices, path):
    names = " ".join(name for name, _ in devices)
    models = " ".join(model for _, model in devices)
    Path(path).write_text(f"*ng_script\nset devices = ( {names} )\nset models = ( {models} )\n")


def expected_inputs(case, supply):
    if case == "follower":
        return [0.1, supply / 2, supply - 0.1]
    count = int(round((supply - 0.2) / STEP)) + 1
    return [0.1 + STEP * index for index in range(count)]


def read_records(path, case, names):
    """{(input, device): (vds, vdss, vsat)} of one run, checked to be whole."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")

    supply = None
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "#":
            if len(words) == 3 and words[1] == "supply":
                supply = parse_number(words[2], where)
            continue
        if len(words) != 6:
            raise RecordError(f"{where}: expected 6 columns, got {len(words)}")
        if words[0] != case:
            raise RecordError(f"{where}: case {words[0]}, expected {case}")
        device = words[2]
        if device not in names:
            raise RecordError(f"{where}: {device} is not in the summing stage")
        level, vds, vdss, vsat = (parse_number(word, where) for word in words[1:2] + words[3:])
        key = (round(level, 6), device)
        if key in records:
            raise RecordError(f"{where}: {device} at {level} V given twice")
        records[key] = (vds, vdss, vsat)

    if supply is None:
        raise RecordError(f"{path}: no supply line")
    inputs = [round(level, 6) for level in expected_inputs(case, supply)]
    extra = {level for level, _ in records} - set(inputs)
    if extra:
        raise RecordError(f"{path}: unexpected inputs {sorted(extra)}")
    for level in inputs:
        for name in names:
            if (level, name) not in records:
                raise RecordError(f"{path}: no reading of {name} at {level} V")
    return records


def parse_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise RecordError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {word} is not finite")
    return value


def record_path(build, corner, bench):
    return Path(build) / f"{corner}.{bench}" / "spec" / bench / corner / "headroom.txt"


def collect(build, corners, devices):
    """Rows (corner, case, input, device, vds, vdss, vsat) in corner, case and input order."""
    names = [name for name, _ in devices]
    rows = []
    for corner in corners:
        for bench, case, _ in BENCHES:
            records = read_records(record_path(build, corner, bench), case, names)
            for (level, device), (vds, vdss, vsat) in sorted(
                records.items(), key=lambda item: (item[0][0], names.index(item[0][1]))
            ):
                rows.append((corner, case, level, device, vds, vdss, vsat))
    return rows


def least_margins(rows, devices):
    """The row of least margin for each device. A tie goes to the row met first."""
    least = {}
    for row in rows:
        device = row[3]
        if device not in least or row[6] < least[device][6]:
            least[device] = row
    return [least[name] for name, _ in devices]


def margins_text(rows):
    lines = [f"{'corner':<8} {'case':<9} {'input_v':>7} {'device':<6} {'vds_v':>9} {'vdss_v':>9} {'margin_mv':>9}"]
    for corner, case, level, device, vds, vdss, vsat in rows:
        lines.append(
            f"{corner:<8} {case:<9} {level:>7.3f} {device:<6} {vds:>9.5f} {vdss:>9.5f} {vsat * 1000:>9.2f}"
        )
    return "\n".join(lines) + "\n"


def table_text(least, devices, corners):
    cases = {case: words for _, case, words in BENCHES}
    models = dict(devices)
    lines = [
        "# Summing-stage headroom",
        "",
        "Each summing-stage device's least margin (VDS less the model's VDSS) over the corners "
        + ", ".join(corners[:-1]) + (" and " if len(corners) > 1 else "") + corners[-1]
        + ". The cases are the open-loop common-mode sweep from 0.1 V to VDDA-0.1 V in 0.1 V "
        "steps and the unity-gain follower at 0.1 V, VDDA/2 and VDDA-0.1 V. The input is the "
        "common mode in the open loop and VIN in the follower. PMOS values are magnitudes.",
        "",
        "| Device | Model | Least margin (mV) | VDS (V) | VDSS (V) | Corner | Case | Input (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, case, level, device, vds, vdss, vsat in least:
        lines.append(
            f"| {device} | {models[device]} | {vsat * 1000:.1f} | {vds:.3f} | {vdss:.3f} "
            f"| {corner} | {cases[case]} | {level:.2f} |"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST))
    commands = parser.add_subparsers(dest="command", required=True)

    script = commands.add_parser("devices", help="write the device lists as an ngspice script")
    script.add_argument("script")

    table = commands.add_parser("table", help="collect the runs into the table")
    table.add_argument("build", help="folder holding CORNER.BENCH run folders")
    table.add_argument("out", help="folder for table.md and margins.txt")
    table.add_argument("--corners", default=" ".join(CORNERS))

    arguments = parser.parse_args(argv)
    try:
        devices = netlist_devices(arguments.netlist)
        if arguments.command == "devices":
            write_device_script(devices, arguments.script)
            return 0

        corners = arguments.corners.split()
        if not corners:
            raise RecordError("no corners given")
        rows = collect(arguments.build, corners, devices)
        least = least_margins(rows, devices)
    except (RecordError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "margins.txt").write_text(margins_text(rows))
    (out / "table.md").write_text(table_text(least, devices, corners))
    for corner, case, level, device, _, _, vsat in least:
        print(f"{device:<6} {vsat * 1000:8.1f} mV  {corner} {case} {level:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
