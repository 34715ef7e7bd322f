#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import variants  # noqa: E402

GENERATOR = "sizing/tau_sweep.py"
LENGTHS_UM = (0.8, 1.0, 1.1, 1.2, 1.4)
CORNERS = ("ss_hot", "ss_cold", "tt", "ff_hot")
FIGURES = ("bb_ps", "bb_peak_rel", "vpp", "ep_pj", "f_lo_ghz", "f_hi_ghz")


def run(length):
    pattern = r"^(XRTAU a2 a3 VSS rppd w=\S+ l=)\S+"
    edit = variants.replace_one(pattern, rf"\g<1>{length:g}u")
    folder = variants.project_copy(f"tau_{length:g}", {"cells/gon_ecomb.spice": edit})
    rows = []
    for corner in CORNERS:
        figures = variants.simulate(folder, "pulse", corner)
        rows.append([length, corner] + [f"{figures[name]:.4g}" for name in FIGURES])
    return rows


def main():
    args = common.arguments("Pulse figures against the resistor that sets the edge combiner's tau")
    results = common.run_all(args.jobs, [(f"l={length:g}u", lambda length=length: run(length))
                                         for length in LENGTHS_UM])
    rows = [row for result in results for row in result]
    path = Path(common.ROOT / "doc" / "tau_sweep.csv")
    common.write_csv(path, GENERATOR, ["rtau_l_um", "corner", *FIGURES], rows,
                     note="extracted core, schematic filter")
    print(path.read_text())


if __name__ == "__main__":
    main()
