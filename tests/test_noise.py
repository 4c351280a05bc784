import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from ngspice_batch import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from fft import RecordError  # noqa: E402
import noise  # noqa: E402
import noise_ac  # noqa: E402

SAMPLES = 512
CYCLES = 25
PERIOD = 50e-9
FIRST = 650.25e-9
SIGNAL = 0.5 ** 2 / 2
# 512 samples leave about 490 degrees of freedom in the noise, 0.28 dB rms
SPREAD_DB = 0.28


def record(rms, seed=7, harmonics=()):
    angle = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3
    values = 0.5 * np.sin(angle) + rms * np.random.default_rng(seed).standard_normal(SAMPLES)
    for order, level in harmonics:
        values += 0.5 * 10 ** (level / 20) * np.sin(order * angle + 0.4)
    return values


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="noise-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def write(self, values, samples=SAMPLES):
        # each sample held over the slot that ends at its read, on a 1 ns grid
        times = np.arange(0.25e-9, FIRST + (len(values) - 1) * PERIOD + 0.5e-9, 1e-9)
        slot = np.clip(np.ceil((times - FIRST) / PERIOD - 1e-9).astype(int), 0, len(values) - 1)
        lines = ["time out idd"] + [f"{time:.9e} {value:.17g} 2.5e-3" for time, value in zip(times, values[slot])]
        (self.folder / "tone.dat").write_text("\n".join(lines) + "\n")
        (self.folder / "run.log").write_text(f"read_first = {FIRST:e}\nread_period = {PERIOD:g}\n"
                                             f"samples = {float(samples):e}\ncycles = {CYCLES}\n")

    def measure(self):
        with contextlib.redirect_stderr(io.StringIO()):
            return noise.measure(self.folder)

    def test_known_noise(self):
        for rms in (100e-6, 180e-6):
            with self.subTest(rms=rms):
                self.write(record(rms))
                figures = self.measure()
                self.assertAlmostEqual(figures["snr_db"], 10 * math.log10(SIGNAL / rms ** 2), delta=3 * SPREAD_DB)
                self.assertAlmostEqual(figures["noise_uv"], rms * 1e6, delta=0.1 * rms * 1e6)

    def test_harmonics_are_left_out(self):
        self.write(record(100e-6))
        clean = self.measure()["snr_db"]
        self.write(record(100e-6, harmonics=((2, -60), (3, -55), (9, -70))))
        self.assertAlmostEqual(self.measure()["snr_db"], clean, delta=0.02)

    def test_spread_over_seeds(self):
        readings = [noise.snr(record(100e-6, seed=seed), CYCLES)["snr_db"] for seed in range(200)]
        self.assertAlmostEqual(np.mean(readings), 10 * math.log10(SIGNAL / 1e-8), delta=0.1)
        self.assertLess(np.std(readings), SPREAD_DB + 0.05)

    def test_missing_and_garbled_inputs_fail(self):
        self.write(record(100e-6))
        (self.folder / "tone.dat").unlink()
        with self.assertRaisesRegex(RecordError, "tone.dat"):
            self.measure()
        self.write(record(100e-6))
        (self.folder / "run.log").unlink()
        with self.assertRaisesRegex(RecordError, "run.log"):
            self.measure()
        self.write(record(100e-6))
        lines = (self.folder / "tone.dat").read_text().splitlines()
        lines[2000] = lines[2000].replace("e-", "x-", 1)
        (self.folder / "tone.dat").write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(RecordError, "line 2001"):
            self.measure()

    def test_record_one_sample_short_fails(self):
        self.write(record(100e-6)[:-1], samples=SAMPLES)
        with self.assertRaisesRegex(RecordError, "reads"):
            self.measure()


class Terms(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="noise-ac-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def write(self, name, lines):
        (self.folder / name).write_text("\n".join(lines) + "\n")

    def test_groups_flicker_and_negative_shares(self):
        device = "onoise_total.m.xota.xin.xma.msky130_fd_pr__nfet_g5v0d10v5"
        switch = "onoise_total.m.xs1p.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5"
        lines = ["onoise_total = 1e-4", f"{device} = 8e-5", f"{device}.id = 7e-5", f"{device}.1overf = 3e-5",
                 f"{switch} = -nan", f"{switch}.id = -nan", "onoise_total_rs1p = 2e-5",
                 "onoise_total_rs1p_thermal = 2e-5", "onoise_total_rs1p_1overf = 0"]
        self.write("noise.txt", lines)
        thermal, flicker, void = noise_ac.split(noise_ac.read_totals(self.folder / "noise.txt"))
        self.assertAlmostEqual(thermal["ota"], 6.4e-9 - 9e-10)
        self.assertAlmostEqual(flicker["ota"], 9e-10)
        self.assertAlmostEqual(thermal["s1"], 4e-10)
        self.assertEqual(void, [switch])

    def test_missing_and_garbled_inputs_fail(self):
        with self.assertRaisesRegex(noise_ac.RecordError, "no noise record"):
            noise_ac.measure(self.folder)
        self.write("noise.txt", ["onoise_total = 1e-4", "onoise_total_rs1p = two"])
        with self.assertRaisesRegex(noise_ac.RecordError, "line 2"):
            noise_ac.read_totals(self.folder / "noise.txt")
        self.write("noise.txt", ["inoise_total = 1e-4"])
        with self.assertRaisesRegex(noise_ac.RecordError, "no onoise_total"):
            noise_ac.read_totals(self.folder / "noise.txt")


if __name__ == "__main__":
    unittest.main()
