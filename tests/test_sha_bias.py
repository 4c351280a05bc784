import unittest

from ngspice_batch import NETLISTS, NgspiceError, kit_library, run

TOLERANCE = 0.03
NOMINAL = 20e-6
CORNERS = ("tt", "ss", "ff")

# two op-amp bias diodes on sha_bias, from one 20 uA reference with its own supply
DECK = """sha_bias copies at {corner}
.lib {library} {corner}
.include {bias}
.include {ota}
vdd vdd 0 3.3
vsupply supply 0 3.3
iref supply ibias 20u
xbias vdd 0 ibias iba ibb sha_bias
va iba ia 0
vb ibb ib 0
xloada vdd 0 ia vbpa vcna vcpa vrefa ota_bias
xloadb vdd 0 ib vbpb vcnb vcpb vrefb ota_bias
.control
foreach celsius -40 125
  foreach volts 3.0 3.6
    option temp=$celsius
    alter vdd dc=$volts
    alter vsupply dc=$volts
    op
    echo "copy $celsius $volts $&i(va) $&i(vb)"
  end
end
.endc
.end
"""


def copies(output):
    """(temperature, supply, current) for each copy printed by the deck."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "copy":
            continue
        if len(words) != 5:
            raise NgspiceError(f"unparsed line: {line.strip()}")
        try:
            temp, supply, first, second = map(float, words[1:])
        except ValueError:
            raise NgspiceError(f"garbled line: {line.strip()}") from None
        found += [(temp, supply, first), (temp, supply, second)]
    if len(found) != 8:
        raise NgspiceError(f"{len(found)} copies printed, not 8")
    return found


def worst(found, nominal=NOMINAL):
    """The copy furthest from nominal, and its relative error."""
    current = max(found, key=lambda item: abs(item[2] / nominal - 1))
    return current, current[2] / nominal - 1


class Judge(unittest.TestCase):
    def test_worst_in_both_orders(self):
        low, high = (-40, 3.0, 19.5e-6), (125, 3.6, 20.7e-6)
        for found in ([low, high], [high, low]):
            with self.subTest(first=found[0]):
                self.assertEqual(worst(found)[0], high)

    def test_just_past_the_tolerance(self):
        for current, inside in ((20.59e-6, True), (20.61e-6, False), (19.41e-6, True), (19.39e-6, False)):
            with self.subTest(current=current):
                self.assertEqual(abs(worst([(27, 3.3, current)])[1]) <= TOLERANCE, inside)

    def test_short_and_garbled_output_fails(self):
        with self.assertRaises(NgspiceError):
            copies("copy -40 3.0 2e-05 2e-05\n")
        with self.assertRaises(NgspiceError):
            copies("copy -40 3.0 2e-05\n" * 4)
        with self.assertRaises(NgspiceError):
            copies("copy -40 3.0 2e-05 x\n" * 4)


class Copies(unittest.TestCase):
    """Each op-amp's bias must be 20 uA within 3 % at every corner and vertex: the tails
    and folding currents scale with it, and so does most of the cell's current."""

    def test_every_corner_and_vertex(self):
        # ota_bias comes with the op-amp's netlist
        for name in ("sha_bias", "ota_fcgb"):
            if not (NETLISTS / f"{name}.spice").is_file():
                self.fail(f"netlist missing: {name}.spice (make netlist)")
        for corner in CORNERS:
            with self.subTest(corner=corner):
                output = run(DECK.format(corner=corner, library=kit_library(), bias=NETLISTS / "sha_bias.spice",
                                         ota=NETLISTS / "ota_fcgb.spice"))
                (temp, supply, current), error = worst(copies(output))
                self.assertLessEqual(abs(error), TOLERANCE,
                                     f"{corner}, {temp:g} C, {supply:g} V: {current * 1e6:.2f} uA")


if __name__ == "__main__":
    unittest.main()
