import shutil
import tempfile
import unittest
from pathlib import Path

from magic_batch import FAULTS, ROOT, built, magic, magic_all, tagged

RING_LVS = ROOT / "checks" / "ring_lvs.tcl"
RINGS = ["ring_p_s", "ring_p_m", "ring_p_l", "ring_n_s", "ring_n_m", "ring_n_l"]


def layout(cell):
    return ROOT / "build" / "mag" / f"{cell}.mag"


def schematic(cell):
    return ROOT / "build" / "netlist" / f"{cell}.spice"


def inputs(cell, layout_path, schematic_path):
    return {"CELL": cell, "LAYOUT": str(layout_path), "SCHEMATIC": str(schematic_path)}


class RingLvs(unittest.TestCase):
    def setUp(self):
        built(*(path for cell in RINGS for path in (layout(cell), schematic(cell))))
        self.folder = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def edited_netlist(self, name, *edits):
        text = schematic("ring_p_s").read_text()
        for old, new in edits:
            if text.count(old) != 1:
                raise AssertionError(f"ring_p_s.spice no longer holds {old!r} once")
            text = text.replace(old, new)
        path = self.folder / name
        path.write_text(text)
        return path

    def assertMismatch(self, process, cell, finding):
        lines = tagged(process, f"ring_lvs {cell}:")
        self.assertNotEqual(process.returncode, 0, process.stdout[-2000:])
        self.assertTrue(lines, f"no ring_lvs line:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        self.assertEqual(lines[-1], "mismatch")
        self.assertTrue(any(finding in line for line in lines[:-1]), f"no finding with {finding!r} in {lines}")

    def test_signed_off_rings_match(self):
        processes = magic_all([
            (RING_LVS, self.folder, inputs(cell, layout(cell), schematic(cell))) for cell in RINGS])
        for cell, process in zip(RINGS, processes):
            with self.subTest(cell):
                self.assertEqual(tagged(process, f"ring_lvs {cell}:"), ["match"], process.stdout[-2000:])
                self.assertEqual(process.returncode, 0)

    def test_ring_cut_in_two_fails(self):
        source = self.folder / "source"
        target = self.folder / "target"
        source.mkdir()
        target.mkdir()
        shutil.copy(layout("ring_p_s"), source)
        process = magic(FAULTS / "ring_p_s_cut.tcl", self.folder, {
            "SOURCE": str(source / "ring_p_s.mag"), "TARGET": str(target)})
        self.assertEqual(tagged(process, "cut:"), ["wrote ring_p_s"], process.stderr[-2000:])

        process = magic(RING_LVS, self.folder, inputs("ring_p_s", target / "ring_p_s.mag", schematic("ring_p_s")))
        self.assertMismatch(process, "ring_p_s", "is not joined to B")

    def test_schematic_with_device_fails(self):
        netlists = {
            "kit device": self.edited_netlist(
                "kit.spice", ("*.PININFO B:B\n.ends", "*.PININFO B:B\nXM1 B B B B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1\n.ends")),
            "resistor": self.edited_netlist(
                "resistor.spice", ("*.PININFO B:B\n.ends", "*.PININFO B:B\nR1 B B 100\n.ends")),
        }
        processes = magic_all([
            (RING_LVS, self.folder, inputs("ring_p_s", layout("ring_p_s"), path)) for path in netlists.values()])
        for kind, process in zip(netlists, processes):
            with self.subTest(kind):
                self.assertMismatch(process, "ring_p_s", "schematic device x1/")

    def test_missing_layout_fails(self):
        process = magic(RING_LVS, self.folder, inputs("ring_p_s", self.folder / "ring_p_s.mag", schematic("ring_p_s")))
        self.assertMismatch(process, "ring_p_s", "is missing")

    def test_missing_schematic_fails(self):
        process = magic(RING_LVS, self.folder, inputs("ring_p_s", layout("ring_p_s"), self.folder / "ring_p_s.spice"))
        self.assertMismatch(process, "ring_p_s", "is missing")

    def test_garbled_netlist_line_fails(self):
        garbles = {
            "lone name": (("x1 B ring_p\n", "x1\n"), "unparsed line in garbled0.spice: x1"),
            "stray text": (("x1 B ring_p\n", "x1 B ring_p\n=B ring_p\n"), "unparsed line in garbled1.spice: =B"),
            "include": (("x1 B ring_p\n", "x1 B ring_p\n.include ring_p.spice\n"), "unparsed line in garbled2.spice: .include"),
            "open subckt": (("*.PININFO B:B\n.ends\n", "*.PININFO B:B\n"), "garbled3.spice ends inside .subckt ring_p"),
        }
        paths = [self.edited_netlist(f"garbled{index}.spice", edit) for index, (edit, _) in enumerate(garbles.values())]
        processes = magic_all([(RING_LVS, self.folder, inputs("ring_p_s", layout("ring_p_s"), path)) for path in paths])
        for (kind, (_, finding)), process in zip(garbles.items(), processes):
            with self.subTest(kind):
                self.assertMismatch(process, "ring_p_s", f"check failed: {finding}")

    def test_garbled_ext_line_fails(self):
        copy = self.folder / "ring_lvs.tcl"
        shutil.copy(RING_LVS, copy)
        process = magic(FAULTS / "ring_lvs_garbled_ext.tcl", self.folder, {
            "RING_LVS": str(copy), **inputs("ring_p_s", layout("ring_p_s"), schematic("ring_p_s"))})
        self.assertMismatch(process, "ring_p_s", "unparsed line in ring_p_s.ext")

    def test_port_name_mismatch_fails(self):
        path = self.edited_netlist(
            "vsub.spice",
            (".subckt ring_p_s B\n*.PININFO B:B\nx1 B ring_p", ".subckt ring_p_s VSUB\n*.PININFO VSUB:B\nx1 VSUB ring_p"))
        process = magic(RING_LVS, self.folder, inputs("ring_p_s", layout("ring_p_s"), path))
        self.assertMismatch(process, "ring_p_s", "ports differ: layout B, schematic VSUB")


if __name__ == "__main__":
    unittest.main()
