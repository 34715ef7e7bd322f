#!/usr/bin/env python3
import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import common  # noqa: E402
from gonatra import measure  # noqa: E402

filter_design = __import__("filter")

GENERATOR = "sizing/band2.py"
SWITCH = "sg13_lv_nmos"
SWITCH_L_UM = 0.13
FOLLOWER = "sg13_hv_nmos"
FOLLOWER_W_UM = 0.5
FOLLOWER_L_UM = 0.5
F_SWITCH = 5e9

# the band-1 filter before band 2 (as at 83a2044), whose drain currents the sweep reads; a bank's
# open residual comes off the fixed capacitors at its node, so band 1's totals stay where they are
C1_UM = 37.03
CS_UM = 23.29
CP_UM = 17.46
C2_UM = 8.61
L_DRAIN_NH = 0.5
L_SHUNT_NH = 0.937
L_SERIES_NH = 1.09
DRAIN_INDUCTORS = 2
Q = 10.0
F_Q = 6.5e9
C_END = 15e-15
WIRE = 20e-15
PAD = 200e-15
LOAD = 50.0
DECAP_UM = 75.0
DECAPS = 20
R_FEED = 1.0
L_FEED = 1e-9

# the current at the core's pin also charges its own drain: the driver's 0.32 pF and the drawn
# wire's 0.12 pF, which the filter's voltage moves
C_SOURCE = 0.44e-12

BANKS_CELL = common.ROOT / "cells" / "gon_bsw.spice"
CAPACITORS_CELL = common.ROOT / "cells" / "gon_fcap.spice"

CMIM_AREA = 1.5e-15
CMIM_EDGE = 0.08e-15
CMIM_MIN_UM = 1.14
CMIM_MAX_AREA_UM2 = 5625.0
CAP_FACTOR = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_hot": 0.9}

STEP = 1e-12
POINTS = 1 << 14
F_MAX = 40e9

# targets of band 2
VPP_MIN = 0.80
EP_MIN_PJ = 0.4
F_LO_MIN = 3.3e9
WIDTH_MIN = 2.3e9
WIDTH_MAX_UM = 900.0
VPP1_MIN = 0.80
F_HI_MAX = 10.3e9
DRAIN_MAX = 2.8
SHARES = {"d": 0.3, "p": 0.25, "out": 0.25}
SCALES = (1.0, 1.02, 1.04, 1.06)
L_DRAINS = (0.55, 0.6, 0.65)
BANKS_D = np.arange(0.0, 1.01e-12, 0.1e-12)
BANKS_P = np.arange(0.0, 0.81e-12, 0.05e-12)
BANKS_OUT = (0.0, 0.1e-12)

# the set drawn in the leaves. The linear filter reads band 2 about 7% above the transistor runs at
# ss_hot (a set at 0.80 V here gave 0.74 V there), so the set keeps 0.83 V here for 0.78 V there.
CHOSEN = (1.04, 0.6, {"d": 0.6e-12, "p": 0.45e-12})


def mim(side_um, factor=1.0):
    return factor * (CMIM_AREA * side_um**2 + CMIM_EDGE * 2 * side_um)


def mim_side(capacitance):
    # inverse of mim() at the typical corner
    a, b = CMIM_AREA, 2 * CMIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def switch_deck(corner, device=SWITCH, l_um=SWITCH_L_UM, follower_device=FOLLOWER):
    vdd = corner.vdd
    switch = common.mos("msw", "d", "g", "0", "0", device, 10.0, l_um=l_um)
    off = common.mos("moff", "x", "0", "0", "0", device, 10.0, l_um=l_um)
    follower = common.mos("mfol", "vdd", "vdd", "x", "0", follower_device, FOLLOWER_W_UM, ng=1,
                          l_um=FOLLOWER_L_UM)
    return "\n".join([
        common.header(f"bank switch {corner.name}", corner),
        f"Vdd vdd 0 {vdd}",
        f"Vg g 0 {vdd}",
        "Vd d 0 dc 0.01 ac 0",
        switch,
        "* open switch of 10 um on a plate held by the follower",
        off,
        follower,
        "Vprobe probe 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        "let ron = 0.01/abs(i(Vd))",
        "let level = v(x)",
        "let leak = abs(i(Vdd))",
        "print ron level leak",
        "alter Vg dc=0",
        "alter Vd dc=$&level",
        "alter Vd ac=1",
        f"ac lin 1 {F_SWITCH:g} {F_SWITCH:g}",
        f"let coff = abs(imag(i(Vd)))/(2*pi*{F_SWITCH:g})",
        "print coff",
        ".endc",
        ".end",
        "",
    ])


def switch_data(corner, device=SWITCH, l_um=SWITCH_L_UM, follower_device=FOLLOWER):
    folder = common.BUILD / "band2" / f"switch_{corner.name}_{device}_{l_um:g}_{follower_device}"
    log = common.run_deck(folder, switch_deck(corner, device, l_um, follower_device))
    values = common.measures(log, ["ron", "level", "leak", "coff"], folder)
    return dict(ron_ohm_um=values["ron"] * 10.0, coff_f_per_um=values["coff"] / 10.0,
                level_v=values["level"], leak_a_per_um=values["leak"] / 10.0)


def inductor(l_nh, omega):
    l = l_nh * 1e-9
    return 1.0 / (l * 2 * math.pi * F_Q / Q + 1j * omega * l)


def bank(omega, c_bank, width_um, switch, on):
    c_off = switch["coff_f_per_um"] * width_um
    if on:
        z_switch = 1.0 / (width_um / switch["ron_ohm_um"] + 1j * omega * c_off)
    else:
        z_switch = 1.0 / (1j * omega * c_off)
    return 1.0 / (1.0 / (1j * omega * c_bank) + z_switch)


def residual(c_bank, width_um, switch):
    c_off = switch["coff_f_per_um"] * width_um
    return c_bank * c_off / (c_bank + c_off)


def network(freq, corner, design, switch, band):
    # nodes d, p, out, vdd; the banks' switches are open in band 1
    factor = CAP_FACTOR[corner.name]
    omega = 2 * math.pi * np.maximum(freq, 1.0)
    y = np.zeros((len(freq), 4, 4), dtype=complex)

    def shunt(node, admittance):
        y[:, node, node] += admittance

    def series(a, b, admittance):
        y[:, a, a] += admittance
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    d, p, out, vdd = range(4)
    c_wire = WIRE * factor
    c_end = C_END * factor
    for _ in range(DRAIN_INDUCTORS):
        series(d, vdd, inductor(design["l_drain"], omega))
        shunt(d, 1j * omega * c_end)
        shunt(vdd, 1j * omega * c_end)
    shunt(d, 1j * omega * (design["c_d"] * factor + c_wire + C_SOURCE))
    series(d, p, 1j * omega * design["c_s"] * factor)
    shunt(p, inductor(design["l_shunt"], omega) + 1j * omega * (design["c_p"] * factor + c_end))
    series(p, out, inductor(design["l_series"], omega))
    shunt(p, 1j * omega * c_end)
    shunt(out, 1j * omega * (design["c_out"] * factor + c_wire + c_end + PAD) + 1 / LOAD)
    shunt(vdd, 1j * omega * mim(DECAP_UM, factor) * DECAPS
          + 1.0 / (R_FEED + 1j * omega * L_FEED))
    for node, name in ((d, "d"), (p, "p"), (out, "out")):
        c_bank = design.get(f"bank_{name}", 0.0)
        if c_bank > 0:
            shunt(node, bank(omega, c_bank * factor, design[f"width_{name}"], switch, band == 2))

    drive = np.zeros((len(freq), 4), dtype=complex)
    drive[:, d] = 1.0
    z = np.linalg.solve(y, drive[..., None])[..., 0]
    return z[:, d], z[:, out]


class Current:
    def __init__(self, path, corner):
        time, columns = measure.read_waveforms(path)
        self.vdd = corner.vdd
        self.edge = measure.rising_edges(time, columns["v(ck)"], corner.vdd / 2)[0]
        grid = time[0] + STEP * np.arange(POINTS)
        pin = np.interp(grid, time, columns["i(vdrain)"], right=columns["i(vdrain)"][-1])
        self.time = grid
        self.freq = np.fft.rfftfreq(POINTS, STEP)
        self.pin = np.fft.rfft(pin - pin[0])
        self.band = self.freq <= F_MAX

    def drive(self, z_drain_band1):
        # the current source inside the pin, from the as-built filter's drain voltage
        omega = 2 * math.pi * self.freq
        v_drain = -self.pin * z_drain_band1
        return self.pin - 1j * omega * C_SOURCE * v_drain

    def pulse(self, source, z_drain, z_out):
        out = np.fft.irfft(np.where(self.band, -source * z_out, 0.0), POINTS)
        drain = self.vdd + np.fft.irfft(np.where(self.band, -source * z_drain, 0.0), POINTS)
        ck = np.where(self.time < self.edge, 0.0, self.vdd)
        figures = measure.measure_pulse(self.time, ck, out, vdd=self.vdd)
        return figures, drain.max()


def as_built(scale=1.0, l_drain=L_DRAIN_NH):
    # band 1 moved up by scale, and the drain's capacitance kept resonant with its inductance
    c_d_total = mim(C1_UM) + WIRE + DRAIN_INDUCTORS * C_END + C_SOURCE
    c_d = c_d_total * L_DRAIN_NH / l_drain - (WIRE + DRAIN_INDUCTORS * C_END + C_SOURCE)
    shrink = 1.0 / scale**2
    return dict(c_d=c_d * shrink, c_s=mim(CS_UM) * shrink, c_p=mim(CP_UM) * shrink,
                c_out=(mim(C2_UM) + WIRE + C_END + PAD) * shrink - (WIRE + C_END + PAD),
                l_drain=l_drain, l_shunt=L_SHUNT_NH, l_series=L_SERIES_NH)


def with_banks(banks, switch, scale=1.0, l_drain=L_DRAIN_NH):
    design = as_built(scale, l_drain)
    for name, fixed in (("d", "c_d"), ("p", "c_p"), ("out", "c_out")):
        c_bank, width = banks.get(name, (0.0, 0.0))
        if c_bank <= 0:
            continue
        design[f"bank_{name}"] = c_bank
        design[f"width_{name}"] = width
        design[fixed] -= residual(c_bank, width, switch)
        if design[fixed] < mim(CMIM_MIN_UM):
            return None
    return design


def width_for(c_bank, share, switch):
    # the switch whose open residual is this share of its bank
    return share / (1 - share) * c_bank / switch["coff_f_per_um"]


def evaluate(design, currents, sources, switches, band):
    results = {}
    for name, current in currents.items():
        corner = common.CORNER[name]
        z_drain, z_out = network(current.freq[current.band], corner, design, switches[name], band)
        full_drain = np.zeros_like(current.freq, dtype=complex)
        full_out = np.zeros_like(current.freq, dtype=complex)
        full_drain[current.band] = z_drain
        full_out[current.band] = z_out
        try:
            figures, drain_max = current.pulse(sources[name], full_drain, full_out)
        except measure.WaveformError:
            return None
        results[name] = (figures, drain_max)
    return results


def holds_band1(band1):
    return all(fig.vpp >= VPP1_MIN and fig.f_lo_ghz * 1e9 >= F_LO_MIN and fig.f_hi_ghz * 1e9 <= F_HI_MAX
               and drain <= DRAIN_MAX for fig, drain in band1.values())


def sets(switches):
    for scale, l_drain in itertools.product(SCALES, L_DRAINS):
        base = as_built(scale, l_drain)
        if base["c_d"] < mim(CMIM_MIN_UM) or base["c_out"] < mim(CMIM_MIN_UM):
            continue
        for bank_d, bank_p, bank_out in itertools.product(BANKS_D, BANKS_P, BANKS_OUT):
            banks = {node: (c_bank, width_for(c_bank, SHARES[node], switches["ss_hot"]))
                     for node, c_bank in (("d", bank_d), ("p", bank_p), ("out", bank_out)) if c_bank > 0}
            if not banks or sum(width for _, width in banks.values()) > WIDTH_MAX_UM:
                continue
            design = with_banks(banks, switches["tt"], scale, l_drain)
            if design is not None:
                yield scale, l_drain, banks, design


def holds_band2(band2):
    return all(fig.vpp >= VPP_MIN and fig.ep_pj >= EP_MIN_PJ and fig.f_lo_ghz * 1e9 >= F_LO_MIN
               and fig.bw_ghz * 1e9 >= WIDTH_MIN and drain <= DRAIN_MAX for fig, drain in band2.values())


def summary(results):
    return " ".join(f"{name} {fig.vpp:.3f} V {fig.ep_pj:.3f} pJ {fig.f_lo_ghz:.2f}-{fig.f_hi_ghz:.2f} GHz "
                    f"drain {drain:.2f} V" for name, (fig, drain) in results.items())


def main():
    parser = argparse.ArgumentParser(description="band-2 banks from the drain currents of pulse runs")
    parser.add_argument("--run", required=True,
                        help="spec folder of a pulse run on the filter before band 2, holding pulse/CORNER/pulse.dat")
    args = parser.parse_args()

    names = ["tt", "ss_hot", "ff_hot"]
    switches = {name: switch_data(common.CORNER[name]) for name in names}
    currents = {}
    for name in names:
        path = Path(args.run) / "pulse" / name / "pulse.dat"
        if not path.exists():
            sys.exit(f"no drain current at {path}: run the pulse bench at {name} first")
        currents[name] = Current(path, common.CORNER[name])
    for name, switch in switches.items():
        print(f"{name}: switch {switch['ron_ohm_um']:.0f} ohm um, {switch['coff_f_per_um'] * 1e15:.3f} fF/um "
              f"open at {switch['level_v']:.3f} V, {switch['leak_a_per_um'] * 1e9:.3f} nA/um")

    # the source inside the pin, from the filter that made the currents
    sources = {}
    for name, current in currents.items():
        z_drain, _ = network(current.freq[current.band], common.CORNER[name], as_built(), switches[name], 1)
        full = np.zeros_like(current.freq, dtype=complex)
        full[current.band] = z_drain
        sources[name] = current.drive(full)
    print("as built: " + summary(evaluate(as_built(), currents, sources, switches, 1)))

    rows = []
    held = {}
    for scale, l_drain, banks, design in sets(switches):
        key = (scale, l_drain)
        if key not in held:
            band1 = evaluate(as_built(scale, l_drain), currents, sources, switches, 1)
            held[key] = band1 if band1 is not None and holds_band1(band1) else None
        if held[key] is None:
            continue
        band2 = evaluate(design, currents, sources, switches, 2)
        if band2 is None or not holds_band2(band2):
            continue
        gap = held[key]["tt"][0].f_hi_ghz - band2["tt"][0].f_hi_ghz
        rows.append([f"{scale:g}", f"{l_drain:g}"]
                    + [f"{banks.get(node, (0.0, 0.0))[0] * 1e15:.0f}" for node in ("d", "p", "out")]
                    + [f"{sum(width for _, width in banks.values()):.0f}", f"{gap:.2f}"]
                    + [f"{held[key][name][0].vpp:.3f}" for name in names]
                    + [f"{band2[name][0].vpp:.3f}" for name in names]
                    + [f"{band2[name][0].f_lo_ghz:.2f}" for name in names]
                    + [f"{band2[name][0].f_hi_ghz:.2f}" for name in names]
                    + [f"{band2['ff_hot'][1]:.2f}"])
    rows.sort(key=lambda row: float(row[16]))
    columns = (["scale", "l_drain_nh", "bank_d_ff", "bank_p_ff", "bank_out_ff", "switch_um", "gap_ghz"]
               + [f"vpp1_{name}" for name in names] + [f"vpp2_{name}" for name in names]
               + [f"f_lo2_{name}" for name in names] + [f"f_hi2_{name}" for name in names] + ["drain2_ff_hot"])
    common.write_csv(common.TABLES / "band2.csv", GENERATOR, columns, rows,
                     note=(f"linear filter on the drain currents of pulse runs on the filter before band 2 ({args.run}); sets that hold band 2 "
                           f"(at least {VPP_MIN} Vpp and {EP_MIN_PJ} pJ, lower edge at least {F_LO_MIN / 1e9} GHz, "
                           f"width at least {WIDTH_MIN / 1e9} GHz, drain at most {DRAIN_MAX} V) with band 1 "
                           f"holding (at least {VPP1_MIN} Vpp, drain at most {DRAIN_MAX} V), lowest band 2 first; "
                           f"open residuals {SHARES['d']} of the bank at d, {SHARES['p']} at p and out"))
    print(f"{len(rows)} sets hold both bands, table in {common.TABLES / 'band2.csv'}")

    scale, l_drain, banks = CHOSEN
    banks = {node: (c_bank, width_for(c_bank, SHARES[node], switches["ss_hot"])) for node, c_bank in banks.items()}
    design = with_banks(banks, switches["tt"], scale, l_drain)
    print(f"chosen: band 1 raised {scale:g}, {l_drain:g} nH at the drain, " + ", ".join(
        f"bank at {node} {c_bank * 1e15:.0f} fF on {width:.0f} um" for node, (c_bank, width) in banks.items()))
    print("  capacitors: " + ", ".join(f"{key} {value * 1e15:.1f} fF ({mim_side(value):.2f} um)"
                                       for key, value in design.items() if key.startswith("c_")))
    print("  band 1: " + summary(evaluate(design, currents, sources, switches, 1)))
    print("  band 2: " + summary(evaluate(design, currents, sources, switches, 2)))

    # the leaves must carry the chosen set
    drawn = (filter_design.cell_values() | filter_design.cell_values(CAPACITORS_CELL)
             | filter_design.cell_values(BANKS_CELL))
    wanted = {"XC1": design["c_d"], "XCS": design["c_s"], "XCP": design["c_p"], "XC2": design["c_out"],
              "XL1": l_drain * 1e-9, "XL2": l_drain * 1e-9, "XCBD": banks["d"][0], "XCBP": banks["p"][0]}
    wrong = [f"{name} is {drawn.get(name, 0):.4g}, chosen {value:.4g}" for name, value in wanted.items()
             if name not in drawn or abs(drawn[name] / value - 1) > 0.005]
    if wrong:
        sys.exit("the filter's leaves disagree with the chosen set: " + "; ".join(wrong))
    print("the leaves carry the chosen set")


if __name__ == "__main__":
    main()
