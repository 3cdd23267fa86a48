import math
import sys
from pathlib import Path

import numpy as np

from .post import PostError, read_wrdata
from .runs import RunError, conditions, printed, view, within_budget

DATA = "loop.txt"
COLUMNS = ("diff_db", "diff_deg", "cm_db", "cm_deg")


def unity_crossing(frequency, gain_db):
    # the margin belongs to the last crossing: C1 blocks DC, so the gain also rises through unity near 4 kHz
    gain = 10 ** (gain_db / 20)
    above = gain >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise RunError("the differential loop gain never crosses 0 dB")
    last = crossings[-1]
    if not above[last]:
        raise RunError(f"the differential loop gain rises through 0 dB last, near {frequency[last]:.4g} Hz, and stays above it")

    # linear in frequency and magnitude, as meas interpolates
    step = (1 - gain[last]) / (gain[last + 1] - gain[last])
    return frequency[last] + step * (frequency[last + 1] - frequency[last])


def margins(folder):
    columns = read_wrdata(folder / DATA, COLUMNS, scale="frequency")
    frequency = columns["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RunError(f"{folder / DATA}: the frequencies must rise from above zero")

    try:
        ugf = unity_crossing(frequency, columns["diff_db"])
    except RunError as error:
        raise RunError(f"{folder / DATA}: {error}") from None
    margin = 180 + float(np.interp(ugf, frequency, columns["diff_deg"]))

    # the data must be the run whose figures signoff judged
    figures = printed(folder, ("ugf_mhz", "pm_deg"))
    if not math.isclose(ugf / 1e6, figures["ugf_mhz"], rel_tol=1e-3) or abs(margin - figures["pm_deg"]) > 0.05:
        raise RunError(
            f"{folder}: {DATA} gives {ugf / 1e6:.4g} MHz and {margin:.2f} deg, "
            f"but run.log printed {figures['ugf_mhz']:.4g} MHz and {figures['pm_deg']:.2f} deg"
        )
    return columns, ugf, margin


def draw(columns, ugf, margin, title, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = columns["frequency"]
    phase_at_ugf = margin - 180

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=100)

    # gain
    gain_axes.semilogx(frequency, columns["diff_db"], linewidth=1.2, label="differential")
    gain_axes.semilogx(frequency, columns["cm_db"], linewidth=1.0, linestyle="--", color="tab:grey", label="common mode")
    gain_axes.axhline(0, color="black", linewidth=0.6)
    gain_axes.axvline(ugf, color="tab:red", linestyle=":", linewidth=0.8)
    gain_axes.plot([ugf], [0], "o", color="tab:red", markersize=5)
    gain_axes.annotate(f"unity gain {ugf / 1e6:.1f} MHz", (ugf, 0), xytext=(6, 5), textcoords="offset points", color="tab:red", fontsize=9)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(loc="lower center", fontsize=8)
    gain_axes.grid(True, which="both", linewidth=0.3)

    # phase
    phase_axes.semilogx(frequency, columns["diff_deg"], linewidth=1.2, label="differential")
    phase_axes.semilogx(frequency, columns["cm_deg"], linewidth=1.0, linestyle="--", color="tab:grey", label="common mode")
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    phase_axes.axvline(ugf, color="tab:red", linestyle=":", linewidth=0.8)
    phase_axes.annotate("", xy=(ugf, phase_at_ugf), xytext=(ugf, -180), arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    phase_axes.annotate(f"phase margin {margin:.1f} deg", (ugf, (phase_at_ugf - 180) / 2), xytext=(-6, 0), textcoords="offset points",
                        ha="right", va="center", color="tab:red", fontsize=9)
    phase_axes.set_yticks(np.arange(-180, 181, 45))
    phase_axes.set_ylim(-200, max(100, float(np.max(columns["diff_deg"])) + 10))
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(frequency[0], frequency[-1])
    phase_axes.grid(True, which="both", linewidth=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "suisigma.loop_gain"})
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m suisigma.loop_gain RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder, target = Path(argv[0]), Path(argv[1])

    try:
        if not folder.is_dir():
            raise RunError(f"{folder}: no such run folder; run signoff sim signoff/suisigma.toml int1_loop --corner tt first")
        columns, ugf, margin = margins(folder)
        corner, supply = conditions(folder)
        bench = folder.parent.name
        title = (f"{bench}, {corner} ({supply}), {view(folder)}\n"
                 f"differential loop: unity gain {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
        draw(columns, ugf, margin, title, target)
        size = within_budget(target)
    except (RunError, PostError) as error:
        print(f"suisigma.loop_gain: {error}", file=sys.stderr)
        return 1

    print(f"{target}: {bench} at {corner}, unity gain {ugf / 1e6:.2f} MHz, phase margin {margin:.2f} deg, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
