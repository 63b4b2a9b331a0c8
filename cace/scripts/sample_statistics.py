# ==============================================================================
# sample_statistics.py    Monte Carlo statistics of collated CACE results
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from jolt_bias import measure                   # noqa: E402

SAMPLED = ("leg_delta_pct", "leg_mean_ua")


def postprocess(results: dict, conditions: dict) -> dict:
    """Each statistic of each sampled figure, as a one-value list named FIGURE_STATISTIC."""
    found = {}
    for figure in SAMPLED:
        if figure not in results:
            raise KeyError(f"no collated figure {figure}")
        for kind, value in measure.sample_statistics(list(results[figure])).items():
            found[f"{figure}_{kind}"] = [value]
    return found
