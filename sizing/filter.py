#!/usr/bin/env python3
import math
import re
import sys
from math import factorial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

GENERATOR = "sizing/filter.py"
CELL = common.ROOT / "cells" / "gon_bpf.spice"
DRIVER = common.ROOT / "cells" / "gon_cdrv.spice"

ORDER = 3
LOAD = 50.0
PAD = 200e-15

# centre and -3 dB width of the band-pass itself; the centre sits above the middle of the wanted
# 3.8 to 9.0 GHz because the drain current's sinc spectrum tilts the pulse spectrum down
F_CENTER = 6.25e9
BANDWIDTH = 3.25e9

# the drain's impedance sets the swing at ff_hot against the energy at ss; the swing that the
# cascode's ratings allow needs 0.25 nH there, below one inductor's 0.4 nH floor, so two in parallel
L_DRAIN = 0.25e-9
DRAIN_INDUCTORS = 2

Q = 10.0
F_Q = 6.5e9
C_END = 15e-15
WIRE_D = 20e-15
WIRE_OUT = 20e-15

# the kit's cmim: area term, and the sidewall term per um of w + l
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.08
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 75.0
GRID_UM = 0.01


def bessel(order):
    # reverse Bessel polynomial, lowest power first
    return [factorial(2 * order - k) / (2 ** (order - k) * factorial(k) * factorial(order - k))
            for k in range(order + 1)]


def cauer(numerator, denominator):
    # continued fraction of a reactance ratio, highest power first with every power present
    values = []
    numerator, denominator = list(numerator), list(denominator)
    while any(denominator):
        k = numerator[0] / denominator[0]
        values.append(k)
        # the two leading terms of numerator - k s denominator cancel
        rest = [a - k * b for a, b in zip(numerator, denominator + [0.0])][2:]
        numerator, denominator = denominator, rest
    return values


def ladder(coefficients):
    # current source into shunt C, series L, shunt C across a 1 ohm load: Z21 = 1/D with D = E + O,
    # so z22 = E/O and the continued fraction of O/E gives the elements from the load back
    high_first = np.array(coefficients[::-1], float) / coefficients[0]
    powers = np.arange(len(high_first))[::-1]
    even = np.where(powers % 2 == 0, high_first, 0.0)
    odd = np.where(powers % 2 == 1, high_first, 0.0)
    even, odd = np.trim_zeros(even, "f"), np.trim_zeros(odd, "f")
    if len(odd) > len(even):
        values = cauer(odd, even)
    else:
        values = cauer(even, odd)
    return values[::-1]


def corner_3db(coefficients):
    low, high = 0.01, 100.0
    dc = coefficients[0]
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = abs(dc / np.polyval(coefficients[::-1], 1j * middle))
        low, high = (middle, high) if gain > 1 / math.sqrt(2) else (low, middle)
    return math.sqrt(low * high)


def prototype():
    coefficients = bessel(ORDER)
    scale = corner_3db(coefficients)
    return [g * scale for g in ladder(coefficients)], coefficients, scale


def modified_ladder(g, f_center, bandwidth, l_drain):
    g1, g2, g3 = g
    w0, dw = 2 * math.pi * f_center, 2 * math.pi * bandwidth

    # inductive Norton on series Lb and shunt Lc leaves the load at LOAD, so R0 = LOAD n^2
    n = 1 / (1 + g2 * g3 * (w0 / dw) ** 2)
    r0 = LOAD * n * n
    ca, la = g1 / (r0 * dw), r0 * dw / (w0**2 * g1)
    lb, cb = g2 * r0 / dw, dw / (w0**2 * g2 * r0)
    cc, lc = g3 / (r0 * dw), r0 * dw / (w0**2 * g3)
    standard = dict(La=la, Ca=ca, Lb=lb, Cb=cb, Lc=lc, Cc=cc, R0=r0)

    # capacitive Norton on part of Ca and series Cb raises the drain's impedance by 1/m^2
    m = math.sqrt(la / l_drain)
    if not cb / (ca + cb) <= m <= 1:
        raise ValueError(f"L = {l_drain * 1e9:.3g} nH is outside the Norton range "
                         f"{la * 1e9:.3g} .. {la * ((ca + cb) / cb) ** 2 * 1e9:.3g} nH")
    ca2 = cb * (1 / m - 1)
    ideal = dict(L=l_drain, C1=(ca - ca2) * m * m, Cs=m * cb, Lp=lb + lc, Cp=cb * (1 - m),
                 Ls=(lb + lc) * lb / lc, Cout=cc * n * n)
    return ideal, standard, n, m


def bandpass_poles(coefficients, scale, f_center, bandwidth):
    w0, dw = 2 * math.pi * f_center, 2 * math.pi * bandwidth
    poles = []
    for p in np.roots(coefficients[::-1]) / scale:
        poles.extend(np.roots([1, -p * dw, w0**2]))
    return np.array(poles)


def resistance(inductance):
    return 2 * math.pi * F_Q * inductance / Q


def state_space(L, C1, Cs, Lp, Cp, Ls, Cout, extra_d=0.0, extra_p=0.0, lossy=False):
    # nodes d, p, out; inductors L (vdd to d), Lp (p to vss), Ls (p to out); input a current into d
    caps = np.array([[C1 + extra_d + Cs, -Cs, 0], [-Cs, Cs + Cp + extra_p, 0], [0, 0, Cout]])
    conductance = np.diag([0, 0, 1 / LOAD])
    incidence = np.array([[1, 0, 0], [0, 1, 1], [0, 0, -1]], float)
    inductances = np.array([L, Lp, Ls])
    losses = np.diag([resistance(x) for x in inductances]) if lossy else np.zeros((3, 3))
    c_inv = np.linalg.inv(caps)
    l_inv = np.diag(1 / inductances)
    matrix = np.block([[-c_inv @ conductance, -c_inv @ incidence],
                       [l_inv @ incidence.T, -l_inv @ losses]])
    return matrix, np.concatenate([c_inv[:, 0], np.zeros(3)])


def state_matrix(*args, **kwargs):
    return state_space(*args, **kwargs)[0]


def transimpedance(space, frequency):
    matrix, drive = space
    response = np.linalg.solve(2j * math.pi * frequency * np.eye(len(drive)) - matrix, drive)
    return abs(response[2])


def parasitics(c_driver):
    return dict(d=c_driver + WIRE_D + DRAIN_INDUCTORS * C_END, p=2 * C_END, out=PAD + WIRE_OUT + C_END)


def realized(cell, c_driver):
    extra = parasitics(c_driver)
    return state_space(cell["L"], cell["C1"], cell["Cs"], cell["Lp"], cell["Cp"], cell["Ls"],
                       cell["C2"] + extra["out"], extra["d"], extra["p"], lossy=True)


def compensate(ideal, c_driver):
    # the six values other than L are solved so that the lossy, loaded network has the ideal poles
    target = np.real(np.poly(np.linalg.eigvals(state_matrix(**ideal))))
    w0 = 2 * math.pi * F_CENTER
    scale = w0 ** np.arange(len(target))
    names = ["C1", "Cs", "Lp", "Cp", "Ls", "C2"]
    extra = parasitics(c_driver)
    start = dict(ideal, C1=ideal["C1"] - extra["d"], Cp=ideal["Cp"] - extra["p"],
                 C2=ideal["Cout"] - extra["out"])
    if min(start[name] for name in names) <= 0:
        raise ValueError("a parasitic exceeds the capacitor it belongs to: " +
                         ", ".join(f"{k} = {start[k] * 1e15:.1f} fF" for k in ("C1", "Cp", "C2")))
    x = np.log([start[name] for name in names])

    def residual(x):
        cell = dict(zip(names, np.exp(x)), L=ideal["L"])
        return (np.real(np.poly(np.linalg.eigvals(realized(cell, c_driver)[0]))) - target)[1:] / scale[1:]

    for _ in range(100):
        r = residual(x)
        if np.max(np.abs(r)) < 1e-12:
            break
        jacobian = np.empty((len(r), len(x)))
        for j in range(len(x)):
            step = np.zeros(len(x))
            step[j] = 1e-7
            jacobian[:, j] = (residual(x + step) - r) / 1e-7
        x += np.clip(np.linalg.solve(jacobian, -r), -0.3, 0.3)
    else:
        raise ValueError(f"compensation did not converge, residual {np.max(np.abs(r)):.2e}")
    return dict(zip(names, np.exp(x)), L=ideal["L"])


def cmim_value(w_um, l_um):
    return (CMIM_AREA_FF * w_um * l_um + CMIM_EDGE_FF * (w_um + l_um)) * 1e-15


def cmim_square(capacitance):
    c_ff = capacitance * 1e15
    side = (-CMIM_EDGE_FF * 2 + math.sqrt((CMIM_EDGE_FF * 2) ** 2 + 4 * CMIM_AREA_FF * c_ff)) / (2 * CMIM_AREA_FF)
    side = round(side / GRID_UM) * GRID_UM
    if not CMIM_MIN_UM <= side <= CMIM_MAX_UM:
        raise ValueError(f"{c_ff:.1f} fF needs a {side:.2f} um square mim, outside the kit's range")
    return side


def driver_output_capacitance(corner=common.CORNER["tt"], frequency=F_Q):
    # drain capacitance of the driver at rest, gate at 0 and drain at vdd
    deck = "\n".join([
        common.header("driver output capacitance", corner),
        f".include {DRIVER}",
        f"Vdd vdd 0 {corner.vdd}",
        f"Vd d 0 dc {corner.vdd} ac 1",
        "Vbb bb 0 0",
        "Xdrv bb d vdd 0 gon_cdrv",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cout = abs(imag(i(Vd))) / (2 * pi * {frequency:g})",
        "print cout",
        ".endc",
        ".end",
        "",
    ])
    folder = common.ROOT / "build" / "filter" / "cout"
    log = common.run_deck(folder, deck)
    return common.measures(log, ["cout"], folder)["cout"]


def spice_value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def cell_values(path=CELL):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        if model == "gon_ind":
            values[fields[0]] = spice_value(params["l"])
        elif model == "cap_cmim":
            values[fields[0]] = cmim_value(spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6)
    return values


def main():
    g, coefficients, scale = prototype()
    ideal, standard, n, m = modified_ladder(g, F_CENTER, BANDWIDTH, L_DRAIN)

    w0 = 2 * math.pi * F_CENTER
    network = np.real(np.poly(np.linalg.eigvals(state_matrix(**ideal) / w0)))
    expected = np.real(np.poly(bandpass_poles(coefficients, scale, F_CENTER, BANDWIDTH) / w0))
    if np.max(np.abs(network - expected)) > 1e-9:
        sys.exit("the modified ladder does not reproduce the band-pass poles")

    c_driver = driver_output_capacitance()
    cell = compensate(ideal, c_driver)

    rows = []
    for k, value in enumerate(g, start=1):
        rows.append(["prototype", f"g{k}", f"{value:.5f}", "", "", "", ""])
    rows.append(["prototype", "w3db", f"{scale:.5f}", "rad/s", "", "", ""])
    for name, value in standard.items():
        unit = {"L": "nH", "C": "fF", "R": "ohm"}[name[0]]
        factor = {"nH": 1e9, "fF": 1e15, "ohm": 1}[unit]
        rows.append(["bandpass", name, f"{value * factor:.4g}", unit, "", "", ""])
    rows.append(["norton", "n", f"{n:.5f}", "", "", "", ""])
    rows.append(["norton", "m", f"{m:.5f}", "", "", "", ""])
    for name, value in ideal.items():
        unit, factor = ("nH", 1e9) if name[0] == "L" else ("fF", 1e15)
        rows.append(["ideal", name, f"{value * factor:.4g}", unit, "", "", ""])
    extra = parasitics(c_driver)
    rows.append(["load", "Cdriver", f"{c_driver * 1e15:.2f}", "fF", "", "", ""])
    for node, value in extra.items():
        rows.append(["load", f"C_{node}", f"{value * 1e15:.2f}", "fF", "", "", ""])
    rows.append(["response", "z21_ideal", f"{transimpedance(state_space(**ideal), F_CENTER):.2f}", "ohm", "", "", ""])
    rows.append(["response", "z21_cell", f"{transimpedance(realized(cell, c_driver), F_CENTER):.2f}", "ohm", "", "", ""])

    instances = dict(C1="XC1", Cs="XCS", Lp="XLP", Cp="XCP", Ls="XLS", C2="XC2")
    instances.update({f"L{k}": f"XL{k}" for k in range(1, DRAIN_INDUCTORS + 1)})
    cell.update({f"L{k}": cell["L"] * DRAIN_INDUCTORS for k in range(1, DRAIN_INDUCTORS + 1)})
    drawn = {}
    for name, instance in instances.items():
        value = cell[name]
        if name[0] == "L":
            rows.append(["cell", name, f"{value * 1e9:.4f}", "nH", instance, "", ""])
            drawn[instance] = round(value * 1e12) * 1e-12
            if not 0.4e-9 <= drawn[instance] <= 1.5e-9:
                sys.exit(f"{instance} = {value * 1e9:.3f} nH is outside the inductors' 0.4 .. 1.5 nH")
        else:
            side = cmim_square(value)
            drawn[instance] = cmim_value(side, side)
            rows.append(["cell", name, f"{value * 1e15:.2f}", "fF", instance, f"{side:.2f}", f"{side:.2f}"])

    common.write_csv(common.TABLES / "filter.csv", GENERATOR,
                     ["stage", "element", "value", "unit", "instance", "w_um", "l_um"], rows,
                     note=(f"third-order Bessel-Thomson, {F_CENTER / 1e9:g} GHz centre, "
                           f"{BANDWIDTH / 1e9:g} GHz -3 dB width, {LOAD:g} ohm load, "
                           f"Q = {Q:g} at {F_Q / 1e9:g} GHz, {C_END * 1e15:g} fF inductor ends"))
    for row in rows:
        print(" ".join(field for field in row if field))

    # the drawn filter takes these values through the band-2 sweep, which checks the leaves
    print(f"wrote {(common.TABLES / 'filter.csv').relative_to(common.ROOT)}")

if __name__ == "__main__":
    main()
