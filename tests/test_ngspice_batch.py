import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import ngspice_batch
from ngspice_batch import NgspiceError, figures, run, testbench, without_subcircuits

DIVIDER = """divider
v1 top 0 3
r1 top mid 1k
r2 mid 0 2k
.control
op
let vmid = v(mid)
print vmid
.endc
.end
"""

HALVES = """v1 top 0 3
x1 top mid 0 divider
.subckt divider top mid bottom
r1 top mid 1k
+ m=1
r2 mid bottom 2k
.ends
.control
op
print v(mid)
.endc"""


class Runner(unittest.TestCase):
    def test_divider_against_hand_value(self):
        # 3 V * 2k / 3k
        self.assertAlmostEqual(figures(run(DIVIDER), ["vmid"])["vmid"], 2.0, places=9)

    def test_simulation_error_fails(self):
        with self.assertRaises(NgspiceError):
            run(DIVIDER.replace("r2 mid 0 2k", "r2 mid 0 2k\nq1 a b c nosuchmodel"))

    def test_missing_vector_fails(self):
        with self.assertRaises(NgspiceError):
            run(DIVIDER.replace("let vmid = v(mid)", "let vmid = v(nowhere)"))

    def test_missing_figure_fails(self):
        with self.assertRaises(NgspiceError):
            figures(run(DIVIDER), ["vmid", "vtop"])

    def test_garbled_and_unparsed_lines_fail(self):
        for text in ("vmid = abc", "vmid = 1 2", "vmid = nan", "vmid = inf"):
            with self.subTest(text):
                with self.assertRaises(NgspiceError):
                    figures(text, ["vmid"])

    def test_subcircuits_dropped(self):
        kept = without_subcircuits(HALVES.splitlines())
        self.assertEqual(kept, ["v1 top 0 3", "x1 top mid 0 divider", ".control", "op", "print v(mid)", ".endc"])
        with self.assertRaises(NgspiceError):
            without_subcircuits(HALVES.replace(".ends", "").splitlines())

    def test_last_value_is_read(self):
        self.assertEqual(figures("vmid = 1\nother = x y\nvmid = 2", ["vmid"]), {"vmid": 2.0})


class Testbench(unittest.TestCase):
    def setUp(self):
        folder = Path(tempfile.mkdtemp(prefix="netlists-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        (folder / "tb_divider.spice").write_text(DIVIDER.replace("v1 top 0 3", "v1 top 0 {top}\n.param top=3"))
        (folder / "tb_plain.spice").write_text("plain\nr1 a 0 1k\n.end\n")
        patch = mock.patch.object(ngspice_batch, "NETLISTS", folder)
        patch.start()
        self.addCleanup(patch.stop)

    def test_later_parameter_wins(self):
        output = run(testbench("tb_divider", {"top": 6}))
        self.assertAlmostEqual(figures(output, ["vmid"])["vmid"], 4.0, places=9)

    def test_control_stands_in(self):
        output = run(testbench("tb_divider", control="op\nlet vtop = v(top)\nprint vtop"))
        self.assertAlmostEqual(figures(output, ["vtop"])["vtop"], 3.0, places=9)
        with self.assertRaises(NgspiceError):
            figures(output, ["vmid"])

    def test_control_without_block_fails(self):
        with self.assertRaises(NgspiceError):
            testbench("tb_plain", control="op")


if __name__ == "__main__":
    unittest.main()
