import sys

import numpy as np

from iglint.waveform import NS, MeasureError, find_cycles, peak_to_peak, run, single_edge, window_mean

COLUMNS = ("tankp", "tankn", "mark")

WINDOW = 20e-9  # before the step, at the end, and the two checks beside them
SETTLED = 0.01  # swing and period, window against the one before it
MIN_STEP = 0.02  # the step must move the swing by at least this fraction
MIN_CYCLES = 8  # in each window


def window_figures(cycles, swing, start, stop, label):
    inside = cycles.inside(start, stop)
    if inside.sum() < MIN_CYCLES:
        raise MeasureError(
            f"{inside.sum()} cycles {label} ({start / NS:.1f} to {stop / NS:.1f} ns), at least {MIN_CYCLES} needed"
        )
    return float(swing[inside].mean()), float(cycles.period[inside].mean())


def settled(cycles, swing, stop, label):
    """Swing and period of the window ending at stop, checked against the window before it."""
    last = window_figures(cycles, swing, stop - WINDOW, stop, label)
    earlier = window_figures(cycles, swing, stop - 2 * WINDOW, stop - WINDOW, label)
    for name, now, then in zip(("swing", "period"), last, earlier):
        change = abs(now - then) / now
        if change > SETTLED:
            raise MeasureError(
                f"not settled {label}: the tank {name} of the 20 ns up to {stop / NS:.1f} ns differs by "
                f"{change:.2%} from the 20 ns before it (limit {SETTLED:.0%})"
            )
    return last


def measure(table):
    time = table["time"]
    end = float(time[-1])
    step = single_edge(time, table["mark"], "the step marker", rising=True)
    if step - 2 * WINDOW < time[0] or step + 3 * WINDOW > end:
        raise MeasureError(
            f"the step at {step / NS:.1f} ns needs 40 ns before it and 60 ns after it in a run to {end / NS:.1f} ns"
        )

    tank = table["tankp"] - table["tankn"]
    level = window_mean(time, tank, step - WINDOW, step)
    cycles = find_cycles(time, tank, level)
    swing = peak_to_peak(time, tank, cycles)
    before_swing, before_period = settled(cycles, swing, step, "before the step")
    after_swing, after_period = settled(cycles, swing, end, "at the end")

    change = (after_swing - before_swing) / before_swing
    if abs(change) < MIN_STEP:
        raise MeasureError(f"the step moved the tank swing by only {change:.2%}, at least {MIN_STEP:.0%} needed")

    # overshoot beyond the final swing, in the step's direction, as a share of the step
    following = cycles.start >= step
    beyond = (swing[following] - after_swing) * np.sign(change)
    overshoot = max(0.0, float(beyond.max())) / abs(after_swing - before_swing)
    sensitivity = np.log(before_period / after_period) / np.log(after_swing / before_swing)

    return [
        ("step_pct", change * 100),
        ("overshoot_pct", overshoot * 100),
        ("dlnf_dlna", float(sensitivity)),
        ("tank_swing_mvpp", after_swing * 1e3),
        ("freq_mhz", 1 / after_period / 1e6),
    ]


def main(argv=None):
    return run("step", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
