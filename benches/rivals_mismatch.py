#!/usr/bin/env python3
"""saawta near rivals under mismatch"""

import re
import sys
from pathlib import Path

from mismatch import ROOT, MeasurementError, setting, simulate, vary

TICK = 6.25
CONVERSION = 16 * TICK
CLOCK_DELAY = 1.0
RELEASE = 20.0
FIRST_TICK = 26.0
INPUT_DELAY = 7.0
INPUT_EDGE = 1.0
READ_TICK = 15.7
STEP = 0.2

# The array comes with the cells, extracted or as its schematic
LEVELS = ["saawta"]

# The reset and a lead-in conversion clear every latch before the measured ones, so an
# operating point that ngspice finds by its transient is accepted here.
LOG_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"transient op failed|unable to open|no such command|undefined parameter|"
                        r"could not find a valid modelname", re.I)
FIGURE = "near_rival_right"
TIME_FIGURE = "near_rival_decision_time"
GAP_FIGURE = "race_gap"
PRINTED = re.compile(r"^\s*(near_rival_right|near_rival_decision_time|"
                     r"(?:winner_cross|runner_cross|freeze)_c\d+)\s*=\s*(\S+)\s*$")

# Six inputs at 0.8 V; a first conversion leaves the copy low, then the pair in both orders
LOW = 0.8
PLAN = [({6: 0.82}, 6), ({3: 1.200, 4: 1.191}, 3), ({3: 1.191, 4: 1.200}, 4)]
MEASURED = [1, 2]


def runner_up(number):
    """The other channel of the pair in a measured conversion."""
    row, winner = PLAN[number]
    (other,) = [k for k in row if k != winner]
    return other


def levels(row):
    return [row.get(k, LOW) for k in range(8)]


def input_lines():
    """PWL sources through 5 kohm, each conversion's levels set after the last done pulse."""
    lines = ["* inputs through 5 kohm, changed after done"]
    rows = [levels(row) for row, _ in PLAN]
    for k in range(8):
        points = [(0.0, rows[0][k])]
        for number, row in enumerate(rows[1:], start=1):
            if row[k] != points[-1][1]:
                time = FIRST_TICK + number * CONVERSION + INPUT_DELAY
                points += [(time, points[-1][1]), (time + INPUT_EDGE, row[k])]
        text = " ".join(f"{time:g}n {level:.4f}" for time, level in points)
        lines += [f"vin{k} src{k} 0 pwl({text})", f"rs{k} src{k} in{k} 5k"]
    return lines + [""]


def read_time(number):
    return FIRST_TICK + number * CONVERSION + READ_TICK * TICK


def deck(header, netlist, control):
    lines = ["* saawta near rivals under mismatch", f".include {header}", f".include {netlist}",
             f".include {control}", ""]
    lines += ["* supply, clock, reset and reference current", "vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_DELAY:g}n 0.2n 0.2n 2.925n {TICK:g}n)",
              f"vrst rst_n 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + 0.2:g}n {{vdd}})",
              "vref_supply ref_supply 0 {vdd}", "iref ref_supply iref 10u", ""]
    lines += input_lines()
    lines += ["* conversion control and macro, 1 pF on the output",
              "xctrl vdd 0 clk rst_n win0 win1 win2 win3 win4 win5 win6 win7 az ref trk boost lrst frz",
              "+ code0 code1 code2 valid code_q0 code_q1 code_q2 valid_q done ctrl_cosim",
              "xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz",
              "+ win0 win1 win2 win3 win4 win5 win6 win7 saawta", "cload out 0 1p", ""]

    # Start the operating point from the reset state, where some seeds' gmin stepping fails
    lines += ["* operating point from the reset state",
              ".nodeset v(xdut.any)=0 v(xdut.trk_n)=0 v(xdut.trk_p)={vdd}",
              ".nodeset " + " ".join(f"v(win{k})=0 v(xdut.xlatch{k}.q)=0" for k in range(8)), ""]
    stop = read_time(len(PLAN) - 1) + 1
    race_nodes = sorted({f"v(xdut.xlatch{k}.c)" for number in MEASURED for k in PLAN[number][0]})
    lines += [".control", "set num_threads=1",
              "save v(vdd) v(code_q0) v(code_q1) v(code_q2) v(valid_q) v(valid) v(xdut.az_n) v(frz) "
              + " ".join(race_nodes),
              f"tran {STEP:g}n {stop:g}n", "let threshold = 0.5*v(vdd)[length(v(vdd))-1]",
              "let right = 0", "let slowest = 0"]

    # Read each registered code, preset to a level that counts as wrong
    for number in MEASURED:
        time = read_time(number)
        winner = PLAN[number][1]
        names = [f"q{bit}_c{number}" for bit in range(3)] + [f"valid_c{number}"]
        probes = [f"v(code_q{bit})" for bit in range(3)] + ["v(valid_q)"]
        for name, probe in zip(names, probes):
            lines += [f"let {name} = -1", f"meas tran {name} find {probe} at={time:g}n"]
        lines.append(f"let code_c{number} = (q0_c{number} gt threshold) + 2*(q1_c{number} gt threshold)"
                     f" + 4*(q2_c{number} gt threshold)")
        lines.append(f"let right = right + (valid_c{number} gt threshold)*(code_c{number} eq {winner})")

        # Time from az opening at the array to the first valid code, as in the decision bench
        begin = FIRST_TICK + number * CONVERSION
        lines += [f"let time_c{number} = 1e-6",
                  f"meas tran time_c{number} trig v(xdut.az_n) val=$&threshold fall=1 td={begin:g}n"
                  f" targ v(valid) val=$&threshold rise=1 td={begin + 7 * TICK - 1:g}n",
                  f"let slowest = slowest + (time_c{number} - slowest)*(time_c{number} gt slowest)"]

        # Time each pair channel's integration node through mid-rail. Each node is pulled far
        # down at the freeze edge, so one that never crosses reads as crossing at freeze.
        # The meas vectors are named apart from the printed figures, because meas prints its own.
        begin_race = begin + 7 * TICK
        lines += [f"let freeze_at_c{number} = -1e-9",
                  f"meas tran freeze_at_c{number} when v(frz)=$&threshold rise=1 td={begin_race:g}n"]
        for kind, channel in (("winner", winner), ("runner", runner_up(number))):
            lines += [f"let cut = v(xdut.xlatch{channel}.c) - 10*(time gt freeze_at_c{number})",
                      f"let {kind}_at_c{number} = -1e-9",
                      f"meas tran {kind}_at_c{number} when cut=$&threshold fall=1 td={begin_race:g}n"]
        for kind, printed in (("winner", "winner_cross"), ("runner", "runner_cross"), ("freeze", "freeze")):
            lines += [f"let {printed}_ns = {kind}_at_c{number}*1e9",
                      f'echo "{printed}_c{number} = $&{printed}_ns"']
    lines += ["let slowest = slowest*1e9", f'echo "{FIGURE} = $&right"', f'echo "{TIME_FIGURE} = $&slowest"',
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def race_gaps(found):
    """Runner-up's crossing, or freeze where it never crosses, less the winner's, in ns. A winner
    that never crosses before freeze leaves a gap of zero or less."""
    gaps = {}
    for number in MEASURED:
        times = {}
        for kind in ("winner_cross", "runner_cross", "freeze"):
            name = f"{kind}_c{number}"
            if name not in found:
                raise MeasurementError(f"no {name} in the log")
            if not 0 < found[name] < (len(PLAN) + 1) * CONVERSION + FIRST_TICK:
                raise MeasurementError(f"{name} = {found[name]:g} ns is not a time of the run")
            times[kind] = found[name]
        winner, runner = (min(times[kind], times["freeze"]) for kind in ("winner_cross", "runner_cross"))
        gaps[f"{GAP_FIGURE}_c{number}"] = runner - winner
    return gaps


def figures(lines):
    """Right conversions, a whole number up to the measured count, the slower decision and the
    race gaps in ns."""
    found = {}
    for match in filter(None, map(PRINTED.match, lines)):
        if match[1] in found:
            raise MeasurementError(f"{match[1]} is printed twice in the log")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{match[1]} is not a number: {match[2]}") from None
    for name in (FIGURE, TIME_FIGURE):
        if name not in found:
            raise MeasurementError(f"no figure {name} in the log")
    right, slowest = found[FIGURE], found[TIME_FIGURE]
    if right != int(right) or not 0 <= right <= len(MEASURED):
        raise MeasurementError(f"{FIGURE} = {right:g} is not a count from 0 to {len(MEASURED)}")
    if not 0 < slowest < CONVERSION:
        raise MeasurementError(f"{TIME_FIGURE} = {slowest:g} ns lies outside one conversion")
    gaps = race_gaps(found)
    return {FIGURE: int(right), TIME_FIGURE: slowest, **gaps, GAP_FIGURE: min(gaps.values())}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    cells = Path(setting("SIGNOFF_NETLIST"))
    seed = setting("SIGNOFF_SEED")
    folder.mkdir(parents=True, exist_ok=True)

    # Vary beta below the macro
    print(f"rivals_mismatch: beta draws for seed {seed}", flush=True)
    netlist = folder / "saawta_mismatch.spice"
    vary(seed, "saawta", cells, [ROOT / "circuits" / f"{name}.spice" for name in LEVELS], netlist)

    # Point the control's co-simulation at this project
    template = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    control = folder / "ctrl_cosim.inc"
    control.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), template))

    # Run the conversions and print the count
    print(f"rivals_mismatch: {len(PLAN)} conversions", flush=True)
    lines = simulate(folder, deck(header, netlist, control), "rivals_mismatch", LOG_ERRORS)
    for name, value in figures(lines).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"rivals_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
