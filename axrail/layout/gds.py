import argparse
import importlib.util
import sys
import time
from pathlib import Path


def load(path):
    spec = importlib.util.spec_from_file_location(f"axrail_layout_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return getattr(module, path.stem)


def write_mirrored(source, target):
    """The cell reflected about a vertical line through its middle, under the same name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    boundary = layout.layer(189, 4)
    width = top.bbox_per_layer(boundary).right
    top.transform(db.Trans(db.Trans.M90, width, 0))
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.layout.gds")
    parser.add_argument("out", type=Path, help="folder for NAME.gds")
    parser.add_argument("sources", nargs="+", type=Path, help="layout sources, views/layout/NAME.py")
    args = parser.parse_args(argv)

    # One process imports gdsfactory once for every cell
    start = time.monotonic()
    import gdsfactory  # noqa: F401
    import ihp

    # gdsfactory would otherwise take the PDK environment variable, which names another kit on this machine
    ihp.PDK.activate()
    print(f"axrail.layout.gds: imports took {time.monotonic() - start:.1f} s")

    args.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for path in args.sources:
        target = args.out / f"{path.stem}.gds"
        reflected = args.out / "mirrored" / f"{path.stem}.gds"
        target.unlink(missing_ok=True)
        reflected.unlink(missing_ok=True)
        try:
            component = load(path)()
            component.write_gds(target)
            write_mirrored(target, reflected)
        except Exception as error:  # a broken source stops its own cell only
            print(f"axrail.layout.gds: {path}: {error}", file=sys.stderr)
            target.unlink(missing_ok=True)
            reflected.unlink(missing_ok=True)
            failed += 1
            continue
        print(f"axrail.layout.gds: {target}")
    print(f"axrail.layout.gds: {len(args.sources) - failed} cells in {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
