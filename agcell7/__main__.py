import argparse
import shutil
import sys
import time
from pathlib import Path

from agcell7 import library, netlist, views
from agcell7.magic import LayoutError

VIEWS = (("netlist", "*.spice"), ("lef", "*.lef"), ("lib", "*.lib"), ("verilog", "*.v"))


def build(arguments):
    start = time.monotonic()
    build_dir = Path(arguments.build)
    netlist.netlist_all(library.CELLS, ".", build_dir / "netlist", workers=arguments.workers,
                        build_dir=build_dir)
    netlisted = time.monotonic()
    built, _ = views.build_all(".", library.CELLS, build_dir, build_dir / "lef", arguments.workers)
    done = time.monotonic()
    count = len(built)
    print(f"views: {count} xschem runs in {netlisted - start:.1f} s, "
          f"{count} layouts, {count} Magic runs, {count} marker checks and {count + 1} LEF in "
          f"{done - netlisted:.1f} s")
    return 0


def update(arguments):
    """Copy the views just built over the committed ones."""
    build_dir = Path(arguments.build)
    for folder, pattern in VIEWS:
        built = sorted((build_dir / folder).glob(pattern))
        if not built:
            raise LayoutError(f"nothing built in {build_dir / folder}; run the views first")
        for path in Path(folder).glob(pattern):
            path.unlink()
        for path in built:
            shutil.copy2(path, Path(folder) / path.name)
        print(f"{folder}/: {len(built)} files")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agcell7")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=2)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("views", help="netlists, layouts, GDS and LEF of every cell into build/")
    commands.add_parser("update", help="copy the built netlists, LEF, Liberty and Verilog over the committed ones")
    arguments = parser.parse_args(argv)
    action = {"views": build, "update": update}[arguments.command]
    try:
        return action(arguments)
    except (LayoutError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
