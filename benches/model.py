#!/usr/bin/env python3
"""saawta model characterisation"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mismatch import ROOT, MeasurementError, first_crossing, interpolate, setting, simulate
from rivals_mismatch import (CLOCK_DELAY, CONVERSION, FIRST_TICK, INPUT_DELAY, INPUT_EDGE,
                             READ_TICK, RELEASE, STEP, TICK)
from wrdata import column, read_wrdata

# The conversion control releases the latches two ticks after az opens
LATCH_RELEASE = 2 * TICK

LOW = 0.8
HIGH = 1.2
LEADS = [5e-3, 9e-3, 12e-3, 14e-3, 16e-3, 20e-3, 30e-3, 50e-3, 200e-3]
SINGLE_LEADS = [9e-3, 12e-3, 16e-3]
FIGURE_LEAD = 20e-3
POSITIONS = [0, 7, 3, 4, 1, 6, 2, 5]
LEAD_IN = (1.0, 20e-3, 3)

# A latch must set before freeze, seven ticks after az opens. The fit keeps the model's time
# for a point without a decision a tenth beyond that, so a step of the model cannot bring it back.
WINDOW = 7 * TICK
UNDECIDED_MARGIN = 1.1

# Time step of the model's race, as in saawta_model.sv
MODEL_STEP = 0.05

# Steps of out at least this large that come within 3 % of their end by the check set the slew
# rate and the settling time constant. The copy offset is read where out moves less than 0.2 mV in
# the last 2 ns before the check.
COPY_STEP_MIN = 0.15
COPY_CHECK_TICK = READ_TICK
COPY_SLEWING = (0.8, 0.4)
# The time constant is read from 10 % to 3 % of the step left, so a step that a late decision
# leaves 1 to 3 % short at the check still times the follower (a slowed latch at the slow corners)
COPY_SETTLED = (0.1, 0.03)
COPY_STILL = (2.0, 0.2e-3)

# The park level is the mean of out over 4 ns that end 1 ns before the release of rst_n, where
# out must move less than 2 mV (ns, ns, V)
PARK_WINDOW = (4.0, 1.0)
PARK_STILL = 2e-3

FAILED_TIME = 1000.0

LOG_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"transient op failed|unable to open|no such command|undefined parameter|"
                        r"could not find a valid modelname", re.I)
MODEL_LINE = re.compile(r"^conversion (\d+) code (\d+) valid ([01]) decision_ns (\S+)$")
PARAMETER_LINE = re.compile(r"^\s*localparam real (\w+) = (\S+);")


# latch probes

def follower_name(channel):
    """Drain current of a latch's copy of its follower current."""
    return f"@m.xdut.xlatch{channel}.xfc.msky130_fd_pr__nfet_01v8_lvt[id]"


def floor_name(channel):
    """Drain current of a latch's floor."""
    return f"@m.xdut.xlatch{channel}.xfloor.msky130_fd_pr__pfet_01v8[id]"


def detector_name(channel):
    return f"xdut.xlatch{channel}.s"


def enable_name(channel):
    return f"xdut.xlatch{channel}.en"


# stimulus

def levels(base, lead, winner, series):
    """Eight inputs with the winner lead above its rivals.

    The low series sets seven rivals at 0.8 V, the high series puts the winner at 1.2 V with
    seven rivals below it, and the single series has one rival below a winner at 1.2 V with
    the other six at 0.8 V.
    """
    if series == "low":
        rivals, top = [base] * 7, base + lead
    elif series == "high":
        rivals, top = [base - lead] * 7, base
    else:
        rivals, top = [base - lead] + [LOW] * 6, base
    order = iter(rivals)
    return [top if k == winner else next(order) for k in range(8)]


def numbered(conversions):
    for index, conversion in enumerate(conversions):
        conversion["index"] = index
        conversion["start"] = FIRST_TICK + index * CONVERSION
        conversion["winner_level"] = conversion["levels"][conversion["winner"]]
    return conversions


def lead_in():
    level, lead, winner = LEAD_IN
    return {"levels": levels(level, lead, winner, "low"), "winner": winner, "lead": lead,
            "series": "lead-in", "measured": False}


def plan():
    """The unmeasured lead-in conversions and the measured ones, low and high series interleaved, single rivals last."""
    cases = [(lead, series, base) for lead in LEADS for series, base in (("low", LOW), ("high", HIGH))]
    cases += [(lead, "single", HIGH) for lead in SINGLE_LEADS]
    conversions = [lead_in()]
    for number, (lead, series, base) in enumerate(cases):
        winner = POSITIONS[number % len(POSITIONS)]
        conversions.append({"levels": levels(base, lead, winner, series), "winner": winner,
                            "lead": lead, "series": series, "measured": True})
    return numbered(conversions)


def figure_conversions():
    """A 20 mV lead over seven rivals at each level and each winner position, lead-in first."""
    conversions = [lead_in()]
    for winner in range(8):
        for series, base in (("low", LOW), ("high", HIGH)):
            conversions.append({"levels": levels(base, FIGURE_LEAD, winner, series), "winner": winner,
                                "lead": FIGURE_LEAD, "series": series, "measured": True})
    return numbered(conversions)


def input_points(conversions, k):
    """(time in ns, volts) corners of input k's PWL, each change after the last done pulse."""
    points = [(0.0, conversions[0]["levels"][k])]
    for conversion in conversions[1:]:
        level = conversion["levels"][k]
        if level != points[-1][1]:
            time = conversion["start"] + INPUT_DELAY
            points += [(time, points[-1][1]), (time + INPUT_EDGE, level)]
    return points


def stop_time(conversions):
    return conversions[-1]["start"] + READ_TICK * TICK + 1


def deck(header, netlist, control, conversions, data):
    lines = ["* saawta model characterisation", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'saawta.spice'}", f".include {control}", ""]
    lines += ["* supply, clock, reset and reference current", "vdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_DELAY:g}n 0.2n 0.2n 2.925n {TICK:g}n)",
              f"vrst rst_n 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + 0.2:g}n {{vdd}})",
              "vref_supply ref_supply 0 {vdd}", "iref ref_supply iref 10u", ""]
    lines.append("* inputs through 5 kohm, changed after done")
    for k in range(8):
        text = " ".join(f"{time:g}n {level:.4f}" for time, level in input_points(conversions, k))
        lines += [f"vin{k} src{k} 0 pwl({text})", f"rs{k} src{k} in{k} 5k"]
    lines += ["", "* conversion control and macro, 1 pF on the output",
              "xctrl vdd 0 clk rst_n win0 win1 win2 win3 win4 win5 win6 win7 az ref trk boost lrst frz park",
              "+ code0 code1 code2 valid code_q0 code_q1 code_q2 valid_q done ctrl_cosim",
              "xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz park",
              "+ win0 win1 win2 win3 win4 win5 win6 win7 saawta", "cload out 0 1p", ""]

    saves = ["v(vdd)", "v(xdut.az_n)", "v(boost)", "v(valid)", "v(code_q0)", "v(code_q1)", "v(code_q2)",
             "v(valid_q)", "v(out)"] + [f"v(in{k})" for k in range(8)] + ["i(vdd)", "v(xdut.rst)"]
    for k in range(8):
        saves += [f"v({detector_name(k)})", f"v({enable_name(k)})", follower_name(k), floor_name(k)]
    lines += [".option klu", ".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran {STEP:g}n {stop_time(conversions):g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saves),
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# transistor measurements

def registered_code(time, data, at):
    """Registered code at one time, or None when valid_q is low."""
    threshold = interpolate(time, column(data, "vdd"), at) / 2
    if interpolate(time, column(data, "valid_q"), at) <= threshold:
        return None
    bits = [interpolate(time, column(data, f"code_q{bit}"), at) > threshold for bit in range(3)]
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def edge(time, data, name, start, stop, falling):
    """First crossing of a trace through half the supply in [start, stop], or None."""
    half = interpolate(time, column(data, "vdd"), start) / 2
    return first_crossing(time, [level - half for level in column(data, name)], start, stop, falling)


def az_opening(time, data, start):
    """Time (ns) at which az opens at the array in the conversion that starts at start."""
    opening = edge(time, data, "xdut.az_n", start + 6.5 * TICK, start + 8 * TICK, falling=True)
    if opening is None:
        raise MeasurementError(f"az does not open in the conversion at {start:g} ns")
    return opening


def decision_time(time, data, start):
    """ns from az opening at the array to the first rise of valid in one conversion."""
    opening = az_opening(time, data, start)
    rise = edge(time, data, "valid", opening, start + 15 * TICK, falling=False)
    if rise is None:
        return None
    return rise - opening


def transistor_decisions(data, conversions):
    """Decision time (ns) of every measured conversion, None without a valid code, FAILED_TIME for a wrong one."""
    time = [value * 1e9 for value in data[next(iter(data))]]
    return judged(conversions, lambda conversion: (
        registered_code(time, data, conversion["start"] + READ_TICK * TICK),
        decision_time(time, data, conversion["start"])))


def judged(conversions, outcome):
    """Decision time of each measured conversion from its (code, time) outcome."""
    times = {}
    for conversion in filter(lambda conversion: conversion["measured"], conversions):
        code, taken = outcome(conversion)
        if code is None:
            times[conversion["index"]] = None
        elif code != conversion["winner"] or taken is None:
            times[conversion["index"]] = FAILED_TIME
        else:
            times[conversion["index"]] = taken
    return times


def integral(time, values, start, stop):
    """Trapezoidal integral of a trace over [start, stop] in its unit times ns, ends interpolated."""
    time, values = np.asarray(time), np.asarray(values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"cannot integrate from {start:g} to {stop:g} ns over {time[0]:g} to {time[-1]:g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)))


def runner_up(conversion):
    """The highest input other than the winner's."""
    levels, winner = conversion["levels"], conversion["winner"]
    return max((k for k in range(8) if k != winner), key=lambda k: levels[k])


def race_points(data, conversions, decisions):
    """What the latches show in each decided conversion, from the release to the winner's detector.

    Each point holds the winner's level (V), the race time (ns) from the release at the latch to the
    winner's detector crossing, the decision time (ns), the winner's follower current integrated
    over the race (fC), the winner's floor current at its crossing (A), the lockout (ns) from that
    crossing to the runner-up's set enable falling, and the mean of all eight follower currents
    over the race (A).
    """
    time = [value * 1e9 for value in data[next(iter(data))]]
    total = np.sum([column(data, follower_name(k)) for k in range(8)], axis=0)
    points = []
    for conversion in filter(lambda conversion: conversion["measured"], conversions):
        taken = decisions[conversion["index"]]
        if taken is None:
            continue
        start, winner = conversion["start"], conversion["winner"]
        if taken >= FAILED_TIME:
            raise MeasurementError(f"conversion {conversion['index']} picked a wrong channel")
        opening = az_opening(time, data, start)
        release = edge(time, data, "xdut.rst", opening, opening + 3 * TICK, falling=True)
        if release is None:
            raise MeasurementError(f"the latches are not released in conversion {conversion['index']}")
        detector = edge(time, data, detector_name(winner), release, opening + taken, falling=False)
        if detector is None:
            raise MeasurementError(f"the winner's detector does not trip before valid in conversion "
                                   f"{conversion['index']}")
        blocked = edge(time, data, enable_name(runner_up(conversion)), release, start + 15 * TICK, falling=True)
        if blocked is None or blocked < detector:
            raise MeasurementError(f"the runner-up is not locked out after the winner's crossing in "
                                   f"conversion {conversion['index']}")
        points.append({
            "index": conversion["index"], "level": conversion["winner_level"], "race_ns": detector - release,
            "decision_ns": taken,
            "winner_charge_fc": integral(time, column(data, follower_name(winner)), release, detector) * 1e6,
            "floor_a": interpolate(time, column(data, floor_name(winner)), detector),
            "lockout_ns": blocked - detector,
            "follower_a": integral(time, total, release, detector) / (detector - release)})
    return points


def latch_parameters(points):
    """Floor current, trip charge, latch and lockout delays, and the total follower current at 0.8 and 1.2 V.

    The trip charge is the winner's follower current less the mean floor, integrated from the release
    to its detector crossing. The latch delay is the decision time less the release at two ticks and
    less the race. The total follower current is a straight line over the winner's level.
    """
    if not points:
        raise MeasurementError("no conversion decided, so the latch cannot be measured")
    floor = sum(point["floor_a"] for point in points) / len(points)
    if not floor > 0:
        raise MeasurementError(f"the floor current of {floor:g} A is not positive")
    charges = [point["winner_charge_fc"] - floor * point["race_ns"] * 1e6 for point in points]
    trip = sum(charges) / len(charges)
    if not trip > 0:
        raise MeasurementError(f"the trip charge of {trip:g} fC is not positive")
    latch = sum(point["decision_ns"] - LATCH_RELEASE - point["race_ns"] for point in points) / len(points)
    if not latch > 0:
        raise MeasurementError(f"the latch delay of {latch:g} ns is not positive")
    lockout = sum(point["lockout_ns"] for point in points) / len(points)
    levels = [point["level"] for point in points]
    if max(levels) - min(levels) < 0.1:
        raise MeasurementError("the decided conversions span too few input levels to place the follower current")
    slope, offset = np.polyfit(levels, [point["follower_a"] for point in points], 1)
    currents = {"follower_current_0v8_a": float(offset + slope * LOW),
                "follower_current_1v2_a": float(offset + slope * HIGH)}
    if not min(currents.values()) > floor:
        raise MeasurementError("the follower current does not exceed the floor")
    return {**currents, "floor_current_a": floor, "trip_charge_fc": trip, "latch_delay_ns": latch,
            "lockout_delay_ns": lockout}


def copy_settling(time, out, level, start, stop):
    """Slew rate (V/ns) and time constant (ns) of out moving from its held value to level."""
    held = interpolate(time, out, start)
    step = level - held
    if abs(step) < COPY_STEP_MIN:
        raise MeasurementError(f"a copy step of {step * 1e3:.0f} mV is too small to time")
    remaining = [(level - value) / step for value in out]
    crossings = []
    for fraction in COPY_SLEWING + COPY_SETTLED:
        moment = first_crossing(time, [value - fraction for value in remaining], start, stop, falling=True)
        if moment is None:
            raise MeasurementError(f"out does not reach {100 * (1 - fraction):g} % of its step "
                                   f"between {start:g} and {stop:g} ns")
        crossings.append(moment)
    slew = (COPY_SLEWING[0] - COPY_SLEWING[1]) * abs(step) / (crossings[1] - crossings[0])
    constant = (crossings[3] - crossings[2]) / math.log(COPY_SETTLED[0] / COPY_SETTLED[1])
    return slew, constant


def settled(time, out, at):
    """True when out moves less than COPY_STILL allows over the last stretch before at."""
    span, change = COPY_STILL
    return abs(interpolate(time, out, at) - interpolate(time, out, at - span)) < change


def transistor_copy(data, conversions, decisions):
    """Copy offset (V), slew rate (V/ns) and time constant (ns) over the decided conversions whose out settled."""
    time = [value * 1e9 for value in data[next(iter(data))]]
    out = column(data, "out")
    offsets, slews, constants = [], [], []
    previous = None
    for conversion in conversions:
        start, winner = conversion["start"], conversion["winner"]
        check = start + COPY_CHECK_TICK * TICK
        level = interpolate(time, column(data, f"in{winner}"), check)
        taken = decisions.get(conversion["index"])
        if not conversion["measured"] or taken is None or taken >= FAILED_TIME:
            previous = None
            continue
        if settled(time, out, check):
            offsets.append(interpolate(time, out, check) - level)
        step = level - previous if previous is not None else 0.0
        if abs(step) >= COPY_STEP_MIN and abs(level - interpolate(time, out, check)) <= COPY_SETTLED[1] * abs(step):
            slew, constant = copy_settling(time, out, level, start + 7 * TICK + taken, check)
            slews.append(slew)
            constants.append(constant)
        previous = level
    if not offsets:
        raise MeasurementError("out settled in no decided conversion")
    if not slews:
        raise MeasurementError("no copy step large enough to time")
    return {"copy_offset_v": sum(offsets) / len(offsets), "copy_slew_rate_v_per_ns": sum(slews) / len(slews),
            "copy_time_constant_ns": sum(constants) / len(constants)}


def park_level(data, release=RELEASE):
    """Mean of out (V) in reset, before the release of rst_n, where park holds the follower."""
    time = [value * 1e9 for value in data[next(iter(data))]]
    out = column(data, "out")
    span, gap = PARK_WINDOW
    start, stop = release - gap - span, release - gap
    level = integral(time, out, start, stop) / span
    inside = [value for moment, value in zip(time, out) if start < moment < stop]
    inside += [interpolate(time, out, start), interpolate(time, out, stop)]
    if max(inside) - min(inside) >= PARK_STILL:
        raise MeasurementError(f"out moves {(max(inside) - min(inside)) * 1e3:.1f} mV in reset "
                               f"between {start:g} and {stop:g} ns, so it is not parked")
    return level


def transistor_supply(data, conversions):
    """Mean supply current (A) while boost is high and while it is low, over the measured conversions."""
    time = [value * 1e9 for value in data[next(iter(data))]]
    supply = column(data, "vdd")
    boost = column(data, "boost")
    current = column(data, "vdd#branch") if "vdd#branch" in data else column(data, "i(vdd)")
    first = next(conversion["start"] for conversion in conversions if conversion["measured"])
    last = conversions[-1]["start"] + CONVERSION - TICK
    sums = {True: 0.0, False: 0.0}
    spans = {True: 0.0, False: 0.0}
    for index in range(len(time) - 1):
        if time[index] < first or time[index + 1] > last:
            continue
        span = time[index + 1] - time[index]
        sampling = boost[index] > supply[index] / 2
        sums[sampling] += -(current[index] + current[index + 1]) / 2 * span
        spans[sampling] += span
    if not spans[True] or not spans[False]:
        raise MeasurementError("boost never toggles in the measured conversions")
    return {"supply_current_sample_a": sums[True] / spans[True],
            "supply_current_compare_a": sums[False] / spans[False]}


# race

FITTED = ["share_voltage_v", "settling_time_constant_ns"]

# Within the window the decision times fix mostly the product of the share voltage and the
# settling time constant, and a longer time constant with a smaller share voltage fits nearly as
# well. The fit therefore holds the time constant within the window (V, ns).
SHARE_VOLTAGES = (1e-3, 30e-3)
SETTLING_TIMES = (1.0, WINDOW)


def between_levels(level, at_low, at_high):
    return at_low + (at_high - at_low) * (level - LOW) / (HIGH - LOW)


def race(parameters, cases, horizon=WINDOW):
    """(code or None, decision ns or None) that the model's equations give for inputs held from az opening.

    Each case is eight input levels (V). The extractor sees each input settle from a common level
    with the settling time constant, and shares the follower current among the eight channels in
    proportion to exp(seen input / share voltage). From the release, two ticks after az opens,
    each latch integrates its share less the floor, never below zero. The first channel to reach
    the trip charge, and any other that reaches it within the lockout delay, sets the latch delay
    after its crossing, if that comes before the horizon. Only a single set latch is a decision.
    """
    levels = np.asarray(cases, dtype=float).reshape(-1, 8)
    steps = int(math.ceil((horizon - LATCH_RELEASE) / MODEL_STEP - 1e-9))
    times = LATCH_RELEASE + MODEL_STEP * np.arange(1, steps + 1)

    # Shares of the follower current at each step
    settling = 1 - np.exp(-times / parameters["settling_time_constant_ns"])
    seen = levels[None, :, :] * settling[:, None, None] / parameters["share_voltage_v"]
    shares = np.exp(seen - seen.max(axis=2, keepdims=True))
    shares /= shares.sum(axis=2, keepdims=True)
    total = between_levels(levels.max(axis=1), parameters["follower_current_0v8_a"],
                           parameters["follower_current_1v2_a"])

    # Charge of each latch in fC, held at zero while the floor wins
    net = (shares * total[None, :, None] - parameters["floor_current_a"]) * MODEL_STEP * 1e6
    summed = np.cumsum(net, axis=0)
    charge = summed - np.minimum(0.0, np.minimum.accumulate(summed, axis=0))

    # Crossings of the trip charge, interpolated within the step
    trip = parameters["trip_charge_fc"]
    reached = charge >= trip
    index = reached.argmax(axis=0)
    after = np.take_along_axis(charge, index[None], axis=0)[0]
    before = np.where(index > 0, np.take_along_axis(charge, np.maximum(index - 1, 0)[None], axis=0)[0], 0.0)
    crossing = times[index] - MODEL_STEP * (after - trip) / np.maximum(after - before, 1e-30)
    crossing = np.where(reached.any(axis=0), crossing, math.inf)

    # Latches set by the first crossing and by those within its lockout
    first = crossing.min(axis=1)
    setting = (crossing <= first[:, None] + parameters["lockout_delay_ns"]) \
        & (crossing + parameters["latch_delay_ns"] < horizon)
    results = []
    for case, row in enumerate(setting):
        if row.sum() == 1:
            results.append((int(row.argmax()), float(first[case] + parameters["latch_delay_ns"])))
        else:
            results.append((None, None))
    return results


def point_difference(reference, compared):
    """Percent difference of two decision times; 100 where only one decides, 0 where neither does."""
    if reference is None and compared is None:
        return 0.0
    if reference is None or compared is None or reference >= FAILED_TIME or compared >= FAILED_TIME:
        return 100.0
    if not reference > 0 or not compared > 0:
        raise MeasurementError(f"decision times {reference} and {compared} are not both positive")
    return 100 * abs(compared - reference) / reference


def relative_differences(reference, compared):
    """point_difference of each point, keyed as reference."""
    if set(reference) != set(compared):
        raise MeasurementError("the model and the transistors did not time the same conversions")
    return {key: point_difference(value, compared[key]) for key, value in reference.items()}


def worst(values):
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values)


def fit_error(parameters, cases):
    """Largest relative error of the equations over (levels, winner, ns) cases, at least 1 for a missed outcome.

    A case without a decision (ns None) must decide nothing before a tenth beyond the window.
    """
    errors = []
    outcomes = race(parameters, [levels for levels, _, _ in cases], UNDECIDED_MARGIN * WINDOW)
    for (levels, winner, taken), (code, late) in zip(cases, outcomes):
        if taken is None:
            errors.append(0.0 if code is None else 1.0 + (UNDECIDED_MARGIN * WINDOW - late) / WINDOW)
        elif code != winner:
            errors.append(2.0)
        elif late >= WINDOW:
            errors.append(1.0 + (late - WINDOW) / WINDOW)
        else:
            errors.append(abs(late - taken) / taken)
    return max(errors)


def fit_race(cases, measured):
    """Share voltage and settling time constant with the least largest relative error over (levels, winner, ns) cases.

    The latch's own parameters come measured. A case without a decision (ns None) must stay
    without one in the model.
    """
    decided = [case for case in cases if case[2] is not None]
    if len(decided) <= len(FITTED):
        raise MeasurementError(f"{len(decided)} decided points cannot fit {len(FITTED)} parameters")
    for levels, winner, taken in decided:
        if not (0 < taken < FAILED_TIME and math.isfinite(taken)):
            raise MeasurementError(f"cannot fit a failed point (winner {winner} at {levels[winner]:g} V)")

    # Search in logarithms, each held within its range
    bounds = [[math.log(limit) for limit in SHARE_VOLTAGES], [math.log(limit) for limit in SETTLING_TIMES]]

    def parameters(vector):
        voltage, constant = (math.exp(min(max(value, low), high)) for value, (low, high) in zip(vector, bounds))
        return dict(measured, share_voltage_v=voltage, settling_time_constant_ns=constant)

    def cost(vector):
        if any(not low - 1e-9 <= value <= high + 1e-9 for value, (low, high) in zip(vector, bounds)):
            return 1e9
        return fit_error(parameters(vector), cases)

    # Start from the best points of a coarse grid, because the error has flat stretches
    grid = [[math.log(voltage), math.log(constant)] for voltage in np.geomspace(*SHARE_VOLTAGES, 8)
            for constant in np.geomspace(*SETTLING_TIMES, 9)]
    starts = sorted(grid, key=cost)[:3]
    best, best_cost = None, math.inf
    for start in starts:
        found = nelder_mead(cost, start, [0.3, 0.3], 300)
        if cost(found) < best_cost:
            best, best_cost = found, cost(found)

    # Restart from the best until a restart gains nothing, because the largest error has corners
    for _ in range(8):
        found = nelder_mead(cost, best, [0.1, 0.1], 300)
        if cost(found) >= best_cost - 1e-6:
            break
        best, best_cost = found, cost(found)
    fitted = parameters(best)
    return {name: fitted[name] for name in FITTED}


def nelder_mead(cost, start, scales, iterations=3000):
    """Minimise cost from start with a simplex of the given scales."""
    simplex = [list(start)]
    for index, scale in enumerate(scales):
        point = list(start)
        point[index] += scale
        simplex.append(point)
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = sorted(range(len(simplex)), key=values.__getitem__)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = [sum(point[i] for point in simplex[:-1]) / (len(simplex) - 1) for i in range(len(start))]

        def toward(factor):
            return [c + factor * (w - c) for c, w in zip(centre, simplex[-1])]

        reflected = toward(-1.0)
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = toward(-2.0)
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < reflected_value \
                else (reflected, reflected_value)
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = toward(0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0]] + [[b + 0.5 * (p - b) for b, p in zip(simplex[0], point)]
                                          for point in simplex[1:]]
                values = [values[0]] + [cost(point) for point in simplex[1:]]
        if max(values) - min(values) < 1e-9:
            break
    return simplex[min(range(len(simplex)), key=values.__getitem__)]


# model

def parameter_file(path, corner, parameters, command):
    lines = [f"// saawta model parameters, corner {corner}",
             "// Generated by benches/model.py from this corner's transistor runs; do not edit",
             f"// {command}", ""]
    for name, value in parameters.items():
        lines.append(f"localparam real {name} = {value:.6g};")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a generated include file, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no parameter file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER_LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    if not found:
        raise MeasurementError(f"{path} holds no parameters")
    return found


def stimulus_file(path, conversions):
    """One line for each conversion: its index and its eight inputs in volts."""
    lines = [f"{conversion['index']} " + " ".join(f"{level:.6f}" for level in conversion["levels"])
             for conversion in conversions]
    Path(path).write_text("\n".join(lines) + "\n")


def model_results(lines, count):
    """(code or None, decision ns or None) of each conversion that the model testbench printed."""
    results = {}
    for line in lines:
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        index = int(match[1])
        if index in results:
            raise MeasurementError(f"conversion {index} is printed twice by the model")
        try:
            taken = float(match[4])
        except ValueError:
            raise MeasurementError(f"conversion {index}: decision time {match[4]} is not a number") from None
        valid = match[3] == "1"
        results[index] = (int(match[2]) if valid else None, taken if valid and taken > 0 else None)
    missing = [index for index in range(count) if index not in results]
    if missing:
        raise MeasurementError(f"the model printed no result for conversion {missing[0]}")
    return results


def run_model(folder, parameters_folder, parameters_name, stimulus, count, seed, offset_scale, name):
    """Compile and run the model testbench on a stimulus file, and read its results."""
    build = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(parameters_folder),
                               f'-DSAAWTA_PARAMS="{parameters_name}"', "-s", "saawta_model_tb", "-o", str(build),
                               str(ROOT / "model" / "saawta_model.sv"), str(ROOT / "rtl" / "saawta_ctrl.sv"),
                               str(ROOT / "model" / "saawta_model_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog stopped: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(build), f"+stimulus={stimulus}", f"+conversions={count}",
                           f"+seed={seed}", f"+offset_scale={offset_scale:g}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise MeasurementError(f"the model run stopped: {(done.stderr or done.stdout).strip()[:300]}")
    return model_results(done.stdout.splitlines(), count)


def model_decisions(results, conversions):
    """Model decision time of every measured conversion, None without a valid code, FAILED_TIME for a wrong one."""
    return judged(conversions, lambda conversion: results[conversion["index"]])


def shown(taken):
    """A decision time as printed, -1 for no decision."""
    return -1.0 if taken is None else taken


def write_points(path, conversions, transistor, model, differences):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["conversion", "series", "winner", "lead_mV", "winner_level_V", "transistor_ns",
                         "model_ns", "difference_percent"])
        for conversion in filter(lambda conversion: conversion["measured"], conversions):
            index = conversion["index"]
            writer.writerow([index, conversion["series"], conversion["winner"], f"{conversion['lead'] * 1e3:g}",
                             f"{conversion['winner_level']:.4f}", f"{shown(transistor[index]):.4f}",
                             f"{shown(model[index]):.4f}", f"{differences[index]:.3f}"])


def write_parameters_csv(path, parameters):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["parameter", "value"])
        for name, value in parameters.items():
            writer.writerow([name, f"{value:.6g}"])


def slowest(times):
    """Worst decision time (ns), FAILED_TIME where any conversion gave no right code."""
    return worst(FAILED_TIME if taken is None else taken for taken in times.values())


# run

# The residual offset of each channel is the specification's bound, because its sigma needs a
# 40-seed mismatch run that does not fit in this bench.
RESIDUAL_OFFSET_SIGMA_V = 2e-3


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    cells = Path(setting("SIGNOFF_NETLIST"))
    corner = setting("SIGNOFF_CORNER")
    # Without mismatch samples signoff sets no seed, so the residual offsets take seed 1
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    folder.mkdir(parents=True, exist_ok=True)

    # Point the control's co-simulation at this project
    program = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
    if not program.is_file():
        raise MeasurementError(f"no {program}; run make rtl first")
    template = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    control = folder / "ctrl_cosim.inc"
    control.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), template))

    # Simulate the transistors
    conversions = plan()
    data = folder / "model.data"
    print(f"model: {len(conversions)} conversions on transistors at {corner}", flush=True)
    simulate(folder, deck(header, cells, control, conversions, data), "model", LOG_ERRORS)
    print("model: measuring", flush=True)
    traces = read_wrdata(data)
    transistor = transistor_decisions(traces, conversions)
    wrong = [index for index, taken in transistor.items() if taken == FAILED_TIME]
    if wrong:
        raise MeasurementError(f"the transistors picked a wrong channel in conversion {wrong[0]}")

    # Measure the latches, then fit what the extractor does to the decision times
    parameters = {"residual_offset_sigma_v": RESIDUAL_OFFSET_SIGMA_V}
    parameters.update(latch_parameters(race_points(traces, conversions, transistor)))
    print("model: fitting", flush=True)
    cases = [(conversion["levels"], conversion["winner"], transistor[conversion["index"]])
             for conversion in conversions if conversion["measured"]]
    parameters.update(fit_race(cases, parameters))
    parameters.update(transistor_copy(traces, conversions, transistor))
    parameters["park_level_v"] = park_level(traces)
    parameters.update(transistor_supply(traces, conversions))
    name = f"saawta_params_{corner}.svh"
    parameter_file(folder / name, corner, parameters,
                   f"signoff sim signoff/saawta.toml model --corner {corner}")

    # Run the model on the same stimulus, without residual offsets like the transistors
    stimulus = folder / "stimulus.txt"
    stimulus_file(stimulus, conversions)
    print("model: same stimulus in Icarus", flush=True)
    results = run_model(folder, folder, name, stimulus, len(conversions), seed, 0.0, "model_same")
    model = model_decisions(results, conversions)
    differences = relative_differences(transistor, model)

    # Run the model at 20 mV over level and position, nominal and with this seed's offsets
    figure_set = figure_conversions()
    figure_stimulus = folder / "stimulus_figure.txt"
    stimulus_file(figure_stimulus, figure_set)
    print("model: 20 mV lead over level and position", flush=True)
    nominal = run_model(folder, folder, name, figure_stimulus, len(figure_set), seed, 0.0, "model_figure")
    offset = run_model(folder, folder, name, figure_stimulus, len(figure_set), seed, 1.0, "model_offsets")

    # Print and write the figures
    write_points(folder / "model_points.csv", conversions, transistor, model, differences)
    write_parameters_csv(folder / "model_parameters.csv", parameters)
    for conversion in filter(lambda conversion: conversion["measured"], conversions):
        index = conversion["index"]
        label = f"{conversion['series']}_{conversion['lead'] * 1e3:g}mv"
        print(f"transistor_{label} = {shown(transistor[index]):.4f}")
        print(f"model_{label} = {shown(model[index]):.4f}")
    for parameter, value in parameters.items():
        print(f"{parameter} = {value:.6g}")
    print(f"decision_time_offsets = {slowest(model_decisions(offset, figure_set)):.4f}")
    print(f"decision_time = {slowest(model_decisions(nominal, figure_set)):.4f}")
    print(f"agreement = {worst(differences.values()):.3f}")

    # Drop the traces of a good run
    data.unlink()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
