#!/usr/bin/env python3
"""saawta offsets and copy error under mismatch"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from wrdata import MeasurementError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

TICK = 6.25
CONVERSION = 16 * TICK
EDGE = 0.2
INPUT_DELAY = 1.0
INPUT_EDGE = 1.0
SETTLE = 25.0
RAMP = 60.0
RAMP_TAIL = 5.0
# The ramp spans 10 mV either side of channel 0, so a raw tie of 5 mV still crosses inside it
# with the drains' lag (seed 39 at ss_hot ties channel 6 near 5 mV above channel 0)
RAMP_SPAN = 10e-3
NEIGHBOUR_DROP = 20e-3
COPY_STEP = 20e-3
COPY_LEAD_IN = (1.2, 3)
COPY_PLAN = [(1.0, 5), (1.2, 2), (0.8, 7), (1.0, 0)]
COPY_CHECK = 15.9 * TICK
FAILED_COPY = 1000.0
# A 0.4 ns cap on the time step keeps CI near its 30 minutes. Against 0.2 ns it moved the
# offsets by under 6 uV and the copy error by up to 0.5 mV (ff_hot, seeds 1 to 34).
STEP = 0.4

# The array comes with the cells, extracted or as its schematic
LEVELS = ["saawta"]
SOURCE_RESISTANCE = "5k"
CONTROL_RESISTANCE = "1k"
# park stays low throughout, because the run starts inside its first conversion, after the reset
CONTROLS = ["az", "ref", "trk", "boost", "lrst", "frz", "park"]

LOG_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"transient op started|unable to open|no such command|undefined parameter|"
                        r"could not find a valid modelname", re.I)



def interpolate(time, values, at):
    """Value at one time, linear between points."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at:g} is outside the trace ({time[0]:g} to {time[-1]:g})")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def first_crossing(time, signal, start, stop, falling):
    """First time in [start, stop] where the signal falls through zero (or rises)."""
    for index in range(len(time) - 1):
        if time[index + 1] < start:
            continue
        if time[index] > stop:
            break
        before, after = signal[index], signal[index + 1]
        if falling and before > 0 >= after or not falling and before < 0 <= after:
            moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
            if start <= moment <= stop:
                return moment
    return None


def crossing_levels(time, difference, level, start, stop):
    """Input level where the drain difference x_k - x_0 falls through zero (way up) and rises again (way down)."""
    if interpolate(time, difference, start) <= 0:
        raise MeasurementError(f"the ramped channel already leads at {start:g}, so its tie is below the ramp")
    up = first_crossing(time, difference, start, stop, falling=True)
    if up is None:
        raise MeasurementError(f"no crossing on the way up between {start:g} and {stop:g}")
    down = first_crossing(time, difference, up, stop, falling=False)
    if down is None:
        raise MeasurementError(f"no crossing on the way down between {up:g} and {stop:g}")
    return interpolate(time, level, up), interpolate(time, level, down)


def tie(time, difference, level, start, stop):
    """Mean of the up and down crossing levels, in which the ramp's delay cancels."""
    up, down = crossing_levels(time, difference, level, start, stop)
    return (up + down) / 2


def offsets_from_mean(raw):
    """Each offset less the mean of all, scaled by sqrt(n/(n-1)) for an unbiased sigma."""
    mean = sum(raw) / len(raw)
    scale = math.sqrt(len(raw) / (len(raw) - 1))
    return [(value - mean) * scale for value in raw]


def pair_differences(raw):
    return {(i, j): raw[i] - raw[j] for i in range(len(raw)) for j in range(i + 1, len(raw))}


def winner_right(bits, winner, threshold):
    """True when exactly the winner's bit is high."""
    return [k for k, bit in enumerate(bits) if bit > threshold] == [winner]


def copy_error(samples):
    """Worst |out - input| in mV over (out, input, right) samples, FAILED_COPY for a wrong winner."""
    if not samples:
        raise MeasurementError("no copy samples")
    return max(abs(out - level) * 1e3 if right else FAILED_COPY for out, level, right in samples)


# stimulus

class Waveform:
    """Piecewise-linear source from (time, level) steps, each step a ramp of its own length."""

    def __init__(self, initial):
        self.initial = initial
        self.points = []

    def step(self, time, level, edge):
        self.points.append((time, level, edge))

    def ramp(self, time, level):
        self.points.append((time, level, None))

    def pwl(self, format_level):
        points = [(0.0, self.initial)]
        for time, level, edge in sorted(self.points, key=lambda point: point[0]):
            if time <= 0:
                points = [(0.0, level)]
            elif edge is None:
                points.append((time, level))
            else:
                points += [(time, points[-1][1]), (time + edge, level)]
        return " ".join(f"{time:.4f}n {format_level(level)}" for time, level in points)


def plan(v0):
    """Conversion start times, ramp windows and copy checks of the whole run."""
    offset_length = math.ceil((7.5 * TICK + SETTLE + 2 * RAMP + RAMP_TAIL) / TICK) * TICK
    start = -TICK
    offsets = []
    for channel in range(1, 8):
        ramp_start = start + 7.5 * TICK + SETTLE
        offsets.append({"channel": channel, "start": start, "ramp_start": ramp_start,
                        "search_end": start + offset_length - EDGE})
        start += offset_length
    # Lead in with one conversion that is not measured, because out has decayed while the
    # latches were held clear, and a first step from 0 V lies outside the input range.
    copies = []
    for number, (base, winner) in enumerate([COPY_LEAD_IN] + COPY_PLAN):
        copies.append({"base": base, "winner": winner, "start": start, "check": start + COPY_CHECK,
                       "measured": number > 0})
        start += CONVERSION
    return {"v0": v0, "offsets": offsets, "copies": copies, "stop": start}


def control_waveforms(schedule):
    waves = {name: Waveform(False) for name in CONTROLS}
    conversions = [(entry["start"], True) for entry in schedule["offsets"]]
    conversions += [(entry["start"], False) for entry in schedule["copies"]]
    for start, clear in conversions:
        waves["trk"].step(start, False, EDGE)
        waves["lrst"].step(start, True, EDGE)
        waves["frz"].step(start, False, EDGE)
        for name in ("az", "ref", "boost"):
            waves[name].step(start + TICK, True, EDGE)
        for name in ("az", "ref"):
            waves[name].step(start + 7 * TICK, False, EDGE)
        waves["boost"].step(start + 7.5 * TICK, False, EDGE)
        waves["trk"].step(start + 7.5 * TICK, True, EDGE)
        if not clear:
            waves["lrst"].step(start + 7.5 * TICK, False, EDGE)
            waves["frz"].step(start + 14 * TICK, True, EDGE)
    return waves


def input_waveforms(schedule):
    v0 = schedule["v0"]
    waves = [Waveform(v0 - NEIGHBOUR_DROP) for _ in range(8)]
    for entry in schedule["offsets"]:
        change = entry["start"] + INPUT_DELAY
        for k, wave in enumerate(waves):
            if k == 0:
                level = v0
            elif k == entry["channel"]:
                level = v0 - RAMP_SPAN
            else:
                level = v0 - NEIGHBOUR_DROP
            wave.step(change, level, INPUT_EDGE)
        ramped = waves[entry["channel"]]
        ramped.ramp(entry["ramp_start"], v0 - RAMP_SPAN)
        ramped.ramp(entry["ramp_start"] + RAMP, v0 + RAMP_SPAN)
        ramped.ramp(entry["ramp_start"] + 2 * RAMP, v0 - RAMP_SPAN)
    for entry in schedule["copies"]:
        change = entry["start"] + INPUT_DELAY
        for k, wave in enumerate(waves):
            level = entry["base"] + (COPY_STEP if k == entry["winner"] else 0)
            wave.step(change, level, INPUT_EDGE)
    return waves


def traces():
    drains = [f"xdut.x{k}" for k in range(8)]
    inputs = [f"in{k}" for k in range(8)]
    bits = [f"win{k}" for k in range(8)]
    return drains + inputs + bits + ["out", "vdd"]


def deck(schedule, header, netlist, data):
    lines = ["* saawta mismatch offsets and copy error", f".include {header}", f".include {netlist}", ""]

    lines += ["* supply and reference current",
              "vdd vdd 0 {vdd}", "vref_supply ref_supply 0 {vdd}", "iref ref_supply iref 10u", ""]

    lines.append(f"* controls through {CONTROL_RESISTANCE}ohm")
    for name, wave in control_waveforms(schedule).items():
        text = wave.pwl(lambda high: "{vdd}" if high else "0")
        lines += [f"v{name} {name}_source 0 pwl({text})", f"r{name} {name}_source {name} {CONTROL_RESISTANCE}"]
    lines.append("")

    lines.append(f"* inputs through {SOURCE_RESISTANCE}ohm")
    for k, wave in enumerate(input_waveforms(schedule)):
        text = wave.pwl(lambda level: f"{level:.5f}")
        lines += [f"vin{k} src{k} 0 pwl({text})", f"rs{k} src{k} in{k} {SOURCE_RESISTANCE}"]
    lines.append("")

    lines += ["* macro with 1 pF on the output",
              "xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz park",
              "+ win0 win1 win2 win3 win4 win5 win6 win7 saawta",
              "cload out 0 1p", ""]

    saves = " ".join(f"v({name})" for name in traces())
    lines += [".option klu", ".control", "set num_threads=1", f"save {saves}",
              f"tran {STEP:g}n {schedule['stop']:g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {saves}", ".endc", "", ".end", ""]
    return "\n".join(lines)


# measurement

def measure(data, schedule):
    """Figures of one run from its wrdata columns."""
    time = [value * 1e9 for value in data[next(iter(data))]]
    v0 = schedule["v0"]
    x0 = column(data, "xdut.x0")
    raw = [0.0]
    for entry in schedule["offsets"]:
        k = entry["channel"]
        xk = column(data, f"xdut.x{k}")
        difference = [a - b for a, b in zip(xk, x0)]
        try:
            level = tie(time, difference, column(data, f"in{k}"), entry["ramp_start"], entry["search_end"])
        except MeasurementError as error:
            raise MeasurementError(f"channel {k}: {error}") from None
        raw.append((level - v0) * 1e3)

    supply = column(data, "vdd")
    samples = []
    for entry in filter(lambda entry: entry["measured"], schedule["copies"]):
        at, winner = entry["check"], entry["winner"]
        bits = [interpolate(time, column(data, f"win{k}"), at) for k in range(8)]
        threshold = interpolate(time, supply, at) / 2
        out = interpolate(time, column(data, "out"), at)
        level = interpolate(time, column(data, f"in{winner}"), at)
        samples.append((out, level, winner_right(bits, winner, threshold)))

    figures = {f"offset_ch{k}": value for k, value in enumerate(offsets_from_mean(raw))}
    figures.update({f"pair_{i}_{j}": value for (i, j), value in pair_differences(raw).items()})
    figures["copy_error"] = copy_error(samples)
    return figures


# run

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def simulate(folder, text, name="mismatch", errors=LOG_ERRORS):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    lines = log.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if errors.search(line)]
    if done.returncode != 0 or found:
        reasons = [" ".join(lines[number].split())[:120] for number in found[:2]]
        reason = "; ".join(reasons) if reasons else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed ({reason}); see {log}")
    return lines


def vary(seed, top, cells, levels, netlist):
    """Netlist with a beta draw for every MOS below the top cell."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "beta_mismatch.py"), "--seed", seed,
                           "--top", top, str(cells), *map(str, levels), "-o", str(netlist)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"beta_mismatch.py stopped: {done.stderr.strip()}")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    cells = Path(setting("SIGNOFF_NETLIST"))
    seed = setting("SIGNOFF_SEED")
    v0 = 0.8 if setting("SIGNOFF_PROCESS") == "ff" else 1.2
    folder.mkdir(parents=True, exist_ok=True)

    # Vary beta below the macro
    netlist = folder / "saawta_mismatch.spice"
    print(f"mismatch: beta draws for seed {seed}", flush=True)
    levels = [ROOT / "circuits" / f"{name}.spice" for name in LEVELS]
    vary(seed, "saawta", cells, levels, netlist)

    # Simulate offsets and copy error in one transient
    schedule = plan(v0)
    data = folder / "mismatch.data"
    print(f"mismatch: ties at {v0:g} V, {schedule['stop']:g} ns of transient", flush=True)
    simulate(folder, deck(schedule, header, netlist, data))

    # Measure and print
    print("mismatch: measuring", flush=True)
    figures = measure(read_wrdata(data), schedule)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Drop the traces of a good run, about 5 MB
    data.unlink()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
