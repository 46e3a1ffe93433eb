"""Datasheet plots, generated into doc/ by this script"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from bench import det as det_bench  # noqa: E402
from bench.compression import sweep  # noqa: E402
from bench.smallsig import BAND_K, BAND_MU, four_port  # noqa: E402
from eurypa import det, rawfile, runs, stability  # noqa: E402
from eurypa.errors import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CURVE = ROOT / "data" / "det_curve.csv"
DEFAULT_RUN = "build/signoff/eurypa"

BAND_HZ = (57e9, 64e9)
SPAN_HZ = (40e9, 80e9)
WIDTH_IN = 7.0
DPI = 100
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
PROCESS_COLORS = {"tt": "black", "ss": "tab:red", "ff": "tab:green"}
SUPPLY_STYLES = {2.375: ":", 2.5: "-", 2.625: "--"}
PUMP_STYLES = {"on": "-", "off": "--"}


def corner_color(run):
    return COLORS.get(run.corner, "tab:purple")


def corner_width(run):
    return 2.0 if run.typical else 1.0


def corner_label(run):
    conditions = run.conditions
    process = "" if run.corner == conditions.process else f"{conditions.process}, "
    return f"{run.corner} ({process}{conditions.vdd:g} V, {conditions.temperature:g} C)"


def caption(source, name, chosen, extra=""):
    text = f"From the {source}, run {name}, at " + ", ".join(corner_label(run) for run in chosen) + "."
    return f"{text} {extra}" if extra else text


def curve_error_db(curve, output_dbm, det_v):
    """(output power, curve power minus output power) of the levels whose DET lies on the curve."""
    output_dbm, det_v = np.asarray(output_dbm, dtype=float), np.asarray(det_v, dtype=float)
    inside = (det_v >= curve.det_v[0]) & (det_v <= curve.det_v[-1])
    return output_dbm[inside], curve.power_dbm(det_v[inside]) - output_dbm[inside]


def finish(figure, path, text):
    figure.text(0.5, 0.01, text, ha="center", va="bottom", fontsize=7, wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB", flush=True)


def pump_legend(axis, chosen, location, columns=1):
    handles = [Line2D([], [], color=corner_color(run), linewidth=corner_width(run), label=run.corner) for run in chosen]
    handles += [Line2D([], [], color="gray", linestyle=style, label=f"pump {state}") for state, style in PUMP_STYLES.items()]
    axis.legend(handles=handles, fontsize=7, loc=location, ncol=columns)


def bench_gain_db(raw):
    """(frequency, transducer gain in dB) of a gain curve that the smallsig deck wrote, as its own meas reads it."""
    plot = rawfile.read_plot(raw, "frequency")
    frequency = np.real(plot["frequency"])
    ratio = 2 * (plot.voltage("outp") - plot.voltage("outn")) / (plot.voltage("srcp") - plot.voltage("srcn"))
    return frequency, 20 * np.log10(np.abs(ratio))


def gain_plot(smallsig, source, name, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.4))
    low, spread = np.inf, 0.0
    for run in smallsig:
        band_gain = {}
        for state, style in PUMP_STYLES.items():
            frequency, gain_db = bench_gain_db(run.folder / f"gain_{state}.raw")
            axis.plot(frequency / 1e9, gain_db, style, color=corner_color(run), linewidth=corner_width(run))
            band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
            low = min(low, gain_db[band].min())
            band_gain[state] = gain_db[band]
        print(f"smallsig {run.name}: band gain {band_gain['on'].min():.2f} to {band_gain['on'].max():.2f} dB, pump on",
              flush=True)
        spread = max(spread, np.max(np.abs(band_gain["on"] - band_gain["off"])))
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:orange", alpha=0.15, label="57 to 64 GHz")
    axis.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    axis.set_ylim(bottom=min(low - 10, -5))
    axis.set(xlabel="frequency (GHz)", ylabel="transducer gain (dB)",
             title="Small-signal gain, 100 ohm source through the bench balun into the PA-input model")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    pump_legend(axis, smallsig, "lower center", columns=2)
    print(f"smallsig: pump off within {spread:.2g} dB of pump on from 57 to 64 GHz", flush=True)
    finish(figure, path, caption(source, name, smallsig, f"Pump off (dashed) lies within {max(spread, 0.01):.2f} dB of pump on in the band."))


def read_sweeps(compression):
    found = []
    for run in compression:
        print(f"reading compression/{run.name}", flush=True)
        found.append((run, {state: sweep(run.folder, state) for state in PUMP_STYLES}))
    return found


def compression_plot(sweeps, source, name, path):
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4))
    for run, states in sweeps:
        for state, each in states.items():
            style = dict(color=corner_color(run), linewidth=corner_width(run), linestyle=PUMP_STYLES[state])
            output_dbm = each.input_dbm + each.gain_db
            power_axis.plot(each.input_dbm, output_dbm, marker=".", markersize=3, **style)
            gain_axis.plot(each.input_dbm, each.gain_db, marker=".", markersize=3, **style)
            if each.op1db_dbm is not None:
                power_axis.plot(each.ip1db_dbm, each.op1db_dbm, "o", mfc="none", color=style["color"], markersize=6)
                gain_axis.plot(each.ip1db_dbm, each.op1db_dbm - each.ip1db_dbm, "o", mfc="none", color=style["color"], markersize=6)
    typical = [states["on"] for run, states in sweeps if run.typical]
    if typical and typical[0].op1db_dbm is not None:
        power_axis.annotate(f"OP1dB {typical[0].op1db_dbm:.1f} dBm", (typical[0].ip1db_dbm, typical[0].op1db_dbm),
                            xytext=(-80, 12), textcoords="offset points", fontsize=7,
                            arrowprops=dict(arrowstyle="->", linewidth=0.8))
    power_axis.set(xlabel="available input power (dBm)", ylabel="output power (dBm)", title="Output power at 60 GHz")
    gain_axis.set(xlabel="available input power (dBm)", ylabel="gain (dB)", title="Gain at 60 GHz, OP1dB circled")
    for axis in (power_axis, gain_axis):
        axis.title.set_fontsize(9)
        axis.grid(True, alpha=0.3)
    pump_legend(gain_axis, [run for run, _ in sweeps], "lower left")
    finish(figure, path, caption(source, name, [run for run, _ in sweeps]))


def ampm_plot(sweeps, source, name, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.2))
    for run, states in sweeps:
        for state, each in states.items():
            change = each.phase_deg - each.phase_deg[0]
            style = dict(color=corner_color(run), linewidth=corner_width(run), linestyle=PUMP_STYLES[state])
            axis.plot(each.input_dbm, change, marker=".", markersize=3, **style)
            if each.ip1db_dbm is not None:
                axis.plot(each.ip1db_dbm, np.interp(each.ip1db_dbm, each.input_dbm, change), "o", mfc="none",
                          color=style["color"], markersize=6)
    axis.set(xlabel="available input power (dBm)", ylabel="phase change (deg)",
             title="AM-PM at 60 GHz against the -20 dBm level, IP1dB circled")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    pump_legend(axis, [run for run, _ in sweeps], "upper left")
    finish(figure, path, caption(source, name, [run for run, _ in sweeps]))


def stability_plot(smallsig, source, name, path):
    figure, (k_axis, mu_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4))
    for run in smallsig:
        frequency, s = four_port(rawfile.read_plot(run.folder / "sp_on.raw", "s_1_1"))
        for mode, two_port, style in zip(("DM", "CM"), stability.mixed_mode(frequency, s), ("-", "--")):
            line = dict(color=corner_color(run), linewidth=corner_width(run), linestyle=style)
            k_axis.plot(frequency / 1e9, stability.rollett_k(two_port), **line)
            mu_axis.plot(frequency / 1e9, stability.mu(two_port), **line)
    k_axis.set_yscale("log")
    k_axis.axvspan(BAND_K[0] / 1e9, BAND_K[1] / 1e9, color="tab:orange", alpha=0.08)
    mu_axis.axvspan(BAND_MU[0] / 1e9, BAND_MU[1] / 1e9, color="tab:orange", alpha=0.08)
    k_axis.set(xlabel="frequency (GHz)", ylabel="Rollett K", title="Rollett K, pump on, held above 1 to 120 GHz")
    mu_axis.set(xlabel="frequency (GHz)", ylabel="mu", title="mu, pump on, held above 1 to 200 GHz")
    mu_axis.set_ylim(0.9, min(mu_axis.get_ylim()[1], 3.0))
    for axis in (k_axis, mu_axis):
        axis.axhline(1.0, color="tab:orange", linewidth=1)
        axis.title.set_fontsize(9)
        axis.grid(True, alpha=0.3, which="both")
    handles = [Line2D([], [], color=corner_color(run), linewidth=corner_width(run), label=run.corner) for run in smallsig]
    handles += [Line2D([], [], color="gray", linestyle=style, label=mode) for mode, style in (("differential", "-"), ("common mode", "--"))]
    mu_axis.legend(handles=handles, fontsize=7, loc="upper right")
    finish(figure, path, caption(source, name, smallsig))


def det_plot(det_runs, source, name, path):
    curve = det.read_curve(CURVE)
    figure, (det_axis, error_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4))
    seen = {}
    for run in det_runs:
        # Drop a run whose deck repeats another's conditions, because ss_hot and ss_cold at 25 C are one deck.
        if run.conditions in seen:
            print(f"det/{run.name} repeats the conditions of det/{seen[run.conditions]}, so it is drawn once", flush=True)
            continue
        seen[run.conditions] = run.name

        print(f"reading det/{run.name}", flush=True)
        powers = det_bench.levels_dbm(run.corner, run.conditions.vdd, run.conditions.temperature)
        readings = det_bench.staircase(run.folder / det_bench.RAW, powers)
        output_dbm = np.array([reading.output_dbm for reading in readings])
        det_v = np.array([reading.det_v for reading in readings])
        style = dict(color=PROCESS_COLORS.get(run.conditions.process, "tab:purple"),
                     linestyle=SUPPLY_STYLES.get(run.conditions.vdd, "-."), linewidth=1.5 if run.typical else 1.0)
        det_axis.plot(output_dbm, det_v * 1e3, marker=".", markersize=3, **style)
        error_axis.plot(*curve_error_db(curve, output_dbm, det_v), marker=".", markersize=3, **style)
    det_axis.plot(curve.pout_dbm, curve.det_v * 1e3, color="tab:orange", linewidth=3, alpha=0.5, zorder=0)
    for axis in (det_axis, error_axis):
        axis.axvspan(*det.WINDOW_DBM, color="tab:orange", alpha=0.1)
        axis.grid(True, alpha=0.3, which="both")
    error_axis.axhline(0.0, color="tab:orange", linewidth=3, alpha=0.5)
    det_axis.set(xlabel="output power at 60 GHz (dBm)", ylabel="DET (mV)", title="DET and the fixed curve (orange)")
    error_axis.set(xlabel="output power at 60 GHz (dBm)", ylabel="curve reading minus output (dB)",
                   title="Error against the fixed curve")
    for axis in (det_axis, error_axis):
        axis.title.set_fontsize(9)
    processes = sorted({conditions.process for conditions in seen}, key=list(PROCESS_COLORS).index)
    supplies = sorted({conditions.vdd for conditions in seen})
    handles = [Line2D([], [], color=PROCESS_COLORS[process], label=process) for process in processes]
    handles += [Line2D([], [], color="gray", linestyle=SUPPLY_STYLES.get(vdd, "-."), label=f"{vdd:g} V") for vdd in supplies]
    error_axis.legend(handles=handles, fontsize=7, loc="lower left", ncol=2)
    temperatures = sorted({conditions.temperature for conditions in seen})
    finish(figure, path, f"From the {source}, run {name}, at the {', '.join(processes)} process corners, "
                         f"{' and '.join(f'{value:g}' for value in temperatures)} C, {', '.join(f'{value:g}' for value in supplies)} V. "
                         f"The -8 to +2 dBm window is shaded.")


def run_name(found):
    """The folder of the sign-off run that made these runs, with links followed."""
    return found[0].folder.resolve().parents[2].name


def single_source(found, bench):
    """The one view that every run of a bench simulated."""
    sources = {runs.source_of(run.folder) for run in found}
    if len(sources) != 1:
        raise MeasurementError(f"the {bench} runs mix the {' and the '.join(sorted(sources))}")
    return sources.pop()


def main(folder):
    folder = Path(folder)

    # find the runs
    smallsig, skipped = runs.find_runs(folder, "smallsig", "gain_on.raw")
    compression, more = runs.find_runs(folder, "compression", "on.raw")
    skipped += more + [f"skipped compression/{run.name}: a stress run at the highest supplies, not a corner"
                       for run in compression if run.name != run.corner]
    compression = [run for run in compression if run.name == run.corner]
    det_runs, more = runs.find_runs(folder, "det", det_bench.RAW)
    skipped += more + [f"skipped det/{run.name}: the plot shows the corners, not the mismatch samples"
                       for run in det_runs if run.sample]
    det_runs = [run for run in det_runs if not run.sample]
    for line in skipped:
        print(line, flush=True)
    sources = {bench: single_source(found, bench) for bench, found in
               (("smallsig", smallsig), ("compression", compression), ("det", det_runs))}
    print(f"drawing from {folder}: " + ", ".join(f"{bench} on the {source}" for bench, source in sources.items()), flush=True)

    # draw each plot
    gain_plot(smallsig, sources["smallsig"], run_name(smallsig), DOC / "gain.png")
    stability_plot(smallsig, sources["smallsig"], run_name(smallsig), DOC / "stability.png")
    sweeps = read_sweeps(compression)
    compression_plot(sweeps, sources["compression"], run_name(compression), DOC / "compression.png")
    ampm_plot(sweeps, sources["compression"], run_name(compression), DOC / "am_pm.png")
    det_plot(det_runs, sources["det"], run_name(det_runs), DOC / "det.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_RUN)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
