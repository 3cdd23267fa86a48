import sys

import numpy as np

from .bitstream import levels, read_bitstream
from .measure import analysis_for
from .spectrum import BAND_HZ, power_spectrum, record, sndr


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m suisigma.plot BITSTREAM PNG TITLE", file=sys.stderr)
        return 2
    source, target, title = argv

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stream = read_bitstream(source)
    samples = levels(stream.bits)
    analysis = analysis_for(samples.size)
    result = sndr(samples, analysis, fs=stream.fs)
    data = record(samples, analysis)
    _, power = power_spectrum(data, analysis)
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * stream.fs / data.size

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], power_db[1:], linewidth=0.7)
    axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], stream.fs / 2)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.set_title(f"{title}: SNDR {result.sndr_db:.1f} dB in 22 kHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "suisigma.plot"})
    print(f"{target}: {result.length} samples, tone at {result.tone_hz:.0f} Hz, SNDR {result.sndr_db:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
