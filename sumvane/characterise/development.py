# Sequential cells on their schematics, while the layouts are drawn

import argparse
import pickle
import sys
import time
from pathlib import Path

from .. import cli, kit, views
from . import CORNERS, CharacteriseError, characterise, liberty, library, sequential
from .decks import BIAS

FOLDER = Path("build") / "characterise" / "development"
COMMAND = "python -m sumvane.characterise.development"
SOURCE = "the schematics, for development only"


def netlists(names):
    """Schematics of the named cells from this build, and pfscl_bias as extracted where it is."""
    found = {name: views.built(f"cells/{name}.spice") for name in names}
    extracted = Path("build") / "characterise" / "extracted" / f"{BIAS}.spice"
    found[BIAS] = extracted if extracted.is_file() else views.built(f"cells/{BIAS}.spice")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Liberty of cells from their schematics, "
                                     f"written under {FOLDER} and never into lib")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    kit.kit_dir()
    names = [BIAS, *[name for name in arguments.cells if name != BIAS]]
    corners = arguments.corner or list(CORNERS)
    cells = cli.library_cells(names)
    started = time.monotonic()
    try:
        figures, bias = characterise(cells, corners, netlists(names), folder=FOLDER / "runs",
                                     workers=arguments.workers, log=cli.log)
        # keep the figures, so that the writers can be run again without the runs
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / "figures.pickle").write_bytes(pickle.dumps((figures, bias)))
        # the drawn areas where this build's LEF has them, else none
        lef = views.built("lef/sumvane_pfscl.lef")
        areas = library.areas(lef) if lef.is_file() else {}
        areas = {name: areas.get(name, 0.0) for name in names}
        for corner_name in corners:
            found = library.cells(names, figures[corner_name], bias[corner_name], areas)
            path = liberty.write(kit.corner(corner_name), found, FOLDER / "lib", sequential.CONSTRAINT_SLEWS_NS,
                                 source=SOURCE, command=COMMAND)
            cli.log(f"wrote {path}")
    except (CharacteriseError, library.LibraryError) as error:
        sys.exit(f"sumvane: {error}")
    cli.log(f"characterised {', '.join(names)} at {', '.join(corners)} from schematics in "
            f"{time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
