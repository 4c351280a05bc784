import os
import sys
from pathlib import Path

import numpy as np

from fft import RecordError, bins, decibels, read_columns, record


def snr(values, cycles):
    """snr_db and the rms noise of a coherent record.  The bins of DC, the
    fundamental and harmonics 2 to 9 are left out, and the noise of the
    other bins is scaled up to all bins but DC and the fundamental, so that
    white noise reads without bias."""
    samples = len(values)
    folded, _ = bins(samples, cycles)
    power = np.abs(np.fft.rfft(values)) ** 2
    tone = power[cycles]
    if tone == 0:
        raise RecordError(f"no power in the fundamental's bin {cycles}")
    # rfft holds each inner bin once for two, the Nyquist bin once for one
    weights = np.full(len(power), 2.0)
    weights[samples // 2] = 1.0
    band = np.ones(len(power), dtype=bool)
    band[[0, cycles]] = False
    rest = band.copy()
    rest[list(folded.values())] = False
    noise = (power * weights)[rest].sum() * weights[band].sum() / weights[rest].sum()
    return {"snr_db": decibels("snr_db", 2 * tone, noise), "noise_uv": np.sqrt(noise) / samples * 1e6}


def measure(folder):
    first, period, samples, cycles = record(folder)
    times, out = read_columns(folder / "tone.dat", ("out",))
    last = first + (samples - 1) * period
    slack = 1e-6 * period
    if times[0] > first or times[-1] < last - slack:
        raise RecordError(f"tone.dat spans {times[0]:.6g} to {times[-1]:.6g} s, not the reads from "
                          f"{first:.6g} to {last:.6g} s")
    reads = first + np.arange(samples) * period
    return snr(np.interp(reads, times, out), cycles)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
