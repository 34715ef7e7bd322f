#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import variants  # noqa: E402

GENERATOR = "sizing/decap_sweep.py"
CORNERS = ("ss_hot_bcs", "ss_hot", "ss_cold", "tt", "ff_hot")
FIGURES = ("bb_peak_rel", "vpp", "ep_pj", "wake_ns", "vdd_dip_mv")
SITE = re.compile(r"^X(CD|MD)(\d+) ")
MIM = "cap_cmim w=75u l=75u"

MOS = re.compile(r"^XMD1 \S+ \S+ \S+ \S+ sg13_hv_nmos w=(\S+)u l=(\S+)u ng=1 m=(\d+)")

# designs: (sites, mos under each site); the first is the all-mim decoupling as built before the split
DESIGNS = ((20, False), (12, False), (5, True), (6, True), (7, True), (8, True), (9, True), (10, True))


def drawn_finger():
    # the mos of one site as the cell draws it: one finger size repeated m times
    for line in (common.ROOT / "cells" / "gon_fcap.spice").read_text().splitlines():
        match = MOS.match(line)
        if match:
            return float(match.group(1)), float(match.group(2)), int(match.group(3))
    sys.exit("cells/gon_fcap.spice has no XMD1 of one finger size with m")


def channel_resistance(corner, finger_w, finger_l):
    # the kit's mos model is quasi-static, so the channel's own resistance is added in series;
    # a finger fed from both ends acts as a twelfth of its end-to-end triode resistance
    deck = "\n".join([
        common.header("hv nmos finger in triode", corner),
        f"VG g 0 DC {corner.vdd}",
        "VD d 0 DC 0.01",
        f"XN d g 0 0 sg13_hv_nmos w={finger_w}u l={finger_l}u ng=1",
        ".control", "set num_threads=1", "op", "let rch = -0.01/i(vd)", "print rch", ".endc", ".end", ""])
    log = common.run_deck(common.BUILD / "decap_sweep" / f"channel_{corner.name}", deck)
    return common.measures(log, ["rch"])["rch"] / 12


def decoupling(sites, mos, finger, resistance):
    finger_w, finger_l, fingers = finger

    def edit(text):
        lines = text.splitlines(keepends=True)
        first = next(index for index, line in enumerate(lines) if SITE.match(line))
        kept = [line for line in lines if not SITE.match(line)]
        added = []
        for index in range(1, sites + 1):
            added.append(f"XCD{index} VDD VSS {MIM}\n")
            if mos:
                added.append(f"RMD{index} VDD g{index} {resistance / fingers:.4g}\n")
                added.append(f"XMD{index} VSS g{index} VSS VSS sg13_hv_nmos w={finger_w:g}u l={finger_l:g}u ng=1 "
                             f"m={fingers}\n")
        return "".join(kept[:first] + added + kept[first:])
    return edit


def schematic_fcap(text):
    block = '[[cell]]\nname = "gon_fcap"\nlayout = "build/gds/gon_fcap.gds"\n'
    if block not in text:
        raise common.RunError("signoff/gonatra.toml has no layout key of gon_fcap to take out")
    return text.replace(block, "")


def run(sites, mos, finger, resistance):
    name = f"decap_{sites}{'_mos' if mos else ''}"
    # the decoupling stays schematic here, since its added channel resistors are not drawn
    edits = {"cells/gon_fcap.spice": decoupling(sites, mos, finger, resistance), "signoff/gonatra.toml": schematic_fcap}
    folder = variants.project_copy(name, edits, drawn=("gon_core", "gon_bsw"))
    rows = []
    for corner in CORNERS:
        # with too little decoupling the supply still rings at the record's end, which the
        # pulse measurement refuses; the sweep keeps that as a row of its own
        try:
            figures = variants.simulate(folder, "pulse", corner)
        except common.RunError as error:
            rows.append([sites, int(mos), corner] + ["failed"] * len(FIGURES)
                        + [str(error).split(": ", 2)[-1][:120]])
            continue
        rows.append([sites, int(mos), corner] + [f"{figures[name]:.4g}" for name in FIGURES] + [""])
    return rows


def main():
    args = common.arguments("Pulse figures against the decoupling: 75 um MIM sites, with or without an "
                            "sg13_hv MOS capacitor under each")
    finger = drawn_finger()
    finger_w, finger_l, fingers = finger
    resistance = channel_resistance(common.CORNER["ss_hot"], finger_w, finger_l)
    print(f"channel resistance of one {finger_w:g} by {finger_l:g} um finger at ss_hot: {resistance:.1f} ohm")
    results = common.run_all(args.jobs, [(f"{sites} sites{' with mos' if mos else ''}",
                                          lambda sites=sites, mos=mos: run(sites, mos, finger, resistance))
                                         for sites, mos in DESIGNS])
    rows = [row for result in results for row in result]
    path = common.ROOT / "doc" / "decap_sweep.csv"
    capacitance = finger_w * finger_l * fingers * 4.2e-3
    common.write_csv(path, GENERATOR, ["sites", "mos", "corner", *FIGURES, "failure"], rows,
                     note=(f"8.4 pF mim a site; mos {fingers} fingers of {finger_w:g} by {finger_l:g} um, about "
                           f"{capacitance:.1f} pF, with {resistance / fingers:.2f} ohm of channel in series "
                           "(ss_hot, every corner); extracted core and banks, schematic filter capacitors and decoupling, "
                           "1 ohm and 1 nH supply feed"))
    print(path.read_text())


if __name__ == "__main__":
    main()
