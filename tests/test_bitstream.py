import numpy as np
import pytest

from conftest import expected_sndr_db, second_order_modulator, sigma_for, sine
from suisigma.bitstream import BitstreamError, levels, mean, read_bitstream, write_bitstream
from suisigma.spectrum import MODEL, sndr


def test_write_then_read(tmp_path):
    bits = np.random.default_rng(3).integers(0, 2, 1000)
    path = tmp_path / "bits.txt"
    write_bitstream(path, bits)

    text = path.read_text().split("\n")
    assert text[0] == "# suisigma bitstream fs=11264000 n=1000"
    assert text[1:1001] == [str(bit) for bit in bits]
    assert text[1001:] == [""]

    stream = read_bitstream(path)
    assert stream.fs == 11_264_000
    np.testing.assert_array_equal(stream.bits, bits)


def test_pattern_mean(cases):
    stream = read_bitstream(cases / "pattern_110.txt")
    np.testing.assert_array_equal(stream.bits, [1, 1, 0] * 4)
    assert mean(stream.bits) == pytest.approx(1 / 3, abs=1e-12)
    np.testing.assert_array_equal(stream.levels[:3], [1.0, 1.0, -1.0])


def test_inverted_bits_give_opposite_mean(cases):
    bits = read_bitstream(cases / "pattern_110.txt").bits
    assert mean(1 - bits) == pytest.approx(-1 / 3, abs=1e-12)
    assert mean([1, 1, 1, 0]) == pytest.approx(0.5)
    assert mean([0, 0, 0, 1]) == pytest.approx(-0.5)


def test_mean_refuses_bad_bits():
    with pytest.raises(BitstreamError):
        mean([])
    with pytest.raises(BitstreamError):
        mean([0, 1, 2])
    with pytest.raises(BitstreamError):
        levels([-1, 1])


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "n=12 but the file holds 11"),
    ("overlong.txt", "n=12 but the file holds 13"),
    ("garbled.txt", "line 6"),
    ("headerless.txt", "header"),
])
def test_committed_bad_files(cases, name, message):
    with pytest.raises(BitstreamError, match=message):
        read_bitstream(cases / name)


@pytest.mark.parametrize("text", [
    "",
    "# suisigma bitstream n=2\n0\n1\n",
    "# suisigma bitstream fs=11264000 n=two\n0\n1\n",
    "# suisigma bitstream fs=11264000 n=2 \n0\n1\n",
    "# suisigma bitstream fs=11264000 n=2\r\n0\r\n1\r\n",
    "# suisigma bitstream fs=11264000 n=2\n0\n\n1\n",
    "# suisigma bitstream fs=11264000 n=2\n0\n 1\n",
    "# suisigma bitstream fs=11264000 n=2\n0\n-1\n",
    "# suisigma bitstream fs=11264000 n=2\n0\n1\n\n",
    "# suisigma bitstream fs=11264000 n=3\n0\n1\n",
    "# suisigma bitstream fs=11264000 n=1\n0\n1\n",
    "# other bitstream fs=11264000 n=2\n0\n1\n",
])
def test_garbled_text_is_refused(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_bytes(text.encode())
    with pytest.raises(BitstreamError):
        read_bitstream(path)


def test_final_newline_may_be_missing(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# suisigma bitstream fs=11264000 n=3\n1\n0\n1")
    np.testing.assert_array_equal(read_bitstream(path).bits, [1, 0, 1])


def test_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="cannot read"):
        read_bitstream(tmp_path / "absent.txt")


def test_ideal_modulator_file(tmp_path):
    length = MODEL.settle + MODEL.length
    bits = second_order_modulator(sine(length, 7, 0.5, MODEL.length))
    path = tmp_path / "ideal.txt"
    write_bitstream(path, bits)

    direct = sndr(2.0 * bits - 1.0, MODEL)
    from_file = sndr(read_bitstream(path).levels, MODEL)
    assert from_file == direct
    assert direct.tone_bin == 7
    assert direct.amplitude == pytest.approx(0.5, rel=1e-3)
    assert direct.sndr_db > 90


def test_modulator_file_of_known_sndr(tmp_path):
    # input noise sets the in-band SNDR, since the ideal loop adds noise about 40 dB lower
    length, target = MODEL.settle + MODEL.length, 60.0
    sigma = sigma_for(target, 0.5, MODEL.length, MODEL)
    ratios = []
    for seed in range(8):
        noise = np.random.default_rng(seed).normal(0.0, sigma, length)
        bits = second_order_modulator(sine(length, 7, 0.5, MODEL.length) + noise)
        path = tmp_path / f"noisy{seed}.txt"
        write_bitstream(path, bits)
        result = sndr(read_bitstream(path).levels, MODEL)
        assert result == sndr(2.0 * bits - 1.0, MODEL)
        ratios.append(result.noise / result.signal)
    measured = -10 * np.log10(np.mean(ratios))
    assert expected_sndr_db(0.5, sigma, MODEL.length, MODEL) == pytest.approx(target)
    assert measured == pytest.approx(target, abs=1.5)
