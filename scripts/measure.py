#-------------------------------------------------------------------------------
# measure.py   figures of the conversion and standby benches
#-------------------------------------------------------------------------------
"""Reads the traces that the monsil benches write and prints their figures.

    python3 scripts/measure.py conversion FILE [PAIR]
    python3 scripts/measure.py standby FILE

The bench writes the bridge ratio and the supply into the trace as the
columns ratio and supply. PAIR, the trace of the channel pair that the
conversion bench simulates once the conversion has ended, adds the pair's pole
(channel_pole) and the loop's pole less it (pole_diff).

Every figure is printed as "name = number". Any input that can't be read or
that doesn't hold what a figure needs stops the script with a non-zero exit.
"""

import math
import os
import sys

import numpy as np

FIRST_FREE = 2
FIRST_DECISION = 48
LAST_DECISION = 247
POWER_CYCLES = (100, 200)
POLE_FIT_FROM = 8
PAIR_CYCLES = (1, 8)
BAND_FIT = (148, 247)
STANDBY_DELAY = 20e-6
STANDBY_PERIODS = 10
CLOCK_PERIOD = 1 / 256e3


class MeasureError(ValueError):
    pass


#===============================================================================
# Trace input
#===============================================================================

def read_trace(path, wanted):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such trace")
    with open(path) as handle:
        names = handle.readline().split()
        rows = handle.readlines()
    if not names or len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names against {data.shape[1]} columns in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    step = np.diff(columns["time"])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # points closer than the printed resolution share a time, so keep the last of each
    keep = np.append(step > 0, True)
    return {name: value[keep] for name, value in columns.items()}


#===============================================================================
# Edges and samples
#===============================================================================

def crossings(time, value, level, rising):
    """Times where value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def cycle_starts(time, clock, enable, level):
    """Rising clock edges from the first one after enable rises; cycle 0 is the first."""
    enable_rise = crossings(time, enable, level, rising=True)
    if len(enable_rise) == 0:
        raise MeasureError("enable never rises")
    rises = crossings(time, clock, level, rising=True)
    rises = rises[rises > enable_rise[0]]
    if len(rises) < 2:
        raise MeasureError("the clock does not run after enable rises")
    return rises


def clock_falls(time, clock, starts, level):
    """The falling clock edge inside each cycle."""
    falls = crossings(time, clock, level, rising=False)
    chosen = []
    for number, start in enumerate(starts):
        later = falls[falls > start]
        end = starts[number + 1] if number + 1 < len(starts) else math.inf
        if len(later) == 0 or later[0] >= end:
            break
        chosen.append(later[0])
    return np.array(chosen)


def decisions(time, bitstream, falls, level):
    """Decision k is the bitstream level at the falling clock edge of cycle k."""
    return (np.interp(falls, time, bitstream) > level).astype(int)


def first_rise_in_cycles(time, value, starts, level):
    """The first rising edge of value in each cycle, NaN where there is none."""
    rises = crossings(time, value, level, rising=True)
    found = []
    for number, start in enumerate(starts[:-1]):
        inside = rises[(rises >= start) & (rises < starts[number + 1])]
        found.append(inside[0] if len(inside) else math.nan)
    return np.array(found)


#===============================================================================
# Transfer error
#===============================================================================

def density_error_pct(bits, ratio):
    """Density error of decisions 48 to 247 against the bridge ratio, in percent of span.

    A density d reads the input as 2 d - 1 of the excitation, and span is twice
    the excitation.
    """
    window = np.asarray(bits[FIRST_DECISION:LAST_DECISION + 1])
    if len(window) != LAST_DECISION - FIRST_DECISION + 1:
        raise MeasureError(f"only {len(bits)} decisions, {LAST_DECISION + 1} needed")
    if not set(np.unique(window)) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    if not -1 < ratio < 1:
        raise MeasureError(f"ratio {ratio} is outside the bridge's range")
    density = window.mean()
    return (2 * density - 1 - ratio) / 2 * 100


#===============================================================================
# Wake-up
#===============================================================================

def fit_loop(states, bits):
    """Pole and both steps of the loop, Δ[n+1] = p Δ[n] + L after a one, p Δ[n] + U after a zero.

    The pole is fitted from cycle 8 on, where the decaying approach from the
    preset makes it determinable even when the late pattern only alternates.
    The steps are then refitted over cycles 148 to 247 with the pole fixed, and
    the rms scatter of that fit is returned with them.
    """
    states = np.asarray(states, dtype=float)
    bits = np.asarray(bits)
    now = np.arange(POLE_FIT_FROM, BAND_FIT[1])
    ones, zeros = bits[now] == 1, bits[now] == 0
    if not ones.any() or not zeros.any():
        raise MeasureError("the loop took only one decision value, so its steps can't be fitted")
    design = np.column_stack([states[now], ones, zeros]).astype(float)
    (pole, _, _), *_ = np.linalg.lstsq(design, states[now + 1], rcond=None)
    if not 0 < pole < 1:
        raise MeasureError(f"fitted pole {pole:.4f} is not that of a leaky integrator")
    late = np.arange(BAND_FIT[0], BAND_FIT[1])
    residual = states[late + 1] - pole * states[late]
    late_ones, late_zeros = bits[late] == 1, bits[late] == 0
    if not late_ones.any() or not late_zeros.any():
        raise MeasureError("cycles 148 to 247 took only one decision value")
    down, up = residual[late_ones].mean(), residual[late_zeros].mean()
    scatter = np.sqrt(np.mean((residual - np.where(late_ones, down, up)) ** 2))
    return pole, down, up, scatter


def fit_pole(states):
    """Pole p of a first-order approach x[n+1] = p x[n] + c, by least squares over every step."""
    states = np.asarray(states, dtype=float)
    if len(states) < 3 or not np.all(np.isfinite(states)):
        raise MeasureError(f"{len(states)} states, at least 3 finite ones needed for a pole")
    design = np.column_stack([states[:-1], np.ones(len(states) - 1)])
    if np.linalg.matrix_rank(design) < 2:
        raise MeasureError("the states do not move, so they give no pole")
    (pole, _), *_ = np.linalg.lstsq(design, states[1:], rcond=None)
    if not 0 < pole < 1:
        raise MeasureError(f"fitted pole {pole:.4f} is not that of a leaky integrator")
    return pole


def threshold_bracket(states, bits):
    """Highest state decided 0 and lowest decided 1, from the first free decision on; the threshold lies between."""
    states, bits = np.asarray(states[FIRST_FREE:]), np.asarray(bits[FIRST_FREE:])
    return states[bits == 0].max(), states[bits == 1].min()


def wake_cycles(states, bits):
    """Cycles from enable until the state stays inside the loop's invariant band.

    The band runs from p θ + L to p θ + U, θ being the decision threshold. A
    state inside it can never leave it. The decisions only bracket θ, so the
    band is widened to hold every θ of the bracket, and by three times the
    scatter of the step fit. At zero input the bracket is the dead zone of
    ±Vex/61, so there the band can be wider than the true one by that much.
    The figure is one more than the last cycle whose state lies outside the
    band, and 0 when none does.
    """
    states = np.asarray(states, dtype=float)
    bits = np.asarray(bits)
    if len(states) != len(bits) or len(states) < LAST_DECISION + 1:
        raise MeasureError(f"{len(states)} states and {len(bits)} decisions, {LAST_DECISION + 1} of each needed")
    if not np.all(np.isfinite(states)) or not set(np.unique(bits)) <= {0, 1}:
        raise MeasureError("states must be finite and decisions 0 or 1")
    states, bits = states[:LAST_DECISION + 1], bits[:LAST_DECISION + 1]
    pole, down, up, scatter = fit_loop(states, bits)
    if not down < 0 < up:
        raise MeasureError(f"steps {down:.4g} after a one and {up:.4g} after a zero have the wrong signs")
    below, above = threshold_bracket(states, bits)
    low = pole * min(below, above) + down - 3 * scatter
    high = pole * max(below, above) + up + 3 * scatter
    outside = np.nonzero((states < low) | (states > high))[0]
    cycles = int(outside[-1]) + 1 if len(outside) else 0
    return cycles, dict(pole=pole, down=down, up=up, threshold=(below + above) / 2, low=low, high=high)


#===============================================================================
# Power
#===============================================================================

def mean_between(time, value, start, stop):
    """Time average of a piecewise-linear trace between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def active_power_nw(time, supply_current, bridge_current, vdd, starts):
    """VDD times the mean supply current less the upper bridge resistors' current, cycles 100 to 199."""
    first, last = POWER_CYCLES
    if len(starts) <= last:
        raise MeasureError(f"only {len(starts)} cycle starts, {last + 1} needed for the power window")
    current = mean_between(time, supply_current - bridge_current, starts[first], starts[last])
    return vdd * current * 1e9


def idle_window(time, enable, level):
    """Ten clock periods from 20 us after the last fall of enable."""
    falls = crossings(time, enable, level, rising=False)
    if len(falls) == 0:
        raise MeasureError("enable never falls")
    start = falls[-1] + STANDBY_DELAY
    return start, start + STANDBY_PERIODS * CLOCK_PERIOD


def idle_current_na(time, supply_current, enable, level):
    """Mean supply current over the idle window."""
    start, stop = idle_window(time, enable, level)
    return mean_between(time, supply_current, start, stop) * 1e9


def midrail_nodes(time, nodes, enable, vdd):
    """Names of the logic nodes that pass between 20 and 80 % of VDD in the idle window."""
    start, stop = idle_window(time, enable, vdd / 2)
    inside = (time >= start) & (time <= stop)
    return [name for name, value in nodes.items()
            if np.any((value[inside] > 0.2 * vdd) & (value[inside] < 0.8 * vdd))]


#===============================================================================
# Bench figures
#===============================================================================

def conversion_figures(trace, ratio, vdd):
    level = vdd / 2
    time = trace["time"]
    starts = cycle_starts(time, trace["clk"], trace["en"], level)
    falls = clock_falls(time, trace["clk"], starts, level)
    if len(falls) < LAST_DECISION + 1:
        raise MeasureError(f"only {len(falls)} cycles ran, {LAST_DECISION + 1} needed")
    bits = decisions(time, trace["bs"], falls, level)[:LAST_DECISION + 1]
    phi1 = first_rise_in_cycles(time, trace["p1"], starts, level)[:LAST_DECISION + 1]
    if np.any(np.isnan(phi1)):
        raise MeasureError(f"phi1 is missing in cycle {int(np.nonzero(np.isnan(phi1))[0][0])}")
    difference = trace["vp"] - trace["vn"]
    states = np.interp(phi1, time, difference)
    wake, loop = wake_cycles(states, bits)
    window = slice(FIRST_DECISION, LAST_DECISION + 1)
    figures = {
        "error_pct": density_error_pct(bits, ratio),
        "ones": int(bits[window].sum()),
        "wake_cycles": wake,
        "state_mv": float(states[window].mean() * 1e3),
        "pole": loop["pole"],
        "threshold_mv": loop["threshold"] * 1e3,
        "band_low_mv": loop["low"] * 1e3,
        "band_high_mv": loop["high"] * 1e3,
        "active_nw": active_power_nw(time, trace["idd"], trace["iup"], vdd, starts),
    }
    figures.update(switch_figures(trace, vdd, starts, bits))
    return figures


def pair_pole(trace):
    """Pole of the channel pair, from vp - vn as phi1 falls in cycles 1 to 8, as the channel bench takes it.

    Cycle 0 is left out, because START ends in it.
    """
    time = trace["time"]
    falls = crossings(time, trace["p1"], setting(trace, "supply") / 2, rising=False)
    first, last = PAIR_CYCLES
    if len(falls) <= last:
        raise MeasureError(f"the pair trace has {len(falls)} phi1 falls, {last + 1} needed")
    states = np.interp(falls[first:last + 1], time, trace["vp"] - trace["vn"])
    return fit_pole(states)


def switch_figures(trace, vdd, starts, bits):
    """Checks on the DAC select, its enables and the Cs top plates over the whole run."""
    level = vdd / 2
    time = trace["time"]
    end = starts[min(len(starts) - 1, LAST_DECISION + 1)]
    run = (time >= starts[0]) & (time <= end)

    # select settled at every phi1' fall
    p1d_falls = crossings(time, trace["p1d"], level, rising=False)
    p1d_falls = p1d_falls[(p1d_falls > starts[0]) & (p1d_falls < end)]
    select = np.interp(p1d_falls, time, trace["y"]), np.interp(p1d_falls, time, trace["yb"])
    marginal = sum(int(np.sum((value > 0.1 * vdd) & (value < 0.9 * vdd))) for value in select)

    # DAC enables never both on, each at most once a cycle
    both = np.sum((trace["dh"][run] > level) & (trace["dl"][run] > level))
    extra = 0
    for name in ("dh", "dl"):
        rises = crossings(time, trace[name], level, rising=True)
        counts = np.histogram(rises, bins=starts[:LAST_DECISION + 2])[0]
        extra += int(np.sum(np.maximum(counts - 1, 0)))

    # top plates within the rails
    excursion = 0.0
    for name in ("topp", "topn"):
        excursion = max(excursion, -trace[name][run].min(), trace[name][run].max() - vdd)
    return {
        "select_marginal": marginal,
        "dac_overlap": int(both),
        "dac_extra_rises": extra,
        "top_excursion_mv": max(excursion, 0.0) * 1e3,
        "forced_ones": int(np.sum(bits[:FIRST_FREE])),
    }


def standby_figures(trace, vdd, copies=4):
    """Worst idle current of the copies whose enable fell in each phase, and nodes left at mid-rail."""
    time = trace["time"]
    figures, midrail = {}, []
    for copy in range(1, copies + 1):
        enable = trace[f"en{copy}"]
        figures[f"idle{copy}_na"] = idle_current_na(time, trace[f"idd{copy}"], enable, vdd / 2)
        nodes = {name: value for name, value in trace.items() if name.startswith(f"v(x{copy}.")}
        if not nodes:
            raise MeasureError(f"no logic node of copy {copy} in the trace")
        midrail += midrail_nodes(time, nodes, enable, vdd)
    figures["idle_na"] = max(figures[f"idle{copy}_na"] for copy in range(1, copies + 1))
    figures["midrail_nodes"] = len(midrail)
    for name in midrail:
        print(f"measure: {name} sits between 20 and 80 % of VDD in standby", file=sys.stderr)
    return figures


#===============================================================================
# Command line
#===============================================================================

def setting(trace, name):
    """A bench setting written as a constant column."""
    value = trace[name]
    if np.ptp(value) > 1e-9 * max(1.0, abs(value[0])):
        raise MeasureError(f"the setting {name} is not constant")
    return float(value[0])


def main(arguments):
    if len(arguments) not in (2, 3) or len(arguments) == 3 and arguments[0] != "conversion":
        raise MeasureError(__doc__.strip())
    kind, path, *pair = arguments
    if kind == "conversion":
        wanted = ["time", "ratio", "supply", "en", "clk", "p1", "p1d", "bs", "vp", "vn", "idd", "iup",
                  "y", "yb", "dh", "dl", "topp", "topn"]
        trace = read_trace(path, wanted)
        figures = conversion_figures(trace, setting(trace, "ratio"), setting(trace, "supply"))
        if pair:
            figures["channel_pole"] = pair_pole(read_trace(pair[0], ["time", "supply", "p1", "vp", "vn"]))
            figures["pole_diff"] = figures["pole"] - figures["channel_pole"]
    elif kind == "standby":
        wanted = ["time", "supply"] + [f"{name}{copy}" for copy in range(1, 5) for name in ("idd", "en")]
        trace = read_trace(path, wanted)
        figures = standby_figures(trace, setting(trace, "supply"))
    else:
        raise MeasureError(__doc__.strip())
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
