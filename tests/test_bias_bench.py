# Bias bench, its figure script and the loop on the schematic

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from sumvane import bias, devices, kit, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
SCRIPT = ROOT / "benches" / "bias_figures.py"
SCHEMATIC = ROOT / "cells" / "pfscl_bias.spice"
LOADS = ROOT / bias.PATH
COLD_SLOW = kit.corner("slow_1p08V_m40C")

spec = importlib.util.spec_from_file_location("bias_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

# Timing of the synthetic waveforms, on a 1 ns grid as the bench has it
RAMP_START_NS = 10
RAMP_END_NS = 1010
STEP_NS = 2200
END_NS = 3200
FINAL_VBN = 0.46
DIP = 0.3


def python3():
    return shutil.which("python3") or sys.executable


def synthetic(folder, replica_error=0.0, stack_error=0.0, startup_ns=100, overshoot_pct=0.0, vdd=1.2, dip=DIP):
    """A waveform file shaped like the bench's: the swing errors, start-up and overshoot as given."""
    nominal = vdd / 3
    rows = []
    for step in range(END_NS + 1):
        share = min(1.0, max(0.0, (step - RAMP_START_NS) / (RAMP_END_NS - RAMP_START_NS)))
        supply = vdd * share
        started = step >= RAMP_END_NS + startup_ns
        replica = supply - (nominal * (1 + replica_error / 100) if started else 0.0)
        stack = supply - (nominal * (1 + stack_error / 100) if step >= RAMP_END_NS else 0.0)

        # VBN dips at the step, rises past its final value by the overshoot, then settles
        peak = FINAL_VBN + overshoot_pct / 100 * dip
        if step <= STEP_NS:
            vbn = FINAL_VBN
        elif step <= STEP_NS + 100:
            vbn = FINAL_VBN - dip + (peak - FINAL_VBN + dip) * (step - STEP_NS - 1) / 99
        elif step <= STEP_NS + 200:
            vbn = peak + (FINAL_VBN - peak) * (step - STEP_NS - 100) / 100
        else:
            vbn = FINAL_VBN
        control = 1.0 if step >= STEP_NS else 0.0
        rows.append((step * 1e-9, supply, replica, stack, vbn, control, 48e-6, 20e-6))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / figures.WAVES
    lines = [" ".join(figures.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(path):
    return dict(figures.figures(figures.read(path)))


def failed_rows(values):
    return {row for row, _, _ in figures.judge(values)}


def run_script(folder):
    return subprocess.run([python3(), str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)


# Figure script on synthetic waveforms

def test_limits_come_from_the_specification():
    print("bias rows of signoff/core.limits.toml")
    rows = figures.limits()
    for name, row in rows.items():
        print(f"  {row['name']}: {name} min {row.get('min')} max {row.get('max')}")
    assert rows["swing_error_pct"]["min"] == -10 and rows["swing_error_pct"]["max"] == 10
    assert rows["startup_ns"]["max"] == 1000
    assert rows["overshoot_pct"]["max"] == 20


@pytest.mark.parametrize("replica, stack, row, fails", [
    (10.01, 0.0, "bias_swing", True),
    (9.99, 0.0, "bias_swing", False),
    (0.0, -10.01, "bias_swing", True),
    (0.0, -9.99, "bias_swing", False),
])
def test_swing_error_either_side_of_its_limits(tmp_path, replica, stack, row, fails):
    print(f"replica {replica:+.2f}%, stack {stack:+.2f}%: {row} {'fails' if fails else 'holds'}")
    values = figures_of(synthetic(tmp_path, replica_error=replica, stack_error=stack))
    print(f"  swing_error_pct {values['swing_error_pct']:.4f}")
    assert values["swing_error_pct"] == pytest.approx(replica or stack, abs=1e-6)
    assert (row in failed_rows(values)) == fails
    assert failed_rows(values) <= {row}


@pytest.mark.parametrize("startup, fails", [(1001, True), (999, False)])
def test_startup_either_side_of_its_limit(tmp_path, startup, fails):
    print(f"replica settling {startup} ns after the ramp")
    values = figures_of(synthetic(tmp_path, startup_ns=startup))
    print(f"  startup_ns {values['startup_ns']:.3f}")

    # the band is crossed 95% of the way into the last 1 ns sample step
    assert values["startup_ns"] == pytest.approx(startup - 0.05, abs=1e-3)
    assert ("bias_startup" in failed_rows(values)) == fails


def test_startup_is_zero_when_settled_at_the_end_of_the_ramp(tmp_path):
    print("replica already at its swing at the end of the ramp")
    values = figures_of(synthetic(tmp_path, startup_ns=0))
    assert values["startup_ns"] == 0.0


def test_a_loop_that_never_starts_reads_the_whole_window(tmp_path):
    print("replica still at zero swing at the step")
    values = figures_of(synthetic(tmp_path, startup_ns=STEP_NS))
    print(f"  startup_ns {values['startup_ns']:.1f}, swing_error_pct {values['swing_error_pct']:.1f}")
    assert values["startup_ns"] == pytest.approx(STEP_NS - RAMP_END_NS)
    assert {"bias_startup", "bias_swing"} <= failed_rows(values)


@pytest.mark.parametrize("overshoot, fails", [(20.01, True), (19.99, False), (0.0, False)])
def test_overshoot_either_side_of_its_limit(tmp_path, overshoot, fails):
    print(f"VBN {overshoot}% of its dip above its final value")
    values = figures_of(synthetic(tmp_path, overshoot_pct=overshoot))
    print(f"  overshoot_pct {values['overshoot_pct']:.4f}")
    assert values["overshoot_pct"] == pytest.approx(overshoot, abs=1e-6)
    assert ("bias_overshoot" in failed_rows(values)) == fails


def test_judge_refuses_a_negative_overshoot():
    print("a negative overshoot fails the lone max, as in sign-off")
    values = {"swing_error_pct": 0.0, "startup_ns": 100.0, "overshoot_pct": -1.0}
    assert failed_rows(values) == {"bias_overshoot"}


@pytest.mark.parametrize("replica, stack, worse", [
    (-3.0, 5.0, 5.0), (-7.0, 5.0, -7.0), (6.0, -2.0, 6.0), (2.0, -4.0, -4.0),
    (-6.0, -2.0, -6.0), (3.0, 8.0, 8.0),
])
def test_swing_error_is_the_worse_part(tmp_path, replica, stack, worse):
    print(f"replica {replica:+.1f}%, stack {stack:+.1f}%: the figure is {worse:+.1f}%")
    values = figures_of(synthetic(tmp_path, replica_error=replica, stack_error=stack))
    assert values["replica_error_pct"] == pytest.approx(replica, abs=1e-6)
    assert values["stack_error_pct"] == pytest.approx(stack, abs=1e-6)
    assert values["swing_error_pct"] == pytest.approx(worse, abs=1e-6)


def test_script_prints_every_figure(tmp_path):
    print("figure script as sign-off runs it, on a good file")
    synthetic(tmp_path, replica_error=-0.1, stack_error=-0.2, startup_ns=150, overshoot_pct=5.0)
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = spice.figures(result.stdout, ["swing_error_pct", "replica_error_pct", "stack_error_pct", "startup_ns",
                                           "overshoot_pct", "tail_ua", "supply_ua", "vbn_v"])
    assert values["swing_error_pct"] == pytest.approx(-0.2, abs=1e-4)
    assert values["tail_ua"] == pytest.approx(20.0)
    assert values["supply_ua"] == pytest.approx(48.0)
    assert values["vbn_v"] == pytest.approx(FINAL_VBN)


def damage(path, how):
    lines = path.read_text().splitlines()
    if how == "garbled":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif how == "backwards":
        lines[500], lines[501] = lines[501], lines[500]
    elif how == "short":
        lines = lines[:6]
    elif how == "header":
        lines[0] = "time vdd replica"
    elif how == "ragged":
        lines[700] = " ".join(lines[700].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, reason", [
    ("missing", "missing"), ("garbled", "garbled"), ("backwards", "time does not increase"),
    ("short", "rows, expected at least"), ("header", "header"), ("ragged", "values, expected"),
])
def test_script_refuses_a_bad_file(tmp_path, how, reason):
    print(f"figure script on a {how} file")
    path = synthetic(tmp_path)
    if how == "missing":
        path.unlink()
    else:
        damage(path, how)
    result = run_script(tmp_path)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert reason in result.stderr


def test_script_refuses_a_recovery_without_a_dip(tmp_path):
    print("figure script on a VBN that does not move at the step")
    synthetic(tmp_path, dip=0.0)
    result = run_script(tmp_path)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no dip" in result.stderr


# The loop on the schematic

def bench_deck(corner, schematic):
    """The bench as sign-off runs it, with the models, the supply parameter and the cells in front."""
    title, body = BENCH.read_text().split("\n", 1)
    assert title.startswith("*") and "pfscl_bias" in title
    return "\n".join([
        f"bias bench at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        f".param vdd={corner.vdd:g}",
        schematic.rstrip(),
        LOADS.read_text().rstrip(),
        body,
    ])


def run_bench(corner, folder, schematic=None):
    """ngspice, then the figure script in the run folder; the script's result and the waveforms."""
    schematic = SCHEMATIC.read_text() if schematic is None else schematic
    spice.run(bench_deck(corner, schematic), folder, name="bias")
    return run_script(folder), figures.read(Path(folder) / figures.WAVES)


def test_bench_figures_at_every_corner(tmp_path):
    print("bias bench on the schematic at every corner, judged against the specification rows")
    for corner in kit.CORNERS:
        result, _ = run_bench(corner, tmp_path / corner.name)
        assert result.returncode == 0, result.stderr
        values = spice.figures(result.stdout)
        print(f"  {corner.name}: " + ", ".join(f"{name} {value:g}" for name, value in values.items()))
        assert figures.judge(values) == []


def test_startup_needs_the_kick(tmp_path):
    print(f"start-up from VBN at VSS at {COLD_SLOW.name}, with and without the kick device XMSK")
    result, _ = run_bench(COLD_SLOW, tmp_path / "kick")
    assert result.returncode == 0, result.stderr
    values = spice.figures(result.stdout)
    print(f"  with XMSK: startup_ns {values['startup_ns']:.1f}, swing_error_pct {values['swing_error_pct']:.3f}")
    assert 0 <= values["startup_ns"] <= 1000
    assert abs(values["swing_error_pct"]) <= 10

    # remove the kick, so nothing lifts VBN off VSS
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XMSK ")]
    assert len(kept) == len(lines) - 1
    result, waves = run_bench(COLD_SLOW, tmp_path / "no_kick", "\n".join(kept))
    _, step = figures.instants(waves)
    start = step - figures.SETTLED_S
    swing = figures.average(waves, "vdd", start, step) - figures.average(waves, "replica", start, step)
    vbn = figures.average(waves, "vbn", start, step)
    print(f"  without XMSK: swing {swing * 1e3:.2f} mV, VBN {vbn * 1e3:.1f} mV; script: {result.stderr.strip()}")
    assert swing < 0.02 * COLD_SLOW.vdd / 3

    # the stuck loop fails the swing and start-up rows as sign-off judges them; the stacks that
    # join VBN at the step still pull it down by more than the script's least dip
    assert result.returncode == 0, result.stderr
    values = spice.figures(result.stdout)
    print(f"  without XMSK: startup_ns {values['startup_ns']:.1f}, rows failed {sorted(failed_rows(values))}")
    assert values["startup_ns"] > 1000
    assert {"bias_swing", "bias_startup"} <= failed_rows(values)


def operating_point(corner, folder):
    """REF, VBN, the drain of the replica's first tail and the stack's current with the whole fan-out on VBN."""
    deck = "\n".join([
        f"bias operating point at {corner.name}",
        spice.header(corner, resistors=True).rstrip(),
        SCHEMATIC.read_text().rstrip(),
        LOADS.read_text().rstrip(),
        f"VDD VDD 0 {corner.vdd:g}",
        "XBIAS VBN VDD 0 pfscl_bias",
        "VISTACK VDD VDDS 0",
        "XSTACK OUT VBN VDDS 0 sumvane_stack",
        "XON VBN VDD 0 sumvane_stacks count=31",
        ".control", "op",
        "let ref = v(xbias.ref)", "let vbn = v(VBN)", "let drain = v(xbias.t1)", "let tail = i(VISTACK)",
        "print ref vbn drain tail",
        ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder, name="op"), ["ref", "vbn", "drain", "tail"])


def stack_devices():
    """Sizes of the committed stack's devices by name: w and l in um, and fingers."""
    text = LOADS.read_text()
    body = text[text.index(f".subckt {bias.STACK}"):text.index(f".ends {bias.STACK}")]
    devices_by_name = {}
    for line in body.splitlines()[1:]:
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        devices_by_name[words[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"]))
    return devices_by_name


def tail_sweep(corner, drain, folder):
    """Current of one drive-1 tail against its gate, its drain where the replica's tail drain sits."""
    w, l, fingers = stack_devices()["XTAIL"]
    deck = "\n".join([
        f"tail sweep at {corner.name}",
        spice.header(corner).rstrip(),
        f"VD d 0 {drain:.6g}",
        "VG g 0 0",
        f"XT d g 0 0 sg13_lv_nmos w={w:.3f}u l={l:.3f}u ng={fingers}",
        ".control",
        "set wr_singlescale",
        "dc VG 0.2 0.9 1m",
        "let current = -i(VD)",
        "wrdata sweep.txt current",
        ".endc", ".end", ""])
    spice.run(deck, folder, name="sweep")
    data = numpy.loadtxt(Path(folder) / "sweep.txt")
    return data[:, 0], data[:, 1]


def test_divider_and_vbn_against_a_hand_calculation(tmp_path):
    # The hand calculation assumes:
    # - three equal rppd bars, so REF = 2/3 VDD, with no voltage coefficient
    # - a loop that holds the replica one swing (VDD/3) below VDD, so the tail carries
    #   I_SS = V_SWING / R_P, with R_P from the load fit R(W, L) of devices.py
    # - a saturated tail on the square law I = beta/2 (V_GS - V_TN)^2, with beta and V_TN
    #   from the sqrt(I) line through its own sweep at I_SS/2 and 2 I_SS
    # The design's NMOS fit (k_n at L_min, source 0.4 VDD above the bulk) does not
    # describe a 2 um tail, whose halo and body differ, so its estimate is printed only.
    corner = kit.TYPICAL
    print(f"divider and VBN at {corner.name} against a hand calculation")
    point = operating_point(corner, tmp_path / "op")
    print(f"  operating point: REF {point['ref']:.4f} V, VBN {point['vbn']:.4f} V, "
          f"tail drain {point['drain']:.4f} V, stack {point['tail'] * 1e6:.2f} uA")

    # divider
    ref = 2 * corner.vdd / 3
    print(f"  REF: hand {ref:.4f} V, simulated {point['ref']:.4f} V")
    assert point["ref"] == pytest.approx(ref, rel=0.01)

    # tail current from the fitted load
    fit = devices.fit_corner(corner, tmp_path / "fit")
    w_p, l_p, _ = stack_devices()["XLOAD"]
    w_tail, l_tail, _ = stack_devices()["XTAIL"]
    current = fit.v_swing / fit.load_resistance(w_p, l_p)
    print(f"  I_SS: hand {current * 1e6:.2f} uA (R_P {fit.load_resistance(w_p, l_p) / 1e3:.2f} kOhm), "
          f"simulated {point['tail'] * 1e6:.2f} uA")
    assert point["tail"] == pytest.approx(current, rel=0.25)

    # square law of the tail through two points of its sweep
    gate, drain_current = tail_sweep(corner, point["drain"], tmp_path / "sweep")
    low, high = numpy.interp([current / 2, 2 * current], drain_current, gate)
    slope = (math.sqrt(2 * current) - math.sqrt(current / 2)) / (high - low)
    threshold = low - math.sqrt(current / 2) / slope
    vbn = threshold + math.sqrt(current) / slope
    doubled = threshold + math.sqrt(2 * current) / slope
    print(f"  tail: V_TN {threshold:.4f} V, beta {2 * slope ** 2 * 1e6:.1f} uA/V^2; "
          f"VBN hand {vbn:.4f} V, simulated {point['vbn']:.4f} V, at 2 I_SS {doubled:.4f} V")

    # estimate from the design's NMOS fit, not judged
    fit_sweep = devices.read_sweep((tmp_path / "fit" / "nmos.txt").read_text(), ("gate", "drain"))
    fit_gate = numpy.interp(fit.density_n * devices.N_WIDTH, fit_sweep["drain"], fit_sweep["gate"])
    fit_vbn = fit_gate - 2 / fit.gm_over_id + math.sqrt(2 * current * l_tail / (fit.k_n * w_tail))
    print(f"  VBN from the L_min fit (k_n {fit.k_n * 1e6:.1f} uA/V^2): {fit_vbn:.4f} V, not judged")

    # the tolerance must be tighter than the move that twice the current gives
    tolerance = 0.02
    assert doubled - vbn > 2 * tolerance
    assert point["vbn"] == pytest.approx(vbn, abs=tolerance)
