#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "sizing/invdelay.py"
WN_UM = [0.5, 1, 2, 4, 8, 16]
CLOAD_FF = [2, 5, 10, 20, 50, 100, 200, 500]
RATIOS = [round(1.0 + 0.1 * k, 2) for k in range(21)]
RATIO_GRID = 0.05
FO4_WN_UM = 1.0
CIN_WN_UM = 4.0
TMAX = 0.5e-12
EDGE = 20e-12
START = 20e-12
SETTLE = 0.01
TRIES = 3

# conservative drive and self load, used only to size the simulation window
R_W_OHM_UM = 3000.0
C_SELF_FF_PER_UM = 3.0


def grid_um(value):
    return round(value / 0.005) * 0.005


def inverter(name, a, y, wn_um, wp_um, m=1):
    return [
        common.mos(f"P{name}", y, a, "vdd", "vdd", "sg13_lv_pmos", wp_um, m=m),
        common.mos(f"N{name}", y, a, "0", "0", "sg13_lv_nmos", wn_um, m=m),
    ]


def transient(title, corner, body, half, probes, extra=()):
    vdd = corner.vdd
    second = START + EDGE + half
    stop = 2 * half + 2 * EDGE + START
    lines = [
        common.header(title, corner),
        ".option method=gear reltol=1e-4",
        f"VDD vdd 0 {vdd:g}",
        f"VS src 0 pulse(0 {vdd:g} {START:g} {EDGE:g} {EDGE:g} {half:g} {2 * (half + EDGE):g})",
        *body,
        ".control",
        "set num_threads=1",
        f"save {' '.join(sorted(set(probes)))}",
        f"tran {TMAX:g} {stop:g} 0 {TMAX:g}",
        "",
        "* delays and transitions",
        f"meas tran tphl trig v(in) val={vdd / 2:g} rise=1 targ v(out) val={vdd / 2:g} fall=1",
        f"meas tran tplh trig v(in) val={vdd / 2:g} fall=1 targ v(out) val={vdd / 2:g} rise=1",
        f"meas tran tf trig v(out) val={0.8 * vdd:g} fall=1 targ v(out) val={0.2 * vdd:g} fall=1",
        f"meas tran tr trig v(out) val={0.2 * vdd:g} rise=1 targ v(out) val={0.8 * vdd:g} rise=1",
        "",
        "* settling before each input edge",
        f"meas tran out_low find v(out) at={second:g}",
        f"meas tran out_high find v(out) at={stop - 1e-12:g}",
        *extra,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(folder, title, corner, body, half, probes, extra_names=(), extra=()):
    names = ["tphl", "tplh", "tf", "tr", "out_low", "out_high", *extra_names]
    for _ in range(TRIES):
        deck = transient(title, corner, body, half, probes, extra)
        log = common.run_deck(folder, deck)
        values = common.measures(log, names, folder)
        if values["out_low"] < SETTLE * corner.vdd and values["out_high"] > (1 - SETTLE) * corner.vdd:
            return values
        half *= 2
    raise common.RunError(f"{folder}: output does not settle within {half / 2:g} s")


def fo4(corner, ratio, tag):
    wn = FO4_WN_UM
    wp = grid_um(ratio * wn)
    body = [
        *inverter("0", "src", "a", wn, wp),
        *inverter("1", "a", "in", wn, wp, m=4),
        *inverter("2", "in", "out", wn, wp, m=16),
        *inverter("3", "out", "b", wn, wp, m=64),
        *inverter("4", "b", "c", wn, wp, m=256),
    ]
    folder = common.BUILD / "invdelay" / f"fo4_{tag}_{corner.name}"
    return simulate(folder, f"fo4 {corner.name} wp/wn {ratio:g}", corner, body, 400e-12,
                    ["in", "out"])


def delay(corner, wn, wp, cload_ff):
    body = [
        *inverter("0", "src", "a", wn, wp),
        *inverter("1", "a", "in", wn, wp),
        *inverter("2", "in", "out", wn, wp),
        f"CL out 0 {cload_ff:g}f",
    ]
    tau = R_W_OHM_UM / wn * (cload_ff + C_SELF_FF_PER_UM * wn) * 1e-15
    half = 100e-12 + 4 * tau
    folder = common.BUILD / "invdelay" / f"delay_{corner.name}_wn{wn:g}_c{cload_ff:g}"
    return simulate(folder, f"inverter {corner.name} wn {wn:g}u cload {cload_ff:g}f", corner,
                    body, half, ["in", "out"])


def input_capacitance(corner, ratio):
    # charge drawn from an ideal ramp through a full swing, with an fo4 load so that the
    # gate-drain charge counts with its real swing
    wn = CIN_WN_UM
    wp = grid_um(ratio * wn)
    half = 500e-12
    rise_end = START + EDGE + half
    fall_end = 2 * (half + EDGE) + START
    body = [
        "VIN src in 0",
        *inverter("2", "in", "out", wn, wp),
        *inverter("3", "out", "b", wn, wp, m=4),
        *inverter("4", "b", "c", wn, wp, m=16),
    ]
    extra = [
        "",
        "* input charge per edge",
        f"meas tran q_rise integ i(VIN) from=0 to={rise_end:g}",
        f"meas tran q_fall integ i(VIN) from={rise_end:g} to={fall_end:g}",
    ]
    folder = common.BUILD / "invdelay" / f"cin_{corner.name}"
    values = simulate(folder, f"input capacitance {corner.name}", corner, body, half,
                      ["in", "out", "vin#branch"], ["q_rise", "q_fall"], extra)
    charge = (abs(values["q_rise"]) + abs(values["q_fall"])) / 2
    return charge / corner.vdd / wn * 1e15


def choose_ratio(jobs):
    tt = common.CORNER["tt"]
    tasks = [(f"ratio {ratio:g}", lambda r=ratio: fo4(tt, r, f"ratio{r:g}")) for ratio in RATIOS]
    results = common.run_all(jobs, tasks)
    skew = np.array([values["tphl"] - values["tplh"] for values in results])
    crossings = np.nonzero(np.diff(np.sign(skew)))[0]
    if len(crossings) == 0:
        sys.exit(f"tphl and tplh do not cross for wp/wn in {RATIOS[0]}..{RATIOS[-1]}")
    k = crossings[0]
    ratio = RATIOS[k] + (RATIOS[k + 1] - RATIOS[k]) * skew[k] / (skew[k] - skew[k + 1])
    return round(round(ratio / RATIO_GRID) * RATIO_GRID, 2), ratio


def ps(seconds):
    return f"{seconds * 1e12:.2f}"


def main():
    args = common.arguments("static inverter delay tables")
    ratio, exact = choose_ratio(args.jobs)
    print(f"wp/wn = {ratio:g} (balanced fo4 at tt: {exact:.3f})")

    cases = [(corner, wn, cload) for corner in common.CORNERS for wn in WN_UM for cload in CLOAD_FF]
    tasks = [(f"{corner.name} wn={wn:g} cload={cload:g}",
              lambda c=corner, w=wn, l=cload: delay(c, w, grid_um(ratio * w), l))
             for corner, wn, cload in cases]
    tasks += [(f"fo4 {corner.name}", lambda c=corner: fo4(c, ratio, "final"))
              for corner in common.CORNERS]
    tasks += [(f"cin {corner.name}", lambda c=corner: input_capacitance(c, ratio))
              for corner in common.CORNERS]
    results = common.run_all(args.jobs, tasks)
    delays = dict(zip(((c.name, w, l) for c, w, l in cases), results[:len(cases)]))
    fo4s = results[len(cases):len(cases) + len(common.CORNERS)]
    cins = results[len(cases) + len(common.CORNERS):]

    rows = []
    for corner, wn, cload in cases:
        values = delays[corner.name, wn, cload]
        rows.append([corner.name, f"{wn:g}", f"{grid_um(ratio * wn):g}", f"{cload:g}",
                     ps(values["tphl"]), ps(values["tplh"]), ps(values["tr"]), ps(values["tf"])])
    finger_note = f"ng = ceil(w / {common.MAX_FINGER_UM:g} um) per device, l = 0.13 um"
    common.write_csv(common.TABLES / "invdelay.csv", GENERATOR,
                     ["corner", "wn_um", "wp_um", "cload_ff", "tphl_ps", "tplh_ps", "tr_ps", "tf_ps"],
                     rows, note=f"wp/wn = {ratio:g}; {finger_note}; input from a same-size inverter")

    def mean_delay(values):
        return (values["tphl"] + values["tplh"]) / 2

    fo4_tt = mean_delay(fo4s[0])
    summary = []
    for corner, fo4_values, cin in zip(common.CORNERS, fo4s, cins):
        ratios = np.array([mean_delay(delays[corner.name, w, l]) / mean_delay(delays["tt", w, l])
                           for w in WN_UM for l in CLOAD_FF])
        summary.append([
            corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}", f"{ratio:g}", f"{cin:.4f}",
            ps(mean_delay(fo4_values)), ps(fo4_values["tphl"]), ps(fo4_values["tplh"]),
            f"{mean_delay(fo4_values) / fo4_tt:.4f}",
            f"{ratios.mean():.4f}", f"{ratios.min():.4f}", f"{ratios.max():.4f}",
        ])
    common.write_csv(
        common.TABLES / "invdelay_summary.csv", GENERATOR,
        ["corner", "vdd", "temp", "wp_wn", "cin_ff_per_um", "fo4_ps", "fo4_tphl_ps", "fo4_tplh_ps",
         "fo4_ratio_to_tt", "table_ratio_mean", "table_ratio_min", "table_ratio_max"],
        summary,
        note=(f"cin per um of nmos width with its pmos, from the input charge of a full swing "
              f"into an fo4 load; fo4 at wn = {FO4_WN_UM:g} um; ratios of (tphl + tplh) / 2 to tt"))
    print(f"wrote invdelay.csv and invdelay_summary.csv to {common.TABLES.relative_to(common.ROOT)}")


if __name__ == "__main__":
    main()
