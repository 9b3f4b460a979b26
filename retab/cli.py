import argparse
import sys
from pathlib import Path

from . import ROOT, RetabError, netlist, results, sizing, spec


def _netlist(args):
    for path in netlist.build(Path(args.out), Path(args.sizing)):
        print(f"wrote {path}")


def _layout(args):
    from . import layout

    for path in layout.build(Path(args.out), Path(args.sizing)):
        print(f"wrote {path}")


def _spec(args):
    table = spec.load(Path(args.table))
    found = spec.differences(table)
    for line in found:
        print(f"differs: {line}")
    if found:
        raise RetabError(f"{args.table}: {len(found)} differences from the locked limits and the sign-off configuration")
    print(f"{args.table}: {len(table['rows'])} locked rows and {len(table['own_rows'])} own rows agree")


def _results(args):
    found = results.rows(args.folder)
    if not args.rst:
        print(results.text(found), end="")
        return
    path = Path(args.rst)
    path.write_text(results.rst(found, results.report(args.folder)))
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="retab")
    commands = parser.add_subparsers(dest="command", required=True)
    # Both write into build/ unless told otherwise; `make views` renders the committed views.
    for name, function, out in (("netlist", _netlist, netlist.BUILT), ("layout", _layout, ROOT / "build" / "gds")):
        command = commands.add_parser(name)
        command.add_argument("--out", default=str(out))
        command.add_argument("--sizing", default=str(sizing.SIZING))
        command.set_defaults(function=function)
    command = commands.add_parser("spec")
    command.add_argument("--table", default=str(spec.SPEC))
    command.set_defaults(function=_spec)
    command = commands.add_parser("results")
    command.add_argument("folder", help="a folder that signoff run or signoff sim wrote, such as build/signoff/driver")
    command.add_argument("--rst", help="write the results section for doc/ here instead of printing the rows")
    command.set_defaults(function=_results)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except RetabError as error:
        print(f"retab: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
