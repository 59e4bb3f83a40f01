"""SNDR of a bitstream in the signal band, from a windowed FFT."""

import sys

import numpy as np

FS = 64e6
BAND = 250e3

# cosine terms, half-width of the main lobe and bins held as DC, for each window; Blackman-Harris
# leaks near -92 dB, below the loop's noise, and Hann keeps more of a short record's band
WINDOWS = {
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 4, 4),
    "hann": ((0.5, 0.5), 2, 2),
}


class SpectrumError(Exception):
    pass


def read_bits(path):
    """One bit a line, 0 or 1."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    if any(line not in ("0", "1") for line in lines):
        raise SpectrumError(f"{path}: a line that is not 0 or 1")
    if len(lines) < 1024:
        raise SpectrumError(f"{path}: {len(lines)} bits, too short for a spectrum")
    return np.array([int(line) for line in lines])


def window(count, name="blackman-harris"):
    if name not in WINDOWS:
        raise SpectrumError(f"no window named {name}")
    phase = 2 * np.pi * np.arange(count) / count
    taper = np.zeros(count)
    for order, term in enumerate(WINDOWS[name][0]):
        taper += (-1) ** order * term * np.cos(order * phase)
    return taper


def spectrum(signal, name="blackman-harris"):
    """One-sided power spectrum of a windowed record, in the signal's units squared."""
    signal = np.asarray(signal, dtype=float)
    taper = window(len(signal), name)
    values = np.fft.rfft((signal - np.mean(signal)) * taper)
    return np.abs(values) ** 2 / np.sum(taper) ** 2


def sndr(signal, fs=FS, band=BAND, name="blackman-harris"):
    """SNDR in the band, with the tone's bin found as the largest one in the band."""
    power = spectrum(signal, name)
    count = len(signal)
    lobe, dc_bins = WINDOWS[name][1], WINDOWS[name][2]
    last = int(np.floor(band * count / fs))
    if last <= dc_bins + 2 * lobe:
        raise SpectrumError("the band holds too few bins for this record")
    tone = dc_bins + int(np.argmax(power[dc_bins:last + 1]))
    if tone - lobe < dc_bins or tone + lobe > last:
        raise SpectrumError(f"the tone at bin {tone} is too close to the band's edges")
    signal_bins = np.arange(tone - lobe, tone + lobe + 1)
    band_bins = np.arange(dc_bins, last + 1)
    noise_bins = np.setdiff1d(band_bins, signal_bins)
    signal_power = np.sum(power[signal_bins])
    noise_power = np.sum(power[noise_bins])
    if noise_power <= 0:
        raise SpectrumError("no noise in the band")
    return {
        "sndr_db": 10 * np.log10(signal_power / noise_power),
        "tone_bin": tone,
        "signal_bins": len(signal_bins),
        "noise_bins": len(noise_bins),
    }


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: paisa_sndr.py BITSTREAM [WINDOW]", file=sys.stderr)
        return 2
    try:
        bits = read_bits(argv[1])
        result = sndr(2.0 * bits - 1.0, name=argv[2] if len(argv) == 3 else "blackman-harris")
    except SpectrumError as error:
        print(f"paisa_sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"tone_bin = {result['tone_bin']}")
    print(f"signal_bins = {result['signal_bins']}")
    print(f"noise_bins = {result['noise_bins']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
