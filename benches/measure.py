#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    Figures of the step PA benches from ngspice data
# ----------------------------------------------------------------------------
"""Reads the wrdata tables that a bench leaves in its run folder and prints
its figures as 'name = number' lines.

    python3 benches/measure.py BENCH [--dir DIR] [--vdd VOLTS]

DIR defaults to $SIGNOFF_DIR and VOLTS to $SIGNOFF_VDD. Any missing or
garbled input ends the run with exit status 1 and no figures.
"""

import argparse
import math
import os
import sys

import numpy as np

F0 = 2.44e9
R0 = 50.0
RATED_V = 1.98
CODES = range(1, 8)
MODE_OF_CODE = {1: 1, 2: 2, 3: 3, 4: 3, 5: 4, 6: 5, 7: 6}


class MeasureError(Exception):
    pass


# ============================================================================
# Tables
# ============================================================================

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError("missing data file %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError("no data rows in %s" % path)
    header = lines[0]
    for name in columns:
        if name not in header:
            raise MeasureError("column %s missing in %s" % (name, path))
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError("unparsed number in %s" % path)
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError("ragged rows in %s" % path)
    if not np.all(np.isfinite(rows)):
        raise MeasureError("non-finite value in %s" % path)
    table = {name: rows[:, header.index(name)] for name in columns}
    table["scale"] = rows[:, 0]
    return table


# ============================================================================
# Two-port figures
# ============================================================================

def db20(value):
    return 20.0 * np.log10(np.abs(value))


def rollett_mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, above 1 for unconditional stability."""
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                        + np.abs(s12 * s21))


TWO_PORT_COLUMNS = ["s11r", "s11i", "s12r", "s12i", "s21r", "s21i", "s22r", "s22i"]


def least_mu(path):
    """Least Rollett mu over the frequencies of one two-port file that an sp
    sweep wrote with TWO_PORT_COLUMNS."""
    table = read_table(path, TWO_PORT_COLUMNS)
    s = {key: table[key + "r"] + 1j * table[key + "i"] for key in ("s11", "s12", "s21", "s22")}
    return float(np.min(rollett_mu(s["s11"], s["s12"], s["s21"], s["s22"])))


def gain_figures(s21_db, s11_db):
    """Top-mode gain, span, least mode step and worst S11 over codes 1 to 7."""
    for code in CODES:
        if code not in s21_db or code not in s11_db:
            raise MeasureError("code %d missing" % code)

    # Steps between neighbouring modes; codes 3 and 4 are both mode 3
    steps = []
    for low in CODES:
        for high in CODES:
            if MODE_OF_CODE[high] == MODE_OF_CODE[low] + 1:
                steps.append(s21_db[high] - s21_db[low])

    return {
        "s21_top_db": s21_db[7],
        "span_db": s21_db[7] - s21_db[1],
        "min_step_db": min(steps),
        "s11_worst_db": max(s11_db[code] for code in CODES),
    }


# ============================================================================
# Waveform figures
# ============================================================================

def whole_cycles(time, value, frequency=F0):
    """Times and values resampled over whole cycles at the record's end."""
    count = int(math.floor((time[-1] - time[0]) * frequency + 1e-6))
    if count < 1:
        raise MeasureError("record shorter than one cycle")
    start = time[-1] - count / frequency
    points = 64 * count
    grid = start + (np.arange(points) + 0.5) * (count / frequency) / points
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency=F0):
    """Peak amplitude at the frequency over whole cycles at the record's end."""
    grid, sample = whole_cycles(time, value, frequency)
    phase = 2.0 * np.pi * frequency * grid
    in_phase = 2.0 * np.mean(sample * np.cos(phase))
    quadrature = 2.0 * np.mean(sample * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def harmonics_dbc(time, value, orders=(2, 3), frequency=F0):
    """Level of each harmonic against the fundamental, in dBc.

    The record is cut to whole cycles of the fundamental, so no harmonic
    picks up leakage from it.
    """
    grid, sample = whole_cycles(time, value, frequency)
    phase = 2.0 * np.pi * frequency * grid

    def amplitude(order):
        return abs(2.0 * np.mean(sample * np.exp(-1j * order * phase)))

    carrier = amplitude(1)
    if carrier <= 0:
        raise MeasureError("no output signal")
    levels = {}
    for order in orders:
        levels[order] = 20.0 * math.log10(max(amplitude(order), 1e-30) / carrier)
    return levels


def window_mean(time, value, frequency=F0):
    """Mean over whole cycles at the record's end."""
    return float(np.mean(whole_cycles(time, value, frequency)[1]))


def dbm(amplitude, resistance=R0):
    if amplitude <= 0:
        raise MeasureError("no output signal")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def settle_time(time, value, edge, band=0.05, final_span=100e-9):
    """Time from the edge until the value stays within band of its final level.

    The final level is the mean over the last final_span. A value that is
    still outside the band inside that span has not settled.
    """
    final_start = time[-1] - final_span
    final_mask = time >= final_start
    if np.count_nonzero(final_mask) < 2:
        raise MeasureError("no samples in the final window")
    final = float(np.mean(value[final_mask]))
    if final <= 0:
        raise MeasureError("final level %g is not positive" % final)
    after = time >= edge
    outside = after & (np.abs(value - final) > band * final)
    if not np.any(after):
        raise MeasureError("edge after the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if time[last] >= final_start:
        raise MeasureError("not settled before the final window")
    # the value is back in band at the next sample
    return float(time[last + 1] - edge)


def interpolate_at(x_points, y_points, x_target):
    """Linear interpolation on a rising x; None outside the covered range."""
    x_points = np.asarray(x_points, dtype=float)
    if np.any(np.diff(x_points) <= 0):
        raise MeasureError("sweep is not rising")
    if x_target < x_points[0] or x_target > x_points[-1]:
        return None
    return float(np.interp(x_target, x_points, y_points))


def carrier_cycles(time, value, start, frequency=F0):
    """Fundamental amplitude and mean of every whole carrier cycle from start.

    Returns the cycles' centre times, amplitudes and means.
    """
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if start < time[0]:
        raise MeasureError("record starts after %g s" % start)
    count = int(math.floor((time[-1] - start) * frequency + 1e-6))
    if count < 1:
        raise MeasureError("record shorter than one cycle")
    points = 64
    phase = 2.0 * np.pi * (np.arange(points) + 0.5) / points
    grid = start + (np.arange(count)[:, None] + (np.arange(points) + 0.5) / points) / frequency
    sample = np.interp(grid.ravel(), time, value).reshape(count, points)
    in_phase = 2.0 * np.mean(sample * np.cos(phase), axis=1)
    quadrature = 2.0 * np.mean(sample * np.sin(phase), axis=1)
    centres = start + (np.arange(count) + 0.5) / frequency
    return centres, np.hypot(in_phase, quadrature), np.mean(sample, axis=1)


# ============================================================================
# Device voltages
# ============================================================================

def device_classes(code):
    """Terminal nets (gate, drain, source) of each device class in a code."""
    classes = {"ps_bottom": [("p", "mid", None)], "ps_top": [("sg", "out", "mid")]}
    for segment in range(3):
        state = "on" if (code >> segment) & 1 else "off"
        classes.setdefault("drv_in_" + state, []).append(
            ("g%d" % segment, "x%d" % segment, None))
        classes.setdefault("drv_cas_" + state, []).append(
            ("cg%d" % segment, "d", "x%d" % segment))
    return classes


def class_peaks(table, code):
    """Largest |Vgs|, |Vgd| and |Vds| of every device class."""
    peaks = {}

    def net(name):
        return 0.0 if name is None else table[name]

    for name, devices in device_classes(code).items():
        worst = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
        for gate, drain, source in devices:
            g, d, s = net(gate), net(drain), net(source)
            worst["vgs"] = max(worst["vgs"], float(np.max(np.abs(g - s))))
            worst["vgd"] = max(worst["vgd"], float(np.max(np.abs(g - d))))
            worst["vds"] = max(worst["vds"], float(np.max(np.abs(d - s))))
        for kind, value in worst.items():
            peaks["%s_%s" % (name, kind)] = value
    return peaks


# ============================================================================
# Benches
# ============================================================================

def measure_gain(folder):
    s21_db, s11_db = {}, {}
    for code in CODES:
        table = read_table(os.path.join(folder, "gain_code%d.dat" % code),
                           ["s21r", "s21i", "s11r", "s11i"])
        s21_db[code] = float(db20(complex(table["s21r"][0], table["s21i"][0])))
        s11_db[code] = float(db20(complex(table["s11r"][0], table["s11i"][0])))
    figures = gain_figures(s21_db, s11_db)
    for code in CODES:
        figures["s21_code%d_db" % code] = s21_db[code]

    # Code 000 mutes the output while the bias stays up
    table = read_table(os.path.join(folder, "gain_code0.dat"), ["s21r", "s21i"])
    figures["s21_mute_db"] = float(db20(complex(table["s21r"][0], table["s21i"][0])))
    return figures


SWEEP_SPAN = (1e9, 4e9)


def s21_sweep(folder):
    """Frequencies and S21 in dB of every code, from the sweep bench."""
    sweeps = {}
    for code in CODES:
        table = read_table(os.path.join(folder, "s21_sweep_code%d.dat" % code), ["s21r", "s21i"])
        frequency = table["scale"]
        if frequency[0] > SWEEP_SPAN[0] * 1.001 or frequency[-1] < SWEEP_SPAN[1] * 0.999:
            raise MeasureError("code %d sweep does not span 1 to 4 GHz" % code)
        sweeps[code] = (frequency, db20(table["s21r"] + 1j * table["s21i"]))
    return sweeps


def measure_s21_sweep(folder):
    sweeps = s21_sweep(folder)
    figures = {}
    for code, (frequency, s21_db) in sweeps.items():
        figures["s21_code%d_db" % code] = interpolate_at(frequency, s21_db, F0)
    frequency, s21_db = sweeps[7]
    figures["peak_ghz_code7"] = 1e-9 * float(frequency[np.argmax(s21_db)])
    return figures


def measure_stability(folder):
    figures = {}
    for code in CODES:
        figures["mu_code%d" % code] = least_mu(os.path.join(folder, "stability_code%d.dat" % code))
    figures["mu_min"] = min(figures.values())
    return figures


PACKAGE_CODES = range(0, 8)
PACKAGE_TIES = (1, 3)


def measure_package(folder):
    """Bare die against the package at 2.44 GHz, and mu in the package.

    The package's S21 loss in the top mode is the bare die's S21 less the
    package's, so a loss is positive. mu is taken over every code, code
    000 too, with the tie at its value (tie1) and at a third (tie3).
    """
    s21_db = {}
    s11_db = {}
    for case in ("pkg0", "pkg1"):
        for code in PACKAGE_CODES:
            table = read_table(os.path.join(folder, "package_%s_code%d.dat" % (case, code)),
                               ["s21r", "s21i", "s11r", "s11i"])
            s21_db[case, code] = float(db20(complex(table["s21r"][0], table["s21i"][0])))
            s11_db[case, code] = float(db20(complex(table["s11r"][0], table["s11i"][0])))
    figures = {
        "s21_top_bare_db": s21_db["pkg0", 7],
        "s21_top_package_db": s21_db["pkg1", 7],
        "s21_package_loss_db": s21_db["pkg0", 7] - s21_db["pkg1", 7],
        "s11_package_worst_db": max(s11_db["pkg1", code] for code in CODES),
        "s21_mute_package_db": s21_db["pkg1", 0],
    }
    for tie in PACKAGE_TIES:
        for code in PACKAGE_CODES:
            figures["mu_tie%d_code%d" % (tie, code)] = least_mu(
                os.path.join(folder, "package_tie%d_code%d.dat" % (tie, code)))
        figures["mu_tie%d_min" % tie] = min(figures["mu_tie%d_code%d" % (tie, code)]
                                            for code in PACKAGE_CODES)
    figures["mu_package_min"] = min(figures["mu_tie%d_min" % tie] for tie in PACKAGE_TIES)
    return figures


GROUND_TERMS = ("both", "pa", "pad")
GROUND_PH = (0, 50, 100, 150, 200, 250, 300, 400, 500, 600, 800, 1000)
# Each term's value in the stated package (benches/package.spice), in pH
GROUND_STATED_PH = {"both": 200, "pa": 200, "pad": 50}


def held_range(mu_by_ph, stated):
    """Smallest and largest inductance of the unbroken run of steps around
    the stated one at which mu stays above 1."""
    steps = sorted(mu_by_ph)
    if stated not in mu_by_ph:
        raise MeasureError("no step at the stated %g pH" % stated)
    if mu_by_ph[stated] <= 1.0:
        raise MeasureError("mu is not above 1 at the stated %g pH" % stated)
    index = steps.index(stated)
    low = high = index
    while low > 0 and mu_by_ph[steps[low - 1]] > 1.0:
        low -= 1
    while high < len(steps) - 1 and mu_by_ph[steps[high + 1]] > 1.0:
        high += 1
    return steps[low], steps[high]


def measure_ground_sweep(folder):
    """Least mu over every code at each step of each ground sweep, and the
    range of inductance around the stated package that each sweep holds, in
    nH."""
    figures = {}
    for term in GROUND_TERMS:
        mu_by_ph = {}
        for inductance in GROUND_PH:
            names = ["ground_%s_%dph_code%d.dat" % (term, inductance, code)
                     for code in PACKAGE_CODES]
            mu_by_ph[inductance] = min(least_mu(os.path.join(folder, name)) for name in names)
            figures["mu_%s_%dph" % (term, inductance)] = mu_by_ph[inductance]
        low, high = held_range(mu_by_ph, GROUND_STATED_PH[term])
        figures["least_%s_nh" % term] = 1e-3 * low
        figures["largest_%s_nh" % term] = 1e-3 * high
    return figures


WAKE_EDGE = 100.5e-9
STANDBY_SPAN = (60e-9, 95e-9)
PIN_CURRENTS = ["idd", "idrv", "ipa", "iref", "ienable", "igain0", "igain1", "igain2",
                "irf_in", "irf_out"]
STANDBY_CODES = (7, 0)


def span_mean(table, name, span=STANDBY_SPAN):
    """Mean of one column over a window, by default the standby one."""
    time = table["scale"]
    mask = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples in the window from %g to %g s" % span)
    return float(np.mean(table[name][mask]))


def standby_current(table, span=STANDBY_SPAN):
    """Mean over a window of the current of every pin.

    Each pin counts by its magnitude, so a pin that returns current cannot
    cancel one that draws it.
    """
    return sum(abs(span_mean(table, pin, span)) for pin in PIN_CURRENTS)


def measure_wake(folder):
    figures = {}
    tables = {}
    for code in (7, 1, 0):
        tables[code] = read_table(os.path.join(folder, "wake_code%d.dat" % code), PIN_CURRENTS)

    for code, mode in ((7, "top"), (1, "bottom")):
        time = tables[code]["scale"]
        figures["settle_drv_%s_ns" % mode] = 1e9 * settle_time(time, tables[code]["idrv"], WAKE_EDGE)
        figures["settle_ps_%s_ns" % mode] = 1e9 * settle_time(time, tables[code]["ipa"], WAKE_EDGE)
    figures["settle_ns"] = max(figures.values())

    # Standby with the gain code held through sleep
    for code in STANDBY_CODES:
        figures["standby_code%d_ua" % code] = 1e6 * standby_current(tables[code])
    figures["standby_ua"] = max(figures["standby_code%d_ua" % code] for code in STANDBY_CODES)
    return figures


FLOAT_RUNS = {"low": 0, "high": 1, "open": 2}
OPERATING_RUNS = {"low": 3, "high": 4, "open": 5}
OPERATING_SPAN = (300e-9, 395e-9)
SEGMENT_NODES = ["seg_on0", "seg_on1", "seg_on2"]


def open_code(levels, low, high):
    """Gain code that the decoder's segment outputs hold with the pins open.

    levels, low and high are the seg_on voltages of the open run and of the
    runs with the pins driven low and high. Each output must lie within a
    tenth of that span of one of the driven levels.
    """
    code = 0
    for bit, (level, zero, one) in enumerate(zip(levels, low, high)):
        span = one - zero
        if span < 0.5:
            raise MeasureError("seg_on%d moves only %.3g V between the driven runs" % (bit, span))
        if abs(level - one) <= 0.1 * span:
            code |= 1 << bit
        elif abs(level - zero) > 0.1 * span:
            raise MeasureError("seg_on%d sits at %.3g V with the pins open, between %.3g and %.3g V"
                               % (bit, level, zero, one))
    return code


def measure_standby_float(folder):
    """Every pin's current with the gain pins low, high and open.

    The enable is low in the standby runs and high in the operating ones.
    An open pin's operating current is compared with the driven run that
    holds the same code.
    """
    figures = {}
    for run, index in FLOAT_RUNS.items():
        table = read_table(os.path.join(folder, "standby_run%d.dat" % index),
                           PIN_CURRENTS + ["vgain0"])
        figures["standby_%s_ua" % run] = 1e6 * standby_current(table)
        if run == "open":
            figures["open_pin_v"] = span_mean(table, "vgain0")
    figures["open_extra_ua"] = figures["standby_open_ua"] - figures["standby_low_ua"]

    # Enable high
    segments = {}
    for run, index in OPERATING_RUNS.items():
        table = read_table(os.path.join(folder, "standby_run%d.dat" % index),
                           PIN_CURRENTS + ["vgain0"] + SEGMENT_NODES)
        figures["operating_%s_ma" % run] = 1e3 * standby_current(table, OPERATING_SPAN)
        segments[run] = [span_mean(table, node, OPERATING_SPAN) for node in SEGMENT_NODES]
        if run == "open":
            figures["operating_open_pin_v"] = span_mean(table, "vgain0", OPERATING_SPAN)
    code = open_code(segments["open"], segments["low"], segments["high"])
    driven = {0: "low", 7: "high"}.get(code)
    if driven is None:
        raise MeasureError("the open pins read code %d, which no driven run holds" % code)
    figures["operating_open_code"] = float(code)
    figures["operating_open_extra_ua"] = 1e3 * (figures["operating_open_ma"]
                                                - figures["operating_%s_ma" % driven])
    return figures


DRIVE_CODES = {7: 6, 6: 5}
DRIVE_LEVELS = [-21, -18, -15, -12, -9, -6, -3]
DRIVE_NETS = ["rf_out", "d", "p", "out", "mid", "sg", "g0", "g1", "g2",
              "x0", "x1", "x2", "cg0", "cg1", "cg2"]
DRIVE_COLUMNS = DRIVE_NETS + ["idrv", "ipa"]
# Available power at which the array's strips and vias and the power
# stage's straps are sized
STRIP_DRIVE_DBM = -3


def measure_drive(folder):
    figures = {}
    worst_at_8dbm = []
    safe_levels = []
    for code, mode in DRIVE_CODES.items():
        outputs, peak_rows, currents, stage_currents = [], [], [], []
        for level in DRIVE_LEVELS:
            table = read_table(os.path.join(folder, "drive_code%d_pav%d.dat" % (code, level)),
                               DRIVE_COLUMNS)
            outputs.append(dbm(fundamental(table["scale"], table["rf_out"])))
            peak_rows.append(class_peaks(table, code))
            currents.append(1e3 * window_mean(table["scale"], table["idrv"]))
            stage_currents.append(1e3 * window_mean(table["scale"], table["ipa"]))
        figures["m%d_pout_dbm" % mode] = outputs[-1]
        figures["m%d_drv_idc_ma" % mode] = currents[DRIVE_LEVELS.index(STRIP_DRIVE_DBM)]
        figures["m%d_ps_idc_ma" % mode] = stage_currents[DRIVE_LEVELS.index(STRIP_DRIVE_DBM)]
        for key, value in peak_rows[-1].items():
            figures["m%d_%s_v" % (mode, key)] = value

        # Peaks at 8 dBm out, interpolated along the sweep. A mode whose
        # sweep misses 8 dBm leaves the figure unprinted, so its row fails.
        for key in peak_rows[0]:
            value = interpolate_at(outputs, [row[key] for row in peak_rows], 8.0)
            worst_at_8dbm.append(value)

        safe = [level for level, row in zip(DRIVE_LEVELS, peak_rows)
                if max(row.values()) <= RATED_V]
        safe_levels.append(max(safe) if safe else None)

    figures["pout_dbm"] = figures["m6_pout_dbm"]
    figures["drv_idc_ma"] = figures["m6_drv_idc_ma"]
    figures["ps_idc_ma"] = figures["m6_ps_idc_ma"]
    if None not in worst_at_8dbm:
        figures["stress_8dbm_v"] = max(worst_at_8dbm)
    if all(level is not None for level in safe_levels):
        figures["pav_rated_dbm"] = float(min(safe_levels))
    return figures


POWER_LEVELS = [-40, -20, -18, -16, -15, -14, -13, -12, -11, -10, -9, -8,
                -7, -6, -5, -4, -3, -2, -1]
REFERENCE_BACKOFF_DB = 20.0


def pae_percent(pout_dbm, pin_w, idd_a, vdd):
    """Power-added efficiency of each level of a sweep."""
    return [100.0 * (1e-3 * 10 ** (out / 10) - pin) / (vdd * idd)
            for out, pin, idd in zip(pout_dbm, pin_w, idd_a)]


def compression_point(levels, pout_dbm):
    """Output 1-dB point of an input power sweep and its reference gain.

    The reference gain is the one at the first level, which must lie at
    least 20 dB of drive below the 1-dB point.
    """
    if len(levels) != len(pout_dbm) or len(levels) < 2:
        raise MeasureError("a power sweep needs an output level for each of two or more inputs")
    gains = [out - level for out, level in zip(pout_dbm, levels)]
    small_signal = gains[0]

    p1db = None
    for index in range(1, len(gains)):
        if gains[index] <= small_signal - 1.0:
            before, after = gains[index - 1], gains[index]
            share = (before - (small_signal - 1.0)) / (before - after)
            p1db = pout_dbm[index - 1] + share * (pout_dbm[index] - pout_dbm[index - 1])
            break
    if p1db is None:
        raise MeasureError("the sweep does not reach 1 dB of compression")

    # Drive at the 1-dB point, referred to the input
    drive_p1db = p1db - (small_signal - 1.0)
    if levels[0] > drive_p1db - REFERENCE_BACKOFF_DB:
        raise MeasureError("reference drive %g dBm is less than %g dB below the 1-dB point"
                           % (levels[0], REFERENCE_BACKOFF_DB))
    return p1db, small_signal


def power_figures(levels, pout_dbm, pin_w, idd_a, vdd, swing_v, s21_db=None,
                  harmonics=None):
    """Supply current at 8 dBm, 1-dB point, driver swing there and peak PAE.

    With s21_db, the small-signal S21 of the same circuit, the reference
    gain's error against it is printed. With harmonics, a list of {order:
    dBc} for each level, each harmonic is read at 8 dBm out.
    """
    idd_8 = interpolate_at(pout_dbm, idd_a, 8.0)
    if idd_8 is None:
        raise MeasureError("the sweep does not span 8 dBm out")
    p1db, small_signal = compression_point(levels, pout_dbm)

    pae = pae_percent(pout_dbm, pin_w, idd_a, vdd)
    figures = {
        "idd_ma": 1e3 * idd_8,
        "p1db_dbm": p1db,
        "drv_swing_p1db_v": interpolate_at(pout_dbm, swing_v, p1db),
        "pae_peak_pct": max(pae),
        "gain_ss_db": small_signal,
    }
    if s21_db is not None:
        figures["s21_db"] = s21_db
        figures["ref_error_db"] = abs(small_signal - s21_db)
    if harmonics is not None:
        if len(harmonics) != len(pout_dbm):
            raise MeasureError("a harmonic level is needed for every output level")
        for order in (2, 3):
            figures["h%d_dbc" % order] = interpolate_at(
                pout_dbm, [level[order] for level in harmonics], 8.0)
    return figures


def power_sweep(folder):
    """Output power (dBm), delivered input power (W), supply current (A),
    driver drain swing (V) and harmonics of rf_out ({order: dBc}) at each
    level of POWER_LEVELS."""
    pout, pin, idd, swing, harmonics = [], [], [], [], []
    for level in POWER_LEVELS:
        table = read_table(os.path.join(folder, "power_pav%d.dat" % level),
                           ["src", "rf_in", "rf_out", "d", "idd"])
        time = table["scale"]
        pout.append(dbm(fundamental(time, table["rf_out"])))
        drain = table["d"]
        swing.append(float(np.max(np.abs(drain - window_mean(time, drain)))))
        delivered = (table["src"] - table["rf_in"]) / R0 * table["rf_in"]
        pin.append(window_mean(time, delivered))
        idd.append(window_mean(time, table["idd"]))
        harmonics.append(harmonics_dbc(time, table["rf_out"]))
    return pout, pin, idd, swing, harmonics


def measure_power(folder, vdd):
    pout, pin, idd, swing, harmonics = power_sweep(folder)

    # Transducer gain from the source voltage, 2 vout / vsrc
    table = read_table(os.path.join(folder, "power_ac.dat"), ["outr", "outi"])
    s21_db = float(db20(2.0 * complex(table["outr"][0], table["outi"][0])))
    return power_figures(POWER_LEVELS, pout, pin, idd, vdd, swing, s21_db, harmonics)


# Edge of benches/code_change.sp
CHANGE_EDGE = 60e-9
STEADY_SPAN = 30e-9
STEADY_BAND_DB = 0.1
CHANGE_RUNS = {"via000": "code_change_high_first0.dat",
               "via111": "code_change_high_first1.dat"}
BIAS_NODES = ["en", "vb_ps", "pb_drv"]


def code_change_figures(centres, envelope, bias, change, frequency=F0):
    """Envelope dip and bias movement from cycle amplitudes and cycle means.

    The steady level is the mean envelope over the STEADY_SPAN of whole
    cycles before the change, which must lie within STEADY_BAND_DB of it.
    The dip is in dB below that level, and the time below 1 dB runs from the
    first such cycle's start to the last one's end. Bias nodes are compared
    by cycle means, so the carrier's ripple on them is not counted.
    """
    period = 1.0 / frequency
    before = (centres - period / 2 >= change - STEADY_SPAN - 1e-15) & \
        (centres + period / 2 <= change + 1e-15)
    after = centres + period / 2 > change
    if np.count_nonzero(before) < 8:
        raise MeasureError("too few cycles before the change")
    if np.count_nonzero(after) < 8:
        raise MeasureError("too few cycles after the change")
    steady = float(np.mean(envelope[before]))
    if steady <= 0:
        raise MeasureError("no carrier before the change")
    ripple = np.max(np.abs(db20(envelope[before] / steady)))
    if ripple > STEADY_BAND_DB:
        raise MeasureError("envelope moves %.3g dB before the change" % ripple)

    level_db = db20(np.maximum(envelope[after], 1e-30) / steady)
    below = np.nonzero(level_db < -1.0)[0]
    if below.size and below[-1] == level_db.size - 1:
        raise MeasureError("envelope still more than 1 dB low at the record's end")
    figures = {
        "steady_dbm": dbm(steady),
        "dip_db": float(-np.min(level_db)),
        "rise_db": float(np.max(level_db)),
        "below_1db_ns": 1e9 * (below[-1] - below[0] + 1) * period if below.size else 0.0,
        "end_db": float(level_db[-1]),
    }
    for name in BIAS_NODES:
        mean = bias[name]
        figures["%s_move_mv" % name] = 1e3 * float(np.max(np.abs(mean[after]
                                                           - np.mean(mean[before]))))
    figures["bias_move_mv"] = max(figures["%s_move_mv" % name] for name in BIAS_NODES)
    return figures


def measure_code_change(folder):
    figures = {}
    start = CHANGE_EDGE - STEADY_SPAN
    for run, name in CHANGE_RUNS.items():
        table = read_table(os.path.join(folder, name), ["rf_out"] + BIAS_NODES)
        time = table["scale"]
        centres, envelope, _ = carrier_cycles(time, table["rf_out"], start)
        bias = {node: carrier_cycles(time, table[node], start)[2] for node in BIAS_NODES}
        for key, value in code_change_figures(centres, envelope, bias, CHANGE_EDGE).items():
            figures["%s_%s" % (run, key)] = value
    return figures


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a step PA bench")
    parser.add_argument("bench", choices=["gain", "stability", "wake", "drive", "power",
                                          "code_change", "s21_sweep", "standby_float",
                                          "package", "ground_sweep"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no run folder (SIGNOFF_DIR or --dir)")
        if args.bench == "power":
            vdd = args.vdd
            if vdd is None:
                if "SIGNOFF_VDD" not in os.environ:
                    raise MeasureError("no supply voltage (SIGNOFF_VDD or --vdd)")
                vdd = float(os.environ["SIGNOFF_VDD"])
            figures = measure_power(args.dir, vdd)
        else:
            figures = {"gain": measure_gain, "stability": measure_stability,
                       "wake": measure_wake, "drive": measure_drive,
                       "code_change": measure_code_change,
                       "s21_sweep": measure_s21_sweep,
                       "standby_float": measure_standby_float,
                       "package": measure_package,
                       "ground_sweep": measure_ground_sweep}[args.bench](args.dir)
    except (MeasureError, ValueError) as error:
        print("measure.py %s: %s" % (args.bench, error), file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print("measure.py %s: %s is not finite" % (args.bench, name), file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
