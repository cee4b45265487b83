"""Tests of the conversion benches' measurements"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402

SUPPLY = 1.8
EDGE = 0.2
TICK = make_benches.TICK
CONVERSION = make_benches.CONVERSION
RELEASE = 20.0
STARTUP_RELEASE = make_benches.STARTUP_RAMP + make_benches.STARTUP_WAIT
STUB_VECTORS = {"v(vdd)", "i(vdd)", "v(code_q0)", "v(code_q1)", "v(code_q2)", "v(valid_q)",
                "v(valid)", "v(xdut.az_n)", "v(iref)", "v(out)", "v(in1)", "v(in2)", "v(in3)", "v(in5)", "v(in6)"}


def step_source(name, node, changes, initial=0.0):
    """PWL source that moves to each (time, level) with a 0.2 ns edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    text = " ".join(f"{time:g}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def code_sources(codes, start, tick=TICK):
    """Registered outputs, one entry a conversion from conversion 0; None has valid_q low."""
    changes = {f"code_q{bit}": [] for bit in range(3)}
    changes["valid_q"] = []
    for conversion, code in enumerate(codes):
        time = start + (conversion * 16 + 15) * tick + 0.3
        for bit in range(3):
            level = SUPPLY if code is not None and code >> bit & 1 else 0.0
            changes[f"code_q{bit}"].append((time, level))
        changes["valid_q"].append((time, 0.0 if code is None else SUPPLY))
    return {node: step_source(f"v{node}", node, points) for node, points in changes.items()}


def decision_sources(delays, start):
    """az_n high over the sample phase, valid rising each delay (ns) after az_n falls."""
    az_changes = []
    valid_changes = []
    for conversion, delay in enumerate(delays):
        begin = start + conversion * CONVERSION
        opening = begin + 7 * TICK - EDGE / 2
        az_changes += [(begin + TICK, SUPPLY), (opening, 0.0)]
        if delay is not None:
            valid_changes += [(opening + delay, SUPPLY), (begin + CONVERSION + 0.5, 0.0)]
    return {"az_drive": step_source("vaz", "az_drive", az_changes),
            "valid": step_source("vvalid", "valid", valid_changes)}


def supply_source(bench):
    line = next(line for line in bench if line.startswith("vdd vdd 0"))
    return line.replace("{vdd}", f"{SUPPLY:g}")


def control_code(bench, figure):
    """Generator's control code up to the figure's echo, less probes the stub does not have."""
    lines = bench[bench.index(".control"):]
    end = next(index for index, line in enumerate(lines) if line.startswith(f'echo "{figure} ='))
    kept = []
    for line in lines[:end + 1]:
        if line.startswith("save "):
            line = "save " + " ".join(vector for vector in line.split()[1:] if vector in STUB_VECTORS)
        elif "@m." in line:
            continue
        kept.append(line)
    return kept + [".endc", "", ".end", ""]


def stub_deck(bench, figure, sources, omit=()):
    lines = ["* stand-in for the macro's outputs", supply_source(bench)]
    lines += [line for node, line in sources.items() if node not in omit]
    lines += [".subckt stub drive", "rdrive drive az_n 1k", "rload az_n 0 1meg", ".ends",
              "xdut az_drive stub", ""]
    return lines + control_code(bench, figure)


def run_deck(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    return done.stdout + done.stderr


def printed(log):
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return values


def errors(log):
    return [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I) or "failed!" in line]


def run_figures(folder, name, lines):
    log = run_deck(folder, name, lines)
    assert not errors(log), log
    return printed(log)


def winners_from_inputs(bench, start, count, tick=TICK):
    """Highest input in the compare phase of each conversion, from the deck's own sources."""
    return [max(range(8), key=row.__getitem__) for row in inputs_in_compare(bench, start, count, tick)]


def inputs_in_compare(bench, start, count, tick=TICK):
    """Each conversion's eight input levels in its compare phase, from the deck's own sources."""
    sources = {}
    for line in bench:
        found = re.match(r"vin(\d) src\d 0 pwl\((.*)\)", line)
        if found:
            values = [float(word.rstrip("n")) for word in found.group(2).split()]
            sources[int(found.group(1))] = list(zip(values[0::2], values[1::2]))
    assert sorted(sources) == list(range(8))

    def level(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    rows = []
    for conversion in range(count):
        time = start + (conversion * 16 + 8) * tick
        rows.append([level(sources[k], time) for k in range(8)])
    return rows


# function bench

FUNCTION_START = make_benches.first_tick(RELEASE)


@pytest.fixture(scope="module")
def function_bench():
    bench = make_benches.function_bench()
    return bench, winners_from_inputs(bench, FUNCTION_START, 9)


def channels_won(folder, bench, codes):
    print(f"function bench stand-in with codes {codes}")
    return run_figures(folder, "function", stub_deck(bench, "channels_won",
                                                     code_sources(codes, FUNCTION_START)))


def test_each_channel_wins_its_own_conversion(function_bench):
    bench, winners = function_bench
    print(f"winners from the input sources: {winners}")
    assert winners[1:] == list(range(8))


def test_right_codes_win_every_channel(tmp_path, function_bench):
    bench, winners = function_bench
    values = channels_won(tmp_path, bench, winners)
    assert values["channels_won"] == 8
    assert [values[f"code_ch{k}"] for k in range(8)] == list(range(8))


def test_swapped_codes_lose_two_channels(tmp_path, function_bench):
    bench, winners = function_bench
    codes = list(winners)
    codes[4], codes[6] = codes[6], codes[4]
    values = channels_won(tmp_path, bench, codes)
    assert values["channels_won"] == 6
    assert values["code_ch3"] == 5 and values["code_ch5"] == 3


def test_right_code_without_valid_does_not_count(tmp_path, function_bench):
    bench, winners = function_bench
    codes = list(winners)
    codes[3] = None
    values = channels_won(tmp_path, bench, codes)
    assert values["channels_won"] == 7
    assert values["code_ch2"] < 0


def test_missing_output_is_reported(tmp_path, function_bench):
    bench, winners = function_bench
    print("function bench stand-in without code_q2")
    lines = stub_deck(bench, "channels_won", code_sources(winners, FUNCTION_START), omit=("code_q2",))
    log = run_deck(tmp_path, "function", lines)
    assert errors(log) or "channels_won" not in printed(log), log


# function bench at 16 MHz

SLOW_TICK = make_benches.SLOW_TICK
SLOW_START = make_benches.first_tick(RELEASE, SLOW_TICK)


def clock(bench):
    """High time at mid-rail and period of the deck's clock, in ns."""
    line = next(line for line in bench if line.startswith("vclk "))
    rise, fall, width, period = (float(word.rstrip("n")) for word in line[line.index("(") + 1:-1].split()[-4:])
    return width + (rise + fall) / 2, period


def test_function_slow_is_the_function_bench_at_16_mhz():
    fast = make_benches.function_bench()
    slow = make_benches.function_slow_bench()
    print(f"clock high time and period: {clock(fast)} and {clock(slow)} ns")
    assert clock(slow) == pytest.approx((31.25, 62.5))
    assert clock(fast) == pytest.approx((3.125, 6.25))
    assert winners_from_inputs(slow, SLOW_START, 9, SLOW_TICK) == winners_from_inputs(fast, FUNCTION_START, 9)
    assert [line for line in slow if line.startswith("tran ")] == [f"tran 0.2n {SLOW_START + 9 * 16 * SLOW_TICK + 2:g}n"]
    assert f"from={SLOW_START + 16 * SLOW_TICK:g}n to={SLOW_START + 9 * 16 * SLOW_TICK:g}n" in "\n".join(slow)


def test_function_slow_counts_its_channels(tmp_path):
    bench = make_benches.function_slow_bench()
    winners = winners_from_inputs(bench, SLOW_START, 9, SLOW_TICK)
    codes = list(winners)
    codes[2] = (codes[2] + 1) % 8
    print(f"function bench at 16 MHz, stand-in with codes {codes}")
    lines = stub_deck(bench, "channels_won", code_sources(codes, SLOW_START, SLOW_TICK))
    values = run_figures(tmp_path, "function_slow", lines)
    assert values["channels_won"] == 7
    assert values["code_ch1"] == 2


def test_inputs_change_after_done_at_both_clocks():
    for bench, start, tick in ((make_benches.function_bench(), FUNCTION_START, TICK),
                               (make_benches.function_slow_bench(), SLOW_START, SLOW_TICK)):
        for line in bench:
            if line.startswith("vin"):
                times = [float(word[:-1]) for word in line[line.index("(") + 1:-1].split()[0::2]]
                for time in times[1:]:
                    into = (time - start) % (16 * tick)
                    assert tick < into < tick + 2


# slow-clock bench

@pytest.fixture(scope="module")
def slow_clock_bench():
    return make_benches.slow_clock_bench()


def slow_clock_figures(folder, bench, codes, load=None):
    """Figures of the bench's control code on stand-in codes, with a load that draws each
    (conversion, uA) from the supply."""
    print(f"slow-clock bench stand-in with codes {codes} and load {load}")
    sources = code_sources(codes, SLOW_START, SLOW_TICK)
    if load:
        changes = [(SLOW_START + conversion * 16 * SLOW_TICK, current * 1e-6) for conversion, current in load]
        sources["load"] = step_source("iload", "vdd", changes)
    return run_figures(folder, "slow_clock", stub_deck(bench, "supply_current", sources))


def test_slow_clock_runs_at_16_mhz(slow_clock_bench):
    assert clock(slow_clock_bench) == pytest.approx((31.25, 62.5))
    rows = inputs_in_compare(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    print(f"inputs in the compare phases: {rows}")
    clear, lead = rows[1], rows[2]
    for row, top, gap in ((clear, 1.0, 0.1), (lead, None, 0.02)):
        winner = max(range(8), key=row.__getitem__)
        rest = [level for k, level in enumerate(row) if k != winner]
        if top is not None:
            assert row[winner] == pytest.approx(top)
        assert row[winner] - max(rest) == pytest.approx(gap, abs=1e-6)
        assert max(rest) == pytest.approx(min(rest))


def test_slow_clock_counts_both_right(tmp_path, slow_clock_bench):
    winners = winners_from_inputs(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    assert slow_clock_figures(tmp_path, slow_clock_bench, winners)["conversions_right"] == 2


@pytest.mark.parametrize("wrong", [1, 2])
def test_slow_clock_misses_a_wrong_or_invalid_code(tmp_path, slow_clock_bench, wrong):
    winners = winners_from_inputs(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    codes = list(winners)
    codes[wrong] = (codes[wrong] + 4) % 8
    assert slow_clock_figures(tmp_path, slow_clock_bench, codes)["conversions_right"] == 1
    codes[wrong] = None
    assert slow_clock_figures(tmp_path, slow_clock_bench, codes)["conversions_right"] == 1


def test_slow_clock_ignores_the_lead_in(tmp_path, slow_clock_bench):
    winners = winners_from_inputs(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    codes = [None] + winners[1:]
    assert slow_clock_figures(tmp_path, slow_clock_bench, codes)["conversions_right"] == 2


def test_slow_clock_supply_current_over_the_judged_conversions(tmp_path, slow_clock_bench):
    winners = winners_from_inputs(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    load = [(0, 2000.0), (1, 300.0), (2, 500.0), (3, 4000.0)]
    values = slow_clock_figures(tmp_path, slow_clock_bench, winners, load)
    assert values["supply_current"] == pytest.approx(400.0, rel=0.01)


def test_slow_clock_missing_output_fails(tmp_path, slow_clock_bench):
    winners = winners_from_inputs(slow_clock_bench, SLOW_START, 3, SLOW_TICK)
    print("slow-clock bench stand-in without valid_q")
    sources = code_sources(winners, SLOW_START, SLOW_TICK)
    log = run_deck(tmp_path, "slow_clock", stub_deck(slow_clock_bench, "supply_current", sources, omit=("valid_q",)))
    assert errors(log), log
    assert printed(log).get("conversions_right") == 0, log


# decision bench

DECISION_START = make_benches.first_tick(RELEASE)
DECISION_COUNT = 9


@pytest.fixture(scope="module")
def decision_bench():
    bench = make_benches.decision_bench()
    return bench, winners_from_inputs(bench, DECISION_START, DECISION_COUNT)


def decision_time(folder, bench, codes, delays):
    print(f"decision bench stand-in with delays {delays} ns and codes {codes}")
    sources = code_sources(codes, DECISION_START)
    sources.update(decision_sources(delays, DECISION_START))
    return run_figures(folder, "decision", stub_deck(bench, "decision_time", sources))


def test_single_delay_is_measured(tmp_path, decision_bench):
    bench, winners = decision_bench
    values = decision_time(tmp_path, bench, winners, [15.0] * DECISION_COUNT)
    assert values["decision_time"] == pytest.approx(15.0, abs=0.05)
    for conversion in range(1, DECISION_COUNT):
        assert values[f"decision_time_c{conversion}"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("slow", [1, 2, DECISION_COUNT - 1])
def test_worst_delay_is_taken(tmp_path, decision_bench, slow):
    bench, winners = decision_bench
    delays = [12.0] * DECISION_COUNT
    delays[slow] = 17.0
    values = decision_time(tmp_path, bench, winners, delays)
    assert values["decision_time"] == pytest.approx(17.0, abs=0.05)
    assert values[f"decision_time_c{slow}"] == pytest.approx(17.0, abs=0.05)


def test_wrong_code_counts_as_1000(tmp_path, decision_bench):
    bench, winners = decision_bench
    codes = list(winners)
    codes[4] = (codes[4] + 1) % 8
    values = decision_time(tmp_path, bench, codes, [15.0] * DECISION_COUNT)
    assert values["decision_time"] == 1000
    assert values["decision_time_c4"] == 1000
    assert values["decision_time_c3"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("undecided", [[DECISION_COUNT - 1], list(range(DECISION_COUNT))])
def test_conversion_without_decision_counts_as_1000(tmp_path, decision_bench, undecided):
    bench, winners = decision_bench
    codes = [None if conversion in undecided else code for conversion, code in enumerate(winners)]
    delays = [None if conversion in undecided else 15.0 for conversion in range(DECISION_COUNT)]
    print(f"decision bench stand-in without valid in conversions {undecided}")
    sources = code_sources(codes, DECISION_START)
    sources.update(decision_sources(delays, DECISION_START))
    log = run_deck(tmp_path, "decision", stub_deck(bench, "decision_time", sources))
    assert printed(log).get("decision_time") == 1000, log


def tail_bias_move(folder, bench, winners, steps, omit=()):
    """Decision bench stand-in whose tail bias steps by each (conversion, tick, mV) from 650 mV."""
    print(f"decision bench stand-in with tail bias steps {steps}")
    sources = code_sources(winners, DECISION_START)
    sources.update(decision_sources([15.0] * DECISION_COUNT, DECISION_START))
    changes = []
    level = 0.65
    for conversion, tick, step in sorted(steps):
        level += step / 1000
        changes.append((DECISION_START + conversion * CONVERSION + tick * TICK, level))
    sources["iref"] = step_source("viref", "iref", changes, initial=0.65)
    lines = stub_deck(bench, "tail_bias_move", sources, omit=omit)
    log = run_deck(folder, "decision", lines)
    return log, printed(log)


def test_tail_bias_move_inside_the_race(tmp_path, decision_bench):
    bench, winners = decision_bench
    log, values = tail_bias_move(tmp_path, bench, winners, [(3, 11, -2.0)])
    assert not errors(log), log
    assert values["tail_bias_move"] == pytest.approx(2.0, abs=0.05)
    assert values["tail_bias_move_c3"] == pytest.approx(2.0, abs=0.05)
    assert values["tail_bias_move_c4"] == pytest.approx(0.0, abs=0.05)


def test_tail_bias_move_outside_the_race_is_left_out(tmp_path, decision_bench):
    bench, winners = decision_bench
    release, freeze = make_benches.RELEASE_TICK, make_benches.FREEZE_TICK
    steps = [(2, release - 1, -40.0), (2, freeze + 0.5, 40.0), (5, 12, 3.0)]
    log, values = tail_bias_move(tmp_path, bench, winners, steps)
    assert not errors(log), log
    assert values["tail_bias_move_c2"] == pytest.approx(0.0, abs=0.05)
    assert values["tail_bias_move"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, -2.0)])
def test_tail_bias_move_takes_the_worst(tmp_path, decision_bench, first, second):
    bench, winners = decision_bench
    log, values = tail_bias_move(tmp_path, bench, winners, [(1, 10, first), (7, 13, second)])
    assert not errors(log), log
    assert values["tail_bias_move"] == pytest.approx(max(abs(first), abs(second)), abs=0.05)


def test_tail_bias_move_without_the_bias_fails(tmp_path, decision_bench):
    bench, winners = decision_bench
    log, values = tail_bias_move(tmp_path, bench, winners, [(3, 11, -2.0)], omit=("iref",))
    assert errors(log) or values.get("tail_bias_move", 1e6) > 1000, log


# startup bench

STARTUP_START = make_benches.first_tick(STARTUP_RELEASE)


@pytest.fixture(scope="module")
def startup_bench():
    bench = make_benches.startup_bench()
    return bench, winners_from_inputs(bench, STARTUP_START, 5)


def first_correct_cycle(folder, bench, codes, errors_mv=None, omit=()):
    """first_correct_cycle on a stand-in whose winners sit at 1.02 V and whose out is each
    conversion's error (mV) above its winner just before the next sample phase."""
    errors_mv = errors_mv or [0.0] * len(codes)
    print(f"startup bench stand-in with codes {codes} and copy errors {errors_mv} mV")
    sources = code_sources(codes, STARTUP_START)
    changes = [(STARTUP_START + conversion * CONVERSION + 12 * TICK, 1.02 + error / 1000)
               for conversion, error in enumerate(errors_mv)]
    sources["out"] = step_source("vout", "out", changes, initial=0.3)
    for channel in (1, 2, 3, 5, 6):
        sources[f"in{channel}"] = f"vin{channel} in{channel} 0 1.02"
    log = run_deck(folder, "startup", stub_deck(bench, "first_correct_cycle", sources, omit=omit))
    return log, printed(log).get("first_correct_cycle")


def test_startup_starts_discharged_and_waits_for_the_bias(startup_bench):
    bench, winners = startup_bench
    ramp, wait = make_benches.STARTUP_RAMP, make_benches.STARTUP_WAIT
    print(f"supply and reference ramp {ramp:g} ns, release {wait:g} ns later")
    assert f"vdd vdd 0 pwl(0 0 {ramp:g}n {{vdd}})" in bench
    assert f"iref ref_supply iref pwl(0 0 {ramp:g}n 10u)" in bench
    assert f"vrst rst_n 0 pwl(0 0 {ramp + wait:g}n 0 {ramp + wait + 0.2:g}n {{vdd}})" in bench
    assert [line.split()[-1] for line in bench if line.startswith("tran ")] == ["uic"]


def test_first_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    assert first_correct_cycle(tmp_path, bench, winners)[1] == 1


def test_second_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    codes = [None, winners[1]] + [(code + 1) % 8 for code in winners[2:]]
    assert first_correct_cycle(tmp_path, bench, codes)[1] == 2


def test_no_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    assert first_correct_cycle(tmp_path, bench, [None] * len(winners))[1] == 99


@pytest.mark.parametrize("error, first", [(14.0, 1), (-14.0, 1), (16.0, 3), (-16.0, 3), (30.0, 3)])
def test_copy_off_by_more_than_15_mv_is_not_right(tmp_path, startup_bench, error, first):
    bench, winners = startup_bench
    errors_mv = [error, error] + [0.0] * (len(winners) - 2)
    log, value = first_correct_cycle(tmp_path, bench, winners, errors_mv)
    assert value == first
    assert printed(log)["startup_copy_error_c0"] == pytest.approx(abs(error), abs=0.05)


def test_startup_missing_output_fails(tmp_path, startup_bench):
    bench, winners = startup_bench
    log, value = first_correct_cycle(tmp_path, bench, winners, omit=("out",))
    assert errors(log), log
    assert value == 99


# first copy bench

FIRST_COPY_START = make_benches.first_tick(RELEASE)
FIRST_COPY_WINNER = make_benches.FIRST_COPY_WINNER
DECIDED = FIRST_COPY_START + make_benches.FIRST_COPY_TICKS["decided"] * TICK
JUDGED = FIRST_COPY_START + make_benches.FIRST_COPY_TICKS["judged"] * TICK


@pytest.fixture(scope="module")
def first_copy_bench():
    return make_benches.first_copy_bench()


def first_copy_figures(folder, bench, code, out_steps, omit=()):
    """Figures on a stand-in whose winning input sits at 1.2 V and whose out moves by each
    (time, level) from 0.99 V."""
    print(f"first copy bench stand-in with code {code} and out steps {out_steps}")
    sources = code_sources([code], FIRST_COPY_START)
    sources["out"] = step_source("vout", "out", out_steps, initial=0.99)
    sources["in3"] = f"vin3 in{FIRST_COPY_WINNER} 0 1.2"
    log = run_deck(folder, "first_copy", stub_deck(bench, "first_copy_error", sources, omit=omit))
    return log, printed(log)


def test_first_copy_judges_the_winner_of_1v20_over_1v18(first_copy_bench):
    rows = inputs_in_compare(first_copy_bench, FIRST_COPY_START, 2)
    print(f"inputs of the first two conversions: {rows}")
    for row in rows:
        assert row[FIRST_COPY_WINNER] == pytest.approx(1.20)
        assert sorted(row)[:7] == pytest.approx([1.18] * 7)
    assert "vrst rst_n 0 pwl(0 0 20n 0 20.2n {vdd})" in first_copy_bench
    assert not any(line.startswith("tran") and "uic" in line for line in first_copy_bench)


@pytest.mark.parametrize("error", [-0.010, 0.020])
def test_first_copy_error_either_sign(tmp_path, first_copy_bench, error):
    steps = [(FIRST_COPY_START + 10 * TICK, 1.2 + error)]
    log, values = first_copy_figures(tmp_path, first_copy_bench, FIRST_COPY_WINNER, steps)
    assert not errors(log), log
    assert values["first_copy_error"] == pytest.approx(abs(error) * 1000, abs=0.05)
    assert values["out_in_reset"] == pytest.approx(0.99, abs=1e-4)


def test_first_copy_is_judged_before_the_next_sample_phase(tmp_path, first_copy_bench):
    steps = [(FIRST_COPY_START + 10 * TICK, 1.15), (DECIDED + 1, 1.195), (JUDGED + 0.5, 1.0)]
    log, values = first_copy_figures(tmp_path, first_copy_bench, FIRST_COPY_WINNER, steps)
    assert not errors(log), log
    assert values["first_copy_error_decided"] == pytest.approx(50.0, abs=0.05)
    assert values["first_copy_error"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("code", [FIRST_COPY_WINNER ^ 4, None])
def test_first_copy_wrong_or_invalid_code_fails(tmp_path, first_copy_bench, code):
    steps = [(FIRST_COPY_START + 10 * TICK, 1.2)]
    log, values = first_copy_figures(tmp_path, first_copy_bench, code, steps)
    assert values["first_code_right"] == 0
    assert values["first_copy_error"] == 1000


def test_first_copy_missing_output_fails(tmp_path, first_copy_bench):
    steps = [(FIRST_COPY_START + 10 * TICK, 1.2)]
    log, values = first_copy_figures(tmp_path, first_copy_bench, FIRST_COPY_WINNER, steps, omit=("out",))
    assert errors(log), log
    assert values.get("first_copy_error", 1000) > 15


# sequence bench

SEQUENCE_START = make_benches.first_tick(RELEASE)
SEQUENCE_COUNT = 100


@pytest.fixture(scope="module")
def sequence_bench():
    bench = make_benches.sequence_bench(SEQUENCE_COUNT)
    return bench, winners_from_inputs(bench, SEQUENCE_START, SEQUENCE_COUNT + 1)


def test_sequence_moves_the_winner(sequence_bench):
    bench, winners = sequence_bench
    print("winner of each conversion from the input sources")
    assert all(a != b for a, b in zip(winners, winners[1:]))


def test_sequence_counts_right_codes(tmp_path, sequence_bench):
    bench, winners = sequence_bench
    codes = list(winners)
    codes[10] = None
    codes[50] = (codes[50] + 3) % 8
    codes[SEQUENCE_COUNT] = (codes[SEQUENCE_COUNT] + 1) % 8
    print("sequence bench stand-in with three wrong conversions")
    sources = code_sources(codes, SEQUENCE_START)
    values = run_figures(tmp_path, "sequence", stub_deck(bench, "correct_cycles", sources))
    assert values["correct_cycles"] == SEQUENCE_COUNT - 3


# rivals bench

RIVALS_START = make_benches.first_tick(RELEASE)


@pytest.fixture(scope="module")
def rivals_bench():
    bench = make_benches.rivals_bench()
    return bench, winners_from_inputs(bench, RIVALS_START, 11)


def rival_figures(folder, bench, codes, figure):
    print(f"rivals bench stand-in with codes {codes}")
    return run_figures(folder, "rivals", stub_deck(bench, figure, code_sources(codes, RIVALS_START)))


def test_crowd_conversions_lead_by_9_mv(rivals_bench):
    bench, winners = rivals_bench
    print("crowd conversions from the input sources")
    rows = [line for line in bench if line.startswith("vin")]
    assert len(rows) == 8
    assert winners[8] == 5 and winners[9] == 2


def test_crowd_counts_both_right(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    values = rival_figures(tmp_path, bench, list(winners), "near_tie_code")
    assert values["crowd_rival_right"] == 2
    assert values["near_rival_right"] == 2
    assert values["close_rival_right"] == 2


def test_crowd_misses_a_wrong_and_an_invalid_code(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[8] = (codes[8] + 1) % 8
    codes[9] = None
    values = rival_figures(tmp_path, bench, codes, "crowd_rival_right")
    assert values["crowd_rival_right"] == 0


def test_near_tie_takes_either_input(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    for tie_code in (1, 6):
        codes = list(winners)
        codes[10] = tie_code
        values = rival_figures(tmp_path, bench, codes, "near_tie_code")
        assert values["near_tie_valid"] == 1
        assert values["near_tie_code"] == tie_code


def test_near_tie_without_valid_code(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[10] = None
    values = rival_figures(tmp_path, bench, codes, "near_tie_code")
    assert values["near_tie_valid"] == 0
    assert values["near_tie_code"] < 0


def test_near_tie_with_a_third_channel(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[10] = 3
    values = rival_figures(tmp_path, bench, codes, "near_tie_code")
    assert values["near_tie_valid"] == 0

# headroom bench

HEADROOM_START = make_benches.first_tick(RELEASE)
HEADROOM_SUPPLY = 1.8
FLOOR_27C = 4 * 8.617333e-5 * 300.15


@pytest.fixture(scope="module")
def headroom_bench():
    return make_benches.headroom_bench()


def headroom_points():
    """(conversion, level name, instant, time in ns) of every judged instant."""
    points = []
    for conversion, (*_, name) in enumerate(make_benches.HEADROOM_PLAN):
        if name is None:
            continue
        for instant, offset in make_benches.HEADROOM_INSTANTS.items():
            points.append((conversion, name, instant, HEADROOM_START + conversion * CONVERSION + offset))
    return points


def headroom_judged():
    """(figure, level, instant, vds probe, vdsat probe) in the order the bench judges them."""
    devices = make_benches.headroom_devices()
    judged = []
    for _, name, instant, _ in headroom_points():
        for figure, instants, vds, vdsat in devices[name]:
            if instant in instants:
                judged.append((figure, name, instant, vds, vdsat))
    return judged


def probe_node(probe):
    return "stub_" + re.sub(r"\W", "_", probe).strip("_")


def headroom_stub(bench, values, temperature=27, omit=()):
    """The bench's control code on stub sources: each device probe becomes a node whose level
    at every judged instant is values[(probe, level, instant)], 0.5 V (vds) or 50 mV (vdsat)
    where not given."""
    control = bench[bench.index(".control"):]
    end = next(index for index, line in enumerate(control) if line.startswith('echo "compare_headroom ='))
    probes = sorted({probe for line in control[:end + 1] for probe in re.findall(r"@m\.[\w.]+\[\w+\]", line)})
    lines = ["* stand-in for the device probes", f".temp {temperature}",
             next(line for line in bench if line.startswith("bkt4 ")), "rkt4 kt4 0 1meg"]
    for probe in probes:
        if probe in omit:
            continue
        default = 0.5 if probe.endswith("[vds]") else 0.05
        points = [(0.0, default)]
        for _, name, instant, time in headroom_points():
            level = values.get((probe, name, instant), default)
            points += [(time - 1.0, level), (time + 1.0, level), (time + 1.2, default)]
        text = " ".join(f"{time:g}n {level:g}" for time, level in points)
        lines.append(f"v{probe_node(probe)} {probe_node(probe)} 0 pwl({text})")
    lines.append("")
    for line in control[:end + 1]:
        for probe in probes:
            line = line.replace(probe, f"v({probe_node(probe)})")
        lines.append(line)
    return lines + [".endc", "", ".end", ""]


def expected_margin(vds, vdsat, floor=FLOOR_27C):
    return 1000 * (abs(vds) - max(abs(vdsat), floor))


def test_headroom_judges_every_level_and_instant():
    judged = headroom_judged()
    print(f"{len(judged)} margins judged")
    cases = ("0v8", "1v2", "1v2_pair", "1v2_clear", "1v0_clear")
    assert {(name, instant) for _, name, instant, _, _ in judged} == {
        (name, instant) for name in cases for instant in ("sample", "release", "freeze")}
    figures = {figure for figure, *_ in judged}
    for figure in ("input_winner", "input_runner_up", "tail", "boost", "load_winner", "follower_winner",
                   "dump_winner", "f_source"):
        assert figure in figures
    for name in cases:
        for instant in ("release", "freeze"):
            assert ("input_winner", name, instant) in {(figure, n, i) for figure, n, i, _, _ in judged}


def test_headroom_clear_wins_lead_by_a_tenth_of_a_volt():
    plan = {name: (rest, top, runner_level) for rest, _, top, _, runner_level, name in make_benches.HEADROOM_PLAN}
    print("clear wins:", {name: plan[name] for name in ("1v2_clear", "1v0_clear")})
    for name, level in (("1v2_clear", 1.2), ("1v0_clear", 1.0)):
        rest, top, runner_level = plan[name]
        assert top == pytest.approx(level)
        assert top - max(rest, runner_level) >= 0.1 - 1e-9


def test_headroom_instants_follow_the_release_and_freeze_ticks():
    instants = make_benches.HEADROOM_INSTANTS
    print("headroom instants in ns:", instants)
    assert 6.5 * TICK < instants["sample"] < 7 * TICK
    for instant, tick in (("release", make_benches.RELEASE_TICK), ("freeze", make_benches.FREEZE_TICK)):
        assert tick * TICK < instants[instant] < tick * TICK + 1.0
    assert instants["freeze"] - instants["release"] == pytest.approx(
        (make_benches.FREEZE_TICK - make_benches.RELEASE_TICK) * TICK)


def test_headroom_known_margins(tmp_path, headroom_bench):
    judged = {(figure, name, instant): (vds, vdsat) for figure, name, instant, vds, vdsat in headroom_judged()}
    tail = judged[("tail", "0v8", "release")]
    load = judged[("load_winner", "1v2", "sample")]
    source = judged[("f_source", "1v2_pair", "freeze")]
    winner = judged[("input_winner", "1v0_clear", "freeze")]
    values = {
        (tail[0], "0v8", "release"): 0.25, (tail[1], "0v8", "release"): 0.2,
        (load[0], "1v2", "sample"): -0.3, (load[1], "1v2", "sample"): -0.01,
        (source[0], "1v2_pair", "freeze"): -0.18, (source[1], "1v2_pair", "freeze"): -0.15,
        (winner[0], "1v0_clear", "freeze"): 0.12, (winner[1], "1v0_clear", "freeze"): 0.1,
    }
    print("headroom bench stand-in with four set devices")
    figures = run_figures(tmp_path, "headroom", headroom_stub(headroom_bench, values))
    assert figures["margin_tail_release_0v8"] == pytest.approx(50.0, abs=0.01)
    assert figures["margin_load_winner_sample_1v2"] == pytest.approx(expected_margin(0.3, 0.01), abs=0.01)
    assert figures["margin_f_source_freeze_1v2_pair"] == pytest.approx(30.0, abs=0.01)
    assert figures["margin_input_winner_freeze_1v0_clear"] == pytest.approx(expected_margin(0.12, 0.1), abs=0.01)
    # the same devices at the other instants keep the default levels
    assert figures["margin_tail_freeze_0v8"] == pytest.approx(expected_margin(0.5, 0.05), abs=0.01)
    assert figures["margin_f_source_release_1v2_pair"] == pytest.approx(expected_margin(0.5, 0.05), abs=0.01)
    assert figures["margin_input_winner_release_1v0_clear"] == pytest.approx(expected_margin(0.5, 0.05), abs=0.01)
    assert figures["compare_headroom"] == pytest.approx(expected_margin(0.12, 0.1), abs=0.01)


@pytest.mark.parametrize("position", ["first", "last"])
def test_headroom_worst_in_both_orders(tmp_path, headroom_bench, position):
    judged = headroom_judged()
    low, high = (judged[0], judged[-1]) if position == "first" else (judged[-1], judged[0])
    values = {(low[3], low[1], low[2]): 0.12, (low[4], low[1], low[2]): 0.11,
              (high[3], high[1], high[2]): 0.14, (high[4], high[1], high[2]): 0.11}
    print(f"headroom bench stand-in, lowest margin on the {position} judged device")
    figures = run_figures(tmp_path, "headroom", headroom_stub(headroom_bench, values))
    assert figures[f"margin_{low[0]}_{low[2]}_{low[1]}"] == pytest.approx(10.0, abs=0.01)
    assert figures[f"margin_{high[0]}_{high[2]}_{high[1]}"] == pytest.approx(30.0, abs=0.01)
    assert figures["compare_headroom"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("temperature", [-40, 105])
def test_headroom_floor_is_four_thermal_voltages(tmp_path, headroom_bench, temperature):
    print(f"headroom bench stand-in at {temperature} C, every device in weak inversion")
    figures = run_figures(tmp_path, "headroom", headroom_stub(headroom_bench, {}, temperature))
    floor = 4 * 8.617333e-5 * (temperature + 273.15)
    assert figures["compare_headroom"] == pytest.approx(1000 * (0.5 - floor), abs=0.01)


def test_headroom_missing_probe_fails(tmp_path, headroom_bench):
    figure, name, instant, vds, vdsat = headroom_judged()[5]
    print(f"headroom bench stand-in without {vdsat}")
    log = run_deck(tmp_path, "headroom", headroom_stub(headroom_bench, {}, omit=(vdsat,)))
    assert errors(log), log
    assert printed(log).get(f"margin_{figure}_{instant}_{name}") == -10000
    assert printed(log).get("compare_headroom", -10000) == -10000


def test_rivals_bench_reads_the_runner_up_latch(rivals_bench):
    bench, winners = rivals_bench
    print("latch probes of the judged rival conversions")
    text = "\n".join(bench)
    # close pair 0 and 1, near pair 3 and 4, crowd with seven equal rivals, tie 1 and 6
    expected = {1: (0, 1), 3: (1, 0), 5: (3, 4), 7: (4, 3), 8: (5, 0), 9: (2, 0), 10: (1, 6)}
    for conversion, (winner, runner_up) in expected.items():
        assert winners[conversion] == winner
        assert f"latch_winner_c{conversion} find @m.xdut.xlatch{winner}.xfc." in text
        assert f"latch_runner_up_c{conversion} find @m.xdut.xlatch{runner_up}.xfc." in text
        assert f"floor_c{conversion} find @m.xdut.xlatch{winner}.xfloor." in text
        assert f"let ratio = latch_winner_c{conversion}/abs(floor_c{conversion})" in text
    assert "latch_winner_c2 " not in text
