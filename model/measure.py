# ------------------------------------------------------------------------------
# measure.py    Waveform measurements and fits for the harvester model
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def read_table(path, columns, min_rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in columns]
    if header != wanted:
        raise MeasureError(f"{path}: columns {lines[0]}, expected {list(columns)}")
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{field}' is not finite")
            table[name].append(value)
    if len(lines) - 1 < min_rows:
        raise MeasureError(f"{path}: {len(lines) - 1} rows, expected at least {min_rows}")
    scale = table[columns[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {columns[0]} is not monotonic")
    return table


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figure(text, name):
    """The one value printed as 'name = number' in a log."""
    values = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise MeasureError(f"'{name}' printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"'{name}' = '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' = '{values[0]}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def _check_window(x, start, stop):
    slack = 1e-9 * max(abs(start), abs(stop), abs(x[-1] - x[0]))
    if start < x[0] - slack or stop > x[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run ({x[0]:g} to {x[-1]:g})")


def value_at(x, y, at):
    """y at x = at, linear between samples."""
    _check_window(x, at, at)
    for k in range(1, len(x)):
        if x[k] >= at:
            span = x[k] - x[k - 1]
            share = 0.0 if span == 0 else (at - x[k - 1]) / span
            return y[k - 1] + share * (y[k] - y[k - 1])
    return y[-1]


def average(x, y, start, stop):
    """Mean of y over start to stop, trapezoidal on uneven samples."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    _check_window(x, start, stop)
    area = 0.0
    for k in range(1, len(x)):
        left, right = max(x[k - 1], start), min(x[k], stop)
        if right <= left:
            continue
        slope = (y[k] - y[k - 1]) / (x[k] - x[k - 1])
        y_left = y[k - 1] + slope * (left - x[k - 1])
        y_right = y[k - 1] + slope * (right - x[k - 1])
        area += 0.5 * (y_left + y_right) * (right - left)
    return area / (stop - start)


def crossing(x, y, level, edge, start=None):
    """First x after start where y crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    for k in range(1, len(x)):
        if start is not None and x[k] <= start:
            continue
        before, after = y[k - 1] - level, y[k] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before > 0 >= after):
            share = before / (before - after)
            return x[k - 1] + share * (x[k] - x[k - 1])
    raise MeasureError(f"no {edge} through {level:g}")


def slew(t, v, low, high, start=None):
    """Rising slew rate between two levels, V/s."""
    if not high > low:
        raise MeasureError("slew levels out of order")
    t_low = crossing(t, v, low, "rise", start=start)
    t_high = crossing(t, v, high, "rise", start=t_low)
    return (high - low) / (t_high - t_low)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def thevenin(first, second):
    """Open-circuit voltage and output resistance through two (voltage, current) points."""
    (v_low, i_low), (v_high, i_high) = sorted([first, second])
    if v_high - v_low < 1e-3:
        raise MeasureError("source points less than 1 mV apart")
    if not i_low > i_high:
        raise MeasureError(f"source current rises with voltage ({i_low:.4g} A at {v_low:g} V, "
                           f"{i_high:.4g} A at {v_high:g} V)")
    resistance = (v_high - v_low) / (i_low - i_high)
    return v_low + i_low * resistance, resistance


def line_fit(x, y):
    """Slope and intercept of the least-squares line."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a line needs at least two points")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("a line needs two distinct points")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def clamp_fit(time, voltage, current, knee_current, span):
    """Knee voltage and conductance of the clamp on a rising ramp.

    The knee is vstore where the current first passes knee_current, and the
    conductance is taken from there to span volts above it. Both are found in
    time order, because the current can jump by decades at the knee while a
    source resistance pulls vstore back.
    """
    if not span > 0:
        raise MeasureError("clamp span must be positive")
    t_knee = crossing(time, current, knee_current, "rise")
    knee = value_at(time, voltage, t_knee)
    t_top = crossing(time, voltage, knee + span, "rise", start=t_knee)
    top_current = value_at(time, current, t_top)
    if not top_current > knee_current:
        raise MeasureError(f"clamp current falls from the knee ({top_current:.4g} A at {span:g} V above)")
    return knee, (top_current - knee_current) / span


# ------------------------------------------------------------------------------
# Steady state
# ------------------------------------------------------------------------------

def find_root(trial, first, second, tolerance, max_trials, bounds):
    """Root of trial(v) by secant steps, Illinois form once bracketed.

    Returns the root and the list of (v, trial(v)) that found it. A step out of
    bounds fails, as the held circuit's starting state is meaningless there.
    """
    points = []

    def run(voltage):
        value = trial(voltage)
        if not math.isfinite(value):
            raise MeasureError(f"trial at {voltage:g} V gave {value}")
        points.append((voltage, value))
        return value

    v_a, f_a = first, run(first)
    v_b, f_b = second, run(second)
    bracketed = f_a * f_b < 0
    while True:
        if f_b == f_a:
            raise MeasureError(f"flat trials at {v_a:g} and {v_b:g} V")
        root = v_b - f_b * (v_b - v_a) / (f_b - f_a)
        if not bounds[0] <= root <= bounds[1]:
            raise MeasureError(f"secant step to {root:.4g} V, outside {bounds[0]:g} to {bounds[1]:g} V")
        if abs(root - v_b) < tolerance:
            return root, points
        if len(points) >= max_trials:
            raise MeasureError(f"no root within {tolerance:g} V after {max_trials} trials "
                               f"(last step {root - v_b:+.4g} V)")
        f_t = run(root)
        if bracketed and f_t * f_b > 0:
            f_a = f_a / 2
        else:
            v_a, f_a = v_b, f_b
        bracketed = bracketed or f_a * f_t < 0
        v_b, f_b = root, f_t


def error_pct(model, reference):
    """Magnitude of the model's deviation from the reference, in percent."""
    if not reference > 0:
        raise MeasureError(f"reference {reference:g} is not positive")
    return abs(100.0 * (model - reference) / reference)
