import math

import numpy as np
import pytest

from model import bench
from model import gonatra_model as model

LOAD = 50.0


def square_current(peak=80e-3, width=100e-12, start=1e-9, edge=0.1e-12, stop=3e-9, step=0.05e-12):
    time = np.arange(0, stop, step)
    current = np.interp(time, [0, start, start + edge, start + width, start + width + edge, stop],
                        [0, 0, peak, peak, 0, 0])
    return time, current


def resonator(freq, resistance=50.0, centre=6e9, quality=2.0):
    # parallel rlc driven by a current: the closed-form band-pass of the tests
    return resistance / (1 + 1j * quality * (freq / centre - centre / freq))


# rectangle

def test_rectangle_of_a_square_current_is_itself():
    time, current = square_current()
    pulse = model.rectangle(time, current)
    assert pulse.tau == pytest.approx(100e-12, rel=2e-3)
    assert pulse.amplitude == pytest.approx(LOAD * 80e-3, rel=2e-3)


def test_rectangle_follows_width_and_peak():
    time, current = square_current(peak=40e-3, width=200e-12)
    pulse = model.rectangle(time, current)
    assert pulse.tau == pytest.approx(200e-12, rel=2e-3)
    assert pulse.amplitude == pytest.approx(LOAD * 40e-3, rel=2e-3)


def test_rectangle_of_a_triangle():
    # a triangle of base w and peak p: charge p w / 2, square integral p^2 w / 3
    time = np.linspace(0, 200e-12, 20001)
    current = 0.06 * (1 - np.abs(time - 100e-12) / 100e-12)
    pulse = model.rectangle(time, current)
    assert pulse.tau == pytest.approx(0.75 * 200e-12, rel=1e-4)
    assert pulse.amplitude == pytest.approx(LOAD * 0.06 * 2 / 3, rel=1e-4)


def test_rectangle_refuses_swapped_time_and_current():
    time, current = square_current()
    with pytest.raises(model.ModelError):
        model.rectangle(current, time)


def test_rectangle_refuses_a_current_out_of_the_driver():
    time, current = square_current()
    with pytest.raises(model.ModelError):
        model.rectangle(time, -current)


# spectrum and energy

def test_flat_load_gives_the_rectangle_energy():
    # through 50 ohm, the rectangle of B volts over tau delivers B^2 tau / 50; the record stops at
    # 100/tau, which leaves out 1/(pi^2 100) of it
    pulse = model.Rectangle(tau=100e-12, amplitude=4.0)
    freq = np.linspace(1e6, 1e12, 200001)
    prediction = model.predict(freq, pulse, np.full(freq.shape, 50.0 + 0j))
    expected = 4.0**2 * 100e-12 / LOAD * (1 - 1 / (math.pi**2 * 100))
    assert prediction.ep_pj == pytest.approx(expected * 1e12, rel=1e-3)


def test_resonator_energy_and_band():
    # a short rectangle of charge q through the resonator: E = q^2 R^2 f0 pi / (50 Q), less the tail
    # above the last frequency, 2 f0 / (pi Q F); the -10 dB edges lie at Q (x - 1/x) = +-3
    charge, centre, quality, top = 1e-12, 6e9, 2.0, 300e9
    pulse = model.Rectangle(tau=0.2e-12, amplitude=LOAD * charge / 0.2e-12)
    freq = np.linspace(1e6, top, 600001)
    prediction = model.predict(freq, pulse, resonator(freq, centre=centre, quality=quality))
    energy = charge**2 * 50.0**2 * centre * math.pi / (LOAD * quality) * (1 - 2 * centre / (math.pi * quality * top))
    low = centre * (-3 / quality + math.sqrt(9 / quality**2 + 4)) / 2
    high = centre * (3 / quality + math.sqrt(9 / quality**2 + 4)) / 2
    assert prediction.ep_pj == pytest.approx(energy * 1e12, rel=5e-3)
    assert prediction.f_lo_ghz == pytest.approx(low / 1e9, rel=1e-3)
    assert prediction.f_hi_ghz == pytest.approx(high / 1e9, rel=1e-3)
    assert prediction.bw_ghz == pytest.approx(3 * centre / quality / 1e9, rel=1e-3)


def test_a_wider_rectangle_moves_the_null_into_the_band():
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    narrow = model.predict(freq, model.Rectangle(60e-12, 4.0), z21)
    wide = model.predict(freq, model.Rectangle(120e-12, 4.0), z21)

    # twice the width, twice the charge, but the first null falls from 16.7 to 8.3 GHz
    assert wide.ep_pj < 4 * narrow.ep_pj
    assert wide.f_hi_ghz < narrow.f_hi_ghz


def test_amplitude_scales_energy_by_its_square():
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    one = model.predict(freq, model.Rectangle(80e-12, 2.0), z21)
    two = model.predict(freq, model.Rectangle(80e-12, 4.0), z21)
    assert two.ep_pj == pytest.approx(4 * one.ep_pj, rel=1e-9)
    assert two.f_lo_ghz == pytest.approx(one.f_lo_ghz)


def test_width_spread_brackets_the_nominal_width():
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    pulse = model.Rectangle(100e-12, 4.0)
    short, long = model.width_spread(freq, pulse, z21, 5e-12)
    assert short == model.predict(freq, pulse._replace(tau=85e-12), z21)
    assert long == model.predict(freq, pulse._replace(tau=115e-12), z21)


# supply

def test_supply_line_and_efficiency():
    assert model.supply_power(1e6, 0.1e-6, 17e-12) == pytest.approx(17.1e-6)

    # unequal standby and dynamic terms in both orders: at 100 kpulse/s, 3 uW is 30 pJ a pulse
    assert model.efficiency(1.4e-12, 3e-6, 17e-12, 1e5) == pytest.approx(1.4 / 47)
    assert model.efficiency(1.4e-12, 17e-6, 3e-12, 1e5) == pytest.approx(1.4 / 173)
    assert model.efficiency(1.4e-12, 0.1e-6, 17e-12, 1e6) == pytest.approx(1.4 / 17.1)


# streams and the mask

def test_fcc_indoor_mask():
    freq = np.array([1.2e9, 1.8e9, 2.5e9, 3.1e9, 6.5e9, 10.6e9, 12e9])
    assert model.fcc_mask(freq).tolist() == [-75.3, -53.3, -51.3, -41.3, -41.3, -51.3, -51.3]
    assert np.isnan(model.fcc_mask(np.array([0.5e9]))).all()


def test_a_line_in_a_gps_band_breaks_the_mask():
    # lines of 10 Msymbol/s ook at 1.2 GHz: -80 dBm in 1 MHz meets the 1 MHz mask (-75.3 dBm),
    # but nearly all of it falls inside 1 kHz, over the gps bands' -85.3 dBm
    rate = 10e6
    freq = np.linspace(10e6, 20e9, 2000)
    level = 1e-3 * 10 ** (-80 / 10)
    square = level / (rate * 1e6 / 4 + rate**2 / 4) * LOAD / 2
    density = np.where(np.abs(freq - 1.2e9) < 15e6, np.sqrt(square), 1e-20) + 0j
    near = np.abs(freq - 1.2e9) < 15e6
    in_megahertz = model.stream_power(freq[near], density[near], rate, "ook")
    assert 10 * np.log10(in_megahertz / 1e-3) == pytest.approx(np.full(near.sum(), -80.0))
    in_kilohertz = -80.0 + 10 * np.log10((rate * 1e3 + rate**2) / (rate * 1e6 + rate**2))
    assert model.mask_margin_db(freq, density, rate, "ook") == pytest.approx(-85.3 - in_kilohertz, abs=1e-6)


def test_general_limits_under_960_megahertz():
    # 200 uV/m at 3 m is -49.2 dBm in 120 kHz: a flat continuous part 1 dB over it must show
    rate = 100e3
    freq = np.linspace(10e6, 20e9, 2000)
    level = 1e-3 * 10 ** (-48.2 / 10)
    square = level / (rate * 120e3 / 2) * LOAD / 2
    density = np.where((freq > 300e6) & (freq < 900e6), np.sqrt(square), 1e-20) + 0j
    assert model.mask_margin_db(freq, density, rate, "ook") == pytest.approx(-1.0, abs=0.01)


def test_ook_stream_power_above_one_megahertz():
    # a flat |S|^2 of s: continuous R s/4 per hertz and lines of R^2 s/4, with s = 2 |V|^2/50
    freq = np.array([4e9, 6e9])
    density = np.full(2, 1e-10 + 0j)
    s = 2 * 1e-20 / LOAD
    rate = 4e6
    expected = rate * s / 4 * 1e6 + rate**2 * s / 4
    assert model.stream_power(freq, density, rate, "ook") == pytest.approx([expected, expected])


def test_ook_stream_below_one_megahertz_is_the_mean_density():
    freq = np.array([6e9])
    density = np.full(1, 1e-10 + 0j)
    s = 2 * 1e-20 / LOAD
    rate = 1e5
    assert model.stream_power(freq, density, rate, "ook")[0] == pytest.approx(rate * s / 2 * 1e6)


def test_ppm_lines_vanish_at_odd_multiples_of_the_rate():
    rate = 10e6
    freq = np.array([5 * rate, 6 * rate])
    density = np.full(2, 1e-10 + 0j)
    s = 2 * 1e-20 / LOAD
    power = model.stream_power(freq, density, rate, "ppm")
    assert power[0] == pytest.approx(rate * s * 1e6)
    assert power[1] == pytest.approx(rate**2 * s)


def test_highest_rate_sits_on_the_mask():
    freq = np.linspace(1e6, 20e9, 20000)
    density = model.spectrum(freq, model.Rectangle(90e-12, 4.0), resonator(freq))
    for mode in ("ook", "ppm"):
        rate = model.highest_rate(freq, density, mode)
        assert model.mask_margin_db(freq, density, rate, mode) >= 0
        assert model.mask_margin_db(freq, density, rate * 1.01, mode) < 0


def test_a_stronger_pulse_fits_a_lower_rate():
    freq = np.linspace(1e6, 20e9, 20000)
    density = model.spectrum(freq, model.Rectangle(90e-12, 4.0), resonator(freq))
    assert model.highest_rate(freq, 2 * density, "ook") < model.highest_rate(freq, density, "ook")


def test_unknown_stream_mode():
    with pytest.raises(model.ModelError):
        model.stream_power(np.array([6e9]), np.array([1e-10 + 0j]), 1e6, "fsk")


# block runs

AC_TEXT = (" frequency         v(out)            v(out)            v(d)              v(d)\n"
           " 1.0e+07 1.0e+00 2.0e+00 3.0e+00 4.0e+00\n"
           " 2.0e+07 5.0e+00 6.0e+00 7.0e+00 8.0e+00\n")


def test_read_ac(tmp_path):
    path = tmp_path / "filter.dat"
    path.write_text(AC_TEXT)
    freq, vectors = model.read_ac(path)
    assert freq.tolist() == [1e7, 2e7]
    assert vectors["v(out)"].tolist() == [1 + 2j, 5 + 6j]
    assert vectors["v(d)"].tolist() == [3 + 4j, 7 + 8j]


@pytest.mark.parametrize("text", [
    "",
    AC_TEXT[:-5],
    AC_TEXT.replace("6.0e+00", "6.0e+0x"),
    AC_TEXT.replace(" 5.0e+00 6.0e+00", ""),
    AC_TEXT.replace("frequency", "time"),
    AC_TEXT.replace("v(d)              v(d)", "v(d)              v(x)"),
    AC_TEXT.replace("2.0e+07", "1.0e+07"),
    AC_TEXT.replace("8.0e+00", "nan"),
])
def test_read_ac_refuses_a_garbled_run(tmp_path, text):
    path = tmp_path / "filter.dat"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_ac(path)


def test_read_ac_missing_run(tmp_path):
    with pytest.raises(OSError):
        model.read_ac(tmp_path / "filter.dat")


def test_missing_figure_of_a_run():
    with pytest.raises(bench.RunError):
        bench.figure({"p0_ck_low_uw": 0.08}, "p0_uw", "standby")
    with pytest.raises(bench.RunError):
        bench.figure({"eac_pj": float("nan")}, "eac_pj", "energy")
    assert bench.figure({"eac_pj": 17.2}, "eac_pj", "energy") == 17.2


def test_compose_takes_the_cells_from_the_netlist(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "gon_core.spice").write_text(".subckt gon_core CK D BB VDD VSS\n.ends\n")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "fixture.spice").write_text(
        ".include $ROOT/cells/gon_core.spice\nXCORE ck d bb vdd 0 gon_core\n"
        ".nodeset v(xcore.xpgctl.gob)={vdd} v(xcore.go)=0\n")
    (benches / "deck.sp").write_text("Title line\n.include $ROOT/benches/fixture.spice\n.end\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt gon_core CK D BB VDD VSS\nM1 a b c d sg13_lv_nmos\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt gon_pgctl CK EN\n.ends\n.subckt gon_core CK D BB VDD VSS\nXPGCTL ck en gon_pgctl\n.ends\n")

    text = bench.compose(benches / "deck.sp", "header.spice", flat, root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include header.spice", f".include {flat}"]
    assert "gon_core.spice" not in text
    assert "XCORE ck d bb vdd 0 gon_core" in lines
    assert "v(xcore.xpgctl_gob)={vdd} v(xcore.go)=0" in text

    text = bench.compose(benches / "deck.sp", "header.spice", nested, root=tmp_path)
    assert "v(xcore.xpgctl.gob)={vdd} v(xcore.go)=0" in text


def test_predict_refuses_swapped_frequency_and_z21():
    freq = np.linspace(1e6, 20e9, 2001)
    z21 = resonator(freq)
    with pytest.raises(model.ModelError):
        model.predict(z21, model.Rectangle(90e-12, 4.0), freq)
