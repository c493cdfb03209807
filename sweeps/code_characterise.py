#!/usr/bin/env python3
"""Channel stages at every equalizer code and pulses through the ladders"""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise as model_bench  # noqa: E402
import eye  # noqa: E402

UI = model_bench.UI
STAGE_FIGURES = ["gain", "zero_hz", "pole1_hz", "pole2_hz", "zero2_hz", "pole3_hz"]
STAGE_COLUMNS = ["code"] + [f"{stage}_{figure}" for stage in ("hf", "mf") for figure in STAGE_FIGURES + ["fit_rms"]]

# The pulse is simulated this much beyond the model's window, to take in the
# delay of the longest ladder. Its front is then cut by as much as the eye deck
# runs longer than the bridged-T's, so that the model compares the same bits as
# that deck. What is cut must stay below CUT_FRACTION of the peak.
PULSE_LEAD_UI = 56
CUT_FRACTION = 0.01


def say(text):
    print(f"code_characterise: {text}", flush=True)


def parse_codes(text):
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected codes with commas between them, got {text!r}") from None
    if len(codes) < 2 or len(set(codes)) != len(codes) or min(codes) < 0:
        raise argparse.ArgumentTypeError(f"expected two or more distinct codes, got {text!r}")
    return codes


def stages(corner, codes):
    folder = corner.folder

    # Fit the rest of the chain on the model bench's own decks, at the codes the eye deck gives the corner.
    for name, deck in (("stages", model_bench.ac_deck(corner)), ("curves", model_bench.ramp_deck(corner))):
        model_bench.run_ngspice(corner, name, deck)
    say("fitting the limiting stages, the inject shelf and the loop")
    params, quality = model_bench.characterise(corner)
    model_bench.write_params(folder / "model_params.txt", params, corner)

    # run both CTLE stages at each code
    responses = {}
    table = []
    for code in codes:
        name = f"stages_code_{code}"
        deck = model_bench.ac_deck(corner, [f".param hf_code={code}", f".param mf_code={code}"], f"{name}.txt",
                                   f"stage responses at hf and mf code {code}")
        model_bench.run_ngspice(corner, name, deck)
        freq, wave = model_bench.read_stage_responses(folder / f"{name}.txt")
        responses[code] = (wave["hf"] / wave["gate"], wave["mf"] / wave["hf"])
        fitted, fit_quality = model_bench.fit_ctle_stages(freq, wave)
        table.append({"code": code, **fitted, **fit_quality})
        say(f"code {code}: hf gain {fitted['hf_gain']:.3f}, zero {fitted['hf_zero_hz'] / 1e6:.1f} MHz; "
            f"mf gain {fitted['mf_gain']:.3f}, zero {fitted['mf_zero_hz'] / 1e6:.1f} MHz")

    # A code that does not reach the circuit leaves two runs alike.
    for index, code in enumerate(codes):
        for other in codes[index + 1:]:
            for stage, (mine, theirs) in zip(("hf", "mf"), zip(responses[code], responses[other])):
                if np.allclose(mine, theirs, rtol=1e-9, atol=0):
                    raise model_bench.BenchError(f"the {stage} stage responds alike at codes {code} and {other}, "
                                                 "so the code parameters did not reach the circuit")

    with open(folder / "code_stages.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=STAGE_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for line in table:
            writer.writerow({key: line[key] if key == "code" else f"{line[key]:.9g}" for key in STAGE_COLUMNS})

    figures = dict(quality)
    for stage in ("hf", "mf"):
        figures[f"{stage}_fit_rms_worst"] = max(line[f"{stage}_fit_rms"] for line in table)
        for line in table:
            figures[f"{stage}_zero_mhz_code_{line['code']}"] = line[f"{stage}_zero_hz"] / 1e6
            figures[f"{stage}_gain_code_{line['code']}"] = line[f"{stage}_gain"]
    figures["codes"] = len(codes)
    return figures


def tran_stop(path):
    text = (ROOT / path).read_text()
    found = re.findall(r"(?im)^\s*tran\s+\S+\s+(\S+)", text)
    if len(found) != 1:
        raise model_bench.BenchError(f"{path}: expected one tran line, found {len(found)}")
    try:
        return eye.parse_time(found[0])
    except argparse.ArgumentTypeError as error:
        raise model_bench.BenchError(f"{path}: {error}") from None


def pulse(corner, eye_deck):
    folder = corner.folder
    if not (ROOT / eye_deck).is_file():
        raise model_bench.BenchError(f"{eye_deck} not found")
    deck = model_bench.pulse_deck(corner, eye_deck, model_bench.PULSE_UI + PULSE_LEAD_UI, "pulse_raw.txt",
                                  f"pulse response on {eye_deck}")
    model_bench.run_ngspice(corner, "pulse", deck)

    # cut the front by the deck's extra run time, in whole samples
    samples = round((tran_stop(eye_deck) - tran_stop(model_bench.EYE_DECK)) / UI * model_bench.SAMPLES_PER_UI)
    cut_ui = samples / model_bench.SAMPLES_PER_UI
    if not 0 <= cut_ui <= PULSE_LEAD_UI:
        raise model_bench.BenchError(f"{eye_deck} runs {cut_ui:.2f} UI longer than {model_bench.EYE_DECK}, "
                                     f"outside 0 to {PULSE_LEAD_UI} UI")
    data = model_bench.read_table(folder / "pulse_raw.txt", 2)
    time, volts = data[:, 0], data[:, 1] - data[0, 1]
    start = model_bench.prbs.IDLE_UI * UI
    peak = float(np.max(np.abs(volts)))
    front = volts[time < start + cut_ui * UI]
    front_ratio = float(np.max(np.abs(front))) / peak if len(front) else 0.0
    arrival_ui = (time[np.argmax(np.abs(volts) >= CUT_FRACTION * peak)] - start) / UI
    if front_ratio >= CUT_FRACTION:
        raise model_bench.BenchError(f"cutting {cut_ui:.2f} UI would take {100 * front_ratio:.1f} % of the peak "
                                     f"off the pulse, which reaches {100 * CUT_FRACTION:g} % at {arrival_ui:.2f} UI")
    response = model_bench.pulse_response(corner, folder / "pulse_raw.txt", cut_ui)
    (folder / "model_pulse.txt").write_text("\n".join(f"{value:.9g}" for value in response) + "\n")
    say(f"pulse reaches {100 * CUT_FRACTION:g} % of its peak {arrival_ui:.2f} UI after the bit, "
        f"{cut_ui:.2f} UI cut off the front")
    return {
        "pulse_arrival_ui": arrival_ui,
        "pulse_cut_ui": cut_ui,
        "pulse_cut_ratio": front_ratio,
        "pulse_peak_mv": float(np.max(response)) * 1e3,
        # what is left at the end of the window, against the peak
        "pulse_tail_ratio": float(np.max(np.abs(response[-model_bench.SAMPLES_PER_UI:]))) / peak,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    step = parser.add_subparsers(dest="step", required=True)
    stage_parser = step.add_parser("stages", help="both CTLE stages at each code, the rest once")
    stage_parser.add_argument("--codes", type=parse_codes, required=True, help="codes, with commas between them")
    pulse_parser = step.add_parser("pulse", help="pulse response through the cable of an eye deck")
    pulse_parser.add_argument("--deck", required=True, help="eye deck whose netlist and cable to use")
    args = parser.parse_args(argv)

    try:
        corner = model_bench.Corner()
        figures = stages(corner, args.codes) if args.step == "stages" else pulse(corner, args.deck)
    except model_bench.BenchError as error:
        print(f"code_characterise: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
