import math
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sndr.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import make_streams as streams  # noqa: E402
import sndr  # noqa: E402

# A 16,384-point estimate scatters by about 0.9 dB rms (white) and 1.3 dB rms (shaped) over
# noise draws. The committed streams land within 0.6 dB of the closed form and are held to 1 dB,
# and the mean noise power of 64 fresh draws, with at most 0.2 dB rms of scatter, to 0.5 dB.
TOLERANCE_DB = 1.0
MEAN_TOLERANCE_DB = 0.5
DRAWS = 64
BIN_HZ = streams.FS / streams.LENGTH


def expected_figures():
    figures = {}
    for line in (CASES / "sndr_expected.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, sndr_db, signal_dbfs, tone_hz, tone_dbfs = line.split()
        tone = None if tone_hz == "-" else (float(tone_hz), float(tone_dbfs))
        figures[name] = (float(sndr_db), float(signal_dbfs), tone)
    return figures


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.expected = expected_figures()

    def check_stream(self, name):
        sndr_db, signal_dbfs, _ = self.expected[name]
        return self.check_stream_at(name, streams.SIGNAL_BIN)

    def check_stream_at(self, name, signal_bin):
        sndr_db, signal_dbfs, _ = self.expected[name]
        result = sndr.measure(CASES / name)
        self.assertLess(abs(result.sndr_db - sndr_db), TOLERANCE_DB)
        self.assertLess(abs(result.signal_dbfs - signal_dbfs), 0.1)
        self.assertLess(abs(result.signal_hz - signal_bin * BIN_HZ), BIN_HZ / 2)
        return result

    def test_white(self):
        self.check_stream("sndr_white.txt")

    def test_shaped(self):
        self.check_stream("sndr_shaped.txt")

    def test_harmonic_counts_as_distortion(self):
        result = self.check_stream("sndr_harmonic.txt")
        tone_hz, tone_dbfs = self.expected["sndr_harmonic.txt"][2]
        frequency, level = result.tones[0]
        self.assertLess(abs(frequency - tone_hz), BIN_HZ / 2)
        self.assertLess(abs(level - tone_dbfs), TOLERANCE_DB)
        self.assertEqual(len(result.tones), sndr.TONE_COUNT)
        levels = [level for _, level in result.tones]
        self.assertEqual(levels, sorted(levels, reverse=True))

    def test_off_bin_signal(self):
        signal = streams.sine(streams.AMPLITUDE, streams.SIGNAL_BIN + 0.37)
        result = sndr.estimate(signal + streams.white_noise(np.random.default_rng(1)))
        self.assertLess(abs(result.sndr_db - self.expected["sndr_white.txt"][0]), TOLERANCE_DB)
        self.assertLess(abs(result.signal_dbfs - self.expected["sndr_white.txt"][1]), 0.1)

    def test_off_bin_stream(self):
        result = self.check_stream_at("sndr_off_bin.txt", streams.OFF_BIN)
        self.assertGreater(result.sndr_db, 95.0)

    def test_off_bin_mean_of_draws(self):
        # tones between bins at 100 dB: the mean noise power must not carry the window's leakage
        power = streams.signal_power() / 10 ** (streams.OFF_BIN_SNDR_DB / 10)
        for offset in (0.5, 0.37):
            with self.subTest(offset=offset):
                signal = streams.sine(streams.AMPLITUDE, streams.SIGNAL_BIN + offset)
                measured = []
                for seed in range(2000, 2000 + DRAWS // 2):
                    noise = np.random.default_rng(seed).normal(0.0, streams.off_bin_sigma(), streams.LENGTH)
                    result = sndr.estimate(signal + noise)
                    measured.append(10 ** (result.noise_dbfs / 10) * sndr.FULL_SCALE_POWER)
                error = 10 * math.log10(np.mean(measured) / power)
                self.assertLess(abs(error), MEAN_TOLERANCE_DB)

    def test_dc_offset_ignored(self):
        samples = sndr.read_stream(CASES / "sndr_white.txt")
        plain = sndr.estimate(samples)
        offset = sndr.estimate(samples + 0.05)
        self.assertLess(abs(offset.sndr_db - plain.sndr_db), 0.01)

    def test_white_noise_level(self):
        result = sndr.measure(CASES / "sndr_white.txt")
        noise_dbfs = 10 * math.log10(streams.white_noise_power() / sndr.FULL_SCALE_POWER)
        self.assertLess(abs(result.noise_dbfs - noise_dbfs), TOLERANCE_DB)

    def test_mean_of_draws(self):
        signal = streams.sine(streams.AMPLITUDE, streams.SIGNAL_BIN)
        for noise, power in ((streams.white_noise, streams.white_noise_power()),
                             (streams.shaped_noise, streams.shaped_noise_power())):
            with self.subTest(noise=noise.__name__):
                measured = []
                for seed in range(1000, 1000 + DRAWS):
                    result = sndr.estimate(signal + noise(np.random.default_rng(seed)))
                    measured.append(10 ** (result.noise_dbfs / 10) * sndr.FULL_SCALE_POWER)
                error = 10 * math.log10(np.mean(measured) / power)
                self.assertLess(abs(error), MEAN_TOLERANCE_DB)


class Harmonics(unittest.TestCase):
    def test_third_harmonic_sum(self):
        # the sum holds the white noise of its 30 bins, 2 x 15 around bins 46 and 69
        result = sndr.measure(CASES / "sndr_harmonic.txt")
        noise = streams.WHITE_SIGMA ** 2 * 30 / (streams.LENGTH / 2)
        bound = 10 * math.log10((streams.harmonic_power() + noise) / sndr.FULL_SCALE_POWER)
        self.assertLess(abs(result.harmonics_dbfs - bound), TOLERANCE_DB)
        self.assertEqual([order for order, _, _ in result.harmonics], [2, 3])
        self.assertLess(abs(result.harmonics[1][1] - 3 * streams.SIGNAL_BIN * BIN_HZ), BIN_HZ / 2)

    def test_second_and_third_in_both_orders(self):
        rng = np.random.default_rng(9)
        noise = streams.white_noise(rng) * 0.01
        signal = streams.sine(streams.AMPLITUDE, streams.SIGNAL_BIN)
        for second, third in ((1e-3, 1e-4), (1e-4, 1e-3)):
            with self.subTest(second=second):
                samples = (signal + streams.sine(second, 2 * streams.SIGNAL_BIN)
                           + streams.sine(third, 3 * streams.SIGNAL_BIN) + noise)
                result = sndr.estimate(samples)
                levels = {order: level for order, _, level in result.harmonics}
                self.assertLess(abs(levels[2] - 20 * math.log10(second)), 0.1)
                self.assertLess(abs(levels[3] - 20 * math.log10(third)), 0.1)
                total = 10 * math.log10((second ** 2 + third ** 2) / 2 / sndr.FULL_SCALE_POWER)
                self.assertLess(abs(result.harmonics_dbfs - total), 0.1)

    def test_none_in_band(self):
        # a signal above half the band has no harmonic inside it, and the report leaves the line out
        samples = streams.sine(streams.AMPLITUDE, 60) + streams.white_noise(np.random.default_rng(10))
        result = sndr.estimate(samples)
        self.assertIsNone(result.harmonics_dbfs)
        self.assertNotIn("harmonics_dbfs", sndr.report(result))

    def test_report_line(self):
        completed = run_script(CASES / "sndr_harmonic.txt")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        result = sndr.measure(CASES / "sndr_harmonic.txt")
        self.assertIn(f"harmonics_dbfs = {result.harmonics_dbfs:.2f}\n", completed.stdout)


class Sensitivity(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.expected = expected_figures()

    def test_wrong_band_is_caught(self):
        for name in ("sndr_white.txt", "sndr_shaped.txt"):
            with self.subTest(stream=name):
                result = sndr.measure(CASES / name, band=100e3)
                self.assertGreater(abs(result.sndr_db - self.expected[name][0]), TOLERANCE_DB)

    def test_signal_bin_as_noise_is_caught(self):
        # a lobe of 2 bins either side leaves the outer bins of the coherent sine in the noise
        for name in ("sndr_white.txt", "sndr_shaped.txt"):
            with self.subTest(stream=name), mock.patch.object(sndr, "LOBE_BINS", 2):
                result = sndr.measure(CASES / name)
                self.assertGreater(abs(result.sndr_db - self.expected[name][0]), TOLERANCE_DB)

    def test_leaky_window_is_caught(self):
        # the 4-term window with its 4-bin lobe reads the tone between bins 10 dB or more low
        leaky = {"BLACKMAN_HARRIS": (0.35875, 0.48829, 0.14128, 0.01168), "LOBE_BINS": 4, "DC_BINS": 4}
        with mock.patch.multiple(sndr, **leaky):
            result = sndr.measure(CASES / "sndr_off_bin.txt")
        self.assertLess(result.sndr_db, self.expected["sndr_off_bin.txt"][0] - 10.0)

    def test_signal_picked_in_both_orders(self):
        rng = np.random.default_rng(7)
        noise = streams.white_noise(rng)
        for large, small in ((23, 61), (61, 23)):
            with self.subTest(signal_bin=large):
                samples = streams.sine(0.5, large) + streams.sine(0.01, small) + noise
                result = sndr.estimate(samples)
                self.assertLess(abs(result.signal_hz - large * BIN_HZ), BIN_HZ / 2)
                self.assertLess(abs(result.tones[0][0] - small * BIN_HZ), BIN_HZ / 2)
                self.assertLess(abs(result.tones[0][1] - 20 * math.log10(0.01)), TOLERANCE_DB)


class Refusal(unittest.TestCase):
    def check_refused(self, path, message, **options):
        with self.assertRaises(sndr.StreamError) as caught:
            sndr.measure(path, **options)
        self.assertIn(message, str(caught.exception))
        arguments = [path] + [f"--{key}={value}" for key, value in options.items()]
        completed = run_script(*arguments)
        self.assertNotEqual(completed.returncode, 0)
        self.assertIn(message, completed.stderr)
        self.assertNotIn("sndr_db", completed.stdout)

    def test_garbled(self):
        self.check_refused(CASES / "sndr_garbled.txt", "line 4002")

    def test_empty(self):
        self.check_refused(CASES / "sndr_empty.txt", "no samples")

    def test_missing(self):
        self.check_refused(CASES / "sndr_missing.txt", "No such file")

    def test_no_signal(self):
        self.check_refused(CASES / "sndr_noise_only.txt", "no clear in-band signal")

    def test_too_few_samples(self):
        self.check_refused(CASES / "sndr_white.txt", "at least 1024", skip=streams.LENGTH - 1000)

    def test_too_few_band_bins(self):
        self.check_refused(CASES / "sndr_white.txt", "at least 32", skip=streams.LENGTH - 4096)

    def test_skip_past_the_end(self):
        self.check_refused(CASES / "sndr_white.txt", "0 samples", skip=streams.LENGTH + 1)

    def test_non_finite(self):
        for text in ("nan", "inf", "-inf"):
            with self.subTest(text=text), self.assertRaises(sndr.StreamError):
                sndr.parse_lines(["0.5", text, "0.5"])

    def test_blank_line(self):
        with self.assertRaises(sndr.StreamError):
            sndr.parse_lines(["0.5", "", "0.5"])

    def test_header_only_first(self):
        with self.assertRaises(sndr.StreamError):
            sndr.parse_lines(["0.5", "level x1 x2 q u", "0.5"])


class Reading(unittest.TestCase):
    def test_first_column(self):
        lines = ["# model stream", "level x1 x2 q u", "0.5 0.01 0.02 0.6 0.5", "-1 0 0 -0.9 -0.5", "0"]
        self.assertEqual(list(sndr.parse_lines(lines)), [0.5, -1.0, 0.0])

    def test_skip_drops_the_start(self):
        samples = sndr.read_stream(CASES / "sndr_white.txt")
        start = np.full(512, 1.0)
        direct = sndr.estimate(samples)
        skipped = sndr.estimate(np.concatenate([start, samples]), skip=512)
        self.assertAlmostEqual(direct.sndr_db, skipped.sndr_db, places=9)


class CommandLine(unittest.TestCase):
    def test_report(self):
        completed = run_script(CASES / "sndr_harmonic.txt")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        figures = {}
        for line in completed.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        result = sndr.measure(CASES / "sndr_harmonic.txt")
        self.assertAlmostEqual(figures["sndr_db"], result.sndr_db, places=2)
        self.assertAlmostEqual(figures["signal_dbfs"], result.signal_dbfs, places=2)
        rows = completed.stdout.split("(dBFS)\n", 1)[1].split("\n")
        self.assertEqual(len([row for row in rows if row.strip()]), sndr.TONE_COUNT)

    def test_png(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spectrum.png"
            completed = run_script(CASES / "sndr_shaped.txt", "--png", path)
            self.assertEqual(completed.returncode, 0, completed.stderr)
            data = path.read_bytes()
        self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
        width, height = struct.unpack(">II", data[16:24])
        self.assertEqual((width, height), (800, 500))
        self.assertLess(len(data), 100_000)

    def test_import_leaves_matplotlib_out(self):
        code = ("import sys; sys.path.insert(0, sys.argv[1]); import sndr; "
                "sys.exit('matplotlib' in sys.modules)")
        completed = subprocess.run([sys.executable, "-c", code, str(SCRIPT.parent)],
                                   capture_output=True, text=True, timeout=60)
        self.assertEqual(completed.returncode, 0, completed.stderr)


if __name__ == "__main__":
    unittest.main()
