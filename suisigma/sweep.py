import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .model import ModelError, load_parameters, tone_sndr

LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1)


def point(parameters, folder, level_dbfs, noise):
    return tone_sndr(parameters, folder, amplitude=10 ** (level_dbfs / 20), noise=noise)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisigma.sweep",
                                     description="SNDR against input level from the model, with one corner's block parameters.")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that gave the parameters")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        parameters = load_parameters(args.parameters)
        jobs = [(level, noise) for level in LEVELS_DBFS for noise in (True, False)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(point, parameters, Path(args.work) / f"{level}{'' if noise else '_noiseless'}", level, noise)
                       for level, noise in jobs]
            results = {job: future.result() for job, future in zip(jobs, futures)}
    except (ModelError, ValueError) as error:
        print(f"suisigma.sweep: {error}", file=sys.stderr)
        return 1

    with open(args.csv, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["level_dbfs", "sndr_db", "sndr_noiseless_db"])
        for level in LEVELS_DBFS:
            writer.writerow([level, f"{results[level, True]:.2f}", f"{results[level, False]:.2f}"])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(LEVELS_DBFS, [results[level, True] for level in LEVELS_DBFS], "o-", label="with the .noise estimate")
    axes.plot(LEVELS_DBFS, [results[level, False] for level in LEVELS_DBFS], "s--", label="noiseless")
    axes.axhline(72, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 22 kHz (dB)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, metadata={"Software": "suisigma.sweep"})
    for level in LEVELS_DBFS:
        print(f"{level:5d} dBFS: {results[level, True]:6.2f} dB, noiseless {results[level, False]:6.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
