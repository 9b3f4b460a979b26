from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


class RetabError(Exception):
    """A fault in an input file or a run, said in one line that names the file."""
