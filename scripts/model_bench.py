#!/usr/bin/env python3
"""Conveyor model fit and its filter against the transistor filter."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conveyor_fit as fit  # noqa: E402
from selftest_bench import BenchError, compose, prepare_folder, progress, run, signoff_paths  # noqa: E402

ROOT = Path.cwd()
OSDI = "build/conveyor.osdi"
BLOCK_A = "benches/model/conveyor_a.sp"
BLOCK_B = "benches/model/conveyor_b.sp"
FILTER_DECK = "benches/response.sp"
CONVEYOR_A = "circuits/conveyor_a.spice"
MODEL_CONVEYORS = "model/conveyors.spice"
CODES = range(1, 9)
STEP_HZ = 25e3
Z_VOLTAGE_TERMS = {"main": ("zo1", "zo2", "zo3", "zo4", "zg1", "zg2"),
                   "damping": ("do1", "do2", "do3", "do4", "dg1", "dg2")}


def figure(figures, name):
    if name not in figures:
        raise BenchError(f"no {name} in the output")
    return figures[name]


def code_bits(n):
    return (n - 1) >> 2 & 1, (n - 1) >> 1 & 1, (n - 1) & 1


def ordered(limits, gain):
    """Return the (hi, lo) limits of an output in the order of the fit's halves."""
    hi, lo = limits
    return (lo, hi) if gain < 0 else (hi, lo)


def current_limits(folder, prefix, figures, column_name, gain):
    """Fit the largest current of each half of one Z output at n = 8 from the full-scale sweeps."""
    step = figure(figures, f"{prefix}_zw_ix")
    centre = 0.5 * figures["vdd"]
    currents = []
    for name in ("p", "m"):
        path = folder / f"{prefix}_zw_{name}"
        sweep = fit.read_sweep(path)
        vz = fit.column(sweep, "v-sweep", path)
        middle = int(np.argmin(np.abs(vz - centre)))
        if abs(vz[middle] - centre) > 1e-6:
            raise fit.FitError(f"{path} has no point at the centre")
        currents.append(float(fit.column(sweep, column_name, path)[middle]))
    return fit.fit_current_limits(currents, step, gain)


def fit_halves_by_code(folder, prefix, column_name, gain_of, rest, errors=None, limits=None):
    """Fit both halves of one Z output at every N code.

    With errors, the mean of the halves is set to the in-phase AC gain error of each code,
    because the 5 uA steps of the sweep cannot resolve the class-AB crossover and read the
    small-signal gain up to 1 % low. The sweep sets the split between the halves.
    """
    result = {}
    for n in CODES:
        path = folder / f"{prefix}_n{n}"
        sweep = fit.read_sweep(path)
        ix = fit.column(sweep, "i-sweep", path) + fit.column(sweep, "i(vl)", path)
        iz = fit.column(sweep, column_name, path)
        order = None if limits is None else ordered(limits, gain_of(n))
        try:
            halves = fit.fit_halves(ix, iz, gain_of(n), rest, order)
        except fit.HalfSignError as error:
            # Hold the halves equal where the shared rest current leaves no split with both gains
            # positive, as the damping output of conveyor B does at every n at tt
            if not errors:
                raise
            progress(f"{prefix} {column_name} at n = {n} holds its halves equal: {error}")
            cubic = fit.fit_compression(ix, iz, gain_of(n), rest, errors[n], errors[n], order)
            source, sink = fit.split_halves(ix, rest, order)
            held = gain_of(n) * (1 + errors[n]) * (source - sink) + gain_of(n) * cubic * ix ** 3
            halves = {"ep": errors[n], "en": errors[n], "k": cubic, "offset": 0.0, "rest": rest,
                      "residual": float(np.sqrt(np.mean((held - iz) ** 2)))}
        if errors:
            split = halves["ep"] - halves["en"]
            halves["ep"] = errors[n] + split / 2
            halves["en"] = errors[n] - split / 2
        result[n] = halves
    return result


def z_voltage(folder, prefix, figures, column_name, nominal, error, span):
    """Fit one Z output against its own voltage at n = 8, per unit of its nominal gain."""
    step = figure(figures, f"{prefix}_zv_ix")
    sweeps = {}
    for name, current in (("m", -step), ("0", 0.0), ("p", step)):
        path = folder / f"{prefix}_zv_{name}"
        sweep = fit.read_sweep(path)
        sweeps[name] = (current + fit.column(sweep, "i(vl)", path), fit.column(sweep, column_name, path))
        vz = fit.column(sweep, "v-sweep", path)
    terms = fit.fit_z_voltage(vz, sweeps["m"], sweeps["0"], sweeps["p"], nominal * (1 + error),
                              0.5 * figures["vdd"], span)
    static = tuple(value * (1 + error) for value in terms[:4])
    return static + terms[4:]


def compliance(folder, prefix, figures, column_name):
    """Fit the compliance edges of one Z output from its sweeps at the full-scale X current."""
    sweeps = []
    for name in ("p", "m"):
        path = folder / f"{prefix}_zw_{name}"
        sweep = fit.read_sweep(path)
        sweeps.append(fit.column(sweep, column_name, path))
        vz = fit.column(sweep, "v-sweep", path)
    return fit.fit_compliance(vz, sweeps, 0.5 * figures["vdd"])


def small_signal_halves(folder, prefix, column_name, gain, rest, halves, error, limits=None):
    """Refit the halves at n = 8 with their split from the fine sweep of small X currents.

    The coarse sweep reaches the compression of the outputs, whose asymmetry it reads as a
    split of the halves up to ten times the split near the crossover. The mean stays the AC gain
    error, and the compression is refitted on the coarse sweep with the new split held.
    """
    path = folder / f"{prefix}_fine_n8"
    sweep = fit.read_sweep(path)
    ix = fit.column(sweep, "i-sweep", path) + fit.column(sweep, "i(vl)", path)
    iz = fit.column(sweep, column_name, path)

    # Keep the coarse split where the output already compresses within the fine sweep, as the
    # damping output does at ss_cold, because no split of the halves then fits with both gains positive.
    # The split is read near the crossover, below every current limit
    order = None if limits is None else ordered(limits, gain)
    try:
        split = fit.split_halves_gain(ix, iz, gain, rest)
    except fit.HalfSignError as error:
        progress(f"{prefix} {column_name} at n = 8 keeps the split of the wide sweep: {error}")
        return halves
    path = folder / f"{prefix}_ix_n8"
    sweep = fit.read_sweep(path)
    ix = fit.column(sweep, "i-sweep", path) + fit.column(sweep, "i(vl)", path)
    source_error, sink_error = error + split / 2, error - split / 2
    cubic = fit.fit_compression(ix, fit.column(sweep, column_name, path), gain, rest, source_error, sink_error,
                                order)
    return dict(halves, ep=source_error, en=sink_error, k=cubic)


def response(figures, name, n):
    return complex(figure(figures, f"{name}_re_n{n}"), figure(figures, f"{name}_im_n{n}"))


def follower_figures(folder, prefix, figures, sweep_name):
    """Fit the follower of one conveyor: X resistance and inductance, pole, curvature and swing."""
    letter = prefix[0]
    path = folder / f"{prefix}_n8"
    sweep = fit.read_sweep(path)
    ix = fit.column(sweep, "i-sweep", path) + fit.column(sweep, "i(vl)", path)
    rx = fit.fit_rx(ix, fit.column(sweep, "v(x)", path))
    path = folder / sweep_name
    sweep = fit.read_sweep(path)
    vy = fit.column(sweep, "v-sweep", path)
    centre = 0.5 * figures["vdd"]
    transfer = fit.fit_transfer(vy, fit.column(sweep, "v(x)", path), fit.column(sweep, "i(vl)", path),
                                rx, centre)

    # Take the output impedance out of the Y-driven response to leave the pole
    frequency = 8 * STEP_HZ
    load = figure(figures, f"{letter}_r_n8")
    driven = response(figures, f"{letter}_xr", 8)
    impedance = fit.output_impedance(load, driven.real, driven.imag)
    lx = max(impedance.imag, 0.0) / (2 * math.pi * frequency)
    follower = response(figures, f"{letter}_x", 8) * (1 + impedance / load)
    tauf = fit.pole_time(follower.real, follower.imag, frequency)
    return dict(rx=rx, lx=lx, tauf=tauf, vsoft=0.02, **transfer)


def path_figures(figures, y_name, load_name, n, gain, load):
    """Return the gain error, lead time and copied capacitance of one Z path at f0(n)."""
    frequency = n * STEP_HZ
    y_driven = response(figures, y_name, n)
    load_driven = response(figures, load_name, n)
    error = fit.in_phase_error(load_driven.real, load_driven.imag, gain)
    lead = fit.lead_time(load_driven.real, load_driven.imag, math.copysign(1.0, gain), frequency)
    capacitance = fit.copied_capacitance(y_driven, load_driven, load, frequency)
    return error, lead, capacitance


def y_current(figures, letter, name, nominal, error):
    """Fit the Z current of one output against Y at n = 8, per unit of its nominal gain."""
    points = range(11)
    vy = [figure(figures, f"{letter}_y_vy_k{k}") for k in points]
    iz = [figure(figures, f"{letter}_y_{name}_k{k}") for k in points]
    ix = [figure(figures, f"{letter}_y_ix_k{k}") for k in points]
    coefficients = fit.fit_y_current(vy, iz, ix, nominal * (1 + error), 0.5 * figures["vdd"])
    return tuple(value * (1 + error) for value in coefficients)


def paths(figures, y_name, load_name, gain_of, load):
    return {n: path_figures(figures, y_name, load_name, n, gain_of(n), load) for n in CODES}


def fit_conveyor_a(folder, figures):
    parameters = follower_figures(folder, "a_ix", figures, "a_vy")
    load = figure(figures, "a_r_n8")
    gain = lambda n: -n / 4  # noqa: E731
    main_ac = paths(figures, "a_z", "a_zr", gain, load)
    limits = current_limits(folder, "a", figures, "i(vz)", gain(8))
    main = fit_halves_by_code(folder, "a_ix", "i(vz)", gain, None, limits=limits)
    rest = main[8]["rest"]
    main = fit_halves_by_code(folder, "a_ix", "i(vz)", gain, rest, {n: main_ac[n][0] for n in CODES}, limits)
    main[8] = small_signal_halves(folder, "a", "i(vz)", gain(8), rest, main[8], main_ac[8][0], limits)
    parameters.update(izhi=limits[0], izlo=limits[1])
    parameters.update(iq=rest, zsign=-1.0, zdiv=4.0, dsign=0.0)
    parameters.update(zip(("zy1", "zy2", "zy3"), y_current(figures, "a", "iz", -2.0, main_ac[8][0])))
    parameters.update(zip(Z_VOLTAGE_TERMS["main"],
                          z_voltage(folder, "a", figures, "i(vz)", -2.0, main_ac[8][0], fit.Z_SPAN_BP)))
    parameters.update(zip(("vzhi", "vzlo", "wz"), compliance(folder, "a", figures, "i(vz)")))
    for n in CODES:
        k = n - 1
        parameters[f"ezp{k}"] = main[n]["ep"]
        parameters[f"ezn{k}"] = main[n]["en"]
        parameters[f"kz{k}"] = main[n]["k"]
        parameters[f"tz{k}"] = main_ac[n][1]
        parameters[f"cz{k}"] = main_ac[n][2]
    return parameters


def fit_conveyor_b(folder, figures, rest):
    parameters = follower_figures(folder, "b_ix", figures, "b_vy")
    load = figure(figures, "b_r_n8")
    gains = {"main": lambda n: n / 16, "damping": lambda n: -8 * n / 16, "test": lambda n: -n / 16}
    main_ac = paths(figures, "b_o", "b_or", gains["main"], load)
    damping_ac = paths(figures, "b_d", "b_dr", gains["damping"], load)
    test_ac = paths(figures, "b_u", "b_ur", gains["test"], load)
    main_limits = current_limits(folder, "b", figures, "i(vzo)", gains["main"](8))
    damping_limits = current_limits(folder, "b", figures, "i(vzb)", gains["damping"](8))
    main = fit_halves_by_code(folder, "b_ix", "i(vzo)", gains["main"], rest, {n: main_ac[n][0] for n in CODES},
                              main_limits)
    damping = fit_halves_by_code(folder, "b_ix", "i(vzb)", gains["damping"], rest,
                                 {n: damping_ac[n][0] for n in CODES}, damping_limits)
    # The damping limits follow 8/n3, and the test sweep runs at n3 = 1
    test = fit_halves_by_code(folder, "b_tix", "i(vzb)", gains["test"], rest, {n: test_ac[n][0] for n in CODES},
                              tuple(8 * limit for limit in damping_limits))
    main[8] = small_signal_halves(folder, "b", "i(vzo)", gains["main"](8), rest, main[8], main_ac[8][0],
                                  main_limits)
    damping[8] = small_signal_halves(folder, "b", "i(vzb)", gains["damping"](8), rest, damping[8],
                                     damping_ac[8][0], damping_limits)
    parameters.update(izhi=main_limits[0], izlo=main_limits[1], idhi=damping_limits[0], idlo=damping_limits[1])
    parameters.update(iq=rest, zsign=1.0, zdiv=16.0, dsign=-1.0, ddiv=16.0)
    parameters.update(zip(("zy1", "zy2", "zy3"), y_current(figures, "b", "iz", 0.5, main_ac[8][0])))
    parameters.update(zip(("dy1", "dy2", "dy3"), y_current(figures, "b", "id", -4.0, damping_ac[8][0])))
    parameters.update(zip(Z_VOLTAGE_TERMS["main"],
                          z_voltage(folder, "b", figures, "i(vzo)", 0.5, main_ac[8][0], fit.Z_SPAN_OUT)))
    parameters.update(zip(Z_VOLTAGE_TERMS["damping"],
                          z_voltage(folder, "b", figures, "i(vzb)", -4.0, damping_ac[8][0], fit.Z_SPAN_BP)))
    parameters.update(zip(("vzhi", "vzlo", "wz"), compliance(folder, "b", figures, "i(vzo)")))
    parameters.update(zip(("vdhi", "vdlo", "wd"), compliance(folder, "b", figures, "i(vzb)")))
    slopes, offsets = [], []
    for n in CODES:
        k = n - 1
        for name, halves, ac, letters in (("main", main, main_ac, ("ezp", "ezn", "kz", "tz", "cz")),
                                          ("damping", damping, damping_ac, ("edp", "edn", "kd", "td", "cd")),
                                          ("test", test, test_ac, ("eup", "eun", "ku", "tu", "cu"))):
            values = (halves[n]["ep"], halves[n]["en"], halves[n]["k"], ac[n][1], ac[n][2])
            for letter, value in zip(letters, values):
                parameters[f"{letter}{k}"] = value

        # Take the n3 = 1 damping out of the test sweep to leave the pair alone
        path = folder / f"b_ty_n{n}"
        sweep = fit.read_sweep(path)
        vy = fit.column(sweep, "v-sweep", path)
        ix = fit.column(sweep, "i(vl)", path)
        source, sink = fit.split_halves(ix, rest)
        halves = test[n]
        damping_current = -n / 16 * ((1 + halves["ep"]) * (source - rest) - (1 + halves["en"]) * (sink - rest)
                                     + halves["k"] * ix ** 3)
        pair = fit.fit_test_pair(vy - 0.5 * figures["vdd"], fit.column(sweep, "i(vzb)", path) - damping_current)
        parameters[f"it{k}"] = pair["tail"]
        slopes.append(pair["slope"])
        offsets.append(pair["offset"])
    parameters["vtslope"] = float(sum(slopes) / len(slopes))
    parameters["vtos"] = float(sum(offsets) / len(offsets))
    return parameters


def model_netlist(text):
    """Return the cells without the transistor conveyor B."""
    stripped, count = re.subn(r"^\.subckt\s+conveyor_b\b.*?^\.ends\b[^\n]*\n", "", text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"the cells hold {count} conveyor_b subcircuits, expected one")
    return stripped


def model_deck(deck, header, netlist, cards):
    """Return a deck with the model conveyors in place of the transistor ones."""
    text = compose(deck, header, netlist)
    transistor = f".include {ROOT / CONVEYOR_A}"
    model = f".include {ROOT / MODEL_CONVEYORS}"
    if text.count(transistor) == 1:
        text = text.replace(transistor, f"{model}\n.include {cards}")
    elif text.count(model) == 1:
        text = text.replace(model, f"{model}\n.include {cards}")
    else:
        raise BenchError(f"{deck} includes neither {CONVEYOR_A} nor {MODEL_CONVEYORS} once")
    title, _, body = text.partition("\n")
    return f"{title}\n.control\npre_osdi {ROOT / OSDI}\n.endc\n{body}"


def compare(transistor, model):
    """Return the per-n figures and the worst f0 error of the model."""
    result = {}
    worst = 0.0
    for n in CODES:
        f0_transistor = figure(transistor, f"f0_n{n}")
        f0_model = figure(model, f"f0_n{n}")
        if not (f0_transistor > 0 and f0_model > 0):
            raise BenchError(f"f0 at n = {n} is not positive")
        error = abs(f0_model / f0_transistor - 1) * 100
        result[f"f0_transistor_n{n}_hz"] = f0_transistor
        result[f"f0_model_n{n}_hz"] = f0_model
        result[f"q_model_n{n}"] = figure(model, f"q_n{n}")
        result[f"f0_error_n{n}_pct"] = error
        worst = max(worst, error)
    result["model_ratio_error_pct"] = figure(model, "ratio_error_pct")
    result["model_q_error_pct"] = figure(model, "q_error_pct")
    result["f0_error_pct"] = worst
    return result


def main():
    try:
        header, netlist, folder = signoff_paths()
        if not (ROOT / OSDI).is_file():
            raise BenchError(f"{OSDI} is not built")
        ngspice = os.environ.get("NGSPICE", "ngspice")
        prepare_folder(folder)
        supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
        vdd = float(supply.group(1)) if supply else float(environment_path_value("SIGNOFF_VDD"))

        # Run each conveyor alone and fit its model
        figures_a = run("conveyor_a", compose(BLOCK_A, header, netlist), folder, ngspice)
        figures_b = run("conveyor_b", compose(BLOCK_B, header, netlist), folder, ngspice)
        progress("fitting the conveyor models")
        parameters_a = fit_conveyor_a(folder, dict(figures_a, vdd=vdd))
        # Conveyor B takes the class-AB rest current of conveyor A, because both have the
        # same follower and the quarter mirrors of B hide the split of its halves.
        parameters_b = fit_conveyor_b(folder, dict(figures_b, vdd=vdd), parameters_a["iq"])
        cards = folder / "conveyor_models.spice"
        cards.write_text(fit.model_card("conveyor_a_fit", parameters_a)
                         + fit.model_card("conveyor_b_fit", parameters_b))

        # Run the transistor filter and the model filter at every n
        transistor = run("filter_transistor", compose(FILTER_DECK, header, netlist), folder, ngspice)
        cells = folder / "cells_model.spice"
        cells.write_text(model_netlist(netlist.read_text()))
        model = run("filter_model", model_deck(FILTER_DECK, header, cells, cards), folder, ngspice)
        result = compare(transistor, model)
    except (BenchError, fit.FitError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for prefix, parameters in (("a", parameters_a), ("b", parameters_b)):
        for key, value in parameters.items():
            print(f"{prefix}_{key} = {value:.6g}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


def environment_path_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
