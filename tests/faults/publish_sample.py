"""Publishes the ebufn_2 sample library of a results table with the imprint_pins found on PYTHONPATH.

Run by tests/test_faults.py on a patched copy of the package. A library refused by the read-back
exits with code 3 and the message on stderr, so that no other failure passes for a catch.
"""
import sys
from pathlib import Path

import pandas as pd

from conftest import HEADER
from imprint_pins import liberty
from imprint_pins.corners import read_header
from imprint_pins.readback import ReadBackError
from imprint_pins.selection import select
from test_readback import core_cell

REFUSED = 3


def main(table_path, folder):
    print(f"imprint_pins from {Path(liberty.__file__).parent}")
    table = pd.read_csv(table_path)
    folder = Path(folder)
    try:
        liberty.publish(folder / "lib" / "sample_tt.lib", folder / "candidates", read_header(HEADER), "sample_tt",
                        "tt", [core_cell()], select(table), table, "test")
    except ReadBackError as error:
        print(error, file=sys.stderr)
        return REFUSED
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
