import json
import math
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from magic_batch import ROOT
from ngspice_batch import NETLISTS, run, testbench

sys.path.insert(0, str(ROOT / "benches"))
from settle import settle_ns  # noqa: E402

CELLS = ["cmfb_sc", "tgate_s1e", "tgate_s2", "tgate_sm", "tgate_l", "mimarray_cs"]
GAIN = 1e4
INPUT = 200e-15
SAMPLING = json.loads((ROOT / "sizing" / "sizes.json").read_text())["cs"]["ff"] * 1e-15
TOLERANCE = 0.10

# a one-pole stand-in with the ports of ota_fcgb, an ideal output common mode and the input
# capacitance of the plan, which holds the summing nodes while every switch is open
STAND_IN = """
.subckt ota_fcgb VDD VSS IBIAS INP INN OUTP OUTN CMC VREF
cinp INP 0 {input}
cinn INN 0 {input}
ein pole 0 INP INN {gain}
rpole pole x 1k
cpole x 0 {capacitance}
emid mid 0 VDD 0 0.5
eoutp OUTP mid x 0 0.5
eoutn OUTN mid x 0 -0.5
eref VREF 0 VDD 0 0.4
ribias IBIAS 0 10k
rcmc CMC 0 1g
.ends
"""


def subcircuits(text):
    """Each .subckt block of a netlist by name."""
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", text)}


def cells(tau):
    blocks = {}
    for cell in CELLS:
        netlist = NETLISTS / f"{cell}.spice"
        if not netlist.is_file():
            raise AssertionError(f"netlist missing: {netlist} (make netlist)")
        for name, block in subcircuits(netlist.read_text()).items():
            blocks.setdefault(name, block)
    return STAND_IN.format(input=INPUT, gain=GAIN, capacitance=GAIN * tau / 1e3) + "\n".join(blocks.values())


def hand_ns(tau):
    # the loop closes with tau / beta, and the op-amp output steps by 0.5 V from its sampling value to 1/4096 V;
    # the merge switch and the 0.5 ns clock edge add a few per cent
    beta = SAMPLING / (SAMPLING + INPUT)
    return tau / beta * math.log(0.5 * 4096) * 1e9


def bench_settle_ns(tau):
    folder = Path(tempfile.mkdtemp(prefix="hold_step-"))
    try:
        deck = testbench("tb_hold_step", params={"vdd": 3.3}, corner="tt", temp=27, cells=cells(tau))
        (folder / "run.log").write_text(run(deck, folder=folder))
        return settle_ns(folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


class OnePole(unittest.TestCase):
    def test_settling_against_hand_value(self):
        for tau in (1.5e-9, 2.5e-9):
            with self.subTest(tau=tau):
                measured, expected = bench_settle_ns(tau), hand_ns(tau)
                self.assertLess(abs(measured / expected - 1), TOLERANCE,
                                f"tau {tau * 1e9:.1f} ns: bench {measured:.2f} ns, hand {expected:.2f} ns")


if __name__ == "__main__":
    unittest.main()
