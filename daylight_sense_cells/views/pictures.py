"""Pictures of the signed-off cells."""

import argparse
import subprocess
import sys
from pathlib import Path

from daylight_sense_cells.build import listed_cells

SCRIPT = Path(__file__).with_name("picture_klayout.py")

# Largest picture that is committed, in bytes
MOST_BYTES = 200_000


def draw(gds, png):
    """Draw one layout into a PNG with KLayout; raise RuntimeError when it fails."""
    if not Path(gds).is_file():
        raise RuntimeError(f"missing layout {gds}")
    png.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"png={png}"],
                          capture_output=True, text=True)
    if done.returncode or not png.is_file():
        raise RuntimeError(f"klayout drew no picture of {gds}: {done.stderr.strip() or done.stdout.strip()}")
    size = png.stat().st_size
    if size > MOST_BYTES:
        raise RuntimeError(f"{png} has {size} bytes, over the {MOST_BYTES} allowed")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a picture of every listed cell.")
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--out", default="doc/images")
    args = parser.parse_args(argv)
    cells = listed_cells(args.config)
    for cell in cells:
        size = draw(args.gds.format(cell=cell), Path(args.out) / f"{cell}.png")
        print(f"drew {cell}: {size} bytes")
    print(f"{len(cells)} pictures drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
