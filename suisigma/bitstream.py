import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FS = 11_264_000
HEADER = re.compile(r"# suisigma bitstream fs=([1-9][0-9]*) n=(0|[1-9][0-9]*)")
HEADER_FORM = "# suisigma bitstream fs=11264000 n=N"


class BitstreamError(ValueError):
    pass


@dataclass(frozen=True)
class Bitstream:
    bits: np.ndarray
    fs: int = FS

    @property
    def levels(self):
        return levels(self.bits)


def check_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise BitstreamError(f"a bitstream is one-dimensional, not of shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.uint8)
    if array.size and not np.isin(array, (0, 1)).all():
        raise BitstreamError("every bit must be 0 or 1")
    return array.astype(np.uint8)


def levels(bits):
    return 2.0 * check_bits(bits) - 1.0


def mean(bits):
    array = check_bits(bits)
    if array.size == 0:
        raise BitstreamError("the mean of an empty bitstream is undefined")
    ones = int(array.sum())
    return (2 * ones - array.size) / array.size


def write_bitstream(path, bits, fs=FS):
    array = check_bits(bits)
    body = np.empty(2 * array.size, np.uint8)
    body[0::2] = array + ord("0")
    body[1::2] = ord("\n")
    Path(path).write_bytes(f"# suisigma bitstream fs={int(fs)} n={array.size}\n".encode() + body.tobytes())


def read_bitstream(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BitstreamError(f"{path}: cannot read: {error.strerror}") from None

    end = data.find(b"\n")
    first = data if end < 0 else data[:end]
    match = HEADER.fullmatch(first.decode("ascii", "replace"))
    if not match:
        shown = first[:60].decode("ascii", "replace")
        raise BitstreamError(f"{path}: missing or malformed header: expected '{HEADER_FORM}', found '{shown}'")
    fs, count = int(match[1]), int(match[2])

    body = b"" if end < 0 else data[end + 1:]
    if body and not body.endswith(b"\n"):
        body += b"\n"
    array = np.frombuffer(body, np.uint8)
    if array.size == 2 * count and (array[1::2] == ord("\n")).all() and np.isin(array[0::2], (ord("0"), ord("1"))).all():
        return Bitstream(array[0::2] - np.uint8(ord("0")), fs)

    # slow path, only to name the fault
    lines = body.split(b"\n")[:-1]
    for number, line in enumerate(lines, start=2):
        if line not in (b"0", b"1"):
            raise BitstreamError(f"{path}: line {number}: expected 0 or 1, found {line[:40]!r}")
    raise BitstreamError(f"{path}: header gives n={count} but the file holds {len(lines)} bits")
