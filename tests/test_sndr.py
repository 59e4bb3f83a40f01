"""Known-answer tests of the in-band SNDR."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_sndr  # noqa: E402

COUNT = 32768
FS = 64e6


def tone(bin_number, amplitude, count=COUNT):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count + 0.3)


def test_tone_over_one_small_tone():
    # 0.5 against 0.5e-3 is 60 dB, whether the small tone is a harmonic or not
    result = paisa_sndr.sndr(tone(41, 0.5) + tone(123, 0.5e-3))
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["tone_bin"] == 41
    assert result["signal_bins"] == 9


def test_largest_tone_is_the_signal_in_either_order():
    assert paisa_sndr.sndr(tone(41, 0.5) + tone(90, 0.05))["sndr_db"] == pytest.approx(20.0, abs=0.05)
    assert paisa_sndr.sndr(tone(41, 0.05) + tone(90, 0.5))["sndr_db"] == pytest.approx(20.0, abs=0.05)
    assert paisa_sndr.sndr(tone(41, 0.05) + tone(90, 0.5))["tone_bin"] == 90


def test_noise_outside_the_band_does_not_count():
    # bin 200 is at 391 kHz, outside 250 kHz
    inside = paisa_sndr.sndr(tone(41, 0.5) + tone(100, 0.005))["sndr_db"]
    outside = paisa_sndr.sndr(tone(41, 0.5) + tone(200, 0.005) + tone(100, 0.0005))["sndr_db"]
    assert inside == pytest.approx(40.0, abs=0.05)
    assert outside == pytest.approx(60.0, abs=0.05)


def test_white_noise_in_band():
    # white noise of rms 1e-3 puts 2/COUNT of its power in each of the 116 noise bins
    generator = np.random.default_rng(7)
    noise = generator.normal(0, 1e-3, COUNT)
    expected = 10 * np.log10(0.125 / (1e-6 * 2 * 116 / COUNT))
    assert paisa_sndr.sndr(tone(41, 0.5) + noise)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_tone_at_the_band_edge_fails():
    with pytest.raises(paisa_sndr.SpectrumError):
        paisa_sndr.sndr(tone(127, 0.5))


def test_bits_file(tmp_path):
    good = tmp_path / "bits.txt"
    good.write_text("\n".join(["1", "0"] * 1024) + "\n")
    assert len(paisa_sndr.read_bits(str(good))) == 2048
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(["1", "0", "x"] * 1024) + "\n")
    with pytest.raises(paisa_sndr.SpectrumError):
        paisa_sndr.read_bits(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("1\n0\n")
    with pytest.raises(paisa_sndr.SpectrumError):
        paisa_sndr.read_bits(str(short))
    with pytest.raises(paisa_sndr.SpectrumError):
        paisa_sndr.read_bits(str(tmp_path / "missing.txt"))


def test_hann_window_on_a_short_record():
    # 8192 samples hold 32 bins in the band; Hann keeps 5 of them for the tone
    result = paisa_sndr.sndr(tone(7, 0.5, 8192) + tone(21, 0.5e-3, 8192), name="hann")
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["signal_bins"] == 5
    with pytest.raises(paisa_sndr.SpectrumError):
        paisa_sndr.sndr(tone(7, 0.5, 8192), name="nowindow")
