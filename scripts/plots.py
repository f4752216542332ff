#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots of the step PA from bench runs
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402
import measure  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.5, 100
MODEL_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db", "idd_ma", "pae_pct"]


class PlotError(Exception):
    pass


# ============================================================================
# Data
# ============================================================================

def corner_vdd(config, corner):
    """Supply of a corner as its configuration defines it."""
    try:
        corners = crossings.corners_of(crossings.read_chain(config, ROOT))
    except crossings.CrossingError as error:
        raise PlotError(str(error))
    if corner not in corners:
        raise PlotError("%s defines no corner %s" % (config, corner))
    return float(corners[corner][0]["vdd"])


def power_curves(levels, pout_dbm, pin_w, idd_a, vdd):
    """Transducer gain, supply current and PAE of a transistor power sweep."""
    levels = np.asarray(levels, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if not (len(levels) == len(pout_dbm) == len(pin_w) == len(idd_a)):
        raise PlotError("sweep columns differ in length")
    if vdd <= 0:
        raise PlotError("supply %g V is not positive" % vdd)
    return {
        "pin_dbm": levels,
        "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - levels,
        "idd_ma": 1e3 * np.asarray(idd_a, dtype=float),
        "pae_pct": np.asarray(measure.pae_percent(pout_dbm, pin_w, idd_a, vdd)),
    }


def model_curves(path):
    table = measure.read_table(path, MODEL_COLUMNS)
    if np.any(np.diff(table["pin_dbm"]) <= 0):
        raise PlotError("input power is not rising in %s" % path)
    return {name: table[name] for name in MODEL_COLUMNS}


# ============================================================================
# Figures
# ============================================================================

def new_figure(rows=1, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                squeeze=False)
    return figure, axes


def save(figure, path, note):
    """Write the PNG with the note as a caption line and a Comment chunk."""
    caption = "\n".join(textwrap.wrap(note, 150))
    lines = caption.count("\n") + 1
    figure.tight_layout(rect=(0, 0.025 * lines + 0.01, 1, 1))
    figure.text(0.01, 0.008, caption, fontsize=6, color="0.35", va="bottom")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Comment": note, "Software": "scripts/plots.py"})


def plot_s21(run, out, note):
    sweeps = measure.s21_sweep(run)
    figure, axes = new_figure()
    axis = axes[0][0]
    for code, (frequency, s21_db) in sweeps.items():
        axis.plot(1e-9 * frequency, s21_db, linewidth=1.2,
                  label="%s (mode %d)" % (format(code, "03b"), measure.MODE_OF_CODE[code]))
    axis.axvline(1e-9 * measure.F0, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlim(1.0, 4.0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("S21 of every gain code, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(title="Code", ncol=2, loc="lower center")
    save(figure, out, note)


def plot_power(corner, vdd, run, model_path, out, note):
    transistors = power_curves(measure.POWER_LEVELS, *measure.power_sweep(run)[:3], vdd)
    model = model_curves(model_path)
    figure, axes = new_figure(2, 2)
    panels = [("pout_dbm", "Output power (dBm)"), ("gain_db", "Gain (dB)"),
              ("idd_ma", "Supply current (mA)"), ("pae_pct", "PAE (%)")]
    for axis, (name, label) in zip(axes.ravel(), panels):
        axis.plot(transistors["pin_dbm"], transistors[name], "o-", markersize=3,
                  linewidth=1.2, label="transistors")
        axis.plot(model["pin_dbm"], model[name], "--", linewidth=1.2, label="real-number model")
        axis.set_xlabel("Available input power (dBm)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0][0].legend(loc="upper left")
    figure.suptitle("Top mode (code 111) at %s, %.2f V, 2.44 GHz" % (corner, vdd), fontsize=9)
    save(figure, out, note)


def plot_wake(runs, out, note):
    figure, axes = new_figure(1, 2)
    panels = [("idrv", "Driver current from vdd_drv (mA)"),
              ("ipa", "Power stage current from vdd_pa (mA)")]
    for corner, run in runs:
        table = measure.read_table(os.path.join(run, "wake_code7.dat"), ["idrv", "ipa"])
        since = 1e9 * (table["scale"] - measure.WAKE_EDGE)
        for axis, (name, _) in zip(axes[0], panels):
            axis.plot(since, 1e3 * table[name], linewidth=1.2, label=corner)
    for axis, (_, label) in zip(axes[0], panels):
        axis.set_xlabel("Time from the enable edge (ns)")
        axis.set_ylabel(label)
        axis.set_xlim(-50, 700)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right")
    figure.suptitle("Wake-up in the top mode (code 111)", fontsize=9)
    save(figure, out, note)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of the step PA")
    commands = parser.add_subparsers(dest="plot", required=True)

    s21 = commands.add_parser("s21", help="S21 of every code against frequency")
    s21.add_argument("--run", required=True, help="run folder of the s21_sweep bench")

    power = commands.add_parser("power", help="power sweep, transistors and model")
    power.add_argument("--config", required=True, help="configuration that defines the corner")
    power.add_argument("--corner", required=True)
    power.add_argument("--run", required=True, help="run folder of the power bench")
    power.add_argument("--model", required=True, help="model_sweep.dat of the model bench")

    wake = commands.add_parser("wake", help="stage currents after the enable edge")
    wake.add_argument("--run", required=True, action="append", metavar="CORNER=FOLDER",
                      help="run folder of the wake bench, once for each corner")

    for command in (s21, power, wake):
        command.add_argument("--out", required=True, help="PNG to write")
        command.add_argument("--note", required=True,
                             help="caption and Comment chunk naming the generator and runs")
    args = parser.parse_args(argv)

    try:
        if args.plot == "s21":
            plot_s21(args.run, args.out, args.note)
        elif args.plot == "power":
            vdd = corner_vdd(args.config, args.corner)
            plot_power(args.corner, vdd, args.run, args.model, args.out, args.note)
        else:
            runs = []
            for item in args.run:
                corner, separator, folder = item.partition("=")
                if not separator or not corner or not folder:
                    raise PlotError("--run takes CORNER=FOLDER, not %s" % item)
                runs.append((corner, folder))
            plot_wake(runs, args.out, args.note)
    except (PlotError, measure.MeasureError) as error:
        print("plots.py %s: %s" % (args.plot, error), file=sys.stderr)
        return 1
    print("plots.py %s: wrote %s" % (args.plot, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
