# Generated views

import shutil
from pathlib import Path

BUILT = Path("build/views")

# Committed paths of the generated views, {cell} once for each library cell.
# The build writes each one to the same path under BUILT.
GENERATED = (
    "cells/{cell}.spice",
    "verilog/{cell}.v",
    "lef/sumvane_pfscl.lef",
    "doc/devices.rst",
    "doc/design.rst",
    "benches/bias_loads.spice",
    "doc/bias_loop.rst",
    "lib/sumvane_pfscl_typ_1p20V_25C.lib",
    "lib/sumvane_pfscl_slow_1p08V_125C.lib",
)


class ViewError(RuntimeError):
    pass


def built(committed):
    """Where the build writes the view committed at the given path."""
    return BUILT / committed


def views(names):
    """(committed, built) paths of every generated view of the given cells."""
    pairs = []
    for pattern in GENERATED:
        paths = [pattern.format(cell=name) for name in names] if "{cell}" in pattern else [pattern]
        pairs += [(Path(path), built(path)) for path in paths]
    return pairs


def commit(names):
    """Copy every built view over its committed copy; copy nothing if one is missing."""
    pairs = views(names)

    # check every built view before copying any
    missing = [str(source) for _, source in pairs if not source.is_file()]
    if missing:
        raise ViewError(f"built view missing: {', '.join(missing)}; run 'make views' first")

    # copy over the committed views
    for target, source in pairs:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return [target for target, _ in pairs]
