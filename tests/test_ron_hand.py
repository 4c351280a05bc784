import ast
import math
import operator
import os
import re
import shutil
import tempfile
import unittest
from pathlib import Path

from ngspice_batch import figures, run, testbench

TGATE_L = {"wn": 75, "wp": 150, "l": 0.5, "nf": 15}
VDD = 3.3
VIN = 1.65
TOLERANCE = 0.2

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON0 = 8.8541878128e-12
EPSILON_SI = 11.7 * EPSILON0
NI = 1.45e10
TEMPERATURE = 300.15

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class ModelError(Exception):
    pass


def kit():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")


def evaluate(text, names):
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ModelError(f"unknown parameter {node.id} in {{{text}}}")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ModelError(f"can't evaluate {{{text}}}")

    try:
        return walk(ast.parse(text.strip(), mode="eval").body)
    except SyntaxError as error:
        raise ModelError(f"can't parse {{{text}}}") from error


def number(text, names):
    if text.startswith("{") and text.endswith("}"):
        return evaluate(text[1:-1], names)
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"not a number: {text}") from None


def corner_names(folder, process):
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", (folder / "sky130.lib.spice").read_text())
    if not section:
        raise ModelError(f"sky130.lib.spice has no section {process}")
    names = {}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", section[1]):
        names[name.lower()] = number(value, names)
    for line in (folder / "continuous" / f"parameters_fet_{process}.spice").read_text().split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        # the monte carlo tail after the braces is off here, as MC_PR_SWITCH is 0
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\{[^}]*\})(\s*\+.*)?", line.strip())
        if not match:
            raise ModelError(f"unparsed line in parameters_fet_{process}.spice: {line}")
        names[match[1].lower()] = number(match[2], names)
    return names


def cards(folder, device):
    text = (folder / "continuous" / "models_fet.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt\s+{device}\s.*?^\.ends", text)
    if not body:
        raise ModelError(f"models_fet.spice has no subcircuit {device}")
    found = []
    for card in re.findall(r"(?ms)^\.model\s+(\S+)\s+([np]mos)\s*\n(.*?)(?=^[ \t]*$|^\.|^M|^\*)", body[0]):
        name, kind, lines = card
        joined = " ".join(line.strip()[1:] for line in lines.strip().split("\n"))
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", joined)
        if re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "", joined).strip():
            raise ModelError(f"unparsed text in card {name}")
        found.append({"name": name, "type": 1 if kind == "nmos" else -1, **{key.lower(): value for key, value in pairs}})
    if not found:
        raise ModelError(f"no model cards under {device}")
    return found


def pick(found, length, width):
    def inside(card, value, side):
        if f"{side}min" not in card or f"{side}max" not in card:
            raise ModelError(f"{card['name']} has no {side}min or {side}max")
        return number(card[f"{side}min"], {}) * (1 - 1e-9) <= value < number(card[f"{side}max"], {}) * (1 - 1e-9)

    chosen = [card for card in found if inside(card, length, "l") and inside(card, width, "w")]
    if len(chosen) != 1:
        raise ModelError(f"{len(chosen)} bins hold l={length} w={width}")
    return chosen[0]


def device_ron(folder, device, width, length, fingers, vgs, vbs, process="tt"):
    names = corner_names(folder, process)
    card = pick(cards(folder, device), length * 1e-6, width / fingers * 1e-6)

    # the kit shifts vth per corner through delvto, which this estimate leaves out
    shift = f"sw_vth0_{device}"
    if names.get(shift) != 0:
        raise ModelError(f"{shift} is {names.get(shift)} at {process}, not 0")
    if number(card["mobmod"], names) != 0 or number(card["binunit"], names) != 2:
        raise ModelError(f"{card['name']}: this estimate reads mobmod 0 and binunit 2 only")

    def plain(key):
        if key not in card:
            raise ModelError(f"{card['name']} has no {key}")
        return number(card[key], names)

    leff = length * 1e-6 - 2 * plain("lint")
    weff = width / fingers * 1e-6 - 2 * plain("wint")

    def binned(key):
        value = plain(key)
        for prefix, scale in (("l", 1 / leff), ("w", 1 / weff), ("p", 1 / (leff * weff))):
            value += number(card[prefix + key], names) * scale if prefix + key in card else 0
        return value

    # threshold: body effect with its lpeb scaling, and roll-off
    thermal = BOLTZMANN * TEMPERATURE / CHARGE
    ndep = plain("ndep")
    phis = 0.4 + thermal * math.log(ndep / NI)
    k1, k2 = binned("k1"), binned("k2")
    vth = card["type"] * binned("vth0")
    vth += k1 * (math.sqrt(phis - vbs) - math.sqrt(phis)) * math.sqrt(1 + plain("lpeb") / leff)
    vth += k1 * (math.sqrt(1 + plain("lpe0") / leff) - 1) * math.sqrt(phis)
    vth -= k2 * vbs

    # the pfet card carries a strong roll-off (dvt0 near 4.7), worth some 0.17 V at l = 0.5, so it stays in
    toxe = plain("toxe")
    depletion = math.sqrt(2 * EPSILON_SI * (phis - vbs) / (CHARGE * ndep * 1e6))
    characteristic = math.sqrt(EPSILON_SI / (plain("epsrox") * EPSILON0) * toxe * depletion) * (1 + binned("dvt2") * vbs)
    builtin = thermal * math.log(ndep * plain("nsd") / NI ** 2)
    vth -= 0.5 * binned("dvt0") / (math.cosh(binned("dvt1") * leff / characteristic) - 1) * (builtin - phis)

    # channel and series resistance, per finger
    overdrive = vgs - vth
    if overdrive <= 0:
        raise ModelError(f"{device} is off: vgs {vgs:.3f} V, vth {vth:.3f} V")
    field = (overdrive + 2 * vth) / toxe
    mobility = binned("u0") / (1 + (binned("ua") + binned("uc") * vbs) * field + binned("ub") * field ** 2)
    oxide = plain("epsrox") * EPSILON0 / toxe
    channel = leff / (mobility * oxide * weff * overdrive)
    series = (plain("rdswmin") + binned("rdsw") * (plain("prwb") * (math.sqrt(phis - vbs) - math.sqrt(phis)) + 1 / (1 + plain("prwg") * overdrive)))
    series /= (weff * 1e6) ** plain("wr")
    return (channel + series) / fingers, vth


def hand_ron(folder, wn, wp, l, nf, vdd=VDD, vin=VIN):
    nfet, _ = device_ron(folder, "sky130_fd_pr__nfet_g5v0d10v5", wn, l, nf, vdd - vin, -vin)
    pfet, _ = device_ron(folder, "sky130_fd_pr__pfet_g5v0d10v5", wp, l, nf, vin, -(vdd - vin))
    return 1 / (1 / nfet + 1 / pfet)


def simulated_ron(wn, wp, l, nf):
    stand_in = f"""
.subckt tgate_l A B CLK CLKB VDD VSS
XMN A CLK B VSS sky130_fd_pr__nfet_g5v0d10v5 L={l} W={wn} nf={nf}
XMP A CLKB B VDD sky130_fd_pr__pfet_g5v0d10v5 L={l} W={wp} nf={nf}
.ends
"""
    deck = testbench("tb_ron", {"vdd": VDD, "span": 0}, corner="tt", temp=27, cells=stand_in)
    found = figures(run(deck), ["ron_max_ohm", "ron_ratio"])
    if abs(found["ron_ratio"] - 1) > 1e-9:
        raise AssertionError(f"the narrowed sweep still spans more than one point: ratio {found['ron_ratio']}")
    return found["ron_max_ohm"]


class HandCalculation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = kit()
        cls.hand = hand_ron(cls.folder, **TGATE_L)
        cls.simulated = simulated_ron(**TGATE_L)

    def test_agrees_with_simulation(self):
        # hand 58.6 ohm against 63.8 ohm simulated
        self.assertLess(abs(self.hand / self.simulated - 1), TOLERANCE, f"hand {self.hand:.1f}, simulated {self.simulated:.1f} ohm")

    def test_tolerance_catches_wrong_sizes(self):
        swapped = hand_ron(self.folder, wn=TGATE_L["wp"], wp=TGATE_L["wn"], l=TGATE_L["l"], nf=TGATE_L["nf"])
        for wrong in (2 * self.hand, self.hand / 2, swapped):
            self.assertGreater(abs(wrong / self.simulated - 1), TOLERANCE, f"{wrong:.1f} ohm would pass")

    def test_threshold_includes_body_effect(self):
        _, body = device_ron(self.folder, "sky130_fd_pr__nfet_g5v0d10v5", TGATE_L["wn"], TGATE_L["l"], TGATE_L["nf"], VDD - VIN, -VIN)
        _, bare = device_ron(self.folder, "sky130_fd_pr__nfet_g5v0d10v5", TGATE_L["wn"], TGATE_L["l"], TGATE_L["nf"], VDD - VIN, 0.0)
        self.assertGreater(body - bare, 0.2)


class BrokenKit(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        (self.work / "continuous").mkdir()
        shutil.copy(kit() / "sky130.lib.spice", self.work)
        shutil.copy(kit() / "continuous" / "parameters_fet_tt.spice", self.work / "continuous")
        self.models = (kit() / "continuous" / "models_fet.spice").read_text()

    def card(self, device, width):
        name = pick(cards(kit(), device), TGATE_L["l"] * 1e-6, width / TGATE_L["nf"] * 1e-6)["name"]
        start = self.models.index(f".model {name} ")
        return start, self.models.index("\n\n", start)

    def write_with(self, device, width, pattern, replacement):
        start, end = self.card(device, width)
        changed, count = re.subn(pattern, replacement, self.models[start:end], count=1)
        self.assertEqual(count, 1, pattern)
        (self.work / "continuous" / "models_fet.spice").write_text(self.models[:start] + changed + self.models[end:])

    def test_missing_kit(self):
        with self.assertRaises(FileNotFoundError):
            hand_ron(Path(os.environ["PDK_ROOT"], "nokit", "libs.tech", "combined"), **TGATE_L)

    def test_missing_model_file(self):
        with self.assertRaises(FileNotFoundError):
            hand_ron(self.work, **TGATE_L)

    def test_garbled_value(self):
        self.write_with("sky130_fd_pr__nfet_g5v0d10v5", TGATE_L["wn"], r"(?<![\w])(u0 = \S)", r"\1#")
        with self.assertRaises(ModelError):
            hand_ron(self.work, **TGATE_L)

    def test_missing_parameter(self):
        self.write_with("sky130_fd_pr__pfet_g5v0d10v5", TGATE_L["wp"], r"(?<![\w])vth0 = \S+", "")
        with self.assertRaises(ModelError):
            hand_ron(self.work, **TGATE_L)

    def test_truncated_file(self):
        start, end = self.card("sky130_fd_pr__pfet_g5v0d10v5", TGATE_L["wp"])
        (self.work / "continuous" / "models_fet.spice").write_text(self.models[: (start + end) // 2])
        with self.assertRaises(ModelError):
            hand_ron(self.work, **TGATE_L)

    def test_garbled_corner_file(self):
        (self.work / "continuous" / "models_fet.spice").write_text(self.models)
        with open(self.work / "continuous" / "parameters_fet_tt.spice", "a") as corner:
            corner.write(".param sw_polycd = 0.0+corner_factor*\n")
        with self.assertRaises(ModelError):
            hand_ron(self.work, **TGATE_L)


if __name__ == "__main__":
    unittest.main()
