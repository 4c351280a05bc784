import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from ngspice_batch import ROOT, run

sys.path.insert(0, str(ROOT / "benches"))
from fft import RecordError, bins, decibels, measure  # noqa: E402

SCRIPT = ROOT / "benches" / "fft.py"
FORMS = ((64, 3), (256, 13))
GRID = 1e-9
PERIOD = 50
FIRST = 600
IDD = 2.5e-3
# rounding in the double-precision transform leaves an empty bin near -280 dB
EMPTY = -250


def tone(samples, cycles, harmonics=None, amplitude=0.5):
    """Samples of a coherent tone with harmonics given as {order: dBc}."""
    angle = 2 * math.pi * cycles * np.arange(samples) / samples + 0.3
    values = amplitude * np.sin(angle)
    for order, level in (harmonics or {}).items():
        values += amplitude * 10 ** (level / 20) * np.sin(order * angle + 0.7 * order)
    return values


def alternating(values, mismatch):
    gains = np.where(np.arange(len(values)) % 2 == 0, 1 + mismatch / 2, 1 - mismatch / 2)
    return values * gains


def duplicated(values):
    copy = values.copy()
    copy[1::2] = values[0::2]
    return copy


def ripple(level):
    """Supply current on the 1 ns grid: 10 mA during the lead-in, then level
    with a 0.5 mA clock ripple that averages to nothing over whole slots."""
    def current(index):
        slot = 2 * math.pi * (index - (FIRST - PERIOD)) / PERIOD
        return np.where(index < FIRST - PERIOD, 10e-3, level + 0.5e-3 * np.sin(slot))
    return current


def log_text(samples, cycles, first=FIRST * GRID, period=PERIOD * GRID):
    # read_first and samples as ngspice's print writes them, the others as echo does
    return (f"read_first = {first:e}\nread_period = {period:g}\n"
            f"samples = {float(samples):e}\ncycles = {cycles}\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="fft-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def write(self, values, cycles, current=None, short=0, start=0):
        """tone.dat holding each sample from the end of the slot before its
        read instant up to the read, as the merged output does, on a 1 ns
        grid with the reads on grid points, and run.log."""
        samples = len(values)
        index = np.arange(start, FIRST + (samples - 1 - short) * PERIOD + 1)
        slot = np.clip(-((FIRST - index) // PERIOD), 0, samples - 1)
        idd = current(index) if current else np.full(len(index), IDD)
        self.write_raw(index * GRID, values[slot], idd)
        (self.folder / "run.log").write_text(log_text(samples, cycles))

    def write_raw(self, times, out, idd, header="time out idd"):
        lines = [header] + [f"{time:.9e} {value:.17g} {current:.17g}" for time, value, current in zip(times, out, idd)]
        (self.folder / "tone.dat").write_text("\n".join(lines) + "\n")

    def measure(self, values, cycles, **options):
        self.write(values, cycles, **options)
        with contextlib.redirect_stderr(io.StringIO()):
            return measure(self.folder)


class Bins(unittest.TestCase):
    def test_bins_of_both_forms(self):
        self.assertEqual(bins(64, 3), ({2: 6, 3: 9, 4: 12, 5: 15, 6: 18, 7: 21, 8: 24, 9: 27}, 29))
        self.assertEqual(bins(256, 13), ({2: 26, 3: 39, 4: 52, 5: 65, 6: 78, 7: 91, 8: 104, 9: 117}, 115))

    def test_harmonic_on_dc_fundamental_or_spur_fails(self):
        for samples, cycles, place in ((6, 1, "DC"), (10, 3, "the fundamental"), (12, 5, "the spur bin")):
            with self.subTest(samples=samples, cycles=cycles):
                with self.assertRaisesRegex(RecordError, place):
                    bins(samples, cycles)

    def test_unusable_record_lengths_fail(self):
        for samples, cycles in ((64, 6), (256, 26), (64, 32), (64, 33), (63, 2), (4, 1)):
            with self.subTest(samples=samples, cycles=cycles):
                with self.assertRaises(RecordError):
                    bins(samples, cycles)


class Decibels(unittest.TestCase):
    def test_exactly_empty_bins_read_300_db_with_a_note(self):
        for power, reference, value in ((0.0, 1.0, -300.0), (1.0, 0.0, 300.0), (1e-31, 1.0, -300.0)):
            with self.subTest(power=power, reference=reference):
                note = io.StringIO()
                with contextlib.redirect_stderr(note):
                    self.assertEqual(decibels("thd_db", power, reference), value)
                self.assertIn("empty bin", note.getvalue())
        self.assertAlmostEqual(decibels("thd_db", 1e-29, 1.0), -290.0, delta=1e-9)


class Distortion(Folder):
    def test_third_harmonic_at_minus_75_db(self):
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                figures = self.measure(tone(samples, cycles, {3: -75}), cycles)
                self.assertAlmostEqual(figures["thd_db"], -75, delta=0.01)
                self.assertAlmostEqual(figures["sndr_db"], 75, delta=0.01)
                self.assertLess(figures["spur_dbc"], EMPTY)

    def test_harmonic_that_folds(self):
        # 11 cycles in 64 samples: the third harmonic at bin 33 folds to bin 31
        self.assertEqual(bins(64, 11)[0][3], 31)
        figures = self.measure(tone(64, 11, {3: -75}), 11)
        self.assertAlmostEqual(figures["thd_db"], -75, delta=0.01)

    def test_harmonics_add_in_power_and_the_tenth_is_noise(self):
        # -76 dBc at the second and ninth make -72.99 dB, and -60 dBc at the tenth counts in sndr only
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                figures = self.measure(tone(samples, cycles, {2: -76, 9: -76, 10: -60}), cycles)
                self.assertAlmostEqual(figures["thd_db"], -76 + 10 * math.log10(2), delta=0.01)
                noise = 10 ** -6 + 2 * 10 ** -7.6
                self.assertAlmostEqual(figures["sndr_db"], -10 * math.log10(noise), delta=0.01)

    def test_just_past_and_just_inside_minus_70_db(self):
        for samples, cycles in FORMS:
            for level, miss in ((-69.95, True), (-70.05, False)):
                with self.subTest(samples=samples, level=level):
                    thd = self.measure(tone(samples, cycles, {3: level}), cycles)["thd_db"]
                    self.assertEqual(thd > -70, miss, thd)


class Spur(Folder):
    def test_alternating_gain_of_a_tenth_of_a_percent(self):
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                figures = self.measure(alternating(tone(samples, cycles), 0.001), cycles)
                self.assertAlmostEqual(figures["spur_dbc"], 20 * math.log10(0.001 / 2), delta=0.05)
                self.assertAlmostEqual(figures["spur_dbc"], -66.02, delta=0.05)
                self.assertLess(figures["thd_db"], EMPTY)

    def test_just_past_and_just_inside_minus_60_dbc(self):
        for samples, cycles in FORMS:
            for level, miss in ((-59.95, True), (-60.05, False)):
                with self.subTest(samples=samples, level=level):
                    mismatch = 2 * 10 ** (level / 20)
                    spur = self.measure(alternating(tone(samples, cycles), mismatch), cycles)["spur_dbc"]
                    self.assertEqual(spur > -60, miss, spur)

    def test_offset_mismatch_stays_out_of_the_spur_bin(self):
        # +-1 mV between the channels lands at fs/2
        samples, cycles = 256, 13
        offset = 1e-3 * (-1.0) ** np.arange(samples)
        figures = self.measure(tone(samples, cycles) + offset, cycles)
        self.assertLess(figures["spur_dbc"], EMPTY)
        self.assertAlmostEqual(figures["sndr_db"], 10 * math.log10(0.5 ** 2 / 4 / 1e-6), delta=0.01)


class RepeatedSamples(Folder):
    """Design review R2: with both channels on the same phases every odd
    sample repeats the even one before it."""

    def test_spur_is_the_image_of_the_hold(self):
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                spur = self.measure(duplicated(tone(samples, cycles)), cycles)["spur_dbc"]
                self.assertAlmostEqual(spur, 20 * math.log10(math.tan(math.pi * cycles / samples)), delta=0.001)
        # -15.87 dBc in the 256-point record
        self.assertAlmostEqual(spur, -15.9, delta=0.05)

    def test_no_harmonic_is_added(self):
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                self.assertLess(self.measure(duplicated(tone(samples, cycles)), cycles)["thd_db"], EMPTY)

    def test_thd_moves_by_the_droop_of_the_hold(self):
        # Repeating samples scales bin b by |cos(pi b/N)| and adds its image
        # at N/2 - b, which no harmonic bin shares.  No harmonic content is
        # added, but the third harmonic droops more than the fundamental, so
        # THD falls by 0.78 dB (64 points) and 0.92 dB (256 points), more than
        # the 0.1 dB within which the review expected it unchanged.
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                values = tone(samples, cycles, {3: -75})
                plain = self.measure(values, cycles)["thd_db"]
                repeated = self.measure(duplicated(values), cycles)["thd_db"]
                theta = math.pi * cycles / samples
                droop = 20 * math.log10(abs(math.cos(3 * theta) / math.cos(theta)))
                self.assertAlmostEqual(repeated - plain, droop, delta=0.001)
                self.assertLess(droop, -0.7)


class Current(Folder):
    def test_mean_over_the_read_span_without_the_lead_in(self):
        figures = self.measure(tone(64, 3), 3, current=ripple(2.6e-3))
        self.assertAlmostEqual(figures["idd_ma"], 2.6, delta=1e-9)

    def test_just_past_and_just_inside_3_ma(self):
        for level, miss in ((3.001e-3, True), (2.999e-3, False)):
            with self.subTest(level=level):
                idd = self.measure(tone(64, 3), 3, current=ripple(level))["idd_ma"]
                self.assertEqual(idd > 3, miss, idd)

    def test_uneven_points_and_span_ends_between_them(self):
        # a ramp on 0.7 ns steps averages to its value at the middle of the span
        times = np.arange(0, 4.0e-6, 0.7e-9)
        out = 0.5 * np.sin(2 * math.pi * 0.9375e6 * times)
        idd = 1e-3 + 200 * times
        self.write_raw(times, out, idd)
        (self.folder / "run.log").write_text(log_text(64, 3, first=600.25e-9))
        middle = (600.25e-9 - 50e-9 + 600.25e-9 + 63 * 50e-9) / 2
        self.assertAlmostEqual(measure(self.folder)["idd_ma"], (1e-3 + 200 * middle) * 1e3, delta=1e-9)


class Failures(Folder):
    def assertFails(self, pattern=""):
        with self.assertRaisesRegex(RecordError, pattern):
            measure(self.folder)

    def test_record_one_sample_short(self):
        self.write(tone(256, 13), 13, short=1)
        self.assertFails("last read")

    def test_record_without_the_slot_before_the_first_read(self):
        self.write(tone(64, 3), 3, start=FIRST - PERIOD + 1)
        self.assertFails("one period before")

    def test_missing_files(self):
        for name in ("tone.dat", "run.log"):
            with self.subTest(name):
                self.write(tone(64, 3), 3)
                (self.folder / name).unlink()
                self.assertFails(name)

    def test_garbled_record(self):
        cases = {
            "garbled value": "time out idd\n0 0.1 1e-3\n1e-9 x 1e-3\n",
            "short line": "time out idd\n0 0.1 1e-3\n1e-9 0.1\n",
            "not finite": "time out idd\n0 0.1 1e-3\n1e-9 nan 1e-3\n",
            "no idd column": "time out other\n0 0.1 1e-3\n1e-9 0.1 1e-3\n",
            "two out columns": "time out out idd\n0 0.1 0.1 1e-3\n1e-9 0.1 0.1 1e-3\n",
            "time repeats": "time out idd\n0 0.1 1e-3\n0 0.1 1e-3\n",
            "empty": "",
        }
        for label, text in cases.items():
            with self.subTest(label):
                self.write(tone(64, 3), 3)
                (self.folder / "tone.dat").write_text(text)
                self.assertFails()

    def test_garbled_line_in_a_long_record(self):
        self.write(tone(64, 3), 3)
        lines = (self.folder / "tone.dat").read_text().splitlines()
        fields = lines[1000].split()
        fields[1] = "0.49-1"
        lines[1000] = " ".join(fields)
        (self.folder / "tone.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("line 1001")

    def test_missing_repeated_and_garbled_keys(self):
        good = log_text(64, 3).splitlines()
        for key, line in zip(("read_first", "read_period", "samples", "cycles"), good):
            variants = {
                "missing": [other for other in good if other != line],
                "repeated": good + [line],
                "garbled": [other if other != line else f"{key} = sixty" for other in good],
            }
            for label, lines in variants.items():
                with self.subTest(key=key, case=label):
                    self.write(tone(64, 3), 3)
                    (self.folder / "run.log").write_text("\n".join(lines) + "\n")
                    self.assertFails(key)

    def test_record_lengths_that_cannot_be_read(self):
        for samples, cycles in ((64, 4), (256, 26), (64, 33)):
            with self.subTest(samples=samples, cycles=cycles):
                self.write(tone(samples, 3), 3)
                (self.folder / "run.log").write_text(log_text(samples, cycles))
                self.assertFails("cycles")
        for text in ("64.5", "0"):
            with self.subTest(samples=text):
                (self.folder / "run.log").write_text(log_text(64, 3).replace("6.400000e+01", text))
                self.assertFails("samples")

    def test_dead_output(self):
        self.write(np.zeros(64), 3)
        self.assertFails("fundamental")


class Script(Folder):
    def script(self):
        return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                              env={**os.environ, "SIGNOFF_DIR": str(self.folder)})

    def test_prints_four_figures(self):
        self.write(tone(64, 3, {2: -80, 3: -75}) + 1e-6 * np.cos(np.arange(64)), 3)
        done = self.script()
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [re.fullmatch(r"(\w+) = -?\d+\.\d{4}", line)[1] for line in done.stdout.splitlines()]
        self.assertEqual(names, ["thd_db", "spur_dbc", "sndr_db", "idd_ma"])
        self.assertEqual(done.stderr, "")

    def test_near_empty_bins_print_finite_figures(self):
        self.write(tone(64, 3), 3)
        done = self.script()
        self.assertEqual(done.returncode, 0, done.stderr)
        for line in done.stdout.splitlines():
            self.assertRegex(line, r"^\w+ = -?\d+\.\d{4}$")
            self.assertLessEqual(abs(float(line.split("=")[1])), 300)

    def test_failure_exits_non_zero_with_a_reason(self):
        self.write(tone(64, 3), 3)
        (self.folder / "run.log").unlink()
        done = self.script()
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertRegex(done.stderr, r"^fft: no run\.log")


class PolynomialSimulation(unittest.TestCase):
    def test_polynomial_source_in_ngspice_against_hand_values(self):
        # out = d + 0.002 d^2 + 0.016 d^3 for d = 0.5 V sin: fundamental
        # 0.5015 V, second 0.25 mV, third 0.5 mV, so thd -59.057 dB; idd
        # 3.3 V / 1.1 kOhm plus 2 mA/V^2 d^2, a mean of 3.25 mA
        amplitude, c2, c3 = 0.5, 0.002, 0.016
        fundamental = amplitude + 3 * c3 * amplitude ** 3 / 4
        harmonics = (c2 * amplitude ** 2 / 2) ** 2 + (c3 * amplitude ** 3 / 4) ** 2
        thd = 10 * math.log10(harmonics / fundamental ** 2)
        for samples, cycles in FORMS:
            with self.subTest(samples=samples):
                folder = Path(tempfile.mkdtemp(prefix="fft-"))
                self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
                frequency = cycles / samples * 20e6
                stop = 600.25e-9 + (samples - 1) * 50e-9
                deck = f"""tone through a polynomial source
vcm vcm 0 1.65
vinp inp vcm sin(0 0.25 {frequency} 0 0 20)
vinn inn vcm sin(0 -0.25 {frequency} 0 0 20)
boutp outp 0 v=1.65+((v(inp)-v(inn))+{c2}*(v(inp)-v(inn))^2+{c3}*(v(inp)-v(inn))^3)/2
boutn outn 0 v=1.65-((v(inp)-v(inn))+{c2}*(v(inp)-v(inn))^2+{c3}*(v(inp)-v(inn))^3)/2
vdd vdd 0 3.3
rload vdd 0 1.1k
bload vdd 0 i=2m*(v(inp)-v(inn))^2
.control
set wr_singlescale
set wr_vecnames
tran 0.2n {stop:.6e} 0 0.2n
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata tone.dat idd v(inp) out
let read_first = 600.25n
print read_first
echo "read_period = 50e-9"
let samples = {samples}
print samples
echo "cycles = {cycles}"
.endc
.end
"""
                (folder / "run.log").write_text(run(deck, folder=folder))
                figures = measure(folder)
                self.assertAlmostEqual(figures["thd_db"], thd, delta=0.001)
                self.assertAlmostEqual(figures["sndr_db"], -thd, delta=0.001)
                self.assertLess(figures["spur_dbc"], -100)
                self.assertAlmostEqual(figures["idd_ma"], 3.3 / 1.1 + 2 * amplitude ** 2 / 2, delta=1e-4)


if __name__ == "__main__":
    unittest.main()
