import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

import estimate  # noqa: E402
import estimate_table  # noqa: E402
from ngspice_batch import figures, kit_library, run, testbench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SWITCH = """\
.subckt tgate_s2 A B CLK CLKB VDD VSS
x1 A B CLK CLKB VDD VSS tgate wn=4 wp=8 l=0.5 nf=2
.ends
.subckt tgate A B CLK CLKB VDD VSS  wn=2 wp=4 l=0.5 nf=2
XM1 A CLK B VSS sky130_fd_pr__nfet_g5v0d10v5 L=l W=wn nf=nf m=1
XM2 B CLKB A VDD sky130_fd_pr__pfet_g5v0d10v5 L=l W=wp nf=nf m=1
.ends
"""

FINGERS = """\
.subckt cell D G S B
X0 S S S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3 as=4 ps=20 w=2 l=0.5
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.3 ps=2.3 w=2 l=0.5
X2 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.31 as=0.28 ps=2.28 w=2 l=0.5
X3 D B S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
Cw0 D S 1e-15
.ends cell
"""


class Merge(unittest.TestCase):

    def test_fingers_in_either_order_add_up_per_net(self):
        _, transistors, others = estimate.devices(FINGERS, "cell")
        merged = {(nets[1], tuple(sorted((nets[0], nets[2])))): (nets, values)
                  for nets, _, values in estimate.merge(transistors)}
        nets, values = merged[("G", ("D", "S"))]
        self.assertEqual(values["nf"], 2)
        self.assertAlmostEqual(values["w"], 4)
        area = {nets[0]: values["ad"], nets[2]: values["as"]}
        self.assertAlmostEqual(area["D"], 0.28 + 0.28)
        self.assertAlmostEqual(area["S"], 0.3 + 0.31)
        self.assertEqual(others, ["Cw0 D S 1e-15"])

    def test_other_gate_and_dummy_stay_apart(self):
        _, transistors, _ = estimate.devices(FINGERS, "cell")
        merged = estimate.merge(transistors)
        self.assertEqual(len(merged), 3)
        dummy = [values for nets, _, values in merged if nets[0] == nets[2]][0]
        self.assertEqual((dummy["ad"], dummy["as"], dummy["pd"], dummy["ps"]), (0.5, 4, 3, 20))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.devices(FINGERS, "other")

    def test_garbled_device_fails(self):
        for garbled in ("ad=0.28 pd=2.28 as=0.3 ps=2.3 w=2", "ad=0.28 pd= as=0.3 ps=2.3 w=2 l=0.5"):
            text = FINGERS.replace("ad=0.28 pd=2.28 as=0.3 ps=2.3 w=2 l=0.5", garbled)
            with self.assertRaises(estimate.EstimateError):
                estimate.devices(text, "cell")

    def test_garbled_capacitor_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.devices(FINGERS.replace("Cw0 D S 1e-15", "Cw0 D S one"), "cell")

    def test_empty_extraction_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.devices(".subckt cell D G S B\n.ends cell\n", "cell")


class Substitution(unittest.TestCase):

    def test_unknown_cell_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.substitute(SWITCH, {}, {})

    def test_wiring_class_with_missing_net_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.wiring_lines("tb", {"inp", "inn"}, None, "vss", {"signal": "inp yp"})

    def test_wiring_classes(self):
        lines = estimate.wiring_lines("cell", {"A", "N1", "CK", "VSS"}, {"A", "VSS"}, "VSS",
                                      {"clock": "CK"})
        self.assertIn("cwire_cell_0 CK VSS 50f", lines)
        self.assertIn("cwire_cell_1 N1 VSS 2f", lines)
        self.assertEqual(len(lines), 2)

    def array(self, units, unit="7.9", extra=""):
        lines = [f"x{index} TOP{1 + index % 2} BOT{1 + index % 2} mimarray unit={unit}" for index in range(units)]
        return "\n".join([".subckt mimarray_cs TOP1 BOT1 TOP2 BOT2 B"] + lines + [extra, ".ends"])

    def test_array_shape_from_its_units(self):
        self.assertEqual(estimate.array_size(self.array(30), "mimarray_cs"),
                         {"unit": 7.9, "rows": 5, "cols": 6, "split": 2})
        self.assertEqual(estimate.array_size(self.array(40), "mimarray_cs")["rows"], 5)

    def test_array_of_mixed_units_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.array_size(self.array(30, extra="x99 TOP1 BOT1 mimarray unit=6"), "mimarray_cs")
        with self.assertRaises(estimate.EstimateError):
            estimate.array_size(self.array(30, extra="x99 TOP1 BOT1 VSS VSS mos_n w=1 l=1 nf=1"), "mimarray_cs")

    def test_unknown_primitive_kind_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.generator_call("resistor", {"w": "1"}, "x")

    def test_unmatched_extraction_fails(self):
        work = Path(tempfile.mkdtemp(prefix="estimate-", dir=ROOT / "build"))
        try:
            found = estimate.collect([SWITCH])
            (name, (kind, values, definition)), = found.items()
            bad = name + "_bad"
            estimate.draw({bad: estimate.generator_call(kind, values, bad)}, work)
            wrong = estimate.schematic_text(bad, definition, {**values, "wn": "6"}, kind)
            with self.assertRaises(estimate.EstimateError):
                estimate.extract({bad: wrong}, work)
        finally:
            shutil.rmtree(work, ignore_errors=True)


class OnePrimitive(unittest.TestCase):
    """The substituted netlist of one switch against signoff's own extraction of the same cell."""

    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="estimate-", dir=ROOT / "build"))
        found = estimate.collect([SWITCH])
        (cls.name, (kind, values, definition)), = found.items()
        estimate.draw({cls.name: estimate.generator_call(kind, values, cls.name)}, cls.work)
        cls.raw = estimate.extract({cls.name: estimate.schematic_text(cls.name, definition, values, kind)},
                                   cls.work)[cls.name]
        cls.merged = estimate.merged_text(cls.name, cls.raw)
        cls.netlist = estimate.estimate_netlist("tgate_s2", SWITCH, {cls.name: cls.merged})

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def totals(self, text):
        ports, transistors, others = estimate.devices(text, self.name)
        width, area, perimeter = {}, {}, {}
        for nets, model, values in transistors:
            drain, gate, source, bulk = nets
            key = (tuple(sorted((drain, source))), gate, bulk, model)
            width[key] = width.get(key, 0) + values["w"]
            for net, a, p in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
                area[net] = area.get(net, 0) + a
                perimeter[net] = perimeter.get(net, 0) + p
        return ports, width, area, perimeter, sorted(others)

    def test_equals_signoff_extraction(self):
        raw, merged = self.totals(self.raw), self.totals(self.merged)
        self.assertEqual(raw[0], merged[0])
        self.assertEqual(raw[1].keys(), merged[1].keys())
        for index in (1, 2, 3):
            for key in raw[index]:
                self.assertAlmostEqual(raw[index][key], merged[index][key], places=4, msg=f"{key}")
        self.assertEqual(raw[4], merged[4])

    def test_instance_points_at_extraction(self):
        self.assertIn(f"x1 A B CLK CLKB VDD VSS {self.name}", self.netlist.splitlines())
        self.assertIn(f".subckt {self.name} A B CLK CLKB VDD VSS", self.netlist)

    def test_same_current_and_capacitance_as_fingers(self):
        # one device per finger against the merged netlist: conduction when on, the capacitance at A when off
        results = []
        for text in (self.raw, self.merged):
            deck = "\n".join([
                "merge check", f".lib {kit_library()} tt", text,
                f"x1 a b clk clkb vdd 0 {self.name}", "vdd vdd 0 3.3", "vclk clk 0 3.3", "vclkb clkb 0 0",
                "va a 0 dc 1.65 ac 1", "vb b 0 1.6",
                ".control", "op", "let on = -i(va)", "echo on = $&on",
                "alter vclk 0", "alter vclkb 3.3", "ac lin 1 1meg 1meg",
                "let admittance = imag(-i(va)) / (2 * pi * 1e6)", "let cap = real(admittance)",
                "echo cap = $&cap", ".endc", ".end", ""])
            results.append(figures(run(deck), ["on", "cap"]))
        self.assertAlmostEqual(results[1]["on"] / results[0]["on"], 1, delta=1e-3)
        self.assertAlmostEqual(results[1]["cap"] / results[0]["cap"], 1, delta=1e-3)


class OperatingPoint(unittest.TestCase):
    """Extraction adds capacitance and junctions only, so the estimate's operating point must be the
    schematic's: a port left open or a bulk left floating would show here."""

    NODES = ("fp", "fn", "sp", "sn", "tail", "gcpp", "gcpn", "gcnp", "gcnn", "vbp", "vcn", "vcp")
    CELLS = ("ota_fcgb", "cmfb_sc", "tgate_s1e", "tgate_s2", "tgate_sm", "tgate_l", "mimarray_cs")

    @classmethod
    def setUpClass(cls):
        if not all((estimate.WORK / "netlist" / f"{name}.spice").is_file() for name in cls.CELLS):
            estimate.build()

    def cells(self, folder):
        seen, lines = set(), []
        for name in self.CELLS:
            for circuit, (ports, defaults, body) in estimate.subcircuits((folder / f"{name}.spice").read_text()).items():
                if circuit not in seen:
                    seen.add(circuit)
                    header = " ".join([circuit] + ports + [f"{key}={value}" for key, value in defaults.items()])
                    lines += [f".subckt {header}"] + body + [".ends"]
        return "\n".join(lines)

    def point(self, folder, corner, temp):
        control = ["op"] + [f"let node_{node} = v(xota.{node})\necho {node} = $&node_{node}" for node in self.NODES]
        control += ["let idd = -i(vvdd)", "echo idd = $&idd", "let out = v(yp)", "echo out = $&out"]
        deck = testbench("tb_loop", params={"vdd": 3.3}, corner=corner, temp=temp, cells=self.cells(folder),
                         control="\n".join(control))
        return figures(run(deck), list(self.NODES) + ["idd", "out"])

    def test_same_operating_point(self):
        # the extracted junctions leak about 2 uA more at 125 C
        for corner, temp, share in (("tt", 27, 1e-3), ("ss", 125, 5e-3)):
            schematic = self.point(ROOT / "build" / "netlist", corner, temp)
            estimated = self.point(estimate.WORK / "netlist", corner, temp)
            for node in self.NODES + ("out",):
                self.assertAlmostEqual(estimated[node], schematic[node], delta=1e-3, msg=f"{node} at {corner}")
            self.assertAlmostEqual(estimated["idd"] / schematic["idd"], 1, delta=share)


class Table(unittest.TestCase):

    def csv(self, rows):
        folder = Path(tempfile.mkdtemp(prefix="estimate-table-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        path = folder / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        + "".join(f"{row},{where},{value},ns,schematic\n" for row, where, value in rows))
        return path

    def test_just_past_the_pass_line(self):
        spec = {"settling": {"max": 15, "unit": "ns", "bench": "step"}}
        for value, missed in ((14.01, True), (13.99, False)):
            schematic = estimate_table.values(self.csv([("settling", "tt", 13)]))
            estimated = estimate_table.values(self.csv([("settling", "tt", value)]))
            _, misses = estimate_table.table(schematic, estimated, spec, {"step"})
            self.assertEqual(misses == ["settling"], missed)

    def test_worst_in_either_order(self):
        for order in ((12.0, 13.5), (13.5, 12.0)):
            entries = [("ss", order[0]), ("ff", order[1])]
            self.assertEqual(estimate_table.worst(entries, {"max": 14})[1], 13.5)
            self.assertEqual(estimate_table.worst(entries, {"min": 10})[1], 12.0)

    def test_both_bounds(self):
        entries = [("ss", -0.8), ("ff", 0.9)]
        self.assertEqual(estimate_table.worst(entries, {"min": -1, "max": 1})[1], 0.9)
        self.assertEqual(estimate_table.worst(list(reversed(entries)), {"min": -1, "max": 1})[1], 0.9)

    def test_limit_when_no_pass_line(self):
        spec = {"dc_gain": {"min": 70, "unit": "dB", "bench": "loop"}}
        values = estimate_table.values(self.csv([("dc_gain", "tt", 69.9)]))
        _, misses = estimate_table.table(values, values, spec, {"loop"})
        self.assertEqual(misses, ["dc_gain"])

    def test_sampled_row_left_out_only_when_unsampled(self):
        spec = {"spur_mc": {"max": -60, "unit": "dBc", "bench": "tone", "samples": 40}}
        values = estimate_table.values(self.csv([("thd", "tt", -90)]))
        lines, _ = estimate_table.table(values, values, spec, {"tone"}, {"tone"})
        self.assertEqual(len(lines), 2)
        with self.assertRaises(estimate_table.TableError):
            estimate_table.table(values, values, spec, {"tone"})

    def test_missing_row_fails(self):
        spec = {"pm": {"min": 60, "unit": "deg", "bench": "loop"}}
        values = estimate_table.values(self.csv([("dc_gain", "tt", 90)]))
        with self.assertRaises(estimate_table.TableError):
            estimate_table.table(values, values, spec, {"loop"})

    def test_garbled_and_missing_file_fail(self):
        with self.assertRaises(estimate_table.TableError):
            estimate_table.values(self.csv([("pm", "tt", "nan")]))
        with self.assertRaises(estimate_table.TableError):
            estimate_table.values(self.csv([("pm", "tt", "sixty")]))
        with self.assertRaises(estimate_table.TableError):
            estimate_table.values(Path("/nonexistent/values.csv"))

    def test_rows_of_the_configuration(self):
        found = estimate_table.rows()
        self.assertEqual(found["settling"]["max"], 15)
        self.assertEqual(found["pm_sample"]["bench"], "loop_sample")
        for name in estimate_table.PASS_LINES:
            self.assertIn(name, found)


if __name__ == "__main__":
    unittest.main()
