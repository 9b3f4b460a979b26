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
