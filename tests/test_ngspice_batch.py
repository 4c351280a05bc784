import unittest

from ngspice_batch import NgspiceError, figures, run, without_subcircuits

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


if __name__ == "__main__":
    unittest.main()
