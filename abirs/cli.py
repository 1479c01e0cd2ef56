# ----------------------------------------------------------------------------
# cli.py   the abirs command
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="abirs")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="netlists, layouts, extraction")
    build.add_argument("design", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        from abirs.build import build as run_build
        try:
            for line in run_build(arguments.design):
                print(line)
        except Exception as error:
            print(f"abirs build: error: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
