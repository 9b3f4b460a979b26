import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


class RetabError(Exception):
    """A fault in an input file or a run, said in one line that names the file."""


def kit_folder(kit=KIT):
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "", kit)
    if not root or not folder.is_dir():
        raise RetabError(f"{folder}: no such kit; set PDK_ROOT to the folder that holds {kit}")
    return folder


def relative(path):
    """A path under the repository as the repository names it, and any other path as it is."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
