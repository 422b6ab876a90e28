import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uccelldecks")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="draw the cells and write their GDS and LEF")
    build.add_argument("--cells", default="core", help="core, next, all or cell names separated by commas")
    build.add_argument("--out", default="build", help="folder for GDS, .mag and logs")

    check = commands.add_parser("check", help="run a deck")
    check.add_argument("deck", choices=["domains", "access"])
    check.add_argument("rest", nargs=argparse.REMAINDER)

    from uccelldecks.sweep import command as sweep
    sweep.add_arguments(commands.add_parser("sweep", help="sweep the typical VDDL on the extracted cells and pick it"))

    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    if args.command == "build":
        from uccelldecks.layout.build import build_cells
        return build_cells(args.cells, args.out)
    if args.command == "sweep":
        return sweep.main(args, argv)
    if args.deck == "domains":
        from uccelldecks.decks import domains
        return domains.main(args.rest)
    if args.deck == "access":
        from uccelldecks.layout import access
        return access.main(args.rest)
    return 2


if __name__ == "__main__":
    sys.exit(main())
