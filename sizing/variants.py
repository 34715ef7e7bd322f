import re
import shutil
import subprocess
from pathlib import Path

import common

COPIED = ("cells", "benches", "signoff", "gonatra", "layout")
PYTHON = "build/venv/bin/python"
DRAWN = ("gon_core", "gon_fcap", "gon_bsw")
CONFIG = "signoff/gonatra.toml"


def project_copy(name, edits, drawn=DRAWN):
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

    # the drawn cells follow the copy's netlists; kit devices come from the project's cache
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "gds" / "devices").symlink_to(common.ROOT / "build" / "gds" / "devices")
    for cell in drawn:
        drawn = subprocess.run([str(common.ROOT / PYTHON), f"layout/{cell}.py", f"build/gds/{cell}.gds"],
                               cwd=folder, capture_output=True, text=True)
        if drawn.returncode != 0:
            raise common.RunError(f"{name}: the layout script of {cell} failed: {drawn.stderr.strip()[-300:]}")
    return folder


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def figures(folder, bench, corner):
    # signoff's summary line stops after 30 figures, so they are read from the run's own logs
    run = folder / "build" / "signoff" / f"gonatra.sim.{bench}" / "spec" / bench / corner
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if path.exists():
            values.update((key, float(value)) for key, value in FIGURE.findall(path.read_text(errors="replace")))
    if not (run / "post.log").exists() or "vpp" not in values and bench == "pulse":
        raise common.RunError(f"{bench} at {corner} left no figures in {run}")
    return values


def simulate(folder, bench, corner):
    result = subprocess.run(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.{corner}.log").write_text(log)
    try:
        return figures(folder, bench, corner)
    except common.RunError as error:
        raise common.RunError(f"{folder.name}: {error} (exit {result.returncode})") from None


def replace_one(pattern, replacement):
    def edit(text):
        changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise common.RunError(f"{pattern} matched {count} lines, not one")
        return changed
    return edit
