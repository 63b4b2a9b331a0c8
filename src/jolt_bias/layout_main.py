# ==============================================================================
# layout_main.py    KLayout entry that draws one circuit file
# ==============================================================================

# KLayout runs this file with -rd circuit=PATH -rd gds=PATH, which arrive as
# globals. An uncaught error makes KLayout exit with a non-zero status.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jolt_bias import layout  # noqa: E402

try:
    circuit_path, gds_path = circuit, gds  # noqa: F821
except NameError as error:
    raise layout.LayoutError(f"run with -rd circuit=PATH -rd gds=PATH ({error})") from None

# drawing and centroid report
mode = globals().get("centroids", "")
if mode not in ("", "yes", "only"):
    raise layout.LayoutError(f"centroids is yes or only, not {mode!r}")
if mode != "only":
    layout.build(circuit_path, gds_path)
if mode:
    print("\n".join(layout.centroid_table(layout.array_centroids(gds_path, circuit_path))))
