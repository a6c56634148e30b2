"""Fit of the Grus-Wake real-number model to the block runs of the model bench."""

import math

import numpy as np

# R2 is 50 resistor units and R3's fixed part 22, both in bg_core
R2_PER_R3 = 50.0 / 22.0

# Drop across the string stand-in in the core run, near code 16
STRING_DROP = 0.052


class FitError(Exception):
    pass


def read_table(path, columns):
    """Rows of a wrdata file as floats, with the scale column of each vector dropped."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                try:
                    values = [float(field) for field in line.split()]
                except ValueError:
                    raise FitError(f"{path}:{number}: not a number: {line.strip()}")
                if len(values) != 2 * columns:
                    raise FitError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
                rows.append([values[0]] + values[1::2])
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if not rows:
        raise FitError(f"{path}: no data")
    return np.array(rows)


def polyfit(x, y, degree):
    """Least-squares coefficients, lowest order first."""
    if len(x) <= degree:
        raise FitError(f"{len(x)} points for a degree-{degree} fit")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def fit_core(sweeps, supply, vdd, temp):
    """Core, mirror and amplifier: VBGeff(T), the resistor unit's TC, R2, R3, and the supply and
    output terms. sweeps maps the string drop's shift to a temperature sweep, and every table
    holds the sweep value, vref and the output current."""
    if len(sweeps) < 3 or 0.0 not in sweeps:
        raise FitError("core run needs three drain shifts, one of them 0")
    temperature = sweeps[0.0]
    t = temperature[:, 0]
    for shift, table in sweeps.items():
        if not np.array_equal(table[:, 0], t):
            raise FitError(f"core sweep at drain shift {shift} has other temperatures")
    dt = t - 27.0

    # Output source against its drain, at every temperature
    vref_d = np.array([table[:, 1] for table in sweeps.values()])
    current_d = np.array([table[:, 2] for table in sweeps.values()])
    early = []
    for k in range(len(t)):
        slope = polyfit(vref_d[:, k], current_d[:, k], 1)[1]
        early.append(-temperature[k, 2] / slope if slope else math.inf)
    early = np.array(early)
    if not np.all((early > 1.0) & (early < 1e4)):
        raise FitError(f"output source early voltage of {early.min():.3g} to {early.max():.3g} V is not a measurement")
    early_fit = polyfit(dt, early, 2)

    def early_at(delta):
        return early_fit[0] + early_fit[1] * delta + early_fit[2] * delta * delta

    # Branch current against the supply at the run temperature, at vref = 0.6 V
    vdd_s, vref_s, current_s = supply.T
    line = polyfit(vdd_s, current_s / (1.0 - (vref_s - 0.6) / early_at(temp - 27.0)), 1)
    supply_gain = line[1] / (line[0] + line[1] * 1.8)

    # R3 is pure units, so it gives the unit's temperature coefficient
    _, vref_t, current_t = temperature.T
    r3 = (vref_t - STRING_DROP) / current_t
    r3_fit = polyfit(dt, r3, 2)
    r3_27 = r3_fit[0]
    res_tc1, res_tc2 = r3_fit[1] / r3_27, r3_fit[2] / r3_27

    # Branch current at vref = 0.6 V and 1.8 V, times R2(T)
    current_n = current_t / (1.0 - (vref_t - 0.6) / early_at(dt)) / (1.0 + supply_gain * (vdd - 1.8))
    r2 = R2_PER_R3 * r3_27 * (1.0 + res_tc1 * dt + res_tc2 * dt * dt)
    vbg = polyfit(dt, current_n * r2, 3)

    return {
        "VBG": vbg[0], "VBG_TC1": vbg[1], "VBG_TC2": vbg[2], "VBG_TC3": vbg[3],
        "RES_TC1": res_tc1, "RES_TC2": res_tc2,
        "R2": R2_PER_R3 * r3_27, "R3": r3_27,
        "SUPPLY_GAIN": supply_gain,
        "EARLY_V": early_fit[0], "EARLY_TC1": early_fit[1] / early_fit[0], "EARLY_TC2": early_fit[2] / early_fit[0],
    }


def fit_string(table, temps, current):
    """String alone: rows of code and v(ttop) at a forced current, 32 codes at each of temps."""
    if len(table) != 32 * len(temps) or len(temps) < 3:
        raise FitError(f"string run has {len(table)} rows for {len(temps)} temperatures")
    offsets, steps = [], []
    for block in range(len(temps)):
        code, vtop = table[32 * block:32 * (block + 1)].T
        if not np.array_equal(code, np.arange(32)):
            raise FitError(f"string run block {block} does not hold codes 0 to 31")
        line = polyfit(code, vtop / current, 1)
        offsets.append(line[0])
        steps.append(line[1])

    params = {}
    dt = np.array(temps) - 27.0
    for name, values in (("RTRIM0", offsets), ("RLSB", steps)):
        fit = polyfit(dt, np.array(values), 2)
        params[name] = fit[0]
        params[name + "_TC1"] = fit[1] / fit[0]
        params[name + "_TC2"] = fit[2] / fit[0]
    return params


def wake_figures(table, enable_ns, settle_mv=1.0):
    """Delay to half the final level, time of the last point outside settle_mv, and the peak."""
    time_s, vref = table.T
    time_ns = 1e9 * time_s
    after = time_ns >= enable_ns
    if after.sum() < 10:
        raise FitError("wake run ends before enable")
    final = float(np.mean(vref[time_ns >= time_ns[-1] - 2000.0]))
    if final < 0.45:
        raise FitError(f"wake run ends at {final:.3f} V, not in the working state")
    t, v = time_ns[after] - enable_ns, vref[after]
    half = np.nonzero(v >= 0.5 * final)[0]
    if not half.size:
        raise FitError("wake run never reaches half its final level")
    outside = np.nonzero(np.abs(v - final) > 1e-3 * settle_mv)[0]
    settle = t[outside[-1]] if outside.size else 0.0
    if settle >= t[-1] - 2000.0:
        raise FitError("wake run does not settle")
    peak = int(np.argmax(v))
    return {"final": final, "half_ns": float(t[half[0]]), "settle_ns": float(settle),
            "peak_v": float(v[peak]), "peak_ns": float(t[peak])}


def fit_wake(figures, settle_mv=1.0):
    """Delay, first-order settling and overshoot of the model from the measured wake-up."""
    final = figures["final"]
    overshoot = (figures["peak_v"] - final) / final
    span = math.log(final / (1e-3 * settle_mv)) - math.log(2.0)
    tau = (figures["settle_ns"] - figures["half_ns"]) / span
    if tau <= 0:
        raise FitError("wake run settles before it reaches half its level")
    delay = max(0.0, figures["half_ns"] - tau * math.log(2.0))

    # A peak under 0.1 mV above the final level is no overshoot
    if overshoot * final < 1e-4:
        return {"WAKE_DELAY_NS": delay, "SETTLE_TAU_NS": tau, "OVERSHOOT": 0.0, "OVERSHOOT_NS": tau}
    return {"WAKE_DELAY_NS": delay, "SETTLE_TAU_NS": tau, "OVERSHOOT": overshoot,
            "OVERSHOOT_NS": max(10.0, figures["peak_ns"] - delay)}


# Droop rates under 0.1 mV/s are below what a 1 ms hold resolves, so they carry no slope
DROOP_FLOOR = 1e-4


def fit_hold(table, temp):
    """bg_hold alone: rows of temperature, the step at S2's opening and the droop rate. The step
    is taken at the run's temperature and the droop as an exponential in temperature."""
    if len(table) < 3:
        raise FitError(f"hold run has {len(table)} temperatures")
    celsius, step, droop = table.T
    if not np.all(np.diff(celsius) > 0):
        raise FitError("hold run temperatures do not rise")
    if not np.all(np.abs(step) < 0.01):
        raise FitError(f"hold step of {np.abs(step).max():.3g} V is not a measurement")
    if droop.min() < -DROOP_FLOOR:
        raise FitError(f"held node rises by {-droop.min():.3g} V/s")
    measured = droop > DROOP_FLOOR
    if measured.sum() < 2:
        raise FitError("fewer than two temperatures with a measurable droop")
    line = polyfit(celsius[measured], np.log2(droop[measured]), 1)
    if line[1] <= 0:
        raise FitError("droop does not grow with temperature")
    return {"HOLD_STEP_V": float(np.interp(temp, celsius, step)),
            "DROOP_27": float(2.0 ** (line[0] + 27.0 * line[1])),
            "DROOP_DOUBLING_C": float(1.0 / line[1])}
