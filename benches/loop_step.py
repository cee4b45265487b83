#!/usr/bin/env python3
"""saawta extractor loop phase margin from a step response"""

import math
import os
import sys
from pathlib import Path

from wrdata import MeasurementError, column, read_wrdata

DATA = "loop_step.data"
RESPONSE = "vc_response"
STEP = "ext_step"

BASELINE_WINDOW = 1e-9
FINAL_FRACTION = 0.2
SETTLING_BAND = 0.02
OVERSHOOT_FLOOR = 0.1
STEP_FLOOR = 1e-6
RESPONSE_FLOOR = 1e-6
BOUND_DAMPING = 1.0



def mean_between(time, values, start, stop):
    chosen = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not chosen:
        raise MeasurementError(f"no samples between {start:g} and {stop:g}")
    return sum(chosen) / len(chosen)


# step response

def find_step(time, stimulus):
    """Midpoint crossing of the step node and the last time before it that the node was still at rest."""
    initial, final = stimulus[0], stimulus[-1]
    span = final - initial
    if abs(span) < STEP_FLOOR:
        raise MeasurementError("no step found on the step node")
    level = [(value - initial) / span for value in stimulus]
    crossing = None
    for index in range(len(time) - 1):
        if level[index] < 0.5 <= level[index + 1]:
            share = (0.5 - level[index]) / (level[index + 1] - level[index])
            crossing = time[index] + share * (time[index + 1] - time[index])
            break
    if crossing is None:
        raise MeasurementError("no step found on the step node")
    rest = time[0]
    for moment, value in zip(time, level):
        if moment >= crossing:
            break
        if abs(value) <= 0.01:
            rest = moment
    return crossing, rest


def analyse(time, response, stimulus):
    """Overshoot in percent, settling time in s and the step's levels of one recorded step response."""
    step_time, rest = find_step(time, stimulus)
    if rest - time[0] < BASELINE_WINDOW / 2:
        raise MeasurementError("the record holds no baseline before the step")
    baseline = mean_between(time, response, rest - BASELINE_WINDOW, rest)
    final_start = step_time + (1 - FINAL_FRACTION) * (time[-1] - step_time)
    final = mean_between(time, response, final_start, time[-1])
    height = final - baseline
    if abs(height) < RESPONSE_FLOOR:
        raise MeasurementError(f"the response moves by {height:.3g} only, so no step reached it")

    # Normalise so that the step rises from 0 to 1, whatever its sign
    after = [(moment, (value - baseline) / height) for moment, value in zip(time, response)
             if moment >= step_time]
    peak = max(value for _, value in after)
    overshoot = max(0.0, peak - 1) * 100

    outside = [moment for moment, value in after if abs(value - 1) > SETTLING_BAND]
    settled = outside[-1] if outside else step_time
    result = {"step_time": step_time, "baseline": baseline, "final": final, "peak": peak,
              "overshoot": overshoot, "settling": settled - step_time}
    if settled >= final_start:
        # Take the damping from the decay of the ringing instead of its final value
        result["overshoot"] = decay(after)
        result["settling"] = None
    return result


def decay(after):
    """Ratio of successive half-cycle swings, in percent, from the first three extrema of a ringing
    response; its centre is extrapolated, so it needs no settled final value."""
    values = [value for _, value in after]
    extrema = [values[index] for index in range(1, len(values) - 1)
               if (values[index] - values[index - 1]) * (values[index + 1] - values[index]) < 0]
    if len(extrema) < 3:
        raise MeasurementError("the response neither settles nor rings three times in the window")
    first, second, third = extrema[:3]
    curvature = first + third - 2 * second
    if abs(curvature) < 1e-12:
        raise MeasurementError("the ringing of the response has no centre")
    centre = (first * third - second ** 2) / curvature
    if abs(first - centre) < 1e-12:
        raise MeasurementError("the ringing of the response has no swing")
    ratio = (centre - second) / (first - centre)
    if ratio <= 0:
        raise MeasurementError("the extrema of the response do not alternate about a centre")
    return ratio * 100


def damping(overshoot):
    """Damping ratio of a second-order loop whose step overshoots by this many percent."""
    if overshoot <= 0:
        return BOUND_DAMPING
    if overshoot >= 100:
        return 0.0
    logarithm = math.log(overshoot / 100)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of a second-order loop with damping ratio zeta."""
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


def figures(result):
    """Printed figures, and a note when the margin is a limit of the second-order model."""
    overshoot = result["overshoot"]
    note = None
    if overshoot < OVERSHOOT_FLOOR:
        zeta = BOUND_DAMPING
        note = ("the step does not overshoot, so phase_margin is the second-order bound "
                f"for a damping ratio of {BOUND_DAMPING:g}")
    else:
        zeta = damping(overshoot)
        if overshoot >= 100:
            note = "the step overshoots by more than any second-order loop can, so phase_margin is 0"
    values = {"extractor_overshoot": overshoot}
    if result["settling"] is None:
        note = (note + "; " if note else "") + ("the step does not settle in the window, so the "
                                                "overshoot is the decay of its ringing")
    else:
        values["extractor_settling_ns"] = result["settling"] * 1e9
    values["extractor_damping"] = zeta
    values["phase_margin"] = phase_margin(zeta)
    return values, note


# run

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this script through signoff")
    path = Path(folder) / DATA
    print(f"loop_step: reading {path}", flush=True)
    data = read_wrdata(path)
    time = data[next(iter(data))]
    result = analyse(time, column(data, RESPONSE), column(data, STEP))
    print(f"loop_step: step at {result['step_time'] * 1e9:.3f} ns, {RESPONSE} from "
          f"{result['baseline']:.6f} V to {result['final']:.6f} V", flush=True)

    values, note = figures(result)
    if note:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop_step: {error}", file=sys.stderr)
        sys.exit(1)
