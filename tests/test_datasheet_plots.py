"""Tests of the datasheet's figures"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = CASE / "run"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots as plots  # noqa: E402


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def cells_of(text, label):
    """The cells of one characteristics row, label first."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = [label]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


# values.csv

def test_corner_is_read_from_each_kind_of_where():
    assert plots.corner_of("ss_hot, sigma of 40 samples") == "ss_hot"
    assert plots.corner_of("ff_hot sample 32") == "ff_hot"
    assert plots.corner_of("tt") == "tt"
    with pytest.raises(plots.InputError):
        plots.corner_of("sample 3 of tt")


def test_values_keep_their_corners_in_order():
    rows = plots.read_values(RUN / "spec" / "values.csv")
    assert plots.corners_of(rows) == ["tt", "ff_hot"]
    assert plots.row_values(rows, "decision_time") == {"tt": [13.0], "ff_hot": [18.0]}


def test_values_with_a_bad_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndecision_time,tt,fast,ns,schematic\n")
    with pytest.raises(plots.InputError, match="not a number"):
        plots.read_values(path)


def test_values_with_other_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,unit\ndecision_time,13,ns\n")
    with pytest.raises(plots.InputError, match="columns"):
        plots.read_values(path)


def test_values_with_a_short_line_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndecision_time,tt,13\n")
    with pytest.raises(plots.InputError):
        plots.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


# logs

def test_only_printed_figures_are_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("tv_c1               =  1.8e-07\nout_settle = 20.5\nnote: a = b c\nout_settle = 26\n")
    assert plots.read_figures(path) == {"out_settle": [20.5, 26.0]}


def test_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("supply_current = nan\n")
    with pytest.raises(plots.InputError):
        plots.read_figures(path)


def test_offsets_give_their_known_sigmas():
    seeds = plots.channel_offsets(RUN, "tt")
    assert len(seeds) == 3
    sigmas = plots.channel_sigmas(seeds)
    assert sigmas[5] == pytest.approx(2.0, abs=1e-9)
    assert sigmas[0] == pytest.approx(1.0, abs=1e-9)


def test_offsets_that_disagree_with_values_fail():
    listed = {f"offset_sigma_ch{k}": {"tt": [1.0]} for k in range(8)}
    with pytest.raises(plots.InputError, match="channel 5"):
        plots.check_sigmas([1.0] * 5 + [2.0] + [1.0] * 2, listed, "tt")


def test_a_seed_without_a_channel_fails(run):
    log = run / "spec" / "mismatch" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("offset_ch7", "offset_chx"))
    with pytest.raises(plots.InputError, match="offset_ch7"):
        plots.channel_offsets(run, "tt")


def test_a_missing_mismatch_log_fails(run):
    (run / "spec" / "mismatch" / "ff_hot_sample_3" / "command.log").unlink()
    with pytest.raises(plots.InputError, match="ff_hot_sample_3"):
        plots.channel_offsets(run, "ff_hot")


def test_tie_level_is_read_from_every_seed():
    assert plots.tie_level(RUN, "tt") == pytest.approx(1.2)
    assert plots.tie_level(RUN, "ff_hot") == pytest.approx(0.8)


def test_seeds_that_tie_at_two_levels_fail(run):
    log = run / "spec" / "mismatch" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("ties at 1.2 V", "ties at 0.8 V"))
    with pytest.raises(plots.InputError, match="not at one level"):
        plots.tie_level(run, "tt")


@pytest.mark.parametrize("change", ["drop", "twice", "garble"])
def test_a_seed_without_one_readable_tie_level_fails(run, change):
    log = run / "spec" / "mismatch" / "ff_hot_sample_2" / "command.log"
    line = "mismatch: ties at 0.8 V, 1715.75 ns of transient\n"
    text = log.read_text()
    replacement = {"drop": "", "twice": line + line, "garble": line.replace("0.8", "0,8")}[change]
    log.write_text(text.replace(line, replacement))
    with pytest.raises(plots.InputError, match="ff_hot_sample_2"):
        plots.tie_level(run, "ff_hot")


def test_extracted_and_schematic_cells_are_told_apart():
    sources = plots.cell_sources(RUN / "spec" / "decision" / "tt" / "cells.spice")
    assert sources == {"wta_array": "extracted (Magic)", "wta_latch": "schematic", "wta_bias": "schematic"}


def test_copy_error_names_the_seed_without_a_latch():
    summary = plots.worst_copy([(1, 1000.0), (2, 3.0), (3, 16.0)])
    assert summary["worst_measured"] == 16.0
    assert summary["no_latch"] == [1]
    assert plots.worst_copy([(1, 16.0), (2, 3.0)])["worst_measured"] == 16.0
    assert plots.worst_copy([(1, 3.0), (2, 16.0)])["worst_measured"] == 16.0


def test_extractor_margin_or_its_reason():
    margin, crossing, reason = plots.extractor_margin(RUN / "spec" / "loop" / "tt" / "post.log")
    assert (margin, crossing, reason) == (105.1, 18.45, "")
    margin, _, reason = plots.extractor_margin(RUN / "spec" / "loop" / "ff_hot" / "post.log")
    assert margin is None and "no crossing" in reason


def test_a_post_log_with_neither_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("loop_gain:    5.0 MHz  |T|    1.3  phase  -20.0 deg\n")
    with pytest.raises(plots.InputError):
        plots.extractor_margin(path)


def test_the_worst_of_both_loops_is_not_taken_for_the_extractor(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("phase_margin = 62.7\n")
    with pytest.raises(plots.InputError):
        plots.extractor_margin(path)


def test_worst_headroom_is_the_least_margin(tmp_path):
    assert plots.worst_headroom(RUN / "spec" / "headroom" / "tt" / "run.log") == (54.5, "f_source_compare_0v8")
    for order in ([-3.5, 20.0], [20.0, -3.5]):
        path = tmp_path / "run.log"
        path.write_text(f"margin_tail_sample_0v8 = {order[0]}\nmargin_load_winner_compare_1v2 = {order[1]}\n"
                        "compare_headroom = -3.5\n")
        value, name = plots.worst_headroom(path)
        assert value == -3.5
        assert name == ("tail_sample_0v8" if order[0] < 0 else "load_winner_compare_1v2")


def test_headroom_that_disagrees_with_its_row_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("margin_tail_sample_0v8 = 20.0\nmargin_f_source_compare_0v8 = 40.0\ncompare_headroom = 40.0\n")
    with pytest.raises(plots.InputError, match="least margin"):
        plots.worst_headroom(path)


def test_headroom_without_margins_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("compare_headroom = 40.0\n")
    with pytest.raises(plots.InputError, match="no margin_"):
        plots.worst_headroom(path)
    path.write_text("margin_tail_sample_0v8 = 20.0\n")
    with pytest.raises(plots.InputError, match="compare_headroom"):
        plots.worst_headroom(path)


def test_race_gap_is_the_smallest_seed(run):
    assert plots.smallest_race_gap(run, "ff_hot") == 3.25
    log = run / "spec" / "rivals_mismatch" / "ff_hot_sample_1" / "command.log"
    log.write_text(log.read_text().replace("race_gap = 4.5", "race_gap = 1.5"))
    assert plots.smallest_race_gap(run, "ff_hot") == 1.5
    assert plots.smallest_race_gap(run, "tt") is None


def test_a_seed_without_its_race_gap_fails(run):
    log = run / "spec" / "rivals_mismatch" / "ff_hot_sample_3" / "command.log"
    log.write_text(log.read_text().replace("race_gap = 3.25", "race_gap = soon"))
    with pytest.raises(plots.InputError):
        plots.smallest_race_gap(run, "ff_hot")
    log.write_text("near_rival_right = 2\n")
    with pytest.raises(plots.InputError, match="race_gap"):
        plots.smallest_race_gap(run, "ff_hot")


def test_rival_seeds_count_a_failed_run_as_wrong():
    right, total, failures = plots.rival_seeds(RUN, "ff_hot")
    assert (right, total, failures) == (2, 3, [(2, "no decision")])
    assert plots.rival_seeds(RUN, "tt") == (0, 0, [])


def test_stretch_rows_come_from_the_notes():
    report = plots.read_report(RUN / "report.json")
    stretch = {row["name"]: row["status"] for row in report["rows"] if row["status"].startswith("stretch")}
    assert stretch == {"offset_sigma_ch5_stretch": "stretch missed", "offset_sigma_ch1_stretch": "stretch met"}


def test_a_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "version": "1.6c", "checks": {}}))
    with pytest.raises(plots.InputError, match="garbled"):
        plots.read_report(path)


def test_limits_carry_their_units():
    limits = plots.read_limits([CASE / "limits.toml"])
    assert limits == {"decision_time": "at most 25 ns", "offset_pair_0_1": "at least -9 mV, at most 9 mV"}


# model points

def test_model_points_are_read_by_column():
    points, missing = plots.model_points(RUN, ["tt", "ff_hot"])
    assert missing == []
    assert points["tt"][2] == ("low", 9.0, 0.809, 22.3667, 23.485)
    assert len(points["ff_hot"]) == 7


def test_series_are_kept_apart_and_no_decision_is_left_out():
    points, _ = plots.model_points(RUN, ["tt", "ff_hot"])
    split = plots.split_series(points["tt"])
    low, low_undecided = split["low"]["transistors"]
    assert low == [(9.0, 22.3667), (20.0, 17.6), (200.0, 14.09)]
    assert low_undecided == [5.0]
    assert split["high"]["model"][0] == [(9.0, 21.385), (20.0, 16.38), (200.0, 12.6945)]
    assert split["single"]["transistors"] == ([(9.0, 13.0)], [])
    assert split["single"]["model"] == ([(9.0, 12.65)], [])
    ff_low, ff_undecided = plots.split_series(points["ff_hot"])["low"]["transistors"]
    assert ff_undecided == [5.0, 9.0] and ff_low == [(20.0, 14.0)]


def test_a_lead_that_only_one_side_decides_stays_in_that_side():
    points = [("high", 9.0, 1.2, 27.5, -1.0), ("high", 20.0, 1.2, 15.0, 14.3)]
    split = plots.split_series(points)["high"]
    assert split["transistors"] == ([(9.0, 27.5), (20.0, 15.0)], [])
    assert split["model"] == ([(20.0, 14.3)], [9.0])


def test_notes_join_the_sides_only_where_they_agree():
    same = plots.split_series([("low", 5.0, 0.805, -1.0, -1.0), ("low", 9.0, 0.809, 20.0, 21.0)])["low"]
    assert plots.undecided_notes("low", same) == ["low: none at 5 mV"]
    apart = plots.split_series([("low", 5.0, 0.805, -1.0, 30.0), ("low", 9.0, 0.809, 20.0, -1.0)])["low"]
    assert plots.undecided_notes("low", apart) == ["low, transistors: none at 5 mV", "low, model: none at 9 mV"]
    decided = plots.split_series([("low", 9.0, 0.809, 20.0, 21.0)])["low"]
    assert plots.undecided_notes("low", decided) == []


def test_an_unknown_series_fails(run):
    path = run / "spec" / "model" / "tt" / "model_points.csv"
    path.write_text(path.read_text().replace(",single,", ",double,"))
    with pytest.raises(plots.InputError, match="double"):
        plots.model_points(run, ["tt"])


def test_missing_model_points_are_named(run):
    shutil.rmtree(run / "spec" / "model" / "ff_hot")
    points, missing = plots.model_points(run, ["tt", "ff_hot"])
    assert list(points) == ["tt"]
    assert missing == [str(run / "spec" / "model" / "ff_hot" / "model_points.csv")]


def test_model_points_without_their_columns_fail(run):
    path = run / "spec" / "model" / "tt" / "model_points.csv"
    path.write_text("conversion,lead,transistor_ns\n1,5,21\n")
    with pytest.raises(plots.InputError, match="lead_mV"):
        plots.model_points(run, ["tt"])


# characteristics

def test_characteristics_pick_the_worst_at_each_corner():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "python3 doc/datasheet_plots.py RUN", [], {})
    label = ("Residual offset sigma, worst channel, each channel tied with channel 0 at the level given "
             "while the six other inputs sit 20 mV lower")
    assert cells_of(text, label)[2:] == ["2.000 mV at 1.2 V", "1.500 mV at 0.8 V"]
    label = "Tie between two channels, mean and three sigma, worst pair, same condition"
    assert cells_of(text, label)[2:] == ["4.00 mV at 1.2 V", "2.50 mV at 0.8 V"]
    assert cells_of(text, "Copy error, worst seed")[2:] == ["7.5 mV", "16.0 mV, no latch in seed 1"]
    assert cells_of(text, "Output follower phase margin, worst level")[2:] == ["75.5 deg", "62.0 deg"]
    label = "Worst saturation margin of the signal path, device, instant and case"
    assert cells_of(text, label)[2:] == ["54 mV, f source compare 0v8", "12 mV, input runner up compare 1v2 pair"]
    label = "Race gap under mismatch, winner's crossing to the runner-up's, smallest seed"
    assert cells_of(text, label)[2:] == ["not run at this corner", "3.2 ns"]
    label = "Two inputs 2 mV apart at 1.2 V, valid code for one of them (1 yes, 0 no)"
    assert cells_of(text, label)[2:] == ["1", "0"]
    assert cells_of(text, "Extractor loop phase margin at a clear win")[2:] == [
        "105.1 deg at 18 MHz", "no crossing, loop gain under 1"]
    assert cells_of(text, "Supply current, average at 10 MS/s")[2:] == ["500 uA", "560 uA (function log)"]
    assert cells_of(text, "Output within 15 mV after valid, worst full-range step")[2:] == ["21.5 ns", "24.0 ns"]


def test_characteristics_name_the_run_and_the_netlists():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "python3 doc/datasheet_plots.py RUN", [], {})
    assert text.startswith(".. Generated by doc/datasheet_plots.py")
    assert "python3 doc/datasheet_plots.py RUN" in text
    assert f"``{RUN}``" in text
    assert "``wta_array`` is simulated from its extracted layout" in text
    assert "come from the sign-off run in" in text


def test_characteristics_take_the_given_name_of_the_run():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "command", [], {}, "the CI run of commit 0123abc, in")
    assert f"come from the CI run of commit 0123abc, in ``{RUN}``" in text


def test_characteristics_state_missed_rows():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "command", [], {})
    assert cells_of(text, "``copy_error``")[1] == "missed"
    assert cells_of(text, "``phase_margin``")[1] == "no value"
    assert cells_of(text, "``logic_bench``")[1] == "not built"
    assert cells_of(text, "``offset_sigma_ch5_stretch``")[1] == "stretch missed"


def test_characteristics_list_the_open_rows():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "command", [], {})
    line = next(line for line in text.splitlines() if line.startswith("In this run these rows are open"))
    assert "``copy_error`` (missed)" in line
    assert "``phase_margin`` (no value)" in line
    assert "``logic_bench`` (not built)" in line
    assert "``offset_sigma_ch5_stretch`` (stretch missed)" in line
    assert "decision_time" not in line and "offset_sigma_ch1_stretch" not in line


def test_characteristics_say_when_the_model_figure_is_missing():
    data = plots.collect(RUN)
    text = plots.characteristics(data, "command", ["spec/model/tt/model_points.csv"], {})
    assert "decision_lead.png" not in text
    assert "spec/model/tt/model_points.csv" in text


# whole script

def test_the_script_writes_its_files(tmp_path):
    code = plots.main([str(RUN), "--out", str(tmp_path), "--limits", str(CASE / "limits.toml")])
    assert code == 0
    for name in ("characteristics.rst", "offset_histogram.png", "decision_lead.png"):
        assert (tmp_path / name).stat().st_size > 0
    assert (tmp_path / "offset_histogram.png").stat().st_size < 100_000


def test_the_script_fails_without_model_points(run, tmp_path, capsys):
    shutil.rmtree(run / "spec" / "model")
    out = tmp_path / "out"
    code = plots.main([str(run), "--out", str(out), "--limits", str(CASE / "limits.toml")])
    assert code == 1
    assert "missing the model bench's points" in capsys.readouterr().err
    assert not (out / "decision_lead.png").exists()


def test_the_script_fails_on_a_garbled_run(run, tmp_path, capsys):
    (run / "spec" / "values.csv").write_text("garbage\n")
    code = plots.main([str(run), "--out", str(tmp_path), "--limits", str(CASE / "limits.toml")])
    assert code == 1
    assert "columns" in capsys.readouterr().err
