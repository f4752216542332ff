#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py    Block simulations and fit of the real-number model
# ----------------------------------------------------------------------------
"""Simulates the blocks of the step PA at the run's corner, fits the model's
parameters, runs the model in Icarus and the transistor power sweep, and
prints its figures.

    python3 scripts/model_fit.py [--dir DIR]

DIR defaults to $SIGNOFF_DIR. The corner's models and cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. A failed simulation, fit or model run
ends with exit status 1 and no figures.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import (CODES, F0, POWER_LEVELS, STANDBY_SPAN, WAKE_EDGE,  # noqa: E402
                     MeasureError, compression_point, db20, fundamental, power_sweep,
                     read_table, window_mean)

DRIVER_LEVELS = [-20, -15, -12, -9, -6, -3, 0]
POWER_DRIVES = ["0.8m", "2m", "3m", "3.5m", "4m", "4.5m", "5m", "5.5m", "6m", "7m", "8m",
                "10m", "13m", "17m", "24m"]
UNITS_OF_CODE = {0: 0, 1: 1, 2: 2, 3: 3, 4: 3, 5: 4, 6: 5, 7: 6}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRANSISTOR_SWEEP = "transistors"

# Fits are judged in dB. A curve that misses its points by more than this
# has the wrong shape, and a sweep that is never this compressed leaves the
# knee unknown.
FIT_RMS_LIMIT_DB = 0.3
LEAST_COMPRESSION_DB = 0.5
KNEE_WIDTH_DB = 1.0
FAR_WEIGHT = 0.02


class FitError(Exception):
    pass


# ============================================================================
# Rapp curve
# ============================================================================

def rapp(x, gain, vsat, p):
    """Output amplitude of a Rapp curve: gain * x below the knee, vsat above."""
    linear = gain * np.asarray(x, dtype=float)
    return linear / (1.0 + (linear / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p))


def rapp_error_db(x, y, gain, vsat, p):
    return 20.0 * np.log10(rapp(x, gain, vsat, p) / y)


def fit_rapp(x, y, gain):
    """Saturation and knee of a Rapp curve of known small-signal gain.

    Returns (vsat, p, rms_db). Points are weighted most near 1 dB of
    compression, where the model's 1-dB point lies, since a Rapp curve
    cannot follow a class-AB stage's soft knee and its saturation together.
    The search runs on a logarithmic grid, then on finer grids around the
    best point, and fails when the best point lies on the grid's edge, when
    the points never compress by 0.5 dB, or when the curve misses them by
    more than 0.3 dB weighted rms.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 4:
        raise FitError("a Rapp fit needs at least four points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and math.isfinite(gain)):
        raise FitError("non-finite point")
    if np.any(x <= 0) or np.any(y <= 0) or gain <= 0:
        raise FitError("amplitudes and gain must be positive")
    compression = -20.0 * np.log10(y / (gain * x))
    if np.max(compression) < LEAST_COMPRESSION_DB:
        raise FitError("the sweep compresses only %.2f dB" % np.max(compression))
    weight = np.exp(-((compression - 1.0) / KNEE_WIDTH_DB) ** 2) + FAR_WEIGHT
    weight /= np.sum(weight)

    # Coarse grid
    vsat_grid = np.max(y) * np.logspace(-0.3, 1.0, 131)
    p_grid = np.logspace(math.log10(0.3), math.log10(20.0), 121)
    best = None
    for vsat in vsat_grid:
        errors = rapp_error_db(x[None, :], y[None, :], gain, vsat, p_grid[:, None])
        cost = np.sum(weight * errors ** 2, axis=1)
        index = int(np.argmin(cost))
        if best is None or cost[index] < best[0]:
            best = (cost[index], vsat, p_grid[index])
    _, vsat, p = best
    if vsat in (vsat_grid[0], vsat_grid[-1]) or p in (p_grid[0], p_grid[-1]):
        raise FitError("best fit on the edge of the search (vsat %g, p %g)" % (vsat, p))

    # Finer grids around the best point
    span = 0.05
    for _ in range(6):
        vsat_fine = vsat * np.logspace(-span, span, 41)
        p_fine = p * np.logspace(-span, span, 41)
        errors = rapp_error_db(x[None, None, :], y[None, None, :], gain,
                               vsat_fine[:, None, None], p_fine[None, :, None])
        cost = np.sum(weight * errors ** 2, axis=2)
        row, column = np.unravel_index(int(np.argmin(cost)), cost.shape)
        vsat, p = float(vsat_fine[row]), float(p_fine[column])
        span /= 4.0

    rms = float(np.sqrt(np.sum(weight * rapp_error_db(x, y, gain, vsat, p) ** 2)))
    if rms > FIT_RMS_LIMIT_DB:
        raise FitError("Rapp curve misses the points by %.2f dB rms" % rms)
    return vsat, p, rms


# ============================================================================
# Power stage table and its load
# ============================================================================

# The model's table holds exactly this many swept points after the
# small-signal point at zero drive.
TABLE_POINTS = len(POWER_DRIVES)
TABLE_MIN_COMPRESSION_DB = 3.0


def power_table(drive, output, small_gain):
    """Gate amplitudes and gains of the power stage's table, rising in drive.

    The sweep must rise in drive and compress by at least 3 dB, so that the
    model's 1-dB point lies inside the data and not in the flat hold.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.ndim != 1 or drive.shape != output.shape or len(drive) != TABLE_POINTS:
        raise FitError("the power stage table needs %d points" % TABLE_POINTS)
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))
            and math.isfinite(small_gain)):
        raise FitError("non-finite power stage point")
    if np.any(drive <= 0) or np.any(output <= 0) or small_gain <= 0:
        raise FitError("power stage amplitudes and gain must be positive")
    if np.any(np.diff(drive) <= 0):
        raise FitError("the power stage's gate amplitude does not rise with the drive")
    gain = output / drive
    compression = -20.0 * math.log10(gain[-1] / small_gain)
    if compression < TABLE_MIN_COMPRESSION_DB:
        raise FitError("the power stage sweep compresses only %.2f dB" % compression)
    return [float(value) for value in drive], [float(value) for value in gain]


def table_parameters(drive, gain):
    parameters = {"PS_POINTS": float(len(drive))}
    for index, (point, value) in enumerate(zip(drive, gain), start=1):
        parameters["PS_DRIVE_%d" % index] = point
        parameters["PS_GAIN_%d" % index] = value
    return parameters


def fixed_load(impedance, frequency=F0):
    """Series resistance and capacitance equal to an impedance at one frequency.

    A gate is capacitive, and the series capacitor keeps the load off the
    gate's DC bias. An inductive or lossless input cannot be drawn this way
    and fails.
    """
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)):
        raise FitError("non-finite input impedance")
    if impedance.real <= 0:
        raise FitError("input impedance %.3g%+.3gj ohm has no positive real part"
                       % (impedance.real, impedance.imag))
    if impedance.imag >= 0:
        raise FitError("input impedance %.3g%+.3gj ohm is not capacitive"
                       % (impedance.real, impedance.imag))
    return impedance.real, -1.0 / (2.0 * math.pi * frequency * impedance.imag)


# ============================================================================
# Supply current and wake-up
# ============================================================================

def fit_current(amplitude, current, constant=None):
    """Constant, linear and square terms of a current against amplitude.

    A given constant is held, so the curve passes through it at zero
    amplitude, and only the linear and square terms are fitted. The model
    holds the current at its value at the largest amplitude here, so the
    polynomial is never used beyond the points it was fitted to.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    current = np.asarray(current, dtype=float)
    terms_wanted = 3 if constant is None else 2
    if amplitude.shape != current.shape or len(amplitude) < terms_wanted:
        raise FitError("a current fit needs at least %d points" % terms_wanted)
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(current))):
        raise FitError("non-finite current point")
    if constant is not None and not math.isfinite(constant):
        raise FitError("non-finite constant current")
    if constant is None:
        matrix = np.vstack([np.ones_like(amplitude), amplitude, amplitude ** 2]).T
        target = current
    else:
        matrix = np.vstack([amplitude, amplitude ** 2]).T
        target = current - constant
    terms, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < terms_wanted:
        raise FitError("current points do not span %d terms" % terms_wanted)
    terms = [float(term) for term in terms]
    return terms if constant is None else [float(constant)] + terms


def wake_envelope(time, current, edge, final_span=100e-9):
    """Delay and time constant of a current rising after the edge.

    The envelope is 1 - exp(-(t - delay) / tau) after the delay, placed
    through the first crossings of 10 % and 90 % of the final level.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final_mask = time >= time[-1] - final_span
    if np.count_nonzero(final_mask) < 2:
        raise FitError("no samples in the final window")
    final = float(np.mean(current[final_mask]))
    if final <= 0:
        raise FitError("final current %g is not positive" % final)
    after = time >= edge
    if not np.any(after):
        raise FitError("edge after the record")
    crossings = []
    for share in (0.1, 0.9):
        above = np.nonzero(after & (current >= share * final))[0]
        if len(above) == 0:
            raise FitError("the current never reaches %d %% of final" % (100 * share))
        index = above[0]
        if index == 0 or not after[index - 1]:
            crossings.append(time[index])
            continue
        previous = index - 1
        part = (share * final - current[previous]) / (current[index] - current[previous])
        crossings.append(time[previous] + part * (time[index] - time[previous]))
    tau = (crossings[1] - crossings[0]) / math.log(9.0)
    delay = max(0.0, crossings[0] - edge - tau * math.log(10.0 / 9.0))
    if tau <= 0:
        raise FitError("the current does not rise after the edge")
    return delay, tau, final


# ============================================================================
# Simulations
# ============================================================================

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def prepare_deck(deck, header, netlist, out_path, pdk_root, parameters=None):
    """Run copy of a deck: the corner's header and cells after the title,
    any parameters set by the fit, its own includes made absolute, and the
    kit's logic cells where the deck reads the decoder."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise FitError("empty deck %s" % deck)
    folder = os.path.dirname(os.path.abspath(deck))
    body = []
    needs_cells = False
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            path = os.path.normpath(os.path.join(folder, match.group(1)))
            if not os.path.isfile(path):
                raise FitError("%s includes missing %s" % (deck, path))
            needs_cells |= os.path.basename(path) == "gain_ctrl.spice"
            line = ".include %s" % path
        body.append(line)
    head = [lines[0], ".include %s" % header, ".include %s" % netlist]
    for name, value in (parameters or {}).items():
        if not math.isfinite(value):
            raise FitError("parameter %s of %s is not finite" % (name, deck))
        head.append(".param %s=%.9g" % (name, value))
    if needs_cells:
        head.append(".include %s" % os.path.join(pdk_root, KIT_CELLS))
    with open(out_path, "w") as handle:
        handle.write("\n".join(head + body) + "\n")


LOG_FAILURES = ("aborted", "timestep too small", "no such command", "undefined parameter",
                "unable to open")


def run_ngspice(folder, name):
    log = os.path.join(folder, name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", log, name + ".sp"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log).read() if os.path.isfile(log) else ""
    if result.returncode != 0:
        raise FitError("ngspice failed on %s.sp (exit %d)" % (name, result.returncode))
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(words in lowered for words in LOG_FAILURES):
            raise FitError("ngspice on %s.sp: %s" % (name, line.strip()))


def simulate(deck, folder, parameters=None):
    """Prepare and run one deck in folder through the corner's header and cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("no corner header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    name = os.path.splitext(os.path.basename(deck))[0]
    prepare_deck(deck, header, netlist, os.path.join(folder, name + ".sp"), pdk_root, parameters)
    run_ngspice(folder, name)


# ============================================================================
# Figures from the block simulations
# ============================================================================

def whole_s21(folder):
    """S21 in dB of the whole circuit in codes 000 to 111."""
    s21 = {}
    for code in range(8):
        table = read_table(os.path.join(folder, "whole_code%d.dat" % code), ["s21r", "s21i"])
        s21[code] = float(db20(complex(table["s21r"][0], table["s21i"][0])))
    return s21


def current_parameters(folder):
    """Idle currents of the whole circuit in every code."""
    currents = {}
    for code in range(8):
        currents[code] = read_table(os.path.join(folder, "whole_op_code%d.dat" % code),
                                    ["idd", "idrv", "ipa"])

    # Each segment that is on adds its replica's current to vdd
    parameters = {"I_DRV_M%d" % UNITS_OF_CODE[code]: float(currents[code]["idrv"][0])
                  for code in range(8) if code != 4}
    parameters["I_BIAS"] = float(currents[0]["idd"][0])
    parameters["I_SEG"] = (float(currents[7]["idd"][0]) - parameters["I_BIAS"]) / 3.0
    parameters["I_PS_Q"] = float(currents[7]["ipa"][0])
    return parameters


def power_parameters(folder):
    """Gain table, input impedance and current of the power stage with its
    output network."""
    table = read_table(os.path.join(folder, "power_ac.dat"),
                       ["gate_r", "gate_i", "out_r", "out_i", "zin_r", "zin_i"])
    gain = abs(complex(table["out_r"][0], table["out_i"][0])
               / complex(table["gate_r"][0], table["gate_i"][0]))
    impedance = complex(table["zin_r"][0], table["zin_i"][0])
    idle = float(read_table(os.path.join(folder, "power_op.dat"), ["ipa"])["ipa"][0])

    gate, output, current = [], [], []
    for drive in POWER_DRIVES:
        table = read_table(os.path.join(folder, "power_drive%s.dat" % drive),
                           ["gate", "rf_out", "ipa"])
        gate.append(fundamental(table["scale"], table["gate"]))
        output.append(fundamental(table["scale"], table["rf_out"]))
        current.append(window_mean(table["scale"], table["ipa"]))
    drive_points, gain_points = power_table(gate, output, gain)

    # The idle current is held at zero output. A free constant landed 0.55
    # mA (5 %) above it at tt with the drawn stage, whose current rises
    # steeply from low drive, and the model then idled off its own I_PS_Q.
    constant, linear, square = fit_current(output, current, constant=idle)
    parameters = {"G_PS": gain, "K_PS0": constant, "K_PS1": linear, "K_PS2": square,
                  "OUT_PS_MAX": max(output)}
    parameters.update(table_parameters(drive_points, gain_points))
    return parameters, impedance


def driver_parameters(folder):
    """Gain to the power stage gate of every code, from the driver into its
    fixed load, and the Rapp curve of the top mode, from its drive sweep
    into the power stage itself."""
    # Codes 011 and 100 are both mode 3, which takes their mean gain
    gains = {}
    for code in range(8):
        table = read_table(os.path.join(folder, "driver_ac_code%d.dat" % code),
                           ["gate_r", "gate_i"])
        gate = abs(complex(table["gate_r"][0], table["gate_i"][0]))
        gains.setdefault(UNITS_OF_CODE[code], []).append(gate / 0.5)
    parameters = {"G_DRV_M%d" % units: float(np.mean(values)) for units, values in gains.items()}

    drive, gate = [], []
    for level in DRIVER_LEVELS:
        table = read_table(os.path.join(folder, "driver_pav%d.dat" % level), ["src", "gate"])
        drive.append(fundamental(table["scale"], table["src"]) / 2.0)
        gate.append(fundamental(table["scale"], table["gate"]))
    vsat, p, rms = fit_rapp(drive, gate, parameters["G_DRV_M6"])
    parameters.update(VSAT_DRV=vsat, P_DRV=p)
    return parameters, rms


def wake_parameters(folder):
    table = read_table(os.path.join(folder, "model_wake.dat"), ["idd", "idrv", "ipa"])
    time = table["scale"]
    delay_drv, tau_drv, _ = wake_envelope(time, table["idrv"], WAKE_EDGE)
    delay_ps, tau_ps, _ = wake_envelope(time, table["ipa"], WAKE_EDGE)
    mask = (time >= STANDBY_SPAN[0]) & (time <= STANDBY_SPAN[1])
    if np.count_nonzero(mask) < 2:
        raise FitError("no samples in the standby window")
    return {
        "I_STANDBY": float(np.mean(table["idd"][mask])),
        "T_DRV_NS": 1e9 * delay_drv, "TAU_DRV_NS": 1e9 * tau_drv,
        "T_PS_NS": 1e9 * delay_ps, "TAU_PS_NS": 1e9 * tau_ps,
    }


def transistor_p1db(folder):
    """Output 1-dB point of the whole circuit, from the power bench's own deck
    and measurement at the run's corner, in a folder of its own."""
    sweep = os.path.join(folder, TRANSISTOR_SWEEP)
    os.makedirs(sweep, exist_ok=True)
    simulate(os.path.join(ROOT, "benches", "power.sp"), sweep)
    pout = power_sweep(sweep)[0]
    p1db, _ = compression_point(POWER_LEVELS, pout)
    return p1db


# ============================================================================
# Model
# ============================================================================

PARAMETERS = (["VDD_FIT"]
              + ["G_DRV_M%d" % units for units in range(7)]
              + ["VSAT_DRV", "P_DRV", "G_PS",
                 "I_BIAS", "I_SEG"]
              + ["I_DRV_M%d" % units for units in range(7)]
              + ["I_PS_Q", "K_PS0", "K_PS1", "K_PS2", "OUT_PS_MAX", "I_STANDBY",
                 "T_DRV_NS", "TAU_DRV_NS", "T_PS_NS", "TAU_PS_NS", "PS_POINTS"]
              + ["PS_DRIVE_%d" % point for point in range(1, TABLE_POINTS + 1)]
              + ["PS_GAIN_%d" % point for point in range(1, TABLE_POINTS + 1)])
INTEGER_PARAMETERS = {"PS_POINTS"}


def parameter_text(parameters, origin):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError("parameters missing: %s" % ", ".join(missing))
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise FitError("parameter %s is not finite" % name)
    lines = ["// Generated by scripts/model_fit.py: %s" % origin]
    for index, name in enumerate(PARAMETERS):
        comma = "," if index < len(PARAMETERS) - 1 else ""
        if name in INTEGER_PARAMETERS:
            lines.append("parameter int  %-11s = %d%s" % (name, round(parameters[name]), comma))
        else:
            lines.append("parameter real %-11s = %.6g%s" % (name, parameters[name], comma))
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError("unparsed figure line: %s" % line.strip())
    return figures


def run_model(folder):
    """The model's S21 of every code, its 1-dB point and the gate amplitude
    there, from Icarus."""
    binary = os.path.join(folder, "model_sweep.vvp")
    sources = [os.path.join(ROOT, "model", "step_pa_model.sv"),
               os.path.join(ROOT, "rtl", "gain_ctrl.sv"),
               os.path.join(ROOT, "benches", "model", "model_sweep.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise FitError("iverilog failed: %s" % compile_run.stderr.strip())
    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_sweep.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FitError("the model run failed (exit %d)" % run.returncode)
    figures = read_figures(run.stdout)
    wanted = ["s21_code%d_db" % code for code in range(8)] + ["ocp1db_dbm", "gate_p1db_v"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FitError("the model run printed no %s" % ", ".join(missing))
    return figures


def s21_error(model, whole):
    """Largest difference between the model's S21 and the circuit's over the codes."""
    for code in CODES:
        if code not in model or code not in whole:
            raise FitError("code %d missing" % code)
    return max(abs(model[code] - whole[code]) for code in CODES)


def p1db_error(model, transistors):
    """Distance between the model's 1-dB point and the transistors', either side."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise FitError("non-finite 1-dB point")
    return abs(model - transistors)


# ============================================================================
# Command line
# ============================================================================

def fit(folder, corner, vdd):
    decks = os.path.join(ROOT, "benches", "model")
    simulate(os.path.join(decks, "whole.sp"), folder)
    simulate(os.path.join(decks, "power.sp"), folder)
    power, impedance = power_parameters(folder)

    # The driver is loaded by the power stage's own input impedance
    load_r, load_c = fixed_load(impedance)
    simulate(os.path.join(decks, "driver.sp"), folder, {"load_r": load_r, "load_c": load_c})
    simulate(os.path.join(decks, "wake.sp"), folder)

    parameters = {"VDD_FIT": vdd}
    driver, driver_rms = driver_parameters(folder)
    parameters.update(driver)
    parameters.update(power)
    parameters.update(current_parameters(folder))
    parameters.update(wake_parameters(folder))
    with open(os.path.join(folder, "step_pa_model_params.svh"), "w") as handle:
        handle.write(parameter_text(parameters, "block simulations at %s" % corner))

    model = run_model(folder)
    largest_drive = parameters["PS_DRIVE_%d" % TABLE_POINTS]
    if model["gate_p1db_v"] > largest_drive:
        raise FitError("the model's 1-dB point drives the gate to %.3g V, beyond the power "
                       "stage's sweep (%.3g V)" % (model["gate_p1db_v"], largest_drive))
    whole = whole_s21(folder)
    model_s21 = {code: model["s21_code%d_db" % code] for code in range(8)}

    transistors = transistor_p1db(folder)
    return {
        "ocp1db_dbm": model["ocp1db_dbm"],
        "p1db_transistors_dbm": transistors,
        "p1db_error_db": p1db_error(model["ocp1db_dbm"], transistors),
        "s21_error_db": s21_error(model_s21, whole),
        "s21_top_db": model_s21[7],
        "s21_mute_db": model_s21[0],
        "s21_mute_error_db": abs(model_s21[0] - whole[0]),
        "fit_driver_rms_db": driver_rms,
        "load_r_ohm": load_r,
        "load_c_pf": 1e12 * load_c,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit and run the step PA model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise FitError("no run folder (SIGNOFF_DIR or --dir)")
        if "SIGNOFF_VDD" not in os.environ:
            raise FitError("no supply voltage (SIGNOFF_VDD)")
        figures = fit(args.dir, os.environ.get("SIGNOFF_CORNER", "unnamed corner"),
                      float(os.environ["SIGNOFF_VDD"]))
    except (FitError, MeasureError, ValueError, OSError) as error:
        print("model_fit.py: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print("model_fit.py: %s is not finite" % name, file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
