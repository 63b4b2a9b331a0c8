"""ASCII ngspice raw files for the tests that feed the readers made-up vectors."""

from pathlib import Path


def write_raw(path: Path, vectors: dict, plot: str = "Transient Analysis",
              kind: str = "voltage") -> None:
    """Write `vectors` (name to a list of values, or to one value for an operating
    point) as an ASCII raw file whose first vector is the scale."""
    names = list(vectors)
    columns = {name: value if isinstance(value, (list, tuple)) else [value]
               for name, value in vectors.items()}
    points = len(columns[names[0]])
    lines = ["Title: written by a jolt-bias test", f"Plotname: {plot}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
