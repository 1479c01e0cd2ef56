# ----------------------------------------------------------------------------
# command.py   command line shared by the post scripts
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path


def print_figures(found: dict[str, float]) -> None:
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


def main(prog: str, description: str, measure, errors: tuple,
         argv: list[str] | None = None,
         states: tuple[str, ...] = ()) -> int:
    """Measure a run folder ($SIGNOFF_DIR by default) and print its
    figures; print nothing on stdout when the measurement fails."""
    parser = argparse.ArgumentParser(prog=f"python -m {prog}",
                                     description=description)
    if states:
        parser.add_argument("state", choices=states)
    parser.add_argument("--folder", type=Path,
                        default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if arguments.folder is None:
        print(f"{prog}: no run folder (give --folder or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        found = (measure(arguments.folder, arguments.state) if states
                 else measure(arguments.folder))
    except errors as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0
