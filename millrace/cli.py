# -----------------------------------------------------------------------------
# cli.py                         The millrace command
# -----------------------------------------------------------------------------

import argparse
import sys

from . import MillraceError


def _tables(args):
    from . import tables
    if args.if_stale:
        problems = tables.stale_tables(args.out)
        if not problems:
            print(f"tables: every table in {args.out} is complete")
            return
        print(f"tables: building every table in {args.out} again, as {len(problems)} are missing or stale "
              f"(first: {problems[0]})")
    tables.build_tables(args.out, jobs=args.jobs)


def _annotate(args):
    from . import annotate
    annotate.run(check=args.check)


def _size(args):
    from . import optimize
    paths = dict(config=args.config, settings_path=args.settings, sizes_path=args.sizes, folder=args.tables)
    if args.check:
        optimize.check(**paths)
    elif args.reach is not None:
        optimize.reach(args.reach, report_path=args.report or optimize.REACH_FILE, **paths)
    else:
        optimize.size(generations=args.generations, report_path=args.report or optimize.REPORT_FILE, **paths)


def _datasheet(args):
    from . import datasheet
    if args.action == "prepare":
        cells = datasheet.prepare()
        print(f"datasheet: corner files and cell netlists in build/datasheet; laid out: {', '.join(cells)}")
    elif args.action == "short":
        path = datasheet.short_datasheet()
        print(f"datasheet: short form in {path.relative_to(datasheet.ROOT)}")
    elif args.action == "write":
        from . import sheet
        if args.short:
            sheet.run_command(short=True, datasheet_path=datasheet.SHORT / "rx_frontend.yaml",
                              runs_folder=datasheet.SHORT / "runs")
        else:
            sheet.run_command()
    elif args.action == "symbols":
        datasheet.symbols(check=args.check)
        print("datasheet: primitive symbols " + ("agree with the cells' symbols" if args.check else "written"))


def parser():
    top = argparse.ArgumentParser(prog="millrace", description="Sizing tool for the SKY130 receiver front end")
    commands = top.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")
    tables.add_argument("--out", default="build/gmid", help="table folder (default build/gmid)")
    tables.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    tables.add_argument("--if-stale", action="store_true",
                        help="build only when a table is missing, damaged or of another grid")
    tables.set_defaults(run=_tables)

    annotate = commands.add_parser("annotate", help="write the sizes into the schematics, the layout dictionary "
                                                    "and the bench parameter files")
    annotate.add_argument("--check", action="store_true", help="leave the schematics as they are and fail where one differs from the sizes file")
    annotate.set_defaults(run=_annotate)

    size = commands.add_parser("size", help="size the front end for least area and write the sizes file")
    size.add_argument("--check", action="store_true",
                      help="evaluate the committed sizes at every corner and compare their recorded predictions")
    size.add_argument("--generations", type=int, default=None,
                      help="generations of the search (default: design/sizing.toml)")
    size.add_argument("--config", default="signoff/rx_frontend.toml",
                      help="sign-off configuration that includes the limits (default signoff/rx_frontend.toml)")
    size.add_argument("--settings", default="design/sizing.toml", help="sizing settings (default design/sizing.toml)")
    size.add_argument("--sizes", default="design/rx_frontend.sizes.toml",
                      help="sizes file, read for the fixed devices and written (default design/rx_frontend.sizes.toml)")
    size.add_argument("--tables", default="build/gmid", help="table folder (default build/gmid)")
    size.add_argument("--report", default=None,
                      help="report (default build/size/report.md, with --reach build/size/reach.md)")
    size.add_argument("--reach", type=float, default=None, metavar="LOW",
                      help="find the highest zt_max_code limit from LOW dBOhm up that the search holds with the gain "
                           "range, by bisection to 0.25 dB; writes build/size/reach.md and leaves the sizes file")
    size.set_defaults(run=_size)

    sheet = commands.add_parser("datasheet", help="inputs of the CACE datasheet and its document")
    sheet.add_argument("action", choices=["prepare", "symbols", "short", "write"],
                       help="prepare: corner files and cell netlists under build/datasheet; "
                            "symbols: primitive symbols of the cells below the DUT in cace/templates; "
                            "short: the short form of the datasheet for CI under build/datasheet/short; "
                            "write: read the CACE run in build/datasheet/runs and write doc/datasheet")
    sheet.add_argument("--check", action="store_true", help="with symbols: compare, and fail where one differs")
    sheet.add_argument("--short", action="store_true",
                       help="with write: judge the short form's run and write no document")
    sheet.set_defaults(run=_datasheet)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MillraceError as error:
        print(f"millrace: {error}", file=sys.stderr)
        from .optimize import CheckFailed
        return 1 if isinstance(error, CheckFailed) else 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
