from pathlib import Path
from typing import NamedTuple

import numpy as np

from gonatra.measure import band_edges

LOAD_OHMS = 50.0
MEGAHERTZ = 1e6

# fcc limits for an indoor uwb device, as eirp in dBm within a measurement bandwidth: the
# general limits of 47 CFR 15.209 under 960 MHz (field strength at 3 m, taken as average), the
# indoor mask of 15.517(c), and the gps bands of 15.517(d); nothing under 30 MHz is judged
FCC_LIMITS = (
    (30e6, 88e6, -55.2, 120e3),
    (88e6, 216e6, -51.7, 120e3),
    (216e6, 960e6, -49.2, 120e3),
    (960e6, 1.61e9, -75.3, 1e6),
    (1.61e9, 1.99e9, -53.3, 1e6),
    (1.99e9, 3.1e9, -51.3, 1e6),
    (3.1e9, 10.6e9, -41.3, 1e6),
    (10.6e9, np.inf, -51.3, 1e6),
    (1.164e9, 1.24e9, -85.3, 1e3),
    (1.559e9, 1.61e9, -85.3, 1e3),
)


class ModelError(ValueError):
    pass


class Trapezoid(NamedTuple):
    tau: float
    edge: float
    current: float


class Prediction(NamedTuple):
    ep_pj: float
    f_lo_ghz: float
    f_hi_ghz: float
    bw_ghz: float


# block runs

def read_ac(path):
    # ngspice wrdata of complex vectors with wr_vecnames and wr_singlescale: a frequency column,
    # then the real and imaginary parts of each vector under its name twice
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ModelError(f"{path} is empty or ends inside a line")
    lines = [line for line in text.splitlines() if line.strip()]
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "frequency" or len(names) % 2 == 0:
        raise ModelError(f"{path} does not start with a frequency column and pairs of parts")
    pairs = names[1:]
    if any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
        raise ModelError(f"{path} has a vector without both its parts")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a line that is not a row of numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ModelError(f"{path} has rows that do not match its {len(names)} columns")
    if not np.isfinite(data).all():
        raise ModelError(f"{path} holds a value that is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError(f"{path} has a frequency column that does not rise from above zero")
    vectors = {pairs[index]: data[:, index + 1] + 1j * data[:, index + 2] for index in range(0, len(pairs), 2)}
    return freq, vectors


# pulse

def level_crossing(time, current, peak, level, step):
    # first crossing of the level walking from the peak, interpolated between samples
    index = peak
    while 0 <= index + step < len(current) and current[index + step] > level:
        index += step
    outside = index + step
    if not 0 <= outside < len(current):
        raise ModelError("the drain current pulse runs off the end of its record")
    share = (current[index] - level) / (current[index] - current[outside])
    return time[index] + share * (time[outside] - time[index])


def trapezoid(time, current):
    # width at half height, mean of the two 10 to 90% edges, and the height that keeps the charge
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("the drain current needs a time column that runs forward")
    if not np.isfinite(current).all():
        raise ModelError("the drain current holds a value that is not finite")
    charge = np.trapezoid(current, time)
    peak = int(np.argmax(current))
    if not charge > 0 or not current[peak] > 0:
        raise ModelError("the drain current carries no charge into the driver")

    def crossing(share, step):
        return level_crossing(time, current, peak, share * current[peak], step)

    # the 10 to 90% time stands as the ramp itself; t_e/0.8, the ramp of a linear edge, put E_P
    # 12 to 24% low on the corners' currents, whose edges are rounded
    tau = crossing(0.5, 1) - crossing(0.5, -1)
    rise = crossing(0.9, -1) - crossing(0.1, -1)
    fall = crossing(0.1, 1) - crossing(0.9, 1)
    return Trapezoid(tau=tau, edge=(rise + fall) / 2, current=charge / tau)


def spectrum(freq, pulse, z21):
    # S(f) = I tau sinc(pi tau f) sinc(pi t_e f) Z21(f)
    return pulse.current * pulse.tau * np.sinc(pulse.tau * freq) * np.sinc(pulse.edge * freq) * z21


def pulse_energy(freq, density):
    # parseval over positive frequencies, into the load
    return 2 * np.trapezoid(np.abs(density) ** 2, freq) / LOAD_OHMS


def predict(freq, pulse, z21):
    if np.iscomplexobj(freq) or np.shape(freq) != np.shape(z21) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError("the filter's Z21 needs a frequency column that rises from above zero")
    density = spectrum(freq, pulse, z21)
    low, high = band_edges(freq, density)
    return Prediction(pulse_energy(freq, density) * 1e12, low / 1e9, high / 1e9, (high - low) / 1e9)


def width_spread(freq, pulse, z21, sigma):
    # the driver's current stays, the width moves by three sigma either way
    return tuple(predict(freq, pulse._replace(tau=pulse.tau + step * sigma), z21) for step in (-3, 3))


# supply

def supply_power(prf, p0, eac):
    return p0 + eac * prf


def efficiency(ep, p0, eac, prf):
    return ep / (p0 / prf + eac)


# streams against the mask

def fcc_mask(freq):
    # the limits in 1 MHz, for plots
    limits = np.full(np.shape(freq), np.nan)
    for low, high, limit, bandwidth in FCC_LIMITS:
        if bandwidth == MEGAHERTZ:
            limits[(freq >= low) & (freq < high)] = limit
    return limits


def stream_power(freq, density, rate, mode, bandwidth=MEGAHERTZ):
    # power within `bandwidth` at each frequency, in watts, for equiprobable random bits at `rate`
    # symbols per second: ook sends a pulse for a one, ppm one pulse a symbol, early or half a
    # symbol late; the mean pulse gives lines at multiples of the rate, the spread around it the
    # continuous part, and every line is taken at its envelope
    energy = 2 * np.abs(density) ** 2 / LOAD_OHMS
    if mode == "ook":
        continuous, lines = 0.25 * energy, 0.25 * energy
    elif mode == "ppm":
        angle = np.pi * freq / (2 * rate)
        continuous, lines = np.sin(angle) ** 2 * energy, np.cos(angle) ** 2 * energy
    else:
        raise ModelError(f"no stream mode {mode}")
    return rate * continuous * bandwidth + rate**2 * lines * max(1.0, bandwidth / rate)


def mask_margin_db(freq, density, rate, mode):
    margins = []
    for low, high, limit, bandwidth in FCC_LIMITS:
        inside = (freq >= low) & (freq < high)
        if not inside.any():
            continue
        power = stream_power(freq[inside], density[inside], rate, mode, bandwidth)
        margins.append(limit - 10 * np.log10(np.maximum(power, 1e-300) / 1e-3))
    if not margins:
        raise ModelError("the spectrum covers none of the mask's bands")
    return float(np.min(np.concatenate(margins)))


def highest_rate(freq, density, mode, low=1e3, high=1e9, steps=60):
    # the margin falls as the rate rises, so bisect on a log scale
    if mask_margin_db(freq, density, low, mode) < 0:
        raise ModelError(f"{mode} at {low:g} symbols/s already breaks the mask")
    if mask_margin_db(freq, density, high, mode) >= 0:
        return high
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if mask_margin_db(freq, density, middle, mode) >= 0:
            low = middle
        else:
            high = middle
    return low
