"""Tests of the model bench"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from wrdata import MeasurementError, read_wrdata  # noqa: E402


def conversions(winners, measured=None):
    measured = measured or [True] * len(winners)
    return [{"index": n, "start": model.FIRST_TICK + n * model.CONVERSION, "winner": winner,
             "measured": flag} for n, (winner, flag) in enumerate(zip(winners, measured))]


def nanoseconds(data):
    return [value * 1e9 for value in data["time"]]


KNOWN = model.read_parameters(CASES / "params_known.svh")


# stimulus

def test_low_series_puts_seven_rivals_at_0v8():
    levels = model.levels(model.LOW, 20e-3, 5, "low")
    assert levels[5] == pytest.approx(0.82)
    assert [level for k, level in enumerate(levels) if k != 5] == [0.8] * 7


def test_high_series_puts_the_winner_at_1v2():
    levels = model.levels(model.HIGH, 9e-3, 0, "high")
    assert levels[0] == pytest.approx(1.2)
    assert levels[1:] == [pytest.approx(1.191)] * 7


def test_single_series_has_one_near_rival():
    levels = model.levels(model.HIGH, 12e-3, 7, "single")
    assert levels == [pytest.approx(1.188)] + [0.8] * 6 + [pytest.approx(1.2)]


def test_plan_keeps_every_input_in_range():
    for conversion in model.plan():
        assert all(0.8 - 1e-9 <= level <= 1.2 + 1e-9 for level in conversion["levels"])
        assert max(conversion["levels"]) == conversion["winner_level"]


# transistor measurements

def test_decision_time_runs_from_az_to_valid():
    data = read_wrdata(CASES / "decision.data")
    times = model.transistor_decisions(data, conversions([5, 3, 5]))
    assert times[0] == pytest.approx(13.15, abs=1e-3)


def test_no_valid_code_is_no_decision():
    data = read_wrdata(CASES / "decision.data")
    assert model.transistor_decisions(data, conversions([5, 3, 5]))[1] is None


def test_wrong_code_is_a_failed_point():
    data = read_wrdata(CASES / "decision.data")
    assert model.transistor_decisions(data, conversions([5, 3, 5]))[2] == model.FAILED_TIME


def test_registered_code_reads_bits_in_order():
    data = read_wrdata(CASES / "decision.data")
    time = nanoseconds(data)
    assert model.registered_code(time, data, model.FIRST_TICK + model.READ_TICK * model.TICK) == 5
    assert model.registered_code(time, data, model.FIRST_TICK + 2 * model.CONVERSION
                                 + model.READ_TICK * model.TICK) == 2


def test_missing_trace_fails():
    data = read_wrdata(CASES / "decision.data")
    del data["valid"]
    with pytest.raises(MeasurementError, match="no trace valid"):
        model.transistor_decisions(data, conversions([5]))


def test_copy_settling_finds_slew_and_time_constant():
    data = read_wrdata(CASES / "copy.data")
    slew, constant = model.copy_settling(nanoseconds(data), data["out"], 1.2, 79.0, 200.0)
    assert slew == pytest.approx(0.02, rel=0.01)
    assert constant == pytest.approx(4.0, rel=0.01)


def test_copy_settling_fails_when_out_stops_short():
    data = read_wrdata(CASES / "copy.data")
    with pytest.raises(MeasurementError, match="does not reach"):
        model.copy_settling(nanoseconds(data), data["out"], 1.3, 79.0, 200.0)


def test_settled_copy_is_still_only_at_its_end():
    data = read_wrdata(CASES / "copy.data")
    assert model.settled(nanoseconds(data), data["out"], 199.0)
    assert not model.settled(nanoseconds(data), data["out"], 90.0)


def test_copy_step_too_small_fails():
    data = read_wrdata(CASES / "copy.data")
    with pytest.raises(MeasurementError, match="too small"):
        model.copy_settling(nanoseconds(data), data["out"], 0.85, 79.0, 200.0)


def test_park_level_is_the_mean_before_the_release():
    data = read_wrdata(CASES / "park.data")
    assert model.park_level(data, 20.0) == pytest.approx(0.99175, abs=1e-5)


def test_park_level_without_out_fails():
    data = read_wrdata(CASES / "park.data")
    del data["out"]
    with pytest.raises(MeasurementError, match="no trace out"):
        model.park_level(data, 20.0)


def test_park_level_outside_the_trace_fails():
    data = read_wrdata(CASES / "park.data")
    with pytest.raises(MeasurementError, match="cannot integrate"):
        model.park_level(data, 3.0)
    short = {name: values[:36] for name, values in data.items()}
    with pytest.raises(MeasurementError, match="cannot integrate"):
        model.park_level(short, 20.0)


def test_park_level_of_a_moving_out_fails():
    data = read_wrdata(CASES / "park.data")
    with pytest.raises(MeasurementError, match="not parked"):
        model.park_level(data, 22.0)


def test_supply_current_by_phase_and_sign():
    data = read_wrdata(CASES / "supply.data")
    currents = model.transistor_supply(data, conversions([0, 0, 0], [False, True, True]))
    assert currents["supply_current_sample_a"] == pytest.approx(600e-6, rel=0.01)
    assert currents["supply_current_compare_a"] == pytest.approx(300e-6, rel=0.01)


def latch_conversion():
    levels = [0.9, 0.9, 0.9, 0.99, 0.9, 1.0, 0.9, 0.9]
    return [{"index": 0, "start": model.FIRST_TICK, "winner": 5, "measured": True, "levels": levels,
             "winner_level": 1.0}]


def latch_point(data=None):
    data = data or read_wrdata(CASES / "latch.data")
    conversion = latch_conversion()
    (point,) = model.race_points(data, conversion, model.transistor_decisions(data, conversion))
    return point


def test_race_runs_from_the_release_to_the_winners_detector():
    point = latch_point()
    assert point["race_ns"] == pytest.approx(8.0, abs=1e-3)
    assert point["decision_ns"] == pytest.approx(21.0, abs=1e-3)


def test_winner_charge_integrates_its_follower_current():
    assert latch_point()["winner_charge_fc"] == pytest.approx(48.0, rel=1e-3)


def test_floor_lockout_and_total_follower_current():
    point = latch_point()
    assert point["floor_a"] == pytest.approx(1e-6, rel=1e-3)
    assert point["lockout_ns"] == pytest.approx(0.7, abs=1e-3)
    assert point["follower_a"] == pytest.approx(13e-6, rel=1e-3)


def test_detector_that_never_trips_fails():
    data = read_wrdata(CASES / "latch.data")
    data["xdut.xlatch5.s"] = [0.0] * len(data["time"])
    with pytest.raises(MeasurementError, match="detector does not trip"):
        latch_point(data)


def test_missing_floor_trace_fails():
    data = read_wrdata(CASES / "latch.data")
    del data[model.floor_name(5)]
    with pytest.raises(MeasurementError, match="no trace"):
        latch_point(data)


def points(**changes):
    base = {"race_ns": 8.0, "decision_ns": 21.0, "winner_charge_fc": 48.0, "floor_a": 1e-6, "lockout_ns": 0.7}
    return [dict(base, level=0.8, follower_a=16e-6, **changes), dict(base, level=1.2, follower_a=18e-6, **changes)]


def test_latch_parameters_from_known_points():
    found = model.latch_parameters(points())
    assert found["floor_current_a"] == pytest.approx(1e-6)
    assert found["trip_charge_fc"] == pytest.approx(40.0)
    assert found["latch_delay_ns"] == pytest.approx(0.5)
    assert found["lockout_delay_ns"] == pytest.approx(0.7)
    assert found["follower_current_0v8_a"] == pytest.approx(16e-6)
    assert found["follower_current_1v2_a"] == pytest.approx(18e-6)


def test_negative_floor_fails():
    with pytest.raises(MeasurementError, match="floor current .* is not positive"):
        model.latch_parameters(points(floor_a=-1e-6))


def test_latch_parameters_need_two_levels():
    with pytest.raises(MeasurementError, match="too few input levels"):
        model.latch_parameters([dict(point, level=1.0) for point in points()])


def test_latch_parameters_need_a_decision():
    with pytest.raises(MeasurementError, match="no conversion decided"):
        model.latch_parameters([])


def test_garbled_data_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(CASES / "decision_garbled.data")


# equations and fit

def race_of(parameters, *cases):
    return model.race(parameters, [model.levels(base, lead, winner, series) for base, lead, winner, series in cases])


def test_clear_lead_crosses_with_the_whole_current():
    (outcome,) = race_of(KNOWN, (model.HIGH, 200e-3, 2, "high"))
    expected = model.LATCH_RELEASE + 60.0 / (18.0 - 3.0) + 0.5
    assert outcome[0] == 2
    assert outcome[1] == pytest.approx(expected, abs=0.01)


def test_follower_current_follows_the_winners_level():
    (outcome,) = race_of(KNOWN, (model.LOW, 200e-3, 2, "low"))
    expected = model.LATCH_RELEASE + 60.0 / (16.0 + 0.5 * 2.0 - 3.0) + 0.5
    assert outcome[1] == pytest.approx(expected, abs=0.01)


def test_close_lead_is_slower_than_a_clear_one():
    close, clear = race_of(KNOWN, (model.LOW, 9e-3, 1, "low"), (model.LOW, 50e-3, 1, "low"))
    assert close[0] == clear[0] == 1
    assert close[1] > clear[1] + 5


def test_floor_above_the_current_decides_nothing():
    starved = dict(KNOWN, floor_current_a=20e-6)
    assert race_of(starved, (model.HIGH, 200e-3, 2, "high")) == [(None, None)]


def test_tie_within_the_lockout_gives_no_code():
    tie = (model.HIGH, 0.3e-3, 4, "single")
    assert race_of(KNOWN, tie) == [(None, None)]
    (outcome,) = race_of(dict(KNOWN, lockout_delay_ns=0.0), tie)
    assert outcome[0] == 4


def test_set_after_the_window_is_no_decision():
    slow = dict(KNOWN, trip_charge_fc=600.0)
    assert race_of(slow, (model.HIGH, 200e-3, 2, "high")) == [(None, None)]


def known_cases():
    cases = []
    conversions = [conversion for conversion in model.plan() if conversion["measured"]]
    outcomes = model.race(KNOWN, [conversion["levels"] for conversion in conversions])
    for conversion, (code, taken) in zip(conversions, outcomes):
        cases.append((conversion["levels"], conversion["winner"], taken))
    return cases


def measured_part():
    return {name: value for name, value in KNOWN.items() if name not in model.FITTED}


def test_fit_recovers_known_equations():
    cases = known_cases()
    assert any(taken is None for _, _, taken in cases)
    fitted = model.fit_race(cases, measured_part())
    assert model.fit_error(dict(measured_part(), **fitted), cases) < 0.01


def test_fit_with_too_few_decisions_fails():
    cases = [(levels, winner, None) for levels, winner, _ in known_cases()]
    with pytest.raises(MeasurementError, match="cannot fit"):
        model.fit_race(cases, measured_part())


def test_fit_of_a_failed_point_fails():
    cases = known_cases()
    levels, winner, _ = cases[-1]
    cases[-1] = (levels, winner, model.FAILED_TIME)
    with pytest.raises(MeasurementError, match="failed point"):
        model.fit_race(cases, measured_part())


def test_fit_error_of_a_missed_decision_is_over_one():
    cases = known_cases()
    slow = dict(KNOWN, trip_charge_fc=600.0)
    eager = dict(KNOWN, floor_current_a=0.0, trip_charge_fc=4.0)
    assert model.fit_error(slow, cases) > 1.0
    assert model.fit_error(eager, cases) > 1.0


# comparison

def test_difference_is_relative_to_the_transistors():
    assert model.point_difference(20.0, 22.0) == pytest.approx(10.0)
    assert model.point_difference(22.0, 20.0) == pytest.approx(100 * 2 / 22)


def test_difference_of_one_sided_decision_is_total():
    assert model.point_difference(None, None) == 0.0
    assert model.point_difference(None, 13.0) == 100.0
    assert model.point_difference(13.0, None) == 100.0
    assert model.point_difference(13.0, model.FAILED_TIME) == 100.0


def test_worst_takes_the_largest_in_both_orders():
    assert model.worst([3.0, 12.0]) == 12.0
    assert model.worst([12.0, 3.0]) == 12.0


def test_slowest_counts_a_missing_decision_as_failed():
    assert model.slowest({1: 13.0, 2: 14.5}) == 14.5
    assert model.slowest({1: 14.5, 2: 13.0}) == 14.5
    assert model.slowest({1: 13.0, 2: None}) == model.FAILED_TIME


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        model.worst([])


def test_points_of_different_runs_fail():
    with pytest.raises(MeasurementError, match="same conversions"):
        model.relative_differences({1: 13.0, 2: 14.0}, {1: 13.0})


# model runs

def log_lines(name):
    return (CASES / name).read_text().splitlines()


def test_model_log_gives_codes_and_times():
    results = model.model_results(log_lines("model_right.log"), 3)
    assert results == {0: (3, 13.2), 1: (None, None), 2: (7, 21.54)}


def test_model_log_missing_a_conversion_fails():
    with pytest.raises(MeasurementError, match="no result for conversion 1"):
        model.model_results(log_lines("model_missing.log"), 3)


def test_model_log_garbled_time_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        model.model_results(log_lines("model_garbled.log"), 3)


def test_model_decisions_judge_the_code():
    results = model.model_results(log_lines("model_right.log"), 3)
    times = model.model_decisions(results, conversions([3, 1, 6]))
    assert times == {0: 13.2, 1: None, 2: model.FAILED_TIME}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "saawta_params_tt.svh"
    model.parameter_file(path, "tt", {"latch_delay_ns": 0.25, "trip_charge_fc": 40.5}, "make it")
    assert model.read_parameters(path) == {"latch_delay_ns": 0.25, "trip_charge_fc": 40.5}


def test_garbled_parameter_fails():
    with pytest.raises(MeasurementError, match="latch_delay_ns is not a number"):
        model.read_parameters(CASES / "params_garbled.svh")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no parameter file"):
        model.read_parameters(tmp_path / "none.svh")


def test_model_follows_its_equations(tmp_path):
    cases = [(model.LOW, 12e-3, 2, "low"), (model.HIGH, 20e-3, 6, "high"), (model.LOW, 9e-3, 1, "low"),
             (model.HIGH, 9e-3, 4, "single"), (model.LOW, 3e-3, 0, "low"), (model.HIGH, 200e-3, 5, "high"),
             (model.HIGH, 0.3e-3, 3, "single")]
    plan = [model.lead_in()] + [{"levels": model.levels(base, lead, winner, series), "winner": winner,
                                 "lead": lead, "series": series, "measured": True}
                                for base, lead, winner, series in cases]
    plan = model.numbered(plan)
    stimulus = tmp_path / "stimulus.txt"
    model.stimulus_file(stimulus, plan)
    results = model.run_model(tmp_path, CASES, "params_parked.svh", stimulus, len(plan), 1, 0.0, "known")
    expected = model.race(KNOWN, [conversion["levels"] for conversion in plan[1:]])
    assert [results[conversion["index"]] for conversion in plan[1:]] == [
        (code, pytest.approx(taken, abs=0.01) if taken is not None else None) for code, taken in expected]
    assert expected[-1] == (None, None)


def test_model_rejects_a_garbled_stimulus(tmp_path):
    with pytest.raises(MeasurementError, match="garbled"):
        model.run_model(tmp_path, CASES, "params_parked.svh", CASES / "stimulus_garbled.txt", 2, 1, 0.0, "garbled")


def test_model_parks_out_in_reset(tmp_path):
    build = tmp_path / "park.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(CASES), '-DSAAWTA_PARAMS="params_parked.svh"',
                               "-s", "park_tb", "-o", str(build), str(ROOT / "model" / "saawta_model.sv"),
                               str(ROOT / "rtl" / "saawta_ctrl.sv"), str(CASES / "park_tb.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    levels = {words[1]: float(words[2]) for words in map(str.split, done.stdout.splitlines())
              if words[:1] == ["out"]}
    assert levels == {"start": pytest.approx(0.99, abs=1e-6), "reset": pytest.approx(0.99, abs=1e-6),
                      "copied": pytest.approx(1.201, abs=1e-3), "reset_again": pytest.approx(0.99, abs=1e-6)}
    assert "code 3 valid 1" in done.stdout


# long record

sys.path.insert(0, str(ROOT / "model"))
import record  # noqa: E402


def test_record_draws_leads_from_9_mv_in_range():
    rng = record.random.Random(3)
    for index in range(500):
        entry = record.conversion(rng, index)
        levels, winner = entry["levels"], entry["winner"]
        rivals = [level for k, level in enumerate(levels) if k != winner]
        assert entry["lead"] >= 9e-3
        assert levels[winner] - max(rivals) == pytest.approx(entry["lead"])
        assert all(0.8 <= level <= 1.2 for level in levels)


def test_record_tally_counts_wrong_and_invalid():
    entries = [{"index": 0, "winner": 1, "lead": 0.02, "measured": False},
               {"index": 1, "winner": 3, "lead": 0.05, "measured": True},
               {"index": 2, "winner": 4, "lead": 0.012, "measured": True},
               {"index": 3, "winner": 5, "lead": 0.010, "measured": True},
               {"index": 4, "winner": 6, "lead": 0.030, "measured": True}]
    results = {0: (None, None), 1: (3, 13.0), 2: (2, 14.0), 3: (None, None), 4: (6, 16.5)}
    counts, slowest, failed_lead = record.tally(entries, results)
    assert counts == {"right": 2, "wrong": 1, "invalid": 1}
    assert slowest == 16.5
    assert failed_lead == pytest.approx(0.010)
