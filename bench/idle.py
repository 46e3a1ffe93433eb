"""Idle bench figures"""

from pathlib import Path

from bench.compression import FREQUENCY, environment
from eurypa import figures, netlist, rawfile, stress, tone


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vcc, vddl = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDL"))
    idle = rawfile.read_plot(folder / "idle.raw", "time")

    # supply current over the last nanosecond
    time = idle["time"]
    window = (time[-1] - 1e-9, time[-1])
    supply = -tone.average(time, idle["i(vvcc)"], FREQUENCY, *window)
    logic = -tone.average(time, idle["i(vvddl)"], FREQUENCY, *window)
    figures.show("idle_ma", 1e3 * (supply + logic))
    figures.note(f"idle VCC power {1e3 * vcc * supply:.4g} mW, VDDL power {1e3 * vddl * logic:.4g} mW")

    # device voltages
    lv_devices = netlist.find_devices(folder / "run.sp", netlist.LV_MODELS)
    hbts = netlist.find_devices(folder / "run.sp", ["npn13g2"])
    peak = stress.largest_terminal_voltage(idle, lv_devices, [window])
    figures.show("vlv_idle_v", peak.volts)
    figures.note(f"vlv_idle_v on {peak.device} ({'-'.join(peak.terminals)})")
    peak = stress.largest_vce(idle, hbts, [window])
    figures.show("vce_idle_v", peak.volts)
    figures.note(f"vce_idle_v on {peak.device}")


if __name__ == "__main__":
    figures.run(main)
