# ==============================================================================
# rings_main.py    KLayout entry that checks the guard rings of one GDS
# ==============================================================================

# KLayout runs this file with -rd gds=PATH -rd circuit=PATH, which arrive as
# globals. Every failure ends with a non-zero status through sys.exit, and an
# unexpected error is reported on one line instead of KLayout's traceback.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def fail(message):
    print(f"guard rings: {' '.join(str(message).split())}", file=sys.stderr)
    sys.exit(1)


try:
    from jolt_bias import rings

    try:
        gds_path, circuit_path = gds, circuit  # noqa: F821
    except NameError as error:
        raise rings.RingError(f"run with -rd gds=PATH -rd circuit=PATH ({error})") from None
    problems, lines = rings.check(gds_path, circuit_path)
except SystemExit:
    raise
except Exception as error:  # noqa: BLE001
    known = type(error).__name__ == "RingError"
    fail(error if known else f"the check crashed ({type(error).__name__}: {error})")

# report
for line in lines:
    print(f"guard rings: {line}")
if problems:
    for problem in problems:
        print(f"guard rings: {problem}", file=sys.stderr)
    fail(f"fail, {len(problems)} of the checks above")
print("guard rings: pass")
