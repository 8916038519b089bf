# ==============================================================================
# cli.py  Command line of the noatun sizing tool
# ==============================================================================

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

from noatun import design, pfd, schematic, xschem

VIEWS = (".sch", ".sym", ".spice")


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def views(arguments):
    sizing_input = design.load(arguments.design)
    sizes        = pfd.size(sizing_input)

    # Everything is generated in a scratch folder first, so that a failure
    # leaves the build and the committed copies untouched.
    with tempfile.TemporaryDirectory(prefix="noatun-") as scratch:
        scratch = Path(scratch)
        schematic.write(pfd.CELLS, sizes, sizing_input, scratch / "xschem")
        (scratch / "xschem" / "xschemrc").write_text(schematic.render_rcfile(sizing_input))
        (scratch / "sizes.json").write_text(json.dumps(sizes, indent=1) + "\n")

        names = [f"xschem/{cell.name}/{cell.name}{suffix}"
                 for cell in pfd.CELLS for suffix in VIEWS]
        for name in ["sizes.json", *names]:
            copy(scratch / name, Path(arguments.build) / name)

        if arguments.commit:
            for name in [*names, "xschem/xschemrc"]:
                copy(scratch / name, Path(arguments.commit) / Path(name).relative_to("xschem"))


def copy(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def parser():
    parser   = argparse.ArgumentParser(prog="noatun", description="Sizing tool of noatun-lock")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write sizes, schematics, symbols and netlists")
    command.add_argument("design", metavar="DESIGN.toml", help="sizing input")
    command.add_argument("--build", default="build", metavar="DIR",
                         help="build folder (default build)")
    command.add_argument("--commit", nargs="?", const="xschem", metavar="DIR",
                         help="also copy the views and an xschemrc to DIR (default xschem)")
    command.set_defaults(run=views)
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, xschem.XschemError) as error:
        print(f"noatun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
