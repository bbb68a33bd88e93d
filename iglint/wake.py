import math
import sys

import numpy as np

from iglint.waveform import (
    NS,
    MeasureError,
    find_cycles,
    last_edge,
    peak_to_peak,
    phasor,
    run,
    window_mean,
)

COLUMNS = ("en", "lop", "lon", "tankp", "tankn", "ibias", "ilarge", "ismall")

MIN_RUN = 150e-9
WINDOW = 20e-9  # final window, and the one before it for the settled check
SETTLED = 0.005
SWING_BAND = 0.10
PERIOD_BAND = 0.01
RUNNING_CYCLES = 4
BIAS_BAND = 0.01
MIN_CYCLES = 20
MIN_SWING = 10e-3  # V
SMALL_SCALE = 0.1  # the small replay copy's share of the tank swing
LINEAR_LIMIT = 0.10  # admittance change that bounds the gyrator's linear range
SHORT_SLEEP = "short_sleep"  # cases woken before the shortest sleep that the EN pin allows


def settle_index(period, swing, final_period, final_swing):
    """Index of the first cycle from which every later cycle is settled."""
    bad = np.abs(swing - final_swing) > SWING_BAND * final_swing
    running = np.convolve(period, np.ones(RUNNING_CYCLES) / RUNNING_CYCLES, "valid")
    bad[: len(running)] |= np.abs(running - final_period) > PERIOD_BAND * final_period
    flagged = np.flatnonzero(bad)
    first = flagged[-1] + 1 if len(flagged) else 0
    if first > len(period) - RUNNING_CYCLES:
        raise MeasureError("output never settles to within 10% swing and 1% period of its final values")
    return first


def cycle_mean(time, values, period, cycles=1):
    """Centred running mean over one cycle, which removes the ripple the tank puts on a bias line.

    The mean of an exponential tail reads a little late, about W**2/(24 tau) for a window W.
    """
    step = period / 50
    grid = np.arange(time[0], time[-1], step)
    resampled = np.interp(grid, time, values)
    width = int(round(cycles * period / step))
    kernel = np.ones(width) / width
    smooth = np.convolve(resampled, kernel, "same")
    half = width // 2
    return grid[half:-half], smooth[half:-half]


def bias_settle_time(time, bias, final):
    """Time after which bias stays within BIAS_BAND of final."""
    if abs(final) <= 1e-3 * np.abs(bias).max():
        raise MeasureError("ibias ends near zero, so a 1% band around it means nothing")
    band = BIAS_BAND * abs(final)
    outside = np.flatnonzero(np.abs(bias - final) > band)
    if not len(outside):
        raise MeasureError("ibias stays within 1% of its final value over the whole run, so it does not follow EN")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("ibias is still outside 1% of its final value at the end of the run")

    # interpolate onto the band edge that was last left
    edge = final + np.sign(bias[last] - final) * band
    fraction = (edge - bias[last]) / (bias[last + 1] - bias[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def compression(time, tank, large, small, start, stop, frequency):
    """Relative change of the gyrator's port admittance between the whole and scaled swing.

    The replay copies see the tank's voltage whole and at SMALL_SCALE, so the scaled one
    reads the small-signal admittance at the oscillation frequency.
    """
    voltage = phasor(time, tank, start, stop, frequency)
    if abs(voltage) == 0:
        raise MeasureError("the tank has no swing at the oscillation frequency")
    whole = phasor(time, large, start, stop, frequency) / voltage
    scaled = phasor(time, small, start, stop, frequency) / (SMALL_SCALE * voltage)
    if abs(scaled) == 0:
        raise MeasureError("the small replay copy draws no current, so the fixture is broken")
    change = abs(whole - scaled) / abs(scaled)
    if change < 1e-9:
        raise MeasureError("the replay copies agree exactly, so they do not carry the tank's swing")
    return change


def measure(table):
    time = table["time"]
    end = float(time[-1])
    if end < MIN_RUN:
        raise MeasureError(f"run ends at {end / NS:.1f} ns, the bench needs at least {MIN_RUN / NS:.0f} ns")

    enable = last_edge(time, table["en"], "en", rising=True)
    final_start = end - WINDOW
    before_start = end - 2 * WINDOW
    if enable >= before_start:
        raise MeasureError(f"EN rises at {enable / NS:.1f} ns, too late for the two 20 ns windows before the end")

    # cycles of the differential output
    output = table["lop"] - table["lon"]
    level = window_mean(time, output, final_start, end)
    cycles = find_cycles(time, output, level)
    swing = peak_to_peak(time, output, cycles)
    final = cycles.inside(final_start, end)
    before = cycles.inside(before_start, final_start)
    if len(cycles) < MIN_CYCLES or final.sum() < 2 or before.sum() < 2:
        raise MeasureError(f"no oscillation: {len(cycles)} cycles in the run, at least {MIN_CYCLES} needed")
    final_period = cycles.period[final].mean()
    final_swing = swing[final].mean()
    if final_swing < MIN_SWING:
        raise MeasureError(f"no oscillation: final swing is {final_swing * 1e3:.3g} mVpp")

    # settled check
    for label, last, earlier in (
        ("period", final_period, cycles.period[before].mean()),
        ("swing", final_swing, swing[before].mean()),
    ):
        change = abs(last - earlier) / last
        if change > SETTLED:
            raise MeasureError(
                f"not settled: mean {label} of the last 20 ns differs by {change:.2%} "
                f"from the 20 ns before it (limit {SETTLED:.1%})"
            )

    # start-up
    first = settle_index(cycles.period, swing, final_period, final_swing)
    settled_at = cycles.start[first]
    if settled_at <= enable:
        raise MeasureError("output is already oscillating at its final swing before EN rises")

    # bias
    # the bias line carries the tank's ripple, so its cycle mean is judged
    bias_time, bias = cycle_mean(time, table["ibias"], final_period)
    bias_settled_at = bias_settle_time(bias_time, bias, window_mean(bias_time, bias, final_start, bias_time[-1]))
    if bias_settled_at <= enable:
        raise MeasureError("ibias is already at its final value before EN rises")

    # tank, over the output's own cycles
    tank = table["tankp"] - table["tankn"]
    tank_swing = peak_to_peak(time, tank, cycles)[final].mean()

    # linear range, where the change grows as the swing squared
    first_final, last_final = cycles.start[final][0], cycles.stop[final][-1]
    change = compression(time, tank, table["ilarge"], table["ismall"], first_final, last_final, 1 / final_period)
    linear = tank_swing * math.sqrt(LINEAR_LIMIT / change)

    return [
        ("settle_ns", (settled_at - enable) / NS),
        ("swing_mvpp", final_swing * 1e3),
        ("bias_settle_ns", (bias_settled_at - enable) / NS),
        ("tank_swing_mvpp", tank_swing * 1e3),
        ("tank_compression_pct", change * 100),
        ("tank_linear_mvpp", linear * 1e3),
        ("freq_mhz", 1 / final_period / 1e6),
    ]


def main(argv=None):
    return run("wake", COLUMNS, measure, argv, outside=SHORT_SLEEP)


if __name__ == "__main__":
    sys.exit(main())
