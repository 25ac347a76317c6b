#!/usr/bin/env python3
# Output levels of pfscl_buf_1 under mismatch

import argparse
import json
import statistics
import sys
from pathlib import Path

from sumvane import cells, design, kit, spice

SAMPLES = 30


def deck(cell, sizes, corner, seed):
    levels = kit.Levels(corner.vdd)
    return "\n".join([
        f"zero level under mismatch, seed {seed}",
        f".options seed={seed}",
        cell.spice(),
        f"VSUPPLY VDD 0 {corner.vdd}",

        # stand-in bias with its own devices, apart from the cell's
        design.bias_lines(sizes, levels),

        # one buffer at each drive level
        f"VZERO AZ 0 {levels.high_zero}",
        f"VONE AO 0 {levels.low_one}",
        "XZERO AZ XZ VBN VDD 0 pfscl_buf_1",
        "XONE AO XO VBN VDD 0 pfscl_buf_1",
        spice.header(corner, mismatch=True),
        ".control", "op", "let zero = v(xz)", "let one = v(xo)", "print zero one", ".endc", ".end", "",
    ])


def summary(zeros, ones, levels):
    """Figures of the samples; the worst 0 is the highest and the worst 1 the lowest."""
    if len(zeros) < 2 or len(zeros) != len(ones):
        raise ValueError(f"need two or more samples of each level, got {len(zeros)} and {len(ones)}")
    mean, sigma = statistics.mean(zeros), statistics.stdev(zeros)
    return {
        "zero_mean_v": round(mean, 4),
        "zero_sigma_mv": round(sigma * 1e3, 1),
        "zero_worst_v": round(max(zeros), 4),
        "zero_headroom_sigmas": round((levels.high_zero - mean) / sigma, 2),
        "zero_misses": sum(value > levels.high_zero for value in zeros),
        "one_worst_v": round(min(ones), 4),
        "one_misses": sum(value < levels.low_one for value in ones),
        "highest_zero_v": round(levels.high_zero, 4),
    }


def main():
    parser = argparse.ArgumentParser(description="Output levels of pfscl_buf_1 under mismatch at the typical corner.")
    parser.add_argument("--sizes", default="build/design/sizes.json")
    parser.add_argument("--folder", default="build/benches/zero_level_mismatch")
    arguments = parser.parse_args()

    sizes = cells.StageSizes(**json.loads(Path(arguments.sizes).read_text()))
    cell = cells.build("pfscl_buf_1", sizes)
    corner = kit.TYPICAL
    levels = kit.Levels(corner.vdd)

    # run each seed in its own ngspice process, since mismatch is drawn once per run
    zeros, ones = [], []
    for seed in range(1, SAMPLES + 1):
        values = spice.figures(spice.run(deck(cell, sizes, corner, seed), arguments.folder), ["zero", "one"])
        zeros.append(values["zero"])
        ones.append(values["one"])
        print(f"seed {seed:2d}: zero {values['zero']:.4f} V, one {values['one']:.4f} V", flush=True)

    for name, value in summary(zeros, ones, levels).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
