import math

import numpy as np
import pytest

from model import bench
from model import gonatra_model as model

LOAD = 50.0


def trapezoid_current(height=80e-3, tau=100e-12, ramp=40e-12, start=1e-9, stop=3e-9, step=0.05e-12):
    # linear ramps of `ramp`, `tau` wide at half height
    time = np.arange(0, stop, step)
    corners = [0, start, start + ramp, start + tau, start + tau + ramp, stop]
    return time, np.interp(time, corners, [0, 0, height, height, 0, 0])


def transform(time, current, freq):
    return np.array([np.trapezoid(current * np.exp(-2j * np.pi * f * time), time) for f in freq])


def resonator(freq, resistance=50.0, centre=6e9, quality=2.0):
    # parallel rlc driven by a current: the closed-form band-pass of the tests
    return resistance / (1 + 1j * quality * (freq / centre - centre / freq))


# trapezoid of the drain current

def test_trapezoid_of_a_trapezoid_current():
    # a linear ramp's 10 to 90% time is 0.8 of the ramp
    time, current = trapezoid_current()
    pulse = model.trapezoid(time, current)
    assert pulse.tau == pytest.approx(100e-12, rel=1e-4)
    assert pulse.edge == pytest.approx(0.8 * 40e-12, rel=1e-4)
    assert pulse.current == pytest.approx(80e-3, rel=1e-4)


def test_trapezoid_keeps_the_charge_of_an_uneven_pulse():
    # ramps of 20 and 60 ps: the edge is their mean, the height keeps the charge
    time = np.arange(0, 3e-9, 0.05e-12)
    current = np.interp(time, [0, 1e-9, 1.02e-9, 1.08e-9, 1.14e-9, 3e-9], [0, 0, 0.06, 0.06, 0, 0])
    pulse = model.trapezoid(time, current)
    charge = np.trapezoid(current, time)
    assert pulse.tau == pytest.approx(100e-12, rel=1e-4)
    assert pulse.edge == pytest.approx(0.8 * 40e-12, rel=1e-4)
    assert pulse.current * pulse.tau == pytest.approx(charge, rel=1e-9)


def test_trapezoid_of_a_gaussian_current():
    # a rounded top: the height that keeps the charge, p sigma sqrt(2 pi) / tau, stands over
    # the peak, and the 10 to 90% edge is sigma (sqrt(2 ln 10) - sqrt(2 ln 10/9))
    sigma, peak = 40e-12, 0.07
    time = np.arange(0, 3e-9, 0.05e-12)
    current = peak * np.exp(-((time - 1.5e-9) / sigma) ** 2 / 2)
    pulse = model.trapezoid(time, current)
    tau = 2 * math.sqrt(2 * math.log(2)) * sigma
    assert pulse.tau == pytest.approx(tau, rel=1e-4)
    assert pulse.edge == pytest.approx(sigma * (math.sqrt(2 * math.log(10)) - math.sqrt(2 * math.log(10 / 9))), rel=1e-4)
    assert pulse.current == pytest.approx(peak * sigma * math.sqrt(2 * math.pi) / tau, rel=1e-4)


def test_trapezoid_ignores_the_ring_after_the_pulse():
    time, current = trapezoid_current()
    ring = np.where(time > 1.2e-9, -10e-3 * np.sin(2 * np.pi * 5e9 * (time - 1.2e-9)) * np.exp(-(time - 1.2e-9) / 0.3e-9), 0)
    pulse = model.trapezoid(time, current + ring)
    assert pulse.tau == pytest.approx(100e-12, rel=1e-4)
    assert pulse.edge == pytest.approx(32e-12, rel=1e-4)


def test_trapezoid_refuses_swapped_time_and_current():
    time, current = trapezoid_current()
    with pytest.raises(model.ModelError):
        model.trapezoid(current, time)


def test_trapezoid_refuses_a_current_out_of_the_driver():
    time, current = trapezoid_current()
    with pytest.raises(model.ModelError):
        model.trapezoid(time, -current)


def test_trapezoid_refuses_a_pulse_cut_by_the_record():
    time, current = trapezoid_current()
    end = np.searchsorted(time, 1.08e-9)
    with pytest.raises(model.ModelError):
        model.trapezoid(time[:end], current[:end])


def test_trapezoid_refuses_a_value_that_is_not_finite():
    time, current = trapezoid_current()
    current[len(current) // 2] = np.nan
    with pytest.raises(model.ModelError):
        model.trapezoid(time, current)


# spectrum and energy

def test_trapezoid_spectrum_is_its_fourier_transform():
    # I tau sinc(pi f tau) sinc(pi f t_r), against the transform of the sampled current
    time, current = trapezoid_current(height=80e-3, tau=100e-12, ramp=40e-12)
    freq = np.array([1e9, 4e9, 7e9, 9e9, 12.5e9])
    pulse = model.Trapezoid(tau=100e-12, edge=40e-12, current=80e-3)
    expected = np.abs(transform(time, current, freq))
    assert np.abs(model.spectrum(freq, pulse, np.ones(freq.shape))) == pytest.approx(expected, rel=1e-4, abs=1e-18)


def test_trapezoid_spectrum_at_known_points():
    # at 5 GHz: sinc(pi/2) sinc(pi/4) = (2/pi)(4/(pi sqrt 2)); the width's null at 10 GHz, the ramp's at 20 GHz
    pulse = model.Trapezoid(tau=100e-12, edge=50e-12, current=80e-3)
    freq = np.array([1e6, 5e9, 10e9, 20e9])
    density = model.spectrum(freq, pulse, np.full(freq.shape, 50.0 + 0j))
    charge = 80e-3 * 100e-12
    assert density[0] == pytest.approx(50 * charge, rel=1e-6)
    assert density[1] == pytest.approx(50 * charge * (2 / math.pi) * (4 / (math.pi * math.sqrt(2))), rel=1e-9)
    assert abs(density[2]) < 1e-12 * abs(density[0])
    assert abs(density[3]) < 1e-12 * abs(density[0])


def test_flat_load_gives_the_trapezoid_energy():
    # the current into 50 ohm delivers 50 ohm times the integral of i^2, I^2 (tau - t_r/3); the
    # record leaves out under 1e-6 of it at either end
    pulse = model.Trapezoid(tau=100e-12, edge=40e-12, current=80e-3)
    freq = np.linspace(1e3, 1e12, 400001)
    prediction = model.predict(freq, pulse, np.full(freq.shape, 50.0 + 0j))
    expected = LOAD * 80e-3**2 * (100e-12 - 40e-12 / 3)
    assert prediction.ep_pj == pytest.approx(expected * 1e12, rel=1e-4)


def test_resonator_energy_and_band():
    # a short pulse of charge q through the resonator: E = q^2 R^2 f0 pi / (50 Q), less the tail
    # above the last frequency, 2 f0 / (pi Q F); the -10 dB edges lie at Q (x - 1/x) = +-3
    charge, centre, quality, top = 1e-12, 6e9, 2.0, 300e9
    pulse = model.Trapezoid(tau=0.2e-12, edge=0.05e-12, current=charge / 0.2e-12)
    freq = np.linspace(1e6, top, 600001)
    prediction = model.predict(freq, pulse, resonator(freq, centre=centre, quality=quality))
    energy = charge**2 * 50.0**2 * centre * math.pi / (LOAD * quality) * (1 - 2 * centre / (math.pi * quality * top))
    low = centre * (-3 / quality + math.sqrt(9 / quality**2 + 4)) / 2
    high = centre * (3 / quality + math.sqrt(9 / quality**2 + 4)) / 2
    assert prediction.ep_pj == pytest.approx(energy * 1e12, rel=5e-3)
    assert prediction.f_lo_ghz == pytest.approx(low / 1e9, rel=1e-3)
    assert prediction.f_hi_ghz == pytest.approx(high / 1e9, rel=1e-3)
    assert prediction.bw_ghz == pytest.approx(3 * centre / quality / 1e9, rel=1e-3)


def test_resonator_energy_of_a_sampled_trapezoid():
    # the model against the sampled current's own transform through the same z21
    time, current = trapezoid_current(height=60e-3, tau=110e-12, ramp=45e-12)
    freq = np.linspace(0.1e9, 20e9, 400)
    z21 = resonator(freq)
    own = 2 * np.trapezoid(np.abs(transform(time, current, freq) * z21) ** 2, freq) / LOAD
    prediction = model.predict(freq, model.Trapezoid(tau=110e-12, edge=45e-12, current=60e-3), z21)
    assert prediction.ep_pj == pytest.approx(own * 1e12, rel=1e-4)


def test_edges_lift_the_top_of_the_band_less_than_a_rectangle():
    # slower edges take energy from the top of the band, so the upper edge falls
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    sharp = model.predict(freq, model.Trapezoid(90e-12, 5e-12, 60e-3), z21)
    slow = model.predict(freq, model.Trapezoid(90e-12, 50e-12, 60e-3), z21)
    assert slow.ep_pj < sharp.ep_pj
    assert slow.f_hi_ghz < sharp.f_hi_ghz


def test_current_scales_energy_by_its_square():
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    one = model.predict(freq, model.Trapezoid(80e-12, 40e-12, 40e-3), z21)
    two = model.predict(freq, model.Trapezoid(80e-12, 40e-12, 80e-3), z21)
    assert two.ep_pj == pytest.approx(4 * one.ep_pj, rel=1e-9)
    assert two.f_lo_ghz == pytest.approx(one.f_lo_ghz)


def test_width_spread_brackets_the_nominal_width():
    freq = np.linspace(1e6, 40e9, 40001)
    z21 = resonator(freq)
    pulse = model.Trapezoid(100e-12, 40e-12, 60e-3)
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
    density = model.spectrum(freq, model.Trapezoid(90e-12, 20e-12, 80e-3), resonator(freq))
    for mode in ("ook", "ppm"):
        rate = model.highest_rate(freq, density, mode)
        assert model.mask_margin_db(freq, density, rate, mode) >= 0
        assert model.mask_margin_db(freq, density, rate * 1.01, mode) < 0


def test_a_stronger_pulse_fits_a_lower_rate():
    freq = np.linspace(1e6, 20e9, 20000)
    density = model.spectrum(freq, model.Trapezoid(90e-12, 20e-12, 80e-3), resonator(freq))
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


HEADER = ".lib models.lib mos_tt\n.temp 85\n.param vdd=1.08\n.param vload=0.5\n"


def fixture_tree(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "gon_core.spice").write_text(".subckt gon_core CK D BB VDD VSS\n.ends\n")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "fixture.spice").write_text(
        ".include $ROOT/cells/gon_core.spice\nXCORE ck d bb vdd 0 gon_core\n"
        ".nodeset v(xcore.xpgctl.gob)={vdd} v(xcore.go)=0\n")
    (benches / "deck.sp").write_text(
        "Title line\n.include $ROOT/benches/fixture.spice\n.param band=0\n.param vdd=1.2\n"
        ".control\nop\n.endc\n.end\n\n")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return benches / "deck.sp", header


def test_compose_takes_the_cells_from_the_netlist(tmp_path):
    deck, header = fixture_tree(tmp_path)
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt gon_core CK D BB VDD VSS\nM1 a b c d sg13_lv_nmos\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt gon_pgctl CK EN\n.ends\n.subckt gon_core CK D BB VDD VSS\nXPGCTL ck en gon_pgctl\n.ends\n")

    text = bench.compose(deck, header, flat, root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["Title line", f".include {header}", f".include {flat}"]
    assert "gon_core.spice" not in text
    assert "XCORE ck d bb vdd 0 gon_core" in lines
    assert "v(xcore.xpgctl_gob)={vdd} v(xcore.go)=0" in text

    text = bench.compose(deck, header, nested, root=tmp_path)
    assert "v(xcore.xpgctl.gob)={vdd} v(xcore.go)=0" in text


def test_compose_keeps_the_levels_above_the_listed_cells(tmp_path):
    deck, header = fixture_tree(tmp_path)
    (tmp_path / "cells" / "gon_bpf.spice").write_text(".subckt gon_bpf D VDD VSS\nXFCAP D VDD VSS gon_fcap\n.ends\n")
    (tmp_path / "cells" / "gon_fcap.spice").write_text(".subckt gon_fcap D VDD VSS\n.ends\n")
    fixture = tmp_path / "benches" / "fixture.spice"
    fixture.write_text(fixture.read_text() + ".include $ROOT/cells/gon_fcap.spice\n.include $ROOT/cells/gon_bpf.spice\n")
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt gon_core CK D BB VDD VSS\n.ends\n.subckt gon_fcap D VDD VSS\nC1 D VSS 1p\n.ends\n")

    lines = bench.compose(deck, header, netlist, root=tmp_path).splitlines()
    assert "XFCAP D VDD VSS gon_fcap" in lines
    assert lines.count(".subckt gon_fcap D VDD VSS") == 0
    assert "gon_core.spice" not in "\n".join(lines)


def test_compose_puts_the_parameters_after_the_body(tmp_path):
    deck, header = fixture_tree(tmp_path)
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt gon_core CK D BB VDD VSS\n.ends\n")
    lines = bench.compose(deck, header, netlist, band=1, root=tmp_path).splitlines()

    # the deck's own defaults, then the corner's, then the band, and one .end last
    assert lines[-5:] == [".endc", ".param vdd=1.08", ".param vload=0.5", ".param band=1", ".end"]
    assert lines.index(".param band=0") < lines.index(".param band=1")
    assert lines.index(".param vdd=1.2") < lines.index(".param vdd=1.08")
    assert [line for line in lines if line.lower().startswith(".end")] == [".endc", ".end"]
    assert ".temp 85" not in lines

    lines = bench.compose(deck, header, netlist, root=tmp_path).splitlines()
    assert lines[-2:] == [".param band=0", ".end"]


@pytest.mark.parametrize("environment, band", [({}, 0), ({"SIGNOFF_BAND": ""}, 0), ({"SIGNOFF_BAND": "0"}, 0),
                                               ({"SIGNOFF_BAND": "1"}, 1), ({"SIGNOFF_BAND": "1.0"}, 1)])
def test_band_from_the_environment(environment, band):
    assert bench.signoff_band(environment) == band


@pytest.mark.parametrize("text", ["2", "0.5", "high", "nan"])
def test_band_outside_the_two_bands_is_refused(text):
    with pytest.raises(bench.RunError):
        bench.signoff_band({"SIGNOFF_BAND": text})


def test_echoed_band_must_match():
    bench.check_band({"band": 1.0}, 1, "pulse")
    with pytest.raises(bench.RunError, match="band 0"):
        bench.check_band({"band": 0.0}, 1, "pulse")
    with pytest.raises(bench.RunError):
        bench.check_band({"idle_uw": 0.08}, 0, "pulse")


def test_bench_refuses_a_run_of_the_other_band(tmp_path, monkeypatch, capsys):
    # every run echoes band 0 while sign-off asks for band 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    ran = []

    def simulate(name, directory, header, netlist, band):
        ran.append((name, band))
        return {"band": 0.0}

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.main([]) == 1
    assert ran == [("pulse", 1)]
    assert "band 0" in capsys.readouterr().err


def test_predict_refuses_swapped_frequency_and_z21():
    freq = np.linspace(1e6, 20e9, 2001)
    z21 = resonator(freq)
    with pytest.raises(model.ModelError):
        model.predict(z21, model.Trapezoid(90e-12, 20e-12, 80e-3), freq)


def test_log_check_takes_a_later_stepping_method_and_refuses_the_fallback(tmp_path):
    converged = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
    log = tmp_path / "standby.log"
    log.write_text(converged)
    bench.check_log(converged, "standby", log)

    fallback = converged.replace("Note: Source stepping completed\n",
                                 "Warning: source stepping failed\nNote: Transient op started\n")
    log.write_text(fallback)
    with pytest.raises(bench.RunError):
        bench.check_log(fallback, "standby", log)

    broken = converged + "Error: measure p0 failed\n"
    log.write_text(broken)
    with pytest.raises(bench.RunError):
        bench.check_log(broken, "standby", log)
