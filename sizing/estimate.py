"""Extracted-device estimate of the SHA's op-amp, CMFB, switches and Cs
arrays before they are drawn.

Every primitive instance of the cells in SCOPE is drawn by its generator at
the schematic's sizes and extracted with `signoff extract`, and copies of the
schematic netlists and testbench decks take those subcircuits, with parallel
fingers merged, in place of the schematic devices, plus the wiring allowance
of WIRING.  The copies are written to build/estimate/netlist, where
signoff/sha.toml reads them with -D netlists=build/estimate/netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
WORK = ROOT / "build" / "estimate"

# cells whose primitives are replaced; clkgen_nol and sha_bias stay on their schematics
SCOPE = ("ota_fcgb", "ota_bias", "boost_n", "boost_p", "ota_fcgb_open", "boost_n_open", "boost_p_open",
         "cmfb_sc", "tgate_s1e", "tgate_s2", "tgate_sm", "tgate_l")

# mimarray_cs is drawn whole, as its layout will be: both sides' units in the squarest array, with its dummy ring
ARRAYS = ("mimarray_cs",)

# netlists copied with their substitutions: the cells signoff/sha.toml lists and the decks of the benches
CELLS = ("sha_2ch", "ota_fcgb", "ota_fcgb_open", "cmfb_sc", "tgate_s1e", "tgate_s2", "tgate_sm", "tgate_l",
         "mimarray_cs", "clkgen_nol", "sha_bias")
DECKS = ("tb_loop", "tb_boost_loop", "tb_hold_step", "tb_cm_start", "tb_step")

# wiring allowance in fF, on top of each primitive's own extracted wiring
INTERNAL_FF = 2
SIGNAL_FF = 20
CLOCK_FF = 50

# summing nodes, op-amp outputs, bottom plates, CMC and OUT take SIGNAL_FF, clock lines CLOCK_FF;
# every other net inside a cell of SCOPE (or sha_2ch) that is not a port takes INTERNAL_FF
CHANNEL = {"signal": "inp inn yp yn bp bn cmc outp outn", "clock": "p1 p1b p2 p2b"}
WIRING = {
    "tb_loop": CHANNEL,
    "tb_boost_loop": {**CHANNEL, "internal": "gcnp gcnn gcpp gcpn"},
    "tb_hold_step": {**CHANNEL, "clock": "p1e p1eb p1 p1b p2 p2b"},
    "tb_cm_start": {**CHANNEL, "clock": "p1e p1eb p1 p1b p2 p2b"},
    "tb_step": {},
    "sha_2ch": {
        "signal": " ".join(f"{c}_SP {c}_SN {c}_YP {c}_YN {c}_BP {c}_BN {c}_CMC" for c in "AB") + " OUTP OUTN",
        "clock": " ".join(f"{c}_P1E {c}_P1EB {c}_P1 {c}_P1B {c}_P2 {c}_P2B" for c in "AB"),
    },
}

PRIMITIVES = {"mos_n", "mos_p", "diffpair_n", "diffpair_p", "tgate", "mimarray"}
DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)((?:\s+\w+=\S+)*)\s*$", re.I)


class EstimateError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        raise EstimateError(f"not a number: '{text}'") from None


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise EstimateError(f"not a number: '{text}'")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def tag(value):
    return f"{value:g}".replace(".", "p")


def parameters(words):
    found = {}
    for word in words:
        key, separator, value = word.partition("=")
        if not separator or not key or not value:
            raise EstimateError(f"garbled parameter '{word}'")
        found[key.lower()] = value
    return found


def subcircuits(text):
    """{name: (ports, default parameters, body lines)} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if current:
                raise EstimateError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, parameters(word for word in words[2:] if "=" in word), [])
        elif words[0].lower() == ".ends":
            if not current:
                raise EstimateError(".ends without .subckt")
            current = None
        elif current:
            found[current][2].append(line)
    if current:
        raise EstimateError(f".subckt {current} has no .ends")
    return found


def instance(line):
    """(name, nets, subcircuit, parameters) of an x line."""
    words = line.split()
    head = [word for word in words if "=" not in word]
    if len(head) < 3 or not head[0].lower().startswith("x"):
        raise EstimateError(f"not a subcircuit instance: {line.strip()}")
    return head[0], head[1:-1], head[-1], parameters(word for word in words if "=" in word)


def generator_call(kind, values, name):
    """The drogue call that draws a primitive instance, or None for a kind it has no single call for."""
    size = {key: number(value) for key, value in values.items()}
    if kind in ("mos_n", "mos_p"):
        return (f"drogue::mos -type {kind[-1]} -w {size['w']:g} -l {size['l']:g} -nf {int(size['nf'])} "
                f"-name {name}")
    if kind in ("diffpair_n", "diffpair_p"):
        return (f"drogue::diffpair -type {kind[-1]} -wa {size['wa']:g} -wb {size['wb']:g} -l {size['l']:g} "
                f"-nf {int(size['nf'])} -name {name}")
    if kind == "tgate":
        return (f"drogue::tgate -wn {size['wn']:g} -wp {size['wp']:g} -l {size['l']:g} -nf {int(size['nf'])} "
                f"-name {name}")
    if kind == "mimarray":
        return (f"drogue::mimarray -unit {size['unit']:g} -rows {int(size.get('rows', 1))} "
                f"-cols {int(size.get('cols', 1))} -split {int(size.get('split', 1))} -name {name}")
    raise EstimateError(f"no generator for {kind}")


def cell_name(kind, values):
    return "est_" + kind + "".join(f"_{key}{tag(number(values[key]))}" for key in sorted(values))


def dummies(kind, numbers):
    """The generators' default dummies, one at each end of every row with their gates on the rail.
    signoff's match keeps them, because their gates are not on their diffusion's net."""
    size = {key: number(value) for key, value in numbers.items()}
    model = "sky130_fd_pr__{}fet_g5v0d10v5"
    rows = []
    if kind in ("mos_n", "mos_p"):
        rows.append((kind[-1], size["w"] / size["nf"], int(size["nf"]), "S", "D", "B"))
    elif kind == "tgate":
        rows.append(("n", size["wn"] / size["nf"], int(size["nf"]), "A", "B", "VSS"))
        rows.append(("p", size["wp"] / size["nf"], int(size["nf"]), "A", "B", "VDD"))
    elif kind in ("diffpair_n", "diffpair_p"):
        # common centroid in two rows, or one row when each half has a single finger pair
        count = 2 if size["nf"] > 2 or size["wb"] > size["wa"] else 1
        rows += [(kind[-1], size["wa"] / size["nf"], 2, "S", "S", "B")] * count
    lines = []
    for type_, finger, count, first, other, rail in rows:
        ends = (first, first if count % 2 == 0 else other)
        for net in ends:
            lines.append(f"XD{len(lines) + 1} {net} {rail} {net} {rail} {model.format(type_)} "
                         f"L={size['l']:g} W={finger:g} nf=1")
    return lines


def schematic_text(name, definition, values, kind=None):
    """A primitive's subcircuit with the instance's numbers put in and its dummies, the reference for
    signoff's match."""
    ports, defaults, body = definition
    numbers = {**defaults, **values}

    # a drawn unit carries its dummy ring on B
    if ports == ["TOP", "BOT"]:
        ports = ports + ["B"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        words = []
        for word in line.split():
            key, separator, value = word.partition("=")
            if separator and value.lower() in numbers:
                word = f"{key}={numbers[value.lower()]}"
            words.append(word)
        lines.append(" ".join(words))
    lines += dummies(kind, numbers)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_schematic(name, text, cell):
    """The array's schematic as the match reference, with the unit subcircuit it places."""
    circuits = subcircuits(text)
    ports, _, body = circuits[cell]
    unit_ports, defaults, unit_body = circuits["mimarray"]
    header = " ".join(["mimarray"] + unit_ports + [f"{key}={value}" for key, value in defaults.items()])
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [".ends", f".subckt {header}"] + unit_body
                     + [".ends"]) + "\n"


def collect(netlists):
    """Every primitive instance inside the cells of SCOPE, as {cell name: (kind, numbers, definition)}."""
    found = {}
    for text in netlists:
        circuits = subcircuits(text)
        for scope in SCOPE:
            if scope not in circuits:
                continue
            for line in circuits[scope][2]:
                if not line.lower().startswith("x"):
                    continue
                _, _, kind, values = instance(line)
                if kind not in PRIMITIVES:
                    continue
                if kind not in circuits:
                    raise EstimateError(f"{scope} places {kind}, whose subcircuit is not in the netlist")
                found[cell_name(kind, values)] = (kind, values, circuits[kind])
    return found


# extraction

def devices(text, name):
    """The device lines and other lines of one extracted subcircuit."""
    circuits = subcircuits(text)
    if name not in circuits:
        raise EstimateError(f"extraction holds no subcircuit {name}")
    ports, _, body = circuits[name]
    transistors, others = [], []
    for line in body:
        if line.lower().startswith("x"):
            match = DEVICE.match(line.strip())
            if not match:
                raise EstimateError(f"unparsed device line in {name}: {line.strip()}")
            nets = match[2].split()
            values = parameters(match[4].split())
            if "fet" in match[3]:
                if len(nets) != 4 or any(key not in values for key in ("w", "l", "ad", "as", "pd", "ps")):
                    raise EstimateError(f"garbled transistor in {name}: {line.strip()}")
                transistors.append((nets, match[3], {key: number(value) for key, value in values.items()}))
            else:
                others.append(line.strip())
        elif line.lower().startswith(("c", "r")):
            # signoff ties a cell's untied substrate to ground through 1 mOhm, which keeps the well capacitance
            words = line.split()
            if len(words) != 4:
                raise EstimateError(f"garbled element in {name}: {line.strip()}")
            spice_number(words[3])
            others.append(line.strip())
        else:
            raise EstimateError(f"unexpected line in {name}: {line.strip()}")
    if not transistors and not others:
        raise EstimateError(f"extraction of {name} holds no device")
    return ports, transistors, others


def merge(transistors):
    """Parallel fingers as one device each: the same gate, bulk, model, length and finger width, and the
    same pair of source/drain nets in either order.  Widths, areas and perimeters add up per net.  A dummy
    whose drain and source are one net is kept as it is, because BSIM4 takes the gate edge off each side's
    perimeter and a merged dummy would keep one edge too many."""
    groups = {}
    kept = []
    for nets, model, values in transistors:
        drain, gate, source, bulk = nets
        if drain == source:
            kept.append((nets, model, {**values, "nf": 1}))
            continue
        key = (tuple(sorted((drain, source))), gate, bulk, model, values["l"], values["w"])
        group = groups.setdefault(key, {"count": 0, "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    merged = []
    for ((drain, source), gate, bulk, model, length, width), group in groups.items():
        merged.append(((drain, gate, source, bulk), model, {
            "ad": group["area"][drain], "pd": group["perimeter"][drain],
            "as": group["area"][source], "ps": group["perimeter"][source],
            "w": width * group["count"], "l": length, "nf": group["count"]}))
    return merged + kept


def merged_text(name, extracted):
    ports, transistors, others = devices(extracted, name)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, (nets, model, values) in enumerate(merge(transistors)):
        numbers = " ".join(f"{key}={values[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w", "l", "nf"))
        lines.append(f"Xm{index} {' '.join(nets)} {model} {numbers}")
    lines += others
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# substitution

def wiring_lines(owner, nets, ports, ground, classes):
    """Allowance capacitors for one cell or deck: the listed classes, and INTERNAL_FF on other inner nets
    when the owner is a cell."""
    listed = {}
    for kind, names in classes.items():
        for net in names.split():
            listed[net] = {"signal": SIGNAL_FF, "clock": CLOCK_FF, "internal": INTERNAL_FF}[kind]
    missing = [net for net in listed if net not in nets]
    if missing:
        raise EstimateError(f"{owner}: wiring class names nets it does not have: {' '.join(missing)}")
    values = dict(listed)
    if ports is not None:
        for net in nets:
            if net not in ports and net not in values and net.lower() not in ("vss", "vdd", "0"):
                values[net] = INTERNAL_FF
    return [f"cwire_{owner}_{index} {net} {ground} {values[net]}f" for index, net in enumerate(sorted(values))]


def nets_of(lines):
    found = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xcrlvisbemg":
            continue
        if words[0][0].lower() == "x":
            found.update(instance(line)[1])
        elif words[0][0].lower() == "s":
            found.update(words[1:5])
        elif words[0][0].lower() == "b":
            found.update(words[1:3])
        else:
            found.update(words[1:3])
    return found


def substitute(text, replaced, classes):
    """A netlist with each primitive instance inside SCOPE pointing at its extracted cell, each array of
    ARRAYS replaced whole and the wiring allowance added inside the cells."""
    circuits = subcircuits(text)
    output = []
    current = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1]
            output.append(line)
            if current in ARRAYS:
                output.append(f"xarray {' '.join(circuits[current][0])} {array_name(array_size(text, current))}")
            continue
        if head == ".ends" and current:
            ports, _, body = circuits[current]
            if current in SCOPE or current in classes:
                output += wiring_lines(current, nets_of(body) | set(ports), set(ports), "VSS",
                                       classes.get(current, {}))
            output.append(line)
            current = None
            continue
        if current in ARRAYS:
            continue
        if current in SCOPE and head.startswith("x"):
            name, nets, kind, values = instance(line)
            if kind in PRIMITIVES:
                estimated = cell_name(kind, values)
                if estimated not in replaced:
                    raise EstimateError(f"no extracted cell for {name} in {current} ({estimated})")
                if kind == "mimarray":
                    nets = nets + ["VSS"]
                line = f"{name} {' '.join(nets)} {estimated}"
        output.append(line)
    return output


def array_size(text, cell):
    """Unit, rows, columns and split of an array cell, from the units its schematic places."""
    ports, _, body = subcircuits(text)[cell]
    units = [instance(line) for line in body if line.lower().startswith("x")]
    if not units or any(kind != "mimarray" for _, _, kind, _ in units):
        raise EstimateError(f"{cell} must place mimarray units only")
    sizes = {values.get("unit") for _, _, _, values in units}
    if len(sizes) != 1 or None in sizes:
        raise EstimateError(f"{cell} places units of more than one size: {sorted(map(str, sizes))}")
    split = len(ports) // 2
    count = len(units)
    rows = max(row for row in range(1, int(count ** 0.5) + 1) if count % row == 0)
    return {"unit": number(sizes.pop()), "rows": rows, "cols": count // rows, "split": split}


def array_name(size):
    return f"est_mimarray_unit{tag(size['unit'])}_rows{size['rows']}_cols{size['cols']}_split{size['split']}"


def estimate_netlist(name, text, replaced):
    """A cell's netlist with its substitutions and the extracted subcircuits appended."""
    cells = {key: value for key, value in WIRING.items() if not key.startswith("tb_")}
    lines = substitute(text, replaced, cells)
    return "\n".join(lines + [replaced[key] for key in sorted(replaced)]) + "\n"


def estimate_deck(name, text):
    """A testbench deck with the wiring allowance of its top-level nets before .end.  signoff supplies the
    cells, so the deck's own copies stay as they are."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise EstimateError(f"{name} has no .end line")
    allowance = wiring_lines(name, nets_of(top_level(lines[:ends[-1]])), None, "vss", WIRING[name])
    return "\n".join(lines[:ends[-1]] + allowance + lines[ends[-1]:]) + "\n"


def top_level(lines):
    """Element lines outside every subcircuit and outside the control block."""
    kept, depth, control = [], 0, False
    for line in lines:
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif depth == 0 and not control and word and not word.startswith((".", "*", "+")):
            kept.append(line)
    return kept


# flow

def run(command, **options):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, **options)
    if done.returncode:
        raise EstimateError(f"{' '.join(map(str, command))} failed (exit {done.returncode}):\n"
                            f"{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout + done.stderr


def draw(calls, work=WORK):
    """Draws every primitive in one batch Magic run and writes WORK/mag/NAME.mag."""
    mag = work / "mag"
    mag.mkdir(parents=True, exist_ok=True)
    script = [f"lappend auto_path {ROOT / 'lib'}", "package require drogue"]
    for name, call in sorted(calls.items()):
        script += [call, f"drogue::write {mag / name}.mag", f"puts \"estimate: drew {name}\""]
    script.append("quit -noprompt")
    (work / "draw.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not rc.is_file():
        raise EstimateError(f"no Magic start-up file at {rc}")
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(work / "draw.tcl")], timeout=1200)
    drawn = set(re.findall(r"^estimate: drew (\S+)", output, re.M))
    if drawn != set(calls):
        raise EstimateError(f"Magic drew {len(drawn)} of {len(calls)} cells:\n{output[-2000:]}")


def extract(schematics, work=WORK):
    """signoff's extraction of every drawn cell against its schematic; a cell that does not match fails."""
    folder = work / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in schematics.items():
        (folder / f"{name}.spice").write_text(text)
    names = sorted(schematics)
    config = work / "extract.toml"
    place = work.relative_to(ROOT)
    config.write_text('kind = "analog"\nkit = "sky130"\n\n[library]\n'
                      f'cells = [{", ".join(chr(34) + name + chr(34) for name in names)}]\n'
                      f'layout = "{place}/mag/{{cell}}.mag"\n'
                      f'schematic = "{place}/schematic/{{cell}}.spice"\n')
    for name in names:
        (ROOT / "build" / "extracted" / f"{name}.spice").unlink(missing_ok=True)
    run(["signoff", "extract", str(config.relative_to(ROOT))] + names, timeout=1800)
    extracted = {}
    for name in names:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise EstimateError(f"signoff wrote no extraction of {name}")
        extracted[name] = path.read_text()
    return extracted


def build():
    texts = {}
    for name in CELLS + DECKS:
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise EstimateError(f"netlist missing: {path.relative_to(ROOT)} (make netlist)")
        texts[name] = path.read_text()

    found = collect(texts.values())
    calls, schematics = {}, {}
    for name, (kind, values, definition) in found.items():
        calls[name] = generator_call(kind, values, name)
        schematics[name] = schematic_text(name, definition, values, kind)
    for cell in ARRAYS:
        size = array_size(texts[cell], cell)
        name = array_name(size)
        calls[name] = generator_call("mimarray", size, name)
        schematics[name] = array_schematic(name, texts[cell], cell)
    draw(calls)
    extracted = extract(schematics)
    replaced = {name: merged_text(name, text) for name, text in extracted.items()}

    out = WORK / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (out / f"{name}.spice").write_text(estimate_netlist(name, texts[name], replaced))
    for name in DECKS:
        (out / f"{name}.spice").write_text(estimate_deck(name, texts[name]))

    # the other decks unchanged, so that the configuration finds every bench it names
    for path in NETLISTS.glob("tb_*.spice"):
        if path.stem not in DECKS:
            (out / path.name).write_text(path.read_text())
    print(f"estimate: {len(replaced)} extracted cells, {len(CELLS)} netlists and {len(DECKS)} decks "
          f"in {out.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        build()
    except EstimateError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
