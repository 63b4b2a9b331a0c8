# ==============================================================================
# solver_ngspice.py    ngspice for CACE, with the sign-off runner's solver fallback
# ==============================================================================
#
# CACE runs each testbench as `ngspice --batch NETLIST` and takes what the run
# writes. `jolt-bias datasheet --engine cace` puts a script named ngspice first on
# CACE's PATH that runs this module, so that CACE's runs try the same solver
# settings, in the same order, as the plain ngspice engine and the sign-off
# runner. The real ngspice is named by JOLT_BIAS_NGSPICE.

import os
import sys
from pathlib import Path

from jolt_bias import JoltError
from jolt_bias.datasheet import DatasheetError, simulate_settings

REAL = "JOLT_BIAS_NGSPICE"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2 or argv[0] not in ("--batch", "-b"):
            raise DatasheetError(f"expected --batch NETLIST, got {' '.join(argv) or 'nothing'}")
        real = os.environ.get(REAL)
        if not real:
            raise DatasheetError(f"{REAL} does not name the real ngspice")
        netlist = Path(argv[1])
        if not netlist.is_absolute():
            netlist = Path.cwd() / netlist
        index, label, output = simulate_settings(netlist, [real, "-b"], dict(os.environ),
                                                 Path.cwd())
    except JoltError as error:
        log = Path(argv[1]).parent / "ngspice.out" if len(argv) == 2 else None
        if log is not None and log.is_file():
            sys.stdout.write(log.read_text())
        print(f"jolt-bias ngspice: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    print(f"jolt-bias ngspice: solver setting {index} {label}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
