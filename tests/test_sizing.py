import io
import json
import math
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import budget  # noqa: E402
import sweep  # noqa: E402

DATA = ROOT / "sizing" / "data"
BOLTZMANN = 1.380649e-23


def fake_design(units, total=13e-9, phase=65.0, tracking=30e-9, tail=0.4e-3, branch=0.25e-3, snr=66.5):
    corner = {"total": total, "phase": {"pm": phase}, "tracking": {"settle": tracking, "pass": tracking <= 47e-9},
              "noise": {"snr": snr}}
    return SimpleNamespace(units=units, tail=tail, branch=branch, corners={"ss_125": corner})


def hand_linear_time(unity, start_ratio=1.0):
    # 60 deg: second pole at 1.5 unity, damping sqrt(1.5)/2, envelope exp(-0.75 unity t)
    damping = math.sqrt(1.5) / 2
    return math.log(start_ratio * 4096 / math.sqrt(1 - damping ** 2)) / (0.75 * unity)


class Settling(unittest.TestCase):
    def test_equation_1(self):
        self.assertAlmostEqual(budget.bandwidth_equation_1() / 88.3e6, 1, delta=0.005)

    def test_slew_per_side(self):
        self.assertAlmostEqual(budget.slew_time(0.5, 2e-12, 0.2e-3), 5e-9, delta=1e-15)

    def test_linear_time_at_the_phase_floor(self):
        self.assertAlmostEqual(budget.linear_time(1e9) / 11.404e-9, 1, delta=1e-3)
        self.assertAlmostEqual(budget.linear_time(1e9), hand_linear_time(1e9), delta=1e-15)

    def test_known_case(self):
        load, beta, gm, current = 2e-12, 0.83, 2.4e-3, 0.2e-3
        unity = beta * gm / load
        linear_range = current / (beta * gm)
        slew = (0.5 - linear_range) * load / current
        expected = slew + hand_linear_time(unity, linear_range / 0.5)
        result = budget.settle(load, beta, gm, current)
        self.assertAlmostEqual(result["total"] / expected, 1, delta=1e-9)
        self.assertAlmostEqual(result["total"], 13.30e-9, delta=0.02e-9)
        self.assertTrue(result["pass"])

    def test_input_gm_of_0_9_ms_fails(self):
        self.assertFalse(budget.settle(2e-12, 0.83, 0.9e-3, 0.2e-3)["pass"])
        tables, _ = budget.read_data(DATA)
        design = budget.derive(8, 11.0, tables)
        caps = design.corners["ss_125"]["caps"]
        result = budget.settle(caps["total"], caps["beta"], 0.9e-3, design.tail / 2, caps["merge_tau"])
        self.assertFalse(result["pass"])
        self.assertGreater(result["total"], 20e-9)

    def test_limit(self):
        base = budget.settle(2e-12, 0.83, 2.4e-3, 0.2e-3)
        gap = 15e-9 - base["total"]
        self.assertFalse(budget.settle(2e-12, 0.83, 2.4e-3, 0.2e-3, merge_tau=gap + 1e-12)["pass"])
        self.assertTrue(budget.settle(2e-12, 0.83, 2.4e-3, 0.2e-3, merge_tau=gap - 1e-12)["pass"])

    def test_worst_corner_in_either_order(self):
        for order in (("tt_27", "ss_125"), ("ss_125", "tt_27")):
            with self.subTest(order=order):
                totals = {"tt_27": 11e-9, "ss_125": 13e-9}
                results = {name: {"total": totals[name]} for name in order}
                self.assertEqual(budget.worst(results, "total"), "ss_125")


class Noise(unittest.TestCase):
    def test_switch_noise_of_both_sides(self):
        # 2kT/C at the differential output, 1 pF per side, 300 K
        self.assertAlmostEqual(budget.switch_noise(1e-12, 300) / 8.28e-9, 1, delta=1e-3)

    def test_ota_terms(self):
        hand = 2 * BOLTZMANN * 300 * 2.0 / 2e-12 / 0.8 ** 2
        self.assertAlmostEqual(budget.sampled_ota_noise(2.0, 2e-12, 0.8, 300), hand, delta=hand * 1e-9)
        hand = 2 * BOLTZMANN * 300 * 2.0 / (0.8 * 2e-12)
        self.assertAlmostEqual(budget.hold_ota_noise(2.0, 2e-12, 0.8, 300), hand, delta=hand * 1e-9)

    def test_hold_switches_in_the_total(self):
        tables, _ = budget.read_data(DATA)
        result = budget.derive(15, 12.0, tables).corners["ss_125"]
        noise = result["noise"]
        self.assertGreater(noise["terms"]["S2 in hold"], 0)
        self.assertGreater(noise["terms"]["SM in hold"], 0)
        self.assertAlmostEqual(noise["total"], sum(noise["terms"].values()), delta=1e-20)
        self.assertAlmostEqual(sum(result["caps"]["nodes"]), result["caps"]["total"], delta=1e-20)

    def test_snr_of_the_plan(self):
        # 3.6e-8 V^2 against a 1 Vpp differential sine
        self.assertAlmostEqual(budget.snr(3.6e-8), 65.4, delta=0.05)


class HoldSwitches(unittest.TestCase):
    # op-amp output, bottom plate and OUT per side
    NODES = (0.40e-12, 0.45e-12, 1.10e-12)
    TEMPERATURE = 398.15

    def test_merge_switch_against_the_hand_figure(self):
        # S2 shorted: the op-amp output and the bottom plate are one node of 0.85 pF that the loop ties to
        # ground through 1/(gm beta), so SM into 1.1 pF gives kT (Cx/CL + G Rm)/(Cx + CL + G CL Rm) per side;
        # G = 2.064 mS, G Rm = 1.032: kT 1.8047/3.0852 pF, 6.431e-9 V^2 for both sides at 398.15 K
        gm, beta, merge = 2.4e-3, 0.86, 500.0
        terms = budget.hold_switch_noise(self.NODES, gm, beta, (0.01, merge), self.TEMPERATURE)
        cx, cl, loop = self.NODES[0] + self.NODES[1], self.NODES[2], gm * beta
        hand = 2 * BOLTZMANN * self.TEMPERATURE * (cx / cl + loop * merge) / (cx + cl + loop * cl * merge)
        self.assertAlmostEqual(hand / 6.431e-9, 1, delta=1e-3)
        self.assertAlmostEqual(terms["SM"] / hand, 1, delta=1e-3)
        self.assertLess(terms["S2"], 1e-3 * hand)

    def test_both_switches_with_the_loop_open(self):
        # gm near 0: a passive network that holds no net charge, so kT Cx/(CL (Cx + CL)) per side for both
        terms = budget.hold_switch_noise(self.NODES, 1e-9, 0.86, (400.0, 300.0), self.TEMPERATURE)
        cx, cl = self.NODES[0] + self.NODES[1], self.NODES[2]
        hand = 2 * BOLTZMANN * self.TEMPERATURE * cx / (cl * (cx + cl))
        self.assertAlmostEqual((terms["S2"] + terms["SM"]) / hand, 1, delta=1e-3)

    def test_wider_merge_switch_moves_noise_to_s2(self):
        wide = budget.hold_switch_noise(self.NODES, 2.4e-3, 0.86, (400.0, 100.0), self.TEMPERATURE)
        narrow = budget.hold_switch_noise(self.NODES, 2.4e-3, 0.86, (400.0, 400.0), self.TEMPERATURE)
        self.assertLess(wide["SM"], narrow["SM"])
        self.assertGreater(wide["S2"], narrow["S2"])
        self.assertAlmostEqual(sum(wide.values()) / sum(narrow.values()), 1, delta=0.05)

    def test_beta_just_past_one_fails(self):
        budget.hold_switch_noise(self.NODES, 2.4e-3, 1.0, (400.0, 300.0), self.TEMPERATURE)
        with self.assertRaisesRegex(budget.BudgetError, "beta"):
            budget.hold_switch_noise(self.NODES, 2.4e-3, 1.0001, (400.0, 300.0), self.TEMPERATURE)

    def test_garbled_network_fails(self):
        cases = {
            "no load": ((0.40e-12, 0.45e-12, 0.0), 2.4e-3, (400.0, 300.0)),
            "two nodes": ((0.40e-12, 0.45e-12), 2.4e-3, (400.0, 300.0)),
            "negative resistance": (self.NODES, 2.4e-3, (400.0, -300.0)),
            "not a number": (self.NODES, math.nan, (400.0, 300.0)),
        }
        for case, (nodes, gm, resistances) in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(budget.BudgetError, "garbled"):
                budget.hold_switch_noise(nodes, gm, 0.86, resistances, self.TEMPERATURE)

    def test_positive_feedback_fails(self):
        for gm in (-2.4e-3, 0.0):
            with self.subTest(gm=gm), self.assertRaisesRegex(budget.BudgetError, "not stable"):
                budget.hold_switch_noise(self.NODES, gm, 0.86, (400.0, 300.0), self.TEMPERATURE)


class Picks(unittest.TestCase):
    def test_input_gm_id_in_either_order(self):
        cheap = fake_design(8, tail=0.40e-3, snr=65.0)
        dear = fake_design(8, tail=0.42e-3, snr=66.0)
        quiet = fake_design(8, tail=0.40e-3, snr=65.5)
        for options in ({11.0: cheap, 12.0: dear}, {12.0: dear, 11.0: cheap}):
            self.assertEqual(budget.pick_input(options, 0.1e-3), 11.0)
        for options in ({11.0: cheap, 11.5: quiet}, {11.5: quiet, 11.0: cheap}):
            self.assertEqual(budget.pick_input(options, 0.1e-3), 11.5)

    def test_input_gm_id_that_closes_the_rows_in_either_order(self):
        closes = fake_design(8, tail=0.40e-3, snr=65.0, phase=60.01)
        quieter = fake_design(8, tail=0.40e-3, snr=65.5, phase=59.99)
        for options in ({12.0: closes, 12.5: quieter}, {12.5: quieter, 12.0: closes}):
            self.assertEqual(budget.pick_input(options, 0.1e-3), 12.0)

    def test_chosen_cs(self):
        designs = {14: fake_design(14, phase=59.99), 15: fake_design(15)}
        self.assertEqual(budget.take_chosen(designs, 0.1e-3, 15), 15)
        with self.assertRaisesRegex(budget.BudgetError, "misses phase"):
            budget.take_chosen(designs, 0.1e-3, 14)
        with self.assertRaisesRegex(budget.BudgetError, "outside the scan"):
            budget.take_chosen(designs, 0.1e-3, 16)

    def test_smallest_cs_that_meets_in_either_order(self):
        designs = {14: fake_design(14, snr=66.1), 13: fake_design(13, snr=66.05), 12: fake_design(12, snr=65.9)}
        for order in ((14, 13, 12), (12, 13, 14)):
            self.assertEqual(budget.pick_cs({units: designs[units] for units in order}, 0.1e-3), (13, True))

    def test_best_cs_when_none_meets_in_either_order(self):
        designs = {9: fake_design(9, snr=65.2), 10: fake_design(10, snr=65.8)}
        for order in ((9, 10), (10, 9)):
            self.assertEqual(budget.pick_cs({units: designs[units] for units in order}, 0.1e-3), (10, False))

    def test_binding_rows_just_past_their_limits(self):
        clock = 0.1e-3
        inside = 3e-3 - clock - budget.BIAS_CURRENT - 2 * (0.4e-3 + 2 * budget.BOOSTER_CURRENT)
        cases = {
            "settling": (fake_design(9, total=15.001e-9), fake_design(9, total=14.999e-9)),
            "phase": (fake_design(9, phase=59.99), fake_design(9, phase=60.01)),
            "tracking": (fake_design(9, tracking=47.01e-9), fake_design(9, tracking=46.99e-9)),
            "current": (fake_design(9, branch=inside / 4 + 1e-9), fake_design(9, branch=inside / 4 - 1e-9)),
        }
        for row, (past, within) in cases.items():
            with self.subTest(row=row):
                self.assertFalse(budget.rows(past, clock)[row][1])
                self.assertTrue(budget.rows(within, clock)[row][1])
                designs = {8: past, 9: within}
                designs[8].units = 8
                self.assertEqual(budget.pick_cs(designs, clock)[0], 9)

    def test_no_cs_closes(self):
        with self.assertRaisesRegex(budget.BudgetError, "no Cs closes"):
            budget.pick_cs({8: fake_design(8, total=16e-9)}, 0.1e-3)


class Tables(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.data = Path(self.scratch.name) / "data"
        shutil.copytree(DATA, self.data)

    def tearDown(self):
        self.scratch.cleanup()

    def garble(self, name, change):
        path = self.data / name
        path.write_text(change(path.read_text()))

    def test_committed_tables_cover_the_corners_and_lengths(self):
        tables, gate = budget.read_data(DATA)
        for kind in "np":
            for corner in ("tt_27", "ss_125", "ss_m40"):
                self.assertEqual(sorted(tables[(kind, corner)]), [0.5, 0.8, 1.0, 2.0])
        self.assertGreater(gate["n"], 0)
        for path in DATA.glob("*.csv"):
            self.assertTrue(path.read_text().startswith("# generated by python3 sizing/sweep.py"), path.name)

    def test_missing_file_fails(self):
        (self.data / "nfet_ss_125.csv").unlink()
        with self.assertRaisesRegex(budget.BudgetError, "no such file"):
            budget.read_data(self.data)

    def test_missing_gate_file_fails(self):
        (self.data / "gate_ff_m40.csv").unlink()
        with self.assertRaisesRegex(budget.BudgetError, "no such file"):
            budget.read_data(self.data)

    def test_non_number_fails(self):
        self.garble("pfet_tt_27.csv", lambda text: text.replace("\n0.5,", "\n0.5,x", 1))
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_data(self.data)

    def test_missing_column_fails(self):
        def drop(text):
            lines = text.splitlines()
            lines[5] = ",".join(lines[5].split(",")[:-1])
            return "\n".join(lines) + "\n"
        self.garble("nfet_ss_m40.csv", drop)
        with self.assertRaisesRegex(budget.BudgetError, "fields, expected"):
            budget.read_data(self.data)

    def test_missing_header_column_fails(self):
        self.garble("nfet_tt_27.csv", lambda text: text.replace(",gamma", "", 1))
        with self.assertRaisesRegex(budget.BudgetError, "the header is not"):
            budget.read_data(self.data)

    def test_truncated_file_fails(self):
        for keep in (61, 100):
            with self.subTest(keep=keep):
                self.garble("nfet_ss_125.csv", lambda text: "\n".join((DATA / "nfet_ss_125.csv").read_text()
                                                                      .splitlines()[:keep]) + "\n")
                with self.assertRaises(budget.BudgetError):
                    budget.read_data(self.data)

    def test_truncated_line_fails(self):
        self.garble("gate_ff_m40.csv", lambda text: text[:-8])
        with self.assertRaises(budget.BudgetError):
            budget.read_data(self.data)

    def test_unnamed_generator_fails(self):
        self.garble("pfet_ss_125.csv", lambda text: text.split("\n", 1)[1])
        with self.assertRaisesRegex(budget.BudgetError, "generator"):
            budget.read_data(self.data)

    def test_gm_id_above_the_plateau_fails(self):
        tables, _ = budget.read_data(DATA)
        with self.assertRaisesRegex(budget.BudgetError, "lies outside"):
            budget.density_for(tables[("n", "ss_125")], 0.5, 13.6)

    def test_main_fails_without_data(self):
        empty = Path(self.scratch.name) / "empty"
        empty.mkdir()
        doc = Path(self.scratch.name) / "sizing.md"
        with redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(budget.main(["--data", str(empty), "--doc", str(doc),
                                          "--sizes", str(Path(self.scratch.name) / "sizes.json")]), 1)
        self.assertIn("no such file", errors.getvalue())
        self.assertFalse(doc.exists())


class Generated(unittest.TestCase):
    def test_committed_outputs_are_current(self):
        with tempfile.TemporaryDirectory() as scratch:
            doc, sizes = Path(scratch, "sizing.md"), Path(scratch, "sizes.json")
            with redirect_stdout(io.StringIO()) as output:
                self.assertEqual(budget.main(["--doc", str(doc), "--sizes", str(sizes)]), 0)
            self.assertEqual(doc.read_text(), (ROOT / "doc" / "sizing.md").read_text())
            self.assertEqual(sizes.read_text(), (ROOT / "sizing" / "sizes.json").read_text())
        self.assertIn("settling", output.getvalue())

    def test_sizes_hold_every_role_on_the_grid(self):
        sizes = json.loads((ROOT / "sizing" / "sizes.json").read_text())
        self.assertEqual(set(sizes["ota_fcgb"]), set(budget.ROLES))
        for role, device in sizes["ota_fcgb"].items():
            with self.subTest(role=role):
                self.assertEqual(device["nf"] % 2, 0)
                finger = device["w"] / device["nf"]
                self.assertAlmostEqual(finger * 200, round(finger * 200), delta=1e-6)
                self.assertIn(device["l"], budget.LENGTHS)


def array_units(text):
    """Units per side and unit size of mimarray_cs, from its two bus instances of the unit symbol."""
    found = re.findall(r"^C \{mimarray\.sym\} .*\{name=x([12])\[(\d+):0\] unit=([0-9.]+)\}$", text, re.M)
    if sorted(side for side, _, _ in found) != ["1", "2"] or len({(top, unit) for _, top, unit in found}) != 1:
        raise ValueError(f"mimarray_cs: not two equal sides of units: {found}")
    return int(found[0][1]) + 1, float(found[0][2])


class DrawnCs(unittest.TestCase):
    def test_array_takes_the_budget_cs(self):
        cs = json.loads((ROOT / "sizing" / "sizes.json").read_text())["cs"]
        units, unit = array_units((ROOT / "xschem" / "mimarray_cs.sch").read_text())
        self.assertEqual(units, cs["units"])
        self.assertEqual(unit, cs["unit_um"])
        self.assertEqual(units, budget.CHOSEN_UNITS)

    def test_unequal_sides_fail(self):
        text = ("C {mimarray.sym} 0 0 0 0 {name=x1[14:0] unit=7.9}\n"
                "C {mimarray.sym} 200 0 0 0 {name=x2[13:0] unit=7.9}\n")
        with self.assertRaises(ValueError):
            array_units(text)
        with self.assertRaises(ValueError):
            array_units(text.splitlines()[0])
        self.assertEqual(array_units(text.replace("[13:0]", "[14:0]")), (15, 7.9))


class Sweep(unittest.TestCase):
    def test_garbled_noise_line_fails(self):
        with self.assertRaisesRegex(sweep.SweepError, "unparsed noise line"):
            sweep.noise_curves("drain_noise n050 0.30 1.0e-07 4.1e-14 x\n", 27)

    def test_short_noise_sweep_fails(self):
        with self.assertRaisesRegex(sweep.SweepError, "noise points"):
            sweep.noise_curves("drain_noise n050 0.30 1.0e-07 4.1e-14 4.0e-14\n", 27)

    def test_missing_raw_file_fails(self):
        with tempfile.TemporaryDirectory() as scratch:
            with self.assertRaisesRegex(sweep.SweepError, "no raw file"):
                sweep.read_raw(Path(scratch, "sweep.raw"), 441)

    def test_failed_deck_names_the_deck(self):
        with tempfile.TemporaryDirectory() as scratch:
            deck = Path(scratch, "broken.sp")
            deck.write_text("broken\n.include corner.spice\nq1 a b c nosuchmodel\n.end\n")
            with self.assertRaisesRegex(sweep.SweepError, "broken.sp"):
                sweep.run_deck(deck, Path(scratch, "work"), ["* no corner"], "sweep.raw", 441)


if __name__ == "__main__":
    unittest.main()
