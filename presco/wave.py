# ==============================================================================
# wave.py   strict wrdata reader and waveform primitives
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np


class InputError(Exception):
    """Bench output that is missing, empty, truncated or garbled."""


# ---------------------------------------------------------------------------------------------
# Reading


def read_table(path, columns, axis="time"):
    """{name: array} of a complete wrdata table with vector names, or InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise InputError(f"{path}: cannot read: {err}") from err
    lines = [(n, ln) for n, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    # Test inputs may open with comment lines, which wrdata never writes.
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise InputError(f"{path}: empty file")
    header = lines[0][1].split()
    names = [h.lower() for h in header]
    if names[0] != axis:
        raise InputError(f"{path}: first column is '{header[0]}', expected '{axis}'")

    # a name x also matches v(x), case-insensitively
    def find(name):
        want = name.lower()
        hits = [i for i, h in enumerate(names) if h == want]
        if not hits:
            hits = [i for i, h in enumerate(names) if h == f"v({want})"]
        if not hits:
            raise InputError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        if len(hits) > 1:
            raise InputError(f"{path}: column '{name}' appears {len(hits)} times")
        return hits[0]

    # rows
    index = {name: find(name) for name in [axis, *columns]}
    rows = lines[1:]
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows (header only or truncated)")
    width = len(header)
    data = np.empty((len(rows), width))
    for k, (lineno, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != width:
            raise InputError(
                f"{path}:{lineno}: {len(fields)} fields, header has {width} (truncated row?)")
        try:
            data[k] = [float(f) for f in fields]
        except ValueError as err:
            raise InputError(f"{path}:{lineno}: not a number: {err}") from err
    bad = ~np.isfinite(data)
    if bad.any():
        k, j = np.argwhere(bad)[0]
        raise InputError(f"{path}:{rows[k][0]}: column '{header[j]}' is {data[k, j]}")

    # axis
    out = {name: data[:, i].copy() for name, i in index.items()}
    x = out[axis]
    step = np.diff(x)
    if axis == "frequency":
        if (x <= 0).any() or (step <= 0).any():
            raise InputError(f"{path}: frequency axis not positive and strictly increasing")
    else:
        if (step < 0).any():
            k = int(np.argmax(step < 0)) + 1
            raise InputError(f"{path}:{rows[k][0]}: time runs backwards ({x[k - 1]} -> {x[k]})")
        if x[-1] <= x[0]:
            raise InputError(f"{path}: time axis spans no time")
    return out


def cell_sources(path):
    """{cell: True if extracted} from the cell headers of a signoff cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    text = path.read_text()
    # signoff heads each cell with "* CELL", or "* CELL, extracted by Magic" or "..., extracted
    # by the project" (a netlist the project gives), and a netlist may add comments of its own
    cells = re.findall(r"^\* (\w+)(, extracted by (?:Magic|the project))?\s*\n(?:\*[^\n]*\n)*"
                       r"\.subckt (\w+)", text, re.M)
    if not cells or any(name != subckt for name, _, subckt in cells):
        raise InputError(f"{path}: no cell headers above the subcircuits")
    return {name: bool(tag) for name, tag, _ in cells}


# ---------------------------------------------------------------------------------------------
# Levels and edges


def edges(t, y, level, hyst):
    """Interpolated rising and falling crossings of `level`, with a Schmitt band of +-hyst.

    An edge must cross the whole band, and its time is the last crossing of `level` inside that
    transition, so a glitch within the band makes no edge.
    """
    y = np.asarray(y, float)
    out = np.flatnonzero((y > level + hyst) | (y < level - hyst))
    rises, falls = [], []
    if out.size < 2:
        return np.array(rises), np.array(falls)
    state = y[out] > level
    change = np.flatnonzero(state[1:] != state[:-1])
    for c in change:
        a, b = out[c], out[c + 1]  # last sample of the old state, first of the new one
        seg = y[a:b + 1] >= level
        if state[c + 1]:
            k = a + int(np.flatnonzero(~seg[:-1] & seg[1:])[-1])
        else:
            k = a + int(np.flatnonzero(seg[:-1] & ~seg[1:])[-1])
        tc = cross_time(t, y, k, level)
        (rises if state[c + 1] else falls).append(tc)
    return np.array(rises), np.array(falls)


def cross_time(t, y, k, level):
    dy = y[k + 1] - y[k]
    if dy == 0:
        return float(t[k])
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / dy)


def first_reach(t, y, level):
    hit = np.flatnonzero(np.asarray(y) >= level)
    if hit.size == 0:
        return None
    k = int(hit[0])
    if k == 0:
        return float(t[0])
    return cross_time(t, y, k - 1, level)


def last_entry(t, y, lo, hi=math.inf):
    """Start of the last stretch of y within [lo, hi] that lasts to the end, or None."""
    y = np.asarray(y, float)
    inside = (y >= lo) & (y <= hi)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(t[0])
    j = int(outside[-1])
    bound = lo if y[j] < lo else hi
    return cross_time(t, y, j, bound)


# ---------------------------------------------------------------------------------------------
# Windows


def window(t, y, a, b):
    if not (t[0] <= a <= b <= t[-1]):
        raise InputError(f"window [{a}, {b}] lies outside the record [{t[0]}, {t[-1]}]")
    inner = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inner], [b]))
    yw = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return tw, yw


def mean_over(t, y, a, b):
    tw, yw = window(t, y, a, b)
    if b <= a:
        raise InputError(f"empty averaging window [{a}, {b}]")
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (b - a))


def ptp_over(t, y, a, b):
    return float(np.ptp(window(t, y, a, b)[1]))


def max_abs_over(t, y, a, b):
    return float(np.max(np.abs(window(t, y, a, b)[1])))


# ---------------------------------------------------------------------------------------------
# Oscillation envelope


def half_cycle_peaks(t, x, hyst):
    """Times and values of the largest |x| in each complete half-cycle of x about zero."""
    rises, falls = edges(t, x, 0.0, hyst)
    c = np.sort(np.concatenate((rises, falls)))
    tp, ap = [], []
    for c0, c1 in zip(c[:-1], c[1:]):
        i0 = int(np.searchsorted(t, c0, "right"))
        i1 = int(np.searchsorted(t, c1, "left"))
        if i1 <= i0:
            continue
        k = i0 + int(np.argmax(np.abs(x[i0:i1])))
        tp.append(float(t[k]))
        ap.append(float(abs(x[k])))
    return np.array(tp), np.array(ap)


def envelope_mean(tp, ap, a, b):
    """Time average over [a, b] of the envelope through the peaks (tp, ap).

    The envelope counts as zero before the first peak and holds the last peak after it.
    """
    lo = max(a, float(tp[0]))
    if lo >= b:
        return 0.0
    grid = np.concatenate(([lo], tp[(tp > lo) & (tp < b)], [b]))
    env = np.interp(grid, tp, ap)
    return float(np.sum(0.5 * (env[1:] + env[:-1]) * np.diff(grid)) / (b - a))


def toggle_entry(edge_times, t_end, gap_max):
    """Start of the last run of CLK edges no further apart than gap_max that reaches t_end."""
    e = np.sort(np.asarray(edge_times, float))
    if e.size == 0 or t_end - e[-1] > gap_max:
        return None
    gaps = np.flatnonzero(np.diff(e) > gap_max)
    return float(e[gaps[-1] + 1]) if gaps.size else float(e[0])
