# Mismatch step of the stage design

import math
import statistics

import numpy
import pytest

from sumvane import cells, design, kit, spice
from sumvane.design import common, mismatch
from sumvane.design.mismatch import MismatchError, Spread

SIZES = cells.StageSizes(w_n=1.045, l_n=0.13, w_centre=1.13, l_centre=0.13,
                         w_p=0.15, l_p=0.195, w_tail=1.455, l_tail=1.0)
LIMIT = kit.Levels(1.20).high_zero
BOUND_200 = mismatch.sigma_bound(1.0, 200)


def spread(sigmas, corner="typ_1p20V_25C", count=200, sigma=0.02):
    """A spread whose headroom is the given multiple of its bound on sigma."""
    bound = mismatch.sigma_bound(sigma, count)
    return Spread(corner, count, LIMIT - sigmas * bound, sigma, LIMIT)


# Confidence bound, worked by hand

def test_bound_against_chi_square_tables():
    print("upper end of the 95% interval of sigma at 30 and 200 samples")
    # chi-square 2.5% points: 16.047 at 29 and 161.826 at 199 degrees of freedom
    assert mismatch.sigma_bound(1.0, 30) == pytest.approx(math.sqrt(29 / 16.047), rel=2e-3)
    assert mismatch.sigma_bound(1.0, 200) == pytest.approx(math.sqrt(199 / 161.826), rel=1e-3)
    assert mismatch.sigma_bound(0.02, 200) == pytest.approx(0.02 * BOUND_200)


def test_bound_needs_two_samples():
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.sigma_bound(0.01, 1)
    with pytest.raises(MismatchError, match="two or more"):
        Spread.of("typ_1p20V_25C", [0.8], LIMIT)


def test_headroom_just_either_side_of_three_sigma():
    print("headroom 0.1% either side of three times the bound")
    assert spread(3 * 1.001).passes
    assert not spread(3 * 0.999).passes


def test_plain_sigma_passes_but_bound_fails():
    print("headroom of 3.1 sample sigmas, under 3 bounds at 200 samples")
    sigma = 0.02
    case = Spread("typ_1p20V_25C", 200, LIMIT - 3.1 * sigma, sigma, LIMIT)
    assert case.headroom >= 3 * case.sigma
    assert not case.passes


def test_fewer_samples_than_the_step_takes():
    print("199 samples with a wide headroom")
    assert not spread(10, count=199).passes
    assert spread(10, count=200).passes


def test_spread_of_samples():
    zeros = [0.80, 0.78, 0.82, 0.79, 0.81]
    case = Spread.of("typ_1p20V_25C", zeros, LIMIT)
    assert case.mean == pytest.approx(0.80)
    assert case.sigma == pytest.approx(statistics.stdev(zeros))
    assert case.headroom == pytest.approx(LIMIT - 0.80)


# Ladder search with a stand-in judge

def ladder_judge(answer, hard="slow_1p08V_m40C"):
    """Every corner passes from the answer step on; before it, the hard corner fails."""
    calls = []

    def judge(corner, sizes):
        calls.append((corner, sizes.w_tail))
        step = next(index for index, step in enumerate(mismatch.LADDER)
                    if math.isclose(sizes.w_tail, cells.topology.snap(SIZES.w_tail * step[1])))
        passing = step >= answer or corner != hard
        return spread(3.5 if passing else 2.5, corner)

    return judge, calls


def test_search_takes_the_least_passing_step():
    print("answer at the third step of the ladder")
    judge, calls = ladder_judge(2)
    step, sizes, tried = mismatch.search(SIZES, judge)
    assert step == mismatch.LADDER[2]
    assert sizes == mismatch.scale(SIZES, mismatch.LADDER[2])
    assert [len(spreads) for _, spreads in tried] == [1, 1, 4]
    assert calls[0][0] == "slow_1p08V_m40C"


def test_search_answer_on_the_last_step():
    judge, _ = ladder_judge(len(mismatch.LADDER) - 1)
    step, _, _ = mismatch.search(SIZES, judge)
    assert step == mismatch.LADDER[-1]


def test_search_answer_past_the_ladder_fails():
    print("answer one step past the largest scale")
    judge, _ = ladder_judge(len(mismatch.LADDER))
    with pytest.raises(MismatchError, match="no step of the mismatch ladder up to loads x6.25 and tail x2.5") as error:
        mismatch.search(SIZES, judge)
    assert "slow_1p08V_m40C" in str(error.value)


@pytest.mark.parametrize("hard", ["slow_1p08V_m40C", "fast_1p32V_m40C"])
def test_search_fails_on_any_corner(hard):
    print(f"{hard} never passes")
    judge, _ = ladder_judge(len(mismatch.LADDER), hard)
    with pytest.raises(MismatchError, match=hard):
        mismatch.search(SIZES, judge)


def test_scale_keeps_the_switches():
    scaled = mismatch.scale(SIZES, (4.0, 2.0))
    assert (scaled.w_p, scaled.l_p, scaled.w_tail, scaled.l_tail) == (0.6, 0.78, 2.91, 2.0)
    assert (scaled.w_n, scaled.l_n, scaled.w_centre, scaled.l_centre) == (1.045, 0.13, 1.13, 0.13)


def test_final_check_names_the_worst_corner_in_both_orders(monkeypatch):
    print("two failing corners, worst first and last")
    weak = spread(2.9, "slow_1p08V_125C")
    weaker = spread(2.1, "slow_1p08V_m40C")
    good = spread(3.5, "typ_1p20V_25C")
    for order in ([weaker, weak, good], [good, weak, weaker]):
        results = iter(order + [good])
        monkeypatch.setattr(mismatch, "spread", lambda *arguments, **keywords: next(results))
        monkeypatch.setattr(mismatch, "split", lambda *arguments, **keywords: [])
        monkeypatch.setattr(mismatch, "delay", lambda *arguments, **keywords: 1e-10)
        step = mismatch.MismatchStep(base=SIZES)
        with pytest.raises(MismatchError, match="slow_1p08V_m40C is 2.10 sigma"):
            mismatch.confirm_mismatch(step, SIZES, 0.4, "unused")


# Decks and their output

def test_mask_keeps_the_named_devices():
    text = mismatch.masked(common.standin(SIZES), {"XLOAD"})
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert not lines["XLOAD"].endswith("mm_ok=0")
    for name in ("XUPPER", "XLOWER", "XTAIL"):
        assert lines[name].endswith("mm_ok=0")
    assert "mm_ok" not in lines["BLOOP"]
    assert mismatch.masked(common.standin(SIZES), None) == common.standin(SIZES)


def test_every_group_names_a_device():
    cell = cells.build("pfscl_buf_1", SIZES)
    names = {line.split()[0] for line in (cell.spice() + common.standin(SIZES)).splitlines() if line.startswith("X")}
    grouped = [name for _, keep in mismatch.groups(cell) for name in keep]
    assert sorted(grouped) == sorted(names)


def test_output_without_its_figures_fails():
    print("a sample log with one figure missing, and one garbled")
    with pytest.raises(spice.SpiceError, match="zero2"):
        mismatch.read_zeros("zero0 = 0.79\nzero1 = 0.80\n", 3)
    with pytest.raises(spice.SpiceError, match="zero1"):
        mismatch.read_zeros("zero0 = 0.79\nzero1 = 0.8O\n", 2)
    assert mismatch.read_zeros("zero0 = 7.9e-01\nzero1 = 0.80\n", 2) == [0.79, 0.80]


def test_delay_refuses_a_crossing_before_its_trigger(monkeypatch):
    print("a fall delay of -1 ps and one of +1 ps")
    level = design.levels(kit.TYPICAL, 0.4)
    for fall, passes in (("-1e-12", False), ("1e-12", True)):
        monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: f"rise_delay = 1.5e-10\nfall_delay = {fall}\n")
        if passes:
            assert mismatch.delay(kit.TYPICAL, SIZES, level, "unused") == pytest.approx((1.5e-10 + 1e-12) / 2)
        else:
            with pytest.raises(MismatchError, match="fall delay"):
                mismatch.delay(kit.TYPICAL, SIZES, level, "unused")
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: "rise_delay = 1.5e-10\n")
    with pytest.raises(spice.SpiceError, match="fall_delay"):
        mismatch.delay(kit.TYPICAL, SIZES, level, "unused")


# Against a second simulation

def single_sample(corner, sizes, level, seed, folder):
    """One buffer and its bias in a process of its own, as sign-off runs a sample."""
    deck = mismatch.sample_deck(corner, sizes, level, 1, seed)
    return mismatch.read_zeros(spice.run(deck, folder, name="single"), 1)[0]


def test_sigma_against_single_sample_runs(tmp_path):
    print("200 batched samples against 100 one-sample processes on other seeds, typical corner")
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    sizes = mismatch.scale(SIZES, (4.0, 2.0))
    batched = mismatch.spread(corner, sizes, level, tmp_path / "batched")
    singles = [single_sample(corner, sizes, level, 20000 + seed, tmp_path / f"single{seed}") for seed in range(100)]
    other = Spread.of(corner.name, singles, level.high_zero)
    print(f"batched sigma {batched.sigma * 1e3:.2f} mV, single {other.sigma * 1e3:.2f} mV; "
          f"means {batched.mean:.4f} V and {other.mean:.4f} V")
    spread_of_difference = batched.sigma * math.sqrt(1 / (2 * 199) + 1 / (2 * 99))
    assert abs(batched.sigma - other.sigma) <= 3 * spread_of_difference
    assert abs(batched.mean - other.mean) <= 3 * batched.sigma * math.sqrt(1 / 200 + 1 / 100)


def test_groups_add_in_quadrature(tmp_path):
    print("split by device group against the total at loads x4 and tail x2, typical corner")
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    sizes = mismatch.scale(SIZES, (4.0, 2.0))
    count = mismatch.SPLIT_SAMPLES
    total = mismatch.spread(corner, sizes, level, tmp_path / "total", count, mismatch.SPLIT_SEED).sigma
    groups = mismatch.split(corner, sizes, level, tmp_path / "split")
    squares = sum(sigma ** 2 for _, sigma in groups)
    print(f"total {total * 1e3:.2f} mV, root sum of squares {math.sqrt(squares) * 1e3:.2f} mV")
    for name, sigma in groups:
        print(f"  {name}: {sigma * 1e3:.2f} mV")

    # each variance estimate from n samples has a relative spread of sqrt(2 / (n - 1))
    spread_of_difference = math.sqrt(2 / (count - 1)) * math.sqrt(sum(sigma ** 4 for _, sigma in groups) + total ** 4)
    assert abs(squares - total ** 2) <= 3 * spread_of_difference


def test_delay_against_waveform(tmp_path):
    print("fan-out-4 delay of the step against crossings read in Python from a second run")
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    reported = mismatch.delay(corner, SIZES, level, tmp_path / "measured")

    # rerun the deck at a finer step, writing the waveforms instead of measuring
    deck = mismatch.delay_deck(corner, SIZES, level)
    control = deck.index(".control")
    deck = deck[:control] + "\n".join([".control", "tran 0.5p 7n", "wrdata wave.txt v(a) v(x)", ".endc", ".end", ""])
    spice.run(deck, tmp_path / "waveform", name="waveform")
    data = numpy.loadtxt(tmp_path / "waveform" / "wave.txt")
    time, driven, output = data[:, 0], data[:, 1], data[:, 3]
    middle = level.vdd - level.swing / 2

    def crossing(wave, rising):
        after = time > 0.5e-9
        above = wave > middle
        edges = numpy.nonzero(after[1:] & (above[1:] != above[:-1]) & (above[1:] == rising))[0]
        index = edges[0]
        return numpy.interp(middle, *((wave[index:index + 2], time[index:index + 2]) if rising
                                      else (wave[index:index + 2][::-1], time[index:index + 2][::-1])))

    rise = crossing(output, True) - crossing(driven, True)
    fall = crossing(output, False) - crossing(driven, False)
    print(f"reported {reported * 1e12:.1f} ps, from the waveform rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    assert rise > 0 and fall > 0
    assert reported == pytest.approx((rise + fall) / 2, abs=2e-12)
