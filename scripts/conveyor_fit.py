#!/usr/bin/env python3
"""Fit of the conveyor model to the block bench sweeps."""

import math
import os

import numpy as np

# Grid of the class-AB rest current, amperes, in 8 % steps up to 9.8 uA. The output devices
# rest near 4 uA, and the top of the grid stands for halves that bend the Z current as a plain
# parabola over the sweep.
REST_GRID = np.geomspace(0.3e-6, 100e-6, 76)[:46]

# Follower transfer fitted over Y at half supply +/- this span, volts
TRANSFER_SPAN = 0.5

# Z voltage fitted over half supply +/- these spans, volts. The outputs into BP leave
# saturation beyond about 0.3 V, where their current bends too sharply for the polynomial.
Z_SPAN_OUT = 0.5
Z_SPAN_BP = 0.3

# X resistance taken over X currents up to this size, amperes
RX_SPAN = 5.5e-6

# Order of the soft current limit of a half, as in the model
LIMIT_ORDER = 4

# Grids of the test pair's slope voltage and offset, volts
SLOPE_GRID = np.linspace(0.02, 0.30, 141)
OFFSET_GRID = np.linspace(-0.04, 0.04, 81)


class FitError(Exception):
    pass


class HalfSignError(FitError):
    pass


def read_sweep(path):
    """Return the columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FitError(f"no sweep file {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FitError(f"{path} line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number} is not numeric")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(sweep, name, path="sweep"):
    if name not in sweep:
        raise FitError(f"{path} has no column {name}")
    return sweep[name]


def limited(current, largest):
    """Return a half's current with the soft limit of the model at its largest value."""
    return current / (1 + (current / largest) ** LIMIT_ORDER) ** (1 / LIMIT_ORDER)


def split_halves(current, rest, limits=None):
    """Return the sourcing and sinking halves of a class-AB output current.

    limits, if given, holds the largest current of each half, in the order of the halves.
    """
    middle = np.sqrt(0.25 * current * current + rest * rest)
    source, sink = middle + 0.5 * current, middle - 0.5 * current
    if limits is not None:
        source, sink = limited(source, limits[0]), limited(sink, limits[1])
    return source, sink


def fit_halves(ix, iz, gain, rest=None, limits=None):
    """Fit Z = gain ((1 + ep) source - (1 + en) sink + k ix^3) + offset.

    gain is the nominal signed gain of the output (for example -n/4). Returns a
    dict with ep, en, k, offset, rest and the rms residual. Without rest the
    class-AB rest current is searched on its grid.
    """
    ix = np.asarray(ix, dtype=float)
    iz = np.asarray(iz, dtype=float)
    if ix.size < 5 or ix.size != iz.size:
        raise FitError("a Z sweep needs five or more points of X and Z current")
    if gain == 0:
        raise FitError("the nominal Z gain is zero")
    if np.ptp(ix) <= 0:
        raise FitError("the X current does not move in the sweep")
    target = iz / gain
    best = None
    for candidate in (REST_GRID if rest is None else [rest]):
        source, sink = split_halves(ix, candidate, limits)
        basis = np.column_stack([source, -sink, ix ** 3, np.ones_like(ix) / gain])
        scale = np.abs(basis).max(axis=0)
        scale[scale == 0] = 1.0
        solution, _, _, _ = np.linalg.lstsq(basis / scale, target, rcond=None)
        solution = solution / scale
        residual = float(np.sqrt(np.mean((basis @ solution - target) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, candidate, solution)
    residual, candidate, (source_gain, sink_gain, cubic, offset) = best
    if source_gain <= 0 or sink_gain <= 0:
        raise HalfSignError(f"Z gain of a half has the wrong sign (source {source_gain:.3g}, sink {sink_gain:.3g})")
    return {"ep": source_gain - 1.0, "en": sink_gain - 1.0, "k": cubic, "offset": offset,
            "rest": candidate, "residual": residual * abs(gain)}


def fit_rx(ix, vx):
    """Return the X resistance from X voltage against X current near zero."""
    ix = np.asarray(ix, dtype=float)
    vx = np.asarray(vx, dtype=float)
    near = np.abs(ix) <= RX_SPAN
    if near.sum() < 2 or np.ptp(ix[near]) <= 0:
        raise FitError("too few points near zero X current for the X resistance")
    slope = np.polyfit(ix[near], vx[near], 1)[0]
    rx = -slope
    if not rx > 0:
        raise FitError(f"X resistance {rx:.3g} Ohm is not positive")
    return float(rx)


def fit_transfer(vy, vx, ix, rx, centre):
    """Fit the follower's open-circuit transfer about centre, and its swing limits."""
    vy = np.asarray(vy, dtype=float)
    source = np.asarray(vx, dtype=float) + rx * np.asarray(ix, dtype=float)
    u = vy - centre
    inside = np.abs(u) <= TRANSFER_SPAN + 1e-9
    if inside.sum() < 6:
        raise FitError("too few points of the Y sweep inside the transfer span")
    a3, a2, a1, a0 = np.polyfit(u[inside], source[inside] - centre, 3)
    if not 0.5 < a1 < 1.5:
        raise FitError(f"follower gain {a1:.3g} is far from 1")
    return {"vos": float(a0), "a1": float(a1), "a2": float(a2), "a3": float(a3),
            "vlo": float(source.min()), "vhi": float(source.max())}


def phase_of(real, imag, sign=1.0):
    """Return the phase in radians of a response against its nominal sign."""
    if not (math.isfinite(real) and math.isfinite(imag)) or (real == 0 and imag == 0):
        raise FitError("an AC response is zero or not finite")
    return math.atan2(imag * sign, real * sign)


def in_phase_error(real, imag, gain):
    """Return the relative error of the in-phase part of a response against its nominal gain."""
    if gain == 0 or not (math.isfinite(real) and math.isfinite(imag)):
        raise FitError("an AC response or its nominal gain is not usable")
    error = real / gain - 1.0
    if abs(error) > 0.9:
        raise FitError(f"in-phase gain is {error * 100:.0f} % off its nominal value")
    return error


def lead_time(real, imag, sign, frequency):
    """Return the lead (positive) or lag (negative) time of a path at frequency."""
    angle = phase_of(real, imag, sign)
    if abs(angle) > math.radians(30):
        raise FitError(f"phase {math.degrees(angle):.1f} deg is outside a first-order lead or lag")
    return math.tan(angle) / (2 * math.pi * frequency)


def pole_time(real, imag, frequency):
    """Return the time constant of a single pole from its phase at frequency."""
    angle = phase_of(real, imag)
    if angle > 0:
        raise FitError(f"follower phase {math.degrees(angle):.2f} deg leads")
    return math.tan(-angle) / (2 * math.pi * frequency)


def output_impedance(load, real, imag):
    """Return the X output impedance from the X voltage with the far end of its load driven."""
    vx = complex(real, imag)
    if not (load > 0 and math.isfinite(real) and math.isfinite(imag)) or abs(1 - vx) < 1e-6:
        raise FitError("the X voltage of the load-driven run is not usable")
    return load * vx / (1 - vx)


def copied_capacitance(y_driven, load_driven, load, frequency):
    """Return the capacitance on X whose current a Z path copies with the X current.

    y_driven and load_driven are Z over the load current as complex numbers, with Y and
    with the far end of the load driven. Only the first sees the voltage of X move.
    """
    if load_driven == 0 or not load > 0:
        raise FitError("the load-driven Z response is zero")
    ratio = y_driven / load_driven
    return ratio.imag / (2 * math.pi * frequency * load)


def fit_test_pair(dv, current):
    """Fit current = tail tanh((dv - offset) / slope) + rest to the test pair."""
    dv = np.asarray(dv, dtype=float)
    current = np.asarray(current, dtype=float)
    if dv.size < 6 or dv.size != current.size:
        raise FitError("the test pair sweep needs six or more points")
    best = None
    for slope in SLOPE_GRID:
        for offset in OFFSET_GRID:
            shape = np.tanh((dv - offset) / slope)
            basis = np.column_stack([shape, np.ones_like(dv)])
            solution, _, _, _ = np.linalg.lstsq(basis, current, rcond=None)
            residual = float(np.sqrt(np.mean((basis @ solution - current) ** 2)))
            if best is None or residual < best[0]:
                best = (residual, slope, offset, solution)
    residual, slope, offset, (tail, rest) = best
    if not tail > 0:
        raise FitError(f"test pair current {tail:.3g} A does not undamp the loop")
    return {"tail": float(tail), "slope": float(slope), "offset": float(offset),
            "rest": float(rest), "residual": residual}


def fit_y_current(vy, iz, ix, gain, centre):
    """Fit the Z current against Y at zero X current, per unit of the nominal gain.

    Returns the first, second and third order coefficients about centre, in amperes per
    volt to that power. The Z current of the small X current is taken out with gain.
    """
    vy = np.asarray(vy, dtype=float)
    if vy.size < 5 or gain == 0:
        raise FitError("the Y sweep of the Z current needs five or more points and a gain")
    u = vy - centre
    current = (np.asarray(iz, dtype=float) - gain * np.asarray(ix, dtype=float)) / gain
    middle = int(np.argmin(np.abs(u)))
    if abs(u[middle]) > 1e-6:
        raise FitError("the Y sweep of the Z current has no point at the centre")
    basis = np.column_stack([u, u ** 2, u ** 3])
    solution, _, _, _ = np.linalg.lstsq(basis, current - current[middle], rcond=None)
    return tuple(float(value) for value in solution)


def fit_z_voltage(vz, low, zero, high, gain, centre, span):
    """Fit the Z current against the output's own voltage, per unit of the nominal gain.

    low, zero and high are (X current, Z current) pairs of arrays over the Z voltages vz,
    taken at a negative, zero and positive X current. Only the points within span of centre
    are fitted. Returns the static current from the first to the fourth power of the voltage
    about centre, in amperes per volt to that power, and the relative change of the gain per
    volt and volt squared.
    """
    vz = np.asarray(vz, dtype=float)
    if vz.size < 5 or gain == 0:
        raise FitError("the Z voltage sweep needs five or more points and a gain")
    u = vz - centre
    middle = int(np.argmin(np.abs(u)))
    if abs(u[middle]) > 1e-6:
        raise FitError("the Z voltage sweep has no point at the centre")
    (ix_low, iz_low), (ix_zero, iz_zero), (ix_high, iz_high) = (
        (np.asarray(ix, dtype=float), np.asarray(iz, dtype=float)) for ix, iz in (low, zero, high))
    for array in (ix_low, iz_low, ix_zero, iz_zero, ix_high, iz_high):
        if array.shape != vz.shape:
            raise FitError("the Z voltage sweeps differ in length")
    if not np.all(ix_high - ix_low > 0):
        raise FitError("the X currents of the Z voltage sweep are not in order")
    inside = np.abs(u) <= span + 1e-9
    if inside.sum() < 6:
        raise FitError("too few points of the Z voltage sweep inside its span")
    u, ix_low, iz_low, ix_zero, iz_zero, ix_high, iz_high = (
        array[inside] for array in (u, ix_low, iz_low, ix_zero, iz_zero, ix_high, iz_high))
    middle = int(np.argmin(np.abs(u)))

    # Gain between the two X currents, against its value at the centre
    slope = (iz_high - iz_low) / (ix_high - ix_low)
    if not slope[middle] * gain > 0:
        raise FitError(f"Z gain {slope[middle]:.3g} has the wrong sign against {gain:g}")
    relative = slope / slope[middle] - 1
    if np.max(np.abs(relative)) > 0.5:
        raise FitError(f"Z gain moves by {np.max(np.abs(relative)) * 100:.0f} % over the Z voltage sweep")
    basis = np.column_stack([u, u ** 2, u ** 3, u ** 4])
    gain_terms, _, _, _ = np.linalg.lstsq(basis[:, :2], relative, rcond=None)

    # Static current at zero X current, with the small X current taken out at its own gain
    static = (iz_zero - slope * ix_zero) / gain
    static_terms, _, _, _ = np.linalg.lstsq(basis, static - static[middle], rcond=None)
    return tuple(float(value) for value in static_terms) + tuple(float(value) for value in gain_terms)


def split_halves_gain(ix, iz, gain, rest, limits=None):
    """Return the gain split of the halves, ep - en, from a sweep of small X currents."""
    halves = fit_halves(ix, iz, gain, rest, limits)
    return halves["ep"] - halves["en"]


def fit_compression(ix, iz, gain, rest, source_error, sink_error, limits=None):
    """Return the cubic compression of a Z output with the gain errors of both halves held."""
    ix = np.asarray(ix, dtype=float)
    iz = np.asarray(iz, dtype=float)
    if ix.size < 5 or ix.size != iz.size or gain == 0:
        raise FitError("a Z sweep needs five or more points of X and Z current and a gain")
    source, sink = split_halves(ix, rest, limits)
    remainder = iz / gain - ((1 + source_error) * (source - rest) - (1 + sink_error) * (sink - rest))
    basis = np.column_stack([ix ** 3, np.ones_like(ix)])
    scale = np.abs(basis).max(axis=0)
    if not np.all(scale > 0):
        raise FitError("the X current does not move in the sweep")
    solution, _, _, _ = np.linalg.lstsq(basis / scale, remainder, rcond=None)
    return float(solution[0] / scale[0])


def crossing(u, ratio, level):
    """Return the first u at which ratio falls below level, interpolated, or None."""
    below = np.nonzero(ratio < level)[0]
    if below.size == 0:
        return None
    k = int(below[0])
    if k == 0:
        raise FitError("a Z current is already below its level at the centre")
    u0, u1, r0, r1 = u[k - 1], u[k], ratio[k - 1], ratio[k]
    return float(u0 + (level - r0) * (u1 - u0) / (r1 - r0))


def side_edge(u, ratio):
    """Return (edge, width) of a logistic fall of ratio along u from 0, or None without a fall.

    The edge is where half the current is left. Without a fall to 10 % within the sweep the
    half stays in saturation.
    """
    start = crossing(u, ratio, 0.99)
    if start is None:
        return None
    for level, distance in ((0.5, 0.0), (0.9, math.log(9.0))):
        point = crossing(u, ratio, level)
        if point is not None:
            width = (point - start) / (math.log(99.0) - distance)
            if not width > 0:
                raise FitError("a compliance edge has no width")
            return point + distance * width, width
    return None


def fit_current_limits(sweeps, step, gain, largest=1.0):
    """Return the largest current of the half sourcing into the output and of the one sinking.

    sweeps holds the Z current at the centre at a positive and at a negative full-scale X current
    step. A half that delivers less than 97 % of the nominal gain there is given the limit of the
    model that reads its current, in amperes of X current. The others get largest.
    """
    if not (step > 0 and gain != 0):
        raise FitError("the full-scale X current or the Z gain is not usable")
    hi, lo = largest, largest
    signs = set()
    for iz in sweeps:
        if not math.isfinite(iz) or iz == 0:
            raise FitError("a full-scale Z current is zero or not finite")
        share = abs(iz) / (abs(gain) * step)
        signs.add(iz > 0)
        if share < 0.97:
            limit = step / ((1 / share) ** LIMIT_ORDER - 1) ** (1 / LIMIT_ORDER)
            if iz > 0:
                hi = limit
            else:
                lo = limit
    if len(signs) != 2:
        raise FitError("the full-scale Z currents do not take both signs")
    return hi, lo


def fit_compliance(vz, sweeps, centre, default_width=0.02):
    """Fit the compliance edges of one Z output from its currents at both signs of X current.

    sweeps holds the Z current over vz at a positive and at a negative full-scale X current.
    Returns (hi, lo, width): the Z voltages about centre where the half that sources into the
    output (above centre) or sinks from it (below) keeps half its current, and the edge width.
    An edge that is not reached within the sweep is returned as 10 V from centre.
    """
    vz = np.asarray(vz, dtype=float)
    u = vz - centre
    middle = int(np.argmin(np.abs(u)))
    if vz.size < 9 or abs(u[middle]) > 1e-6:
        raise FitError("the compliance sweep needs nine or more points and one at the centre")
    hi, lo, widths = 10.0, -10.0, []
    for iz in sweeps:
        iz = np.asarray(iz, dtype=float)
        if iz.shape != vz.shape:
            raise FitError("the compliance sweeps differ in length")
        if not abs(iz[middle]) > 0:
            raise FitError("a compliance sweep carries no Z current at the centre")
        ratio = iz / iz[middle]
        upper = side_edge(u[middle:], ratio[middle:])
        lower = side_edge(-u[middle::-1], ratio[middle::-1])
        if upper is not None:
            hi = min(hi, upper[0])
            widths.append(upper[1])
        if lower is not None:
            lo = max(lo, -lower[0])
            widths.append(lower[1])
    return hi, lo, (min(widths) if widths else default_width)


def model_card(name, parameters):
    """Return an ngspice .model card of the conveyor module."""
    lines = [f".model {name} conveyor"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} of {name} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
