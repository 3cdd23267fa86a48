import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "rtl/sinc3_decim.sv"
MODEL = "model/suisigma_model.sv"
BENCH = "tb/sinc3_decim_tb.sv"
TOP = "sinc3_decim_tb"
FIGURES = ("failures", "checked")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


class BenchError(RuntimeError):
    pass


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return result.stdout


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise BenchError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", word):
            raise BenchError(f"the bench printed {name} = {word}, not a count")
        found[name] = int(word)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def simulate(sources, folder):
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    sources = [str(source) for source in sources]
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *sources], folder, folder / "compile.log")
    output = run(["vvp", "-n", str(image)], folder, folder / "sim.log")

    # a fatal message in the log voids the run even if vvp exits with 0
    if re.search(r"^(FATAL|ERROR)\b", output, re.MULTILINE):
        sys.stdout.write(output)
        raise BenchError("the bench stopped on an error")
    for line in output.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not (match and match[1] in FIGURES):
            print(line)
    return figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisigma.decim_sim",
                                     description="Icarus run of the sinc3 decimator's self-checking bench.")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/decim_sim)")
    parser.add_argument("--model", default=MODEL, help=f"modulator model (default: {MODEL})")
    options = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or root / "build" / "decim_sim").resolve()
    sources = [(root / name).resolve() for name in (DESIGN, options.model, BENCH)]
    try:
        found = simulate(sources, folder)
    except BenchError as error:
        print(f"suisigma.decim_sim: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
