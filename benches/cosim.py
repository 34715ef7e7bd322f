import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gonatra.measure import (  # noqa: E402
    WaveformError, check_operating_point, column, out_pulses, owners, read_waveforms, rising_edges,
    window_levels)

BYTE = "10110010"
CLOCK = 5e-9
SLOT_CLOCKS = 2


def slot_errors(starts, pulses, bits, slot):
    # pulses in each symbol's early and late slot
    ends = starts + 2 * slot
    owner = owners(pulses, starts, ends)
    late = pulses >= starts[np.maximum(owner, 0)] + slot
    counts = np.zeros((len(bits), 2), dtype=int)
    np.add.at(counts, (owner[owner >= 0], late[owner >= 0].astype(int)), 1)
    expected = np.array([[bit, 0] for bit in bits])
    wrong = np.any(counts != expected, axis=1)
    return int(wrong.sum() + np.sum(owner < 0))


def measure(time, ck, out, start, bits, vdd, slot=SLOT_CLOCKS * CLOCK, band=None):
    starts = rising_edges(time, start, vdd / 2)
    if len(starts) != len(bits):
        raise WaveformError(f"{len(starts)} symbols started, not {len(bits)}")
    if np.any(np.diff(starts) < 2 * slot * 0.99):
        raise WaveformError("symbols start closer together than one symbol")
    if time[-1] < starts[-1] + 2 * slot:
        raise WaveformError(f"the record ends {(time[-1] - starts[-1]) * 1e9:.2f} ns after the last symbol's start")

    # the byte is sent in band 1, so BAND must stay low throughout
    if band is not None and np.max(band) > vdd / 2:
        raise WaveformError(f"BAND reaches {np.max(band):.3f} V during a band 1 byte")

    pulses = out_pulses(time, out)
    return {
        "slot_errors": slot_errors(starts, pulses, bits, slot),
        "pulses": len(pulses),
        "vpp_min": window_levels(time, ck, out, vdd).vpp_min,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/cosim.py",
        description="Slot errors of the macro's output for one OOK byte sent by the modulation logic")
    parser.add_argument("waveforms", type=Path, nargs="?", help="default $SIGNOFF_DIR/cosim.dat")
    parser.add_argument("--byte", default=BYTE, help=f"bits sent, first bit first (default {BYTE})")
    parser.add_argument("--vdd", type=float, help="supply in volts, default $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)

    if len(arguments.byte) == 0 or set(arguments.byte) - {"0", "1"}:
        parser.error(f"--byte {arguments.byte!r} is not a string of 0 and 1")
    bits = [int(bit) for bit in arguments.byte]

    directory = os.environ.get("SIGNOFF_DIR")
    path = arguments.waveforms
    if path is None:
        if not directory:
            parser.error("no file given and SIGNOFF_DIR is not set")
        path = Path(directory) / "cosim.dat"

    vdd = arguments.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("no --vdd given and SIGNOFF_VDD is not a number")
    if not vdd > 0:
        parser.error(f"VDD is {vdd:g} V")

    try:
        if directory:
            check_operating_point(Path(directory) / "run.log")
        time, columns = read_waveforms(path)
        figures = measure(time, column(columns, "v(ck)"), column(columns, "v(out)"),
                          column(columns, "v(start)"), bits, vdd, band=column(columns, "v(band)"))
    except (OSError, WaveformError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
