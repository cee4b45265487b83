"""Tests of the mismatch bench's measurement"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

TIE = 1.0015
DELAY_SHIFT = 0.0008


def ramp_case(name="mismatch_ramp.data"):
    data = mismatch.read_wrdata(CASES / name)
    time = [value * 1e9 for value in data["time"]]
    return data, time


# crossings

def test_straight_lines_give_their_tie():
    data, time = ramp_case()
    up, down = mismatch.crossing_levels(time, data["prompt"], data["in1"], 10, 130)
    assert up == pytest.approx(TIE, abs=1e-7)
    assert down == pytest.approx(TIE, abs=1e-7)
    assert mismatch.tie(time, data["prompt"], data["in1"], 10, 130) == pytest.approx(TIE, abs=1e-7)


def test_crossing_time_is_interpolated():
    data, time = ramp_case()
    assert mismatch.first_crossing(time, data["prompt"], 10, 130, falling=True) == pytest.approx(37.5)
    assert mismatch.first_crossing(time, data["prompt"], 40, 130, falling=False) == pytest.approx(82.5)


def test_ramp_delay_cancels_in_the_mean():
    data, time = ramp_case()
    up, down = mismatch.crossing_levels(time, data["delayed"], data["in1"], 10, 130)
    assert up == pytest.approx(TIE + DELAY_SHIFT, abs=1e-7)
    assert down == pytest.approx(TIE - DELAY_SHIFT, abs=1e-7)
    assert mismatch.tie(time, data["delayed"], data["in1"], 10, 130) == pytest.approx(TIE, abs=1e-7)


def test_leading_channel_at_the_ramp_start_fails():
    data, time = ramp_case()
    inverted = [-value for value in data["prompt"]]
    with pytest.raises(mismatch.MeasurementError, match="already leads"):
        mismatch.tie(time, inverted, data["in1"], 10, 130)


def test_trace_without_crossing_fails():
    data = mismatch.read_wrdata(CASES / "mismatch_flat.data")
    time = [value * 1e9 for value in data["time"]]
    with pytest.raises(mismatch.MeasurementError, match="no crossing on the way up"):
        mismatch.tie(time, data["difference"], data["in1"], 10, 130)


def test_crossing_up_without_return_fails():
    data, time = ramp_case()
    with pytest.raises(mismatch.MeasurementError, match="no crossing on the way down"):
        mismatch.tie(time, data["prompt"], data["in1"], 10, 70)


# offsets and pairs

def test_offsets_from_mean_are_scaled():
    raw = [0.0, 1.0, -2.0, 3.0, 0.5, -1.5, 2.5, 0.5]
    mean = 0.5
    scale = math.sqrt(8 / 7)
    offsets = mismatch.offsets_from_mean(raw)
    assert offsets == pytest.approx([(value - mean) * scale for value in raw])
    assert offsets[3] == pytest.approx(2.5 * 1.0690449676)
    assert sum(offsets) == pytest.approx(0, abs=1e-12)


def test_pair_differences_keep_their_order():
    raw = [0.0, 1.0, -2.0, 3.0, 0.5, -1.5, 2.5, 0.25]
    pairs = mismatch.pair_differences(raw)
    assert len(pairs) == 28
    assert all(i < j for i, j in pairs)
    assert pairs[(0, 1)] == pytest.approx(-1.0)
    assert pairs[(1, 2)] == pytest.approx(3.0)
    assert pairs[(2, 3)] == pytest.approx(-5.0)
    assert pairs[(6, 7)] == pytest.approx(2.25)
    reversed_pairs = mismatch.pair_differences(raw[::-1])
    assert reversed_pairs[(0, 1)] == pytest.approx(-pairs[(6, 7)])


# copy error

def test_copy_error_takes_the_worst_in_either_order():
    samples = [(1.0031, 1.0, True), (1.1925, 1.2, True), (0.8012, 0.8, True)]
    assert mismatch.copy_error(samples) == pytest.approx(7.5)
    assert mismatch.copy_error(samples[::-1]) == pytest.approx(7.5)


def test_copy_error_fails_on_a_wrong_winner():
    samples = [(1.0031, 1.0, True), (1.2, 1.2, False)]
    assert mismatch.copy_error(samples) == mismatch.FAILED_COPY


def test_winner_bits_must_be_one_hot():
    low, high = 0.0, 1.8
    bits = [low] * 8
    bits[5] = high
    assert mismatch.winner_right(bits, 5, 0.9)
    assert not mismatch.winner_right(bits, 4, 0.9)
    bits[2] = high
    assert not mismatch.winner_right(bits, 5, 0.9)
    assert not mismatch.winner_right([low] * 8, 5, 0.9)


# bad data

def test_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MeasurementError, match="no simulation data"):
        mismatch.read_wrdata(tmp_path / "absent.data")


def test_garbled_file_fails():
    with pytest.raises(mismatch.MeasurementError, match=r"mismatch_garbled.data:14"):
        mismatch.read_wrdata(CASES / "mismatch_garbled.data")


def test_nan_in_a_trace_fails():
    with pytest.raises(mismatch.MeasurementError, match=r"mismatch_nan.data:7: a value is not finite"):
        mismatch.read_wrdata(CASES / "mismatch_nan.data")


def test_missing_trace_fails():
    data, _ = ramp_case()
    with pytest.raises(mismatch.MeasurementError, match="no trace out"):
        mismatch.column(data, "out")


def test_command_exits_non_zero_on_an_error(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


# stimulus

def test_plan_keeps_ramps_inside_their_conversions():
    schedule = mismatch.plan(1.2)
    assert [entry["channel"] for entry in schedule["offsets"]] == list(range(1, 8))
    for entry in schedule["offsets"]:
        compare = entry["start"] + 7.5 * mismatch.TICK
        assert entry["ramp_start"] - compare == pytest.approx(mismatch.SETTLE)
        assert entry["ramp_start"] + 2 * mismatch.RAMP < entry["search_end"]
        assert mismatch.RAMP <= 100
    measured = [entry for entry in schedule["copies"] if entry["measured"]]
    assert [(entry["base"], entry["winner"]) for entry in measured] == mismatch.COPY_PLAN
    assert len({entry["winner"] for entry in measured}) == len(measured)
    assert schedule["stop"] >= measured[-1]["check"]
