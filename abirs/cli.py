# ----------------------------------------------------------------------------
# cli.py   the abirs command
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from abirs.progress import say


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="abirs")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="netlists, layouts, extraction")
    build.add_argument("design", type=Path)

    loss = commands.add_parser("check-loss",
                               help="loss at 30 GHz on an extraction")
    loss.add_argument("--netlist", type=Path,
                      default=Path("build/pex/spdt_ka.spice"))
    loss.add_argument("--folder", type=Path,
                      default=Path("build/check-loss"))
    loss.add_argument("--corner", default="tt")
    loss.add_argument("--temp", type=float, default=27)

    straps = commands.add_parser("check-straps",
                                 help="S-parameter rows with the straps")
    straps.add_argument("--build", type=Path, default=Path("build"))
    straps.add_argument("--pending", type=Path,
                        default=Path("signoff/pending"))
    straps.add_argument("--jobs", type=int, help="default: the cores given")

    run = commands.add_parser("bench", help="one bench on an extraction")
    run.add_argument("name", help="sp_through, sp_isolate, p1db, switching")
    run.add_argument("--netlist", type=Path,
                     default=Path("build/pex/spdt_ka.spice"))
    run.add_argument("--folder", type=Path, help="default build/bench/NAME")
    run.add_argument("--corner", default="tt")
    run.add_argument("--temp", type=float, default=27)
    run.add_argument("--vdd", type=float, default=1.2)
    run.add_argument("--param", action="append", default=[],
                     metavar="NAME=VALUE", help="a .param of the deck")
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        from abirs import design
        from abirs.build import build as run_build
        start = time.monotonic()
        try:
            run_build(arguments.design, say=say)
            cells = list(design.load(arguments.design))
        except Exception as error:
            print(f"abirs build: error: {error}", file=sys.stderr)
            return 2
        say(f"abirs build {arguments.design}: {', '.join(cells)} built and "
            f"extracted in {time.monotonic() - start:.0f} s")
    elif arguments.command == "check-loss":
        from abirs.bench import check_loss
        try:
            passed, line = check_loss(arguments.netlist, arguments.folder,
                                      arguments.corner, arguments.temp)
        except Exception as error:
            print(f"check-loss: error: {error}", file=sys.stderr)
            return 2
        print(line)
        return 0 if passed else 1
    elif arguments.command == "check-straps":
        from abirs.strap_check import check
        start = time.monotonic()
        try:
            passed, lines = check(arguments.build,
                                  pending=arguments.pending,
                                  jobs=arguments.jobs, say=say)
        except Exception as error:
            print(f"check-straps: error: {error}", file=sys.stderr)
            return 2
        missed = sum("missed at" in line for line in lines)
        say(f"check-straps: {missed} rows missed, "
            f"{time.monotonic() - start:.0f} s")
        if not passed:
            say("check-straps: FAIL")
        elif any(line.endswith("(listed)") for line in lines):
            say("check-straps: OPEN, every miss is on the pending list")
        else:
            say("check-straps: PASS")
        return 0 if passed else 1
    elif arguments.command == "bench":
        from abirs import bench
        from abirs.post.command import print_figures
        folder = arguments.folder or Path("build/bench") / arguments.name
        try:
            params = dict(_assignment(text) for text in arguments.param)
            found = bench.run(arguments.name, arguments.netlist, folder,
                              arguments.corner, arguments.temp,
                              arguments.vdd, params)
        except Exception as error:
            print(f"abirs bench: error: {error}", file=sys.stderr)
            return 2
        print_figures(found)
    return 0


def _assignment(text: str) -> tuple[str, str]:
    name, equals, value = text.partition("=")
    if not equals or not name.strip() or not value.strip():
        raise ValueError(f"--param {text!r} is not NAME=VALUE")
    return name.strip(), value.strip()


if __name__ == "__main__":
    sys.exit(main())
