import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|\baborted\b|could not find a valid modelname|^\s*\S+: no such vector")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NgspiceError(AssertionError):
    pass


def kit_library():
    path = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise NgspiceError(f"kit library missing: {path}")
    return path


def without_subcircuits(lines):
    """The lines outside every .subckt ... .ends block."""
    kept = []
    depth = 0
    for line in lines:
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            kept.append(line)
    if depth:
        raise NgspiceError(".subckt without .ends")
    return kept


def testbench(name, params=None, corner="tt", temp=None, title=None, cells=None, control=None):
    """The xschem netlist of xschem/tb/NAME.sch as a deck on the kit's models,
    with .param lines after the testbench's own, which therefore win.  Given
    cells, the subcircuits that xschem wrote into the netlist give way to that
    text; with corner None, the kit is left out.  Given control, those
    commands stand in for the testbench's own .control block."""
    netlist = NETLISTS / f"{name}.spice"
    if not netlist.is_file():
        raise NgspiceError(f"netlist missing: {netlist} (make netlist)")
    lines = netlist.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise NgspiceError(f"{netlist.name} has no .end line")
    body = lines[1:ends[-1]]
    if control is not None:
        words = [line.strip().lower() for line in body]
        if words.count(".control") != 1 or words.count(".endc") != 1:
            raise NgspiceError(f"{netlist.name} does not hold exactly one .control block")
        start, end = words.index(".control"), words.index(".endc")
        body = body[:start + 1] + control.strip().splitlines() + body[end:]
    if cells is not None:
        body = without_subcircuits(body) + cells.strip().splitlines()
    head = [title or f"{name} for a test"]
    if corner is not None:
        head.append(f".lib {kit_library()} {corner}")
    if temp is not None:
        head.append(f".temp {temp}")
    tail = [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join(head + body + tail + [".end", ""])


def run(deck, folder=None, files=None, timeout=300):
    """Runs deck text in ngspice with one thread; returns stdout and stderr.
    A non-zero exit, an error line or a time-out fails."""
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="ngspice-"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        (work / ".spiceinit").write_text(SPICEINIT)
        for name, text in (files or {}).items():
            (work / name).write_text(text)
        (work / "deck.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                                  timeout=timeout, stdin=subprocess.DEVNULL,
                                  env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
        except FileNotFoundError:
            raise NgspiceError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise NgspiceError(f"ngspice took more than {timeout} s") from None
        output = done.stdout + done.stderr
        failures = [line for line in output.splitlines() if FAILURE.search(line)]
        if done.returncode or failures:
            raise NgspiceError(f"ngspice failed (exit {done.returncode}): {failures[:3] or output[-1000:]}")
        return output
    finally:
        if folder is None:
            shutil.rmtree(work, ignore_errors=True)


def figures(output, names):
    """The last value printed as 'name = number' for each name.  A missing
    name, a line that names one but does not parse and a value that is not
    finite all fail."""
    found = {}
    for line in output.splitlines():
        words = line.split("=", 1)
        if len(words) != 2 or words[0].strip() not in names:
            continue
        match = FIGURE.match(line)
        if not match:
            raise NgspiceError(f"unparsed line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise NgspiceError(f"garbled value for {match[1]}: {match[2]}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{match[1]} is not finite: {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError("missing from the ngspice output: " + ", ".join(missing))
    return found
