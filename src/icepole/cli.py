import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icepole")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-guard", help="guard rings of drawn cells")
    check.add_argument("gds", nargs="+")

    build = commands.add_parser("characterise", help="gm/id, noise and mismatch tables of the 5 V devices")
    build.add_argument("--out", default="build/tables")
    build.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    build.add_argument("--plots", action="store_true", help="also plot the typical tables into --out")

    lookup = commands.add_parser("lookup", help="one point of a device table")
    lookup.add_argument("kind")
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--temp", type=float, required=True)
    lookup.add_argument("--l", type=float, required=True)
    lookup.add_argument("--vgs", type=float, required=True)
    lookup.add_argument("--vds", type=float, required=True)
    lookup.add_argument("--vsb", type=float, default=0.0)
    lookup.add_argument("--tables", default="build/tables")

    commands.add_parser("hand", help="the folded-cascode document's worked example through the hand relations")

    size = commands.add_parser("size", help="size opamp to a specification and predict its rows at every corner")
    size.add_argument("spec")
    size.add_argument("--targets", default="specs/opamp.targets.toml")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", default="design/opamp.sizing.json")
    size.add_argument("--report", default="build/size/report.md")

    netlist = commands.add_parser("netlist", help="schematics and layout parameters of opamp from its sizing")
    netlist.add_argument("--sizing", default="design/opamp.sizing.json")
    netlist.add_argument("--cells", default="cells")
    netlist.add_argument("--params", default="layout/params")
    netlist.add_argument("--copies", default="benches/bias.copies.spice", help="the bias bench's copies of MB1 and MS2")
    netlist.add_argument("--hdl21", default="build/hdl21", help="folder of the Hdl21 generator and its netlist")
    netlist.add_argument("--hdl21-venv", default=".venv-hdl21")

    compare = commands.add_parser("check", help="every prediction of the sizing against the benches at every corner; "
                                                "with a name, one comparison alone")
    compare.add_argument("--sizing", default="design/opamp.sizing.json")
    compare.add_argument("--tables", default="build/tables")
    compare.add_argument("--build", default="build/signoff", help="folder of the sign-off command's bench runs")
    compare.add_argument("--root", default=".", help="the project's root, where signoff sim runs")
    compare.add_argument("--no-run", dest="run", action="store_false",
                         help="read the last runs of the benches instead of running them")
    compare.add_argument("--pending", default="signoff/pending",
                         help="pending list that must hold every disagreement and no other row of the hand check; "
                              "empty to skip")
    compare.add_argument("--out", default="build/check/check.md", help="report; the list goes beside it as .json")
    checks = compare.add_subparsers(dest="check")
    oppoint = checks.add_parser("oppoint", help="operating point at every corner against the sizing's predictions")
    oppoint.add_argument("--sizing", default="design/opamp.sizing.json")
    oppoint.add_argument("--run", default="build/signoff/opamp.sim.oppoint/spec/oppoint",
                         help="folder of the bench's run folders, one a corner")
    oppoint.add_argument("--out", default="build/check/oppoint.md", help="report; the list goes beside it as .json")
    bias = checks.add_parser("bias", help="reference current at every corner against the sizing, and at tt against "
                                          "MB1's probe")
    bias.add_argument("--sizing", default="design/opamp.sizing.json")
    bias.add_argument("--values", default="build/signoff/opamp.sim.bias/spec/values.csv",
                      help="values.csv of the bias bench's run")
    bias.add_argument("--run", default="build/signoff/opamp.sim.oppoint/spec/oppoint",
                      help="folder of the operating-point bench's run folders, one a corner")
    bias.add_argument("--out", default="build/check/bias.md", help="report; the list goes beside it as .json")

    causes = checks.add_parser("causes", help="each prediction taken to its bench in steps of the model's inputs, "
                                              "after icepole check has run the benches")
    causes.add_argument("--sizing", default="design/opamp.sizing.json")
    causes.add_argument("--tables", default="build/tables")
    causes.add_argument("--build", default="build/signoff", help="folder of the sign-off command's bench runs")
    causes.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    causes.add_argument("--out", default="build/check/causes.md", help="report; the figures go beside it as .json")

    args = parser.parse_args(argv)
    if args.command == "check-guard":
        from icepole.checks import guard
        return guard.main(args.gds)
    if args.command == "characterise":
        from icepole import characterise
        return characterise.main(args)
    if args.command == "lookup":
        from icepole import tables
        return tables.main(args)
    if args.command == "hand":
        from icepole import hand
        return hand.main()
    if args.command == "size":
        from icepole import size
        return size.main(args)
    if args.command == "netlist":
        from icepole import netlist
        return netlist.main(args)
    if args.command == "check" and args.check == "bias":
        from icepole import reference
        return reference.main(args)
    if args.command == "check" and args.check == "causes":
        from icepole import causes
        return causes.main(args)
    if args.command == "check" and args.check == "oppoint":
        from icepole import check
        return check.main(args)
    if args.command == "check":
        from icepole import handcheck
        return handcheck.main(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
