#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import common  # noqa: E402
from gonatra import measure  # noqa: E402

GENERATOR = "sizing/driver_filter.py"
CELLS = [common.ROOT / "cells" / name for name in ("gon_ind.spice", "gon_fcap.spice", "gon_bpf.spice", "gon_cdrv.spice")]

TAUS = (50e-12, 60e-12, 105e-12)
EDGE = 20e-12
START = 100e-12
STOP = 2.6e-9
STEP = 0.5e-12
R_GATE = 2.0
PAD = 200e-15
LOAD = 50.0
R_FEED = 1.0
L_FEED = 1e-9
STOP_FEED = 12e-9
AC_POINTS = 1400
AC_START = 0.5e9
AC_STOP = 14.5e9
F_CAP = 6.5e9


def cells():
    return [f".include {path}" for path in CELLS]


def gate_source(corner, tau):
    # tau is the width at half height
    vdd = corner.vdd
    return (f"Vbb bbs 0 pwl(0 0 {START:g} 0 {START + EDGE:g} {vdd} "
            f"{START + tau:g} {vdd} {START + tau + EDGE:g} 0)")


def pulse_deck(corner, tau, feed):
    supply = [f"Vsup sup 0 {corner.vdd}", f"Rfeed sup feed {R_FEED}", f"Lfeed feed vdd {L_FEED}"] \
        if feed else [f"Vsup vdd 0 {corner.vdd}"]
    stop = STOP_FEED if feed else STOP
    return "\n".join([
        common.header(f"driver and filter {corner.name} tau {tau * 1e12:g} ps", corner),
        *cells(),
        ".option method=gear reltol=1e-4",
        *supply,
        gate_source(corner, tau),
        f"Rbb bbs bb {R_GATE}",
        "Xdrv bb dd vdd 0 gon_cdrv",
        "Vid d dd 0",
        "Xbpf d p out vdd 0 gon_bpf",
        f"Cpad out 0 {PAD:g}",
        f"Rload out 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let leak = i(Vid)",
        "print leak",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "wrdata wave.txt v(bb) v(d) v(out) v(vdd) v(xdrv.x) i(Vid) i(Vsup) i(Vbb)",
        ".endc",
        ".end",
        "",
    ])


def ac_deck(corner):
    vdd = corner.vdd
    return "\n".join([
        common.header(f"transimpedance {corner.name}", corner),
        *cells(),
        f"Vsup vdd 0 {vdd}",
        "Vbb bb 0 0",
        "Xdrv bb d vdd 0 gon_cdrv",
        "Xbpf d p out vdd 0 gon_bpf",
        "Iin 0 d dc 0 ac 1",
        f"Cpad out 0 {PAD:g}",
        f"Rload out 0 {LOAD:g}",
        "",
        "* the driver alone, drain at vdd",
        "Vg0 g0 0 dc 0 ac 0",
        f"Vd0 d0 0 dc {vdd} ac 0",
        "Xdrv0 g0 d0 vdd 0 gon_cdrv",
        f"Vg1 g1 0 dc {vdd} ac 0",
        f"Vd1 d1 0 dc {vdd}",
        "Xdrv1 g1 d1 vdd 0 gon_cdrv",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "wrdata z.txt real(v(out)) imag(v(out))",
        "alter Iin ac=0",
        "alter Vd0 ac=1",
        f"ac lin 1 {F_CAP:g} {F_CAP:g}",
        f"let cout = abs(imag(i(Vd0))) / (2 * pi * {F_CAP:g})",
        "print cout",
        "alter Vd0 ac=0",
        "alter Vg0 ac=1",
        "alter Vg1 ac=1",
        f"ac lin 1 {F_CAP:g} {F_CAP:g}",
        f"let cg_off = abs(imag(i(Vg0))) / (2 * pi * {F_CAP:g})",
        f"let cg_on = abs(imag(i(Vg1))) / (2 * pi * {F_CAP:g})",
        "print cg_off",
        "print cg_on",
        ".endc",
        ".end",
        "",
    ])


def waves(folder):
    time, columns = measure.read_waveforms(folder / "wave.txt")
    return time, {name.split("(", 1)[1].rstrip(")").lower() if "(" in name else name: value
                  for name, value in columns.items()}


def pulse(corner, tau):
    name = f"{corner.name}_tau{tau * 1e12:g}"
    folder = common.ROOT / "build" / "filter" / "driver_filter" / name
    log = common.run_deck(folder, pulse_deck(corner, tau, feed=False), outputs=("wave.txt",))
    leak = common.measures(log, ["leak"], folder)["leak"]
    time, v = waves(folder)
    figures = measure.measure_pulse(time, v["bb"], v["out"])
    vdd = corner.vdd
    d, x, bb = v["d"], v["xdrv.x"], v["bb"]
    supply = -v["vsup"]

    # gate charge up to the middle of the top, with the Miller share of the falling drain
    rising = time <= START + tau / 2 + EDGE / 2
    gate_charge = np.trapezoid(-v["vbb"][rising], time[rising])

    feed_folder = folder.with_name(name + "_feed")
    common.run_deck(feed_folder, pulse_deck(corner, tau, feed=True), outputs=("wave.txt",))
    _, feed = waves(feed_folder)

    return dict(
        id_peak_ma=v["vid"].max() * 1e3,
        vpp=figures.vpp,
        ep_pj=figures.ep_pj,
        f_lo_ghz=figures.f_lo_ghz,
        f_hi_ghz=figures.f_hi_ghz,
        bw_ghz=figures.bw_ghz,
        vd_max=d.max(),
        vd_bb_max=(d - bb).max(),
        vd_x_max=(d - x).max(),
        vd_vdd_max=(d - vdd).max(),
        vx_max=x.max(),
        vx_bb_max=(x - bb).max(),
        leak_uw=abs(leak) * vdd * 1e6,
        e_vdd_pj=(np.trapezoid(supply, time) - abs(leak) * (time[-1] - time[0])) * vdd * 1e12,
        cg_eff_ff=gate_charge / vdd * 1e15,
        droop_pct=(vdd - feed["vdd"].min()) / vdd * 100,
    )


def transimpedance(corner):
    folder = common.ROOT / "build" / "filter" / "driver_filter" / f"{corner.name}_ac"
    log = common.run_deck(folder, ac_deck(corner), outputs=("z.txt",))
    caps = common.measures(log, ["cout", "cg_off", "cg_on"], folder)
    freq, out_re, out_im = np.loadtxt(folder / "z.txt", skiprows=1, usecols=(0, 1, 2), unpack=True)
    z21 = np.abs(out_re + 1j * out_im)
    peak = int(np.argmax(z21))
    above = np.flatnonzero(z21 >= z21[peak] / np.sqrt(2))
    return dict(
        z21_peak_ohm=z21[peak],
        z21_f_peak_ghz=freq[peak] / 1e9,
        z21_f3lo_ghz=freq[above[0]] / 1e9,
        z21_f3hi_ghz=freq[above[-1]] / 1e9,
        cout_ff=caps["cout"] * 1e15,
        cg_off_ff=caps["cg_off"] * 1e15,
        cg_on_ff=caps["cg_on"] * 1e15,
    )


FORMATS = dict(id_peak_ma="{:.1f}", vpp="{:.3f}", ep_pj="{:.3f}", f_lo_ghz="{:.2f}", f_hi_ghz="{:.2f}",
               bw_ghz="{:.2f}", vd_max="{:.3f}", vd_bb_max="{:.3f}", vd_x_max="{:.3f}",
               vd_vdd_max="{:.3f}", vx_max="{:.3f}", vx_bb_max="{:.3f}", leak_uw="{:.3f}",
               e_vdd_pj="{:.2f}", cg_eff_ff="{:.0f}", droop_pct="{:.2f}", z21_peak_ohm="{:.1f}",
               z21_f_peak_ghz="{:.2f}", z21_f3lo_ghz="{:.2f}", z21_f3hi_ghz="{:.2f}", cout_ff="{:.1f}",
               cg_off_ff="{:.0f}", cg_on_ff="{:.0f}")


def main():
    args = common.arguments("driver and filter block check over corners and pulse widths")
    cases = [(corner, tau) for corner in common.CORNERS for tau in TAUS]
    tasks = [(f"{c.name} tau {t * 1e12:g} ps", lambda c=c, t=t: pulse(c, t)) for c, t in cases]
    tasks += [(f"{c.name} ac", lambda c=c: transimpedance(c)) for c in common.CORNERS]
    results = common.run_all(args.jobs, tasks)
    ac = dict(zip((c.name for c in common.CORNERS), results[len(cases):]))

    columns = ["corner", "tau_ps", "vdd"] + list(FORMATS)
    rows = []
    for (corner, tau), figures in zip(cases, results):
        figures = dict(figures, **ac[corner.name])
        rows.append([corner.name, f"{tau * 1e12:g}", f"{corner.vdd:.2f}"] +
                    [FORMATS[key].format(figures[key]) for key in FORMATS])
    common.write_csv(common.TABLES / "driver_filter.csv", GENERATOR, columns, rows,
                     note=(f"gate driven by a pwl of width tau at half height and {EDGE * 1e12:g} ps "
                           f"edges through {R_GATE:g} ohm; {PAD * 1e15:g} fF pad and {LOAD:g} ohm at out; "
                           f"droop at the vdd pin with {R_FEED:g} ohm and {L_FEED * 1e9:g} nH of feed; "
                           f"vd_x and vd_vdd are the cascode's vds and vgd, vx and vx_bb the switch's; "
                           f"cg_eff is the gate charge to mid-pulse over vdd; z21 = v(out)/i(d) from an ac "
                           f"sweep with the driver at rest; cout and cg at {F_CAP / 1e9:g} GHz"))
    print(" ".join(f"{c[:9]:>9}" for c in columns))
    for row in rows:
        print(" ".join(f"{field:>9}" for field in row))


if __name__ == "__main__":
    main()
