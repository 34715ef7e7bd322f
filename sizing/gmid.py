#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "sizing/gmid.py"
W_UM = 10.0
NG = 1
FINGER_STUDY = (1, 2, 4, 10)
STEP = 0.005
VDS_RON = 0.05
F_AC = 10e6


def deck(device, corner, ng):
    s = device.sign
    vdd = corner.vdd
    return "\n".join([
        common.header(f"gm/id {device.name} {corner.name}", corner),
        "VD d 0 0",
        "VG g 0 dc 0 ac 1",
        common.mos("M", "d", "g", "0", "0", device.name, W_UM, ng=ng),
        ".control",
        "set num_threads=1",
        "",
        "* sweeps at half and full supply",
        f"alter VD dc={s * vdd / 2:.6g}",
        f"dc VG 0 {s * vdd:.6g} {s * STEP:g}",
        "wrdata half.txt i(VD)",
        f"alter VD dc={s * vdd:.6g}",
        f"dc VG 0 {s * vdd:.6g} {s * STEP:g}",
        "wrdata full.txt i(VD)",
        "",
        "* linear region",
        f"alter VG dc={s * vdd:.6g}",
        f"alter VD dc={s * VDS_RON:g}",
        "op",
        "let ron_current = i(VD)",
        "print ron_current",
        "",
        "* gate capacitance, drain and source at ac ground",
        "alter VD dc=0",
        f"ac lin 1 {F_AC:g} {F_AC:g}",
        f"let cgg = abs(imag(i(VG))) / (2 * pi * {F_AC:g})",
        "print cgg",
        ".endc",
        ".end",
        "",
    ])


def sweep(folder, name, corner):
    vgs, current = common.read_columns(folder / name)
    vgs = np.abs(np.array(vgs))
    id_per_um = np.abs(np.array(current)) / W_UM
    points = round(corner.vdd / STEP) + 1
    if len(vgs) != points or abs(vgs[-1] - corner.vdd) > 1e-6:
        raise common.RunError(f"{folder}/{name}: {len(vgs)} points, expected {points}")
    gm_id = np.gradient(id_per_um, vgs) / id_per_um
    return vgs, id_per_um, gm_id


def characterize(device, corner, ng):
    folder = common.BUILD / "gmid" / f"{device.name}_{corner.name}_ng{ng}"
    log = common.run_deck(folder, deck(device, corner, ng), outputs=("half.txt", "full.txt"))
    values = common.measures(log, ["ron_current", "cgg"], folder)

    rows = []
    curves = {}
    for name, vds in (("half.txt", corner.vdd / 2), ("full.txt", corner.vdd)):
        vgs, id_per_um, gm_id = sweep(folder, name, corner)
        curves[name] = id_per_um
        for v, i, g in zip(vgs, id_per_um, gm_id):
            rows.append([corner.name, device.name, f"{v:.4f}", f"{vds:.4f}", f"{i:.6e}", f"{g:.4f}"])

    density = [
        device.name,
        corner.name,
        str(ng),
        f"{W_UM / ng:g}",
        f"{corner.vdd:.2f}",
        f"{corner.temp:g}",
        f"{curves['full.txt'][-1]:.5e}",
        f"{curves['full.txt'][0]:.5e}",
        f"{VDS_RON / abs(values['ron_current']) * W_UM:.1f}",
        f"{values['cgg'] * 1e15 / W_UM:.4f}",
    ]
    return rows, density


def main():
    args = common.arguments("gm/id and current density tables")
    cases = [(device, corner, ng) for device in common.DEVICES for corner in common.CORNERS
             for ng in FINGER_STUDY]
    tasks = [(f"{device.name} {corner.name} ng={ng}",
              lambda d=device, c=corner, n=ng: characterize(d, c, n))
             for device, corner, ng in cases]
    results = dict(zip(((d.name, c.name, n) for d, c, n in cases), common.run_all(args.jobs, tasks)))

    for device in common.DEVICES:
        rows = [row for corner in common.CORNERS
                for row in results[device.name, corner.name, NG][0]]
        common.write_csv(common.TABLES / f"gmid_{device.name}.csv", GENERATOR,
                         ["corner", "device", "vgs", "vds", "id_per_um", "gm_id"], rows,
                         note=f"w = {W_UM:g} um, ng = {NG}, voltages and current as magnitudes")

    columns = ["device", "corner", "ng", "finger_um", "vdd", "temp", "jsat_a_per_um",
               "joff_a_per_um", "ron_w_ohm_um", "cgg_ff_per_um"]
    note = (f"ron at |vds| = {VDS_RON * 1e3:g} mV; cgg from an ac analysis at "
            f"{F_AC / 1e6:g} MHz, |vgs| = vdd, vds = 0")
    common.write_csv(common.TABLES / "density.csv", GENERATOR, columns,
                     [results[d.name, c.name, NG][1] for d in common.DEVICES for c in common.CORNERS],
                     note=f"w = {W_UM:g} um; {note}")
    common.write_csv(common.TABLES / "density_fingers.csv", GENERATOR, columns,
                     [results[key][1] for key in results],
                     note=f"w = {W_UM:g} um split into ng fingers; {note}")
    print(f"wrote {len(common.DEVICES) + 2} tables to {common.TABLES.relative_to(common.ROOT)}")


if __name__ == "__main__":
    main()
