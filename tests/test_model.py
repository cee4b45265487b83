"""Tests of the model bench"""

import math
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


def test_copy_step_too_small_fails():
    data = read_wrdata(CASES / "copy.data")
    with pytest.raises(MeasurementError, match="too small"):
        model.copy_settling(nanoseconds(data), data["out"], 0.85, 79.0, 200.0)


def test_supply_current_by_phase_and_sign():
    data = read_wrdata(CASES / "supply.data")
    currents = model.transistor_supply(data, conversions([0, 0, 0], [False, True, True]))
    assert currents["supply_current_sample_a"] == pytest.approx(600e-6, rel=0.01)
    assert currents["supply_current_compare_a"] == pytest.approx(300e-6, rel=0.01)


def test_garbled_data_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(CASES / "decision_garbled.data")


# equations and fit

def test_share_of_eight_equal_inputs_is_an_eighth():
    assert model.winner_share([1.0] * 8, 3, 5e-3) == pytest.approx(1 / 8)


def test_share_counts_near_rivals_more():
    near = model.winner_share(model.levels(model.HIGH, 9e-3, 0, "high"), 0, 5e-3)
    single = model.winner_share(model.levels(model.HIGH, 9e-3, 0, "single"), 0, 5e-3)
    assert near == pytest.approx(1 / (1 + 7 * math.exp(-1.8)))
    assert single == pytest.approx(1 / (1 + math.exp(-1.8)), rel=1e-6)


def test_race_time_of_a_race_limited_point():
    levels = model.levels(model.LOW, 12e-3, 2, "low")
    share = 1 / (1 + 7 * math.exp(-12 / 5))
    expected = 7.88 + 1.97 / (share - 0.3) + 0.5
    assert model.race_time(KNOWN, levels, 2) == pytest.approx(expected, rel=1e-6)


def test_race_time_waits_for_the_latch_release():
    levels = model.levels(model.HIGH, 200e-3, 2, "high")
    assert model.race_time(KNOWN, levels, 2) == pytest.approx(model.LATCH_RELEASE + 0.5)


def test_race_time_below_the_trip_is_no_decision():
    assert model.race_time(KNOWN, model.levels(model.LOW, 3e-3, 2, "low"), 2) is None


def known_cases():
    cases = []
    for conversion in model.plan():
        if conversion["measured"]:
            taken = model.race_time(KNOWN, conversion["levels"], conversion["winner"])
            cases.append((conversion["levels"], conversion["winner"], taken))
    return cases


def test_fit_recovers_known_equations():
    cases = known_cases()
    assert any(taken is None for _, _, taken in cases)
    fitted = model.fit_race(cases)
    assert model.fit_error(fitted, cases) < 0.01


def test_fit_with_too_few_decisions_fails():
    cases = [(levels, winner, None) for levels, winner, _ in known_cases()]
    with pytest.raises(MeasurementError, match="cannot fit"):
        model.fit_race(cases)


def test_fit_of_a_failed_point_fails():
    cases = known_cases()
    levels, winner, _ = cases[-1]
    cases[-1] = (levels, winner, model.FAILED_TIME)
    with pytest.raises(MeasurementError, match="failed point"):
        model.fit_race(cases)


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
    model.parameter_file(path, "tt", {"latch_delay_ns": 0.25, "trip_share": 0.4}, "make it")
    assert model.read_parameters(path) == {"latch_delay_ns": 0.25, "trip_share": 0.4}


def test_garbled_parameter_fails():
    with pytest.raises(MeasurementError, match="latch_delay_ns is not a number"):
        model.read_parameters(CASES / "params_garbled.svh")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no parameter file"):
        model.read_parameters(tmp_path / "none.svh")


def test_model_follows_its_equations(tmp_path):
    cases = [(model.LOW, 12e-3, 2, "low"), (model.HIGH, 20e-3, 6, "high"), (model.LOW, 9e-3, 1, "low"),
             (model.HIGH, 9e-3, 4, "single"), (model.LOW, 3e-3, 0, "low")]
    plan = [model.lead_in()] + [{"levels": model.levels(base, lead, winner, series), "winner": winner,
                                 "lead": lead, "series": series, "measured": True}
                                for base, lead, winner, series in cases]
    plan = model.numbered(plan)
    stimulus = tmp_path / "stimulus.txt"
    model.stimulus_file(stimulus, plan)
    results = model.run_model(tmp_path, CASES, "params_known.svh", stimulus, len(plan), 1, 0.0, "known")
    simulated = model.model_decisions(results, plan)
    for conversion in plan[1:]:
        expected = model.race_time(KNOWN, conversion["levels"], conversion["winner"])
        if expected is None:
            assert simulated[conversion["index"]] is None
        else:
            assert simulated[conversion["index"]] == pytest.approx(expected, abs=0.05)


def test_model_rejects_a_garbled_stimulus(tmp_path):
    with pytest.raises(MeasurementError, match="garbled"):
        model.run_model(tmp_path, CASES, "params_known.svh", CASES / "stimulus_garbled.txt", 2, 1, 0.0, "garbled")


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


def test_fit_error_of_a_missed_decision_is_over_one():
    cases = known_cases()
    slow = dict(KNOWN, race_delay_0v8_ns=900.0, race_delay_1v2_ns=900.0)
    strict = dict(KNOWN, trip_share=0.99)
    assert model.fit_error(slow, cases) > 1.0
    assert model.fit_error(strict, cases) > 1.0
