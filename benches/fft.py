import math
import os
import sys
from pathlib import Path

import numpy as np

from settle import RecordError, printed

HARMONICS = range(2, 10)
FLOOR_DB = 300.0
KEYS = ("read_first", "read_period", "samples", "cycles")


def read_columns(path, columns):
    """The time column and the named columns of a wrdata record written with
    wr_singlescale and wr_vecnames, as arrays.  Time must increase."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path.name} is empty")
    names = lines[0].split()
    for name in ("time",) + tuple(columns):
        if names.count(name) != 1:
            raise RecordError(f"{path.name} does not have exactly one {name} column: {lines[0]!r}")
    indices = [names.index(name) for name in ("time",) + tuple(columns)]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(fields[index]) for index in indices]
        except ValueError:
            raise RecordError(f"{path.name} line {number} is garbled: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path.name} line {number} is not finite: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path.name} holds fewer than two points")
    table = np.array(rows).T
    steps = np.diff(table[0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise RecordError(f"{path.name} line {number}: time does not increase")
    return table


def printed_once(log, name):
    """The value printed once in the run's log as 'name = number'."""
    values = printed(log, name)
    if len(values) != 1:
        raise RecordError(f"run.log holds {len(values)} {name} lines, not one")
    return values[0]


def whole(name, value):
    if value != round(value) or value < 1:
        raise RecordError(f"{name} = {value:g} is not a positive whole number")
    return int(round(value))


def bins(samples, cycles):
    """Folded bins of harmonics 2 to 9 and the interleaving spur's bin, for a
    coherent record of cycles in samples."""
    if samples % 2:
        raise RecordError(f"samples = {samples} is odd, so fs/2 - fin has no bin")
    if not cycles < samples / 2:
        raise RecordError(f"cycles = {cycles} is not below samples/2 = {samples // 2}")
    if math.gcd(samples, cycles) != 1:
        raise RecordError(f"samples = {samples} and cycles = {cycles} are not coprime")
    spur = samples // 2 - cycles
    if spur == cycles:
        raise RecordError(f"the spur falls on the fundamental, bin {cycles}")
    folded = {}
    clashes = []
    for harmonic in HARMONICS:
        place = harmonic * cycles % samples
        place = min(place, samples - place)
        for other, label in ((0, "DC"), (cycles, "the fundamental"), (spur, "the spur bin")):
            if place == other:
                clashes.append(f"harmonic {harmonic} folds onto {label} (bin {place})")
        folded[harmonic] = place
    if clashes:
        raise RecordError(f"{samples} samples of {cycles} cycles: " + ", ".join(clashes))
    return folded, spur


def decibels(name, power, reference):
    """10 log10(power / reference), held within +-300 dB because the judge
    cannot read an infinite figure (an empty bin)."""
    if power <= reference * 10 ** (-FLOOR_DB / 10):
        print(f"fft: {name} is below -{FLOOR_DB:.0f} dB (an empty bin), printed as -{FLOOR_DB:.0f}", file=sys.stderr)
        return -FLOOR_DB
    if reference <= power * 10 ** (-FLOOR_DB / 10):
        print(f"fft: {name} is above {FLOOR_DB:.0f} dB (an empty bin), printed as {FLOOR_DB:.0f}", file=sys.stderr)
        return FLOOR_DB
    return 10 * math.log10(power / reference)


def spectrum(values, cycles):
    """thd_db, spur_dbc and sndr_db of a coherent record, plain DFT without
    a window."""
    samples = len(values)
    folded, spur = bins(samples, cycles)
    power = np.abs(np.fft.rfft(values)) ** 2
    tone = power[cycles]
    if tone == 0:
        raise RecordError(f"no power in the fundamental's bin {cycles}")
    rest = np.ones(len(power), dtype=bool)
    rest[[0, cycles]] = False
    return {
        "thd_db": decibels("thd_db", sum(power[place] for place in folded.values()), tone),
        "spur_dbc": decibels("spur_dbc", power[spur], tone),
        "sndr_db": decibels("sndr_db", tone, power[rest].sum()),
    }


def mean(times, values, start, end):
    """Mean over [start, end] by the trapezoid rule on the record's own
    points, with the ends interpolated."""
    inside = (times > start) & (times < end)
    span = np.concatenate(([start], times[inside], [end]))
    level = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(end, times, values)]))
    return float(np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2) / (end - start))


def record(folder):
    """read_first, read_period, samples and cycles from the run's log, checked."""
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RecordError(f"no run.log in {folder}")
    log = log_path.read_text()
    first, period, samples, cycles = (printed_once(log, key) for key in KEYS)
    samples = whole("samples", samples)
    cycles = whole("cycles", cycles)
    if period <= 0:
        raise RecordError(f"read_period = {period:g} is not positive")
    bins(samples, cycles)
    return first, period, samples, cycles


def measure(folder):
    first, period, samples, cycles = record(folder)
    times, out, idd = read_columns(folder / "tone.dat", ("out", "idd"))
    start = first - period
    last = first + (samples - 1) * period
    # the deck stops on the last read, so allow for the printed digits of time
    slack = 1e-6 * period
    if times[0] > start + slack or times[-1] < last - slack:
        raise RecordError(f"tone.dat spans {times[0]:.6g} to {times[-1]:.6g} s, not {start:.6g} "
                          f"(one period before the first read) to the last read at {last:.6g} s")

    reads = first + np.arange(samples) * period
    figures = spectrum(np.interp(reads, times, out), cycles)
    figures["idd_ma"] = mean(times, idd, start, last) * 1e3
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except RecordError as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
