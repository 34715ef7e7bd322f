import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gonatra.measure import (
    LowTime, Startup, Train, WaveformError, band_edges, count_pulses, main, measure_low_time, measure_pulse,
    measure_startup, read_waveforms, spectrum, window_levels)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the same pulse as tests/cases/gaussian_pulse.sp
AMPLITUDE = 0.5
SIGMA = 110e-12
CARRIER = 6.2e9
CENTRE = 2.3e-9
CK_HALF = 1.05e-9
STOP = 7e-9
LOAD = 50.0
VDD = 1.2

# the train bench's clock: two edges 10 ns apart, high 1 ns, then two 200 ns apart, high 150 ns
EDGES = (1e-9, 11e-9, 211e-9, 411e-9)
HIGHS = (1e-9, 1e-9, 150e-9, 150e-9)
TRAIN_STOP = 416e-9
BB_DELAY = 0.3e-9
OUT_DELAY = 0.9e-9


def uneven_time(stop=STOP, seed=7):
    steps = np.random.default_rng(seed).uniform(0.4e-12, 2.5e-12, int(stop / 0.4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def clock(time, rise=1.0e-9, fall=3.0e-9, edge=100e-12, vdd=1.2):
    return np.interp(time, [0, rise, rise + edge, fall, fall + edge, 1], [0, 0, vdd, vdd, 0, 0])


def gaussian(time, amplitude=AMPLITUDE, sigma=SIGMA, carrier=CARRIER, centre=CENTRE, phase=0.0):
    offset = time - centre
    return amplitude * np.exp(-0.5 * (offset / sigma) ** 2) * np.cos(2 * np.pi * carrier * offset + phase)


def half_band(sigma, relative_power=1.0):
    # |S|^2 of a gaussian-modulated carrier falls as exp(-4 pi^2 sigma^2 (f - fc)^2)
    return math.sqrt(math.log(10 * relative_power)) / (2 * math.pi * sigma)


def gaussian_energy(amplitude=AMPLITUDE, sigma=SIGMA, carrier=CARRIER):
    return amplitude**2 / (2 * LOAD) * sigma * math.sqrt(math.pi) * (
        1 + math.exp(-((2 * math.pi * carrier * sigma) ** 2)))


def gaussian_vpp(amplitude=AMPLITUDE, sigma=SIGMA, carrier=CARRIER):
    fine = np.linspace(-5 * sigma, 5 * sigma, 200001)
    return amplitude - gaussian(fine + CENTRE, amplitude, sigma, carrier).min()


def write_wrdata(path, time, *vectors, names=("v(ck)", "v(out)", "v(bb)")):
    lines = [" ".join(["time", *names[: len(vectors)]])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *vectors)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_file(path):
    time, columns = read_waveforms(path)
    return measure_pulse(time, columns["v(ck)"], columns["v(out)"])


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def train_time(stop, busy):
    coarse = np.arange(0, stop, 100e-12)
    fine = [np.arange(moment - 1e-9, moment + 1e-9, 2e-12) for moment in busy]
    time = np.unique(np.round(np.concatenate([coarse, *fine, [stop]]) / 1e-13)) * 1e-13
    return time[(time >= 0) & (time <= stop)]


def train_clock(time, edges=EDGES, highs=HIGHS, vdd=VDD):
    corners, levels = [0.0], [0.0]
    for edge, high in zip(edges, highs):
        corners += [edge, edge + 100e-12, edge + high, edge + high + 100e-12]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corners, levels)


def baseband(time, starts, vdd=VDD, width=60e-12, edge=15e-12):
    volts = np.zeros_like(time)
    for start in starts:
        volts += np.interp(time, [start, start + edge, start + width - edge, start + width], [0, vdd, vdd, 0])
    return volts


def lobe(time, start, amplitude, width=80e-12, edge=20e-12):
    return np.interp(time, [start, start + edge, start + width - edge, start + width], [0, amplitude, amplitude, 0])


def fired(edges=EDGES, amplitude=AMPLITUDE):
    return [(edge + OUT_DELAY, amplitude) for edge in edges]


def fed(edges=EDGES):
    return [edge + BB_DELAY for edge in edges]


def train(out=None, bb=None, edges=EDGES, highs=HIGHS, stop=TRAIN_STOP, busy=()):
    out = fired(edges) if out is None else out
    bb = fed(edges) if bb is None else bb
    time = train_time(stop, [*edges, *(centre for centre, _ in out), *bb, *busy])
    volts = np.zeros_like(time)
    for centre, amplitude in out:
        volts += gaussian(time, amplitude, centre=centre)
    return time, train_clock(time, edges, highs), volts, baseband(time, bb)


def bench_environment(folder, vdd="1.2"):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return environment


def run_measure(*arguments, environment):
    return subprocess.run([sys.executable, "-m", "gonatra.measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture
def record():
    time = uneven_time()
    return time, clock(time), gaussian(time)


# known answer

def test_gaussian_pulse(record):
    pulse = measure_pulse(*record)

    assert pulse.vpp == pytest.approx(gaussian_vpp(), rel=2e-3)
    assert pulse.ep_pj == pytest.approx(gaussian_energy() * 1e12, rel=2e-3)
    assert pulse.f_lo_ghz == pytest.approx((CARRIER - half_band(SIGMA)) / 1e9, abs=0.01)
    assert pulse.f_hi_ghz == pytest.approx((CARRIER + half_band(SIGMA)) / 1e9, abs=0.01)
    assert pulse.bw_ghz == pytest.approx(2 * half_band(SIGMA) / 1e9, abs=0.01)
    assert pulse.wake_ns == pytest.approx((CENTRE - CK_HALF) * 1e9, abs=0.003)


def test_wider_band_and_later_pulse():
    time = uneven_time(seed=11)
    pulse = measure_pulse(time, clock(time), gaussian(time, sigma=80e-12, carrier=6.8e9, centre=1.9e-9))

    assert pulse.f_lo_ghz == pytest.approx((6.8e9 - half_band(80e-12)) / 1e9, abs=0.01)
    assert pulse.f_hi_ghz == pytest.approx((6.8e9 + half_band(80e-12)) / 1e9, abs=0.01)
    assert pulse.ep_pj == pytest.approx(gaussian_energy(sigma=80e-12, carrier=6.8e9) * 1e12, rel=2e-3)
    assert pulse.wake_ns == pytest.approx((1.9e-9 - CK_HALF) * 1e9, abs=0.003)


def test_double_amplitude_scales_vpp_and_energy(record):
    time, ck, out = record
    single = measure_pulse(time, ck, out)
    double = measure_pulse(time, ck, 2 * out)

    assert double.vpp == pytest.approx(2 * single.vpp, rel=1e-9)
    assert double.ep_pj == pytest.approx(4 * single.ep_pj, rel=1e-9)
    assert double.f_lo_ghz == pytest.approx(single.f_lo_ghz, abs=1e-6)
    assert double.f_hi_ghz == pytest.approx(single.f_hi_ghz, abs=1e-6)


def test_spectrum_holds_the_pulse_energy(record):
    time, _, out = record
    freq, density = spectrum(time, out)
    step = freq[1] - freq[0]

    # one-sided density, so every bin but DC and Nyquist stands for two
    both_sides = 2 * np.sum(np.abs(density) ** 2) - np.abs(density[0]) ** 2 - np.abs(density[-1]) ** 2
    assert both_sides * step / LOAD == pytest.approx(gaussian_energy(), rel=2e-3)
    assert np.abs(density).max() == pytest.approx(AMPLITUDE * SIGMA * math.sqrt(2 * math.pi) / 2, rel=2e-3)


# which edge, which lobe, which crossing

def test_delay_counts_from_the_rising_edge():
    time = uneven_time()
    out = gaussian(time)

    high_first = np.interp(time, [0, 0.4e-9, 0.5e-9, 1.0e-9, 1.1e-9, 1], [1.2, 1.2, 0, 0, 1.2, 1.2])
    late_fall = clock(time, rise=1.0e-9, fall=2.0e-9)
    assert measure_pulse(time, high_first, out).wake_ns == pytest.approx(1.25, abs=0.003)
    assert measure_pulse(time, late_fall, out).wake_ns == pytest.approx(1.25, abs=0.003)


def test_delay_ends_at_the_largest_lobe_of_either_sign():
    time = uneven_time()
    ck = clock(time)
    out = gaussian(time, phase=0.9)

    fine = np.linspace(CENTRE - 0.3e-9, CENTRE + 0.3e-9, 600001)
    shape = gaussian(fine, phase=0.9)
    tallest = (fine[np.argmax(np.abs(shape))] - CK_HALF) * 1e9
    second = (fine[np.argmin(shape)] - CK_HALF) * 1e9
    assert abs(tallest - second) > 0.05

    assert measure_pulse(time, ck, out).wake_ns == pytest.approx(tallest, abs=0.003)
    assert measure_pulse(time, ck, -out).wake_ns == pytest.approx(tallest, abs=0.003)
    assert measure_pulse(time, ck, -out).vpp == pytest.approx(measure_pulse(time, ck, out).vpp, rel=1e-12)


@pytest.mark.parametrize("weights", [(1.0, 0.6), (0.6, 1.0)], ids=["low_stronger", "high_stronger"])
def test_band_edges_are_the_outermost_crossings(weights):
    sigma, low_carrier, high_carrier = 300e-12, 4.5e9, 8.5e9
    time = uneven_time(stop=5e-9)
    ck = clock(time, rise=0.2e-9)
    out = gaussian(time, weights[0], sigma, low_carrier, 2.3e-9) + gaussian(time, weights[1], sigma, high_carrier, 2.3e-9)

    freq, density = spectrum(time[time >= 0.25e-9], out[time >= 0.25e-9])
    middle = np.argmin(np.abs(freq - 6.5e9))
    assert np.abs(density[middle]) ** 2 < 0.01 * np.max(np.abs(density) ** 2)

    strongest = max(weights)
    low = low_carrier - half_band(sigma, (weights[0] / strongest) ** 2)
    high = high_carrier + half_band(sigma, (weights[1] / strongest) ** 2)
    pulse = measure_pulse(time, ck, out)
    assert pulse.f_lo_ghz == pytest.approx(low / 1e9, abs=0.01)
    assert pulse.f_hi_ghz == pytest.approx(high / 1e9, abs=0.01)
    assert pulse.bw_ghz == pytest.approx((high - low) / 1e9, abs=0.02)


def test_band_reaching_dc_starts_at_zero():
    freq = np.linspace(0, 50e9, 5001)
    low, high = band_edges(freq, np.exp(-((freq / 3e9) ** 2)))
    assert low == 0
    assert high == pytest.approx(3e9 * math.sqrt(math.log(10) / 2), rel=1e-3)


def test_band_still_up_at_nyquist_fails():
    freq = np.linspace(0, 20e9, 2001)
    with pytest.raises(WaveformError, match="Nyquist"):
        band_edges(freq, np.ones_like(freq))


# records that must be refused

def test_pulse_cut_before_its_ring_down_fails(record):
    time, ck, out = record
    kept = time <= CENTRE + 2 * SIGMA
    with pytest.raises(WaveformError, match="rung down"):
        measure_pulse(time[kept], ck[kept], out[kept])


def test_record_without_a_rising_edge_fails(record):
    time, ck, out = record
    kept = time <= 0.9e-9
    with pytest.raises(WaveformError, match="never moves"):
        measure_pulse(time[kept], ck[kept], out[kept])
    with pytest.raises(WaveformError, match="rises 0 times"):
        measure_pulse(time, 1.2 - np.interp(time, [0, 1e-9, 1.1e-9, 1], [0, 0, 1.2, 1.2]), out)


def test_two_rising_edges_fail(record):
    time, _, out = record
    twice = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9, 1], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    with pytest.raises(WaveformError, match="rises 2 times"):
        measure_pulse(time, twice, out)


def test_silent_output_fails(record):
    time, ck, _ = record
    with pytest.raises(WaveformError, match="zero"):
        measure_pulse(time, ck, np.zeros_like(time))


# files

def test_file_round_trip(tmp_path, record):
    time, ck, out = record
    path = write_wrdata(tmp_path / "pulse.txt", time, ck, out)
    assert measure_file(path) == pytest.approx(tuple(measure_pulse(time, ck, out)), rel=1e-6)


def test_file_cut_inside_a_line_fails(tmp_path, record):
    path = write_wrdata(tmp_path / "pulse.txt", *record)
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) - 7])
    with pytest.raises(WaveformError, match="line"):
        read_waveforms(path)


def test_file_cut_between_lines_fails(tmp_path, record):
    path = write_wrdata(tmp_path / "pulse.txt", *record)
    lines = path.read_text().splitlines(keepends=True)
    cut = int(np.searchsorted(record[0], CENTRE)) + 1
    path.write_text("".join(lines[:cut]))
    assert main(["pulse", str(path), "--vdd", "1.2"]) == 1


@pytest.mark.parametrize("damage", ["empty", "no_header", "text", "nan", "backwards", "twice", "extra_field"])
def test_garbled_file_fails(tmp_path, record, damage):
    path = write_wrdata(tmp_path / "pulse.txt", *record)
    lines = path.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "no_header":
        lines = lines[1:]
    elif damage == "text":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "nan":
        lines[40] = " ".join(lines[40].split()[:-1] + ["nan"])
    elif damage == "backwards":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "twice":
        lines[0] = "time v(out) v(out)"
    elif damage == "extra_field":
        lines[40] += " 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveforms(path)


def test_command_line(tmp_path, record):
    time, ck, out = record
    path = write_wrdata(tmp_path / "pulse.txt", time, ck, out, names=("v(clock_pin)", "v(load)"))
    done = run_measure("pulse", path, "--ck", "V(CLOCK_PIN)", "--out", "v(load)",
                       environment=bench_environment(None))

    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(measure_pulse(time, ck, out)._asdict(), rel=1e-5)


def test_bare_file_is_the_pulse_bench(tmp_path, record, capsys):
    path = write_wrdata(tmp_path / "pulse.txt", *record)
    assert main([str(path), "--vdd", "1.2"]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx(measure_pulse(*record)._asdict(), rel=1e-5)


def test_command_line_refuses_missing_file_and_vector(tmp_path, record):
    missing = run_measure("pulse", tmp_path / "none.txt", environment=bench_environment(None))
    assert missing.returncode != 0 and not missing.stdout

    path = write_wrdata(tmp_path / "pulse.txt", *record)
    assert main(["pulse", str(path), "--vdd", "1.2", "--out", "v(pad)"]) == 1


# the simulator's own files

def test_ngspice_wrdata_layouts(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    shutil.copy(CASES / "gaussian_pulse.sp", tmp_path)
    subprocess.run([ngspice, "-b", "gaussian_pulse.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)

    expected = measure_file(tmp_path / "single.txt")
    assert measure_file(tmp_path / "paired.txt") == pytest.approx(tuple(expected), rel=1e-9)

    assert expected.ep_pj == pytest.approx(gaussian_energy() * 1e12, rel=2e-3)
    assert expected.f_lo_ghz == pytest.approx((CARRIER - half_band(SIGMA)) / 1e9, abs=0.01)
    assert expected.f_hi_ghz == pytest.approx((CARRIER + half_band(SIGMA)) / 1e9, abs=0.01)
    assert expected.vpp == pytest.approx(gaussian_vpp(), rel=2e-3)
    assert expected.wake_ns == pytest.approx((CENTRE - CK_HALF) * 1e9, abs=0.003)


# pulse counting

def test_four_good_pulses():
    assert count_pulses(*train(), VDD) == Train(4, 0, 0)


def test_missed_edge():
    kept = EDGES[:2] + EDGES[3:]
    assert count_pulses(*train(fired(kept), fed(kept)), VDD) == Train(3, 0, 0)


@pytest.mark.parametrize("with_bb", [True, False], ids=["with_bb", "out_alone"])
def test_falling_edge_pulse_inside_a_window(with_bb):
    falling = EDGES[0] + HIGHS[0]
    assert falling + OUT_DELAY < EDGES[0] + 4e-9
    bb = fed() + ([falling + BB_DELAY] if with_bb else [])
    counted = count_pulses(*train(fired() + [(falling + OUT_DELAY, AMPLITUDE)], bb), VDD)

    assert counted.pulses < 4 and counted.extra_out >= 1
    assert counted == (Train(-1, 2, 2) if with_bb else Train(1, 2, 0))


def test_stray_pulse_outside_every_window():
    falling = EDGES[2] + HIGHS[2]
    assert count_pulses(*train(fired() + [(falling + OUT_DELAY, AMPLITUDE)]), VDD) == Train(3, 1, 0)


def test_baseband_without_output_pulse():
    kept = EDGES[:1] + EDGES[2:]
    assert count_pulses(*train(fired(kept)), VDD) == Train(3, 0, 0)

    stray = EDGES[2] + HIGHS[2] + BB_DELAY
    assert count_pulses(*train(bb=fed() + [stray]), VDD) == Train(3, 0, 1)


@pytest.mark.parametrize("delay, expected", [(3.6e-9, Train(1, 2, 0)), (4.5e-9, Train(3, 1, 0))], ids=["inside", "after"])
def test_window_closes_four_ns_after_the_edge(delay, expected):
    assert count_pulses(*train(fired() + [(EDGES[2] + delay, AMPLITUDE)]), VDD) == expected


@pytest.mark.parametrize("damage", ["silent", "output_stage_dead"])
def test_dead_record_scores_zero(damage):
    if damage == "silent":
        time, ck, _, bb = train([], [])
        out = np.random.default_rng(3).uniform(-0.02, 0.02, len(time))
    else:
        time, ck, out, bb = train(fired(amplitude=0.04))
    assert np.abs(out).max() < 0.05
    assert count_pulses(time, ck, out, bb, VDD) == Train(0, 0, 0)


@pytest.mark.parametrize("spur, expected", [(0.2, Train(4, 0, 0)), (0.3, Train(3, 1, 0))], ids=["below", "above"])
@pytest.mark.parametrize("order", ["big_first", "big_last"])
def test_lobe_threshold_follows_the_largest_peak(order, spur, expected):
    amplitudes = [1.0, 0.7, 0.5, 0.35] if order == "big_first" else [0.35, 0.5, 0.7, 1.0]
    out = [(edge + OUT_DELAY, amplitude) for edge, amplitude in zip(EDGES, amplitudes)]
    out.append((100e-9, spur))
    assert count_pulses(*train(out), VDD) == expected


@pytest.mark.parametrize("gap, expected", [(0.2e-9, Train(4, 0, 0)), (0.5e-9, Train(1, 2, 0))], ids=["0.2ns", "0.5ns"])
def test_output_lobes_grouped_by_the_quiet_gap(gap, expected):
    first = EDGES[1] + OUT_DELAY
    second = first + 80e-12 + gap
    time, ck, out, bb = train(fired(EDGES[:1] + EDGES[2:]), busy=[first, second])
    out = out + lobe(time, first, AMPLITUDE) + lobe(time, second, -AMPLITUDE)
    assert count_pulses(time, ck, out, bb, VDD) == expected


@pytest.mark.parametrize("gap, expected", [(0.2e-9, Train(4, 0, 0)), (0.5e-9, Train(1, 0, 2))], ids=["0.2ns", "0.5ns"])
def test_baseband_excursions_grouped_by_the_quiet_gap(gap, expected):
    first = EDGES[1] + BB_DELAY
    assert count_pulses(*train(bb=fed() + [first + 60e-12 + gap]), VDD) == expected


def test_record_must_reach_the_end_of_the_last_window():
    time, ck, out, bb = train()
    kept = time <= EDGES[3] + 3e-9
    with pytest.raises(WaveformError, match="after the last CK edge"):
        count_pulses(time[kept], ck[kept], out[kept], bb[kept], VDD)


def test_edge_count_is_checked_when_asked():
    assert count_pulses(*train(), VDD, edge_count=4) == Train(4, 0, 0)
    with pytest.raises(WaveformError, match="rises 3 times"):
        count_pulses(*train(edges=EDGES[:3], highs=HIGHS[:3]), VDD, edge_count=4)


# train files

def test_train_file_without_bb_fails(tmp_path, capsys):
    time, ck, out, _ = train()
    path = write_wrdata(tmp_path / "train.dat", time, ck, out)
    assert main(["train", str(path), "--vdd", "1.2"]) == 1
    assert "v(bb)" in capsys.readouterr().err


@pytest.mark.parametrize("cut", ["inside_a_line", "inside_the_last_window", "before_the_last_edge"])
def test_truncated_train_file_fails(tmp_path, cut):
    record = train()
    time = record[0]
    path = write_wrdata(tmp_path / "train.dat", *record)
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if cut == "inside_a_line":
        text = text[: text.index("\n", len(text) // 2) - 7]
    else:
        moment = EDGES[3] + 2e-9 if cut == "inside_the_last_window" else EDGES[3] - 1e-9
        text = "".join(lines[: int(np.searchsorted(time, moment)) + 1])
    path.write_text(text)
    assert main(["train", str(path), "--vdd", "1.2"]) == 1


@pytest.mark.parametrize("damage", ["text", "nan", "extra_field", "missing_field"])
def test_garbled_train_file_fails(tmp_path, damage):
    path = write_wrdata(tmp_path / "train.dat", *train())
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "nan":
        lines[500] = " ".join(lines[500].split()[:-1] + ["nan"])
    elif damage == "extra_field":
        lines[500] += " 0.0"
    else:
        lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert main(["train", str(path), "--vdd", "1.2"]) == 1


# startup

STARTUP_EDGES = (5e-9, 12e-9)
STARTUP_HIGHS = (1e-9, 1e-9)


def startup(out=(), bb=()):
    out = [*out, *fired(STARTUP_EDGES)]
    bb = [*bb, *fed(STARTUP_EDGES)]
    return train(out, bb, STARTUP_EDGES, STARTUP_HIGHS, stop=17e-9)


@pytest.mark.parametrize("out, bb, before, after", [
    ((), (), 0, 1),
    (((2e-9, 0.8),), (1.5e-9,), 2, 1),
    ((), (-30e-12,), 1, 1),
    (((STARTUP_EDGES[0] + 2.5e-9, AMPLITUDE),), (), 0, 2),
], ids=["clean", "glitches_before", "bb_high_from_the_start", "two_after"])
def test_startup_figures(out, bb, before, after):
    figures = measure_startup(*startup(out, bb), VDD)
    assert (figures.pulses_before, figures.pulses_after) == (before, after)
    if after == 1:
        assert figures.vpp_first == pytest.approx(gaussian_vpp(), rel=2e-3)


def test_startup_record_must_cover_the_first_window():
    time, ck, out, bb = startup()
    kept = time <= STARTUP_EDGES[0] + 2e-9
    with pytest.raises(WaveformError, match="after the first CK edge"):
        measure_startup(time[kept], ck[kept], out[kept], bb[kept], VDD)


# low time: a rising edge after a 9 ns high and a short low

LOW_EDGES = (1e-9, 11.5e-9)
LOW_HIGHS = (9e-9, 10e-9)
LOW_STOP = 17.5e-9


def low_time(out=None):
    return train(out, edges=LOW_EDGES, highs=LOW_HIGHS, stop=LOW_STOP)


def test_low_time_figures():
    figures, fall = measure_low_time(*low_time(), VDD)
    assert figures.pulses == 2
    assert figures.low_ns == pytest.approx(1.5, abs=1e-3)
    assert fall == pytest.approx(LOW_EDGES[0] + LOW_HIGHS[0] + 50e-12, abs=1e-12)
    assert figures.vpp == pytest.approx(gaussian_vpp(), rel=2e-3)
    assert figures.ep_pj == pytest.approx(gaussian_energy() * 1e12, rel=2e-3)


def test_low_time_edge_without_its_pulse():
    figures, _ = measure_low_time(*low_time(out=fired(LOW_EDGES[:1])), VDD)
    assert figures.pulses == 1
    assert figures.vpp < 1e-3 and figures.ep_pj < 1e-6


def test_low_time_needs_two_edges():
    time, ck, out, bb = low_time()
    kept = time <= LOW_EDGES[1] - 0.5e-9
    with pytest.raises(WaveformError):
        measure_low_time(time[kept], ck[kept], out[kept], bb[kept], VDD)


def test_low_time_command(tmp_path):
    write_wrdata(tmp_path / "lowtime.dat", *low_time())
    done = run_measure("lowtime", environment=bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == [*LowTime._fields, "f_lo_ghz", "f_hi_ghz", "bw_ghz", "wake_ns"]
    assert figures["wake_ns"] == pytest.approx((OUT_DELAY - 50e-12) * 1e9, abs=0.01)

    done = run_measure("lowtime", tmp_path / "lowtime.dat", "--window-only", "--suffix", "1ns",
                       environment=bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    assert list(printed(done.stdout)) == [f"{name}_1ns" for name in LowTime._fields]


# sign-off post scripts

def test_pulse_command(tmp_path, record):
    write_wrdata(tmp_path / "pulse.dat", *record)
    done = run_measure("pulse", environment=bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(measure_pulse(*record)._asdict(), rel=1e-5)


def test_train_command(tmp_path):
    stray = EDGES[2] + HIGHS[2] + OUT_DELAY
    write_wrdata(tmp_path / "train.dat", *train(fired() + [(stray, AMPLITUDE)]))
    done = run_measure("train", environment=bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("pulses = 3\nextra_out = 1\nextra_bb = 0\nvpp_min = ")


def test_startup_command(tmp_path):
    write_wrdata(tmp_path / "startup.dat", *startup([(2e-9, 0.8)]))
    done = run_measure("startup", environment=bench_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == list(Startup._fields)
    assert figures["pulses_before"] == 1 and figures["pulses_after"] == 1
    assert figures["vpp_first"] == pytest.approx(gaussian_vpp(), rel=2e-3)


def test_vdd_flag_overrides_the_environment(tmp_path):
    write_wrdata(tmp_path / "train.dat", *train())
    assert run_measure("train", environment=bench_environment(tmp_path, "3.0")).returncode != 0

    done = run_measure("train", "--vdd", "1.2", environment=bench_environment(tmp_path, "3.0"))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pulses"] == 4


@pytest.mark.parametrize("bench", ["pulse", "train", "startup"])
def test_command_without_its_file_fails(tmp_path, bench):
    done = run_measure(bench, environment=bench_environment(tmp_path))
    assert done.returncode != 0 and not done.stdout
    assert f"{bench}.dat" in done.stderr


def test_command_without_vdd_or_run_folder_fails(tmp_path):
    path = write_wrdata(tmp_path / "train.dat", *train())
    no_vdd = run_measure("train", path, environment=bench_environment(tmp_path, None))
    assert no_vdd.returncode != 0 and "SIGNOFF_VDD" in no_vdd.stderr

    no_folder = run_measure("train", environment=bench_environment(None))
    assert no_folder.returncode != 0 and "SIGNOFF_DIR" in no_folder.stderr


def test_operating_point_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\nvdd  1.2\n")
    assert run_measure("op", environment=bench_environment(tmp_path)).returncode == 0

    (tmp_path / "run.log").write_text("Warning: source stepping failed\nTransient op started\n")
    fallback = run_measure("op", environment=bench_environment(tmp_path))
    assert fallback.returncode != 0 and "transient" in fallback.stderr


def test_operating_point_log_missing_fails(tmp_path):
    assert run_measure("op", environment=bench_environment(tmp_path)).returncode != 0
    assert run_measure("op", environment=bench_environment(None)).returncode != 0


def test_suffix_names_each_figure(tmp_path, record):
    time, ck, out = record
    lines = ["time v(ck) v(out)"] + [f"{t:.12e} {c:.6e} {o:.6e}" for t, c, o in zip(time, ck, out)]
    (tmp_path / "pulse.dat").write_text("\n".join(lines) + "\n")
    result = run_measure("pulse", "--suffix", "fast", environment=bench_environment(tmp_path))
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names and all(name.endswith("_fast") for name in names)


# least pulse of the train's windows

def test_window_levels_take_the_weakest_window():
    weak = 0.3
    out = fired()
    out[1] = (out[1][0], weak)
    levels = window_levels(*train(out)[:3], VDD)
    fine = np.arange(0, 2 * CENTRE, 0.1e-12)
    assert levels.vpp_min == pytest.approx(np.ptp(gaussian(fine, weak)), rel=0.01)
    assert levels.ep_min_pj == pytest.approx(gaussian_energy(weak) * 1e12, rel=0.02)


def test_window_levels_of_an_empty_window_are_zero():
    out = fired()
    del out[2]
    levels = window_levels(*train(out)[:3], VDD)
    assert levels.vpp_min == pytest.approx(0, abs=1e-6)
    assert levels.ep_min_pj == pytest.approx(0, abs=1e-9)


def test_train_file_prints_the_least_window(tmp_path, capsys):
    out = fired()
    out[3] = (out[3][0], 0.2)
    time, ck, volts, bb = train(out)
    path = write_wrdata(tmp_path / "train.dat", time, ck, volts, bb)
    assert main(["train", str(path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    fine = np.arange(0, 2 * CENTRE, 0.1e-12)
    assert float(printed["vpp_min"]) == pytest.approx(np.ptp(gaussian(fine, 0.2)), rel=0.01)
