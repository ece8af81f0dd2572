import argparse
import sys

from icepole.checks import guard


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icepole")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check-guard", help="guard rings of drawn cells")
    check.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "check-guard":
        return guard.main(args.gds)
    return 2


if __name__ == "__main__":
    sys.exit(main())
