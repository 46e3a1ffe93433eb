"""Band-edge linearizer figures"""

from pathlib import Path

from bench.compression import environment, sweep
from eurypa import compression, figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    for gigahertz in (57, 64):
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
    figures.run(main)
