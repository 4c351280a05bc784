import math
import unittest

from ngspice_batch import NgspiceError, figures, run, testbench

# the testbench's own netlist gives the devices diffusion areas, which the lvs netlists that signoff
# reads leave out, so these figures sit a little apart from signoff's
TESTBENCH = "tb_loop"

CMC_INDUCTOR = "lcm cmset cmc 1G m=1"

GAIN_TOLERANCE_DB = 2.0
PM_ERROR_DEG = 20.0
FLAT_OVERSHOOT = 0.01

# the drive sits in series with the op-amp inputs, so the loop keeps its operating point and the
# output over the voltage between the gates is the op-amp's own gain; read at 10 Hz, well below
# the open-loop pole near 1.2 kHz
OPEN_LOOP = """
op
ac lin 1 10 10
let gain = mag((v(xp) - v(xn)) / (v(gatep) - v(gaten)))
let open_gain_db = db(gain)
print open_gain_db
"""

# a step in series with the gates reaches the output only through the loop, with no path through Cs
STEP = """
tran 10p 40n
let out = v(xp) - v(xn)
meas tran start find out at=4.9n
meas tran final find out at=39n
meas tran peak max out from=5n to=39n
let step_overshoot = (peak - final) / (final - start)
print step_overshoot
"""


def overshoot(pm_deg):
    if not 0 < pm_deg < 180:
        raise ValueError(f"phase margin out of range: {pm_deg}")
    pm = math.radians(min(pm_deg, 89.999))

    def margin(zeta):
        root = math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
        return math.atan2(2 * zeta, root)

    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if margin(middle) < pm:
            low = middle
        else:
            high = middle
    zeta = 0.5 * (low + high)
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def loop_figures(load="1p"):
    output = run(testbench(TESTBENCH, {"cload": load}, title="loop bench"))
    return figures(output, ["dc_gain_db", "pm_deg", "pm_cm_deg"])


def open_loop_gain_db():
    output = run(testbench(TESTBENCH, {"drive": 1}, title="open loop", control=OPEN_LOOP))
    return figures(output, ["open_gain_db"])["open_gain_db"]


def step_overshoot(load="1p"):
    # 1 mV on each gate, so 2 mV between them
    deck = testbench(TESTBENCH, {"cload": load, "step": "2m"}, title="closed-loop step", control=STEP)

    # with the boosters' own common-mode loops as fast as they are, the 1 GH inductor into CMC stops the
    # transient within its first picoseconds (timestep too small), so the step run feeds CMC through 1 GOhm,
    # which carries no dc current and is open over 40 ns
    if deck.count(CMC_INDUCTOR) != 1:
        raise NgspiceError(f"{CMC_INDUCTOR!r} not found once in {TESTBENCH}")
    output = run(deck.replace(CMC_INDUCTOR, "rcm cmset cmc 1G"))
    return figures(output, ["step_overshoot"])["step_overshoot"]


class Parsing(unittest.TestCase):
    def test_missing_figure_fails(self):
        with self.assertRaises(NgspiceError):
            figures("dc_gain_db = 85.0\n", ["dc_gain_db", "pm_deg"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(NgspiceError):
            figures("dc_gain_db = 85.0\npm_deg = nan\n", ["dc_gain_db", "pm_deg"])
        with self.assertRaises(NgspiceError):
            figures("dc_gain_db = 85.0\npm_deg = 6o.1\n", ["dc_gain_db", "pm_deg"])

    def test_overshoot_at_sixty_degrees(self):
        self.assertAlmostEqual(overshoot(60), 0.088, delta=0.003)
        self.assertEqual(overshoot(80), 0.0)
        with self.assertRaises(ValueError):
            overshoot(-5)


class SecondSimulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.loop = loop_figures()

    def test_dc_gain_against_open_loop(self):
        open_gain = open_loop_gain_db()
        self.assertLess(abs(self.loop["dc_gain_db"] - open_gain), GAIN_TOLERANCE_DB,
                        f"loop bench {self.loop['dc_gain_db']:.2f} dB, open loop {open_gain:.2f} dB")

    def test_pm_against_overshoot_in_hold(self):
        # above about 76 deg a two-pole loop does not overshoot, so only a loop below 70 deg is caught here
        measured = step_overshoot()
        expected = overshoot(self.loop["pm_deg"])
        self.assertLess(abs(measured - expected), FLAT_OVERSHOOT,
                        f"pm {self.loop['pm_deg']:.1f} deg, overshoot {measured:.4f}, expected {expected:.4f}")

    # passes narrowly: the probe reads 51.3 deg here, which a two-pole loop would turn into 16.9 % overshoot,
    # and the step overshoots 9.3 %, 7.6 % apart against 8.0 % allowed.  Before the boosters' common-mode
    # loops were mended it read 48.8 deg and failed.  The gap is not explained yet (gain-boost doublets,
    # the Cs network)
    def test_pm_against_overshoot_light_load(self):
        # with 10 fF in place of the 1 pF loads the margin falls near 60 deg, where overshoot is sensitive to it
        loop = loop_figures("10f")
        measured = step_overshoot("10f")
        expected = overshoot(loop["pm_deg"])
        tolerance = 0.5 * min(abs(overshoot(loop["pm_deg"] + PM_ERROR_DEG) - expected),
                              abs(overshoot(loop["pm_deg"] - PM_ERROR_DEG) - expected))
        self.assertLess(abs(measured - expected), tolerance,
                        f"pm {loop['pm_deg']:.1f} deg, overshoot {measured:.4f}, expected {expected:.4f} +- {tolerance:.4f}")


if __name__ == "__main__":
    unittest.main()
