import sys

import numpy as np

from iglint.waveform import NS, MeasureError, crossings, find_cycles, peak_to_peak, run, window_mean
from iglint.wake import SETTLED, cycle_mean, settle_index

COLUMNS = ("en", "tankp", "tankn", "igyr", "r2p", "r2n", "rref", "iref")

MIN_RUN = 90e-9
WINDOW = 20e-9  # final window, and the one before it for the settled check
MIN_CYCLES = 20
MIN_SWING = 10e-3  # V
M2_RATIO = 3.75  # each side's PMOS source over the IGYR reference


def bias_step(time, current):
    """Time at which IGYR first reaches half of its final value."""
    final = current[-1]
    if final <= 0:
        raise MeasureError(f"IGYR ends at {final * 1e6:.3g} uA, so the bias never steps on")
    rises = crossings(time, current, final / 2, rising=True)
    if not len(rises):
        raise MeasureError("IGYR is already on at the start of the run")
    return float(rises[0])


def measure(table):
    time = table["time"]
    end = float(time[-1])
    if end < MIN_RUN:
        raise MeasureError(f"run ends at {end / NS:.1f} ns, the bench needs at least {MIN_RUN / NS:.0f} ns")

    step = bias_step(time, table["igyr"])
    final_start = end - WINDOW
    before_start = end - 2 * WINDOW
    if step >= before_start:
        raise MeasureError(f"the bias steps at {step / NS:.1f} ns, too late for the two 20 ns windows before the end")

    # cycles of the differential tank
    tank = table["tankp"] - table["tankn"]
    level = window_mean(time, tank, final_start, end)
    cycles = find_cycles(time, tank, level)
    swing = peak_to_peak(time, tank, cycles)
    final = cycles.inside(final_start, end)
    before = cycles.inside(before_start, final_start)
    if len(cycles) < MIN_CYCLES or final.sum() < 2 or before.sum() < 2:
        raise MeasureError(f"no oscillation: {len(cycles)} cycles in the run, at least {MIN_CYCLES} needed")
    final_period = cycles.period[final].mean()
    final_swing = swing[final].mean()
    if final_swing < MIN_SWING:
        raise MeasureError(f"no oscillation: final tank swing is {final_swing * 1e3:.3g} mVpp")

    # settled check
    for label, last, earlier in (
        ("period", final_period, cycles.period[before].mean()),
        ("swing", final_swing, swing[before].mean()),
    ):
        change = abs(last - earlier) / last
        if change > SETTLED:
            raise MeasureError(
                f"not settled: mean tank {label} of the last 20 ns differs by {change:.2%} "
                f"from the 20 ns before it (limit {SETTLED:.1%})"
            )

    # start-up
    first = settle_index(cycles.period, swing, final_period, final_swing)
    settled_at = cycles.start[first]
    if settled_at <= step:
        raise MeasureError("the tank is already oscillating at its final swing before the bias steps")

    # M2 current
    # R2's resistance at this corner comes from the bench's copy of it, and the
    # current is judged as a cycle mean, because the tank's swing rides on it.
    resistance = window_mean(time, table["rref"], final_start, end) / window_mean(time, table["iref"], final_start, end)
    target = M2_RATIO * window_mean(time, table["igyr"], final_start, end)
    worst = None
    for side in ("r2p", "r2n"):
        mean_time, current = cycle_mean(time, table[side] / resistance, final_period)
        if current.max() <= 0:
            raise MeasureError(f"no current through M2 on side {side[-1].upper()}")
        after = mean_time >= settled_at
        departure = np.abs(current[after] - target) / target
        value = window_mean(mean_time, current, final_start, mean_time[-1])
        if worst is None or departure.max() > worst[0]:
            worst = (float(departure.max()), value)

    return [
        ("settle_ns", (settled_at - step) / NS),
        ("tank_swing_mvpp", final_swing * 1e3),
        ("freq_mhz", 1 / final_period / 1e6),
        ("m2_ua", worst[1] * 1e6),
        ("m2_departure_pct", worst[0] * 100),
    ]


def main(argv=None):
    return run("core", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
