# Mismatch step of the stage design

import dataclasses
import math
import statistics
from types import SimpleNamespace

import numpy
import pytest

from rst_tables import tables
from sumvane import cells, design, kit, spice
from sumvane.cells.bias import BiasSizes
from sumvane.design import mismatch, report
from sumvane.layout import bias as layout_bias
from sumvane.layout.template import LayoutError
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
    with pytest.raises(MismatchError, match="no step of the mismatch ladder up to loads x6.25, tail x2.5") as error:
        mismatch.search(SIZES, judge)
    assert "slow_1p08V_m40C" in str(error.value)


def test_search_refusal_gives_its_figures_in_volts_and_millivolts():
    print("refusal of a ladder whose hard corner holds 2.5 bounds of a 20 mV sigma")
    judge, _ = ladder_judge(len(mismatch.LADDER))
    with pytest.raises(MismatchError) as error:
        mismatch.search(SIZES, judge)

    # by hand: the bound is 20 mV x sqrt(199 / 161.826) = 22.179 mV, and the mean sits 2.5 bounds
    # under the highest 0 of 0.8600 V, at 0.8046 V
    message = str(error.value)
    print(f"  {message}")
    assert "with a sigma bound of 22.2 mV (2.50 sigma, 200 samples)" in message
    assert "the mean is 0.8046 V against 0.8600 V" in message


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


def stub_final(monkeypatch, cells_in_order, ratio=1.0, amplifier=0.001):
    """Stub every simulation of the final check; the cell's own spreads come in the given order."""
    results = iter(cells_in_order)
    small = Spread("any", 200, 0.0, 0.002, 1.0, -0.01, 0.01, 0.0)
    point = mismatch.Nominal("any", 0.5, 0.0, -10.0)

    def share(corner, sizes, bias_sizes, level, slope, folder, count=200, seed=0, keep=None):
        sigma = amplifier if keep else 0.002
        return mismatch.BiasShare(replace_spread(small, corner.name, sigma), sigma / 10.0 / ratio, slope)

    monkeypatch.setattr(mismatch, "nominal", lambda *arguments, **keywords: point)
    monkeypatch.setattr(mismatch, "cell_spread", lambda *arguments, **keywords: next(results))
    monkeypatch.setattr(mismatch, "bias_share", share)
    monkeypatch.setattr(mismatch, "bias_samples", lambda *arguments, **keywords: [(0.7, 0.5), (0.71, 0.5), (0.69, 0.5)])
    monkeypatch.setattr(mismatch, "split", lambda *arguments, **keywords: [])
    monkeypatch.setattr(mismatch, "delay", lambda *arguments, **keywords: 1e-10)


def replace_spread(spread, corner, sigma):
    return Spread(corner, spread.count, spread.mean, sigma, spread.limit, spread.lowest, spread.highest, spread.skew)


def final_step():
    return mismatch.MismatchStep(base=SIZES, bias=BiasSizes())


def test_final_check_names_the_worst_corner_in_both_orders(monkeypatch):
    print("two failing corners, worst first and last")
    weak = spread(2.9, "slow_1p08V_125C")
    weaker = spread(2.1, "slow_1p08V_m40C")
    good = spread(3.5, "typ_1p20V_25C")
    for order in ([weaker, weak, good, good], [good, weak, good, weaker]):
        stub_final(monkeypatch, order)
        with pytest.raises(MismatchError, match="slow_1p08V_m40C is 2.0[0-9] sigma"):
            mismatch.confirm_mismatch(final_step(), SIZES, 0.4, "unused")


def test_final_check_refuses_shares_that_disagree(monkeypatch):
    print("bias share 1.35 times slope x VBN spread, then 0.72 times")
    good = spread(3.5)
    for ratio, passes in ((1.35, False), (1.25, True), (0.65, False), (0.75, True)):
        stub_final(monkeypatch, [good] * 4, ratio=ratio)
        if passes:
            mismatch.confirm_mismatch(final_step(), SIZES, 0.4, "unused")
        else:
            with pytest.raises(MismatchError, match="slope times the spread of VBN"):
                mismatch.confirm_mismatch(final_step(), SIZES, 0.4, "unused")


def test_final_check_refuses_a_large_amplifier_offset(monkeypatch):
    print("amplifier sigma just over and under a fifth of the cell's own variance")
    good = spread(3.5)
    limit = good.sigma * (mismatch.AMPLIFIER_SHARE ** 0.5)
    for sigma, passes in ((limit * 1.01, False), (limit * 0.99, True)):
        stub_final(monkeypatch, [good] * 4, amplifier=sigma)
        if passes:
            step = mismatch.confirm_mismatch(final_step(), SIZES, 0.4, "unused")
            assert step.amplifier_final.share == pytest.approx(0.99 ** 2 * mismatch.AMPLIFIER_SHARE)
        else:
            with pytest.raises(MismatchError, match="amplifier adds"):
                mismatch.confirm_mismatch(final_step(), SIZES, 0.4, "unused")


# The bias share and the total

def test_total_adds_the_bias_in_quadrature():
    print("own sigma 16 mV and bias sigma 12 mV give 20 mV; the bias moves the mean by 3 mV")
    own = Spread("slow_1p08V_m40C", 200, 0.70, 0.016, LIMIT)
    bias = Spread("slow_1p08V_m40C", 200, 0.705, 0.012, LIMIT)
    total = mismatch.Total(own, bias, 0.702)
    assert total.sigma == pytest.approx(0.020)
    assert total.mean == pytest.approx(0.703)
    assert total.bound == pytest.approx(0.020 * BOUND_200)
    assert total.count == 200


def test_total_just_either_side_of_three_sigma():
    print("headroom 0.1% either side of three times the combined bound")
    for factor, passes in ((1.001, True), (0.999, False)):
        bound = math.hypot(mismatch.sigma_bound(0.016, 200), mismatch.sigma_bound(0.012, 200))
        own = Spread("typ_1p20V_25C", 200, LIMIT - 3 * bound * factor, 0.016, LIMIT)
        bias = Spread("typ_1p20V_25C", 200, 0.7, 0.012, LIMIT)
        assert mismatch.Total(own, bias, 0.7).passes is passes


def test_total_without_the_bias_never_passes():
    print("a wide headroom whose bias share was not sampled, and a bias share of 199 samples")
    own = Spread("typ_1p20V_25C", 200, LIMIT - 0.2, 0.01, LIMIT)
    assert not mismatch.Total(own).passes
    short = Spread("typ_1p20V_25C", 199, 0.7, 0.01, LIMIT)
    assert not mismatch.Total(own, short, 0.7).passes


@pytest.mark.parametrize("ratio, agrees", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_share_agreement_either_side_of_its_limit(ratio, agrees):
    print(f"sampled share {ratio} times slope x VBN spread")
    sampled = Spread("slow_1p08V_m40C", 200, 0.7, 0.010 * ratio, LIMIT)
    share = mismatch.BiasShare(sampled, 0.001, -10.0)
    assert share.estimate == pytest.approx(0.010)
    assert share.agrees is agrees


def test_share_without_a_vbn_spread_disagrees():
    sampled = Spread("slow_1p08V_m40C", 200, 0.7, 0.01, LIMIT)
    with pytest.raises(MismatchError, match="ratio of inf"):
        mismatch.check_agreement(mismatch.BiasShare(sampled, 0.0, -10.0))


def test_skew_against_numpy_moments():
    print("skew of a long high tail, its mirror image, and a symmetric set")
    values = [0.70, 0.71, 0.72, 0.70, 0.69, 0.80, 0.71]
    data = numpy.array(values)
    count = len(values)
    moment2 = numpy.mean((data - data.mean()) ** 2)
    moment3 = numpy.mean((data - data.mean()) ** 3)
    expected = moment3 / moment2 ** 1.5 * math.sqrt(count * (count - 1)) / (count - 2)
    assert mismatch.skewness(values) == pytest.approx(expected)
    assert mismatch.skewness([-value for value in values]) == pytest.approx(-expected)
    assert mismatch.skewness([1.0, 2.0, 3.0]) == pytest.approx(0.0)
    with pytest.raises(MismatchError, match="three or more"):
        mismatch.skewness([1.0, 2.0])


# The amplifier

def stub_amplifier(monkeypatch, sigmas, margin=65.0):
    """Amplifier sigma by mirror factor, and a fixed phase margin."""
    def share(corner, sizes, bias_sizes, level, slope, folder, count=200, seed=0, keep=None):
        factor = round(mismatch.mirror_factor(bias_sizes), 2)
        return mismatch.BiasShare(Spread(corner.name, 200, 0.7, sigmas[factor], LIMIT), 0.001, slope)

    monkeypatch.setattr(mismatch, "bias_share", share)
    return lambda sizes, bias_sizes, folder: margin


def test_amplifier_takes_the_least_mirror_that_meets_its_share(monkeypatch):
    print("own sigma 20 mV: amplifier 10, 9.5 then 8.5 mV over the mirror ladder")
    margin = stub_amplifier(monkeypatch, {1.0: 0.010, 1.25: 0.0095, 1.5: 0.0085})
    sizes, trials = mismatch.size_amplifier(SIZES, BiasSizes(), 4, 0.020, -9.0, 0.4, "unused", margin=margin)
    assert mismatch.mirror_factor(sizes) == pytest.approx(1.5, rel=0.01)
    assert sizes.replicas == 4
    assert [trial.meets for trial in trials] == [False, False, True]
    assert trials[-1].phase_margin == 65.0


def test_amplifier_refused_when_its_mirrors_cost_the_phase_margin(monkeypatch):
    print("the mirrors that meet the share leave 59.9 degrees")
    margin = stub_amplifier(monkeypatch, {1.0: 0.010, 1.25: 0.0085, 1.5: 0.008}, margin=59.9)
    with pytest.raises(MismatchError, match="phase margin of 59.9 degrees"):
        mismatch.size_amplifier(SIZES, BiasSizes(), 4, 0.020, -9.0, 0.4, "unused", margin=margin)


def test_amplifier_refused_past_the_mirror_ladder(monkeypatch):
    margin = stub_amplifier(monkeypatch, {1.0: 0.010, 1.25: 0.0095, 1.5: 0.0093})
    with pytest.raises(MismatchError, match="no mirror area up to x1.5"):
        mismatch.size_amplifier(SIZES, BiasSizes(), 4, 0.020, -9.0, 0.4, "unused", margin=margin)


def test_search_moves_on_where_no_amplifier_serves(monkeypatch, tmp_path):
    print("one stack leaves too little phase margin, two stacks pass at the first step")
    own = Spread("any", 200, LIMIT - 0.1, 0.01, LIMIT)
    monkeypatch.setattr(mismatch, "fit_tail", lambda sizes, *arguments: SimpleNamespace(w=sizes.w_tail))
    monkeypatch.setattr(mismatch, "nominal", lambda corner, *arguments: mismatch.Nominal(corner.name, 0.5, 0.7, -9.0))
    monkeypatch.setattr(mismatch, "cell_spread", lambda corner, *arguments, **keywords: dataclasses.replace(
        own, corner=corner.name))
    monkeypatch.setattr(mismatch, "bias_share", lambda corner, *arguments, **keywords: mismatch.BiasShare(
        Spread(corner.name, 200, 0.7, 0.008, LIMIT), 0.0009, -9.0))

    def amplifier(sizes, bias_sizes, replicas, *arguments):
        trial = mismatch.AmplifierTrial(replicas, 1.0, 0.003, 0.01, 58.0 if replicas == 1 else 64.0)
        if replicas == 1:
            raise mismatch.AmplifierError("leave a phase margin of 58.0 degrees", [trial])
        return mismatch.mirrors(bias_sizes, 1.0, replicas), [trial]

    monkeypatch.setattr(mismatch, "size_amplifier", amplifier)
    step = mismatch.size_for_mismatch(SIZES, 0.4, tmp_path)
    assert step.step == (1.0, 1.0, 2) and step.bias.replicas == 2
    first = step.tried[0][1][0]
    assert step.tried[0][0] == (1.0, 1.0, 1) and not first.passes and "58.0 degrees" in first.reason
    assert [trial.replicas for trial in step.amplifier] == [1, 2]
    assert "no amplifier" in report.search_table(step)


def test_share_section_states_the_agreement_in_percent():
    print("bias share section with one corner: the limit of agreement as the page prints it")
    share = mismatch.BiasShare(Spread("slow_1p08V_m40C", 200, 0.7, 0.0110, LIMIT), 0.0010, -9.4)
    text = report.share_section(SimpleNamespace(shares={"slow_1p08V_m40C": share}))
    print(text)
    assert mismatch.AGREEMENT == 0.30
    assert "must agree within 30% at slow_1p08V_m40C" in " ".join(text.split())

    # 11.00 mV sampled against 9.40 V/V x 1.000 mV, a ratio of 1.170
    rows = tables(text.splitlines())[0]
    assert rows[1] == ["slow_1p08V_m40C", "-9.40", "1.000", "9.40", "11.00", "1.170"]


@pytest.mark.parametrize("factor", mismatch.MIRROR_SCALES)
def test_every_mirror_of_the_ladder_can_be_drawn(factor):
    print(f"layout plan of pfscl_bias with mirrors of x{factor:g} the area and 1, 2 and 4 stacks")
    for replicas in mismatch.REPLICAS:
        bias = cells.build("pfscl_bias", SIZES, mismatch.mirrors(BiasSizes(), factor, replicas))
        assert layout_bias.plan(bias).width > 0


def test_mirrors_past_the_ladder_do_not_fit():
    bias = cells.build("pfscl_bias", SIZES, mismatch.mirrors(BiasSizes(), 2.0, 2))
    with pytest.raises(LayoutError, match="MNM: a finger of 1130 nm rises past the ptap's reach"):
        layout_bias.plan(bias)


def test_mirrors_keep_their_ratio():
    scaled = mismatch.mirrors(BiasSizes(), 2.0, 2)
    base = BiasSizes()
    assert scaled.replicas == 2
    assert scaled.w_mirror_p / scaled.l_mirror_p == pytest.approx(base.w_mirror_p / base.l_mirror_p, rel=0.01)
    assert mismatch.mirror_factor(scaled) == pytest.approx(2.0, rel=0.01)
    assert (scaled.w_pair, scaled.l_pair) == (base.w_pair, base.l_pair)


# Decks and their output

def test_mask_keeps_the_named_devices():
    text = mismatch.masked(cells.build("pfscl_bias", SIZES).spice(), {"XMRL1", "XRDT"})
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert not lines["XMRL1"].endswith("mm_ok=0")
    assert not lines["XRDT"].endswith("mm_ok=0")
    for name in ("XMRL2", "XMRU1", "XMRT4", "XMIA", "XRDB"):
        assert lines[name].endswith("mm_ok=0")
    assert "mm_ok" not in lines[".subckt"]
    assert mismatch.masked(cells.build("pfscl_bias", SIZES).spice(), None) == cells.build("pfscl_bias", SIZES).spice()


def test_every_group_names_a_device():
    cell = cells.build("pfscl_buf_1", SIZES)
    names = {line.split()[0] for line in cell.spice().splitlines() if line.startswith("X")}
    grouped = [name for _, keep in mismatch.groups(cell) for name in keep]
    assert sorted(grouped) == sorted(names)


@pytest.mark.parametrize("replicas", [1, 4])
def test_every_bias_device_in_one_group(replicas):
    bias = cells.build("pfscl_bias", SIZES, BiasSizes(replicas=replicas))
    names = {f"X{device.name}" for device in bias.devices}
    grouped = [name for _, keep in mismatch.bias_groups(bias) for name in keep]
    assert sorted(grouped) == sorted(names)
    assert len([name for name in grouped if name.startswith("XMRT")]) == replicas
    assert mismatch.amplifier_lines(bias) == {"XMIA", "XMIB", "XMPA", "XMPB", "XMPC", "XMPD", "XMNM", "XMNO"}


def test_bias_device_of_no_group_fails():
    bias = cells.build("pfscl_bias", SIZES)
    bias.devices = [dataclasses.replace(device, role="spare") if device.name == "XMSK"[1:] else device
                    for device in bias.devices]
    with pytest.raises(MismatchError, match="XMSK fall in no bias group"):
        mismatch.bias_groups(bias)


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

# Floors under the sigma of the 0 level with mismatch on, at loads x4 and tail x2 (9.66 mV at the
# typical corner in a run of the test below at commit 05398e2), and under the sigma of a device
# group that holds a mismatched device
SIGMA_FLOOR = 5e-3
GROUP_FLOOR = 1e-5

def single_sample(corner, sizes, level, vbn, seed, folder):
    """One buffer on a VBN source in a process of its own."""
    deck = mismatch.cell_deck(corner, sizes, level, vbn, 1, seed)
    return mismatch.read_zeros(spice.run(deck, folder, name="single"), 1)[0]


def test_sigma_against_single_sample_runs(tmp_path):
    print("200 batched samples against 100 one-sample processes on other seeds, typical corner")
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    sizes = mismatch.scale(SIZES, (4.0, 2.0))
    vbn = mismatch.nominal(corner, sizes, BiasSizes(), level, tmp_path / "nominal").vbn
    batched = mismatch.cell_spread(corner, sizes, level, vbn, tmp_path / "batched")
    singles = [single_sample(corner, sizes, level, vbn, 20000 + seed, tmp_path / f"single{seed}")
               for seed in range(100)]
    other = Spread.of(corner.name, singles, level.high_zero)
    print(f"batched sigma {batched.sigma * 1e3:.2f} mV, single {other.sigma * 1e3:.2f} mV; "
          f"means {batched.mean:.4f} V and {other.mean:.4f} V")
    # Mismatch must be on in both: at these sizes sigma is near 10 mV, and a deck without it gives 0
    assert batched.sigma > SIGMA_FLOOR and other.sigma > SIGMA_FLOOR
    spread_of_difference = batched.sigma * math.sqrt(1 / (2 * 199) + 1 / (2 * 99))
    assert abs(batched.sigma - other.sigma) <= 3 * spread_of_difference
    assert abs(batched.mean - other.mean) <= 3 * batched.sigma * math.sqrt(1 / 200 + 1 / 100)


def test_groups_add_in_quadrature(tmp_path):
    print("split by device group against the gate's own and the bias cell's totals, typical corner")
    corner = kit.TYPICAL
    level = design.levels(corner, 0.4)
    sizes = mismatch.scale(SIZES, (4.0, 2.0))
    bias = BiasSizes()
    count = 60
    vbn = mismatch.nominal(corner, sizes, bias, level, tmp_path / "nominal").vbn
    own = mismatch.cell_spread(corner, sizes, level, vbn, tmp_path / "own", count, mismatch.SPLIT_SEED).sigma
    pairs = mismatch.bias_samples(corner, sizes, bias, level, count, mismatch.SPLIT_SEED, tmp_path / "bias")
    shared = statistics.stdev([zero for zero, _ in pairs])
    groups = mismatch.split(corner, sizes, bias, level, vbn, tmp_path / "split", count)
    assert len(groups) == 3 + len(mismatch.BIAS_GROUPS)
    for totals, names in ((own, [name for name, _ in groups if not name.startswith("bias cell")]),
                          (shared, [name for name, _ in groups if name.startswith("bias cell")])):
        sigmas = [sigma for name, sigma in groups if name in names]
        squares = sum(sigma ** 2 for sigma in sigmas)
        print(f"total {totals * 1e3:.2f} mV, root sum of squares {math.sqrt(squares) * 1e3:.2f} mV")
        for name in names:
            print(f"  {name}: {dict(groups)[name] * 1e3:.2f} mV")
        assert totals > 3e-3

        # Every group holds a mismatched device, so none may read 0. A group whose lines name no
        # device of the deck keeps no mismatch at all and reads 0 exactly. The least group here,
        # the amplifier's tail and start-up, read 0.07 mV in a run of this test at commit 05398e2.
        assert all(sigma > GROUP_FLOOR for sigma in sigmas)

        # Masking a device's mismatch changes the draws of the others, so the groups and the total
        # are independent sets of count samples. Each variance estimate from n samples then has a
        # relative spread of sqrt(2 / (n - 1)), and the spreads of independent estimates add in
        # quadrature. At 60 samples this allows about half the total variance, so the sum alone
        # would pass a group that reads 0; the floor above catches that.
        spread_of_difference = math.sqrt(2 / (count - 1)) * math.sqrt(sum(sigma ** 4 for sigma in sigmas) + totals ** 4)
        assert abs(squares - totals ** 2) <= 3 * spread_of_difference


def test_bias_share_against_slope_times_vbn_spread(tmp_path):
    print("bias share at slow_1p08V_m40C, 40 samples, against the slope from a DC step and the spread of VBN")
    corner = kit.corner("slow_1p08V_m40C")
    level = design.levels(corner, 0.4)
    sizes = mismatch.scale(SIZES, (4.0, 2.0))
    bias = BiasSizes()
    point = mismatch.nominal(corner, sizes, bias, level, tmp_path / "nominal")
    share = mismatch.bias_share(corner, sizes, bias, level, point.slope, tmp_path / "bias", count=40,
                                seed=mismatch.FINAL_SEED)
    print(f"slope {point.slope:.2f} V/V, VBN sigma {share.vbn_sigma * 1e3:.3f} mV: "
          f"{share.estimate * 1e3:.2f} mV against {share.spread.sigma * 1e3:.2f} mV sampled")
    assert point.slope < 0
    assert mismatch.check_agreement(share).agrees

    # the slope again from two operating points of the buffer on a VBN source, 10 mV apart
    zeros = []
    for step in (-0.005, 0.005):
        deck = mismatch.cell_deck(corner, sizes, level, point.vbn + step, 1, 1)
        deck = deck.replace(spice.header(corner, mismatch=True).rstrip(), spice.header(corner).rstrip())
        zeros.append(mismatch.read_zeros(spice.run(deck, tmp_path / f"step{step}", name="step"), 1)[0])
    slope = (zeros[1] - zeros[0]) / 0.01
    print(f"slope from 10 mV apart {slope:.2f} V/V")
    assert slope == pytest.approx(point.slope, rel=0.05)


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
