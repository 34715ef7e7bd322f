import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

LOAD_OHMS = 50.0
BAND_LEVEL_DB = -10.0


class WaveformError(ValueError):
    pass


class Pulse(NamedTuple):
    vpp: float
    ep_pj: float
    f_lo_ghz: float
    f_hi_ghz: float
    bw_ghz: float
    wake_ns: float


def read_waveforms(path):
    # ngspice wrdata with wr_vecnames: one header line, then a time column ahead of each vector
    # unless wr_singlescale is set
    text = Path(path).read_text()
    if not text.strip():
        raise WaveformError(f"{path} is empty")

    # a cut inside the last number can still parse, so a last line without its newline is refused
    if not text.endswith("\n"):
        raise WaveformError(f"{path} ends inside a line")
    lines = [line for line in text.splitlines() if line.strip()]
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise WaveformError(f"{path} does not start with a header line naming time first (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path} line {number} is not a row of numbers") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise WaveformError(f"{path} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path} has a time column that does not run forward")
    columns = {}
    for index, name in enumerate(names):
        if name == "time":
            if not np.array_equal(data[:, index], time):
                raise WaveformError(f"{path} has time columns that differ")
        elif name in columns:
            raise WaveformError(f"{path} names {name} twice")
        else:
            columns[name] = data[:, index]
    return time, columns


def rising_edges(time, volts):
    middle = (volts.min() + volts.max()) / 2
    below = volts < middle
    after = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    before = after - 1
    share = (middle - volts[before]) / (volts[after] - volts[before])
    return time[before] + share * (time[after] - time[before])


def spectrum(time, volts, step=1e-12, resolution=5e6):
    # resample the simulator's uneven steps, then zero-pad to the frequency resolution
    count = int((time[-1] - time[0]) / step) + 1
    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, volts)
    size = 1 << int(np.ceil(np.log2(max(count, 1 / (step * resolution)))))
    return np.fft.rfftfreq(size, step), np.fft.rfft(samples, size) * step


def band_edges(freq, density, level_db=BAND_LEVEL_DB):
    # outermost crossings of the level below the peak, as the FCC defines UWB bandwidth, so a dip
    # inside the band does not end it
    power = np.abs(density) ** 2
    peak = power.max()
    if peak <= 0:
        raise WaveformError("the spectrum is zero")
    threshold = peak * 10 ** (level_db / 10)
    above = np.flatnonzero(power >= threshold)
    first, last = above[0], above[-1]
    if last == len(power) - 1:
        raise WaveformError("the spectrum is still above the band level at the Nyquist frequency")
    decibels = 10 * np.log10(np.maximum(power, peak * 1e-30) / peak)

    def crossing(lower, upper):
        share = (level_db - decibels[lower]) / (decibels[upper] - decibels[lower])
        return freq[lower] + share * (freq[upper] - freq[lower])

    low = freq[0] if first == 0 else crossing(first - 1, first)
    return low, crossing(last, last + 1)


def measure_pulse(time, ck, out, load=LOAD_OHMS, tail=200e-12, settled=0.02):
    time, ck, out = (np.asarray(values, dtype=float) for values in (time, ck, out))
    if ck.max() - ck.min() <= 0:
        raise WaveformError("CK never moves")
    edges = rising_edges(time, ck)
    if len(edges) != 1:
        raise WaveformError(f"CK rises {len(edges)} times in the record, not once")
    start = edges[0]

    inside = time >= start
    time, out = time[inside], out[inside]
    if time[-1] - start < tail:
        raise WaveformError(f"the record ends {(time[-1] - start) * 1e12:.0f} ps after the CK edge")
    magnitude = np.abs(out)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 0:
        raise WaveformError("OUT stays at zero after the CK edge")

    # a record cut before the ring-down ends would clip both the energy and the spectrum
    last = magnitude[time >= time[-1] - tail].max() / magnitude[peak]
    if last > settled:
        raise WaveformError(
            f"OUT has not rung down: it still reaches {last:.1%} of its peak in the last "
            f"{tail * 1e12:.0f} ps of the record")

    energy = np.trapezoid(out**2, time) / load
    low, high = band_edges(*spectrum(time, out))
    return Pulse(
        vpp=out.max() - out.min(),
        ep_pj=energy * 1e12,
        f_lo_ghz=low / 1e9,
        f_hi_ghz=high / 1e9,
        bw_ghz=(high - low) / 1e9,
        wake_ns=(time[peak] - start) * 1e9,
    )


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise WaveformError(f"no vector {name} among {', '.join(columns)}")
    return columns[key]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gonatra.measure",
        description="Pulse figures of one CK rising edge from an ngspice wrdata file")
    parser.add_argument("waveforms", type=Path)
    parser.add_argument("--ck", default="v(ck)", help="vector of the macro's CK pin")
    parser.add_argument("--out", default="v(out)", help="vector across the 50 ohm load")
    arguments = parser.parse_args(argv)

    try:
        time, columns = read_waveforms(arguments.waveforms)
        pulse = measure_pulse(time, column(columns, arguments.ck), column(columns, arguments.out))
    except (OSError, WaveformError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in pulse._asdict().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
