import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gonatra.measure import read_waveforms, rising_edges, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gonatra.plot")
    parser.add_argument("waveforms", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    time, columns = read_waveforms(arguments.waveforms)
    ck, out = columns["v(ck)"], columns["v(out)"]
    edge = rising_edges(time, ck, arguments.vdd / 2)[0]
    freq, values = spectrum(time, out)
    density = np.abs(values)
    level = 20 * np.log10(np.maximum(density / density.max(), 1e-6))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
    left.plot((time - edge) * 1e9, ck, color="0.6", label="CK")
    left.plot((time - edge) * 1e9, out, color="C0", label="OUT")
    left.set_xlabel("time from the CK edge (ns)")
    left.set_ylabel("V")
    left.set_xlim(-0.2, 2.5)
    left.legend(loc="upper right")

    right.plot(freq / 1e9, level, color="C0")
    right.axhline(-10, color="0.6", linestyle="--")
    for bound in (3.1, 10.6):
        right.axvline(bound, color="0.6", linestyle=":")
    right.set_xlim(0, 15)
    right.set_ylim(-40, 2)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("dB from peak")

    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
