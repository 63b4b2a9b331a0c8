# ==============================================================================
# kit.py    Process kit files, corners and device names
# ==============================================================================

import json
import os
import re
import types
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

from jolt_bias import JoltError


class KitError(JoltError):
    pass


# ------------------------------------------------------------------------------
# Kit layout
# ------------------------------------------------------------------------------

DEFAULT_KIT = "ihp-sg13g2"

MODEL_DIR     = Path("libs.tech/ngspice/models")
SPICEINIT     = Path("libs.tech/ngspice/.spiceinit")
KLAYOUT_DIR   = Path("libs.tech/klayout")
KLAYOUT_TECH  = KLAYOUT_DIR / "tech"
PCELL_TECH    = KLAYOUT_DIR / "python/sg13g2_pycell_lib/sg13g2_tech.json"

# corner libraries
LIBRARIES = {
    # family    file                prefix
    "mos_hv":  ("cornerMOShv.lib", "mos_"),
    "hbt":     ("cornerHBT.lib",   "hbt_"),
    "res":     ("cornerRES.lib",   "res_"),
}

# device roles
DEVICES = {
    # role       subcircuit
    "nmos_hv":  "sg13_hv_nmos",
    "pmos_hv":  "sg13_hv_pmos",
    "npn":      "npn13G2",
    "rppd":     "rppd",
    "ptap":     "ptap1",
    "ntap":     "ntap1",
}

VARIANT_SUFFIXES = ("_mismatch", "_stat")

_SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_SECTION_END   = re.compile(r"^\s*\.endl\b\s*(\S*)", re.IGNORECASE)
_INCLUDE       = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
_SUBCIRCUIT    = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Corner libraries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerLibrary:
    path:     Path
    prefix:   str
    sections: tuple[str, ...]
    includes: tuple[Path, ...]

    @property
    def corners(self) -> tuple[str, ...]:
        """Plain corner names (tt, ss, typ, bcs ...) without mismatch or statistical variants."""
        return tuple(
            section[len(self.prefix):]
            for section in self.sections
            if section.startswith(self.prefix) and not section.endswith(VARIANT_SUFFIXES)
        )

    def section(self, corner: str) -> str:
        if corner not in self.corners:
            raise KitError(
                f"{self.path.name} has no corner {corner!r} "
                f"(corners: {', '.join(self.corners)})"
            )
        return self.prefix + corner

    def line(self, corner: str) -> str:
        return f".lib {self.path} {self.section(corner)}"


def read_library(path: Path, prefix: str) -> CornerLibrary:
    """Reads the section names and included files of one corner library."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise KitError(f"model file {path} is missing") from None
    except OSError as error:
        raise KitError(f"model file {path} cannot be read ({error.strerror})") from None

    sections = []
    includes = []
    open_section = None
    for number, line in enumerate(lines, start=1):
        start = _SECTION_START.match(line)
        end   = _SECTION_END.match(line)
        include = _INCLUDE.match(line)

        if start:
            if open_section is not None:
                raise KitError(f"{path}:{number}: section {start.group(1)} opens inside {open_section}")
            open_section = start.group(1)
            sections.append(open_section)
        elif end:
            if open_section is None:
                raise KitError(f"{path}:{number}: .endl outside any section")
            if end.group(1) and end.group(1) != open_section:
                raise KitError(f"{path}:{number}: .endl {end.group(1)} closes section {open_section}")
            open_section = None
        elif include:
            included = path.parent / include.group(1)
            if included not in includes:
                includes.append(included)

    if open_section is not None:
        raise KitError(f"{path}: section {open_section} has no .endl")
    if not any(section.startswith(prefix) for section in sections):
        raise KitError(f"{path}: no section starts with {prefix}")
    return CornerLibrary(path, prefix, tuple(sections), tuple(includes))


def subcircuit_names(paths) -> set[str]:
    names = set()
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise KitError(f"model file {path} is missing") from None
        except OSError as error:
            raise KitError(f"model file {path} cannot be read ({error.strerror})") from None
        for line in text.splitlines():
            match = _SUBCIRCUIT.match(line)
            if match:
                names.add(match.group(1))
    return names


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name:          str
    pdk_root:      Path
    root:          Path
    model_dir:     Path
    mos_hv:        CornerLibrary
    hbt:           CornerLibrary
    res:           CornerLibrary
    spiceinit:     Path
    klayout_path:  Path
    technology:    str
    pcell_library: str
    tech_file:     Path
    devices:       Mapping[str, str]

    def corner_libs(self, process: str = "tt", res: str = "typ", hbt: str = "typ") -> list[str]:
        """The .lib lines of one corner, MOS first, then resistors and HBT."""
        return [self.mos_hv.line(process), self.res.line(res), self.hbt.line(hbt)]

    def ngspice_env(self, base: Mapping[str, str] | None = None) -> dict[str, str]:
        environment = dict(os.environ if base is None else base)
        environment["PDK_ROOT"] = str(self.pdk_root)
        environment["PDK"]      = self.name
        return environment

    def klayout_env(self, base: Mapping[str, str] | None = None) -> dict[str, str]:
        environment = self.ngspice_env(base)
        environment["KLAYOUT_PATH"] = str(self.klayout_path)
        return environment

    def write_spiceinit(self, folder: Path) -> Path:
        """Copies the kit's .spiceinit into a run folder and limits ngspice to one thread."""
        target = Path(folder) / ".spiceinit"
        text = self.spiceinit.read_text()
        target.write_text(
            "* written by jolt_bias.kit from the .spiceinit of " + self.name + "\n"
            + text.rstrip("\n") + "\n\n"
            + "set num_threads=1\n"
        )
        return target

    def rules(self) -> dict:
        """Technology parameters of the PCell library (rule values in um)."""
        return json.loads(self.tech_file.read_text())["techParams"]


def find(name: str = DEFAULT_KIT, pdk_root: str | os.PathLike | None = None) -> Kit:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
    if not str(pdk_root):
        raise KitError("PDK_ROOT is not set")
    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK_ROOT {pdk_root} is not a folder")
    if not name or name in (".", "..") or "/" in name or os.sep in name:
        raise KitError(f"kit name {name!r} is not a folder name")

    root = pdk_root / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root}")

    # model libraries
    model_dir = root / MODEL_DIR
    libraries = {
        family: read_library(model_dir / file_name, prefix)
        for family, (file_name, prefix) in LIBRARIES.items()
    }
    included = []
    for library in libraries.values():
        included.extend(path for path in library.includes if path not in included)
    defined = subcircuit_names(included)
    absent = [device for device in DEVICES.values() if device not in defined]
    if absent:
        raise KitError(f"kit {name} has no model for {', '.join(absent)} in {model_dir}")

    # tool set-up files
    spiceinit    = root / SPICEINIT
    klayout_path = root / KLAYOUT_DIR
    tech_file    = root / PCELL_TECH
    for path in (spiceinit, klayout_path, tech_file):
        if not path.exists():
            raise KitError(f"kit {name} has no {path}")

    return Kit(
        name          = name,
        pdk_root      = pdk_root,
        root          = root,
        model_dir     = model_dir,
        mos_hv        = libraries["mos_hv"],
        hbt           = libraries["hbt"],
        res           = libraries["res"],
        spiceinit     = spiceinit,
        klayout_path  = klayout_path,
        technology    = _technology_name(root / KLAYOUT_TECH),
        pcell_library = _pcell_library(tech_file),
        tech_file     = tech_file,
        devices       = types.MappingProxyType(dict(DEVICES)),
    )


# ------------------------------------------------------------------------------
# KLayout facts
# ------------------------------------------------------------------------------

def _technology_name(folder: Path) -> str:
    files = sorted(folder.glob("*.lyt"))
    if len(files) != 1:
        raise KitError(f"{folder} holds {len(files)} KLayout technology files, expected one")
    try:
        name = ElementTree.parse(files[0]).getroot().findtext("name")
    except ElementTree.ParseError as error:
        raise KitError(f"{files[0]} is not valid XML ({error})") from None
    if not name:
        raise KitError(f"{files[0]} names no technology")
    return name.strip()


def _pcell_library(tech_file: Path) -> str:
    try:
        name = json.loads(tech_file.read_text())["techParams"]["libName"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{tech_file} gives no PCell library name ({error})") from None
    return name
