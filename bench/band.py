"""Band-edge linearizer figures"""

import sys
from pathlib import Path

from bench import levels, runner
from bench.compression import sweep
from bench.runner import environment
from eurypa import compression, figures

EDGES = (57, 64)
PASSES = [(gigahertz, state) for gigahertz in EDGES for state in ("on", "off")]


def simulate():
    """Run both pump states at each band edge, at the corner's levels for that edge."""
    corner = runner.Corner.from_environment()
    drives = []
    for gigahertz in EDGES:
        powers = levels.levels_dbm(corner.name, gigahertz)
        drives.append(levels.envelope(f"venv{gigahertz}", f"env{gigahertz}", powers))
        runner.progress("band", f"corner {corner.name}, {gigahertz} GHz levels {powers[1]:g} to {powers[-1]:g} dBm")

    # step through the four passes
    control = []
    for gigahertz, state in PASSES:
        control += [f"alterparam freq={gigahertz}e9", f"alterparam pump_en={1 if state == 'on' else 0}", "reset",
                    "tran 1p 4.1n 0 1p", f"write band{gigahertz}_{state}.raw"]
    text = runner.deck(corner, corner.netlist, "band.sp", [*drives, ".save v(srcp) v(srcn) v(outp) v(outn)"], control)
    runner.simulate("band", corner.folder, text, [f"band{gigahertz}_{state}.raw" for gigahertz, state in PASSES])


def main():
    simulate()
    measure()


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    for gigahertz in EDGES:
        on = sweep(folder, f"band{gigahertz}_on", gigahertz * 1e9)
        off = sweep(folder, f"band{gigahertz}_off", gigahertz * 1e9)

        # compare the pump states at this edge
        figures.show(f"gain_{gigahertz}_db", on.gain_db[compression.REFERENCE_LEVEL])
        if on.unreached or off.unreached:
            figures.omit([f"ip1db_delta_{gigahertz}_db", f"ampm_{gigahertz}_deg"], on.unreached or off.unreached)
            continue
        figures.show(f"ip1db_{gigahertz}_dbm", on.ip1db_dbm)
        figures.show(f"ip1db_delta_{gigahertz}_db", on.ip1db_dbm - off.ip1db_dbm)
        figures.show(f"ampm_{gigahertz}_deg", compression.am_pm(on.input_dbm, on.phase_deg, on.ip1db_dbm))


if __name__ == "__main__":
    # 'measure' reads an existing run folder without simulating it again
    figures.run(measure if sys.argv[1:] == ["measure"] else main)
