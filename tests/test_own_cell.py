import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from magic_batch import CASES, ROOT, magic

OWN = CASES / "own_cell"


class OwnCell(unittest.TestCase):
    """The README's use in a designer's own work: a mirror at a size of its
    own, drawn, netlisted with the kit's xschemrc and signed off."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="drogue-own-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)
        shutil.copytree(OWN, self.folder, dirs_exist_ok=True)
        self.env = {**os.environ, "DROGUE": str(ROOT)}

    def xschem(self, schematic, lvs):
        settings = "set lvs_netlist 1; set undo_type memory" if lvs else "set undo_type memory"
        process = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", settings, "-o", ".", schematic],
            cwd=self.folder, env=self.env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        netlist = self.folder / schematic.replace(".sch", ".spice")
        if process.returncode or not netlist.is_file():
            raise AssertionError(f"xschem did not write {netlist.name}:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        return netlist.read_text()

    def test_own_mirror_signs_off(self):
        process = magic(self.folder / "my_mirror.tcl", self.folder, {"DROGUE": str(ROOT)})
        self.assertTrue((self.folder / "my_mirror.mag").is_file(), process.stdout[-2000:])

        cell = self.xschem("my_mirror.sch", lvs=True)
        self.assertIn(".subckt my_mirror IN OUT S B", cell)
        self.assertIn(".subckt mirror_n IN OUT S B", cell, "the drogue symbols were not found on xschem's path")
        self.xschem("tb_my_mirror.sch", lvs=False)

        process = subprocess.run(
            ["signoff", "run", "signoff.toml"], cwd=self.folder, env=self.env,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
        lines = process.stdout.strip().splitlines()
        self.assertTrue(lines, process.stderr[-2000:])
        self.assertTrue(lines[-1].startswith("SIGNOFF PASS"), "\n".join(lines[-30:]))
        self.assertEqual(process.returncode, 0)


if __name__ == "__main__":
    unittest.main()
