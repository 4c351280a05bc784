import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from magic_batch import CASES, FAULTS, ROOT, built, magic, magic_all, tagged

CHECK_RINGS = ROOT / "checks" / "check_rings.tcl"
MAG = ROOT / "build" / "mag"
PRIMITIVES = ["mos_n_s", "mos_n_m", "mos_n_l", "mos_p_s", "mos_p_m", "mos_p_l", "mos_n_m_d",
              "tgate_s", "tgate_m", "tgate_l", "tgate_m_b"]
LATER = ("mirror_", "diffpair_", "mimarray_")
BOX = r"\((-?[0-9.e-]+ ){3}-?[0-9.e-]+\) um"
DEVICE = re.compile(rf"^(instance \S+ \(\S+\): )?(nmos|pmos|mim) at {BOX}: ")


def layout(cell):
    return MAG / f"{cell}.mag"


def inputs(cell, path):
    return {"CELL": cell, "LAYOUT": str(path)}


class CheckRings(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        built(*(layout(cell) for cell in PRIMITIVES + ["ring_p_s"]))
        cls.cases = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        process = magic(CASES / "ring_enclosure.tcl", cls.cases, {"LIB": str(ROOT / "lib"), "OUT": str(cls.cases)})
        if process.returncode != 0 or "cases: wrote instance_in_ring" not in process.stdout:
            shutil.rmtree(cls.cases, ignore_errors=True)
            raise AssertionError(f"ring_enclosure.tcl failed:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.cases, ignore_errors=True)

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def check(self, cell, path):
        return magic(CHECK_RINGS, self.folder, inputs(cell, path))

    def fault(self, script, cell):
        source = self.folder / "source"
        target = self.folder / "target"
        source.mkdir(exist_ok=True)
        target.mkdir(exist_ok=True)
        shutil.copy(layout("mos_n_m"), source)
        process = magic(FAULTS / script, self.folder, {"SOURCE": str(source / "mos_n_m.mag"), "TARGET": str(target)})
        self.assertEqual(tagged(process, "fault:"), [f"wrote {cell}"], process.stderr[-2000:])
        return target / f"{cell}.mag"

    def assertPass(self, process, cell):
        lines = tagged(process, f"check_rings {cell}:")
        self.assertTrue(lines, f"no check_rings line:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        self.assertEqual(lines[-1], "pass", "\n".join(lines))
        self.assertEqual(process.returncode, 0)
        devices = [line for line in lines if DEVICE.match(line)]
        self.assertTrue(devices, f"no device line in {lines}")
        for line in devices:
            self.assertRegex(line, r": enclosed by (p|n)\+ ring$")
        return devices

    def assertFail(self, process, cell, finding):
        """finding is a regular expression searched for in the lines before the verdict"""
        lines = tagged(process, f"check_rings {cell}:")
        self.assertNotEqual(process.returncode, 0, process.stdout[-2000:])
        self.assertTrue(lines, f"no check_rings line:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        self.assertEqual(lines[-1], "fail")
        self.assertTrue(any(re.search(finding, line) for line in lines[:-1]), f"no finding {finding!r} in {lines}")

    def test_signed_off_cells_pass(self):
        later = sorted(path.stem for path in MAG.glob("*.mag") if path.stem.startswith(LATER))
        cells = PRIMITIVES + later
        print(f"\ncheck_rings on {len(cells)} cells: {' '.join(cells)}", file=sys.stderr)
        before = {cell: layout(cell).read_bytes() for cell in cells}
        processes = magic_all([(CHECK_RINGS, self.folder, inputs(cell, layout(cell))) for cell in cells])
        for cell, process in zip(cells, processes):
            with self.subTest(cell):
                devices = self.assertPass(process, cell)
                kinds = {DEVICE.match(line).group(2) for line in devices}
                if cell.startswith("tgate_"):
                    self.assertEqual(kinds, {"nmos", "pmos"})
                elif re.search(r"_n_[sml]$", cell):
                    self.assertEqual(kinds, {"nmos"})
                elif re.search(r"_p_[sml]$", cell):
                    self.assertEqual(kinds, {"pmos"})
                self.assertEqual(layout(cell).read_bytes(), before[cell], "the check changed its input")

    def test_cell_without_device_fails(self):
        self.assertFail(self.check("ring_p_s", layout("ring_p_s")), "ring_p_s", "no nmos, pmos or MiM device found, so nothing was checked")

    def test_ring_segment_deleted_fails(self):
        path = self.fault("ring_segment_deleted.tcl", "mos_n_m_segment_deleted")
        self.assertFail(self.check(path.stem, path), path.stem, rf"^nmos at {BOX}: OPEN, not enclosed by a p\+ ring$")

    def test_ring_corner_gap_fails(self):
        path = self.fault("ring_corner_gap.tcl", "mos_n_m_corner_gap")
        self.assertFail(self.check(path.stem, path), path.stem, rf"^nmos at {BOX}: OPEN, not enclosed by a p\+ ring$")

    def test_gap_of_one_grid_step_fails(self):
        path = self.fault("ring_gap_one_step.tcl", "mos_n_m_gap_one_step")
        intact, gapped = magic_all([
            (CHECK_RINGS, self.folder, inputs("mos_n_m", layout("mos_n_m"))),
            (CHECK_RINGS, self.folder, inputs(path.stem, path)),
        ])
        self.assertPass(intact, "mos_n_m")
        self.assertFail(gapped, path.stem, rf"^nmos at {BOX}: OPEN, not enclosed by a p\+ ring$")

    def test_ring_of_wrong_kind_fails(self):
        findings = {
            "nmos_in_n_ring": rf"^nmos at {BOX}: WRONG KIND, enclosed only by an n\+ ring$",
            "pmos_in_p_ring": rf"^pmos at {BOX}: WRONG KIND, enclosed only by a p\+ ring$",
        }
        processes = magic_all([(CHECK_RINGS, self.folder, inputs(cell, self.cases / f"{cell}.mag")) for cell in findings])
        for (cell, finding), process in zip(findings.items(), processes):
            with self.subTest(cell):
                self.assertFail(process, cell, finding)

    def test_device_outside_every_ring_fails(self):
        findings = {
            "nmos_bare": rf"^nmos at {BOX}: OPEN, not enclosed by a p\+ ring$",
            "mim_bare": r"^mim at \(0 0 4 4\) um: OPEN, not enclosed by a p\+ ring$",
            "bare_instance": rf"^instance nmos_bare_0 \(nmos_bare\), its devices at {BOX}: OPEN, not enclosed by a p\+ ring$",
        }
        processes = magic_all([(CHECK_RINGS, self.folder, inputs(cell, self.cases / f"{cell}.mag")) for cell in findings])
        for (cell, finding), process in zip(findings.items(), processes):
            with self.subTest(cell):
                self.assertFail(process, cell, finding)

    def test_enclosed_cases_pass(self):
        cells = ["mim_in_p_ring", "ringed_instances", "instance_in_ring", "arrayed_instance"]
        processes = magic_all([(CHECK_RINGS, self.folder, inputs(cell, self.cases / f"{cell}.mag")) for cell in cells])
        for cell, process in zip(cells, processes):
            with self.subTest(cell):
                self.assertPass(process, cell)
        instances = {
            "ringed_instances": ["ringed_n_0 (ringed_n)", "ringed_p_0 (ringed_p)", "ringed_tgate_0 (ringed_tgate)"],
            "arrayed_instance": ["ringed_n_0 (ringed_n)"],
        }
        for cell, names in instances.items():
            lines = tagged(processes[cells.index(cell)], f"check_rings {cell}:")
            for name in names:
                self.assertTrue(any(line.startswith(f"instance {name}") for line in lines), f"no {name} in {lines}")
        arrayed = tagged(processes[cells.index("arrayed_instance")], "check_rings arrayed_instance:")
        self.assertEqual(len([line for line in arrayed if DEVICE.match(line)]), 16, arrayed)

    def test_missing_layout_fails(self):
        self.assertFail(self.check("mos_n_m", self.folder / "mos_n_m.mag"), "mos_n_m", r"^layout \S+/mos_n_m\.mag is missing$")

    def test_missing_subcell_fails(self):
        shutil.copy(self.cases / "bare_instance.mag", self.folder)
        self.assertFail(self.check("bare_instance", self.folder / "bare_instance.mag"),
                        "bare_instance", "^check failed: subcell nmos_bare could not be read$")

    def test_garbled_layout_fails(self):
        lines = layout("mos_n_m").read_text().splitlines(keepends=True)
        rect = next(index for index, line in enumerate(lines) if line.startswith("rect "))
        short = " ".join(lines[rect].split()[:4])
        garbles = {
            "short rect": ({rect: short + "\n"}, f"unparsed line in garbled0.mag: {short}$"),
            "stray word": ({rect: lines[rect] + "ring\n"}, "unparsed line in garbled1.mag: ring$"),
            "unknown layer": ({lines.index("<< mvnmos >>\n"): "<< mvnmoss >>\n"}, "unknown layer mvnmoss in garbled2.mag$"),
            "wrong kit": ({lines.index("tech sky130A\n"): "tech nokit\n"}, "garbled3.mag is drawn in technology nokit, not sky130A$"),
            "no end": ({lines.index("<< end >>\n"): ""}, "garbled4.mag has no << end >> line$"),
        }
        cells = []
        for index, (edits, _) in enumerate(garbles.values()):
            cell = f"garbled{index}"
            edited = [edits.get(number, line) for number, line in enumerate(lines)]
            (self.folder / f"{cell}.mag").write_text("".join(edited))
            cells.append(cell)
        processes = magic_all([(CHECK_RINGS, self.folder, inputs(cell, self.folder / f"{cell}.mag")) for cell in cells])
        for (kind, (_, finding)), cell, process in zip(garbles.items(), cells, processes):
            with self.subTest(kind):
                self.assertFail(process, cell, f"^check failed: {finding}")

if __name__ == "__main__":
    unittest.main()
