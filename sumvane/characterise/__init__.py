# Characterisation of the library in ngspice

from .. import kit
from . import decks, liberty, library, logic, measure, sequential, tables
from .decks import BIAS, DeckError
from .library import LibraryError
from .liberty import LibertyError
from .run import FOLDER, CharacteriseError, characterise, workers_default
from .tables import LOADS_PF, SLEWS_NS, Point, RangeError

# The Liberty files of CI. The fast corner serves the hold check of the routed block
# and is written with --corner fast_1p32V_m40C until the block comes.
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def write(cells, corners, netlists, lef, target, folder=FOLDER, workers=None, config=decks.CONFIG, log=print):
    """Characterise the cells and write one Liberty file per corner into target."""
    figures, bias = characterise(cells, corners, netlists, folder=folder, workers=workers, config=config, log=log)
    try:
        areas = library.areas(lef)
        paths = []
        for corner_name in corners:
            corner = kit.corner(corner_name)
            found = library.cells([cell.name for cell in cells], figures[corner_name], bias[corner_name], areas)
            paths.append(liberty.write(corner, found, target, sequential.CONSTRAINT_SLEWS_NS))
    except LibraryError as error:
        raise CharacteriseError(str(error)) from None
    return paths
