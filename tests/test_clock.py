import bisect
import re
import shutil
import tempfile
import time
import unittest
from pathlib import Path

from ngspice_batch import NETLISTS, NgspiceError, figures, kit_library, run, testbench

VDD = 3.3
DV = 0.02
INSTANTS = {"a": (50e-9, 150e-9), "b": (100e-9,)}
WINDOW = 24e-9
# the two readings agree within 0.1 ps at tt; a missing twin moves the lead by about 6 %
TOLERANCE = 0.02
FIGURES = ["lead_ns", "gap_ns", "order_ns", "merge_ns", "edge_ns", "skew_ps", "read_ns", "idd_ma"]
PHASES = [f"{x}_{phase}" for x in "ab" for phase in ("p1e", "p1eb", "p1", "p1b")]

# the conductance of each sampling switch against the voltage on one gate, with the other device held off;
# at one input level a transmission gate conducts through its two devices side by side, so they add
TABLES = """
vdd vdd 0 {vdd}
vss vss 0 0
vn gn 0 0
vp gp 0 {vdd}
vcm vcm 0 {middle}
vcm_d vcm_d 0 {middle_d}
vlow low 0 {low}
vlow_d low_d 0 {low_d}
vhigh high 0 {high}
vhigh_d high_d 0 {high_d}
xs1e vcm_d m_s1e gn gp vdd vss tgate_s1e
vm_s1e m_s1e vcm 0
xs1lo low_d m_s1lo gn gp vdd vss tgate_l
vm_s1lo m_s1lo low 0
xs1hi high_d m_s1hi gn gp vdd vss tgate_l
vm_s1hi m_s1hi high 0
.control
set wr_singlescale
dc vn 0 {vdd} 0.005
wrdata n.dat i(vm_s1e) i(vm_s1lo) i(vm_s1hi)
dc vp 0 {vdd} 0.005
wrdata p.dat i(vm_s1e) i(vm_s1lo) i(vm_s1hi)
.endc
"""


def subcircuits(text):
    return re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b.*?$", text)


def columns(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip()[0].isalpha()]
    if not rows:
        raise AssertionError(f"{path.name} is empty")
    return [list(column) for column in zip(*rows)]


def interpolate(xs, ys, x):
    index = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def falling(times, values, level, start):
    for index in range(1, len(times)):
        if times[index] <= start or times[index] > start + WINDOW:
            continue
        if values[index - 1] >= level > values[index]:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            return t0 + (t1 - t0) * (v0 - level) / (v0 - v1)
    raise AssertionError(f"no fall through {level} within {WINDOW * 1e9:.0f} ns of {start * 1e9:.0f} ns")


def conductance_tables(folder, cells):
    """Conductance against gate voltage of S1e at VCM and S1 at VCM -+ 0.25 V, by DC sweep."""
    middle = VDD / 2
    deck = "\n".join([f"tables\n.lib {kit_library()} tt\n.temp 27"] + cells + [TABLES.format(
        vdd=VDD, middle=middle, middle_d=middle + DV, low=middle - 0.25, low_d=middle - 0.25 + DV,
        high=middle + 0.25, high_d=middle + 0.25 + DV), ".end", ""])
    run(deck, folder=folder)
    tables = {}
    for device in ("n", "p"):
        sweep = columns(folder / f"{device}.dat")
        for index, switch in enumerate(("s1e", "s1lo", "s1hi")):
            tables[switch, device] = (sweep[0], [current / DV for current in sweep[1 + index]])
    return tables


def lead_from_gates(folder, tables):
    """The lead read from the phase voltages through the DC tables, worst of both levels and channels."""
    data = columns(folder / "phases.dat")
    times, waves = data[0], dict(zip(PHASES, data[1:]))

    def normalised(switch, true, complement):
        on_n, on_p = tables[switch, "n"], tables[switch, "p"]
        on = interpolate(*on_n, VDD) + interpolate(*on_p, 0.0)
        return [(interpolate(*on_n, vn) + interpolate(*on_p, vp)) / on for vn, vp in zip(true, complement)]

    leads = []
    for x, instants in INSTANTS.items():
        early = normalised("s1e", waves[f"{x}_p1e"], waves[f"{x}_p1eb"])
        for instant in instants:
            cut = falling(times, early, 0.01, instant)
            for switch in ("s1lo", "s1hi"):
                late = normalised(switch, waves[f"{x}_p1"], waves[f"{x}_p1b"])
                leads.append(falling(times, late, 0.01, instant) - cut)
    return min(leads) * 1e9


def bench(folder, without=None):
    netlist = (NETLISTS / "tb_clock.spice").read_text()
    words = netlist.splitlines()
    start = next(index for index, line in enumerate(words) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(words) if line.strip().lower() == ".endc")
    control = words[start + 1:end] + ["set wr_singlescale", "wrdata phases.dat " + " ".join(f"v({net})" for net in PHASES)]
    deck = testbench("tb_clock", params={"vdd": VDD}, corner="tt", temp=27, control="\n".join(control))
    if without:
        deck = "\n".join(line for line in deck.splitlines() if line.split(" ")[0].lower() not in without)
    start = time.monotonic()
    output = run(deck, folder=folder)
    found = figures(output, FIGURES)
    found["seconds"] = time.monotonic() - start
    return found, subcircuits(netlist)


def compare(folder, without=None):
    found, cells = bench(folder, without)
    by_gates = lead_from_gates(folder, conductance_tables(folder, cells))
    if abs(found["lead_ns"] / by_gates - 1) > TOLERANCE:
        raise AssertionError(f"lead by probes {found['lead_ns']:.3f} ns, by gate voltage {by_gates:.3f} ns")
    return found, by_gates


class Lead(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="clock-"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_probes_against_gate_voltage(self):
        found, by_gates = compare(self.folder)
        print(f"\ntb_clock at tt, one thread, {found.pop('seconds'):.1f} s: "
              f"{', '.join(f'{name} {value:.4g}' for name, value in found.items())}; lead by gate voltage {by_gates:.3f} ns")

    def test_probe_without_twin_fails(self):
        with self.assertRaises(AssertionError):
            compare(self.folder, without=("xtwin_s1e_a", "xtwin_s1e_b"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(NgspiceError):
            figures("lead_ns = 1.73.2\n", ["lead_ns"])


if __name__ == "__main__":
    unittest.main()
