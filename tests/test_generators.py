import re
import shutil
import tempfile
import unittest
from pathlib import Path

from magic_batch import CASES, ROOT, built, magic, magic_all, tagged

LIB = ROOT / "lib"

GARBLED = {
    "drogue::mos": [
        ("mos_unknown", "-type n -w 2 -l 0.5 -width 2", "-width"),
        ("mos_no_value", "-type n -w 2 -l", "-l"),
        ("mos_size_text", "-type n -w two -l 0.5", "-w"),
        ("mos_size_zero", "-type n -w 2 -l 0", "-l"),
        ("mos_size_negative", "-type n -w -2 -l 0.5", "-w"),
        ("mos_ringwidth_zero", "-type n -w 2 -l 0.5 -ringwidth 0", "-ringwidth"),
        ("mos_nf_fraction", "-type n -w 2 -l 0.5 -nf 1.5", "-nf"),
        ("mos_nf_zero", "-type n -w 2 -l 0.5 -nf 0", "-nf"),
        ("mos_dummies_negative", "-type n -w 2 -l 0.5 -dummies -1", "-dummies"),
        ("mos_type", "-type x -w 2 -l 0.5", "-type"),
        ("mos_no_type", "-w 2 -l 0.5", "-type"),
        ("mos_no_length", "-type p -w 2", "-l"),
        ("mos_size_hex", "-type n -w 0x4 -l 0.5", "-w"),
        ("mos_nf_octal", "-type n -w 2 -l 0.5 -nf 010", "-nf"),
        ("mos_size_infinite", "-type n -w Inf -l 0.5", "-w"),
        ("mos_size_nan", "-type n -w 2 -l NaN", "-l"),
        ("mos_length_off_grid", "-type n -w 2 -l 0.452", "-l"),
        ("mos_finger_off_grid", "-type n -w 2 -l 0.5 -nf 3", "-nf"),
        ("mos_replace", "-type n -w 2 -l 0.5 -replace yes", "-replace"),
        ("mos_name_blank", "-type n -w 2 -l 0.5 -name {}", "-name"),
        ("mos_ends_upper", "-type n -w 2 -l 0.5 -nf 2 -ends S", "-ends"),
        ("mos_ends_tgate", "-type n -w 2 -l 0.5 -nf 2 -ends a", "-ends"),
        ("mos_ends_both", "-type n -w 2 -l 0.5 -nf 2 -ends sd", "-ends"),
        ("mos_ends_space", "-type n -w 2 -l 0.5 -nf 2 -ends {d }", "-ends"),
        ("mos_ends_blank", "-type p -w 2 -l 0.5 -nf 2 -ends {}", "-ends"),
        ("mos_ends_no_value", "-type p -w 2 -l 0.5 -nf 2 -ends", "-ends"),
    ],
    "drogue::ring": [
        ("ring_unknown", "-kind p -box {0 0 2 2} -width 0.3 -nf 2", "-nf"),
        ("ring_no_value", "-kind p -box {0 0 2 2} -width", "-width"),
        ("ring_size_text", "-kind p -box {0 0 2 2} -width wide", "-width"),
        ("ring_size_zero", "-kind n -box {0 0 2 2} -width 0", "-width"),
        ("ring_size_negative", "-kind n -box {0 0 2 2} -width -0.3", "-width"),
        ("ring_kind", "-kind x -box {0 0 2 2} -width 0.3", "-kind"),
        ("ring_box_short", "-kind p -box {0 0 2} -width 0.3", "-box"),
        ("ring_box_long", "-kind p -box {0 0 2 2 2} -width 0.3", "-box"),
        ("ring_box_text", "-kind p -box {0 0 2 two} -width 0.3", "-box"),
        ("ring_box_x_reversed", "-kind p -box {2 0 0 2} -width 0.3", "-box"),
        ("ring_box_x_flat", "-kind p -box {2 0 2 2} -width 0.3", "-box"),
        ("ring_box_y_reversed", "-kind n -box {0 2 2 0} -width 0.3", "-box"),
        ("ring_no_box", "-kind p -width 0.3", "-box"),
        ("ring_no_kind", "-box {0 0 2 2} -width 0.3", "-kind"),
        ("ring_box_off_grid", "-kind p -box {0 0 2.001 2} -width 0.3", "-box"),
        ("ring_width_off_grid", "-kind n -box {0 0 2 2} -width 0.3004", "-width"),
    ],
    "drogue::tgate": [
        ("tgate_unknown", "-wn 2 -wp 4 -l 0.5 -w 2", "-w"),
        ("tgate_no_value", "-wn 2 -wp 4 -l 0.5 -nf", "-nf"),
        ("tgate_size_text", "-wn 2u -wp 4 -l 0.5", "-wn"),
        ("tgate_size_zero", "-wn 2 -wp 0 -l 0.5", "-wp"),
        ("tgate_size_negative", "-wn 2 -wp 4 -l -0.5", "-l"),
        ("tgate_ringwidth_negative", "-wn 2 -wp 4 -l 0.5 -ringwidth -0.4", "-ringwidth"),
        ("tgate_nf_fraction", "-wn 2 -wp 4 -l 0.5 -nf 2.5", "-nf"),
        ("tgate_nf_zero", "-wn 2 -wp 4 -l 0.5 -nf 0", "-nf"),
        ("tgate_type", "-wn 2 -wp 4 -l 0.5 -type n", "-type"),
        ("tgate_no_wp", "-wn 2 -l 0.5", "-wp"),
        ("tgate_finger_off_grid", "-wn 3 -wp 4.01 -l 0.5 -nf 3", "-wp"),
        ("tgate_ends_upper", "-wn 2 -wp 4 -l 0.5 -nf 2 -ends B", "-ends"),
        ("tgate_ends_mos", "-wn 2 -wp 4 -l 0.5 -nf 2 -ends s", "-ends"),
        ("tgate_ends_both", "-wn 2 -wp 4 -l 0.5 -nf 2 -ends ab", "-ends"),
        ("tgate_ends_blank", "-wn 2 -wp 4 -l 0.5 -nf 2 -ends {}", "-ends"),
        ("tgate_ends_no_value", "-wn 2 -wp 4 -l 0.5 -nf 2 -ends", "-ends"),
    ],
    "drogue::mirror": [
        ("mirror_style", "-style ring -type n -w 4 -l 1 -nf 2", "-style"),
        ("mirror_no_style", "-type n -w 4 -l 1 -nf 2", "-style"),
        ("mirror_type", "-style cc -type q -w 4 -l 1 -nf 2", "-type"),
        ("mirror_ratio_zero", "-style inter -type n -w 4 -l 1 -nf 2 -ratio 0", "-ratio"),
        ("mirror_ratio_fraction", "-style inter -type n -w 4 -l 1 -nf 2 -ratio 1.5", "-ratio"),
        ("mirror_nf_odd", "-style inter -type n -w 3 -l 1 -nf 3", "-nf"),
        ("mirror_size_text", "-style cc -type p -w 4 -l long -nf 2", "-l"),
        ("mirror_no_value", "-style cc -type p -w 4 -l 1 -nf", "-nf"),
        ("mirror_unknown", "-style cc -type p -w 4 -l 1 -wb 2", "-wb"),
        ("mirror_finger_off_grid", "-style cc -type n -w 4.01 -l 1 -nf 4", "-w"),
        ("mirror_ends", "-style inter -type n -w 4 -l 1 -nf 2 -ends d", "-ends"),
    ],
    "drogue::diffpair": [
        ("diffpair_no_width", "-type n -l 1 -nf 4", "-w"),
        ("diffpair_both_widths", "-type n -w 4 -wa 4 -wb 4 -l 1 -nf 4", "-w"),
        ("diffpair_wb_odd", "-type n -wa 4 -wb 1 -l 1 -nf 4", "-wb"),
        ("diffpair_wb_fraction", "-type n -wa 4 -wb 3 -l 1 -nf 4", "-wb"),
        ("diffpair_nf_odd", "-type p -w 3 -l 1 -nf 3", "-nf"),
        ("diffpair_size_zero", "-type p -w 4 -l 0 -nf 4", "-l"),
        ("diffpair_type", "-type x -w 4 -l 1 -nf 4", "-type"),
        ("diffpair_unknown", "-type n -w 4 -l 1 -nf 4 -ratio 2", "-ratio"),
        ("diffpair_ends", "-type p -w 4 -l 1 -nf 4 -ends s", "-ends"),
    ],
}

SIGNED_OFF = {
    **{f"mos_{kind}_{size}": ["D", "G", "S", "B"] for kind in "np" for size in "sml"},
    **{f"tgate_{size}": ["A", "B", "CLK", "CLKB", "VDD", "VSS"] for size in "sml"},
    "mos_n_m_d": ["D", "G", "S", "B"],
    "tgate_m_b": ["A", "B", "CLK", "CLKB", "VDD", "VSS"],
    **{f"ring_{kind}_{size}": ["B"] for kind in "pn" for size in "sml"},
    **{f"mirror_{style}_{kind}_{size}": ["IN", "OUT", "S", "B"] for style in ("inter", "cc") for kind in "np" for size in "sml"},
    **{f"diffpair_cc_{kind}_{size}": ["DA", "DB", "GA", "GB", "S", "B"] for kind in "np" for size in "sml"},
    "mimarray_s": ["TOP", "BOT", "B"],
    "mimarray_m": ["TOP1", "BOT1", "TOP2", "BOT2", "B"],
    "mimarray_l": ["TOP1", "BOT1", "TOP2", "BOT2", "B"],
    **{f"odd_mos_p_{index}": ["D", "G", "S", "B"] for index in range(1, 5)},
    "odd_tgate": ["A", "B", "CLK", "CLKB", "VDD", "VSS"],
    **{f"odd_mirror_inter_{kind}": ["IN", "OUT", "S", "B"] for kind in "np"},
    **{name: ["DA", "DB", "GA", "GB", "S", "B"] for name in ("odd_diffpair_n_1", "odd_diffpair_n_2", "odd_diffpair_p")},
}


def write_calls(folder, calls):
    path = folder / "calls.txt"
    path.write_text("".join(f"{label} {{{command}}}\n" for label, command in calls))
    return path


def call_results(process):
    """Per label: (failed, line count, cells made, message) from calls.tcl."""
    if "done" not in tagged(process, "calls:"):
        raise AssertionError(f"calls.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
    results = {}
    for line in tagged(process, "call "):
        match = re.fullmatch(r"(\S+): failed (\d) lines (\d+) cells (\d+)", line)
        if not match:
            raise AssertionError(f"unparsed result line: call {line}")
        results[match[1]] = [match[2] == "1", int(match[3]), int(match[4])]
    for line in tagged(process, "message "):
        label, _, message = line.partition(": ")
        results[label].append(message)
    return results


def names(message, option):
    return re.search(rf"(?<![\w-]){re.escape(option)}(?![\w-])", message) is not None


def subckt_ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{netlist.name} has no .subckt {cell}")


def read_mag(path):
    """Rectangles of a .mag file by layer, in internal units."""
    layers = {}
    layer = None
    for line in path.read_text().splitlines():
        section = re.fullmatch(r"<< (\S+) >>", line)
        if section:
            layer = section[1]
            continue
        if line.startswith("rect ") and layer is not None:
            layers.setdefault(layer, []).append(tuple(int(value) for value in line.split()[1:5]))
    return layers


def union_area(rects):
    xs = sorted({x for rect in rects for x in (rect[0], rect[2])})
    ys = sorted({y for rect in rects for y in (rect[1], rect[3])})
    area = 0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(rect[0] <= x1 and x2 <= rect[2] and rect[1] <= y1 and y2 <= rect[3] for rect in rects):
                area += (x2 - x1) * (y2 - y1)
    return area


class GarbledCalls(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        folder = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        try:
            calls = [(label, f"{generator} {args}") for generator, cases in GARBLED.items() for label, args, _ in cases]
            process = magic(CASES / "calls.tcl", folder, {"LIB": str(LIB), "CALLS": str(write_calls(folder, calls))})
            cls.results = call_results(process)
        finally:
            shutil.rmtree(folder, ignore_errors=True)

    def check(self, generator):
        for label, args, option in GARBLED[generator]:
            with self.subTest(label, args=args):
                failed, lines, made, message = self.results[label]
                self.assertTrue(failed, f"{generator} {args} was accepted")
                self.assertEqual(lines, 1, message)
                self.assertTrue(message.startswith(f"{generator}: "), message)
                self.assertTrue(names(message, option), f"{message!r} does not name {option}")
                self.assertEqual(made, 0, f"{generator} {args} left a cell behind")

    def test_mos_refuses_garbled_calls(self):
        self.check("drogue::mos")

    def test_ring_refuses_garbled_calls(self):
        self.check("drogue::ring")

    def test_tgate_refuses_garbled_calls(self):
        self.check("drogue::tgate")

    def test_mirror_refuses_garbled_calls(self):
        self.check("drogue::mirror")

    def test_diffpair_refuses_garbled_calls(self):
        self.check("drogue::diffpair")


class BelowRule(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        process = magic(CASES / "below_rule.tcl", cls.out, {"LIB": str(LIB), "OUT": str(cls.out)})
        if "done" not in tagged(process, "below_rule:"):
            shutil.rmtree(cls.out, ignore_errors=True)
            raise AssertionError(f"below_rule.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        cls.micron = int(next(line.split()[1] for line in tagged(process, "below_rule:") if line.startswith("micron")))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.out, ignore_errors=True)

    def devices(self, name):
        found = []
        for line in (self.out / f"{name}.spice").read_text().splitlines():
            if line.startswith("X"):
                sizes = dict(re.findall(r"\b([wl])=(\S+)", line))
                found.append((line.split()[5], float(sizes["w"]), float(sizes["l"])))
        if not found:
            raise AssertionError(f"{name}.spice holds no device")
        return found

    def test_gate_shorter_than_rule_is_drawn_as_asked(self):
        for name, count in (("short_mos", 4), ("short_tgate", 8)):
            with self.subTest(name):
                found = self.devices(name)
                self.assertEqual(len(found), count)
                for model, width, length in found:
                    self.assertAlmostEqual(length, 0.45, places=6, msg=model)

    def test_finger_narrower_than_rule_is_drawn_as_asked(self):
        for model, width, length in self.devices("narrow_mos"):
            self.assertEqual(model, "sky130_fd_pr__pfet_g5v0d10v5")
            self.assertAlmostEqual(width, 0.2, places=6)
            self.assertAlmostEqual(length, 0.5, places=6)

    def test_ring_thinner_than_rule_is_drawn_as_asked(self):
        conductors = {
            "thin_ring_p": {
                "tap": ["mvpsubdiff", "mvpsubdiffcont"],
                "li": ["locali", "mvpsubdiffcont", "viali"],
                "metal1": ["metal1", "viali"],
            },
            "thin_ring_n": {
                "tap": ["mvnsubdiff", "mvnsubdiffcont"],
                "li": ["locali", "mvnsubdiffcont", "viali"],
                "metal1": ["metal1", "viali"],
            },
        }
        width = round(0.2 * self.micron)
        side = round(2 * self.micron)
        outer = (-width, -width, side + width, side + width)
        for name, layers in conductors.items():
            drawn = read_mag(self.out / f"{name}.mag")
            for conductor, types in layers.items():
                with self.subTest(name, conductor=conductor):
                    rects = [rect for layer in types for rect in drawn.get(layer, [])]
                    self.assertTrue(rects, f"{name} has no {conductor}")
                    bbox = (min(r[0] for r in rects), min(r[1] for r in rects),
                            max(r[2] for r in rects), max(r[3] for r in rects))
                    self.assertEqual(bbox, outer)
                    inside = [r for r in rects if r[0] < side and r[2] > 0 and r[1] < side and r[3] > 0]
                    self.assertEqual(inside, [], f"{conductor} reaches into the ring's opening")
                    self.assertEqual(union_area(rects), (side + 2 * width) ** 2 - side**2)


class RuleTable(unittest.TestCase):
    PROBE = [("probe", "drogue::ring -kind p -box {0 0 2 2} -width 0.3 -name probe")]

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def copy_lib(self, edit=None, leave_out=None):
        base = Path(tempfile.mkdtemp(prefix="drogue-test-", dir=self.folder))
        copy = base / "lib" / "drogue"
        shutil.copytree(LIB / "drogue", copy, ignore=shutil.ignore_patterns(leave_out) if leave_out else None)
        if edit:
            old, new = edit
            table = copy / "rules_5v0.tcl"
            text = table.read_text()
            if text.count(old) != 1:
                raise AssertionError(f"rules_5v0.tcl no longer holds {old!r} once")
            table.write_text(text.replace(old, new))
        return copy

    def probe_job(self, copy):
        base = copy.parents[1]
        return CASES / "calls.tcl", base, {"LIB": str(copy.parent), "CALLS": str(write_calls(base, self.PROBE))}

    def run_probe(self, copy):
        process = magic(*self.probe_job(copy))
        require = tagged(process, "require:")
        if len(require) != 1:
            raise AssertionError(f"calls.tcl printed no require line:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        return require[0], process

    def test_intact_copy_loads_and_draws(self):
        copy = self.copy_lib()
        require, process = self.run_probe(copy)
        self.assertEqual(require, f"loaded {copy.resolve()}")
        self.assertFalse(call_results(process)["probe"][0])

    def test_missing_table_fails_to_load(self):
        copy = self.copy_lib(leave_out="rules_5v0.tcl")
        require, _ = self.run_probe(copy)
        self.assertTrue(require.startswith("failed "), require)
        self.assertIn("rule table", require)
        self.assertIn(str(copy / "rules_5v0.tcl"), require)

    def test_value_that_is_not_a_number_fails_to_load(self):
        old = "licon.size        {0.17  licon.1}"
        values = ("0.17x", "", "0x11", "017", "-0.17", "0", "1,7")
        copies = [self.copy_lib(edit=(old, old.replace("0.17 ", value + " "))) for value in values]
        processes = magic_all([self.probe_job(copy) for copy in copies])
        for value, process in zip(values, processes):
            with self.subTest(value=value):
                require = tagged(process, "require:")
                self.assertEqual(len(require), 1, process.stdout[-2000:])
                self.assertTrue(require[0].startswith("failed "), require[0])
                self.assertIn("licon.size", require[0])
                self.assertNotIn(" | ", require[0], "the error spans more than one line")

    def test_rule_left_out_fails_to_load(self):
        copy = self.copy_lib(edit=("        licon.tap.enc1    {0.12  licon.7}\n", ""))
        require, process = self.run_probe(copy)
        self.assertTrue(require.startswith("failed "), require)
        self.assertIn("licon.tap.enc1", require)
        self.assertNotIn(" | ", require, "the error spans more than one line")


CONTACTS = {
    "mvndiffc": 0.17, "mvpdiffc": 0.17, "mvpsubdiffcont": 0.17, "mvnsubdiffcont": 0.17,
    "polycont": 0.17, "viali": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32,
}


def components(rects):
    """Groups of rectangles that touch or overlap, as lists."""
    groups = []
    for rect in rects:
        joined = [group for group in groups
                  if any(rect[0] <= o[2] and o[0] <= rect[2] and rect[1] <= o[3] and o[1] <= rect[3] for o in group)]
        merged = [rect] + [r for group in joined for r in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def contact_faults(path, micron):
    """Contact shapes of a saved layout that are not a rectangle exactly one
    contact wide, as (layer, bbox in um, width in um).  A poly contact is a
    square or a bar at least two contacts long, so a dummy's contact drawn a
    step too wide is found as well."""
    faults = []
    for layer, size in CONTACTS.items():
        one = round(size * micron)
        for group in components(read_mag(path).get(layer, [])):
            bbox = (min(r[0] for r in group), min(r[1] for r in group),
                    max(r[2] for r in group), max(r[3] for r in group))
            sides = sorted((bbox[2] - bbox[0], bbox[3] - bbox[1]))
            whole = union_area(group) == sides[0] * sides[1]
            square = layer != "polycont" or sides[1] == one or sides[1] >= 2 * one
            if not whole or sides[0] != one or not square:
                faults.append((layer, tuple(v / micron for v in bbox), sides[0] / micron))
    return faults


def hvi_hints(path):
    """Values of the MASKHINTS_HVI line of a saved layout, or None."""
    for line in path.read_text().splitlines():
        if line.startswith("string MASKHINTS_HVI"):
            return [int(value) for value in line.split()[2:]]
    return None


class OddSteps(unittest.TestCase):
    """Every generator at an odd number of 5 nm steps in length and ring width."""

    CELLS = ["mos_n", "mos_p", "mos_n_bare", "mos_p_bare", "mos_n_d", "mos_p_s", "tgate", "tgate_a", "tgate_b",
             "mirror_n", "mirror_p", "mirror_n_bare", "diffpair_n", "diffpair_p", "diffpair_p_bare",
             "ring_p", "ring_n", "mimarray"]
    P_RINGS = ["mos_n", "mos_n_d", "tgate", "tgate_a", "tgate_b", "mirror_n", "diffpair_n", "ring_p", "mimarray",
               "mos_n_bare", "mirror_n_bare"]
    BARE = ["mos_n_bare", "mos_p_bare", "mirror_n_bare", "diffpair_p_bare"]

    # the tap rules, which a cell drawn without a ring leaves to the ring
    # placed around it
    TAP_RULES = ("(LU.2)", "(LU.3)", "(nwell.4)")

    @classmethod
    def setUpClass(cls):
        cls.out = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        process = magic(CASES / "odd_steps.tcl", cls.out, {"LIB": str(LIB), "OUT": str(cls.out)})
        lines = tagged(process, "odd_steps:")
        if "done" not in lines:
            shutil.rmtree(cls.out, ignore_errors=True)
            raise AssertionError(f"odd_steps.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        cls.micron = int(next(line.split()[1] for line in lines if line.startswith("micron")))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.out, ignore_errors=True)

    def test_every_contact_is_exactly_one_contact_wide(self):
        for cell in self.CELLS:
            with self.subTest(cell):
                path = self.out / f"{cell}.mag"
                self.assertTrue(read_mag(path).get("polycont") or cell.startswith(("ring", "mim")), "no poly contact drawn")
                self.assertEqual(contact_faults(path, self.micron), [])

    def test_magic_finds_no_fault(self):
        process = magic(CASES / "drc.tcl", self.out, {"OUT": str(self.out)})
        lines = tagged(process, "drc:")
        self.assertIn("done", lines, f"drc.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        found = {}
        for line in lines[:-1]:
            name, count, *why = line.split(" ", 2)
            found[name] = (int(count), [reason for reason in " ".join(why).split(" | ") if reason])
        for cell in self.CELLS:
            with self.subTest(cell):
                count, reasons = found[cell]
                if cell in self.BARE:
                    self.assertTrue(all(reason.endswith(self.TAP_RULES) for reason in reasons), reasons)
                else:
                    self.assertEqual((count, reasons), (0, []))

    def test_row_without_ring_has_port_b(self):
        for cell in self.BARE:
            with self.subTest(cell):
                labels = [line.split()[-1] for line in (self.out / f"{cell}.mag").read_text().splitlines()
                          if line.startswith("rlabel")]
                self.assertEqual(labels[-1], "B")

    def test_thick_oxide_hint_is_saved(self):
        for cell in self.CELLS:
            with self.subTest(cell):
                values = hvi_hints(self.out / f"{cell}.mag")
                if cell not in self.P_RINGS:
                    self.assertIsNone(values)
                    continue
                self.assertTrue(values, "no HVI hint in the saved layout")
                self.assertEqual(len(values) % 4, 0)
                for x1, y1, x2, y2 in zip(*[iter(values)] * 4):
                    self.assertLess(x1, x2)
                    self.assertLess(y1, y2)


class ContactCheck(unittest.TestCase):
    """The contact-width reading of the odd-step test, on drawn cases."""

    MICRON = 200

    def layout(self, body):
        folder = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        path = folder / "case.mag"
        path.write_text("magic\ntech sky130A\nmagscale 1 2\n" + body + "<< end >>\n")
        return path

    def test_contact_of_one_width_passes(self):
        path = self.layout("<< polycont >>\nrect 0 0 34 34\nrect 100 0 300 34\n")
        self.assertEqual(contact_faults(path, self.MICRON), [])

    def test_contact_a_step_narrow_or_wide_fails(self):
        for width in (33, 35):
            with self.subTest(width=width):
                path = self.layout(f"<< polycont >>\nrect 0 0 {width} 34\n<< viali >>\nrect 0 0 34 34\n")
                self.assertEqual(contact_faults(path, self.MICRON),
                                 [("polycont", (0, 0, width / 200, 0.17), min(width, 34) / 200)])

    def test_contact_of_two_touching_pieces_fails(self):
        path = self.layout("<< mvndiffc >>\nrect 0 0 34 100\nrect 34 50 68 100\n")
        self.assertEqual(len(contact_faults(path, self.MICRON)), 1)

    def test_garbled_rectangle_fails(self):
        path = self.layout("<< polycont >>\nrect 0 0 34 x\n")
        with self.assertRaises(ValueError):
            contact_faults(path, self.MICRON)

    def test_missing_layout_fails(self):
        with self.assertRaises(FileNotFoundError):
            contact_faults(Path(tempfile.gettempdir()) / "drogue-no-such-layout.mag", self.MICRON)


class Names(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out = Path(tempfile.mkdtemp(prefix="drogue-test-"))
        process = magic(CASES / "names.tcl", cls.out, {"LIB": str(LIB), "OUT": str(cls.out)})
        if "done" not in tagged(process, "names:"):
            shutil.rmtree(cls.out, ignore_errors=True)
            raise AssertionError(f"names.tcl did not finish:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        cls.lines = process.stdout.splitlines()
        cls.results = {}
        for line in tagged(process, "names "):
            label, _, failed = line.partition(": failed ")
            cls.results[label] = [failed == "1"]
        for line in tagged(process, "message "):
            label, _, message = line.partition(": ")
            cls.results[label].append(message)
        cls.micron = int(next(line.split()[1] for line in cls.lines if line.startswith("micron ")))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.out, ignore_errors=True)

    def value(self, key):
        return next(line.split(": ", 1)[1] for line in self.lines if line.startswith(key + ": "))

    def test_name_in_use_is_refused_and_kept(self):
        failed, message = self.results["again"]
        self.assertTrue(failed)
        self.assertEqual(message, "drogue::diffpair: -name dup is in use; give -replace 1 to draw it anew")
        self.assertEqual(self.value("ports again").split(), ["D", "G", "S", "B"])

    def test_replace_draws_anew(self):
        self.assertEqual(self.results["replaced"], [False, "dup"])
        self.assertEqual(self.value("ports replaced").split(), ["DA", "DB", "GA", "GB", "S", "B"])

    def test_placed_cell_is_never_drawn_over(self):
        failed, message = self.results["placed_again"]
        self.assertTrue(failed)
        self.assertEqual(message, "drogue::diffpair: -name held is placed in another cell and cannot be replaced")
        labels = [line.split()[-1] for line in (self.out / "held.mag").read_text().splitlines() if line.startswith("rlabel")]
        self.assertEqual(labels, ["D", "G", "S", "B"])
        self.assertNotIn("mvndiff", [layer for layer in read_mag(self.out / "held.mag") if layer.startswith("mvp")])

    def test_leading_zeros_are_decimal(self):
        ring = round(0.3 * self.micron)
        for label, side in (("ten", 10), ("eight", 8), ("half", 0.5)):
            with self.subTest(label):
                self.assertFalse(self.results[f"zeros_{label}"][0], self.results[f"zeros_{label}"])
                edge = round(side * self.micron)
                self.assertEqual(self.value(f"bbox zeros_{label}").split(),
                                 [str(-ring), str(-ring), str(edge + ring), str(edge + ring)])
        for label, width in (("ten", 10), ("eight", 8)):
            with self.subTest(f"width_{label}"):
                self.assertFalse(self.results[f"width_{label}"][0], self.results[f"width_{label}"])
                heights = {r[3] - r[1] for r in read_mag(self.out / f"width_{label}.mag")["mvnmos"]}
                self.assertEqual(heights, {round(width / 2 * self.micron)})


class SignedOffLayouts(unittest.TestCase):
    def test_layouts_reopen_with_their_ports(self):
        folders = {}
        for cell in SIGNED_OFF:
            built(ROOT / "build" / "mag" / f"{cell}.mag", ROOT / "build" / "netlist" / f"{cell}.spice")
            folders[cell] = Path(tempfile.mkdtemp(prefix="drogue-test-"))
            self.addCleanup(shutil.rmtree, folders[cell], ignore_errors=True)
        processes = magic_all([
            (CASES / "reopen.tcl", folders[cell], {"LAYOUT": str(ROOT / "build" / "mag" / f"{cell}.mag")})
            for cell in SIGNED_OFF])

        for (cell, ports), process in zip(SIGNED_OFF.items(), processes):
            with self.subTest(cell):
                lines = dict(line.split(" ", 1) if " " in line else (line, "") for line in tagged(process, "reopen:"))
                self.assertIn("done", lines, f"reopen.tcl did not finish:\n{process.stdout[-2000:]}")
                self.assertEqual(lines["cell"], cell)
                x1, y1, x2, y2 = (int(value) for value in lines["bbox"].split())
                self.assertGreater(x2, x1)
                self.assertGreater(y2, y1)
                self.assertGreater(int(lines["layers"]), 0, "the cell holds no paint")
                self.assertEqual(lines["ports"].split(), ports)
                self.assertEqual(lines["labels"].split(), sorted(ports))
                self.assertEqual(subckt_ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell), ports)


class Package(unittest.TestCase):
    def test_folder_holds_only_what_the_package_loads(self):
        folder = LIB / "drogue"
        text = (folder / "drogue.tcl").read_text()
        loaded = {"pkgIndex.tcl", "drogue.tcl"}
        loaded |= set(re.findall(r"\[file join \$drogue::here (\S+\.tcl)\]", text))
        self.assertIn("rules_5v0.tcl", loaded)
        self.assertEqual({path.name for path in folder.iterdir()}, loaded)


if __name__ == "__main__":
    unittest.main()
