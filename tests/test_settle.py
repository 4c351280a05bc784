import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from magic_batch import ROOT
from ngspice_batch import run

sys.path.insert(0, str(ROOT / "benches"))
from settle import RecordError, settle_ns, settle_time  # noqa: E402

STEP = 1e-11
EDGE = 100e-9


def one_pole(tau, final=1.0, start=0.0, edge=EDGE, end=EDGE + 60e-9):
    times, values = [], []
    count = round((end - start) / STEP)
    for index in range(count + 1):
        time = start + index * STEP
        rise = 0.0 if time < edge else 1 - math.exp(-(time - edge) / tau)
        times.append(time)
        values.append(final * rise)
    return times, values


def hand(tau, final=1.0):
    return tau * math.log(final * 4096)


class SettleTime(unittest.TestCase):
    def test_one_pole_against_hand_value(self):
        tau = 1.3e-9
        measured = settle_time(*one_pole(tau), EDGE, 1.0)
        self.assertAlmostEqual(measured, hand(tau), delta=0.02e-9)

    def test_just_past_and_just_inside_fifteen_ns(self):
        for target, above in ((15.05e-9, True), (14.95e-9, False)):
            with self.subTest(target=target):
                tau = target / math.log(4096)
                measured = settle_time(*one_pole(tau), EDGE, 1.0)
                self.assertEqual(measured > 15e-9, above, measured)

    def test_falling_step_and_offset_final_value(self):
        times, values = one_pole(1e-9, final=-0.5)
        values = [value + 1.65 for value in values]
        self.assertAlmostEqual(settle_time(times, values, EDGE, 1.15), hand(1e-9, 0.5), delta=0.02e-9)

    def test_unsettled_at_the_end_of_the_window_reads_the_window(self):
        # 5 ns of tau needs 41.6 ns, past the 40 ns window
        self.assertEqual(settle_time(*one_pole(5e-9), EDGE, 1.0), 40e-9)
        self.assertEqual(settle_time(*one_pole(5e-9), EDGE, 1.0, window=30e-9), 30e-9)

    def test_truncated_record_fails(self):
        with self.assertRaises(RecordError):
            settle_time(*one_pole(1e-9, end=EDGE + 20e-9), EDGE, 1.0)
        with self.assertRaises(RecordError):
            settle_time(*one_pole(1e-9, start=EDGE + 1e-9), EDGE, 1.0)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="settle-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def write(self, records, log):
        times = records[0][0]
        lines = ["time out"] + [f"{time:.6e} {value:.9e}" for time, value in zip(times, records[0][1])]
        (self.folder / "step.dat").write_text("\n".join(lines) + "\n")
        (self.folder / "run.log").write_text(log)

    def test_worst_edge_in_both_orders(self):
        # a slow edge at 100 ns and a fast one at 200 ns, then the other way round
        slow, fast = 1.5e-9, 0.8e-9
        for first, second in ((slow, fast), (fast, slow)):
            with self.subTest(first=first):
                times, one = one_pole(first, end=300e-9)
                _, two = one_pole(second, edge=200e-9, end=300e-9)
                values = [a if t < 200e-9 else 1.0 - b for t, a, b in zip(times, one, two)]
                self.write([(times, values)], "hold_edge = 1e-07\nfinal_value = 1\nhold_edge = 2e-07\nfinal_value = 0\n")
                self.assertAlmostEqual(settle_ns(self.folder), hand(slow) * 1e9, delta=0.03)

    def test_missing_and_garbled_inputs_fail(self):
        good = one_pole(1e-9)
        cases = {
            "no record": lambda: (self.folder / "step.dat").unlink(),
            "no log": lambda: (self.folder / "run.log").unlink(),
            "no edge": lambda: (self.folder / "run.log").write_text("final_value = 1\n"),
            "unpaired": lambda: (self.folder / "run.log").write_text("hold_edge = 1e-07\n"),
            "garbled log": lambda: (self.folder / "run.log").write_text("hold_edge = soon\nfinal_value = 1\n"),
            "garbled record": lambda: (self.folder / "step.dat").write_text("time out\n0 1\n1e-9 x\n"),
            "short line": lambda: (self.folder / "step.dat").write_text("time out\n0 1\n1e-9\n"),
            "no column": lambda: (self.folder / "step.dat").write_text("time other\n0 1\n1e-9 1\n"),
            "time backwards": lambda: (self.folder / "step.dat").write_text("time out\n0 1\n0 1\n"),
        }
        for label, damage in cases.items():
            with self.subTest(label):
                self.write([good], "hold_edge = 1e-07\nfinal_value = 1\n")
                damage()
                with self.assertRaises(RecordError):
                    settle_ns(self.folder)


class Channels(unittest.TestCase):
    """One record per judged edge, each judged up to its read edge, as the
    two-channel step testbench prints them."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="settle-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def write(self, taus, reads=(150e-9, 150e-9)):
        log = []
        for number, (tau, read) in enumerate(zip(taus, reads), start=1):
            times, values = one_pole(tau, final=1.0 if number % 2 else -1.0)
            lines = ["time out"] + [f"{time:.6e} {value:.9e}" for time, value in zip(times, values)]
            (self.folder / f"step_{number}.dat").write_text("\n".join(lines) + "\n")
            final = 1.0 if number % 2 else -1.0
            log += [f"hold_edge = {EDGE:g}", f"read_edge = {read:g}", f"final_value = {final:g}"]
        (self.folder / "run.log").write_text("\n".join(log) + "\n")

    def test_worst_channel_in_both_orders(self):
        slow, fast = 1.6e-9, 0.9e-9
        for taus in ((slow, fast), (fast, slow)):
            with self.subTest(taus=taus):
                self.write(taus)
                self.assertAlmostEqual(settle_ns(self.folder), hand(slow) * 1e9, delta=0.03)

    def test_read_edge_ends_the_window(self):
        # 1.6 ns of tau settles 13.3 ns after the edge: a read 10 ns after the edge cuts it short
        self.write((1.6e-9, 0.9e-9), reads=(EDGE + 10e-9, EDGE + 50e-9))
        self.assertAlmostEqual(settle_ns(self.folder), 10.0, delta=1e-6)

    def test_missing_and_garbled_inputs_fail(self):
        cases = {
            "second record missing": lambda: (self.folder / "step_2.dat").unlink(),
            "read before the edge": lambda: (self.folder / "run.log").write_text(
                "hold_edge = 1e-07\nread_edge = 9e-08\nfinal_value = 1\n"),
            "unpaired read": lambda: (self.folder / "run.log").write_text(
                "hold_edge = 1e-07\nread_edge = 1.5e-07\nfinal_value = 1\nhold_edge = 1e-07\nfinal_value = 1\n"),
            "record ends before the read": lambda: (self.folder / "run.log").write_text(
                "hold_edge = 1e-07\nread_edge = 2e-07\nfinal_value = 1\n"),
        }
        for label, damage in cases.items():
            with self.subTest(label):
                self.write((1e-9, 1e-9))
                damage()
                with self.assertRaises(RecordError):
                    settle_ns(self.folder)


class RcSimulation(unittest.TestCase):
    def test_rc_step_in_ngspice_against_hand_value(self):
        # 1 kOhm into 1.2 pF: tau 1.2 ns, so 1/4096 of a 1 V step after 9.98 ns
        folder = Path(tempfile.mkdtemp(prefix="settle-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        deck = """rc step
vin in 0 pwl(0 0 100n 0 100.001n 1)
r1 in out 1k
c1 out 0 1.2p
.control
set wr_singlescale
set wr_vecnames
tran 10p 160n 0 10p
wrdata step.dat v(out)
echo "hold_edge = 100e-9"
echo "final_value = 1"
.endc
.end
"""
        output = run(deck, folder=folder)
        (folder / "run.log").write_text(output)
        record = (folder / "step.dat").read_text().splitlines()[0].split()
        column = record[1]
        self.assertAlmostEqual(settle_ns(folder, column=column), hand(1.2e-9) * 1e9, delta=0.1)


if __name__ == "__main__":
    unittest.main()
