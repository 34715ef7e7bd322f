import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gonatra.measure import (
    WaveformError, check_operating_point, column, measure_pulse, read_waveforms, spectrum)
from model import gonatra_model as model

ROOT = Path(__file__).resolve().parent.parent
RUNS = {
    "pulse": ROOT / "benches/pulse.sp",
    "standby": ROOT / "benches/standby.sp",
    "energy": ROOT / "benches/energy.sp",
    "filter": ROOT / "model/filter.sp",
}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\b", re.IGNORECASE)
STEPPING = re.compile(r"\s*Warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed\s*$", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BANDS = (0, 1)
ECHOES_BAND = ("pulse", "filter")
PRF = 1e6


class RunError(RuntimeError):
    pass


def expand(path, root, listed=()):
    lines = []
    for line in Path(path).read_text().splitlines():
        include = INCLUDE.match(line)
        if not include:
            lines.append(line.replace("$ROOT", str(root)))
            continue
        target = Path(include.group(1).replace("$ROOT", str(root)))

        # listed cells come from the sign-off netlist of this corner; the levels above them stay
        if target.parent == root / "cells" and target.stem in listed:
            continue
        lines += expand(target, root, listed)
    return lines


def compose(source, header, netlist, band=0, root=ROOT):
    listed = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    title, *body = expand(source, root, listed)
    while body and not body[-1].strip():
        body.pop()
    if body and END.match(body[-1]):
        body.pop()

    # the last .param wins, so the corner's parameters and the band follow the deck's own defaults
    corner = [line for line in Path(header).read_text().splitlines() if PARAMETER.match(line)]
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body, *corner, f".param band={band}", ".end"]) + "\n"

    # the extracted core is flat, with its inner nets named block_net
    if not re.search(r"^\s*\.subckt\s+gon_pgctl\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        text = re.sub(r"\b(xcore)\.(x\w+)\.", r"\1.\2_", text, flags=re.IGNORECASE)
    return text


def signoff_band(environment):
    text = environment.get("SIGNOFF_BAND", "").strip() or "0"
    try:
        band = float(text)
    except ValueError:
        band = None
    if band not in BANDS:
        raise RunError(f"SIGNOFF_BAND is {text}, not one of the bands {', '.join(map(str, BANDS))}")
    return int(band)


def check_band(figures, band, run):
    echoed = figure(figures, "band", run)
    if echoed != band:
        raise RunError(f"the {run} run simulated band {echoed:g}, but SIGNOFF_BAND asks for band {band}")


def check_log(text, name, log):
    # a stepping method that fails hands over to the next one; only the transient fallback at the
    # end of them leaves the latches undefined, and check_operating_point refuses that
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|.*\bfailed\b)", line, re.IGNORECASE) and not STEPPING.match(line)]
    if failed:
        raise RunError(f"the {name} run reports: {failed[0].strip()} ({log})")
    try:
        check_operating_point(log)
    except WaveformError as error:
        raise RunError(str(error)) from None


def simulate(name, directory, header, netlist, band):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(compose(RUNS[name], header, netlist, band))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} on the {name} run ({log})")
    check_log(text, name, log)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, run):
    if name not in figures or not np.isfinite(figures[name]):
        raise RunError(f"the {run} run printed no {name}")
    return figures[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--sigma-ps", type=float, default=5.0, help="baseband width sigma for the width spread")
    arguments = parser.parse_args(argv)

    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        band = signoff_band(os.environ)
        results = {}
        for name in RUNS:
            results[name] = simulate(name, directory, header, netlist, band)
            if name in ECHOES_BAND:
                check_band(results[name], band, name)

        # transistors
        time, columns = read_waveforms(directory / "pulse.dat")
        out = column(columns, "v(out)")
        transistors = measure_pulse(time, column(columns, "v(ck)"), out, vdd=vdd)
        current = column(columns, "i(vdrain)")

        # model
        freq, vectors = model.read_ac(directory / "filter.dat")
        if "v(out)" not in vectors:
            raise RunError("the filter run wrote no v(out)")
        z21 = vectors["v(out)"]
        pulse_freq, pulse_density = spectrum(time, out)
        inside = (pulse_freq > 0) & (pulse_freq <= freq[-1])
        pulse = model.trapezoid(time, current)
        prediction = model.predict(freq, pulse, z21)
        low, high = model.width_spread(freq, pulse, z21, arguments.sigma_ps * 1e-12)
        p0 = figure(results["standby"], "p0_uw", "standby") * 1e-6
        eac = figure(results["energy"], "eac_pj", "energy") * 1e-12
        ep = prediction.ep_pj * 1e-12
        density = model.spectrum(freq, pulse, z21)
        rates = {mode: model.highest_rate(freq, density, mode) for mode in ("ook", "ppm")}

        # the same streams from the transistors' own pulse
        measured = {mode: model.highest_rate(pulse_freq[inside], pulse_density[inside], mode) for mode in rates}
    except (OSError, RunError, WaveformError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "tau_ps": pulse.tau * 1e12,
        "edge_ps": pulse.edge * 1e12,
        "current_ma": pulse.current * 1e3,
        **prediction._asdict(),
        "transistor_ep_pj": transistors.ep_pj,
        "ep_err_pct": abs(prediction.ep_pj - transistors.ep_pj) / transistors.ep_pj * 100,
        "p0_uw": p0 * 1e6,
        "eac_pj": eac * 1e12,
        "p_1m_uw": model.supply_power(PRF, p0, eac) * 1e6,
        "eff_pct": model.efficiency(ep, p0, eac, PRF) * 100,
        "sigma_ps": arguments.sigma_ps,
        "ep_short_pj": low.ep_pj,
        "ep_long_pj": high.ep_pj,
        "f_lo_spread_ghz": min(low.f_lo_ghz, high.f_lo_ghz),
        "f_hi_spread_ghz": max(low.f_hi_ghz, high.f_hi_ghz),
        "rate_ook_mhz": rates["ook"] / 1e6,
        "rate_ppm_mhz": rates["ppm"] / 1e6,
        "rate_ook_transistor_mhz": measured["ook"] / 1e6,
        "rate_ppm_transistor_mhz": measured["ppm"] / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # arrays for the datasheet's plots
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "band": band,
        "figures": figures,
        "freq": freq.tolist(),
        "z21_real": z21.real.tolist(),
        "z21_imag": z21.imag.tolist(),
        "tau": pulse.tau,
        "edge": pulse.edge,
        "current": pulse.current,
        "density": np.abs(density).tolist(),
        "mask_dbm_mhz": model.fcc_mask(freq).tolist(),
        "stream_dbm_mhz": {
            mode: (10 * np.log10(np.maximum(model.stream_power(freq, density, rate, mode), 1e-300) / 1e-3)).tolist()
            for mode, rate in rates.items()
        },
    }
    (directory / "model.json").write_text(json.dumps(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
