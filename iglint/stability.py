import math
import sys
from pathlib import Path

from iglint.gyrator import COLUMNS, NAME, inductor, resonance
from iglint.waveform import MeasureError, read_table

Q_RANGE = (2.0, 8.0)
MAX_SHARE = 0.8


def delay_share(quality, plain_quality):
    """x in Q = Q0 / (1 - x), the share of the series loss that RF's delay cancels."""
    if quality <= 0:
        raise MeasureError(f"tank Q is {quality:.3g}, so the port is not a stable resonator")
    return 1 - plain_quality / quality


def corner_cases(real, plain):
    """Q, Q0 and x for every band and current of one corner."""
    rows = []
    paths = sorted(path for path in real.glob("gyrator_ac_b*_i*.txt") if NAME.search(path.name))
    if not paths:
        raise MeasureError(f"no gyrator_ac_b*_i*.txt files in {real}")
    for path in paths:
        match = NAME.search(path.name)
        band, current = int(match.group(1)), int(match.group(2))
        if not (plain / path.name).exists():
            raise MeasureError(f"{path.name}: no plain-loop run beside it in {plain}")
        try:
            table = read_table(path, COLUMNS, axis="frequency")
            inductor(table)
            frequency, quality = resonance(table)
            _, plain_quality = resonance(read_table(plain / path.name, COLUMNS, axis="frequency"))
            share = delay_share(quality, plain_quality)
        except MeasureError as error:
            rows.append((band, current, str(error)))
            continue
        rows.append((band, current, frequency, quality, plain_quality, share))
    return sorted(rows, key=lambda row: row[:2])


def report(real_root, plain_root):
    lines = ["| corner | band | IGYR, uA | f0, MHz | tank_q | plain Q0 | x | inside |", "|---|---|---|---|---|---|---|---|"]
    misses = []
    corners = sorted(folder.name for folder in real_root.iterdir() if folder.is_dir())
    if not corners:
        raise MeasureError(f"no corner folders in {real_root}")
    for corner in corners:
        for row in corner_cases(real_root / corner, plain_root / corner):
            if len(row) == 3:
                band, current, reason = row
                misses.append(f"{corner} b{band} {current} uA")
                lines.append(f"| {corner} | {band} | {current} | | | | | no: {reason} |")
                continue
            band, current, frequency, quality, plain_quality, share = row
            inside = Q_RANGE[0] <= quality <= Q_RANGE[1] and share <= MAX_SHARE
            if not inside:
                misses.append(f"{corner} b{band} {current} uA")
            lines.append(
                f"| {corner} | {band} | {current} | {frequency / 1e6:.0f} | {quality:.2f} | "
                f"{plain_quality:.2f} | {share:.2f} | {'yes' if inside else 'no'} |"
            )
    total = len(lines) - 2
    lines.append("")
    lines.append(f"outside Q {Q_RANGE[0]:g} to {Q_RANGE[1]:g} or x above {MAX_SHARE:g}, or not measured: {len(misses)} of {total} cases")
    return "\n".join(lines), len(misses)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print("usage: python3 -m iglint.stability REAL_RUNS PLAIN_RUNS", file=sys.stderr)
        return 2
    try:
        text, misses = report(Path(argv[0]), Path(argv[1]))
    except (MeasureError, FileNotFoundError) as error:
        print(f"iglint.stability: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
