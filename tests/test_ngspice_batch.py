import unittest

from ngspice_batch import NgspiceError, figures, run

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

    def test_last_value_is_read(self):
        self.assertEqual(figures("vmid = 1\nother = x y\nvmid = 2", ["vmid"]), {"vmid": 2.0})


if __name__ == "__main__":
    unittest.main()
