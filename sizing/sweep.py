import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the one ngspice runner, kept with the tests
sys.path.insert(0, str(ROOT / "tests"))
from ngspice_batch import NgspiceError, kit_library, run  # noqa: E402

SIZING = ROOT / "sizing"
DATA = SIZING / "data"
WORK = ROOT / "build" / "sizing"
COMMAND = "python3 sizing/sweep.py"

CORNERS = {
    "tt_27": ("tt", 3.3, 27),
    "ss_125": ("ss", 3.0, 125),
    "ss_m40": ("ss", 3.0, -40),
}
GATE_CORNER = ("ff_m40", "ff", 3.6, -40)

LENGTHS = {"050": 0.5, "080": 0.8, "100": 1.0, "200": 2.0}
UNIT_WIDTH = 5.0
SWEEP_POINTS = 441
NOISE_POINTS = 39
GATE_POINTS = 41
POINTS = 30
LOWEST_DENSITY = 0.01
WEAKEST_GM_ID = 3.0
NOISE_LOW, NOISE_HIGH = 1e7, 1e8
BOLTZMANN = 1.380649e-23
TIMEOUT = 600

COLUMNS = ("l_um", "id_w_ua_um", "vgs_v", "vdsat_v", "gm_id_s_a", "gm_gds", "ft_ghz",
           "cgs_ff_um", "cgd_ff_um", "cdb_ff_um", "cgg_ff_um", "gamma", "flicker_mhz")
GATE_COLUMNS = ("vg_v", "qn_fc_um", "qp_fc_um")
PARAMETERS = ("id", "gm", "gds", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "capbd")
VECTOR = re.compile(r"@m\.x([np])(\d{3})\.msky130_fd_pr__[np]fet_g5v0d10v5\[(\w+)\]")
NOISE_LINE = re.compile(r"^drain_noise ([np])(\d{3}) (.*)$")


class SweepError(Exception):
    pass


def read_raw(path, points):
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no raw file")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        rows = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise SweepError(f"{path}: not an ascii raw file") from None
    if rows != points:
        raise SweepError(f"{path}: {rows} points, expected {points}")
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    fields = " ".join(lines[values:]).split()
    if len(fields) != rows * (count + 1):
        raise SweepError(f"{path}: {len(fields)} values, expected {rows * (count + 1)}")
    table = np.array([float(text) for index, text in enumerate(fields) if index % (count + 1)],
                     dtype=float).reshape(rows, count)
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    return vectors, header.get("Command", "ngspice").split(",")[0]


def run_deck(deck, folder, corner_lines, raw_name, points):
    raw = folder / raw_name
    if raw.exists():
        raw.unlink()
    try:
        output = run(deck.read_text(), folder=folder, files={"corner.spice": "\n".join(corner_lines) + "\n"},
                     timeout=TIMEOUT)
    except NgspiceError as error:
        raise SweepError(f"{deck.name}: {error}") from None
    (folder / "ngspice.log").write_text(output)
    return read_raw(raw, points), output


def device_curves(vectors, gate):
    devices = {}
    for name, values in vectors.items():
        match = VECTOR.search(name)
        if match:
            kind, code, parameter = match.groups()
            devices.setdefault((kind, code), {"vgs": gate})[parameter] = values
    return devices


def noise_curves(output, temperature):
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    curves = {}
    for line in output.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        kind, code, rest = match.groups()
        try:
            vgs, gm, low, high = (float(text) for text in rest.split())
        except ValueError:
            raise SweepError(f"unparsed noise line: {line.strip()}") from None
        # a 1/f tail over a white floor; 1 GHz would lie above fT in weak inversion
        slope = max(0.0, (low ** 2 - high ** 2) / (1 / NOISE_LOW - 1 / NOISE_HIGH))
        white = high ** 2 - slope / NOISE_HIGH
        curves.setdefault((kind, code), []).append((vgs, white / (kt4 * gm), slope / white / 1e6))
    for key, points in curves.items():
        if len(points) != NOISE_POINTS:
            raise SweepError(f"{key[0]}fet {key[1]}: {len(points)} noise points, expected {NOISE_POINTS}")
    return {key: np.array(points) for key, points in curves.items()}


def resample(kind, length, sweep, noise):
    current = np.abs(sweep["id"])
    density = current / UNIT_WIDTH * 1e6
    gm = sweep["gm"]
    cgs = -sweep["cgs"] + sweep["cgso"]
    cgd = -sweep["cgd"] + sweep["cgdo"]
    cgg = sweep["cgg"] + sweep["cgso"] + sweep["cgdo"]
    if np.any(np.diff(density) <= 0):
        raise SweepError(f"{kind}fet l {length}: drain current does not rise with vgs")
    gm_id = gm / current
    strong = np.nonzero(gm_id < WEAKEST_GM_ID)[0]
    if density[0] > LOWEST_DENSITY or not len(strong):
        raise SweepError(f"{kind}fet l {length}: the sweep does not span {LOWEST_DENSITY} uA/um "
                         f"to gm/Id {WEAKEST_GM_ID}")
    grid = np.geomspace(LOWEST_DENSITY, density[strong[0]], POINTS)
    axis = np.log(density)
    noise_axis = np.interp(noise[:, 0], sweep["vgs"], axis)
    columns = {
        "vgs_v": (axis, sweep["vgs"]),
        "vdsat_v": (axis, sweep["vdsat"]),
        "gm_id_s_a": (axis, gm_id),
        "gm_gds": (axis, gm / sweep["gds"]),
        "ft_ghz": (axis, gm / (2 * math.pi * cgg) / 1e9),
        "cgs_ff_um": (axis, cgs / UNIT_WIDTH * 1e15),
        "cgd_ff_um": (axis, cgd / UNIT_WIDTH * 1e15),
        "cdb_ff_um": (axis, sweep["capbd"] / UNIT_WIDTH * 1e15),
        "cgg_ff_um": (axis, cgg / UNIT_WIDTH * 1e15),
        "gamma": (noise_axis, noise[:, 1]),
        "flicker_mhz": (noise_axis, noise[:, 2]),
    }
    rows = []
    for point in grid:
        row = {"l_um": length, "id_w_ua_um": point}
        for name, (x, y) in columns.items():
            row[name] = float(np.interp(math.log(point), x, y))
        rows.append(row)
    for row in rows:
        if min(row[name] for name in COLUMNS if name not in ("vgs_v", "flicker_mhz")) <= 0 or row["flicker_mhz"] < 0:
            raise SweepError(f"{kind}fet l {length}: a non-positive figure at {row['id_w_ua_um']:.3g} uA/um")
    return rows


def write_csv(path, columns, rows, described):
    lines = [f"# generated by {COMMAND} from {described}, do not edit", ",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.4g}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


def corner_lines(library, process, vdd, temperature):
    return [f".lib {library} {process}", f".temp {temperature}", f".param vdd={vdd}"]


def sweep_corner(library, name, process, vdd, temperature):
    (vectors, version), output = run_deck(SIZING / "sweep.sp", WORK / name,
                                          corner_lines(library, process, vdd, temperature), "sweep.raw", SWEEP_POINTS)
    gate = vectors.get("v(v-sweep)")
    if gate is None:
        raise SweepError(f"{name}: no sweep vector in the raw file")
    devices = device_curves(vectors, gate)
    noise = noise_curves(output, temperature)
    for kind in "np":
        rows = []
        for code, length in LENGTHS.items():
            sweep = devices.get((kind, code), {})
            if any(parameter not in sweep for parameter in PARAMETERS) or (kind, code) not in noise:
                raise SweepError(f"{name}: {kind}fet l {length} is missing from the ngspice output")
            rows += resample(kind, length, sweep, noise[(kind, code)])
        described = (f"sizing/sweep.sp in {version}, sky130_fd_pr__{kind}fet_g5v0d10v5 w 5 um nf 1, "
                     f"|vds| 0.6 V, vsb 0, {process} {vdd:g} V {temperature} C")
        write_csv(DATA / f"{kind}fet_{name}.csv", COLUMNS, rows, described)


def sweep_gate(library):
    name, process, vdd, temperature = GATE_CORNER
    (vectors, version), _ = run_deck(SIZING / "gate.sp", WORK / name,
                                     corner_lines(library, process, vdd, temperature), "gate.raw", GATE_POINTS)
    gate = vectors.get("v(g)")
    if gate is None:
        raise SweepError(f"{name}: no gate vector in the raw file")
    charges = {}
    for kind in "np":
        prefix = f"@m.x{kind}.msky130_fd_pr__{kind}fet_g5v0d10v5"
        try:
            capacitance = sum(vectors[f"{prefix}[{parameter}]"] for parameter in ("cgg", "cgso", "cgdo", "cgbo"))
        except KeyError:
            raise SweepError(f"{name}: {kind}fet gate capacitance is missing from the raw file") from None
        steps = (capacitance[1:] + capacitance[:-1]) / 2 * np.diff(gate)
        charges[kind] = np.concatenate(([0.0], np.cumsum(steps))) / UNIT_WIDTH * 1e15
    rows = [{"vg_v": gate[index], "qn_fc_um": charges["n"][index], "qp_fc_um": charges["p"][index]}
            for index in range(len(gate))]
    described = (f"sizing/gate.sp in {version}, gate charge per um of w at l 0.5 um, channel at vdd/2, "
                 f"{process} {vdd:g} V {temperature} C")
    write_csv(DATA / f"gate_{name}.csv", GATE_COLUMNS, rows, described)


def main():
    try:
        library = kit_library()
        DATA.mkdir(parents=True, exist_ok=True)
        for name, (process, vdd, temperature) in CORNERS.items():
            sweep_corner(library, name, process, vdd, temperature)
            print(f"sweep: {name} written")
        sweep_gate(library)
        print(f"sweep: {GATE_CORNER[0]} gate charge written")
    except (SweepError, NgspiceError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
