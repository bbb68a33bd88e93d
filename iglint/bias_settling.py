import sys

from iglint.wake import bias_settle_time
from iglint.waveform import NS, MeasureError, run, single_edge, window_mean

OUTPUTS = ("igyr", "ineg", "ibuf", "irep", "ifix")
SINKS = ("ifix",)  # read by an ammeter into the block, so positive too
COLUMNS = ("en", *OUTPUTS)
FINAL = 10 * NS  # window at the end of the run that gives each final value
MIN_RUN = 60 * NS


def measure(table):
    time = table["time"]
    end = float(time[-1])
    if end < MIN_RUN:
        raise MeasureError(f"run ends at {end / NS:.1f} ns, the bench needs at least {MIN_RUN / NS:.0f} ns")
    enable = single_edge(time, table["en"], "en", rising=True)
    if enable >= end - 2 * FINAL:
        raise MeasureError(f"EN rises at {enable / NS:.1f} ns, too late to settle before the final window")

    figures = []
    for name in OUTPUTS:
        current = table[name]
        final = window_mean(time, current, end - FINAL, end)
        if final <= 0:
            direction = "into" if name in SINKS else "out of"
            raise MeasureError(f"{name} ends at {final * 1e6:.3g} uA, it must flow {direction} the block")
        settled = bias_settle_time(time, current, final)
        if settled <= enable:
            raise MeasureError(f"{name} is already within 1% of its final value before EN rises")
        figures += [(f"{name}_ua", final * 1e6), (f"{name}_settle_ns", (settled - enable) / NS)]
    figures.append(("bias_settle_ns", max(value for name, value in figures if name.endswith("_settle_ns"))))
    return figures


def main(argv=None):
    return run("biasgen", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
