# The design procedure

from dataclasses import dataclass, field, fields, replace
from pathlib import Path

from .. import kit
from ..cells.bias import BiasSizes
from ..cells.topology import StageSizes
from . import mismatch
from .centre import bound_centre, choose_centre
from .common import DesignError, levels
from .equations import L_MIN, Equations, check_inputs, predicted_gain, predicted_margin, size_stage
from .loads import check_load, measure_loads
from .tail import TAIL_CORNER, TAIL_LENGTH, TAIL_RANGE, TailStep, size_tail


@dataclass(frozen=True)
class Prediction:
    corner: str
    swing: float
    i_ss: float
    gain: float
    margin: float


def predict(fit, sizes, v_swing):
    """Swing, I_SS, gain and noise margin that the fit and the equations give at one corner."""
    level = levels(kit.corner(fit.corner), v_swing)
    i_ss = level.swing / fit.load_resistance(sizes.w_p, sizes.l_p)
    gain = predicted_gain(fit.k_n, sizes.w_n * 1e-6, sizes.l_n * 1e-6, i_ss, level.swing)
    margin = predicted_margin(level.swing, gain) if gain is not None else None
    return Prediction(fit.corner, level.swing, i_ss, gain, margin)


@dataclass
class Design:
    """The procedure's result; sizes stays None when it stops before M3 is chosen."""

    equations: Equations
    sizes: StageSizes = None
    bias: BiasSizes = None
    start: StageSizes = None
    tail: TailStep = None
    bounds: list = field(default_factory=list)
    window: tuple = None
    loads: list = field(default_factory=list)
    loads_equations: list = field(default_factory=list)
    predictions: list = field(default_factory=list)
    refusal: str = ""
    load_shortfalls: list = field(default_factory=list)
    mismatch: object = None
    committed: str = ""


def refuse(result, error):
    result.refusal = str(error)
    return DesignError(str(error), result)


def start(fits, i_ss=20e-6, noise_margin=0.10, gain=2.0, kit_name=kit.KIT, folder="build/design"):
    """Equations, tail step and centre window: the sizes that the mismatch search starts from."""
    kit.kit_dir(kit_name)
    check_inputs(noise_margin, gain)
    missing = [corner.name for corner in kit.CORNERS if corner.name not in fits]
    if missing:
        raise DesignError(f"no device fit for {', '.join(missing)}")
    folder = Path(folder)

    # size from the equations at the typical corner
    print("sizing from equations 32 to 37", flush=True)
    equations = size_stage(fits[kit.TYPICAL.name], i_ss, noise_margin, gain)
    sizes = StageSizes(
        w_n=equations.w_n, l_n=equations.l_n, w_centre=equations.w_n, l_centre=L_MIN,
        w_p=equations.w_p, l_p=equations.l_p, w_tail=TAIL_RANGE[1], l_tail=TAIL_LENGTH,
    )
    result = Design(equations=equations, bias=BiasSizes())

    # size the tail
    print(f"sizing the tail at {TAIL_CORNER}", flush=True)
    result.tail = size_tail(sizes, equations.v_swing, folder / "tail")
    sizes = replace(sizes, w_tail=result.tail.w)

    # bound the centre transistor at the sizes of the equations
    try:
        result.bounds, result.window = bound_centre(sizes, equations.v_swing, folder)
    except DesignError as error:
        raise refuse(result, error) from None
    result.start = replace(sizes, w_centre=choose_centre(*result.window))
    return result


def finish(result, fits, folder):
    """Predictions at the final sizes, and the load headroom there and at the sizes of the equations."""
    v_swing = result.equations.v_swing
    result.predictions = [predict(fits[corner.name], result.sizes, v_swing) for corner in kit.CORNERS]
    result.loads = measure_loads(result.sizes, v_swing, folder, "load")
    result.loads_equations = measure_loads(result.start, v_swing, folder, "load_equations")
    result.load_shortfalls = check_load(result.loads)
    return result


def design(fits, i_ss=20e-6, noise_margin=0.10, gain=2.0, kit_name=kit.KIT, folder="build/design"):
    """The whole procedure with the mismatch search (make size)."""
    folder = Path(folder)
    result = start(fits, i_ss, noise_margin, gain, kit_name, folder)
    sizes, v_swing = result.start, result.equations.v_swing

    # scale loads and tail against mismatch; bound the centre transistor again at each passing step's
    # sizes and check them on other seeds, and go on up the ladder where that check misses
    rejected, confirmed = [], {}

    def accept(step, stage, bias, tail):
        trial = mismatch.MismatchStep(base=sizes, step=step, sizes=stage, bias=bias, tail=tail)
        bounds, window = bound_centre(stage, v_swing, folder, bias)
        final = replace(stage, w_centre=choose_centre(*window))
        name = "_".join(f"{part:g}" for part in step)
        try:
            mismatch.confirm_mismatch(trial, final, v_swing, folder / "mismatch" / f"step_{name}")
        except mismatch.FinalSpreadError as error:
            print(f"final check turns the step down: {error}", flush=True)
            rejected.append((trial, str(error)))
            return False
        except mismatch.MismatchError as error:
            error.step = trial
            raise
        confirmed.update(trial=trial, bounds=bounds, window=window)
        return True

    try:
        found = mismatch.size_for_mismatch(sizes, v_swing, folder / "mismatch", accept=accept)
    except (DesignError, mismatch.MismatchError) as error:
        step = getattr(error, "step", None) or mismatch.MismatchStep(base=sizes)
        step.rejected = rejected
        result.mismatch = step
        if step.sizes is not None:
            result.sizes, result.bias = step.sizes, step.bias
            result.predictions = [predict(fits[corner.name], step.sizes, v_swing) for corner in kit.CORNERS]
        raise refuse(result, error) from None
    trial = confirmed["trial"]
    trial.tried, trial.amplifier, trial.rejected = found.tried, found.amplifier, rejected
    result.mismatch, result.sizes, result.bias = trial, trial.sizes, trial.bias
    result.bounds, result.window = confirmed["bounds"], confirmed["window"]
    return finish(result, fits, folder)


def differences(found, committed):
    return [f"{item.name} {getattr(found, item.name):g} against {getattr(committed, item.name):g} um"
            for item in fields(StageSizes) if getattr(found, item.name) != getattr(committed, item.name)]


def rebuild(fits, committed, i_ss=20e-6, noise_margin=0.10, gain=2.0, kit_name=kit.KIT, folder="build/design"):
    """The cheap steps again, checked against the sizes that the committed search started from,
    and the committed sizes with their predictions and load headroom."""
    revision, started, stage, bias = committed
    result = start(fits, i_ss, noise_margin, gain, kit_name, folder)
    changed = differences(result.start, started)
    if changed:
        raise refuse(result, "the fit and the equations now give other starting sizes than the committed "
                             f"mismatch search (commit {revision}) started from: {'; '.join(changed)}. "
                             "Run make size again.")
    result.sizes, result.bias, result.committed = stage, bias, revision

    # bound the centre transistor again at the committed sizes, as the search did
    try:
        result.bounds, result.window = bound_centre(stage, result.equations.v_swing, folder, bias)
    except DesignError as error:
        raise refuse(result, error) from None
    centre = choose_centre(*result.window)
    if centre != stage.w_centre:
        raise refuse(result, f"the centre window at the committed sizes gives M3 = {centre:g} um, not the "
                             f"committed {stage.w_centre:g} um (commit {revision}). Run make size again.")
    return finish(result, fits, folder)
