#!/usr/bin/env python3
"""saawta model record"""

import argparse
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

SMALLEST_LEAD = 9e-3
LARGEST_LEAD = 200e-3


def conversion(rng, index):
    """Random inputs over the range with the winner a random lead, 9 mV or more, above the runner-up."""
    lead = SMALLEST_LEAD * math.exp(rng.random() * math.log(LARGEST_LEAD / SMALLEST_LEAD))
    top = rng.uniform(model.LOW + lead, model.HIGH)
    winner, runner = rng.sample(range(8), 2)
    levels = [rng.uniform(model.LOW, top - lead) for _ in range(8)]
    levels[winner], levels[runner] = top, top - lead
    return {"index": index, "levels": levels, "winner": winner, "lead": lead, "measured": index > 0}


def tally(conversions, results):
    """Counts of right, wrong and invalid codes, the slowest decision and the smallest lead that failed."""
    counts = {"right": 0, "wrong": 0, "invalid": 0}
    slowest, failed_leads = 0.0, []
    for entry in filter(lambda entry: entry["measured"], conversions):
        code, taken = results[entry["index"]]
        if code is None:
            counts["invalid"] += 1
            failed_leads.append(entry["lead"])
        elif code != entry["winner"]:
            counts["wrong"] += 1
            failed_leads.append(entry["lead"])
        else:
            counts["right"] += 1
            slowest = max(slowest, taken or 0.0)
    return counts, slowest, min(failed_leads) if failed_leads else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--parameters", required=True, type=Path, help="include file that the model bench wrote")
    parser.add_argument("--conversions", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args()

    parameters = model.read_parameters(options.parameters)
    folder = options.out.parent / f"{options.out.stem}_run"
    folder.mkdir(parents=True, exist_ok=True)

    # Draw the stimulus; the first conversion is a lead-in
    rng = random.Random(options.seed)
    conversions = [conversion(rng, index) for index in range(options.conversions + 1)]
    stimulus = folder / "stimulus.txt"
    model.stimulus_file(stimulus, conversions)

    # Run the model with this seed's residual offsets
    print(f"record: {options.conversions} conversions at {options.corner}", flush=True)
    results = model.run_model(folder, options.parameters.parent, options.parameters.name, stimulus,
                              len(conversions), options.seed, 1.0, "record")
    counts, slowest, failed_lead = tally(conversions, results)

    # Write the result
    lines = [f"corner = {options.corner}",
             f"parameters = {options.parameters}",
             f"seed = {options.seed}",
             f"residual_offset_sigma_mV = {parameters['residual_offset_sigma_v'] * 1e3:g}",
             f"conversions = {options.conversions}",
             f"right = {counts['right']}",
             f"wrong = {counts['wrong']}",
             f"invalid = {counts['invalid']}",
             f"slowest_right_decision_ns = {slowest:.2f}",
             "smallest_failed_lead_mV = " + (f"{failed_lead * 1e3:.2f}" if failed_lead else "none")]
    options.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
