import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

LOAD_OHMS = 50.0
BAND_LEVEL_DB = -10.0

QUIET_GAP = 0.3e-9
WINDOW = 4e-9
LOBE_SHARE = 0.25
DEAD_OUT = 0.05
TRAIN_EDGES = 4
LOW_TIME_EDGES = 2
BENCHES = ("pulse", "train", "startup", "lowtime")
FALLBACK = "Transient op started"


class WaveformError(ValueError):
    pass


class Pulse(NamedTuple):
    vpp: float
    ep_pj: float
    f_lo_ghz: float
    f_hi_ghz: float
    bw_ghz: float
    wake_ns: float


class Train(NamedTuple):
    pulses: int
    extra_out: int
    extra_bb: int


class Windows(NamedTuple):
    vpp_min: float
    ep_min_pj: float


class LowTime(NamedTuple):
    pulses: int
    low_ns: float
    vpp: float
    ep_pj: float


class Startup(NamedTuple):
    pulses_before: int
    pulses_after: int
    vpp_first: float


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


def crossings(time, volts, level):
    above = volts > level
    before = np.flatnonzero(above[:-1] != above[1:])
    after = before + 1
    share = (level - volts[before]) / (volts[after] - volts[before])
    return time[before] + share * (time[after] - time[before]), above[after]


def rising_edges(time, volts, level=None):
    if level is None:
        level = (volts.min() + volts.max()) / 2
    times, rising = crossings(time, volts, level)
    return times[rising]


def excursions(time, volts, level, gap=QUIET_GAP):
    times, rising = crossings(time, volts, level)
    starts, ends = times[rising], times[~rising]

    # a stretch already above the level at either end of the record starts or ends there
    if volts[0] > level:
        starts = np.concatenate([[time[0]], starts])
    if volts[-1] > level:
        ends = np.concatenate([ends, [time[-1]]])
    if len(starts) == 0:
        return starts

    separate = np.concatenate([[True], starts[1:] - ends[:-1] >= gap])
    return starts[separate]


def out_pulses(time, out):
    magnitude = np.abs(out)
    peak = magnitude.max()
    if peak < DEAD_OUT:
        return np.empty(0)
    return excursions(time, magnitude, LOBE_SHARE * peak)


def windows(time, ck, vdd):
    edges = rising_edges(time, ck, vdd / 2)
    if len(edges) == 0:
        raise WaveformError(f"CK never rises through {vdd / 2:.3g} V")
    ends = np.minimum(edges + WINDOW, np.append(edges[1:], np.inf))
    return edges, ends


def owners(starts, edges, ends):
    index = np.searchsorted(edges, starts, side="right") - 1
    inside = (index >= 0) & (starts < ends[np.maximum(index, 0)])
    return np.where(inside, index, -1)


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


def measure_pulse(time, ck, out, load=LOAD_OHMS, tail=200e-12, settled=0.02, vdd=None):
    time, ck, out = (np.asarray(values, dtype=float) for values in (time, ck, out))
    if ck.max() - ck.min() <= 0:
        raise WaveformError("CK never moves")
    edges = rising_edges(time, ck, None if vdd is None else vdd / 2)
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


def count_pulses(time, ck, out, bb, vdd, edge_count=None):
    time, ck, out, bb = (np.asarray(values, dtype=float) for values in (time, ck, out, bb))
    edges, ends = windows(time, ck, vdd)
    if edge_count is not None and len(edges) != edge_count:
        raise WaveformError(f"CK rises {len(edges)} times in the record, not {edge_count}")
    if time[-1] < ends[-1]:
        raise WaveformError(f"the record ends {(time[-1] - edges[-1]) * 1e9:.2f} ns after the last CK edge")

    counts = []
    extras = []
    for starts in (out_pulses(time, out), excursions(time, bb, vdd / 2)):
        owner = owners(starts, edges, ends)
        count = np.bincount(owner[owner >= 0], minlength=len(edges))
        counts.append(count)
        extras.append(int(np.sum(owner < 0) + count[count >= 2].sum()))

    single = int(np.sum((counts[0] == 1) & (counts[1] == 1)))
    return Train(single - sum(extras), *extras)


def window_levels(time, ck, out, vdd, load=LOAD_OHMS):
    time, ck, out = (np.asarray(values, dtype=float) for values in (time, ck, out))
    edges, ends = windows(time, ck, vdd)
    levels = []
    for first, close in zip(edges, ends):
        inside = (time >= first) & (time <= close)
        if inside.sum() < 2:
            raise WaveformError(f"no samples in the window after the CK edge at {first * 1e9:.3f} ns")
        energy = np.trapezoid(out[inside] ** 2, time[inside]) / load
        levels.append((np.ptp(out[inside]), energy * 1e12))
    vpp, energy = np.array(levels).T
    return Windows(float(vpp.min()), float(energy.min()))


def measure_low_time(time, ck, out, bb, vdd, load=LOAD_OHMS):
    # two CK rising edges: pulses counted over both, as in the train, and the second edge's low
    # time and window
    time, ck, out, bb = (np.asarray(values, dtype=float) for values in (time, ck, out, bb))
    counted = count_pulses(time, ck, out, bb, vdd, edge_count=LOW_TIME_EDGES)
    edges, _ = windows(time, ck, vdd)
    times, rising = crossings(time, ck, vdd / 2)
    falls = times[~rising & (times > edges[0]) & (times < edges[1])]
    if len(falls) != 1:
        raise WaveformError(f"CK falls {len(falls)} times between its two rising edges, not once")
    # from the fall on, the record holds the second edge's window alone
    after = time >= falls[0]
    second = window_levels(time[after], ck[after], out[after], vdd, load)
    return LowTime(
        pulses=counted.pulses,
        low_ns=float(edges[1] - falls[0]) * 1e9,
        vpp=second.vpp_min,
        ep_pj=second.ep_min_pj,
    ), falls[0]


def measure_startup(time, ck, out, bb, vdd):
    time, ck, out, bb = (np.asarray(values, dtype=float) for values in (time, ck, out, bb))
    edges, ends = windows(time, ck, vdd)
    first, close = edges[0], ends[0]
    if time[-1] < close:
        raise WaveformError(f"the record ends {(time[-1] - first) * 1e9:.2f} ns after the first CK edge")

    out_starts = out_pulses(time, out)
    bb_starts = excursions(time, bb, vdd / 2)
    inside = (time >= first) & (time <= close)
    return Startup(
        pulses_before=int(np.sum(out_starts < first) + np.sum(bb_starts < first)),
        pulses_after=int(np.sum((out_starts >= first) & (out_starts < close))),
        vpp_first=float(np.ptp(out[inside])),
    )


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise WaveformError(f"no vector {name} among {', '.join(columns)}")
    return columns[key]


def check_operating_point(log):
    # ngspice falls back to a transient when the dc operating point fails, and leaves the
    # latches wherever that run stopped, so such a run is refused
    text = Path(log).read_text(errors="replace")
    if FALLBACK in text:
        raise WaveformError(f"{log}: the operating point fell back to a transient")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gonatra.measure",
        description="Figures of the macro's pulse, train and startup benches from ngspice wrdata files")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="{" + ",".join(BENCHES) + "}")
    about = {
        "pulse": "single-pulse figures of one CK rising edge",
        "train": "pulses counted over the train bench's CK rising edges, and the least pulse in its windows",
        "startup": "pulses before and after the first CK rising edge",
        "lowtime": "pulses counted over two CK rising edges, and the second edge's low time, window and pulse",
        "op": "only the check that the run's operating point converged",
    }
    checker = benches.add_parser("op", help=about["op"], description=about["op"])
    checker.add_argument("log", type=Path, nargs="?", help="default $SIGNOFF_DIR/run.log")
    for bench in BENCHES:
        command = benches.add_parser(bench, help=about[bench], description=about[bench])
        command.add_argument("waveforms", type=Path, nargs="?", help=f"default $SIGNOFF_DIR/{bench}.dat")
        command.add_argument("--vdd", type=float, help="supply in volts, default $SIGNOFF_VDD")
        command.add_argument("--ck", default="v(ck)", help="vector of the macro's CK pin")
        command.add_argument("--out", default="v(out)", help="vector across the 50 ohm load")
        command.add_argument("--suffix", default="", help="appended to each figure's name")
        if bench != "pulse":
            command.add_argument("--bb", default="v(bb)", help="vector of the baseband pulse")
        if bench == "lowtime":
            command.add_argument(
                "--window-only", action="store_true",
                help="leave out the second pulse's band and wake-up, for a case that may make no pulse")

    # a bare FILE is the pulse bench, so older post scripts keep working
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and not argv[0].startswith("-") and argv[0] not in BENCHES + ("op",):
        argv.insert(0, "pulse")
    arguments = parser.parse_args(argv)

    directory = os.environ.get("SIGNOFF_DIR")
    log = getattr(arguments, "log", None) or (Path(directory) / "run.log" if directory else None)
    try:
        if arguments.bench == "op" and log is None:
            raise WaveformError("no log given and SIGNOFF_DIR is not set")
        if log is not None and (arguments.bench == "op" or log.exists()):
            check_operating_point(log)
    except (OSError, WaveformError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    if arguments.bench == "op":
        return 0

    vdd = arguments.vdd
    if vdd is None:
        if not os.environ.get("SIGNOFF_VDD"):
            parser.error("no --vdd given and SIGNOFF_VDD is not set")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            parser.error(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number")
    if not vdd > 0:
        parser.error(f"VDD is {vdd:g} V")

    path = arguments.waveforms
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no file given and SIGNOFF_DIR is not set")
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{arguments.bench}.dat"

    try:
        time, columns = read_waveforms(path)
        ck = column(columns, arguments.ck)
        out = column(columns, arguments.out)
        if arguments.bench == "pulse":
            figures = measure_pulse(time, ck, out, vdd=vdd)._asdict()
        elif arguments.bench == "train":
            counted = count_pulses(time, ck, out, column(columns, arguments.bb), vdd, edge_count=TRAIN_EDGES)
            figures = counted._asdict() | window_levels(time, ck, out, vdd)._asdict()
        elif arguments.bench == "lowtime":
            counted, fall = measure_low_time(time, ck, out, column(columns, arguments.bb), vdd)
            figures = counted._asdict()
            if not arguments.window_only:
                after = time >= fall
                second = measure_pulse(time[after], ck[after], out[after], vdd=vdd)
                figures |= {name: getattr(second, name) for name in ("f_lo_ghz", "f_hi_ghz", "bw_ghz", "wake_ns")}
        else:
            figures = measure_startup(time, ck, out, column(columns, arguments.bb), vdd)._asdict()
    except (OSError, WaveformError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        name += f"_{arguments.suffix}" if arguments.suffix else ""
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
