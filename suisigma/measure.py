import argparse
import sys
from dataclasses import replace

import numpy as np

from .bitstream import levels, read_bitstream
from .spectrum import MODEL, TONE, sndr

PRESETS = {"model": MODEL, "tone": TONE}


def worst_deviation(values, targets=0.0):
    values = np.asarray(values, dtype=float)
    targets = np.broadcast_to(np.asarray(targets, dtype=float), values.shape)
    if values.size == 0:
        raise ValueError("no values to pick the worst of")
    if not (np.isfinite(values).all() and np.isfinite(targets).all()):
        raise ValueError(f"cannot pick the worst of {values.tolist()} against {targets.tolist()}: not every value is finite")
    return float(np.max(np.abs(values - targets)))


def analysis_for(count, preset=None, settle=None):
    if preset is None:
        preset = "model" if count >= MODEL.settle + MODEL.length else "tone"
    analysis = PRESETS[preset]

    # the tone bench writes only the record after settling
    if preset == "tone":
        analysis = replace(analysis, settle=0)
    if settle is not None:
        analysis = replace(analysis, settle=settle)
    return analysis


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisigma.measure", description="Bitstream mean and SNDR of a suisigma bitstream file.")
    parser.add_argument("file")
    parser.add_argument("--preset", choices=sorted(PRESETS), help="model: Blackman-Harris, 2^16 clocks after 4096; tone: Hann, the whole file (default: model when the file is long enough)")
    parser.add_argument("--settle", type=int, help="clocks dropped before the record")
    parser.add_argument("--tone-bin", type=int, help="tone bin, instead of the largest in band")
    options = parser.parse_args(argv)

    try:
        stream = read_bitstream(options.file)
        analysis = analysis_for(stream.bits.size, options.preset, options.settle)
        end = None if analysis.length is None else analysis.settle + analysis.length
        analysed = levels(stream.bits)[analysis.settle:end]
        if analysed.size == 0:
            raise ValueError(f"{options.file}: no bits left after {analysis.settle} of settling")
        print(f"mean = {float(analysed.mean()):.6f}")
        result = sndr(levels(stream.bits), analysis, options.tone_bin, stream.fs)
    except ValueError as error:
        print(f"suisigma.measure: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"tone_bin = {result.tone_bin}")
    print(f"tone_hz = {result.tone_hz:.2f}")
    print(f"amplitude_fs = {result.amplitude:.4f}")
    print(f"bins_in_band = {result.band_bin}")
    print(f"clocks = {result.length}")
    print(f"settle = {analysis.settle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
