import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gonatra.measure import WaveformError, band_edges, main, measure_pulse, read_waveforms, spectrum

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


def write_wrdata(path, time, ck, out, names=("v(ck)", "v(out)")):
    lines = [" ".join(["time", *names])]
    lines += [f"{t:.10e} {c:.10e} {o:.10e}" for t, c, o in zip(time, ck, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_file(path):
    time, columns = read_waveforms(path)
    return measure_pulse(time, columns["v(ck)"], columns["v(out)"])


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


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
    assert main([str(path)]) == 1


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
    path = write_wrdata(tmp_path / "pulse.txt", time, ck, out, ("v(clock_pin)", "v(load)"))
    done = subprocess.run([sys.executable, "-m", "gonatra.measure", str(path), "--ck", "V(CLOCK_PIN)", "--out", "v(load)"],
                          cwd=ROOT, capture_output=True, text=True, check=True)

    assert printed(done.stdout) == pytest.approx(measure_pulse(time, ck, out)._asdict(), rel=1e-5)


def test_command_line_refuses_missing_file_and_vector(tmp_path, record):
    missing = subprocess.run([sys.executable, "-m", "gonatra.measure", str(tmp_path / "none.txt")],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0 and not missing.stdout

    path = write_wrdata(tmp_path / "pulse.txt", *record)
    assert main([str(path), "--out", "v(pad)"]) == 1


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
