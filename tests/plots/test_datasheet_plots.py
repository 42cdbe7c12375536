import math
import os
import struct
import subprocess
import sys
import tempfile
import unittest

import numpy as np

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "doc", "plots", "datasheet_plots.py")
sys.path.insert(0, os.path.dirname(script))
import datasheet_plots  # noqa: E402


conversion_comments = ["run = signoff sim", "corner = tt", "iin = 1.5e-8", "figures = code=111, error_lsb=-1",
                       "schematic = necia_bias, necia_midrail"]


def sine_codes(amplitude, cycles, points=1024, phase=0.3):
    index = np.arange(points)
    return np.round(64 + amplitude * np.sin(2 * np.pi * cycles * index / points + phase))


def write(path, comments, rows):
    with open(path, "w") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        for row in rows:
            stream.write(" ".join(str(value) for value in row) + "\n")


def write_model_records(folder, frequency=29.748):
    inputs = np.linspace(-20, 20, 400)
    codes = np.clip(np.floor(64 + inputs / 0.3125), 0, 127).astype(int)
    write(os.path.join(folder, "model_ramp.txt"), ["corner = ss_cold"], zip(np.round(inputs, 4), codes))
    write(os.path.join(folder, "model_linearity.txt"), ["corner = ss_cold"],
          [(code, 0.1, -0.2) for code in range(1, 127)])
    write(os.path.join(folder, "model_single_ramp.txt"), ["corner = ss_cold"], zip(np.round(inputs, 4), codes))
    write(os.path.join(folder, "model_single_linearity.txt"), ["corner = ss_cold"],
          [(code, -0.15, 0.2) for code in range(1, 127)])
    write(os.path.join(folder, "model_sine.txt"),
          ["corner = ss_cold", f"frequency_hz = {frequency}", "sample_rate_hz = 1050.42", "sndr_db = 40.5"],
          enumerate(sine_codes(57.6, 29).astype(int)))


def write_conversion(folder, comments):
    times = np.arange(0, 200e-6, 0.5e-6)
    ready = 1.2 * (times >= 20e-6)
    valid = 1.2 * (times >= 150e-6)
    clamp = 1.2 * (times < 28e-6) + 1.2 * ((times >= 85e-6) & (times < 93e-6))
    strobe = 1.2 * ((np.abs(times - 85e-6) < 0.3e-6) | (np.abs(times - 150e-6) < 0.3e-6))
    node = 0.6 + 1e3 * np.maximum(times - 28e-6, 0) % 0.1
    hold = np.full(len(times), 0.6)
    names = ["time", "node", "hold", "vmid", "clamp", "dpm", "strobe", "ready", "valid"]
    rows = zip(times, node, hold, hold, clamp, 0 * times, strobe, ready, valid)
    write(os.path.join(folder, "conversion_tt.txt"), comments, [names, *rows])


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    return struct.unpack(">II", header[16:24])


def run(records, images, *plots):
    return subprocess.run([sys.executable, script, "--records", records, "--images", images, *plots],
                          capture_output=True, text=True)


class Spectrum(unittest.TestCase):
    def test_tone_level(self):
        level = datasheet_plots.spectrum_dbfs(sine_codes(57.6, 29))
        self.assertAlmostEqual(level[29], 20 * math.log10(0.9), delta=0.05)

    def test_half_scale(self):
        level = datasheet_plots.spectrum_dbfs(sine_codes(32, 29))
        self.assertAlmostEqual(level[29], 20 * math.log10(0.5), delta=0.05)

    def test_tone_in_its_own_bin(self):
        level = datasheet_plots.spectrum_dbfs(sine_codes(57.6, 31))
        self.assertEqual(int(np.argmax(level[1:])) + 1, 31)


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.records = os.path.join(self.folder.name, "records")
        self.images = os.path.join(self.folder.name, "images")
        os.makedirs(self.records)
        write_model_records(self.records)

    def tearDown(self):
        self.folder.cleanup()

    def test_model_plots_written(self):
        result = run(self.records, self.images, "transfer", "linearity", "spectrum")
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in ("transfer.png", "linearity.png", "spectrum.png"):
            path = os.path.join(self.images, name)
            self.assertEqual(png_size(path), (600, 400))
            self.assertLess(os.path.getsize(path), 100_000)

    def test_single_shot_plots_written(self):
        result = run(self.records, self.images, "transfer_single_shot", "linearity_single_shot")
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in ("transfer_single_shot.png", "linearity_single_shot.png"):
            self.assertEqual(png_size(os.path.join(self.images, name)), (600, 400))
        self.assertFalse(os.path.exists(os.path.join(self.images, "transfer.png")))

    def test_single_shot_missing_record_fails(self):
        os.remove(os.path.join(self.records, "model_single_linearity.txt"))
        result = run(self.records, self.images, "linearity_single_shot")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_missing_record_writes_nothing(self):
        os.remove(os.path.join(self.records, "model_sine.txt"))
        result = run(self.records, self.images, "transfer", "spectrum")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.images, "transfer.png")))

    def test_garbled_line_fails(self):
        with open(os.path.join(self.records, "model_ramp.txt"), "a") as stream:
            stream.write("12.5 1l2\n")
        result = run(self.records, self.images, "transfer")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not numbers", result.stderr)

    def test_short_linearity_fails(self):
        path = os.path.join(self.records, "model_linearity.txt")
        write(path, ["corner = ss_cold"], [(code, 0.1, -0.2) for code in range(1, 126)])
        result = run(self.records, self.images, "linearity")
        self.assertNotEqual(result.returncode, 0)

    def test_record_without_corner_fails(self):
        path = os.path.join(self.records, "model_linearity.txt")
        write(path, [], [(code, 0.1, -0.2) for code in range(1, 127)])
        result = run(self.records, self.images, "linearity")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("corner", result.stderr)

    def test_incoherent_sine_fails(self):
        write_model_records(self.records, frequency=30.0)
        result = run(self.records, self.images, "spectrum")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cycles", result.stderr)

    def test_old_picture_kept_on_failure(self):
        os.makedirs(self.images)
        path = os.path.join(self.images, "transfer.png")
        with open(path, "w") as stream:
            stream.write("earlier")
        with open(os.path.join(self.records, "model_sine.txt"), "a") as stream:
            stream.write("1024\n")
        result = run(self.records, self.images, "transfer", "spectrum")
        self.assertNotEqual(result.returncode, 0)
        with open(path) as stream:
            self.assertEqual(stream.read(), "earlier")

    def test_conversion_written(self):
        write_conversion(self.records, conversion_comments)
        result = run(self.records, self.images, "conversion")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(png_size(os.path.join(self.images, "conversion.png")), (600, 400))

    def test_conversion_without_netlists_fails(self):
        write_conversion(self.records, [line for line in conversion_comments if not line.startswith("schematic")])
        result = run(self.records, self.images, "conversion")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("schematic", result.stderr)

    def test_unknown_plot_fails(self):
        result = run(self.records, self.images, "bode")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
