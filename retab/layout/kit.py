import os
import sys
import tempfile

import klayout.db as db

from .. import KIT, RetabError, kit_folder

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# Magic and signoff read a net name from text on a metal's text purpose.
LABEL_PURPOSE = 25

# The kit's PCell modules each print this through KLayout's logger when they are imported. psutil only serves the
# library's process-name lookup, which the project does not use.
PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"


def library():
    """The kit's SG13_dev PCell library, registered with KLayout on first use."""
    if found := db.Library.library_by_name(LIBRARY):
        return found
    klayout = kit_folder() / "libs.tech" / "klayout"
    for place in (klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(place) not in sys.path:
            sys.path.append(str(place))
    try:
        _import_quietly()
    except ImportError as error:
        raise RetabError(f"$PDK_ROOT/{KIT}/libs.tech/klayout/python: cannot load the kit's PCells ({error})") from None
    if not (found := db.Library.library_by_name(LIBRARY)):
        raise RetabError(f"$PDK_ROOT/{KIT}/libs.tech/klayout/python: loading it did not register {LIBRARY}")
    return found


def _import_quietly():
    """Import the PCell library with its psutil warnings dropped and anything else it prints passed on.

    KLayout's logger writes to file descriptor 1 below Python, so the descriptor itself is caught.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    shared_tempdir = tempfile.tempdir

    # The library writes each PCell module, preprocessed, to NAME_pre.py in the temporary folder and deletes it
    # after the import, so two builds at once, as in signoff's fault runs, delete each other's files. Each import
    # therefore gets a temporary folder of its own.
    with tempfile.TemporaryFile(mode="w+") as caught, tempfile.TemporaryDirectory(prefix="retab-pcells-") as private:
        os.dup2(caught.fileno(), 1)
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared_tempdir
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            caught.seek(0)
            for line in caught.read().splitlines():
                if line.strip() != PSUTIL_WARNING:
                    print(line)


def um(nm):
    """A PCell parameter, which the kit's PCells take as a string in um."""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".") + "u"
