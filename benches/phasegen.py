# ------------------------------------------------------------------------------
# phasegen.py  pulse order, overlap, gap, duty and edges of lo[7:0]
# ------------------------------------------------------------------------------
import math
import os
import sys

FILE_NAME = "phasegen_lo.txt"
CHANNELS = 8
BURST_SPLIT = 1.0e-9      # an all-low stretch this long ends an arrival
WINDOW = 1 + 3 * CHANNELS # start pulse and three LO periods
MIN_ROWS = 100


class WaveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_waves(path):
    """Time and the eight lo columns of an ngspice wrdata file with one scale."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")

    header = lines[0]
    expected = ["time"] + [f"v(lo{k})" for k in range(CHANNELS)]
    if [name.lower() for name in header] != expected:
        raise WaveError(f"{path}: header {header} is not {expected}")

    time, waves = [], [[] for _ in range(CHANNELS)]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != CHANNELS + 1:
            raise WaveError(f"{path}:{number}: {len(fields)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not finite")
        if time and values[0] < time[-1]:
            raise WaveError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for k in range(CHANNELS):
            waves[k].append(values[k + 1])
    if len(time) < MIN_ROWS:
        raise WaveError(f"{path}: only {len(time)} rows")
    return time, waves


# ------------------------------------------------------------------------------
# Edges and pulses
# ------------------------------------------------------------------------------

def crossings(time, wave, level):
    """Interpolated times where wave crosses level, each with +1 (up) or -1."""
    found = []
    for i in range(1, len(time)):
        low, high = wave[i - 1], wave[i]
        if (low < level) != (high < level):
            t = time[i - 1] + (level - low) / (high - low) * (time[i] - time[i - 1])
            found.append((t, 1 if high > low else -1))
    return found


def pulses(time, wave, vdd):
    """(rise, fall) pairs at VDD/2; a pulse cut by either end of the run is dropped."""
    found, rise = [], None
    for t, sense in crossings(time, wave, vdd / 2):
        if sense > 0:
            rise = t
        elif rise is not None:
            found.append((rise, t))
            rise = None
    return found


def edge_time(time, wave, vdd, t50, sense):
    """10-90 % time of the edge through t50, or None if it is not whole."""
    centre = _index_at(time, t50)
    low, high = 0.1 * vdd, 0.9 * vdd
    start_level, end_level = (low, high) if sense > 0 else (high, low)

    i = centre
    while i > 0 and (wave[i] - start_level) * sense > 0:
        i -= 1
    if (wave[i] - start_level) * sense > 0:
        return None
    t_start = _interpolate(time, wave, i, start_level)

    j = centre
    while j < len(time) - 1 and (wave[j] - end_level) * sense < 0:
        j += 1
    if (wave[j] - end_level) * sense < 0:
        return None
    t_end = _interpolate(time, wave, j - 1, end_level)
    return t_end - t_start


def _index_at(time, t):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    return low


def _interpolate(time, wave, i, level):
    a, b = wave[i], wave[i + 1]
    if a == b:
        return time[i]
    return time[i] + (level - a) / (b - a) * (time[i + 1] - time[i])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(time, waves, vdd):
    """Figures over every arrival; a figure that could not be measured is absent."""
    tagged = []
    for channel, wave in enumerate(waves):
        for rise, fall in pulses(time, wave, vdd):
            tagged.append((rise, fall, channel))
    tagged.sort()

    # Precharge intervals: all eight high at once
    events = sorted([(rise, 1) for rise, _, _ in tagged] + [(fall, -1) for _, fall, _ in tagged])
    high_count, all_high, overlap_spans, start = 0, [], [], None
    for t, step in events:
        before = high_count
        high_count += step
        if before < 2 <= high_count:
            start = t
        if before >= 2 > high_count:
            overlap_spans.append((start, t))
        if high_count == CHANNELS and before < CHANNELS:
            all_high.append(t)

    def forced(rise, fall):
        return any(rise <= t <= fall for t in all_high)

    running = [pulse for pulse in tagged if not forced(pulse[0], pulse[1])]

    # Arrivals: runs of pulses with no long all-low stretch between them
    bursts, latest_fall = [], None
    for pulse in running:
        if latest_fall is None or pulse[0] - latest_fall > BURST_SPLIT:
            bursts.append([])
        bursts[-1].append(pulse)
        latest_fall = pulse[1] if latest_fall is None else max(latest_fall, pulse[1])

    figures = {"arrivals": len(bursts), "precharge_count": len(all_high)}
    if not bursts:
        return figures

    # Each arrival is judged from its first pulse over three LO periods. The
    # asynchronous stop that follows cuts a pulse and is not judged.
    short = sum(1 for burst in bursts if len(burst) < WINDOW + 1)
    windows = [burst[:WINDOW] for burst in bursts if len(burst) >= WINDOW + 1]
    figures["short_arrivals"] = short
    if not windows:
        return figures

    spans = [(window[0][0], max(pulse[1] for pulse in window)) for window in windows]
    overlaps = sum(1 for lo, hi in overlap_spans
                   if any(start <= lo <= stop for start, stop in spans))

    order_errors, gaps, duties, edges = 0, [], [], []
    for window in windows:
        for previous, current in zip(window, window[1:]):
            if current[2] != (previous[2] + 1) % CHANNELS:
                order_errors += 1
            else:
                gaps.append(current[0] - previous[1])

        periods = []
        for channel in range(CHANNELS):
            rises = [pulse[0] for pulse in window if pulse[2] == channel]
            periods += [b - a for a, b in zip(rises, rises[1:])]
        periods.sort()
        if periods:
            period = periods[len(periods) // 2]
            # The first pulse starts at release and may be short or long
            for rise, fall, _ in window[1:]:
                duties.append(100.0 * (fall - rise) / period)

        for rise, fall, channel in window:
            for t50, sense in ((rise, 1), (fall, -1)):
                value = edge_time(time, waves[channel], vdd, t50, sense)
                if value is not None:
                    edges.append(value)

    figures["order_errors"] = order_errors
    figures["overlaps"] = overlaps
    if gaps:
        figures["gap_min_ps"] = 1e12 * min(gaps)
        figures["gap_max_ps"] = 1e12 * max(gaps)
    if duties:
        figures["duty_min_pct"] = min(duties)
        figures["duty_max_pct"] = max(duties)
    if edges:
        figures["edge_max_ps"] = 1e12 * max(edges)
    return figures


REQUIRED = ("arrivals", "short_arrivals", "precharge_count", "order_errors", "overlaps", "gap_min_ps",
            "gap_max_ps", "duty_min_pct", "duty_max_pct", "edge_max_ps")


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("phasegen.py: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, FILE_NAME)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("phasegen.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    try:
        time, waves = read_waves(path)
    except WaveError as error:
        print(f"phasegen.py: {error}", file=sys.stderr)
        return 1

    figures = measure(time, waves, vdd)
    for name in REQUIRED:
        if name in figures:
            value = figures[name]
            text = f"{value:d}" if isinstance(value, int) else f"{value:.2f}"
            print(f"{name} = {text}")
    missing = [name for name in REQUIRED if name not in figures]
    if missing or figures["arrivals"] == 0:
        print(f"phasegen.py: not measured: {', '.join(missing) or 'arrivals'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
