#!/usr/bin/env python3
"""saawta near rivals and the crowd under mismatch"""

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
CROWD_FIGURE = "crowd_rival_right"
CROWD_TIME = "crowd_decision_time"
CROWD_GAP = "crowd_race_gap"
PRINTED = re.compile(r"^\s*(near_rival_right|near_rival_decision_time|crowd_rival_right|"
                     r"crowd_decision_time_c\d+|(?:winner_cross|runner_cross|freeze)_c\d+|"
                     r"loser_cross_c\d+_ch\d)\s*=\s*(\S+)\s*$")


def crowd(winner, top, rest):
    return {k: top if k == winner else rest for k in range(8)}


# A first conversion leaves the copy low, then the pair races in both orders over six inputs at
# 0.8 V. The pair ends with a copy at 1.2 V, which the crowd at 0.8 V follows directly.
LOW = 0.8
PLAN = [({6: 0.82}, 6), ({3: 1.200, 4: 1.191}, 3), ({3: 1.191, 4: 1.200}, 4),
        (crowd(5, 0.809, 0.800), 5), (crowd(2, 1.200, 1.191), 2)]
NEAR = [1, 2]
CROWD = [3, 4]


def runner_up(number):
    """The other channel of the pair in a near-rival conversion."""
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
    lines = ["* saawta near rivals and the crowd under mismatch", f".include {header}", f".include {netlist}",
             f".include {control}", ""]
    lines += ["* supply, clock, reset and reference current", "vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_DELAY:g}n 0.2n 0.2n 2.925n {TICK:g}n)",
              f"vrst rst_n 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + 0.2:g}n {{vdd}})",
              "vref_supply ref_supply 0 {vdd}", "iref ref_supply iref 10u", ""]
    lines += input_lines()
    lines += ["* conversion control and macro, 1 pF on the output",
              "xctrl vdd 0 clk rst_n win0 win1 win2 win3 win4 win5 win6 win7 az ref trk boost lrst frz park",
              "+ code0 code1 code2 valid code_q0 code_q1 code_q2 valid_q done ctrl_cosim",
              "xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz park",
              "+ win0 win1 win2 win3 win4 win5 win6 win7 saawta", "cload out 0 1p", ""]

    # Start the operating point from the reset state, where some seeds' gmin stepping fails
    lines += ["* operating point from the reset state",
              ".nodeset v(xdut.any)=0 v(xdut.trk_n)=0 v(xdut.trk_p)={vdd}",
              ".nodeset " + " ".join(f"v(win{k})=0 v(xdut.xlatch{k}.q)=0" for k in range(8)), ""]
    # Solve with KLU, which printed the same figures as the default solver in about three
    # quarters of the time
    lines += ["* sparse solver", ".option klu", ""]
    stop = read_time(len(PLAN) - 1) + 1
    race_nodes = [f"v(xdut.xlatch{k}.c)" for k in range(8)]
    lines += [".control", "set num_threads=1",
              "save v(vdd) v(code_q0) v(code_q1) v(code_q2) v(valid_q) v(valid) v(xdut.az_n) v(frz) "
              + " ".join(race_nodes),
              f"tran {STEP:g}n {stop:g}n", "let threshold = 0.5*v(vdd)[length(v(vdd))-1]",
              "let right = 0", "let crowd_right = 0", "let slowest = 0"]
    for number in NEAR + CROWD:
        lines += conversion_lines(number)
    lines += ["let slowest = slowest*1e9", f'echo "{FIGURE} = $&right"', f'echo "{TIME_FIGURE} = $&slowest"',
              f'echo "{CROWD_FIGURE} = $&crowd_right"', ".endc", "", ".end", ""]
    return "\n".join(lines)


def conversion_lines(number):
    """Code, decision time and latch crossings of one measured conversion."""
    winner = PLAN[number][1]
    count = "crowd_right" if number in CROWD else "right"
    begin = FIRST_TICK + number * CONVERSION
    begin_race = begin + 7 * TICK

    # Read each registered code, preset to a level that counts as wrong
    time = read_time(number)
    lines = []
    names = [f"q{bit}_c{number}" for bit in range(3)] + [f"valid_c{number}"]
    probes = [f"v(code_q{bit})" for bit in range(3)] + ["v(valid_q)"]
    for name, probe in zip(names, probes):
        lines += [f"let {name} = -1", f"meas tran {name} find {probe} at={time:g}n"]
    lines.append(f"let code_c{number} = (q0_c{number} gt threshold) + 2*(q1_c{number} gt threshold)"
                 f" + 4*(q2_c{number} gt threshold)")
    lines.append(f"let {count} = {count} + (valid_c{number} gt threshold)*(code_c{number} eq {winner})")

    # Find the freeze edge, which bounds the race
    lines += [f"let freeze_at_c{number} = -1e-9",
              f"meas tran freeze_at_c{number} when v(frz)=$&threshold rise=1 td={begin_race:g}n"]

    # Time from az opening at the array to the first valid code, as in the decision bench. In a
    # crowd conversion valid is forced high at freeze, so one that never decides reads as
    # deciding at freeze and its miss shows in the count.
    trigger = f"trig v(xdut.az_n) val=$&threshold fall=1 td={begin:g}n"
    lines.append(f"let time_c{number} = 1e-6")
    if number in CROWD:
        lines += [f"let decided = v(valid) + 10*(time gt freeze_at_c{number})",
                  f"meas tran time_c{number} {trigger} targ decided val=$&threshold rise=1"
                  f" td={begin_race - 1:g}n",
                  f"let time_ns = time_c{number}*1e9",
                  f'echo "{CROWD_TIME}_c{number} = $&time_ns"']
    else:
        lines += [f"meas tran time_c{number} {trigger} targ v(valid) val=$&threshold rise=1"
                  f" td={begin_race - 1:g}n",
                  f"let slowest = slowest + (time_c{number} - slowest)*(time_c{number} gt slowest)"]

    # Time each raced channel's integration node through mid-rail. Each node is pulled far
    # down at the freeze edge, so one that never crosses reads as crossing at freeze.
    # The meas vectors are named apart from the printed figures, because meas prints its own.
    raced = [("winner", winner, f"winner_cross_c{number}")]
    if number in CROWD:
        raced += [(f"loser{k}", k, f"loser_cross_c{number}_ch{k}") for k in range(8) if k != winner]
    else:
        raced += [("runner", runner_up(number), f"runner_cross_c{number}")]
    for kind, channel, _ in raced:
        lines += [f"let cut = v(xdut.xlatch{channel}.c) - 10*(time gt freeze_at_c{number})",
                  f"let {kind}_at_c{number} = -1e-9",
                  f"meas tran {kind}_at_c{number} when cut=$&threshold fall=1 td={begin_race:g}n"]
    for kind, _, printed in raced + [("freeze", None, f"freeze_c{number}")]:
        lines += [f"let crossing = {kind}_at_c{number}*1e9", f'echo "{printed} = $&crossing"']
    return lines


def crossing(found, name):
    """One printed crossing in ns, which must lie inside the run."""
    if name not in found:
        raise MeasurementError(f"no {name} in the log")
    if not 0 < found[name] < (len(PLAN) + 1) * CONVERSION + FIRST_TICK:
        raise MeasurementError(f"{name} = {found[name]:g} ns is not a time of the run")
    return found[name]


def race_gaps(found):
    """First loser's crossing, or freeze where no loser crosses, less the winner's, in ns, for
    each measured conversion. A winner that never crosses before freeze leaves a gap of zero
    or less."""
    gaps = {}
    for number in NEAR + CROWD:
        winner = PLAN[number][1]
        if number in CROWD:
            names = [f"loser_cross_c{number}_ch{k}" for k in range(8) if k != winner]
            figure = f"{CROWD_GAP}_c{number}"
        else:
            names = [f"runner_cross_c{number}"]
            figure = f"{GAP_FIGURE}_c{number}"
        freeze = crossing(found, f"freeze_c{number}")
        first = crossing(found, f"winner_cross_c{number}")
        losers = [crossing(found, name) for name in names]
        gaps[figure] = min(losers + [freeze]) - min(first, freeze)
    return gaps


def count(found, name, conversions):
    if name not in found:
        raise MeasurementError(f"no figure {name} in the log")
    right = found[name]
    if right != int(right) or not 0 <= right <= len(conversions):
        raise MeasurementError(f"{name} = {right:g} is not a count from 0 to {len(conversions)}")
    return int(right)


def decision_time(found, name):
    if name not in found:
        raise MeasurementError(f"no figure {name} in the log")
    if not 0 < found[name] < CONVERSION:
        raise MeasurementError(f"{name} = {found[name]:g} ns lies outside one conversion")
    return found[name]


def figures(lines):
    """Right conversions of the pair and of the crowd, each a whole number up to its count, the
    decision times and the race gaps in ns."""
    found = {}
    for match in filter(None, map(PRINTED.match, lines)):
        if match[1] in found:
            raise MeasurementError(f"{match[1]} is printed twice in the log")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{match[1]} is not a number: {match[2]}") from None

    # Near pair
    result = {FIGURE: count(found, FIGURE, NEAR), TIME_FIGURE: decision_time(found, TIME_FIGURE)}
    gaps = race_gaps(found)
    near_gaps = {name: gap for name, gap in gaps.items() if name.startswith(GAP_FIGURE)}
    result.update(near_gaps)
    result[GAP_FIGURE] = min(near_gaps.values())

    # Crowd
    result[CROWD_FIGURE] = count(found, CROWD_FIGURE, CROWD)
    times = {f"{CROWD_TIME}_c{number}": decision_time(found, f"{CROWD_TIME}_c{number}") for number in CROWD}
    result.update(times)
    result[CROWD_TIME] = max(times.values())
    crowd_gaps = {name: gap for name, gap in gaps.items() if name.startswith(CROWD_GAP)}
    result.update(crowd_gaps)
    result[CROWD_GAP] = min(crowd_gaps.values())
    return result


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
