import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from gerlna import model

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
INSTANCES = 10_000
SEED = 1
REJECTION_MIN = 20.0  # dB, the specification's rejection row
NF_MAX = 3.0  # dB, the specification's noise-figure row, 10 to 100 MHz
WORST_LISTED = 5


class YieldError(RuntimeError):
    pass


# RUNS READ

def _json(path):
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing; run 'make yield' to make it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise YieldError(f"{path} is garbled: {error}") from None


def _run_folders(root, bench, corner):
    """The nominal run folder and the sample folders of one bench at one corner under a signoff sim out folder."""
    folder = Path(root, "spec", bench)
    if not folder.is_dir():
        raise YieldError(f"{folder} is missing; run 'make yield' to make it")
    nominal = folder / corner
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return nominal, samples


@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner's model: parameters and code law at the production conditions and held at the corner."""

    name: str
    production: model.Parameters
    production_law: model.CodeLaw
    held: model.Parameters
    held_law: model.CodeLaw

    @classmethod
    def from_record(cls, record):
        try:
            return cls(
                name=record["corner"],
                production=model.Parameters.from_mapping(record["production"]["parameters"]),
                production_law=model.CodeLaw(**{k: tuple(v) for k, v in record["production"]["law"].items()}),
                held=model.Parameters.from_mapping(record["held"]["parameters"]),
                held_law=model.CodeLaw(**{k: tuple(v) for k, v in record["held"]["law"].items()}))
        except (KeyError, TypeError) as error:
            raise YieldError(f"a model record lacks {error}") from None


def ratio_spread(values_csv):
    """Sigma over mean of gm2/gm3, and the number of samples, from the bias_match row of a biasmatch run."""
    path = Path(values_csv)
    if not path.is_file():
        raise YieldError(f"{path} is missing; run 'make yield' to make it")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "bias_match"]
    if len(rows) != 1:
        raise YieldError(f"{path} holds {len(rows)} bias_match rows, not one")
    found = re.fullmatch(r"tt, sigma/mean of (\d+) samples", rows[0].get("where") or "")
    if not found:
        raise YieldError(f"{path}: the bias_match row is not a sigma/mean at tt: {rows[0].get('where')!r}")
    try:
        spread = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise YieldError(f"{path}: garbled bias_match value {rows[0]['value']!r}") from None
    samples = int(found.group(1))
    if not (math.isfinite(spread) and spread > 0) or samples < 10:
        raise YieldError(f"{path}: bias_match gives {spread} over {samples} samples")
    return spread, samples


def law_ratio(law, code):
    """gm2/gm3 at a fractional code, linear between codes."""
    ratios = np.array(law.gm2) / np.array(law.gm3)
    if not 0 <= code <= model.CODES - 1:
        raise YieldError(f"null code {code} is outside 0 to {model.CODES - 1}")
    return float(np.interp(code, np.arange(model.CODES), ratios))


def null_spread(corner, nulls):
    """Sigma of the ratio error that puts each sample's null where the cancel bench found it.

    A sample whose gm2/gm3 is (1 + e) times the model's has its null where A(n)(1 + e) = A0.
    """
    a0 = model.Network(corner.held).cancelling_ratio.real
    errors = np.array([a0 / law_ratio(corner.held_law, null) - 1 for null in nulls])
    if errors.size < 10:
        raise YieldError(f"the cancel run at {corner.name} holds {errors.size} samples, fewer than 10")
    return float(np.std(errors, ddof=1)), float(np.mean(errors))


# INSTANCES

@dataclasses.dataclass(frozen=True)
class Instance:
    error: float  # ratio error of gm2/gm3 drawn for the instance
    code: int
    out_of_range: bool
    rejection_db: float
    nf_db: float  # worst of 10, 30 and 100 MHz

    @property
    def passed(self):
        return not self.out_of_range and self.rejection_db >= REJECTION_MIN and self.nf_db <= NF_MAX


def instance(corner, error):
    """Production trim at 27 C and 1.2 V on the model, then the code held at the corner."""
    trimmed = model.trim_instance(corner.production, corner.production_law, error)
    held = corner.held_law.at(corner.held, trimmed.code, error)
    noise = max(model.noise_figure_db(held, frequency) for frequency in model.NOISE_FREQUENCIES)
    return Instance(error, trimmed.code, trimmed.out_of_range, model.rejection_db(held), noise)


def draw(count, sigma_ratio, sigma_rest, seed):
    """Ratio errors as two independent normal parts: gm2/gm3 itself, and the rest of the null's spread."""
    generator = np.random.default_rng(seed)
    return sigma_ratio * generator.standard_normal(count) + sigma_rest * generator.standard_normal(count)


# REPORT

def runs_commit(runs):
    """The commit that make yield started its runs from, as it wrote it."""
    path = Path(runs, "commit")
    if not path.is_file():
        raise YieldError(f"{path} is missing; run 'make yield' to make it")
    found = re.fullmatch(r"([0-9a-f]{7,40})(-dirty)?", path.read_text().strip())
    if not found:
        raise YieldError(f"{path} holds no commit: {path.read_text()[:40]!r}")
    return found.group(1) + (" with uncommitted changes" if found.group(2) else "")


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def percent(part, whole):
    return f"{100 * part / whole:.2f}%"


def report(results, spreads, cross_checks, settings):
    lines = [
        "Trim yield",
        "==========",
        "",
        f"Generated by ``{settings['command']}`` (``gerlna/trim_yield.py``) from runs started at commit "
        f"{settings['commit']}; do not edit by hand.",
        "",
        f"The tester's procedure (``trim.trim``, the same code that trims the transistors) ran on "
        f"{settings['instances']} model instances at each corner, with numpy's default generator seeded "
        f"{settings['seed']}. Each instance is trimmed at 27 C and 1.2 V on the model's parameters at the "
        "corner's process, and its code is then held at the corner's supply and temperature. An instance "
        f"passes when the null lies in the code range, the rejection is at least {REJECTION_MIN:g} dB and the "
        f"noise figure at 10, 30 and 100 MHz is at most {NF_MAX:g} dB. It took {settings['seconds']:.0f} s "
        "of CPU time for the instances.",
        "",
        "Note that the rejection row of the specification trims at each corner, while every instance here keeps "
        "its production code, so the held code's drift over supply and temperature is in these figures.",
        "",
        "Inputs",
        "------",
        "",
        "Every figure below is from the model, whose parameters were measured on the extracted core. These "
        "runs fed it, all at the commit above:",
        "",
        f"- The model's parameters and code laws at each corner: ``{settings['model_command']}``.",
        f"- The spread of gm2/gm3: sigma over mean {spreads['ratio']:.4f} over {spreads['ratio_samples']} "
        f"samples at tt, ``{settings['biasmatch_command']}`` (bias_match row).",
        f"- The spread of the null: the cancel bench's fractional null code over its samples at each corner, "
        f"``{settings['cancel_command']}``, turned into a ratio error through the corner's code law. The part "
        "beyond the gm2/gm3 spread (Rf and the inverter) is drawn as a second, independent normal term.",
        "",
        "DAC unit mismatch is not drawn apart, and the model's other parameters stay at the corner's nominal "
        "values for every instance.",
        "",
    ]
    rows = []
    for name, (corner, instances) in results.items():
        count = len(instances)
        in_range = sum(not item.out_of_range for item in instances)
        rejection = sum(item.rejection_db >= REJECTION_MIN and not item.out_of_range for item in instances)
        noise = sum(item.nf_db <= NF_MAX for item in instances)
        passed = sum(item.passed for item in instances)
        rows.append([name, count, f"{100 * spreads[name]['total']:.2f}%", percent(in_range, count),
                     percent(rejection, count), percent(noise, count), percent(passed, count),
                     f"{min(item.rejection_db for item in instances):.1f}",
                     f"{max(item.nf_db for item in instances):.2f}"])
    lines += ["Yield", "-----", "",
              "Sigma is that of the ratio error drawn. Rejection and noise figure in dB.", ""]
    lines += _table(["Corner", "Instances", "Sigma", "Null in range", "Rejection", "Noise figure", "All three",
                     "Least rejection", "Worst NF"], rows)

    lines += ["Null spread", "-----------", "",
              "Sigma and mean of the ratio error that places each cancel-bench sample's null, against the model.", ""]
    lines += _table(["Corner", "Samples", "Sigma", "Mean", "Drawn beyond gm2/gm3"],
                    [[name, spreads[name]["samples"], f"{100 * spreads[name]['null']:.2f}%",
                      f"{100 * spreads[name]['mean']:+.2f}%", f"{100 * spreads[name]['rest']:.2f}%"]
                     for name in results])

    lines += ["Worst instances", "---------------", ""]
    worst_rows = []
    for name, (corner, instances) in results.items():
        for item in sorted(instances, key=lambda item: (not item.out_of_range, item.rejection_db))[:WORST_LISTED]:
            worst_rows.append([name, f"{100 * item.error:+.2f}%", item.code, "yes" if item.out_of_range else "no",
                               f"{item.rejection_db:.1f}", f"{item.nf_db:.2f}", "pass" if item.passed else "fail"])
    lines += _table(["Corner", "Ratio error", "Code", "Out of range", "Rejection", "NF", "Verdict"], worst_rows)

    failures = [(name, item) for name, (_, instances) in results.items() for item in instances if not item.passed]
    lines += ["Failures", "--------", ""]
    if failures:
        by_corner = {name: sum(1 for corner, _ in failures if corner == name) for name in results}
        lines += [f"{len(failures)} instances failed: " + ", ".join(f"{count} at {name}"
                                                                     for name, count in by_corner.items()) + ".",
                  "The worst of each corner are listed above.", ""]
    else:
        lines += ["No instance failed.", ""]

    lines += ["Cross-check against the transistors", "------------------------------------", "",
              "On a few mismatch samples the model bench measured the sample's own parameters and ran the procedure "
              "on the model and on the transistors of the same sample and session. The cancel bench's rejection of "
              f"the sample with the same seed is beside them. ``{settings['samples_command']}``, extracted.", ""]
    if cross_checks:
        lines += _table(["Sample", "Code, transistors", "Code, model", "Rejection, transistors",
                         "Rejection, model", "Difference", "Cancel bench"], cross_checks)
    else:
        lines += ["No sample was cross-checked.", ""]
    return "\n".join(lines)


def cross_check_rows(samples_root, cancel_root, corner="tt"):
    _, samples = _run_folders(samples_root, "model", corner)
    cancels = {}
    _, cancel_samples = _run_folders(cancel_root, "cancel", corner)
    for folder in cancel_samples:
        record = _json(folder / "cancel.json")
        cancels[record["seed"]] = record
    rows = []
    for folder in samples:
        record = _json(folder / "model.json")
        figures = record["figures"]
        transistor = figures["rejection_corner_transistor_db"]
        modelled = figures["rejection_corner_model_db"]
        cancel = cancels.get(record["seed"])
        rows.append([f"{corner} seed {record['seed']}", figures["code_corner"], figures["model_code_corner"],
                     f"{transistor:.1f}", f"{modelled:.1f}", f"{modelled - transistor:+.1f}",
                     f"{cancel['rejection_db']:.1f} at code {cancel['code']}" if cancel else "no sample"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim yield over model instances")
    parser.add_argument("--runs", default="build/yield", help="folder of the signoff sim runs")
    parser.add_argument("--out", default="doc/yield.rst")
    parser.add_argument("--instances", type=int, default=INSTANCES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--config", default="signoff/gerlna.toml")
    arguments = parser.parse_args(argv)
    if arguments.instances < 1:
        raise YieldError("at least one instance is needed")
    runs = Path(arguments.runs)

    sigma_ratio, ratio_samples = ratio_spread(runs / "biasmatch/spec/values.csv")
    spreads = {"ratio": sigma_ratio, "ratio_samples": ratio_samples}
    results = {}
    started = time.process_time()
    for index, name in enumerate(CORNERS):
        nominal, _ = _run_folders(runs / f"model-{name}", "model", name)
        corner = Corner.from_record(_json(nominal / "model.json"))
        _, cancel_samples = _run_folders(runs / f"cancel-{name}", "cancel", name)
        nulls = [_json(folder / "cancel.json")["null_code"] for folder in cancel_samples]
        sigma_null, mean_null = null_spread(corner, nulls)
        sigma_rest = math.sqrt(max(0.0, sigma_null**2 - sigma_ratio**2))
        spreads[name] = {"null": sigma_null, "mean": mean_null, "rest": sigma_rest, "samples": len(nulls),
                         "total": math.hypot(sigma_ratio, sigma_rest)}
        errors = draw(arguments.instances, sigma_ratio, sigma_rest, arguments.seed + index)
        results[name] = (corner, [instance(corner, float(error)) for error in errors])
        print(f"yield {name}: {sum(item.passed for item in results[name][1])} of {arguments.instances} pass")
    seconds = time.process_time() - started

    config = arguments.config
    settings = {
        "command": "make yield", "commit": runs_commit(runs), "instances": arguments.instances,
        "seed": f"{arguments.seed} (plus the corner's index, tt first)", "seconds": seconds,
        "model_command": f"signoff sim {config} model --corner CORNER",
        "biasmatch_command": f"signoff sim {config} biasmatch --corner tt",
        "cancel_command": f"signoff sim {config} cancel --corner CORNER",
        "samples_command": f"signoff sim {config} model --corner tt --samples 3",
    }
    checks = cross_check_rows(runs / "model-samples-tt", runs / "cancel-tt")
    Path(arguments.out).write_text(report(results, spreads, checks, settings))
    print(f"yield: wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (YieldError, model.ModelError) as error:
        sys.exit(f"yield: {error}")
