"""SNDR of a modulator output stream from a windowed periodogram.

The stream is windowed with the periodic 7-term Blackman-Harris window and
transformed in one FFT of all N samples left after the start-up, so the bin
width is fs/N. The one-sided power of bin k is 2 |X[k]|^2 / (N sum(w^2)).
With this scaling a sine of amplitude A sums to A^2/2 over its main lobe,
white noise of variance s^2 sums to s^2 over the whole spectrum, and a noise
bin holds the noise of ENBW = 2.632 bins. Powers in dBFS are referred to
A^2/2 with A = 1.0.

A tone at an exact bin frequency fills that bin and 6 either side, and any
other tone fills no more than 7 either side of its largest bin. Beyond that
the window leaks less than -160 dBc into the band wherever the tone lies
between bins, so the signal needs no integer count of cycles. The 4-term
window used before leaked -85 dBc there, which read 6.5 dB low at a true
SNDR of 90 dB. Bins are assigned as follows, with kB = floor(band N / fs)
the last bin inside the band.

* Bins 0 to 6 hold any DC offset of the stream, which is always an exact bin
  frequency, and are left out of both signal and noise.
* The signal is the largest bin from 7 to kB together with the 7 bins either
  side of it (15 bins).
* The noise is every other bin from 7 to kB, so harmonics and spurs count as
  distortion. The bins left out (the DC bins and the signal bins inside the
  band) are then filled with the mean of the nearest 8 noise bins on each
  side of them. Without the fill a 16,384-point spectrum in a 200 kHz band
  would lose 22 of its 82 noise bins and read 1.4 dB high on white noise.
* The harmonics are the 15 bins around each multiple of the signal
  frequency from the second up that lies inside the band, signal and DC
  bins left out. Their sum holds the noise in those bins too, so it is an
  upper bound. It is printed only when a harmonic lies in the band.

A stream is refused when fewer than 1024 samples remain, when the band spans
fewer than 32 bins, or when the signal is less than 10 dB above the noise and
distortion, because the largest bin may then be a noise peak.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

BLACKMAN_HARRIS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                   0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE_BINS = 7
DC_BINS = 7
FILL_BINS = 8
MIN_SAMPLES = 1024
MIN_BAND_BINS = 32
MIN_SNDR_DB = 10.0
FULL_SCALE_POWER = 0.5
TONE_COUNT = 5

HEADER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class StreamError(ValueError):
    pass


@dataclass
class Result:
    sndr_db: float
    signal_dbfs: float
    signal_hz: float
    noise_dbfs: float
    harmonics_dbfs: float
    harmonics: list
    tones: list
    frequencies: np.ndarray
    power: np.ndarray
    band: float
    fs: float
    length: int


def parse_lines(lines, name="stream"):
    """First column of each line. Lines starting with # are comments, and a
    first data line of column names (such as 'level x1 x2 q u') is a header."""
    values = []
    header_allowed = True
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            continue
        fields = text.split()
        if not fields:
            raise StreamError(f"{name}: line {number} is empty")
        if header_allowed and all(HEADER.fullmatch(field) for field in fields):
            header_allowed = False
            continue
        header_allowed = False
        try:
            value = float(fields[0])
        except ValueError:
            raise StreamError(f"{name}: line {number}: '{fields[0]}' is not a number") from None
        if not math.isfinite(value):
            raise StreamError(f"{name}: line {number}: '{fields[0]}' is not a finite number")
        values.append(value)
    if not values:
        raise StreamError(f"{name}: no samples")
    return np.array(values)


def read_stream(path):
    try:
        with open(path) as handle:
            return parse_lines(handle, str(path))
    except OSError as error:
        raise StreamError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StreamError(f"{path}: not a text file") from None


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    window = np.zeros(length)
    for order, coefficient in enumerate(BLACKMAN_HARRIS):
        window += (-1) ** order * coefficient * np.cos(order * phase)
    return window


def periodogram(samples):
    window = blackman_harris(len(samples))
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (len(samples) * np.sum(window ** 2))


def dbfs(power):
    return 10 * math.log10(max(power, 1e-300) / FULL_SCALE_POWER)


def fill_mean(power, noise, start, stop):
    """Mean of the noise bins nearest to the run start..stop-1 on each side."""
    below = [k for k in range(start - 1, -1, -1) if noise[k]][:FILL_BINS]
    above = [k for k in range(stop, len(noise)) if noise[k]][:FILL_BINS]
    neighbours = below + above
    if not neighbours:
        raise StreamError("no noise bins beside an excluded run of bins")
    return float(np.mean(power[neighbours]))


def largest_tones(power, candidates, fs, length, count):
    """Tones at the largest candidate bins, each summed over the candidates
    within its main lobe, in falling order of level."""
    tones = []
    free = candidates.copy()
    while len(tones) < count and free.any():
        peak = int(np.argmax(np.where(free, power, -1.0)))
        lobe = np.zeros_like(free)
        lobe[max(peak - LOBE_BINS, 0):peak + LOBE_BINS + 1] = True
        lobe &= candidates
        total = float(np.sum(power[lobe]))
        centre = float(np.sum(np.flatnonzero(lobe) * power[lobe]) / total) if total > 0 else peak
        tones.append((centre * fs / length, dbfs(total)))
        free &= ~lobe
    return sorted(tones, key=lambda tone: -tone[1])


def harmonic_tones(power, allowed, signal_centre, edge, fs, length):
    """In-band harmonics of the signal, each the sum of the allowed bins within
    the main lobe of its nearest bin."""
    tones = []
    order = 2
    while order * signal_centre <= edge:
        centre = int(round(order * signal_centre))
        lobe = np.zeros_like(allowed)
        lobe[max(centre - LOBE_BINS, 0):centre + LOBE_BINS + 1] = True
        lobe &= allowed
        tones.append((order, order * signal_centre * fs / length, float(np.sum(power[lobe]))))
        order += 1
    return tones


def estimate(samples, fs=40e6, band=200e3, skip=0):
    if fs <= 0 or band <= 0 or band >= fs / 2:
        raise StreamError(f"band {band:g} Hz does not fit a clock of {fs:g} Hz")
    if skip < 0:
        raise StreamError(f"skip {skip} is negative")
    samples = np.asarray(samples, dtype=float)[skip:]
    length = len(samples)
    if length < MIN_SAMPLES:
        raise StreamError(f"{length} samples after skipping {skip}, at least {MIN_SAMPLES} needed")
    edge = int(math.floor(band * length / fs))
    if edge + 1 < MIN_BAND_BINS:
        raise StreamError(f"{length} samples give {edge + 1} bins up to {band:g} Hz, "
                          f"at least {MIN_BAND_BINS} needed")

    power = periodogram(samples)
    bins = np.arange(len(power))

    # signal bins
    search = power.copy()
    search[:DC_BINS] = -1.0
    search[edge + 1:] = -1.0
    peak = int(np.argmax(search))
    low, high = max(peak - LOBE_BINS, 0), peak + LOBE_BINS
    signal_bins = (bins >= low) & (bins <= high)
    signal = float(np.sum(power[signal_bins]))
    signal_hz = 0.0
    if signal > 0:
        signal_hz = float(np.sum(bins[signal_bins] * power[signal_bins]) / signal * fs / length)

    # noise bins and the fill of the excluded runs
    in_band = bins <= edge
    excluded = in_band & ((bins < DC_BINS) | signal_bins)
    noise = in_band & ~excluded
    noise_power = float(np.sum(power[noise]))
    filled = 0.0
    for start, stop in ((0, DC_BINS), (max(low, DC_BINS), min(high, edge) + 1)):
        if start < stop:
            count = int(np.sum(excluded[start:stop]))
            filled += count * fill_mean(power, noise, start, stop)
    noise_power += filled

    if noise_power <= 0 or signal <= 0:
        raise StreamError("no clear in-band signal (the in-band spectrum is empty)")
    sndr = 10 * math.log10(signal / noise_power)
    if sndr < MIN_SNDR_DB:
        raise StreamError(f"no clear in-band signal: the largest in-band tone, at {signal_hz:.0f} Hz, "
                          f"gives an SNDR of {sndr:.1f} dB, below the {MIN_SNDR_DB:g} dB that marks a signal")

    harmonics = harmonic_tones(power, noise, signal_hz * length / fs, edge, fs, length)
    harmonics_dbfs = dbfs(sum(level for _, _, level in harmonics)) if harmonics else None
    tones = largest_tones(power, noise, fs, length, TONE_COUNT)
    return Result(sndr, dbfs(signal), signal_hz, dbfs(noise_power), harmonics_dbfs,
                  [(order, frequency, dbfs(level)) for order, frequency, level in harmonics], tones,
                  bins * fs / length, power, band, fs, length)


def measure(path, fs=40e6, band=200e3, skip=0):
    samples = read_stream(path)
    try:
        return estimate(samples, fs, band, skip)
    except StreamError as error:
        raise StreamError(f"{path}: {error}") from None


def report(result):
    lines = [
        f"sndr_db = {result.sndr_db:.2f}",
        f"signal_dbfs = {result.signal_dbfs:.2f}",
        f"signal_hz = {result.signal_hz:.0f}",
        f"noise_dbfs = {result.noise_dbfs:.2f}",
    ]
    if result.harmonics_dbfs is not None:
        lines.append(f"harmonics_dbfs = {result.harmonics_dbfs:.2f}")
        lines += [f"harmonic {order} at {frequency:.0f} Hz: {level:.2f} dBFS"
                  for order, frequency, level in result.harmonics]
    lines += [
        "",
        "largest in-band tones besides the signal",
        f"{'frequency (Hz)':>16} {'level (dBFS)':>14}",
    ]
    lines += [f"{frequency:16.0f} {level:14.2f}" for frequency, level in result.tones]
    return "\n".join(lines)


def plot(result, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # a full-scale sine peaks at 0 dBFS in this scale, so the floor reads per ENBW of 2.632 bins
    window = blackman_harris(result.length)
    enbw = len(window) * np.sum(window ** 2) / np.sum(window) ** 2
    level = 10 * np.log10(np.maximum(result.power * enbw / FULL_SCALE_POWER, 1e-30))
    frequencies = result.frequencies[1:]
    level = level[1:]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axvspan(frequencies[0], result.band, color="#e3eef8", zorder=0)
    axes.semilogx(frequencies, level, color="#1f4e79", linewidth=0.6)
    axes.axvline(result.band, color="#c0392b", linewidth=1.0, linestyle="--")
    axes.set_xlim(frequencies[0], result.fs / 2)
    axes.set_ylim(max(float(np.min(level)), -200.0) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title or f"SNDR {result.sndr_db:.1f} dB, signal {result.signal_dbfs:.1f} dBFS "
                   f"at {result.signal_hz / 1e3:.1f} kHz, band {result.band / 1e3:g} kHz")
    axes.grid(True, which="both", color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sndr.py", description=__doc__.split("\n")[0])
    parser.add_argument("stream", help="text file, one output level in full-scale units a line")
    parser.add_argument("--fs", type=float, default=40e6, help="clock in Hz (40e6)")
    parser.add_argument("--band", type=float, default=200e3, help="band edge in Hz (200e3)")
    parser.add_argument("--skip", type=int, default=0, help="start-up samples to drop (0)")
    parser.add_argument("--png", help="write a spectrum plot to this file")
    options = parser.parse_args(argv)

    try:
        result = measure(options.stream, options.fs, options.band, options.skip)
    except StreamError as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(report(result))
    if options.png:
        plot(result, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
