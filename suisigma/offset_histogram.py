import csv
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from .runs import RunError, conditions, printed, read_text, view, within_budget

BENCH = "int1_offset"
ROW = "int1_offset"
FIGURE = "vos_mv"
WHERE = re.compile(r"(\w+), 3sigma of (\d+) samples")
SAMPLE = re.compile(r"(\w+)_sample_(\d+)")


def judged(spec):
    path = spec / "values.csv"
    lines = read_text(path).splitlines()
    rows = [entry for entry in csv.DictReader(lines) if entry.get("row") == ROW]
    if not rows:
        raise RunError(f"{path}: no {ROW} row; run signoff sim signoff/suisigma.toml {BENCH} --corner tt first")

    # a 3sigma row is written as its two bounds, mean - 3 sigma and mean + 3 sigma
    places = {match.groups() if (match := WHERE.fullmatch(entry["where"] or "")) else None for entry in rows}
    if len(rows) != 2 or len(places) != 1 or None in places:
        found = "; ".join(f"{entry['where']} = {entry['value']}" for entry in rows)
        raise RunError(f"{path}: expected the two 3sigma bounds of {ROW} at one corner, found {found}")
    if any(entry["unit"] != "mV" for entry in rows):
        raise RunError(f"{path}: {ROW} is not given in mV")
    try:
        bounds = sorted(float(entry["value"]) for entry in rows)
    except ValueError:
        raise RunError(f"{path}: {ROW} holds a value that is not a number") from None
    corner, count = places.pop()
    return corner, int(count), bounds


def samples(spec, corner, count):
    runs = spec / BENCH
    found = {}
    for folder in runs.glob(f"{corner}_sample_*"):
        match = SAMPLE.fullmatch(folder.name)
        if match and match[1] == corner:
            found[int(match[2])] = folder
    if not found:
        raise RunError(f"{runs}: no {corner}_sample_N folders, although values.csv counts {count} samples")
    wanted = set(range(1, count + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise RunError(f"{runs}: {len(found)} sample folders for the {count} samples of values.csv"
                       + f"; missing {missing}" * bool(missing) + f"; beyond the count {extra}" * bool(extra))
    return [found[number] for number in sorted(found)]


def offsets(spec):
    if not (spec / "values.csv").is_file():
        raise RunError(f"{spec}: no values.csv; run signoff sim signoff/suisigma.toml {BENCH} --corner tt first")
    corner, count, bounds = judged(spec)
    if count < 2:
        raise RunError(f"{spec / 'values.csv'}: {count} samples give no sigma")
    folders = samples(spec, corner, count)

    values = np.array([printed(folder, (FIGURE,))[FIGURE] for folder in folders])
    views = {view(folder) for folder in folders}
    supplies = {conditions(folder) for folder in folders}
    if len(views) != 1 or len(supplies) != 1:
        raise RunError(f"{spec / BENCH}: the samples differ in view ({', '.join(sorted(views))}) or conditions")

    # the samples must give the bounds that signoff judged
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    computed = [mean - 3 * sigma, mean + 3 * sigma]
    if not all(math.isclose(ours, theirs, rel_tol=1e-6, abs_tol=1e-6) for ours, theirs in zip(computed, bounds)):
        raise RunError(f"{spec}: the samples give 3sigma bounds {computed[0]:.4f} and {computed[1]:.4f} mV, "
                       f"but values.csv holds {bounds[0]:.4f} and {bounds[1]:.4f} mV")

    (name, supply), = supplies
    if name != corner:
        raise RunError(f"{spec / BENCH}: the sample decks ran at {name}, but values.csv names {corner}")
    return values, mean, sigma, corner, supply, views.pop()


def nice_step(target):
    scale = 10 ** math.floor(math.log10(target))
    return next(factor * scale for factor in (5, 2, 1) if factor * scale <= target)


def draw(values, mean, sigma, title, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    low, high = mean - 3 * sigma, mean + 3 * sigma
    width = nice_step(sigma / 2)
    edges = np.arange(math.floor(values.min() / width) * width, values.max() + width, width)

    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    axes.hist(values, bins=edges, color="tab:blue", edgecolor="white", label=f"{values.size} samples, {width:g} mV bins")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} mV")
    axes.axvline(low, color="tab:red", linestyle="--", linewidth=1.2, label=f"mean - 3 sigma {low:.1f} mV")
    axes.axvline(high, color="tab:red", linestyle="-.", linewidth=1.2, label=f"mean + 3 sigma {high:.1f} mV")

    span = high - low
    axes.set_xlim(low - 0.1 * span, high + 0.1 * span)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "suisigma.offset_histogram"})
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m suisigma.offset_histogram SPEC_FOLDER PNG", file=sys.stderr)
        return 2
    spec, target = Path(argv[0]), Path(argv[1])

    try:
        if not spec.is_dir():
            raise RunError(f"{spec}: no such folder; run signoff sim signoff/suisigma.toml {BENCH} --corner tt first")
        values, mean, sigma, corner, supply, label = offsets(spec)
        title = (f"{BENCH}, {corner} ({supply}), {values.size} mismatch samples, {label}\n"
                 f"mean {mean:.2f} mV, sigma {sigma:.2f} mV, 3 sigma bounds {mean - 3 * sigma:.1f} and {mean + 3 * sigma:.1f} mV")
        draw(values, mean, sigma, title, target)
        size = within_budget(target)
    except RunError as error:
        print(f"suisigma.offset_histogram: {error}", file=sys.stderr)
        return 1

    print(f"{target}: {values.size} samples at {corner}, mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
          f"3 sigma bounds {mean - 3 * sigma:.3f} and {mean + 3 * sigma:.3f} mV, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
