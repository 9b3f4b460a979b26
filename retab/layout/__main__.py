import sys

from .. import ROOT, RetabError
from . import build

try:
    for path in build(ROOT / "build" / "gds"):
        print(f"wrote {path.relative_to(ROOT)}")
except RetabError as error:
    print(f"retab: {error}", file=sys.stderr)
    sys.exit(1)
