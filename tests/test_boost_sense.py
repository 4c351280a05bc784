import unittest

from ngspice_batch import NETLISTS, NgspiceError, figures, run, testbench, without_subcircuits

TESTBENCH = "tb_boost_loop"
PAIRS = (9, 10, 14, 15)
HALVES = "ab"
BOOSTERS = {"n": "nfet", "p": "pfet"}

# where each open drain goes in the real cell: the sense half into an output, the reference half into a rail
REAL_DRAINS = {
    "boost_n": {"9A": "OUTP", "9B": "VDD", "10A": "OUTN", "10B": "VDD",
                "14A": "OUTN", "14B": "VDD", "15A": "OUTP", "15B": "VDD"},
    "boost_p": {"9A": "OUTP", "9B": "VSS", "10A": "OUTN", "10B": "VSS",
                "14A": "OUTN", "14B": "VSS", "15A": "OUTP", "15B": "VSS"},
}

# a half's drain also carries its junction and impact-ionization currents into the bulk, which [id] leaves
# out; in signoff's runs this moved a share by 3.3e-4 at most, through boost_n's reference halves at ff, -40 C
DEVICE_TOLERANCE = 1e-3


def statements(text):
    """Netlist lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    lines = statements(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            end = next(stop for stop in range(index, len(lines)) if lines[stop].strip().lower() == ".ends")
            return words[2:], [line.split() for line in lines[index + 1:end] if line.strip() and line[0] not in "*."]
    raise NgspiceError(f"no subcircuit {name}")


def sense_block():
    """The lines of the bench's control block that read the sense shares."""
    path = NETLISTS / f"{TESTBENCH}.spice"
    if not path.is_file():
        raise NgspiceError(f"netlist missing: {path} (make netlist)")
    lines = [line.strip() for line in path.read_text().splitlines()]
    try:
        start = lines.index("op", lines.index(".control"))
        end = lines.index("print boost_n_sense_share boost_p_sense_share", start)
    except ValueError:
        raise NgspiceError(f"{path.name} has no sense-share block after op") from None
    return lines[start + 1:end + 1]


def arithmetic_deck(currents, block):
    """Each drain source of the bench carrying a set current, for the share arithmetic alone."""
    lines = ["sense-share arithmetic"]
    for booster in BOOSTERS:
        for pair in PAIRS:
            for half in HALVES:
                name = f"b{booster}_drain{pair}{half}"
                if name in currents:
                    lines += [f"i{name} 0 {name} dc {currents[name]}", f"v{name} {name} 0 0"]
    return "\n".join(lines + [".control", "op"] + block + [".endc", ".end", ""])


def currents_with(shares, total=10e-6):
    """Every pair at an even split except the given ones, as the sense half's share."""
    currents = {}
    for booster in BOOSTERS:
        for pair in PAIRS:
            share = shares.get((booster, pair), 0.5)
            currents[f"b{booster}_drain{pair}a"] = share * total
            currents[f"b{booster}_drain{pair}b"] = (1 - share) * total
    return currents


def read_shares(currents, block=None):
    output = run(arithmetic_deck(currents, block or sense_block()), timeout=60)
    return figures(output, ["boost_n_sense_share", "boost_p_sense_share"])


class Ports(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.open_text = (NETLISTS / "ota_fcgb_open.spice").read_text()
        cls.real_text = (NETLISTS / "ota_fcgb.spice").read_text()

    def test_open_boosters_hold_the_real_devices(self):
        for real in REAL_DRAINS:
            with self.subTest(real):
                ports, devices = subcircuit(self.open_text, f"{real}_open")
                _, real_devices = subcircuit(self.real_text, real)
                nets = {f"DRAIN{half}": net for half, net in REAL_DRAINS[real].items()}
                nets.update(SENSEP="OUTP", SENSEN="OUTN")
                self.assertEqual([[nets.get(word, word) for word in device] for device in devices], real_devices)
                self.assertLessEqual(set(nets), set(ports))

    def test_every_drain_port_reaches_one_pair_half(self):
        for real in REAL_DRAINS:
            _, devices = subcircuit(self.open_text, f"{real}_open")
            for half in REAL_DRAINS[real]:
                with self.subTest(real=real, half=half):
                    pair, side = half[:-1], half[-1]
                    users = [device for device in devices if f"DRAIN{half}" in device]
                    self.assertEqual(len(users), 1)
                    self.assertEqual(users[0][0], f"x{pair}")
                    self.assertEqual(users[0].index(f"DRAIN{half}"), 1 if side == "A" else 2)

    def test_bench_joins_each_drain_through_its_source(self):
        ports, _ = subcircuit(self.open_text, "ota_fcgb_open")
        text = (NETLISTS / f"{TESTBENCH}.spice").read_text()
        lines = [line.split() for line in without_subcircuits(statements(text)) if line.strip()]
        op_amp = next(line for line in lines if line[0] == "xota")
        wired = dict(zip(ports, op_amp[1:]))
        rails = {"VDD": "vdd", "VSS": "vss"}
        for booster in BOOSTERS:
            for half, net in REAL_DRAINS[f"boost_{booster}"].items():
                port = f"B{booster.upper()}_DRAIN{half}"
                with self.subTest(port=port):
                    node = wired[port]
                    self.assertEqual(node, port.lower())
                    touching = [line for line in lines if line[0] != "xota" and node in line[1:]]
                    self.assertEqual([line[0] for line in touching], [f"v{node}"])
                    other = rails.get(net) or f"b{booster}_{net.lower()}"
                    expected = [other, node] if booster == "n" else [node, other]
                    self.assertEqual(touching[0][1:3], expected)


class Arithmetic(unittest.TestCase):
    def test_even_split_reads_half(self):
        shares = read_shares(currents_with({}))
        self.assertAlmostEqual(shares["boost_n_sense_share"], 0.5, places=9)
        self.assertAlmostEqual(shares["boost_p_sense_share"], 0.5, places=9)

    def test_least_half_in_either_order(self):
        cases = [
            ({9: 0.30, 15: 0.35}, 0.30),
            ({9: 0.35, 15: 0.30}, 0.30),
            ({10: 0.70, 14: 0.65}, 0.30),
            ({10: 0.65, 14: 0.70}, 0.30),
            ({9: 0.25, 14: 0.80}, 0.20),
            ({9: 0.80, 14: 0.25}, 0.20),
        ]
        for shares, least in cases:
            for booster in BOOSTERS:
                with self.subTest(booster=booster, shares=shares):
                    read = read_shares(currents_with({(booster, pair): share for pair, share in shares.items()}))
                    self.assertAlmostEqual(read[f"boost_{booster}_sense_share"], least, places=9)
                    other = "p" if booster == "n" else "n"
                    self.assertAlmostEqual(read[f"boost_{other}_sense_share"], 0.5, places=9)

    def test_shares_either_side_of_the_limit(self):
        for share in (0.1999, 0.2001, 0.7999, 0.8001):
            with self.subTest(share=share):
                read = read_shares(currents_with({("p", 14): share}))
                self.assertAlmostEqual(read["boost_p_sense_share"], min(share, 1 - share), places=9)

    def test_missing_source_fails(self):
        for name in ("bn_drain9a", "bn_drain15b", "bp_drain10a", "bp_drain14b"):
            with self.subTest(name):
                currents = currents_with({})
                del currents[name]
                with self.assertRaisesRegex(NgspiceError, f"v{name}"):
                    read_shares(currents)

    def test_pair_without_current_fails(self):
        currents = currents_with({})
        currents["bp_drain10a"] = currents["bp_drain10b"] = 0
        with self.assertRaises(NgspiceError):
            read_shares(currents)


class Bench(unittest.TestCase):
    def deck(self, control_extra=()):
        return testbench(TESTBENCH, title="booster sense shares",
                         control="\n".join(["op"] + sense_block() + list(control_extra)))

    def test_sources_against_device_currents(self):
        extra, names = [], []
        for booster, kind in BOOSTERS.items():
            for pair in PAIRS:
                for half in HALVES:
                    tag = f"{booster}{pair}{half}"
                    device = f"@m.xota.xb{booster}.x{pair}.xm{half}.msky130_fd_pr__{kind}_g5v0d10v5[id]"
                    extra += [f"let source_{tag} = i(vb{booster}_drain{pair}{half})", f"let device_{tag} = {device}",
                              f"print source_{tag} device_{tag}"]
                    names += [f"source_{tag}", f"device_{tag}"]
        output = run(self.deck(extra))
        read = figures(output, names + ["boost_n_sense_share", "boost_p_sense_share"])
        for booster in BOOSTERS:
            least = {}
            for kind in ("source", "device"):
                halves = []
                for pair in PAIRS:
                    sense, reference = (read[f"{kind}_{booster}{pair}{half}"] for half in HALVES)
                    self.assertGreater(sense, 1e-6)
                    self.assertGreater(reference, 1e-6)
                    halves += [sense / (sense + reference), reference / (sense + reference)]
                least[kind] = min(halves)
            with self.subTest(booster=booster):
                self.assertAlmostEqual(read[f"boost_{booster}_sense_share"], least["source"], places=9)
                self.assertLess(abs(least["source"] - least["device"]), DEVICE_TOLERANCE)

    def test_renumbered_devices_read_alike(self):
        # as in an extracted netlist, the boosters' devices under other names: the sources read exactly as before,
        # while the reads by device name that the bench used to make void the run
        deck = self.deck()
        lines, inside = [], False
        for line in deck.splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                inside = words[1] in ("boost_n_open", "boost_p_open")
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                line = "xrenumbered" + line[1:]
            lines.append(line)
        renumbered = "\n".join(lines)
        self.assertIn("xrenumbered9 ", renumbered)

        names = ["boost_n_sense_share", "boost_p_sense_share"]
        self.assertEqual(figures(run(renumbered), names), figures(run(deck), names))
        by_name = renumbered.replace("i(vbn_drain{$pair}a)",
                                     "@m.xota.xbn.x{$pair}.xma.msky130_fd_pr__nfet_g5v0d10v5[id]")
        self.assertNotEqual(by_name, renumbered)
        with self.assertRaisesRegex(NgspiceError, "no such device"):
            run(by_name)

    def test_removed_source_fails(self):
        for name in ("vbn_drain14a", "vbp_drain9b"):
            with self.subTest(name):
                deck = self.deck()
                lines = [line for line in deck.splitlines() if not line.startswith(name + " ")]
                self.assertEqual(len(lines), len(deck.splitlines()) - 1)
                with self.assertRaisesRegex(NgspiceError, name):
                    run("\n".join(lines))

    def test_cut_port_cannot_pass(self):
        # a drain port left open in the bench: its source reads nothing and the share falls under the row's 0.2
        for node, figure in (("bn_drain10b", "boost_n_sense_share"), ("bp_drain15a", "boost_p_sense_share")):
            with self.subTest(node):
                lines = self.deck().splitlines()
                start = next(index for index, line in enumerate(lines) if line.startswith("xota "))
                end = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
                cut = 0
                for index in range(start, end):
                    words = lines[index].split()
                    cut += words.count(node)
                    lines[index] = " ".join(f"{node}_cut" if word == node else word for word in words)
                self.assertEqual(cut, 1)
                self.assertLess(figures(run("\n".join(lines)), [figure])[figure], 0.2)


if __name__ == "__main__":
    unittest.main()
