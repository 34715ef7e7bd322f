import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "gon_top.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "gon_top_use.sch"
MACRO = ROOT / "cells" / "gon_top.spice"

# the labels of tests/cases/gon_top_use.sch
NETS = {"CK": "ck_in", "BAND": "band_sel", "OUT": "rf_out", "VDD": "vdd_a", "VSS": "vss_a"}

# xschem exits 10 when its check reports an error, and here the inputs are reported as undriven
# nodes because only labels drive them. Any other status or error fails the test.
UNDRIVEN = "undriven node"


def macro_pins():
    for line in MACRO.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gon_top"]:
            return words[2:]
    raise AssertionError(f"no .subckt gon_top in {MACRO}")


def netlist(folder, library):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the path"

    # own home and working folder, so that no user or project xschemrc is read
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    (home / ".xschem" / "xschemrc").write_text(
        f"set XSCHEM_LIBRARY_PATH \"{library}:${{XSCHEM_SHAREDIR}}/xschem_library\"\n")
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)

    out = folder / "netlist"
    out.mkdir()
    log = folder / "xschem.log"
    command = [xschem, "-n", "-s", "-q", "-x", "-l", str(log), "-o", str(out),
               "--netlist_filename", "use.spice", "--tcl", "set undo_type memory", str(SCHEMATIC)]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("xschem did not finish within 120 s")

    path = out / "use.spice"
    text = path.read_text() if path.exists() else ""
    report = log.read_text() if log.exists() else ""
    shown = (f"xschem exited {run.returncode}\nstdout:\n{run.stdout}\nstderr:\n{run.stderr}\n"
             f"log:\n{report or '(none)'}\nnetlist:\n{text or '(none)'}")
    errors = [line for line in report.splitlines() if line.startswith("Error")]
    accepted = run.returncode == 0 or (run.returncode == 10 and errors and
                                       all(UNDRIVEN in line for line in errors))
    lines = [line.split() for line in text.splitlines()]
    instances = [words for words in lines if len(words) > 1 and words[0][0] in "xX" and words[-1] == "gon_top"]
    assert accepted and len(instances) == 1, shown
    return instances[0][1:-1]


def assert_pin_order(nets):
    expected = [NETS[pin] for pin in macro_pins()]
    assert nets == expected, f"gon_top's nets {nets}, in the macro's pin order {expected}"


def test_pins_match_the_macro():
    assert macro_pins() == ["CK", "BAND", "OUT", "VDD", "VSS"]
    pins = re.findall(r"^B 5 .*\{name=(\S+) ", SYMBOL.read_text(), re.MULTILINE)
    assert sorted(pins) == sorted(NETS)


def test_instance_line_in_pin_order(tmp_path):
    assert_pin_order(netlist(tmp_path, SYMBOL.parent))


def test_swapped_pins_are_refused(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    numbers = {}
    for name in ("CK", "BAND"):
        found = re.search(rf"name={name} .*sim_pinnumber=(\d+)", SYMBOL.read_text())
        assert found, f"{name} has no sim_pinnumber"
        numbers[name] = found.group(1)

    swapped = []
    for line in SYMBOL.read_text().splitlines(keepends=True):
        if line.startswith("B 5 ") and "name=CK " in line:
            line = line.replace(f"sim_pinnumber={numbers['CK']}", f"sim_pinnumber={numbers['BAND']}")
        elif line.startswith("B 5 ") and "name=BAND " in line:
            line = line.replace(f"sim_pinnumber={numbers['BAND']}", f"sim_pinnumber={numbers['CK']}")
        swapped.append(line)
    (library / SYMBOL.name).write_text("".join(swapped))

    nets = netlist(tmp_path, library)
    assert sorted(nets) == sorted(NETS.values())
    with pytest.raises(AssertionError):
        assert_pin_order(nets)
