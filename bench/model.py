"""Model bench"""

import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from bench.compression import environment, sweep
from eurypa import figures, wiring
from eurypa.errors import MeasurementError
from model import envelope

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = {
    "eurypa_pair": "ip/pair.sp",
    "eurypa_varactor": "ip/varactor.sp",
    "eurypa_pump_switch": "ip/pump_switch.sp",
    "eurypa_bias": "ip/bias.sp",
    "eurypa_detector": "ip/detector.sp",
}
# the control logic's kit cells, as the flow placed them in ip/ctrl.sp
KIT_CELLS = tuple(sorted(set(re.findall(r"\bsg13g2_\w+", (ROOT / "ip" / "ctrl.sp").read_text()))))
PASSES = {"schematic": ("on", "off"), "extracted": ("on",)}

# The schematic's operating point with the pump on fails at ff_cold (timestep too small in
# the bias cell's cold HBTs). A gmin of 1e-10 S mends it, and its leakage is far below
# every bias current.
OPTIONS = {"schematic": [".options gmin=1e-10"]}

BACK_OFF_DB = 6.0
SUPPLY_TOLERANCE = 1e-3
FAILURES = ("error", "timestep too small", "aborted", "doanalyses:", "simulation interrupted")
MODEL_FILE = "model.json"


class SimulationError(MeasurementError):
    """An ngspice run failed or left no sweep."""


def progress(text):
    print(f"model: {text}", flush=True)


def corner_parameters(header):
    """The header's .param lines, repeated after the fixture so that the corner's values win."""
    return [line for line in header.splitlines() if line.strip().lower().startswith(".param")]


def schematic_cells(netlist):
    """The drawn cells from their schematics with lumped wiring, and the kit's cells as extracted."""
    lines, lumped = [f"* schematic cells with wiring lumped from {netlist.name}"], []
    text = netlist.read_text()
    for cell, path in SCHEMATICS.items():
        lumped.append(wiring.lump(text, cell))
        lines.append(wiring.annotate((ROOT / path).read_text(), lumped[-1]))
    for cell in KIT_CELLS:
        lines.extend(wiring.definition(text, cell))
    return "\n".join(lines) + "\n", lumped


def run_deck(view, header, cells, passes):
    lines = [f"eurypa model sweeps, {view} core",
             f".include {header}",
             f".include {cells}",
             f".include {ROOT / 'bench' / 'model.sp'}",
             *corner_parameters(header.read_text()),
             *OPTIONS.get(view, []),
             ".save v(srcp) v(srcn) v(outp) v(outn) v(vcc)",
             ".control"]
    for name in passes:
        lines += [f"alterparam pump_en={1 if name == 'on' else 0}", "reset", "tran 1p 4.1n 0 1p", f"write {name}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, passes):
    """Run one deck in its own folder and return its sweeps by pass."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in passes:
        (folder / f"{name}.raw").unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)

    # run ngspice and time its CPU
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress(f"{folder.name} core done in {time.monotonic() - started:.0f} s, {cpu:.0f} s of CPU")

    # check the log and the raw files
    log = (folder / "run.log").read_text(errors="replace").splitlines()
    failed = [line.strip() for line in log if any(word in line.lower() for word in FAILURES)]
    if finished.returncode or failed:
        reason = failed[0] if failed else f"exit status {finished.returncode}"
        raise SimulationError(f"the {folder.name} run failed ({reason}), see {folder / 'run.log'}")
    missing = [name for name in passes if not (folder / f"{name}.raw").is_file()]
    if missing:
        raise SimulationError(f"the {folder.name} run wrote no sweep for pump {', '.join(missing)}")
    return {name: sweep(folder, name) for name in passes}


def check_supply(sweeps, vdd):
    """Make sure the corner's VCC reached the deck, since the fixture sets its own default."""
    for view, passes in sweeps.items():
        for name, each in passes.items():
            supply = np.asarray(each.plot.voltage("vcc"))
            if np.max(np.abs(supply - vdd)) > SUPPLY_TOLERANCE:
                raise SimulationError(f"VCC in the {view} pump {name} pass is {supply.mean():.4g} V, not the corner's {vdd:.4g} V")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {environment('SIGNOFF_CORNER')}, VCC {vdd:g} V")

    # lump the drawn cells' wiring onto their schematics
    cells, lumped = schematic_cells(netlist)
    (folder / "schematic_cells.sp").write_text(cells)
    for each in lumped:
        totals = ", ".join(f"{port.upper()} {each.total(port) * 1e15:.1f}" for port in each.ports if port != wiring.GROUND)
        progress(f"{each.cell} wiring in fF: {totals}; {each.inner_dropped * 1e15:.1f} fF on "
                 f"{each.inner_nets} inner nets dropped")

    # sweep the schematic core, pump on and off, then the extracted core, pump on
    sweeps = {}
    for view, cells_file in (("schematic", folder / "schematic_cells.sp"), ("extracted", netlist)):
        progress(f"sweeping the {view} core, pump {' and '.join(PASSES[view])}")
        deck = run_deck(view, header, cells_file, PASSES[view])
        sweeps[view] = simulate(folder / view, deck, PASSES[view])
    check_supply(sweeps, vdd)

    # fit each pump state
    models, record = {}, {}
    for state, each in sweeps["schematic"].items():
        models[state] = envelope.fit(each.input_dbm, each.gain_db, each.phase_deg)
        gain_rms, phase_rms = envelope.residuals(models[state], each.input_dbm, each.gain_db, each.phase_deg)
        record[state] = {"gain_rms_db": gain_rms, "phase_rms_deg": phase_rms}
        progress(f"pump {state} fit: {models[state]}")

    # compare OP1dB with the extracted core, pump on
    on, extracted = models["on"], sweeps["extracted"]["on"]
    ip1db, op1db = envelope.compression_point(on)
    two_tone = envelope.imd3_at_back_off(on, BACK_OFF_DB)
    figures.show("op1db_dbm", op1db)
    if extracted.unreached:
        figures.omit(["op1db_error_db", "op1db_extracted_dbm"], f"extracted core, {extracted.unreached}")
    else:
        figures.show("op1db_error_db", abs(op1db - extracted.op1db_dbm))
        figures.show("op1db_extracted_dbm", extracted.op1db_dbm)
    figures.show("imd3_dbc", two_tone.imd3_dbc)

    # print the rest of the model and the sweeps it came from
    figures.show("ip1db_dbm", ip1db)
    figures.show("gain_db", on.gain_db)
    figures.show("gain_extracted_db", extracted.gain_db[0])
    schematic = sweeps["schematic"]["on"]
    if schematic.unreached:
        figures.omit(["op1db_schematic_dbm"], f"schematic core, {schematic.unreached}")
    else:
        figures.show("op1db_schematic_dbm", schematic.op1db_dbm)
    off = models["off"]
    figures.show("op1db_off_dbm", envelope.compression_point(off)[1])
    figures.show("imd3_off_dbc", envelope.imd3_at_back_off(off, BACK_OFF_DB).imd3_dbc)
    for state, residual in record.items():
        suffix = "" if state == "on" else "_off"
        figures.show(f"gain_rms{suffix}_db", residual["gain_rms_db"])
        figures.show(f"phase_rms{suffix}_deg", residual["phase_rms_deg"])

    # record the models for the EVM run
    envelope.save(folder / MODEL_FILE, models, corner=environment("SIGNOFF_CORNER"), vdd=vdd,
                  temp=float(environment("SIGNOFF_TEMP")), residuals=record,
                  sweeps={f"{view}_{state}": {"input_dbm": each.input_dbm.tolist(), "gain_db": each.gain_db.tolist(),
                                              "phase_deg": each.phase_deg.tolist()}
                          for view, passes in sweeps.items() for state, each in passes.items()})
    progress(f"models written to {folder / MODEL_FILE}")


if __name__ == "__main__":
    figures.run(main)
