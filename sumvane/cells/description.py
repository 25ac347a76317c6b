# Cells described in TOML

import tomllib
from pathlib import Path

from .topology import Cell, Join, Stage
from .stages import build


class DescriptionError(ValueError):
    pass


def load(path):
    """Read a cell description: name, ports, function, its stages left to right and their joins."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DescriptionError(f"cell description {path} cannot be read: {error}") from None
    try:
        stages = [Stage(item["name"], item["kind"], tuple(item["inputs"]), item["output"], item.get("suffix", ""))
                  for item in data["stage"]]
        joins = [Join(item["net"], item["from"], item["to"]) for item in data.get("join", [])]
        description = dict(name=data["name"], inputs=tuple(data["inputs"]), outputs=tuple(data["outputs"]),
                           function=dict(data.get("function", {})), stages=stages, joins=joins)
    except (KeyError, TypeError) as error:
        raise DescriptionError(f"cell description {path} lacks or garbles {error}") from None
    check(description, path)
    return description


def check(description, path):
    """Refuse joins that no stage drives or takes, and stages whose nodes would merge."""
    stages = {stage.name: stage for stage in description["stages"]}
    if len(stages) != len(description["stages"]):
        raise DescriptionError(f"{path}: two stages share a name")
    suffixes = [stage.suffix for stage in description["stages"]]
    if len(set(suffixes)) != len(suffixes):
        raise DescriptionError(f"{path}: two stages share the suffix of their node names")
    for join in description["joins"]:
        source, target = stages.get(join.source), stages.get(join.target)
        if source is None or target is None:
            raise DescriptionError(f"{path}: join {join.net} names a stage that is not described")
        if source.output != join.net or join.net not in target.inputs:
            raise DescriptionError(f"{path}: join {join.net} is not the output of {join.source} "
                                   f"and an input of {join.target}")


def cell(description, sizes):
    """The described cell with every stage at the fundamental stage's sizes."""
    result = Cell(name=description["name"], inputs=description["inputs"], outputs=description["outputs"],
                  function=description["function"], stages=list(description["stages"]),
                  joins=list(description["joins"]))
    for stage in result.stages:
        result.devices += build(stage, sizes)
    return result
