import re
import shutil
import subprocess
from pathlib import Path

import common

COPIED = ("cells", "benches", "signoff", "gonatra", "layout")
LAYOUT = ("build/venv/bin/python", "layout/gon_core.py", "build/gds/gon_core.gds")
CONFIG = "signoff/gonatra.toml"


def project_copy(name, edits):
    # edits: {relative path: function of the file's text}
    folder = common.ROOT / "build" / "sizing" / "variants" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for part in COPIED:
        shutil.copytree(common.ROOT / part, folder / part)
    for path, edit in edits.items():
        target = folder / path
        target.write_text(edit(target.read_text()))

    # the drawn core follows the copy's netlists; kit devices come from the project's cache
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "gds" / "devices").symlink_to(common.ROOT / "build" / "gds" / "devices")
    drawn = subprocess.run([str(common.ROOT / LAYOUT[0]), *LAYOUT[1:]], cwd=folder, capture_output=True, text=True)
    if drawn.returncode != 0:
        raise common.RunError(f"{name}: the layout script failed: {drawn.stderr.strip()[-300:]}")
    return folder


def figures(log, bench, corner):
    # a missed row also exits 1, so the figures line is what shows that the run went through
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", log, re.MULTILINE)
    if not match:
        raise common.RunError(f"{bench} at {corner} printed no figures")
    if "=" not in match.group(1):
        raise common.RunError(f"{bench} at {corner}: {match.group(1)}")
    return {name: float(value) for name, value in (pair.split("=") for pair in match.group(1).split(", "))}


def simulate(folder, bench, corner):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.{corner}.log").write_text(log)
    try:
        return figures(log, bench, corner)
    except common.RunError as error:
        raise common.RunError(f"{folder.name}: {error} (exit {result.returncode})") from None


def replace_one(pattern, replacement):
    def edit(text):
        changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise common.RunError(f"{pattern} matched {count} lines, not one")
        return changed
    return edit
