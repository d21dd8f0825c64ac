import argparse
import os
import sys
from pathlib import Path

from .measure import (MeasureError, compliance, copy_error, droop, good_cycles, output_resistance, read_table,
                      settle_error)


def measure(bench, folder):
    if bench == "copy":
        return copy_error(read_table(folder / "copy.dat"))
    if bench == "compliance":
        names = ("fs", "low", "fs_fast", "low_fast")
        return compliance(*(read_table(folder / f"compliance_{name}.dat") for name in names))
    if bench == "rout":
        return output_resistance(read_table(folder / "rout.dat"))
    if bench == "settle":
        return settle_error(read_table(folder / "settle.dat"))
    if bench == "cycles":
        return good_cycles(read_table(folder / "cycles.dat"))
    if bench == "droop":
        return droop(read_table(folder / "droop.dat"))
    raise MeasureError(f"unknown bench {bench!r} (copy, compliance, rout, settle, cycles, droop)")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rubis_meas", description="measure a bench's waveform files")
    parser.add_argument("bench", help="copy, compliance, rout, settle, cycles or droop")
    parser.add_argument("folder", nargs="?", help="folder of the .dat files (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        figures = measure(options.bench, Path(folder))
    except MeasureError as error:
        print(f"rubis_meas {options.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
