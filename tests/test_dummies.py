import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from magic_batch import ROOT, magic, tagged

LIB = ROOT / "lib"

# drogue::mos -type n -w 2 -l 0.5 -nf 2: fingers of 1 um, end columns
# 0.285 um wide (licon.5c, licon.1, licon.11) and inner columns 0.28 um
ENDS_AREA = 1.13
ENDS_PERIMETER = 10.26
INNER_AREA = 0.28

CONFIG = """name = "dummies"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[library]
cells = ["lump_s", "lump_d"]
layout = "{cell}.mag"
schematic = "{cell}.spice"
"""

SCHEMATIC = """.subckt {cell} D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2
X2 {ends} B {ends} B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=2
.ends
"""

DRAW = """lappend auto_path $::env(LIB)
package require drogue
foreach {name ends} {lump_s s lump_d d} {
    drogue::mos -type n -w 2 -l 0.5 -nf 2 -ends $ends -name $name
    drogue::write $name.mag
    puts "draw: wrote $name"
}
puts "draw: done"
quit -noprompt
"""


def devices(netlist):
    """Transistors of an extracted netlist as dicts of nets and sizes."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        sizes = dict(re.findall(r"\b(ad|as|pd|ps|w|l)=(\S+)", line))
        if set(sizes) != {"ad", "as", "pd", "ps", "w", "l"}:
            raise AssertionError(f"unreadable device line: {line}")
        found.append({"d": words[1], "g": words[2], "s": words[3], "b": words[4],
                      **{key: float(value) for key, value in sizes.items()}})
    if not found:
        raise AssertionError("the netlist holds no transistor")
    return found


def area_on(found, net):
    """Junction area that the netlist gives net, summed over every device."""
    return sum(device["ad"] * (device["d"] == net) + device["as"] * (device["s"] == net) for device in found)


class DummyArea(unittest.TestCase):
    """Magic 8.3.629 gives the first dummy on a node the node's whole
    diffusion as its source area, although the dummy's gate is on the rail."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="drogue-dummies-"))
        try:
            (cls.folder / "draw.tcl").write_text(DRAW)
            process = magic(cls.folder / "draw.tcl", cls.folder, {"LIB": str(LIB)})
            if "done" not in tagged(process, "draw:"):
                raise AssertionError(f"draw.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
            (cls.folder / "signoff.toml").write_text(CONFIG)
            for cell, ends in (("lump_s", "S"), ("lump_d", "D")):
                (cls.folder / f"{cell}.spice").write_text(SCHEMATIC.format(cell=cell, ends=ends))
            process = subprocess.run(
                ["signoff", "extract", "signoff.toml", "lump_s", "lump_d", "--to", "extracted", "--out", "out"],
                cwd=cls.folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
            cls.netlists = {}
            for cell in ("lump_s", "lump_d"):
                path = cls.folder / "extracted" / f"{cell}.spice"
                if not path.is_file():
                    raise AssertionError(f"signoff extract wrote no {path.name}:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
                cls.netlists[cell] = path.read_text()
        except BaseException:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def dummies(self, found):
        return [device for device in found if device["d"] == device["s"]]

    def test_dummies_sit_on_the_end_terminal_with_their_gates_on_the_rail(self):
        for cell, ends in (("lump_s", "S"), ("lump_d", "D")):
            with self.subTest(cell):
                dummies = self.dummies(devices(self.netlists[cell]))
                self.assertEqual(len(dummies), 2)
                for dummy in dummies:
                    self.assertEqual((dummy["d"], dummy["g"], dummy["b"]), (ends, "B", "B"))
                    self.assertAlmostEqual(dummy["w"], 1.0)

    def test_first_dummy_carries_the_whole_node(self):
        for cell in ("lump_s", "lump_d"):
            with self.subTest(cell):
                dummies = sorted(self.dummies(devices(self.netlists[cell])), key=lambda device: -device["as"])
                self.assertAlmostEqual(dummies[0]["as"], ENDS_AREA, places=4)
                self.assertAlmostEqual(dummies[0]["ps"], ENDS_PERIMETER, places=4)
                self.assertEqual((dummies[1]["as"], dummies[1]["ps"]), (0, 0))

    def test_end_node_is_counted_once_more(self):
        for cell, ends, inner in (("lump_s", "S", "D"), ("lump_d", "D", "S")):
            with self.subTest(cell):
                found = devices(self.netlists[cell])
                self.assertAlmostEqual(area_on(found, ends), 1.835, places=4)
                self.assertAlmostEqual(area_on(found, ends) - ENDS_AREA, 0.705, places=4)
                self.assertAlmostEqual(area_on(found, inner), INNER_AREA, places=4)


BARE = """lappend auto_path $::env(LIB)
package require drogue
ext2spice lvs
foreach {name call} {
    bare_n {drogue::mos -type n -w 2 -l 0.5 -nf 2 -dummies 2 -ring 0}
    bare_p {drogue::mos -type p -w 2 -l 0.5 -nf 2 -ring 0 -ends d}
    bare_cc {drogue::mirror -style cc -type n -w 4 -l 1 -nf 4 -ring 0}
} {
    {*}$call -name $name
    load $name
    extract all
    ext2spice -o $name.spice
    puts "bare: extracted $name"
}
puts "bare: done"
quit -noprompt
"""


class BareRow(unittest.TestCase):
    """A row drawn with -ring 0 joins its dummy gates to its port B."""

    def test_dummy_gates_are_on_port_b(self):
        folder = Path(tempfile.mkdtemp(prefix="drogue-dummies-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        (folder / "bare.tcl").write_text(BARE)
        process = magic(folder / "bare.tcl", folder, {"LIB": str(LIB)})
        self.assertIn("done", tagged(process, "bare:"), process.stdout[-2000:] + process.stderr[-2000:])
        for cell, ends, count in (("bare_n", "S", 4), ("bare_p", "D", 2), ("bare_cc", "S", 4)):
            with self.subTest(cell):
                text = (folder / f"{cell}.spice").read_text()
                self.assertRegex(text, rf"(?m)^\.subckt {cell} .*\bB\b")
                dummies = [line.split()[1:4] for line in text.splitlines()
                           if line.startswith("X") and line.split()[1] == line.split()[3]]
                self.assertEqual(dummies, [[ends, "B", ends]] * count)


class DeviceLines(unittest.TestCase):
    """The reading of extracted device lines, on written cases."""

    LINE = "X0 S B S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.285 pd=2.57 as=1.13 ps=10.26 w=1 l=0.5\n"

    def test_areas_add_up_per_net(self):
        found = devices(self.LINE + self.LINE.replace("X0 S B S", "X1 D G S").replace("as=1.13", "as=0.14"))
        self.assertAlmostEqual(area_on(found, "S"), 0.285 + 1.13 + 0.14)
        self.assertAlmostEqual(area_on(found, "D"), 0.285)

    def test_line_without_areas_fails(self):
        with self.assertRaises(AssertionError):
            devices("X0 S B S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n")

    def test_netlist_without_devices_fails(self):
        with self.assertRaises(AssertionError):
            devices("* nothing\n.subckt lump_s D G S B\n.ends\n")


if __name__ == "__main__":
    unittest.main()
