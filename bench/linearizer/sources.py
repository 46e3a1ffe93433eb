"""2f0 sources of the linearizer"""

from pathlib import Path

import numpy as np

from bench.compression import FREQUENCY, environment, sweep, windows
from eurypa import figures, rawfile, tone

PUMP = 2 * FREQUENCY
NEEDED_PUMP = 0.3


def second_harmonic(plot, name):
    """2f0 phasor of a vector at each level."""
    time = plot["time"]
    values = plot.voltage(name) if not name.startswith("i(") else plot[name]
    return np.array([tone.phasor(time, values, FREQUENCY, start, stop, harmonic=2) for start, stop in windows()])


def impedance(folder, name, nodes, injected):
    """Impedance at 2f0 from an AC run: the mean of the nodes' voltages over the injected current."""
    plot = rawfile.read_plot(folder / f"{name}.raw", "frequency")
    frequency = np.real(plot["frequency"])
    voltage = np.mean([plot.voltage(node) for node in nodes], axis=0)
    return complex(np.interp(PUMP, frequency, voltage.real) + 1j * np.interp(PUMP, frequency, voltage.imag)) / injected


def parallel_resistance(z):
    return 1 / (1 / z).real


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # read the small-signal impedances at 2f0
    z_cm = impedance(folder, "zcm", ["xdut.cpi", "xdut.cni"], 1.0)
    z_p_design = impedance(folder, "zp_design", ["xdut.pv"], 1.0)
    z_p = impedance(folder, "zp_cut", ["xdut.pv"], 1.0)
    z_source_ac = impedance(folder, "zs", ["xdut.ew"], 1.0)

    # read the driven runs
    design, open_run, short_run = (sweep(folder, name) for name in ("design", "open", "short"))
    input_dbm = design.input_dbm
    open_circuit = second_harmonic(open_run.plot, "xdut.ew")
    short_circuit = second_harmonic(short_run.plot, "i(vshort)")
    z_source = open_circuit / short_circuit
    e_design = second_harmonic(design.plot, "xdut.ew")
    p_design = second_harmonic(design.plot, "xdut.pv")
    collectors = {name: second_harmonic(run.plot, "i(l.xdut.lw_cp)") + second_harmonic(run.plot, "i(l.xdut.lw_cn)")
                  for name, run in (("design", design), ("short", short_run))}

    # bound what a lossless network could put on P
    r_p = parallel_resistance(z_p)
    available_e = np.abs(open_circuit) ** 2 / (8 * z_source.real)
    available_c = np.abs(collectors["short"]) ** 2 * parallel_resistance(z_cm) / 8
    pump_from_e = np.sqrt(2 * available_e * r_p)
    pump_from_c = np.sqrt(2 * available_c * r_p)

    # print the sources against drive
    figures.note(f"collectors' common mode at 2f0: {z_cm.real:.2f} {z_cm.imag:+.2f}j ohm, "
                 f"{parallel_resistance(z_cm):.1f} ohm in parallel")
    figures.note(f"P at 2f0 with the secondary cut: {z_p.real:.2f} {z_p.imag:+.2f}j ohm, {r_p:.1f} ohm in parallel; "
                 f"as designed {z_p_design.real:.2f} {z_p_design.imag:+.2f}j ohm")
    figures.note(f"emitter bus at 2f0, small signal, cut from the tank: {z_source_ac.real:.2f} {z_source_ac.imag:+.2f}j ohm")
    print("input dBm, Voc mV, Zs ohm, E mV, P mV, Icm design mA, Icm E shorted mA, available uW from E and from the "
          "collectors, largest P mV from E and from the collectors")
    for level, power in enumerate(input_dbm):
        print(f"  {power:7.2f} {1e3 * abs(open_circuit[level]):7.2f} {z_source[level].real:6.2f}{z_source[level].imag:+6.2f}j "
              f"{1e3 * abs(e_design[level]):7.2f} {1e3 * abs(p_design[level]):7.2f} {1e3 * abs(collectors['design'][level]):6.2f} "
              f"{1e3 * abs(collectors['short'][level]):6.2f} {1e6 * available_e[level]:8.2f} {1e6 * available_c[level]:8.1f} "
              f"{1e3 * pump_from_e[level]:7.1f} {1e3 * pump_from_c[level]:7.1f}")

    # report at IP1dB
    if design.unreached:
        figures.omit(["pump_from_e_mv", "pump_from_collectors_mv"], design.unreached)
        return
    at = design.ip1db_dbm
    figures.show("ip1db_dbm", at)
    figures.show("voc_e_mv", 1e3 * np.interp(at, input_dbm, np.abs(open_circuit)))
    figures.show("source_e_ohm", float(np.interp(at, input_dbm, np.abs(z_source))))
    figures.show("icm_design_ma", 1e3 * np.interp(at, input_dbm, np.abs(collectors["design"])))
    figures.show("icm_e_shorted_ma", 1e3 * np.interp(at, input_dbm, np.abs(collectors["short"])))
    figures.show("pump_from_e_mv", 1e3 * np.interp(at, input_dbm, pump_from_e))
    figures.show("pump_from_collectors_mv", 1e3 * np.interp(at, input_dbm, pump_from_c))
    figures.note(f"the ideal-pump bound needed about {1e3 * NEEDED_PUMP:.0f} mV at P")


if __name__ == "__main__":
    figures.run(main)
