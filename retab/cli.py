import argparse
import sys
from pathlib import Path

from . import KIT, ROOT, RetabError, netlist, relative, results, sizing, spec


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


def _corners(args):
    print(",".join(spec.corner_names(args.configuration)))


def _results(args):
    if args.by_corner:
        found, corners, table = results.by_corner(args.folder)
        plain = "".join(f"{corner} " + " ".join(f"{name}={results.figure(table[name][corner])}" for name in table) + "\n"
                        for corner in corners) + results.text([row for row in found if row.name in table])
        section = lambda: results.corner_rst(found, corners, table, args.folder, args.command, args.commit)
    else:
        found = results.rows(args.folder, cell=args.cell)
        plain = results.text(found)
        section = lambda: results.rst(found, results.report(args.folder), cell=args.cell)
    if not args.rst:
        print(plain, end="")
        return
    path = Path(args.rst)
    path.write_text(section())
    print(f"wrote {path}")


def _wiring(args):
    from . import wiring

    print(wiring.text(wiring.report(Path(args.netlist), args.nets)), end="")


def _pending(args):
    from . import pending

    run = pending.load(Path(args.report), Path(args.tests))
    judged = pending.judge(run, Path(args.list))
    print(pending.text(judged), end="")
    errors = [judgement.error(Path(args.list)) for judgement in judged if not judgement.agrees]
    for error in errors:
        print(f"error: {error}")
    if errors:
        raise RetabError(f"{relative(args.list)}: {len(errors)} of {len(judged)} judged keys disagree with {args.report}")
    print(f"{relative(args.list)}: all {len(judged)} judged keys agree with {args.report} and {args.tests}")


def _tables(args):
    from . import plots, tables

    grid = tables.GRIDS[args.grid]
    index = tables.sweep(Path(args.out), grid, args.workers, args.kit)
    print(f"wrote the {index['grid']} tables into {args.out} in {index['seconds']} s with {index['workers']} workers")
    for path in plots.gm_id(tables.TableSet(Path(args.out), args.kit), Path(args.plots or Path(args.out) / "plots")):
        print(f"wrote {path}")


def _lookup(args):
    from . import tables

    table = tables.TableSet(Path(args.tables), args.kit).table(args.kind, *tables.corner_of(args.corner))
    conditions = (args.l, args.vds, args.vsb, args.width)
    if args.gm_id is not None:
        found = table.at_gm_id(args.gm_id, *conditions)
    else:
        found = {"vgs": args.vgs}
        found |= {name: table.value(name, args.l, args.vgs, args.vds, args.vsb, args.width)
                  for name in tables.QUANTITIES + tables.DERIVED}
    for name, value in found.items():
        print(f"{name:6s} {value:12.5g} {tables.UNITS[name]}")


def _estimate(args):
    from .models import buffer, presyn

    model = buffer if args.cell == "buffer" else presyn
    out = Path(args.out or model.OUT).resolve()
    record = Path(args.record or out / "records.jsonl")
    corners = args.corners.split(",") if args.corners is not None else None
    configuration = Path(args.configuration) if args.configuration else None
    if args.cell == "buffer":
        found = buffer.run(Path(args.sizing), Path(args.tables), out, record, args.workers, args.kit, corners=corners,
                           configuration=configuration)
        keys = buffer.SUMMARY if args.summary else None
    else:
        tau_cl = None if args.tau_cl is None else args.tau_cl * 1e-9
        found = presyn.run(Path(args.sizing), Path(args.tables), out, record, args.workers, tau_cl, args.kit,
                           corners=corners, configuration=configuration)
        keys = presyn.SUMMARY if args.summary else None
    print(model.text(found), end="")
    if args.rst:
        Path(args.rst).write_text(model.rst(found, keys=keys, commit=args.commit))
        print(f"wrote {args.rst}")


def main(argv=None):
    from . import pending, tables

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
    command = commands.add_parser("corners", help="the corner names of a signoff configuration, for signoff sim --corner")
    command.add_argument("configuration", help="a signoff configuration, such as signoff/crossings.toml")
    command.set_defaults(function=_corners)
    command = commands.add_parser("results")
    command.add_argument("folder", help="a folder that signoff run or signoff sim wrote, such as build/signoff/driver")
    command.add_argument("--rst", help="write the results section for doc/ here instead of printing the rows")
    command.add_argument("--by-corner", action="store_true", help="every row's value at each corner, with a statistic over samples at its corner")
    command.add_argument("--command", default="signoff sim", help="the command that wrote the folder, for the --rst text")
    command.add_argument("--commit", help="with --by-corner: the commit of the tree that wrote the folder, for the --rst text")
    command.add_argument("--cell", help="only the rows of this cell, with its layout figures and the faults aimed at them")
    command.set_defaults(function=_results)
    command = commands.add_parser("wiring", help="the wiring capacitance of nets in an extracted netlist")
    command.add_argument("netlist", help="a netlist that signoff extracted, such as build/signoff/driver/netlists/retab_presyn.spice")
    command.add_argument("nets", nargs="+")
    command.set_defaults(function=_wiring)
    command = commands.add_parser("pending", help="the pending list against the report of a sign-off run and the JUnit "
                                                  "report of the tests")
    command.add_argument("--report", default=str(pending.REPORT), help="signoff's report.json")
    command.add_argument("--tests", default=str(pending.JUNIT), help="the JUnit XML report of the pytest run")
    command.add_argument("--list", default=str(pending.PENDING), help="the pending list")
    command.set_defaults(function=_pending)
    command = commands.add_parser("tables", help="sweep the kit's thick-oxide devices into gm/ID tables")
    command.add_argument("--out", default=str(ROOT / "build" / "tables"))
    command.add_argument("--grid", choices=tuple(tables.GRIDS), default="full",
                         help="full, the full axes at the sign-off processes tt, ss and ff only, or short, one corner and coarse steps")
    command.add_argument("--workers", type=int, help="parallel ngspice runs, the number of cores unless given")
    command.add_argument("--kit", default=KIT)
    command.add_argument("--plots", help="folder of the gm/ID plots, OUT/plots unless given")
    command.set_defaults(function=_tables)
    command = commands.add_parser("lookup", help="one point of a gm/ID table, at a VGS or at a gm/ID")
    command.add_argument("kind", choices=("nmos", "pmos"))
    command.add_argument("--corner", default="tt_27")
    command.add_argument("--l", type=float, required=True, help="length in um")
    command.add_argument("--width", type=float, required=True, help="finger width in um")
    command.add_argument("--vds", type=float, required=True)
    command.add_argument("--vsb", type=float, default=0.0)
    point = command.add_mutually_exclusive_group(required=True)
    point.add_argument("--vgs", type=float)
    point.add_argument("--gm-id", type=float)
    command.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    command.add_argument("--kit", default=KIT)
    command.set_defaults(function=_lookup)
    command = commands.add_parser("estimate", help="hand estimates of a cell beside fresh runs of its bench at every corner")
    command.add_argument("cell", choices=("presyn", "buffer"))
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    command.add_argument("--out", help="run folders and the written netlist, build/estimate or build/estimate_buffer unless given")
    command.add_argument("--record", help="JSON Lines file to which every run is appended, OUT/records.jsonl unless given")
    command.add_argument("--workers", type=int, help="parallel ngspice runs, the number of cores unless given")
    command.add_argument("--tau-cl", type=float,
                         help="presyn only: closed-loop time constant of the follower in ns at every corner, zero "
                              "for the bench's ideal follower; the buffer model's at each corner unless given")
    command.add_argument("--corners", help="comma-separated corners of the specification or the configuration, all unless given")
    command.add_argument("--configuration", help="a signoff configuration whose corners are run, such as signoff/crossings.toml")
    command.add_argument("--rst", help="also write the table for doc/ here")
    command.add_argument("--summary", action="store_true", help="compare only the model's summary figures in the --rst table")
    command.add_argument("--commit", help="the commit of the tree that ran, named in the --rst table")
    command.add_argument("--kit", default=KIT)
    command.set_defaults(function=_estimate)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except RetabError as error:
        print(f"retab: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
