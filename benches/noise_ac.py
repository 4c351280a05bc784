import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
SIGNAL_POWER = 0.5 ** 2 / 2
RUNS = ("sample", "hold")
GROUPS = {
    "source": ("rsourcep", "rsourcen"),
    "s1": ("xs1p.", "xs1n.", "rs1p", "rs1n"),
    "s1e": ("xs1ep.", "xs1en.", "rs1ep", "rs1en"),
    "s2": ("xs2p.", "xs2n.", "rs2p", "rs2n"),
    "sm": ("xsmp.", "xsmn.", "rsmp", "rsmn"),
    "ota": ("xota.",),
    "cmfb": ("xcmfb.",),
}
SUBTERMS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
            ".rg", ".rs", "_thermal", "_1overf")


class RecordError(Exception):
    pass


def read_totals(path):
    """Integrated output noise of every generator in an ngspice 'print all' of
    the noise2 plot, as V^2 (ngspice prints rms volts); a negative integral
    reads nan there and stays nan."""
    if not path.is_file():
        raise RecordError(f"no noise record at {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("onoise_total"):
            continue
        words = line.split("=")
        if len(words) != 2:
            raise RecordError(f"{path.name} line {number} is garbled: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise RecordError(f"{path.name} line {number} is garbled: {line!r}") from None
        totals[words[0].strip()] = value * value if math.isfinite(value) else math.nan
    if "onoise_total" not in totals:
        raise RecordError(f"{path.name} holds no onoise_total")
    return totals


def group_of(name):
    for group, keys in GROUPS.items():
        if any(key in name for key in keys):
            return group
    return "other"


def split(totals):
    """Thermal and flicker V^2 per group, and the generators that read nan."""
    thermal = dict.fromkeys(list(GROUPS) + ["other"], 0.0)
    flicker = dict.fromkeys(thermal, 0.0)
    void = []
    for name, value in totals.items():
        if name == "onoise_total":
            continue
        group = group_of(name)
        if name.endswith((".1overf", "_1overf")):
            flicker[group] += 0.0 if math.isnan(value) else value
        elif not name.endswith(SUBTERMS):
            if math.isnan(value):
                void.append(name)
            else:
                thermal[group] += value
    for group in thermal:
        thermal[group] -= flicker[group]
    return thermal, flicker, void


def measure(folder):
    figures = {}
    thermal_sum = 0.0
    for run in RUNS:
        for switches in ("kit", "resistors"):
            tag = "switches" if switches == "kit" else "resistors"
            totals = read_totals(folder / f"noise_{run}_{tag}.txt")
            thermal, flicker, void = split(totals)
            prefix = f"{run}_{switches}"
            for group, value in thermal.items():
                if value:
                    figures[f"{prefix}_{group}_v2"] = value
            figures[f"{prefix}_thermal_v2"] = sum(thermal.values())
            figures[f"{prefix}_flicker_v2"] = sum(flicker.values())
            figures[f"{prefix}_void"] = len(void)
            # ngspice adds a negative share into onoise_total and prints that generator as nan
            figures[f"{prefix}_negative_v2"] = totals["onoise_total"] - sum(thermal.values()) - sum(flicker.values())
            for name in void:
                print(f"noise_ac: {prefix}: {name} reads nan", file=sys.stderr)
            if switches == "resistors":
                thermal_sum += sum(thermal.values())
    figures["thermal_v2"] = thermal_sum
    figures["snr_thermal_db"] = 10 * math.log10(SIGNAL_POWER / thermal_sum)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except RecordError as error:
        print(f"noise_ac: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
