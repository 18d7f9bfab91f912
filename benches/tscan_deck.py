#!/usr/bin/env python3
"""Types out benches/tscan.sp, the test-mode scan deck, from the tester timing below."""

import math
from pathlib import Path

# sequencer outputs in the order of the d_cosim output vector
LINES = ["ladder_en", "tap0", "tap1", "tap2", "pin_off", "fb_en",
         "bus_out", "bus_in", "nonly", "ponly"]
CODES = [("01", "nonly"), ("10", "ponly"), ("11", None)]
TAP_FRACTION = [2 / 22, 11 / 22, 20 / 22]
HEADROOM = {("nonly", 0), ("ponly", 2)}   # stepped through, not judged

CLOCK_PERIOD = 20e-9
CLOCK_PHASE = 5e-9      # tester edges fall between clock edges
PIN_EDGE = 1e-9         # tester edges
RESET_RELEASE = 0.1e-6
CODE_START = 0.4e-6
ENTRY = 0.4e-6          # synchronisers, code filter and the PIN_OFF lead
STROBE_HIGH = 0.04e-6
READ_BEFORE = 0.1e-6
BIT_SKEW = 3e-9         # TEST bits of one change move apart, as on a tester
TAP_TOLERANCE = 0.05

# Every step stays 5 us long. The bus readings settle within 3 us at most
# steps, but 2.5 us into a judged step the amplifier's own offset is still up
# to 4 uV and the selected tail up to 32 nA away from its value at 5 us. meas
# keeps seven digits, which rounds bus_in and bus_out to 1 uV, so a drift of
# own_v also reaches bus_err_mv.
PHASE = 5e-6

# Rising clock edges the sequencer needs after each tester edge: two through
# the reset synchroniser, nine for a code change while running (synchroniser,
# code filter, EXIT, ENTER and their waits), five for a strobe and three to
# clear its synchroniser. RST_N falling resets it without a clock. The three
# spare edges also keep eight clocked cycles from one STROBE to the next, the
# least that the datasheet allows.
EDGES_NEEDED = {("rst_n", 1): 2, ("test1", 0): 9, ("test1", 1): 9,
                ("test0", 0): 9, ("test0", 1): 9, ("strobe", 1): 5, ("strobe", 0): 3}
SPARE_EDGES = 3

FOLD = [f"n.x1.xsum.xm{number}.nsg13_hv_{kind}" for number, kind in
        [(1, "pmos"), (2, "pmos"), (3, "pmos"), (4, "pmos"),
         (9, "nmos"), (10, "nmos"), (11, "nmos"), (12, "nmos")]]


def us(t):
    return f"{t * 1e6:.4f}u"


def schedule():
    """Tester edges as (time, level) lists, the reads and the reset time."""
    edges = {"rst_n": [(RESET_RELEASE, 1)], "test1": [], "test0": [], "strobe": []}
    reads = []       # (code, override, step, time)
    start = CODE_START
    for index, (code, override) in enumerate(CODES):
        # a change such as 01 to 10 passes 00 or 11 for a few ns
        for bit, skew in (("test0", 0), ("test1", BIT_SKEW)):
            edges[bit].append((start + skew * index, int(code[1 if bit == "test0" else 0])))
        first = start + ENTRY
        for step in range(6):
            end = first + (step + 1) * PHASE
            reads.append((code, override, step, end - READ_BEFORE))
            if step < 5:
                edges["strobe"] += [(end, 1), (end + STROBE_HIGH, 0)]
        start = first + 6 * PHASE
    reset = start
    edges["rst_n"].append((reset, 0))
    return edges, reads, reset


def bursts(edges):
    """Clock bursts after every tester edge.

    A free-running clock costs about 25 timesteps a cycle for nothing, because
    no device couples CLK to the analog blocks, and it would take the scan to
    about 20 minutes a corner. The tester therefore clocks only after its own
    edges, for as many cycles as the sequencer needs, which it allows: it is
    static and holds every step with CLK stopped."""
    spans = sorted((math.floor((time - CLOCK_PHASE) / CLOCK_PERIOD) + 1,
                    EDGES_NEEDED[pin, level] + SPARE_EDGES)
                   for pin, points in edges.items() for time, level in points
                   if (pin, level) in EDGES_NEEDED)
    windows = []
    for first, count in spans:
        if windows and first <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], first + count)
        else:
            windows.append([first, first + count])
    points = ["0 0"]
    for first, end in windows:
        for cycle in range(first, end):
            rise = cycle * CLOCK_PERIOD + CLOCK_PHASE
            fall = rise + CLOCK_PERIOD / 2
            points += [f"{us(rise)} 0", f"{us(rise + PIN_EDGE)} {{vddd}}",
                       f"{us(fall)} {{vddd}}", f"{us(fall + PIN_EDGE)} 0"]
    lines = ["vclk clk_src 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return lines


def level(value):
    return "{vddd}" if value else "0"


def pin_source(name, points, initial=0):
    text = [f"0 {level(initial)}"]
    state = initial
    for time, new in sorted(points):
        if new == state:
            continue
        text += [f"{us(time)} {level(state)}", f"{us(time + PIN_EDGE)} {level(new)}"]
        state = new
    return f"v{name} {name}_src 0 pwl({' '.join(text)})"


def expected(code, override, step):
    tap = step // 2
    high = {"ladder_en", "pin_off", "fb_en", f"tap{tap}",
            "bus_out" if step % 2 else "bus_in"}
    if override:
        high.add(override)
    return {line: line in high for line in LINES}


def deck():
    edges, reads, reset = schedule()
    stop = reset + 3e-6
    out = ["Amarail test-mode scan, the sequencer acting through the level shifters",
           "* Generated by benches/tscan_deck.py; edit that script, not this file.",
           ".include $ROOT/analog/amarail.spice",
           "vdda vdda 0 {vdd}",
           "vddd vddd 0 {vddd}",
           "vmid mid 0 {vdd/2}",
           "ibias 0 ibias {ibias}",
           ".csparam supply = {vdd}",
           "x1 vdda 0 vddd inp inn out ibias tbus " + " ".join(LINES) + " amarail",
           "",
           "* stated load, INP held at 0.1 V through 1 kOhm, INN left to the feedback gate",
           "rload out mid 10k",
           "cload out 0 12p",
           "ctbus tbus 0 2p",
           "vin src 0 0.1",
           "rin src inp 1k",
           "rinn inn mid 1k",
           "",
           "* The bus is shared on the chip, and its other users and the pad define its",
           "* level while both of our bus gates are open. 1 GOhm stands in for them.",
           "rtbus tbus 0 1g",
           "",
           "* Tester pins through 1 kOhm into the sequencer's input pins. The bridges draw",
           "* no current, and a pin capacitance is left out because at 1 kOhm it only",
           "* rounds the 1 ns edges and costs timesteps.",
           *bursts(edges)]
    for pin in ["rst_n", "test1", "test0", "strobe"]:
        out.append(pin_source(pin, edges[pin]))
    for pin in ["clk", "rst_n", "test1", "test0", "strobe"]:
        out.append(f"r{pin} {pin}_src {pin} 1k")
    out += ["",
            "* Sequencer in Icarus. Inputs switch at half VDDD, and outputs drive the",
            "* control lines through the 1 kOhm of a standard cell's output. d_cosim cannot",
            "* take back a timestep, and with its outputs 200 ps after a clock edge a",
            "* rejected analog step made ngspice report a time reversal in Icarus, so",
            "* the outputs leave 1 ns after the edge.",
            "apins [clk rst_n test1 test0 strobe] [clk_d rst_n_d test1_d test0_d strobe_d] pin_in",
            ".model pin_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p",
            "aseq [clk_d rst_n_d test1_d test0_d strobe_d] [" + " ".join(f"{line}_d" for line in LINES) + "] sequencer",
            ".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/cosim/tscan_sequencer.vvp\"] delay=1n",
            "alines [" + " ".join(f"{line}_d" for line in LINES) + "] [" + " ".join(f"{line}_o" for line in LINES) + "] line_out",
            ".model line_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=200p t_fall=200p"]
    for line in LINES:
        out.append(f"r{line} {line}_o {line} 1k")
    shifted = [f"v(x1.xmux.{line}_s)" for line in LINES]
    out += ["",
            ".control",
            "set num_threads=1",
            "save v(out) v(tbus) v(x1.inp_int) i(vin) " + " ".join(shifted) + " "
            + " ".join(f"@{device}[ids]" for device in FOLD),
            f"tran 5n {us(stop)} 0 20n",
            "* tails by KCL at the summing stage's fold nodes",
            f"let tail_n = @{FOLD[0]}[ids] + @{FOLD[1]}[ids] - @{FOLD[2]}[ids] - @{FOLD[3]}[ids]",
            f"let tail_p = @{FOLD[6]}[ids] + @{FOLD[7]}[ids] - @{FOLD[4]}[ids] - @{FOLD[5]}[ids]",
            "let own = v(out) - v(x1.inp_int)",
            "let half = supply/2",
            "let wrong = 0",
            "set bus_err = 0",
            "set tail_off = 0",
            "set tail_on_min = 1",
            "set tail_on_max = 0"]
    for code, override, step, time in reads:
        tap = step // 2
        name = override or "both"
        out += [f"* {name}, step {step}",
                "let bad = 0"]
        for line, high in expected(code, override, step).items():
            relation = "lt" if high else "gt"
            out += [f"meas tran line_v find v(x1.xmux.{line}_s) at={us(time)}",
                    f"if line_v {relation} half",
                    "  let bad = 1",
                    "end"]
        if step % 2 == 0:
            out += [f"meas tran tap_v find v(tbus) at={us(time)}",
                    f"let tap_dev = abs(tap_v - supply*{TAP_FRACTION[tap]:.6f})",
                    f"if tap_dev gt {TAP_TOLERANCE}",
                    "  let bad = 1",
                    "end",
                    f"meas tran bus_in find v(tbus) at={us(time)}"]
        out += ["let wrong = wrong + bad"]
        if step % 2 == 0 or (override, tap) in HEADROOM:
            continue
        out += [f"meas tran bus_out find v(tbus) at={us(time)}",
                f"meas tran own_v find own at={us(time)}",
                "let err = abs((bus_out - bus_in) - own_v)*1000",
                "if err gt $bus_err",
                "  set bus_err = \"$&err\"",
                "end"]
        if override:
            on, off = ("tail_n", "tail_p") if override == "nonly" else ("tail_p", "tail_n")
            out += [f"meas tran on find {on} at={us(time)}",
                    f"meas tran off find {off} at={us(time)}",
                    "let off = abs(off)",
                    "let on = abs(on)",
                    "if off gt $tail_off",
                    "  set tail_off = \"$&off\"",
                    "end",
                    "if on lt $tail_on_min",
                    "  set tail_on_min = \"$&on\"",
                    "end",
                    "if on gt $tail_on_max",
                    "  set tail_on_max = \"$&on\"",
                    "end"]
    out += ["",
            "* reset at the high tap clears every line at once",
            "let iin = abs(i(vin))",
            f"meas tran inp_peak max iin from={us(reset)} to={us(stop)}",
            f"meas tran inp_charge integ iin from={us(reset)} to={us(stop)}",
            "let tail_off_ua = $tail_off*1e6",
            "let tail_on_min_ua = $tail_on_min*1e6",
            "let tail_on_max_ua = $tail_on_max*1e6",
            "let inp_peak_ua = inp_peak*1e6",
            "let inp_charge_pc = inp_charge*1e12",
            "echo \"bus_err_mv = $bus_err\"",
            "echo \"wrong_steps = $&wrong\"",
            "echo \"tail_off_ua = $&tail_off_ua\"",
            "echo \"tail_on_min_ua = $&tail_on_min_ua\"",
            "echo \"tail_on_max_ua = $&tail_on_max_ua\"",
            "echo \"inp_peak_ua = $&inp_peak_ua\"",
            "echo \"inp_charge_pc = $&inp_charge_pc\"",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("tscan.sp").write_text(deck())
