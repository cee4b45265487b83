#!/usr/bin/env python3
"""saawta datasheet figures"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

DOC = Path(__file__).resolve().parent
LIMIT_FILES = [DOC.parent / "signoff" / "saawta.limits.toml", DOC.parent / "signoff" / "saawta.toml"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
LIMIT_TEXT = re.compile(r"\((at (?:most|least) [^)]*)\)")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed) on [^:]*: (.*)$")
CELL_LINE = re.compile(r"^\* (wta_\w+)(, extracted by (\w+))?\s*$")
TIE_LINE = re.compile(r"^mismatch: ties at (\S+) V\b")
FAILED_COPY = 1000.0
CHANNELS = 8
# The model bench's series: seven equal rivals with the winner near 0.8 V, the same at 1.2 V,
# and one rival under a winner at 1.2 V, with the label and colour each is drawn in
SERIES = {"low": ("seven rivals, near 0.8 V", "tab:blue"),
          "high": ("seven rivals, at 1.2 V", "tab:red"),
          "single": ("one rival, at 1.2 V", "tab:green")}
MODEL_COLUMNS = ["lead_mV", "winner_level_V", "transistor_ns", "model_ns"]


class InputError(Exception):
    """A run file that is missing, garbled or inconsistent."""


# parsing

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """Rows of spec/values.csv as dicts with a float value."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: columns are {reader.fieldnames}, not row, where, value, unit, netlist")
        rows = []
        for line, entry in enumerate(reader, start=2):
            if None in entry.values() or None in entry:
                raise InputError(f"{path}, line {line}: wrong number of fields")
            entry["value"] = number(entry["value"], f"{path}, line {line}")
            entry["corner"] = corner_of(entry["where"])
            rows.append(entry)
    if not rows:
        raise InputError(f"{path} holds no rows")
    return rows


def corner_of(where):
    """Corner name at the start of a where field ('ss_hot, sigma of 40 samples', 'ff_hot sample 32')."""
    match = re.match(r"^([a-z][a-z0-9_]*)(?:$|,| sample \d+$)", where)
    if not match:
        raise InputError(f"cannot read a corner from '{where}'")
    return match.group(1)


def corners_of(rows):
    """Corners in the order in which values.csv first names them."""
    found = []
    for entry in rows:
        if entry["corner"] not in found:
            found.append(entry["corner"])
    return found


def row_values(rows, name):
    """{corner: [values]} of one row."""
    values = {}
    for entry in rows:
        if entry["row"] == name:
            values.setdefault(entry["corner"], []).append(entry["value"])
    return values


def read_figures(path):
    """{name: [values]} of the 'name = number' lines that a bench printed."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(number(match.group(2), f"{path}: {match.group(1)}"))
    return figures


def figure(figures, name, path):
    """Last printed value of one figure."""
    if name not in figures:
        raise InputError(f"{path} prints no {name}")
    return figures[name][-1]


def bench_log(run, bench, folder):
    """Log of one run: run.log for a deck, command.log for a command bench."""
    for name in ("run.log", "command.log"):
        path = run / "spec" / bench / folder / name
        if path.is_file():
            return path
    raise InputError(f"{run / 'spec' / bench / folder} has no run.log or command.log")


def sample_folders(run, bench, corner):
    """Sample folders of one corner, in sample order."""
    folders = []
    for path in (run / "spec" / bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            folders.append((int(match.group(1)), path.name))
    return [name for _, name in sorted(folders)]


def channel_offsets(run, corner):
    """Each seed's eight channel offsets (mV) from the mismatch bench at one corner."""
    folders = sample_folders(run, "mismatch", corner)
    if not folders:
        raise InputError(f"{run / 'spec' / 'mismatch'} holds no {corner}_sample_N folders")
    seeds = []
    for folder in folders:
        path = bench_log(run, "mismatch", folder)
        figures = read_figures(path)
        seeds.append([figure(figures, f"offset_ch{k}", path) for k in range(CHANNELS)])
    return seeds


def tie_level(run, corner):
    """Input level (V) of the mismatch bench's ties at one corner, the same in every seed."""
    levels = set()
    for folder in sample_folders(run, "mismatch", corner):
        path = bench_log(run, "mismatch", folder)
        found = [match.group(1) for match in map(TIE_LINE.match, path.read_text().splitlines()) if match]
        if len(found) != 1:
            raise InputError(f"{path} prints its tie level {len(found)} times, not once")
        levels.add(number(found[0], f"{path}: tie level"))
    if len(levels) != 1:
        raise InputError(f"the mismatch seeds at {corner} tie at {sorted(levels) or 'no level'} V, not at one level")
    return levels.pop()


def channel_sigmas(seeds):
    """Sample standard deviation of each channel over the seeds."""
    if len(seeds) < 2:
        raise InputError("a sigma needs two seeds or more")
    return [statistics.stdev(seed[k] for seed in seeds) for k in range(CHANNELS)]


def check_sigmas(sigmas, listed, corner):
    """The offsets read from the logs must give the sigmas of values.csv."""
    for k, sigma in enumerate(sigmas):
        values = listed.get(f"offset_sigma_ch{k}", {}).get(corner)
        if not values:
            raise InputError(f"values.csv has no offset_sigma_ch{k} at {corner}")
        if abs(values[0] - sigma) > 1e-6 * max(1.0, abs(sigma)):
            raise InputError(f"channel {k} at {corner}: the logs give a sigma of {sigma:.6g} mV, "
                             f"values.csv {values[0]:.6g} mV")


def cell_sources(path):
    """{cell: 'extracted (Magic)' or 'schematic'} from the comment lines of a run's cells.spice."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    sources = {}
    for line in path.read_text(errors="replace").splitlines():
        match = CELL_LINE.match(line)
        if match:
            sources[match.group(1)] = f"extracted ({match.group(3)})" if match.group(2) else "schematic"
    if not sources:
        raise InputError(f"{path} names no cells")
    return sources


def read_report(path):
    """Verdict, version and the spec rows of report.json."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict, version = report["verdict"], report["version"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path} is garbled ({error})") from None
    rows = []
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise InputError(f"{path}: a spec item lacks its name, status or text")
        limit = LIMIT_TEXT.search(item["text"])
        rows.append({"name": item["name"], "status": item["status"], "text": item["text"],
                     "limit": limit.group(1) if limit else "", "pending": item.get("pending", "")})

    # Take the stretch rows from the notes, where signoff prints them
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            limit = LIMIT_TEXT.search(match.group(3))
            rows.append({"name": match.group(1), "status": f"stretch {match.group(2)}", "text": match.group(3),
                         "limit": limit.group(1) if limit else "", "pending": ""})
    return {"verdict": verdict, "version": version, "rows": rows}


def read_limits(paths):
    """{row: 'at most 2 mV'} from the limits files and the configuration's own rows."""
    import tomllib

    limits = {}
    for path in paths:
        if not path.is_file():
            raise InputError(f"{path} is missing")
        try:
            rows = tomllib.loads(path.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path} is garbled ({error})") from None
        for row in rows:
            unit = f" {row['unit']}" if row.get("unit") else ""
            bounds = [f"at least {row['min']:g}{unit}" if "min" in row else "",
                      f"at most {row['max']:g}{unit}" if "max" in row else ""]
            limits[row["name"]] = ", ".join(bound for bound in bounds if bound)
    return limits


def seed_values(rows, name):
    """{corner: [(seed, value)]} of a row with one value a seed ('ff_hot sample 32')."""
    values = {}
    for entry in rows:
        if entry["row"] == name:
            match = re.search(r" sample (\d+)$", entry["where"])
            if not match:
                raise InputError(f"{name}: '{entry['where']}' names no sample")
            values.setdefault(entry["corner"], []).append((int(match.group(1)), entry["value"]))
    return values


def worst_copy(values):
    """Worst measured copy error (mV) and the seeds that set no latch, from [(seed, mV)]."""
    if not values:
        raise InputError("no copy error values")
    failed = sorted(seed for seed, value in values if value >= FAILED_COPY)
    measured = [value for _, value in values if value < FAILED_COPY]
    return {"worst_measured": max(measured) if measured else None, "no_latch": failed, "count": len(values)}


def extractor_margin(path):
    """Extractor phase margin (deg) from the loop bench's post log, or the reason it has none."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text(errors="replace")
    figures = read_figures(path)
    if "extractor_phase_margin" in figures:
        return figures["extractor_phase_margin"][-1], figures.get("extractor_crossing_mhz", [None])[-1], ""
    reasons = [line.strip() for line in text.splitlines() if "below 1" in line or "no crossing" in line]
    if not reasons:
        raise InputError(f"{path} prints neither a phase margin nor a reason")
    return None, None, reasons[-1]


def worst_headroom(path):
    """Worst saturation margin (mV) of the headroom bench and the figure that gives it.

    The bench prints each device's margin as margin_DEVICE_INSTANT_CASE and their least as
    compare_headroom; the two must agree."""
    figures = read_figures(path)
    margins = {name: values[-1] for name, values in figures.items() if name.startswith("margin_")}
    if not margins:
        raise InputError(f"{path} prints no margin_ figures")
    name = min(margins, key=margins.get)
    printed = figure(figures, "compare_headroom", path)
    if abs(printed - margins[name]) > 1e-3 * max(1.0, abs(printed)):
        raise InputError(f"{path}: compare_headroom = {printed:g} mV, but the least margin is "
                         f"{name} = {margins[name]:g} mV")
    return margins[name], name[len("margin_"):]


def smallest_race_gap(run, corner):
    """Smallest race gap (ns) over the near-rival mismatch seeds of one corner, None where none ran."""
    gaps = []
    for folder in sample_folders(run, "rivals_mismatch", corner):
        path = bench_log(run, "rivals_mismatch", folder)
        figures = read_figures(path)
        # A seed whose run stopped prints neither, and rival_seeds counts it as missed
        if "race_gap" in figures or "near_rival_right" in figures:
            gaps.append(figure(figures, "race_gap", path))
    return min(gaps) if gaps else None


def rival_seeds(run, corner):
    """(seeds right, seeds run, [(seed, reason)]) of the near-rival mismatch bench at one corner."""
    folders = sample_folders(run, "rivals_mismatch", corner)
    right, failures = 0, []
    for folder in folders:
        seed = int(folder.rsplit("_", 1)[1])
        path = bench_log(run, "rivals_mismatch", folder)
        figures = read_figures(path)
        if figures.get("near_rival_right", [0])[-1] >= 2:
            right += 1
        else:
            lines = [line for line in path.read_text(errors="replace").splitlines() if "failed" in line]
            failures.append((seed, "no decision" if lines else "wrong winner"))
    return right, len(folders), failures


def model_points(run, corners):
    """{corner: [(series, lead mV, level V, transistor ns, model ns)]} from the model bench's CSVs."""
    points, missing = {}, []
    for corner in corners:
        path = run / "spec" / "model" / corner / "model_points.csv"
        if not path.is_file():
            missing.append(str(path))
            continue
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            absent = [name for name in ["series", *MODEL_COLUMNS] if name not in (reader.fieldnames or [])]
            if absent:
                raise InputError(f"{path} lacks the columns {', '.join(absent)}")
            rows = []
            for line, entry in enumerate(reader, start=2):
                if entry["series"] not in SERIES:
                    raise InputError(f"{path}, line {line}: unknown series {entry['series']!r}")
                rows.append((entry["series"], *(number(entry[name], f"{path}, line {line}")
                                                for name in MODEL_COLUMNS)))
        if not rows:
            raise InputError(f"{path} holds no points")
        points[corner] = rows
    return points, missing


def split_series(points):
    """{series: {side: (decided (lead, ns) sorted by lead, leads with no decision)}}, side transistors or model.

    A decision time below zero is the bench's mark for a conversion in which no latch set. Each
    side keeps its own decisions, so a lead where only one side decides stays in that side's curve."""
    split = {}
    for name in SERIES:
        chosen = sorted(point[1:] for point in points if point[0] == name)
        split[name] = {}
        for side, column in (("transistors", 2), ("model", 3)):
            decided = [(point[0], point[column]) for point in chosen if point[column] >= 0]
            undecided = sorted({point[0] for point in chosen if point[column] < 0})
            split[name][side] = (decided, undecided)
    return split


def undecided_notes(name, sides):
    """Lines naming the leads of one series with no decision, one line where both sides agree."""
    leads = {side: undecided for side, (_, undecided) in sides.items() if undecided}
    if not leads:
        return []
    if len(leads) == 2 and leads["transistors"] == leads["model"]:
        leads = {"both": leads["transistors"]}
    return [f"{name}{'' if side == 'both' else ', ' + side}: none at {', '.join(f'{lead:g}' for lead in undecided)} mV"
            for side, undecided in leads.items()]


def collect(run):
    """Every figure of the datasheet from one run folder."""
    rows = read_values(run / "spec" / "values.csv")
    listed = {name: row_values(rows, name) for name in {entry["row"] for entry in rows}}
    corners = corners_of(rows)
    report = read_report(run / "report.json")
    sources = cell_sources(run / "spec" / "decision" / corners[0] / "cells.spice")
    data = {"run": run, "corners": corners, "listed": listed, "report": report, "sources": sources,
            "copy": seed_values(rows, "copy_error"), "offsets": {}, "per_corner": {}}
    stamp = datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    data["stamp"] = stamp.strftime("%Y-%m-%d %H:%M UTC")

    for corner in corners:
        seeds = channel_offsets(run, corner)
        check_sigmas(channel_sigmas(seeds), listed, corner)
        data["offsets"][corner] = seeds
        level = tie_level(run, corner)

        function = bench_log(run, "function", corner)
        hold = bench_log(run, "hold", corner)
        decision = bench_log(run, "decision", corner)
        loop = bench_log(run, "loop", corner)
        rivals = bench_log(run, "rivals", corner)
        function_figures, hold_figures = read_figures(function), read_figures(hold)
        decision_figures, loop_figures = read_figures(decision), read_figures(loop)
        headroom, headroom_device = worst_headroom(bench_log(run, "headroom", corner))
        if "follower_phase_margin" not in loop_figures:
            raise InputError(f"{loop} prints no follower_phase_margin")
        margin, crossing, undecided = extractor_margin(run / "spec" / "loop" / corner / "post.log")
        right, run_seeds, failures = rival_seeds(run, corner)
        data["per_corner"][corner] = {
            "tie_level": level,
            "supply_current": figure(function_figures, "supply_current", function),
            "out_settle": figure(hold_figures, "out_settle", hold),
            "vr": [figure(decision_figures, f"vr_{level}", decision) for level in ("0v8", "1v2")],
            "headroom": headroom,
            "headroom_device": headroom_device,
            "near_tie_valid": figure(read_figures(rivals), "near_tie_valid", rivals),
            "race_gap": smallest_race_gap(run, corner),
            "follower_margin": min(loop_figures["follower_phase_margin"]),
            "extractor_margin": margin,
            "extractor_crossing": crossing,
            "extractor_undecided": undecided,
            "rivals_right": right,
            "rivals_run": run_seeds,
            "rivals_failures": failures,
        }
    return data


# characteristics

def cell(value, digits=1, unit=""):
    if value is None:
        return "no value"
    return f"{value:.{digits}f} {unit}".strip()


def corner_value(listed, name, corner, pick=max):
    values = listed.get(name, {}).get(corner)
    return pick(values) if values else None


def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {entry}" for entry in line[1:])
    out.append("")
    return out


def characteristics(data, command, model_missing, limits, name=None):
    corners, listed, per = data["corners"], data["listed"], data["per_corner"]
    extracted = sorted(name for name, source in data["sources"].items() if source != "schematic")
    schematic = sorted(name for name, source in data["sources"].items() if source == "schematic")
    lines = [
        ".. Generated by doc/datasheet_plots.py; do not edit. Made with:",
        f"   {command}",
        "",
        f"The figures below come from {name or 'the sign-off run in'} ``{data['run']}`` (signoff {data['report']['version']}, "
        f"verdict {data['report']['verdict']}, values written {data['stamp']}). In that run "
        f"{', '.join(f'``{name}``' for name in extracted) or 'no block'} is simulated from its extracted "
        f"layout and {', '.join(f'``{name}``' for name in schematic)} from their schematics, although the "
        "netlist column of ``spec/values.csv`` says schematic for every row. Each mismatch row takes "
        f"{len(data['offsets'][corners[0]])} fixed seeds.",
        "",
    ]

    # main figures at each corner
    def offsets(corner):
        return max(corner_value(listed, f"offset_sigma_ch{k}", corner) for k in range(CHANNELS))

    def pairs(corner):
        values = [abs(value) for name, by_corner in listed.items() if name.startswith("offset_pair_")
                  for value in by_corner.get(corner, [])]
        return max(values) if values else None

    def tie(corner):
        return cell(per[corner]["tie_level"], 1, "V")

    def copy(corner):
        summary = worst_copy(data["copy"].get(corner, []))
        text = cell(summary["worst_measured"], 1, "mV")
        if summary["no_latch"]:
            text += f", no latch in seed {', '.join(map(str, summary['no_latch']))}"
        return text

    def extractor(corner):
        entry = per[corner]
        if entry["extractor_margin"] is None:
            return "no crossing, loop gain under 1"
        return f"{entry['extractor_margin']:.1f} deg at {entry['extractor_crossing']:.0f} MHz"

    def rivals(corner):
        entry = per[corner]
        if not entry["rivals_run"]:
            return "not run at this corner"
        return f"{entry['rivals_right']} of {entry['rivals_run']} seeds"

    def race_gap(corner):
        gap = per[corner]["race_gap"]
        return "not run at this corner" if gap is None else cell(gap, 1, "ns")

    def headroom(corner):
        entry = per[corner]
        return f"{entry['headroom']:.0f} mV, {entry['headroom_device'].replace('_', ' ')}"

    def supply(corner):
        value = corner_value(listed, "supply_current", corner)
        if value is not None:
            return cell(value, 0, "uA")
        return cell(per[corner]["supply_current"], 0, "uA") + " (function log)"

    def count(name):
        return lambda corner: cell(corner_value(listed, name, corner, min), 0)

    entries = [
        ("Decision time, one input 20 mV high, worst level and position", "decision_time",
         lambda corner: cell(corner_value(listed, "decision_time", corner), 1, "ns")),
        ("Conversions right of 100 at 10 MS/s", "hundred_cycles", count("hundred_cycles")),
        ("Channels that win once each", "function_corners", count("function_corners")),
        ("First conversion after power-up with the right code and out within 15 mV", "startup",
         count("startup")),
        ("Close rival, both orders right", "close_rival", count("close_rival")),
        ("Near rival, both orders right", "near_rival", count("near_rival")),
        ("Crowd of seven rivals 9 mV under, both levels right", "crowd_rival", count("crowd_rival")),
        ("Near rival under mismatch, seeds with both orders right", "near_rival_mismatch", rivals),
        ("Race gap under mismatch, winner's crossing to the runner-up's, smallest seed", "",
         race_gap),
        ("Two inputs 2 mV apart at 1.2 V, valid code for one of them (1 yes, 0 no)", "",
         lambda corner: cell(per[corner]["near_tie_valid"], 0)),
        ("Residual offset sigma, worst channel, each channel tied with channel 0 at the level given "
         "while the six other inputs sit 20 mV lower", "offset_sigma_ch0",
         lambda corner: f"{cell(offsets(corner), 3, 'mV')} at {tie(corner)}"),
        ("Residual offset sigma, worst channel (stretch), same condition", "offset_sigma_ch0_stretch",
         lambda corner: f"{cell(offsets(corner), 3, 'mV')} at {tie(corner)}"),
        ("Tie between two channels, mean and three sigma, worst pair, same condition", "offset_pair_0_1",
         lambda corner: f"{cell(pairs(corner), 2, 'mV')} at {tie(corner)}"),
        ("Copy error, worst seed", "copy_error", copy),
        ("Held output from done to the next decision", "out_hold",
         lambda corner: cell(corner_value(listed, "out_hold", corner), 1, "mV")),
        ("First copy after a long reset, 1.20 V over 1.18 V, before the next sample phase", "first_copy",
         lambda corner: cell(corner_value(listed, "first_copy", corner), 2, "mV")),
        ("Output within 15 mV after valid, worst full-range step", "",
         lambda corner: cell(per[corner]["out_settle"], 1, "ns")),
        ("Supply current, average at 10 MS/s", "supply_current", supply),
        ("Output follower phase margin, worst level", "phase_margin",
         lambda corner: f"{per[corner]['follower_margin']:.1f} deg"),
        ("Extractor loop phase margin at a clear win", "phase_margin", extractor),
        ("Sampling reference vr", "",
         lambda corner: cell(per[corner]["vr"][0], 3, "V")),
        ("Worst saturation margin of the signal path, device, instant and case", "compare_headroom",
         headroom),
    ]
    body = [[label, limits.get(row, "") if row else "", *(value(corner) for corner in corners)]
            for label, row, value in entries]
    lines += table(["Characteristic", "Limit", *corners], body, [34, 14] + [13] * len(corners))
    lines += [
        "The saturation margin is the headroom bench's least margin of V_DS over the saturation "
        "voltage (4 kT/q in weak inversion) of the signal path's devices, at the end of the sample "
        "phase (sample), just after the latch release (release) and just after freeze (freeze), with "
        "seven rivals 20 mV under the winner at 0.8 and 1.2 V, with two inputs 9 mV apart at 1.2 V "
        "(pair), and with one input at 1.2 V or 1.0 V over seven at 0.8 V (clear). The settling time "
        "is the longest of six full-range steps in the "
        "hold bench. The supply current is a row at tt only, and the other corners are read from the "
        "function bench's log of the same run.",
        "",
    ]

    # every row of the run and its status
    status_words = {"pass": "met", "fail": "missed", "error": "no value", "open": "open"}
    status_lines = []
    for row in data["report"]["rows"]:
        hidden = row["name"].startswith("offset_pair_") or re.fullmatch(r"offset_sigma_ch[1-7](_stretch)?", row["name"])
        if hidden and row["status"] in ("pass", "stretch met"):
            continue
        note = row["pending"] or row["text"]
        status = status_words.get(row["status"], row["status"])
        if row["status"] == "fail" and "there is no" in row["text"]:
            status = "not built"
        status_lines.append([f"``{row['name']}``", status,
                             note.replace("\n", " ")])
    lines += [
        "Status of the rows",
        "^^^^^^^^^^^^^^^^^^",
        "",
        "Every row of the run is listed with the status that signoff gave it. Channel 0 stands for the "
        "other offset rows and the 28 pair rows where they hold. A row that is missed or has no value "
        "is open in ``signoff/pending``, with the reason given here. A stretch row gates nothing.",
        "",
    ]
    lines += table(["Row", "Status", "Figure or reason"], status_lines, [20, 10, 70])
    open_rows = [f"``{line[0].strip('`')}`` ({line[1]})" for line in status_lines
                 if line[1] in ("missed", "no value", "not built", "stretch missed")]
    if open_rows:
        lines += ["In this run these rows are open: " + ", ".join(open_rows) + ".", ""]
    else:
        lines += ["In this run every row is met.", ""]

    # figures
    lines += [
        "Offset histogram",
        "^^^^^^^^^^^^^^^^",
        "",
        ".. figure:: offset_histogram.png",
        "   :width: 90%",
        "",
        f"   Channel offsets after auto-zero, {len(data['offsets'][corners[0]])} seeds by eight channels at "
        "each corner, from the mismatch bench's logs of this run (threshold and beta mismatch, "
        f"extracted array, other blocks schematic). The worst channel sigma is "
        f"{max(offsets(corner) for corner in corners):.3f} mV.",
        "",
        "Decision time against the winner's lead",
        "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^",
        "",
    ]
    if model_missing:
        lines += [
            "This run holds no model bench points (" + ", ".join(f"``{path}``" for path in model_missing) +
            "), so the figure of decision time against the winner's lead is missing from this datasheet.",
            "",
        ]
    else:
        lines += [
            ".. figure:: decision_lead.png",
            "   :width: 90%",
            "",
            "   Decision time against the winner's lead over the runner-up, from the model bench of "
            "this run: seven equal rivals with the winner near 0.8 V and at 1.2 V, and one rival under "
            "a winner at 1.2 V; transistors (extracted array, other blocks schematic) as points and the "
            "real-number model as lines. Leads at which no latch set before freeze are named in each "
            "panel and left out of its curves.",
            "",
        ]
    return "\n".join(lines)


# drawing

def draw_offsets(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    every = [value for corner in data["corners"] for seed in data["offsets"][corner] for value in seed]
    low, high = math.floor(min(every) * 4) / 4, math.ceil(max(every) * 4) / 4 + 0.25
    bins = [low + index * 0.25 for index in range(round((high - low) / 0.25) + 1)]
    for corner in data["corners"]:
        values = [value for seed in data["offsets"][corner] for value in seed]
        sigma = max(channel_sigmas(data["offsets"][corner]))
        axes.hist(values, bins=bins, histtype="step", linewidth=1.4,
                  label=f"{corner}, worst sigma {sigma:.2f} mV")
    axes.set_xlabel("residual offset after auto-zero (mV)")
    axes.set_ylabel("channels")
    axes.set_title(f"Residual offset, extracted array, mismatch bench, run of {data['stamp']}", fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def draw_leads(points, corners, stamp, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    shown = [corner for corner in corners if corner in points]
    columns = min(2, len(shown))
    rows = math.ceil(len(shown) / columns)
    figure_, axes = plt.subplots(rows, columns, figsize=(6.4, 2.6 * rows), dpi=100, squeeze=False,
                                 sharex=True, sharey=True)
    for index, corner in enumerate(shown):
        axis = axes[index // columns][index % columns]
        notes = []
        for name, sides in split_series(points[corner]).items():
            label, colour = SERIES[name]
            for side, style in (("model", "-"), ("transistors", "o")):
                decided, undecided = sides[side]
                if decided:
                    axis.plot([lead for lead, _ in decided], [time for _, time in decided], style,
                              color=colour, markersize=4, label=f"{side}, {label}")
            notes += undecided_notes(name, sides)
        if notes:
            axis.text(0.98, 0.96, "no decision\n" + "\n".join(notes), transform=axis.transAxes,
                      fontsize=6, ha="right", va="top")
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("winner's lead (mV)")
    for line in axes:
        line[0].set_ylabel("decision time (ns)")
    for index in range(len(shown), rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure_.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure_.suptitle(f"Decision time, model bench, extracted array, run of {stamp}", fontsize=9)
    figure_.tight_layout(rect=(0, 0.1, 1, 1))
    figure_.savefig(path)
    plt.close(figure_)


# run

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots and characteristics from a sign-off run")
    parser.add_argument("run", type=Path, help="run folder, for example build/signoff/saawta")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNGs and characteristics.rst")
    parser.add_argument("--name", help="words that name the run, for example 'the CI run of commit abc1234, in'")
    parser.add_argument("--limits", type=Path, nargs="+", default=LIMIT_FILES,
                        help="limits files and the configuration, for the limit column")
    arguments = parser.parse_args(argv)
    command = "python3 doc/datasheet_plots.py " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        # Read the run
        print(f"datasheet_plots: reading {arguments.run}", flush=True)
        data = collect(arguments.run)
        limits = read_limits(arguments.limits)
        points, missing = model_points(arguments.run, data["corners"])

        # Write the characteristics
        arguments.out.mkdir(parents=True, exist_ok=True)
        text = characteristics(data, command, missing, limits, arguments.name)
        (arguments.out / "characteristics.rst").write_text(text)
        print(f"datasheet_plots: wrote {arguments.out / 'characteristics.rst'}", flush=True)

        # Draw the plots
        draw_offsets(data, arguments.out / "offset_histogram.png")
        print(f"datasheet_plots: wrote {arguments.out / 'offset_histogram.png'}", flush=True)
        if points and not missing:
            draw_leads(points, data["corners"], data["stamp"], arguments.out / "decision_lead.png")
            print(f"datasheet_plots: wrote {arguments.out / 'decision_lead.png'}", flush=True)
    except InputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    if missing:
        print("datasheet_plots: missing the model bench's points, so decision_lead.png was not drawn: "
              + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
