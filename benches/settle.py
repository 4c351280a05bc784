import math
import os
import sys
from pathlib import Path

TOLERANCE = 1.0 / 4096
WINDOW = 40e-9


class RecordError(Exception):
    pass


def read_record(path, column):
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path.name} is empty")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time" or column not in names:
        raise RecordError(f"{path.name} has no time and {column} columns: {lines[0]!r}")
    index = names.index(column)
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            time, value = float(fields[0]), float(fields[index])
        except ValueError:
            raise RecordError(f"{path.name} line {number} is garbled: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path.name} line {number} is not finite: {line!r}")
        if times and time <= times[-1]:
            raise RecordError(f"{path.name} line {number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RecordError(f"{path.name} holds fewer than two points")
    return times, values


def printed(log, name):
    """Every value printed as 'name = number' in the run's log, in order."""
    values = []
    for line in log.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() != name:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise RecordError(f"garbled {name} line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite: {line.strip()!r}")
        values.append(value)
    return values


def settle_time(times, values, edge, final, tolerance=TOLERANCE, window=WINDOW):
    """Seconds from edge to the last instant at which the record is more
    than tolerance from final, interpolated between samples.  The record
    must cover the whole window after the edge.  A record still outside the
    tolerance at the end of the window reads the whole window, which is
    then a lower bound."""
    if times[0] > edge or times[-1] < edge + window:
        raise RecordError(f"the record spans {times[0]:.4g} to {times[-1]:.4g} s, "
                          f"not the edge at {edge:.4g} s and {window:.3g} s after it")
    last = None
    for index, (time, value) in enumerate(zip(times, values)):
        if edge <= time <= edge + window and abs(value - final) > tolerance:
            last = index
    if last is None:
        return 0.0
    if last + 1 >= len(times) or times[last + 1] > edge + window:
        print(f"settle: not within {tolerance:.3g} of the final value {window * 1e9:.1f} ns after the edge "
              f"at {edge:.4g} s", file=sys.stderr)
        return window
    before = abs(values[last] - final) - tolerance
    after = abs(values[last + 1] - final) - tolerance
    share = before / (before - after) if before != after else 0.0
    crossing = times[last] + share * (times[last + 1] - times[last])
    return max(crossing - edge, 0.0)


def settle_ns(folder, column="out", tolerance=TOLERANCE, window=WINDOW):
    """Worst settling time in ns over the edges that the bench printed in
    run.log as hold_edge = SECONDS, each with its final_value = VOLTS (the
    value about 1 us later, from a run that freezes the clock and the input
    after the edge).  Without read_edge lines every edge is judged over
    window in one record, step.dat.  A bench that prints read_edge = SECONDS
    with each edge (the instant at which the next stage samples) has one
    record per edge, step_1.dat, step_2.dat and so on, each judged from its
    hold edge to its read edge.  Records are written by wrdata with
    wr_singlescale and wr_vecnames set."""
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RecordError(f"no run.log in {folder}")
    log = log_path.read_text()
    edges = printed(log, "hold_edge")
    finals = printed(log, "final_value")
    reads = printed(log, "read_edge")
    if not edges:
        raise RecordError("the bench printed no hold_edge")
    if len(edges) != len(finals):
        raise RecordError(f"{len(edges)} hold_edge lines against {len(finals)} final_value lines")
    if not reads:
        times, values = read_record(folder / "step.dat", column)
        return max(settle_time(times, values, edge, final, tolerance, window)
                   for edge, final in zip(edges, finals)) * 1e9
    if len(reads) != len(edges):
        raise RecordError(f"{len(edges)} hold_edge lines against {len(reads)} read_edge lines")
    worst = 0.0
    for number, (edge, final, read) in enumerate(zip(edges, finals, reads), start=1):
        if read <= edge:
            raise RecordError(f"read_edge {read:.4g} s is not after hold_edge {edge:.4g} s")
        times, values = read_record(folder / f"step_{number}.dat", column)
        worst = max(worst, settle_time(times, values, edge, final, tolerance, read - edge))
    return worst * 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"settle_ns = {settle_ns(folder):.4f}")
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
