#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FOLDER = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.md"
CONFIGURATIONS = ("signoff/gonatra.limits.toml", "signoff/gonatra.toml")
BENCHES = ("model", "startup", "pulse", "standby")
BANDS = (0, 1)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.MULTILINE)

# name, process, vdd, temp, passives (None keeps the kit's typical)
CROSSINGS = [
    ("tt_cold", "tt", 1.2, -20, None),
    ("ff_cold", "ff", 1.32, -20, "bcs"),
    ("ff_hot_low", "ff", 1.08, 85, "bcs"),
    ("ss_hot_bcs", "ss", 1.08, 85, "bcs"),
    ("ff_hot_wcs", "ff", 1.32, 85, "wcs"),
    ("ss_cold_bcs", "ss", 1.08, -20, "bcs"),
]

# the model bench takes about 5 minutes a band, so it runs at two crossings only
ONLY_AT = {"model": ("tt_cold", "ff_cold")}

SHOWN = {
    "pulse": ("vpp", "ep_pj", "f_lo_ghz", "f_hi_ghz", "wake_ns", "bb_ps", "bb_peak_rel", "vd_max_v",
              "vdg_max_v", "rail_margin_ps", "bank_vds_max_v", "bank_vdg_max_v", "bank_plate_min_v"),
    "standby": ("p0_uw", "en_v", "vddv_off_mv", "vssv_off_mv"),
    "startup": ("pulses_before_fast", "pulses_after_fast", "pulses_before_slow", "pulses_after_slow",
                "pulses_before_cycle", "pulses_after_cycle", "por_held_cycle"),
    "model": ("ep_err_pct", "tau_ps", "edge_ps", "eff_pct"),
}


def spec_rows():
    rows = {}
    for path in CONFIGURATIONS:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def banded(bench, rows):
    return any(row["figure"].startswith(bench + ".") and "band" in row.get("at", {}) for row in rows.values())


def configuration(name, process, vdd, temp, passives):
    # a crossing that sign-off already runs as a corner keeps that corner
    path = FOLDER / f"{name}.toml"
    text = f'include = "signoff/gonatra.toml"\nname = "crossing-{name}"\n'
    corners = tomllib.loads((ROOT / "signoff/gonatra.toml").read_text()).get("corner", [])
    if name not in {corner["name"] for corner in corners}:
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        if passives:
            text += f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n'
    path.write_text(text)
    return path


def figures(log, bench, label, folder):
    # The summary line shows that the run went through, but it stops after 30 figures, so the
    # figures are read from the run's own logs, in the folder that signoff names after the label.
    summary = re.search(rf"^{re.escape(bench)} {re.escape(label)}: (.*)$", log, re.MULTILINE)
    if not summary:
        raise RuntimeError(f"{bench} at {label} printed no figures")
    if not re.match(r"\w+=", summary.group(1)):
        raise RuntimeError(f"{bench} at {label}: {summary.group(1)}")
    run = folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", label)
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        if (run / name).exists():
            for figure, value in FIGURE.findall((run / name).read_text(errors="replace")):
                values[figure] = float(value)
    if not values:
        raise RuntimeError(f"{bench} at {label}: no figures in {run.relative_to(ROOT)}")
    return values


def netlist_of(log):
    verdict = re.search(r"^Not a sign-off\. (.*)$", log, re.MULTILINE)
    if not verdict:
        return "unknown"
    if "Extracted" in verdict.group(1) or not re.search(r"Schematic of [^;]*gon_(core|ecomb|cdrv)", verdict.group(1)):
        return "extracted core"
    return "schematic core"


def run(crossing, bench, config, rows):
    # A bench with band-2 rows runs its second band by itself, under the label "band=1". One
    # without them is swept over BAND instead, which relabels both runs with the float value.
    name = crossing[0]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", name, "-j", "1"]
    if banded(bench, rows):
        labels = {0: name, 1: f"{name} band=1"}
    else:
        command += ["--at", "band=" + ",".join(str(band) for band in BANDS)]
        labels = {band: f"{name} band={float(band)}" for band in BANDS}

    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.{bench}.log").write_text(log)

    folder = ROOT / "build" / "signoff" / f"crossing-{name}.sim.{bench}"
    bands = {}
    for band, label in labels.items():
        try:
            values = figures(log, bench, label, folder)
        except RuntimeError as error:
            words = str(error).replace(f"{ROOT}/", "")
            bands[band] = {"failure": f"{words[:180]}, exit {done.returncode}"}
            continue
        found = re.findall(r"^row (\w+), (met|missed)[^:]*: (.*) at " + re.escape(label) + "$", log, re.MULTILINE)
        bands[band] = {"values": values, "rows": found}
    return {"bands": bands, "netlist": netlist_of(log), "minutes": (time.monotonic() - started) / 60,
            "folder": folder.relative_to(ROOT)}


def shown(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def report(crossings, benches, tasks, results, rows):
    today = datetime.date.today().isoformat()
    lines = ["# Crossings", "",
             f"Each bench below ran on {today} with `make crossings` (benches/crossings.py), outside CI, at "
             "process, supply and temperature combinations beyond the four sign-off corners. Every bench ran "
             "in both bands (BAND low for band 1, high for band 2), and the model bench at "
             f"{' and '.join(ONLY_AT['model'])} only. Rows are the specification's and the project's own, "
             "judged as `signoff sim` judges them. The runs are kept in build/signoff/crossing-NAME.sim.BENCH.", "",
             "| Crossing | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives or 'typ'} |"
              for name, process, vdd, temp, passives in crossings]

    misses, elsewhere = [], []
    for bench in benches:
        lines += ["", f"## {bench}", "", "| Crossing | Band | Netlist | " + " | ".join(SHOWN[bench]) + " |",
                  "|---|---|---|" + "---|" * len(SHOWN[bench])]
        for (crossing, task_bench), result in zip(tasks, results):
            if task_bench != bench:
                continue
            name = crossing[0]
            for band in BANDS:
                outcome, band_name = result["bands"][band], f"band {band + 1}"
                if "failure" in outcome:
                    lines.append(f"| {name} | {band + 1} | failed: {outcome['failure']} |" + " |" * len(SHOWN[bench]))
                    misses.append(f"{name} {bench}, {band_name}: run failed")
                    continue
                figures = [shown(outcome["values"][figure]) if figure in outcome["values"] else "not printed"
                           for figure in SHOWN[bench]]
                lines.append(f"| {name} | {band + 1} | {result['netlist']} | " + " | ".join(figures) + " |")
                for row, verdict, value in outcome["rows"]:
                    if verdict != "missed":
                        continue
                    miss = f"{name} {bench}, {band_name}: row {row} missed ({value})"
                    if rows.get(row, {}).get("stretch"):
                        elsewhere.append(f"{miss}; a stretch row, which gates nothing")
                    elif "corners" in rows.get(row, {}):
                        elsewhere.append(f"{miss}; the row holds at {', '.join(rows[row]['corners'])} only")
                    else:
                        misses.append(miss)

    lines += ["", "## Rows missed", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    if elsewhere:
        lines += ["", "Rows bound to named corners, and stretch rows, printed here for information:", ""]
        lines += [f"- {miss}" for miss in elsewhere]
    return lines, misses


def arguments():
    parser = argparse.ArgumentParser(description="Benches at crossings beyond the sign-off corners, in both bands")
    parser.add_argument("--only", help="these crossings, with commas between them")
    parser.add_argument("--benches", help="these benches, with commas between them")
    parser.add_argument("--report", type=Path, default=REPORT, help="the report to write")
    args = parser.parse_args()
    known = {crossing[0] for crossing in CROSSINGS}
    args.only = args.only.split(",") if args.only else sorted(known)
    args.benches = args.benches.split(",") if args.benches else list(BENCHES)
    if unknown := [name for name in args.only if name not in known]:
        parser.error(f"no crossing {', '.join(unknown)}; there are {', '.join(sorted(known))}")
    if unknown := [name for name in args.benches if name not in BENCHES]:
        parser.error(f"no bench {', '.join(unknown)}; there are {', '.join(BENCHES)}")
    return args


def main():
    args = arguments()
    FOLDER.mkdir(parents=True, exist_ok=True)
    crossings = [crossing for crossing in CROSSINGS if crossing[0] in args.only]
    benches = [bench for bench in BENCHES if bench in args.benches]
    rows = spec_rows()

    # Every task has its own configuration and bench, so its own run folder. The configurations
    # are written before any run starts, because the threads must not rewrite a file in use.
    configs = {crossing[0]: configuration(*crossing) for crossing in crossings}
    tasks = [(crossing, bench) for bench in benches for crossing in crossings
             if crossing[0] in ONLY_AT.get(bench, (crossing[0],))]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda task: run(*task, configs[task[0][0]], rows), tasks))

    lines, misses = report(crossings, benches, tasks, results, rows)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for (crossing, bench), result in zip(tasks, results):
        print(f"{crossing[0]} {bench}: {result['minutes']:.1f} min in {result['folder']}", file=sys.stderr)
    print(f"all runs: {(time.monotonic() - started) / 60:.1f} min", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
