#-------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench figures
#-------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 256e3
VEX = 1.2
POLE = 30 / 31


def leaky_loop(ratio, threshold=0.0, preset=0.0, pole=POLE, cycles=248, forced=2):
    """Noiseless first-order passive loop.

    START holds the state at its preset through cycle 0 and forces the
    decisions of cycles 0 and 1 to 1.
    """
    states, bits = [], []
    state = preset
    for cycle in range(cycles):
        states.append(state)
        bit = 1 if cycle < forced else int(state > threshold)
        bits.append(bit)
        if cycle > 0 or not forced:
            state = pole * state + (1 - pole) * (ratio - 1 if bit else ratio + 1) * VEX
    return np.array(states), np.array(bits)


#===============================================================================
# Transfer error
#===============================================================================

def window_bits(ones):
    bits = np.zeros(248, dtype=int)
    bits[48:48 + ones] = 1
    return bits


@pytest.mark.parametrize("ones, ratio, expected", [
    (180, 0.8, 0.0),
    (178, 0.8, -1.0),
    (20, -0.8, 0.0),
    (23, -0.8, 1.5),
    (100, 0.0, 0.0),
    (101, 0.0, 0.5),
    (99, 0.0, -0.5),
])
def test_density_error_known_counts(ones, ratio, expected):
    assert measure.density_error_pct(window_bits(ones), ratio) == pytest.approx(expected, abs=1e-9)


def test_density_error_ignores_decisions_outside_window():
    bits = window_bits(100)
    bits[:48] = 1
    bits[248 - 1 + 1:] = 1
    assert measure.density_error_pct(bits, 0.0) == pytest.approx(0.0)


def test_density_error_of_behavioural_loop_at_full_scale():
    states, bits = leaky_loop(0.8)
    assert bits[48:248].sum() == 178
    assert measure.density_error_pct(bits, 0.8) == pytest.approx(-1.0)
    states, bits = leaky_loop(-0.8)
    assert measure.density_error_pct(bits, -0.8) == pytest.approx(1.0)


@pytest.mark.parametrize("bits, ratio", [
    (np.ones(200, dtype=int), 0.0),
    (np.full(248, 2), 0.0),
    (window_bits(100), 1.0),
    (window_bits(100), -1.5),
])
def test_density_error_refuses_bad_input(bits, ratio):
    with pytest.raises(MeasureError):
        measure.density_error_pct(bits, ratio)


#===============================================================================
# Wake-up
#===============================================================================

def true_band(ratio, threshold):
    down = (1 - POLE) * (ratio - 1) * VEX
    up = (1 - POLE) * (ratio + 1) * VEX
    return POLE * threshold + down, POLE * threshold + up


def test_zero_preset_at_zero_input_wakes_at_once():
    states, bits = leaky_loop(0.0, threshold=0.001)
    cycles, loop = measure.wake_cycles(states, bits)
    assert cycles <= 3
    assert loop["pole"] == pytest.approx(POLE, rel=1e-6)


@pytest.mark.parametrize("ratio", [-0.8, 0.8])
def test_zero_preset_at_full_scale_wakes_at_once(ratio):
    states, bits = leaky_loop(ratio, threshold=-0.002)
    assert measure.wake_cycles(states, bits)[0] <= 3


def test_late_entry_reads_one_after_last_cycle_outside():
    threshold = 0.003
    low, _ = true_band(0.0, threshold)
    settle = (0.0 + 1) * VEX
    preset = settle + (low + 0.005 - settle) / POLE ** 61
    states, bits = leaky_loop(0.0, threshold=threshold, preset=preset, forced=0)
    outside = np.nonzero(states < low)[0]
    assert outside[-1] == 60
    assert measure.wake_cycles(states, bits)[0] == 61


def test_steps_are_not_swapped():
    states, bits = leaky_loop(0.8, threshold=0.001)
    _, loop = measure.wake_cycles(states, bits)
    assert loop["down"] == pytest.approx((1 - POLE) * (0.8 - 1) * VEX, rel=1e-3)
    assert loop["up"] == pytest.approx((1 - POLE) * (0.8 + 1) * VEX, rel=1e-3)
    low, high = true_band(0.8, 0.001)
    assert (loop["low"], loop["high"]) == pytest.approx((low, high), abs=2e-3)


def test_alternating_pattern_keeps_the_pole():
    states, bits = leaky_loop(0.0, threshold=0.004)
    _, loop = measure.wake_cycles(states, bits)
    assert loop["pole"] == pytest.approx(POLE, rel=1e-4)
    # the band holds every threshold that the dead zone leaves open, and no more
    low, high = true_band(0.0, 0.004)
    assert loop["low"] <= low and loop["high"] >= high
    assert loop["high"] - loop["low"] <= 2 * VEX / 31 + 2 * POLE * VEX / 61 + 1e-6


def test_states_scattered_at_the_band_edge_stay_inside():
    states, bits = leaky_loop(0.8, threshold=0.00017)
    noisy = states + np.random.default_rng(7).normal(0, 20e-6, len(states))
    assert measure.wake_cycles(noisy, bits)[0] <= 3


def test_inverted_decisions_fail():
    states, bits = leaky_loop(0.8)
    with pytest.raises(MeasureError):
        measure.wake_cycles(states, 1 - bits)


@pytest.mark.parametrize("damage", ["nan", "short", "one_value", "not_binary"])
def test_wake_refuses_garbled_input(damage):
    states, bits = leaky_loop(0.0)
    if damage == "nan":
        states[100] = np.nan
    elif damage == "short":
        states = states[:200]
    elif damage == "one_value":
        bits = np.ones_like(bits)
    else:
        bits[120] = 3
    with pytest.raises(MeasureError):
        measure.wake_cycles(states, bits)


#===============================================================================
# Pole of the channel pair
#===============================================================================

@pytest.mark.parametrize("pole", [0.9, 30 / 31, 0.5])
def test_pole_of_a_known_decay(pole):
    states = 0.3 - 0.25 * pole ** np.arange(8)
    assert measure.fit_pole(states) == pytest.approx(pole, abs=1e-9)


@pytest.mark.parametrize("states", [
    np.full(8, 0.1),
    np.array([0.0, 0.01]),
    np.array([0.0, 0.01, np.nan, 0.03]),
    0.1 * 1.05 ** np.arange(8),
])
def test_pole_refuses_states_without_a_decay(states):
    with pytest.raises(MeasureError):
        measure.fit_pole(states)


def pair_trace(pole, cycles=10, start_state=0.0, swing=0.24):
    """The pair as the conversion bench writes it: vp - vn held through phi1, moved in phi2.

    START holds the difference at start_state in cycle 0, and from cycle 1 on
    it approaches swing with the pole.
    """
    states = np.append(start_state, swing * (1 - pole ** np.arange(1, cycles)))
    rows = [(0.0, 0.0, states[0])]
    for cycle, state in enumerate(states):
        base = 200e-9 + cycle * PERIOD
        rows += [(base + 20e-9, 0.0, state), (base + 21e-9, VEX, state),
                 (base + PERIOD / 2 + 3e-9, VEX, state), (base + PERIOD / 2 + 4e-9, 0.0, state)]
        following = states[cycle + 1] if cycle + 1 < len(states) else state
        rows += [(base + PERIOD / 2 + 30e-9, 0.0, state), (base + PERIOD / 2 + 100e-9, 0.0, following)]
    time, p1, difference = np.array(rows).T
    return {"time": time, "supply": np.full_like(time, VEX), "p1": p1,
            "vp": 0.9 * VEX + difference / 2, "vn": 0.9 * VEX - difference / 2}


def write_trace(trace, path, names):
    np.savetxt(path, np.column_stack([trace[name] for name in names]), header=" ".join(names), comments=" ", fmt="%.9e")


def test_pair_pole_is_that_of_its_decay():
    assert measure.pair_pole(pair_trace(0.96)) == pytest.approx(0.96, abs=1e-9)


def test_pair_pole_leaves_out_cycle_zero():
    assert measure.pair_pole(pair_trace(0.96, start_state=0.05)) == pytest.approx(0.96, abs=1e-9)


def test_pair_pole_needs_cycle_eight():
    with pytest.raises(MeasureError):
        measure.pair_pole(pair_trace(0.96, cycles=8))


#===============================================================================
# Edges, decisions and power
#===============================================================================

def square_clock(time, high_first_at):
    return np.where(((time - high_first_at) % PERIOD) < PERIOD / 2, VEX, 0.0) * (time >= high_first_at)


def test_cycle_zero_is_first_clock_rise_after_enable():
    time = np.linspace(0, 5 * PERIOD, 50001)
    clock = square_clock(time, 0.0)
    enable = np.where(time > 0.2 * PERIOD, VEX, 0.0)
    starts = measure.cycle_starts(time, clock, enable, VEX / 2)
    assert starts[0] == pytest.approx(PERIOD, rel=1e-3)
    enable = np.where(time > 0.7 * PERIOD, VEX, 0.0)
    assert measure.cycle_starts(time, clock, enable, VEX / 2)[0] == pytest.approx(PERIOD, rel=1e-3)


def test_decision_is_taken_at_the_falling_clock_edge():
    time = np.linspace(0, 6 * PERIOD, 60001)
    clock = square_clock(time, 0.0)
    enable = np.full_like(time, VEX)
    enable[0] = 0.0
    pattern = [1, 0, 0, 1, 1, 0]
    # the bitstream moves a tenth of a period after each rising edge
    bitstream = np.zeros_like(time)
    for cycle, bit in enumerate(pattern):
        bitstream[time >= cycle * PERIOD + 0.1 * PERIOD] = bit * VEX
    starts = measure.cycle_starts(time, clock, enable, VEX / 2)
    falls = measure.clock_falls(time, clock, starts, VEX / 2)
    got = measure.decisions(time, bitstream, falls, VEX / 2)
    assert list(got) == pattern[1:len(got) + 1]


def test_active_power_uses_cycles_100_to_199():
    starts = np.arange(260) * PERIOD
    time = np.linspace(0, 259 * PERIOD, 200001)
    supply = np.where((time >= starts[100]) & (time <= starts[200]), 2e-6, 50e-6)
    bridge = np.full_like(time, 1e-6)
    assert measure.active_power_nw(time, supply, bridge, VEX, starts) == pytest.approx(1200, rel=1e-3)


def test_active_power_needs_the_whole_window():
    starts = np.arange(150) * PERIOD
    time = np.linspace(0, 149 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        measure.active_power_nw(time, np.ones_like(time), np.zeros_like(time), VEX, starts)


def idle_trace(level_na):
    time = np.linspace(0, 100e-6, 100001)
    enable = np.where(time < 10e-6, VEX, 0.0)
    current = np.where(time < 10e-6, 1e-6, 0.0) + np.where(time > 29e-6, level_na * 1e-9, 1e-6)
    return time, current, enable


def test_idle_current_window_starts_20_us_after_enable_falls():
    time, current, enable = idle_trace(5.0)
    assert measure.idle_current_na(time, current, enable, VEX / 2) == pytest.approx(5.0, rel=1e-3)


def standby_trace(levels, stuck_copy=None):
    trace = {}
    for copy, level in enumerate(levels, 1):
        trace["time"], trace[f"idd{copy}"], trace[f"en{copy}"] = idle_trace(level)
        trace[f"v(x{copy}.xdut.y)"] = np.where(trace["time"] < 25e-6, 0.5 * VEX, VEX)
        trace[f"v(x{copy}.xdut.p1)"] = np.zeros_like(trace["time"])
    if stuck_copy:
        trace[f"v(x{stuck_copy}.xdut.p1)"] = np.full_like(trace["time"], 0.3 * VEX)
    return trace


@pytest.mark.parametrize("levels", [(3.0, 7.0, 5.0, 2.0), (7.0, 3.0, 2.0, 5.0)])
def test_standby_takes_the_worst_copy(levels):
    figures = measure.standby_figures(standby_trace(levels), VEX)
    assert figures["idle_na"] == pytest.approx(7.0, rel=1e-3)
    assert figures["midrail_nodes"] == 0


@pytest.mark.parametrize("copy", [1, 4])
def test_standby_counts_a_node_left_at_midrail(copy):
    assert measure.standby_figures(standby_trace((1.0, 1.0, 1.0, 1.0), copy), VEX)["midrail_nodes"] == 1


def test_standby_needs_logic_nodes():
    trace = standby_trace((1.0, 1.0, 1.0, 1.0))
    del trace["v(x3.xdut.y)"], trace["v(x3.xdut.p1)"]
    with pytest.raises(MeasureError):
        measure.standby_figures(trace, VEX)


#===============================================================================
# Trace files and the command line
#===============================================================================

@pytest.mark.parametrize("name", ["garbled_row.txt", "missing_column.txt", "time_backwards.txt", "empty.txt", "absent.txt"])
def test_unreadable_traces_fail(name):
    with pytest.raises(MeasureError):
        measure.read_trace(str(CASES / name), ["time", "en", "clk"])


def synthetic_conversion(ratio, path, forced=2):
    """A whole-run trace: clock, phases, decisions and filter states of the leaky loop."""
    states, bits = leaky_loop(ratio, threshold=0.001, forced=forced)
    start = PERIOD / 2
    rows = [(0.0, 0, 0, 0, 0, 0, VEX / 2, VEX / 2, 0, 0, 0, VEX, 0, 0, VEX / 2, VEX / 2)]
    bit_level = VEX
    for cycle in range(252):
        base = start + cycle * PERIOD
        state = states[cycle] if cycle < len(states) else states[-1]
        bit = bits[cycle] if cycle < len(bits) else bits[-1]
        # time, en, clk, p1, p1d, bs, vp, vn, idd, iup, y, yb, dh, dl, topp, topn
        for offset, clock, p1, p1d, new_bit, dac in [
            (-2e-9, 0, 0, 0, False, False),
            (2e-9, 1, 0, 0, False, False),
            (10e-9, 1, 1, 0, False, False),
            (60e-9, 1, 1, 0, True, False),
            (160e-9, 1, 1, 1, True, True),
            (PERIOD / 2 - 2e-9, 1, 1, 1, True, True),
            (PERIOD / 2 + 2e-9, 0, 0, 1, True, True),
            (PERIOD / 2 + 160e-9, 0, 0, 0, True, False),
        ]:
            level = VEX * bit if new_bit else bit_level
            high = VEX * (dac and level > 0)
            low = VEX * (dac and level == 0)
            rows.append((base + offset, VEX, VEX * clock, VEX * p1, VEX * p1d, level,
                         VEX / 2 + state / 2, VEX / 2 - state / 2, 3e-6, 1e-6,
                         level, VEX - level, high, low, VEX / 2, VEX / 2))
        bit_level = VEX * bit
    rows.insert(1, (0.5e-6, VEX) + rows[0][2:])
    data = np.array(rows)
    data = np.column_stack([data[:, 0], np.full(len(data), ratio), np.full(len(data), VEX), data[:, 1:]])
    names = "time ratio supply en clk p1 p1d bs vp vn idd iup y yb dh dl topp topn"
    np.savetxt(path, data, header=names, comments=" ", fmt="%.9e")
    return states, bits


def run_measure(*arguments):
    """The figures script as CI calls it."""
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), *arguments],
                          capture_output=True, text=True)


def figures_of(path):
    result = run_measure("conversion", str(path))
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_conversion_figures_of_a_synthetic_run(tmp_path):
    path = tmp_path / "conversion.txt"
    states, bits = synthetic_conversion(0.8, path)
    figures = figures_of(path)
    assert float(figures["error_pct"]) == pytest.approx(measure.density_error_pct(bits, 0.8))
    assert int(figures["ones"]) == 178
    assert int(figures["wake_cycles"]) <= 3
    assert float(figures["active_nw"]) == pytest.approx(2400, rel=1e-3)
    assert int(figures["forced_ones"]) == 2
    for name in ("select_marginal", "dac_overlap", "dac_extra_rises"):
        assert int(figures[name]) == 0
    assert float(figures["top_excursion_mv"]) == 0.0


@pytest.mark.parametrize("forced", [1, 2])
def test_forced_ones_counts_start_decisions(tmp_path, forced):
    path = tmp_path / "conversion.txt"
    states, bits = synthetic_conversion(-0.8, path, forced=forced)
    assert bits[1] == (forced > 1)
    figures = figures_of(path)
    assert int(figures["forced_ones"]) == forced


def test_pole_difference_of_a_synthetic_run(tmp_path):
    conversion, pair = tmp_path / "conversion.txt", tmp_path / "pole.txt"
    synthetic_conversion(0.8, conversion)
    write_trace(pair_trace(0.96), pair, ["time", "supply", "p1", "vp", "vn"])
    result = run_measure("conversion", str(conversion), str(pair))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["channel_pole"]) == pytest.approx(0.96, abs=1e-6)
    assert float(figures["pole_diff"]) == pytest.approx(POLE - 0.96, abs=1e-5)


@pytest.mark.parametrize("damage", ["absent", "no_vn", "short"])
def test_command_line_fails_on_a_bad_pair_trace(tmp_path, damage):
    conversion, pair = tmp_path / "conversion.txt", tmp_path / "pole.txt"
    synthetic_conversion(0.8, conversion)
    if damage == "no_vn":
        write_trace(pair_trace(0.96), pair, ["time", "supply", "p1", "vp"])
    elif damage == "short":
        write_trace(pair_trace(0.96, cycles=5), pair, ["time", "supply", "p1", "vp", "vn"])
    result = run_measure("conversion", str(conversion), str(pair))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_fails_on_missing_trace(tmp_path):
    result = run_measure("conversion", str(tmp_path / "none.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_fails_on_bad_arguments():
    result = run_measure("conversion", "x.txt", "extra")
    assert result.returncode != 0


def test_command_line_fails_on_a_varying_setting(tmp_path):
    path = tmp_path / "conversion.txt"
    synthetic_conversion(0.0, path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "5.0e-01"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("conversion", str(path))
    assert result.returncode != 0
    assert "not constant" in result.stderr
