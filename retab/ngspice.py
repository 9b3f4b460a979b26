import os
import re
import shutil
import subprocess
from pathlib import Path

from . import KIT, RetabError, kit_folder

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|measure .* failed|"
                   r"unable to open|could not find", re.I)


def spiceinit(folder, kit=KIT):
    """The kit's start-up file beside a deck, with one ngspice thread."""
    source = kit_folder(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise RetabError(f"{source}: the kit's start-up file is missing")
    shutil.copy(source, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")


def figures(text, log="the log"):
    """{name: [values]} of the lines 'name = number' that print and meas write. A garbled value is an error."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        word = match[2].rstrip(",")
        if not re.fullmatch(NUMBER, word):
            raise RetabError(f"{log}: {match[1]} has no number ({line.strip()[:80]})")
        found.setdefault(match[1].lower(), []).append(float(word))
    return found


def once(found, name, log, what="the figure"):
    """The one value of name in {name: [values]}; a figure that is missing or printed twice is an error."""
    values = found.get(name, [])
    if len(values) != 1:
        raise RetabError(f"{log}: {what} {name} is printed {len(values)} times, not once")
    return values[0]


def version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError:
        raise RetabError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise RetabError("ngspice -v names no version")
    return match[1]


def batch(deck, folder, name="bench", kit=KIT):
    """Run one deck by batch ngspice in its own folder and give its output. Any error line or a non-zero exit fails the run."""
    if shutil.which("ngspice") is None:
        raise RetabError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": kit, "OMP_NUM_THREADS": "1"})
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        raise RetabError(f"{log}: ngspice failed ({errors[0] if errors else f'exit code {done.returncode}'})")
    return done.stdout


def run(deck, folder, name="bench", kit=KIT):
    """The figures that a deck prints, from one batch run."""
    return figures(batch(deck, folder, name, kit), Path(folder) / f"{name}.log")
