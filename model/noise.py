"""Input-referred noise of the sense amplifier, estimated from ngspice .noise at its trip point."""

import math
from pathlib import Path

# Noise below this is slow enough to count as offset. At tt, moving it from 1 kHz to 1 MHz
# lowered the integrated noise by under 2% in either mode.
LOW_EDGE_HZ = 1e3


class SpectrumProblem(Exception):
    pass


def bandwidth_hz(resolve_s):
    return 1 / (2 * resolve_s)


def read_spectra(path):
    """{name: [values]} from a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpectrumProblem("%s holds no spectrum" % path)
    names = [name.strip('"') for name in lines[0]]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise SpectrumProblem("%s: a row of %d values under %d names" % (path, len(row), len(names)))
        for name, value in zip(names, row):
            number = float(value)
            if not math.isfinite(number) or number < 0:
                raise SpectrumProblem("%s: %s holds %s" % (path, name, value))
            columns[name].append(number)
    frequency = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise SpectrumProblem("%s: the frequencies do not rise" % path)
    return columns


def integrated_rms(frequency, density, stop=None):
    """sqrt of the integral of density^2, taking density^2 as a power of f between points, as
    ngspice does for its output totals; a stop past the last point extends it flat.

    We integrate the spectra ourselves for two reasons. ngspice's input-referred total came out
    8% above the integral of its own input spectrum at 20 points a decade, and 2% at 100, so
    it converges on ours. Its integrated figures for the sources of the rppd, a Verilog-A
    device, did not add up (one source above the total), while the spectra did.
    """
    total = 0.0
    if stop is not None and stop > frequency[-1]:
        total += density[-1] ** 2 * (stop - frequency[-1])
    for f1, f2, d1, d2 in zip(frequency, frequency[1:], density, density[1:]):
        y1, y2 = d1 * d1, d2 * d2
        if y1 <= 0 or y2 <= 0:
            total += (y1 + y2) / 2 * (f2 - f1)
            continue
        slope = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += y1 * f1 * math.log(f2 / f1)
        else:
            total += y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def referred_to_input(part, input_total, output_total):
    """A source's output density over the gain, which is the output total over the input one."""
    return [value * inside / outside if outside > 0 else 0.0
            for value, inside, outside in zip(part, input_total, output_total)]
