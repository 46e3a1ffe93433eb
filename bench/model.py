"""Model bench"""

import sys
from pathlib import Path

import numpy as np

from bench import levels, runner
from bench.compression import sweep
from bench.runner import environment
from eurypa import figures
from eurypa.errors import MeasurementError
from model import envelope

PASSES = {"schematic": ("on", "off"), "extracted": ("on",)}

# The schematic's operating point with the pump on fails at ff_cold (timestep too small in
# the bias cell's cold HBTs). A gmin of 1e-10 S mends it, and its leakage is far below
# every bias current.
OPTIONS = {"schematic": [".options gmin=1e-10"]}

BACK_OFF_DB = 6.0
SUPPLY_TOLERANCE = 1e-3
MODEL_FILE = "model.json"


def progress(text):
    runner.progress("model", text)


def run_view(corner, view, cells):
    """Sweep one view of the core at the corner's levels and return its sweeps by pass."""
    control = []
    for name in PASSES[view]:
        control += [f"alterparam pump_en={1 if name == 'on' else 0}", "reset", "tran 1p 4.1n 0 1p", f"write {name}.raw"]
    lines = [levels.envelope("venv", "env", levels.levels_dbm(corner.name)), *OPTIONS.get(view, []),
             ".save v(srcp) v(srcn) v(outp) v(outn) v(vcc)"]
    folder = corner.folder / view
    runner.simulate("model", folder, runner.deck(corner, cells, "model.sp", lines, control), [f"{name}.raw" for name in PASSES[view]])
    return {name: sweep(folder, name) for name in PASSES[view]}


def check_supply(sweeps, vdd):
    """Make sure the corner's VCC reached the deck, since the fixture sets its own default."""
    for view, passes in sweeps.items():
        for name, each in passes.items():
            supply = np.asarray(each.plot.voltage("vcc"))
            if np.max(np.abs(supply - vdd)) > SUPPLY_TOLERANCE:
                raise MeasurementError(f"VCC in the {view} pump {name} pass is {supply.mean():.4g} V, not the corner's {vdd:.4g} V")


def main():
    corner = runner.Corner.from_environment()
    folder, vdd = corner.folder, corner.vdd
    progress(f"corner {corner.name}, VCC {vdd:g} V")

    # lump the drawn cells' wiring onto their schematics
    schematic = runner.write_schematic_cells("model", corner.netlist, folder / "schematic_cells.sp")

    # sweep the schematic core, pump on and off, then the extracted core, pump on
    sweeps = {}
    for view, cells in (("schematic", schematic), ("extracted", corner.netlist)):
        progress(f"sweeping the {view} core, pump {' and '.join(PASSES[view])}")
        sweeps[view] = run_view(corner, view, cells)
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
