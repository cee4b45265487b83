"""Tests of the extractor loop's step-response measurement"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "loop_step.py"
sys.path.insert(0, str(ROOT / "benches"))

import loop_step  # noqa: E402

NATURAL = 2 * math.pi * 200e6
STEP_TIME = 40e-9
EDGE = 0.2e-9
WINDOW = 30e-9
SAMPLE = 20e-12
BASELINE = 1.234
HEIGHT = -1.5e-3


def second_order(zeta, t):
    """Unit step response of a second-order loop, t from the step."""
    if t <= 0:
        return 0.0
    w = NATURAL
    if zeta < 1:
        damped = w * math.sqrt(1 - zeta ** 2)
        return 1 - math.exp(-zeta * w * t) / math.sqrt(1 - zeta ** 2) * math.sin(damped * t + math.acos(zeta))
    if zeta == 1:
        return 1 - (1 + w * t) * math.exp(-w * t)
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = -w * (zeta + root), -w * (zeta - root)
    return 1 - (fast * math.exp(slow * t) - slow * math.exp(fast * t)) / (fast - slow)


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def expected_margin(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def record(zeta, height=HEIGHT, falling_edge=False, window=WINDOW):
    """Time, response and step node of a step at STEP_TIME, the node's edge centred on it."""
    count = int(round((STEP_TIME + window) / SAMPLE))
    time = [index * SAMPLE for index in range(count + 1)]
    response = [BASELINE + height * second_order(zeta, t - STEP_TIME) for t in time]
    stimulus = []
    for t in time:
        share = min(1.0, max(0.0, (t - STEP_TIME) / EDGE + 0.5))
        stimulus.append(0.5 * (1 - share) if falling_edge else 0.5 * share)
    return time, response, stimulus


def write(path, time, response, stimulus):
    lines = [f" time v({loop_step.RESPONSE}) v({loop_step.STEP})"]
    lines += [f" {t:.9e} {r:.12e} {s:.9e}" for t, r, s in zip(time, response, stimulus)]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            values[name.strip()] = float(value)
    return values


# formulas

def test_damping_inverts_the_overshoot():
    for zeta in (0.1, 0.3, 0.5, 0.7, 0.9):
        print(f"damping from the overshoot of zeta {zeta}")
        assert loop_step.damping(expected_overshoot(zeta)) == pytest.approx(zeta, abs=1e-9)
    assert loop_step.damping(0.0) == loop_step.BOUND_DAMPING
    assert loop_step.damping(150.0) == 0.0
    assert loop_step.phase_margin(0.0) == 0.0


def test_phase_margin_matches_known_points():
    print("phase margin at zeta 1 and 0.5")
    assert loop_step.phase_margin(1.0) == pytest.approx(76.35, abs=0.01)
    assert loop_step.phase_margin(0.5) == pytest.approx(51.83, abs=0.01)


# recorded responses

@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_underdamped_step_gives_its_margin(zeta):
    print(f"step response with zeta {zeta}")
    result = loop_step.analyse(*record(zeta))
    values, note = loop_step.figures(result)
    assert note is None
    assert result["step_time"] == pytest.approx(STEP_TIME, abs=SAMPLE / 10)
    assert result["baseline"] == pytest.approx(BASELINE, abs=1e-9)
    assert result["final"] - result["baseline"] == pytest.approx(HEIGHT, rel=1e-3)
    assert values["extractor_overshoot"] == pytest.approx(expected_overshoot(zeta), abs=0.1)
    assert values["phase_margin"] == pytest.approx(expected_margin(zeta), abs=1.0)


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_settling_is_timed_from_the_step(zeta):
    print(f"settling time with zeta {zeta}")
    result = loop_step.analyse(*record(zeta))
    # The 2 % crossing lies within half a ringing period before the envelope reaches 2 %
    envelope = -math.log(0.02 * math.sqrt(1 - zeta ** 2)) / (zeta * NATURAL)
    half_period = math.pi / (NATURAL * math.sqrt(1 - zeta ** 2))
    assert envelope - half_period <= result["settling"] <= envelope


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_sign_and_edge_do_not_change_the_result(zeta):
    print(f"negative step and falling step node with zeta {zeta}")
    reference = loop_step.figures(loop_step.analyse(*record(zeta)))[0]
    for height, falling_edge in ((-HEIGHT, False), (HEIGHT, True), (-HEIGHT, True)):
        values = loop_step.figures(loop_step.analyse(*record(zeta, height, falling_edge)))[0]
        for name, value in reference.items():
            assert values[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_overdamped_step_gives_the_bound():
    for zeta in (1.0, 1.5):
        print(f"step response with zeta {zeta}")
        result = loop_step.analyse(*record(zeta))
        values, note = loop_step.figures(result)
        assert "bound" in note
        assert result["overshoot"] < loop_step.OVERSHOOT_FLOOR
        assert values["phase_margin"] == pytest.approx(76.35, abs=0.01)


def test_overshoot_past_any_second_order_loop_gives_zero():
    print("step response with a large early peak")
    time, response, stimulus = record(0.7)
    # Add a fast bump that peaks at about 2.5 times the final value, then dies out
    since = [max(0.0, t - STEP_TIME) / 1e-9 for t in time]
    bump = [value + 2 * HEIGHT * x * math.exp(1 - x) for x, value in zip(since, response)]
    values, note = loop_step.figures(loop_step.analyse(time, bump, stimulus))
    assert values["extractor_overshoot"] > 100
    assert values["phase_margin"] == 0.0
    assert "more than any second-order loop" in note


@pytest.mark.parametrize("zeta", [0.05, 0.08])
def test_ringing_past_the_window_gives_the_margin_of_its_decay(zeta):
    print(f"step response with zeta {zeta}, still ringing at the end of the window")
    for height in (HEIGHT, -HEIGHT):
        result = loop_step.analyse(*record(zeta, height))
        values, note = loop_step.figures(result)
        assert result["settling"] is None
        assert "decay of its ringing" in note
        assert "extractor_settling_ns" not in values
        assert values["extractor_overshoot"] == pytest.approx(expected_overshoot(zeta), rel=0.05)
        assert values["phase_margin"] == pytest.approx(expected_margin(zeta), abs=1.0)


def test_growing_ringing_gives_zero():
    print("step response whose ringing grows")
    time, response, stimulus = record(0.05)
    grown = [BASELINE + (value - BASELINE) * math.exp(max(0.0, t - STEP_TIME) / 10e-9)
             for t, value in zip(time, response)]
    values, note = loop_step.figures(loop_step.analyse(time, grown, stimulus))
    assert values["extractor_overshoot"] > 100
    assert values["phase_margin"] == 0.0


def test_flat_ringing_without_three_extrema_fails():
    print("slow response that neither settles nor rings")
    time, response, stimulus = record(1.0, window=2e-9)
    with pytest.raises(loop_step.MeasurementError, match="neither settles nor rings"):
        loop_step.analyse(time, response, stimulus)


def test_step_at_the_record_start_fails():
    print("step without baseline")
    time, response, stimulus = record(0.7)
    shift = int(round((STEP_TIME - 0.3e-9) / SAMPLE))
    with pytest.raises(loop_step.MeasurementError, match="no baseline"):
        loop_step.analyse(time[shift:], response[shift:], stimulus[shift:])


def test_step_node_that_stays_put_fails():
    print("flat step node")
    time, response, _ = record(0.7)
    with pytest.raises(loop_step.MeasurementError, match="no step found"):
        loop_step.analyse(time, response, [0.0] * len(time))


def test_response_that_stays_put_fails():
    print("flat response")
    time, _, stimulus = record(0.7)
    with pytest.raises(loop_step.MeasurementError, match="no step reached it"):
        loop_step.analyse(time, [BASELINE] * len(time), stimulus)


# the script

def test_script_prints_the_figures(tmp_path):
    print("script on a zeta 0.5 record")
    write(tmp_path / loop_step.DATA, *record(0.5))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert set(values) >= {"extractor_overshoot", "extractor_settling_ns", "phase_margin"}
    assert values["extractor_overshoot"] == pytest.approx(expected_overshoot(0.5), abs=0.1)
    assert values["phase_margin"] == pytest.approx(expected_margin(0.5), abs=1.0)
    assert 0 < values["extractor_settling_ns"] < WINDOW * 1e9
    assert "note:" not in done.stdout


def test_script_notes_the_bound(tmp_path):
    print("script on an overdamped record")
    write(tmp_path / loop_step.DATA, *record(1.5))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["phase_margin"] == pytest.approx(76.35, abs=0.01)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note:")]
    assert len(notes) == 1 and "bound" in notes[0] and "=" not in notes[0]


def test_missing_file_fails(tmp_path):
    print("script without data")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no simulation data in" in done.stderr


def test_garbled_file_fails(tmp_path):
    print("script on a garbled record")
    shutil.copy(CASES / "loop_step_garbled.data", tmp_path / loop_step.DATA)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "loop_step.data:6: not a number" in done.stderr


def test_file_without_step_fails(tmp_path):
    print("script on a record without a step")
    shutil.copy(CASES / "loop_step_flat.data", tmp_path / loop_step.DATA)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no step found" in done.stderr


def test_script_needs_its_folder():
    print("script without SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
