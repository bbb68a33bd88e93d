import sys

from iglint.waveform import US, MeasureError, run, single_edge, window_mean

COLUMNS = ("en", "idd")

WINDOW = 5 * US
DRIFT = 0.05


def measure(table):
    time = table["time"]
    end = float(time[-1])
    fall = single_edge(time, table["en"], "en", rising=False)
    if end - 2 * WINDOW < fall:
        raise MeasureError(
            f"run ends {(end - fall) / US:.2f} us after EN falls, "
            f"the two {WINDOW / US:.0f} us windows need {2 * WINDOW / US:.0f} us"
        )

    current = table["idd"]
    last = window_mean(time, current, end - WINDOW, end)
    before = window_mean(time, current, end - 2 * WINDOW, end - WINDOW)
    if last <= 0:
        raise MeasureError(f"idd is {last * 1e6:.3g} uA, the deck must give the current into the IP as positive")
    if abs(before - last) > DRIFT * last:
        raise MeasureError(
            f"idd still drifting: {before * 1e6:.4g} uA in the 5 us before the last 5 us "
            f"against {last * 1e6:.4g} uA at the end (limit {DRIFT:.0%})"
        )

    return [("idd_ua", last * 1e6)]


def main(argv=None):
    return run("sleep", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
