import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
import unittest
from pathlib import Path

from ngspice_batch import NgspiceError, figures, run, testbench

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"
LAYOUT = ROOT / "layout" / "primitives.tcl"
SAMPLES = 40
FACTOR = 1.5

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
VTH_FORM = "sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
CAP_FORM = "AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)"


class InputError(Exception):
    pass


def kit():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")


def matching(folder, name, form, models):
    text = (folder / "continuous" / "models_global.spice").read_text()
    found = re.findall(rf"(?m)^\+\s*{name}\s*=\s*([^\s;]+)", text)
    if len(found) != 1:
        raise InputError(f"models_global.spice sets {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{name} is not a number: {found[0]}") from None

    # the hand figure holds only while the kit scales the term by 1/sqrt(area) of each device
    if form not in (folder / "continuous" / models).read_text():
        raise InputError(f"{models} no longer applies {name} as {form}")
    return value


def vth_matching(folder, device):
    name = f"sw_mm_vth0_{device}"
    return matching(folder, name, VTH_FORM.format(device=device), "models_fet.spice")


def cap_matching(folder):
    return matching(folder, "sw_mm_cmim", CAP_FORM, "models_capacitors.spice")


def options(layout, cell):
    found = re.findall(rf"(?m)^\s*{cell}\s+\{{drogue::\w+((?:\s+-\w+\s+[^\s}}]+)*)\s*\}}\s*$", layout.read_text())
    if len(found) != 1:
        raise InputError(f"{layout.name} builds {cell} {len(found)} times, or in a form not read here")
    values = {}
    for key, word in re.findall(r"-(\w+)\s+(\S+)", found[0]):
        try:
            values[key] = float(word)
        except ValueError:
            values[key] = word
    return values


def numbers(values, cell, *keys):
    missing = [key for key in keys if not (isinstance(values.get(key), float) and 0 < values[key] < math.inf)]
    if missing:
        raise InputError(f"{cell} has no positive -{', -'.join(missing)}")
    return [values[key] for key in keys]


def hand_offset_sigma_mv(folder, layout, cell="diffpair_cc_n_m", device=NFET):
    width, length = numbers(options(layout, cell), cell, "w", "l")
    return 1000 * vth_matching(folder, device) * math.sqrt(2 / (width * length))


def hand_mim_sigma_pct(folder, layout, cell="mimarray_m"):
    unit, rows, cols, split = numbers(options(layout, cell), cell, "unit", "rows", "cols", "split")
    count = rows * cols / split
    return 100 * cap_matching(folder) * math.sqrt(2 / (count * unit ** 2))


def within(simulated, hand, factor=FACTOR):
    if not all(math.isfinite(value) and value > 0 for value in (simulated, hand)):
        raise InputError(f"can't compare {simulated} with {hand}")
    return 1 / factor <= simulated / hand <= factor


def sigma_from(table, row, since=0.0):
    if table.stat().st_mtime < since:
        raise InputError(f"{table} is older than this run")
    with open(table, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if len(found) != 1:
        raise InputError(f"{table} holds {len(found)} lines of row {row}")
    if found[0].get("where") != f"tt, sigma of {SAMPLES} samples":
        raise InputError(f"row {row} is not the sigma of {SAMPLES} samples at tt: {found[0].get('where')}")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise InputError(f"row {row} has no number: {found[0].get('value')}") from None


def simulated_sigma(bench, row):
    started = time.time()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--samples", str(SAMPLES)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    table = ROOT / "build" / "signoff" / f"primitives.sim.{bench}" / "spec" / "values.csv"
    if not table.exists():
        raise AssertionError(f"signoff sim {bench} wrote no values.csv (exit {done.returncode}): {(done.stdout + done.stderr)[-500:]}")
    return sigma_from(table, row, started)


def bench_figure(bench, stand_in, figure):
    deck = testbench(f"tb_{bench}", corner=None, title=f"{bench} with a stand-in", cells=stand_in)
    return figures(run(deck), [figure])[figure]


MODELS = """
.model standin_n nmos level=1 vto=0.7 kp=100u lambda=0.05
.model standin_p pmos level=1 vto=-0.7 kp=40u lambda=0.05
"""


def mirror(kind, cell, units):
    return f"""{MODELS}
.subckt {cell} IN OUT S B
ma IN IN S B standin_{kind} w=8u l=2u
mb OUT IN S B standin_{kind} w=8u l=2u m={units}
.ends
"""


def pair(kind, skew):
    return f"""{MODELS}
.subckt diffpair_cc_{kind}_m DA DB GA GB S B
vskew GA gate {skew}
ma DA gate S B standin_{kind} w=16u l=1u
mb DB GB S B standin_{kind} w=16u l=1u
.ends
"""


def split(first, second):
    return f"""
.subckt mimarray_m TOP1 BOT1 TOP2 BOT2 B
c1 TOP1 BOT1 {first}
c2 TOP2 BOT2 {second}
cwire1 TOP1 B 50f
cwire2 BOT2 B 80f
.ends
"""


class HandCalculation(unittest.TestCase):
    def test_offset_sigma(self):
        hand = hand_offset_sigma_mv(kit(), LAYOUT)
        simulated = simulated_sigma("offset_n", "diffpair_n_offset_sigma")
        # hand 2.90 mV against 2.65 mV over the 40 samples
        self.assertTrue(within(simulated, hand), f"hand {hand:.3f} mV, simulated {simulated:.3f} mV")
        for wrong in (2 * simulated, simulated / 2):
            self.assertFalse(within(wrong, hand), f"{wrong:.3f} mV would pass")

    def test_mim_sigma(self):
        hand = hand_mim_sigma_pct(kit(), LAYOUT)
        simulated = simulated_sigma("mimratio", "mimarray_m_ratio_sigma")
        # hand 0.0554 % against 0.0486 % over the 40 samples
        self.assertTrue(within(simulated, hand), f"hand {hand:.4f} %, simulated {simulated:.4f} %")
        for wrong in (2 * simulated, simulated / 2):
            self.assertFalse(within(wrong, hand), f"{wrong:.4f} % would pass")

    def test_hand_figures(self):
        self.assertAlmostEqual(hand_offset_sigma_mv(kit(), LAYOUT), 8.2 * math.sqrt(2 / 16), places=6)
        self.assertAlmostEqual(hand_mim_sigma_pct(kit(), LAYOUT), 0.47 * math.sqrt(2 / (4 * 36)), places=6)


class Comparison(unittest.TestCase):
    def test_just_inside_and_past(self):
        for hand in (1.0, 3.0):
            self.assertTrue(within(hand * 1.49, hand))
            self.assertTrue(within(hand / 1.49, hand))
            self.assertFalse(within(hand * 1.51, hand))
            self.assertFalse(within(hand / 1.51, hand))

    def test_signs_and_garbage_fail(self):
        for simulated, hand in ((-1.0, 1.0), (1.0, -1.0), (0.0, 1.0), (math.nan, 1.0), (1.0, math.inf)):
            with self.assertRaises(InputError):
                within(simulated, hand)


class BenchFigures(unittest.TestCase):
    def test_mirror_ratio(self):
        for kind in ("n", "p"):
            for style in ("inter", "cc"):
                bench = f"mirror_{style}_{kind}"
                cell = f"mirror_{style}_{kind}_m"
                for units, expected in ((3, 50.0), (1, -50.0)):
                    with self.subTest(bench=bench, units=units):
                        figure = bench_figure(bench, mirror(kind, cell, units), "ratio_err_pct")
                        self.assertAlmostEqual(figure, expected, delta=0.01)

    def test_offset(self):
        for kind in ("n", "p"):
            for skew, expected in (("5m", 5.0), ("-5m", -5.0)):
                with self.subTest(kind=kind, skew=skew):
                    figure = bench_figure(f"offset_{kind}", pair(kind, skew), "offset_mv")
                    self.assertAlmostEqual(figure, expected, delta=0.01)

    def test_mim_ratio(self):
        for first, second, expected in (("1.01p", "1p", 1.0), ("1p", "1.01p", 100 * (1 / 1.01 - 1))):
            with self.subTest(first=first, second=second):
                figure = bench_figure("mimratio", split(first, second), "ratio_err_pct")
                self.assertAlmostEqual(figure, expected, delta=1e-4)

    def test_missing_figure(self):
        with self.assertRaisesRegex(NgspiceError, "missing from the ngspice output: offset_mv"):
            bench_figure("mimratio", split("1p", "1p"), "offset_mv")


class BrokenInputs(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        (self.work / "continuous").mkdir()
        for name in ("models_global.spice", "models_fet.spice", "models_capacitors.spice"):
            shutil.copy(kit() / "continuous" / name, self.work / "continuous")
        self.layout = self.work / "primitives.tcl"
        shutil.copy(LAYOUT, self.layout)

    def edit(self, path, pattern, replacement):
        text = path.read_text()
        changed, count = re.subn(pattern, replacement, text, count=1)
        self.assertEqual(count, 1, pattern)
        path.write_text(changed)

    def test_missing_kit(self):
        with self.assertRaises(FileNotFoundError):
            hand_offset_sigma_mv(Path(os.environ["PDK_ROOT"], "nokit", "libs.tech", "combined"), LAYOUT)

    def test_missing_term(self):
        self.edit(self.work / "continuous" / "models_global.spice", r"(?m)^\+ sw_mm_cmim = .*$", "")
        with self.assertRaisesRegex(InputError, "sets sw_mm_cmim 0 times"):
            hand_mim_sigma_pct(self.work, self.layout)

    def test_garbled_term(self):
        self.edit(self.work / "continuous" / "models_global.spice", rf"(?m)(^\+ sw_mm_vth0_{NFET} = )8", r"\1x")
        with self.assertRaisesRegex(InputError, "not a number"):
            hand_offset_sigma_mv(self.work, self.layout)

    def test_changed_form(self):
        models = self.work / "continuous" / "models_fet.spice"
        form = VTH_FORM.format(device=NFET)
        models.write_text(models.read_text().replace(form, form.replace("l*w*mult", "l*mult")))
        with self.assertRaisesRegex(InputError, "no longer applies"):
            hand_offset_sigma_mv(self.work, self.layout)

    def test_missing_cell(self):
        self.edit(self.layout, r"(?m)^\s*mimarray_m\s.*$", "")
        with self.assertRaisesRegex(InputError, "builds mimarray_m 0 times"):
            hand_mim_sigma_pct(self.work, self.layout)

    def test_garbled_size(self):
        for word in ("sixteen", "nan", "-16"):
            with self.subTest(word=word):
                shutil.copy(LAYOUT, self.layout)
                self.edit(self.layout, r"(?m)(^\s*diffpair_cc_n_m\s.*-w )16", rf"\g<1>{word}")
                with self.assertRaisesRegex(InputError, "no positive -w"):
                    hand_offset_sigma_mv(self.work, self.layout)

    def test_values_table(self):
        table = self.work / "values.csv"
        head = "row,where,value,unit,netlist\n"
        good = 'offset_sigma,"tt, sigma of 40 samples",2.65,mV,layout\n'
        table.write_text(head + good)
        self.assertEqual(sigma_from(table, "offset_sigma"), 2.65)
        for text, message in (
            (head, "0 lines"),
            (head + good + good, "2 lines"),
            (head + good.replace("2.65", "2.6.5"), "no number"),
            (head + good.replace("40", "4"), "not the sigma of 40"),
            ("", "0 lines"),
        ):
            with self.subTest(message=message):
                table.write_text(text)
                with self.assertRaisesRegex(InputError, message):
                    sigma_from(table, "offset_sigma")
        table.write_text(head + good)
        with self.assertRaisesRegex(InputError, "older than this run"):
            sigma_from(table, "offset_sigma", since=time.time() + 60)
        table.unlink()
        with self.assertRaises(FileNotFoundError):
            sigma_from(table, "offset_sigma")


if __name__ == "__main__":
    unittest.main()
