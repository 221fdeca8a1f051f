"""Settling time of a wake-up record, from ngspice wrdata output."""

import argparse
import sys

import numpy as np


class RecordError(ValueError):
    pass


def read_wrdata(path, columns):
    """Return time and the value columns of a wrdata file of `columns` vectors."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise RecordError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    if len(rows) < 3:
        raise RecordError(f"{path}: too few rows ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_edge(time, signal):
    """Time at which signal first rises through half of its swing."""
    low, high = np.min(signal), np.max(signal)
    if high - low <= 0:
        raise RecordError("enable never moves")
    half = 0.5 * (low + high)
    above = signal >= half
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    if len(starts) == 0:
        raise RecordError("enable has no rising edge")
    k = starts[0]
    return time[k] + (half - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def moving_average(time, value, window):
    """Average of value over [t - window, t], exact for piecewise-linear records."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    valid = time >= time[0] + window
    earlier = np.interp(time[valid] - window, time, integral)
    return time[valid], (integral[valid] - earlier) / window


def settle_time(time, value, start, window=5e-9, tolerance=1e-3, final_span=0.5e-6):
    """Time from start to the last instant the windowed average leaves final +- tolerance."""
    if time[-1] - final_span <= start:
        raise RecordError("record ends before the final span")
    final_mask = time >= time[-1] - final_span
    t_final = time[final_mask]
    final = np.trapezoid(value[final_mask], t_final) / (t_final[-1] - t_final[0])
    t_avg, average = moving_average(time, value, window)
    after = t_avg >= start
    t_avg, average = t_avg[after], average[after]
    outside = np.nonzero(np.abs(average - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(t_avg):
        raise RecordError("still outside the band at the end of the record")
    # interpolate the crossing back into the band
    d0 = abs(average[last] - final) - tolerance
    d1 = abs(average[last + 1] - final) - tolerance
    crossing = t_avg[last] + d0 / (d0 - d1) * (t_avg[last + 1] - t_avg[last])
    # the final value is only known once the whole final span lies inside the band
    if crossing >= time[-1] - final_span:
        raise RecordError("not settled before the final span")
    return crossing - start, final


def falling_edge_last(time, signal):
    """Time of the last fall of signal through half of its swing."""
    low, high = np.min(signal), np.max(signal)
    if high - low <= 0:
        raise RecordError("the aggressor never switches")
    above = signal >= 0.5 * (low + high)
    ends = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(ends) == 0:
        raise RecordError("the aggressor never stops")
    return time[ends[-1] + 1]


def span_average(time, value, begin, end):
    mask = (time >= begin) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise RecordError(f"no samples between {begin} and {end} s")
    return np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def aggressor_shift(time, value, drive, start, settle, final, margin=0.2e-6, span=0.2e-6):
    """Level with the aggressor on less the final level after it stops.

    The aggressor must run on for margin past the settling instant, or the
    settling time was judged partly without it."""
    end = falling_edge_last(time, drive)
    if start + settle + margin > end:
        raise RecordError(f"the aggressor stops {(end - start) * 1e6:.3f} us after enable, "
                          f"less than {margin * 1e6:.1f} us past settling at {settle * 1e6:.3f} us")
    return span_average(time, value, end - span, end) - final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file with out and the enable pin")
    parser.add_argument("--name", default="settle_us")
    parser.add_argument("--after", type=float, default=0.0, help="ignore the record before this time (s)")
    parser.add_argument("--final-span", type=float, default=0.5e-6, help="end of the record averaged as the final value (s)")
    parser.add_argument("--least-record", type=float, default=0.0, help="the record must run this long after enable (s)")
    parser.add_argument("--aggressor", action="store_true",
                        help="a third column holds the aggressor's drive, which must outlast settling by 0.2 us")
    args = parser.parse_args(argv)
    time, columns = read_wrdata(args.record, 3 if args.aggressor else 2)
    keep = time >= args.after
    if np.count_nonzero(keep) < 3:
        raise RecordError(f"{args.record}: nothing after {args.after} s")
    time = time[keep]
    out, enable, *drive = (column[keep] for column in columns)
    start = rising_edge(time, enable)
    if time[-1] - start < args.least_record:
        raise RecordError(f"the record ends {(time[-1] - start) * 1e6:.3f} us after enable, "
                          f"short of {args.least_record * 1e6:.2f} us")
    settle, final = settle_time(time, out, start, final_span=args.final_span)
    print(f"{args.name} = {settle * 1e6:.4f}")
    print(f"final_v = {final:.6f}")
    if args.aggressor:
        shift = aggressor_shift(time, out, drive[0], start, settle, final)
        print(f"aggressor_shift_mv = {shift * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
