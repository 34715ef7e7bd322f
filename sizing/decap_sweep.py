#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import variants  # noqa: E402

GENERATOR = "sizing/decap_sweep.py"
COUNTS = (0, 4, 8, 12, 16, 20, 24, 32)
CORNERS = ("ss_hot", "ss_cold", "tt", "ff_hot")
FIGURES = ("bb_peak_rel", "vpp", "ep_pj", "wake_ns")
DECAP = re.compile(r"^XCD(\d+) VDD VSS cap_cmim w=(\S+)u l=(\S+)u")


def decoupling(count):
    # the cell's own capacitors are replaced by count copies of the first
    def edit(text):
        lines = text.splitlines(keepends=True)
        first = next(index for index, line in enumerate(lines) if DECAP.match(line))
        match = DECAP.match(lines[first])
        copies = [f"XCD{index} VDD VSS cap_cmim w={match.group(2)}u l={match.group(3)}u\n"
                  for index in range(1, count + 1)]
        kept = [line for line in lines if not DECAP.match(line)]
        return "".join(kept[:first] + copies + kept[first:])
    return edit


def run(count):
    folder = variants.project_copy(f"decap_{count}", {"cells/gon_bpf.spice": decoupling(count)})
    rows = []
    for corner in CORNERS:
        # with too little decoupling the supply still rings at the record's end, which the
        # pulse measurement refuses; the sweep keeps that as a row of its own
        try:
            figures = variants.simulate(folder, "pulse", corner)
        except common.RunError as error:
            rows.append([count, corner] + ["failed"] * len(FIGURES) + [str(error).split(": ", 2)[-1][:120]])
            continue
        rows.append([count, corner] + [f"{figures[name]:.4g}" for name in FIGURES] + [""])
    return rows


def main():
    args = common.arguments("Pulse figures against the number of 75 um MIM decoupling capacitors")
    text = (common.ROOT / "cells" / "gon_bpf.spice").read_text()
    sizes = {(match.group(2), match.group(3)) for match in map(DECAP.match, text.splitlines()) if match}
    if len(sizes) != 1:
        sys.exit(f"decoupling capacitors of {len(sizes)} sizes, not one")
    results = common.run_all(args.jobs, [(f"{count} capacitors", lambda count=count: run(count))
                                         for count in COUNTS])
    rows = [row for result in results for row in result]
    path = common.ROOT / "doc" / "decap_sweep.csv"
    common.write_csv(path, GENERATOR, ["capacitors", "corner", *FIGURES, "failure"], rows,
                     note="8.4 pF each; extracted core, schematic filter, 1 ohm and 1 nH supply feed")
    print(path.read_text())


if __name__ == "__main__":
    main()
