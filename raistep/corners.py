# Kit corner headers

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "raistep.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
DIODES = ("tt", "ss", "ff")


def models_folder():
    """Return the kit's ngspice model folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13G2 corner libraries cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise FileNotFoundError(f"no SG13G2 ngspice models in {folder}")
    return folder


def header(process="tt", res="typ", cap="typ", dio=None, temp=27, vdd=1.2):
    """Return the text of a corner header: kit model sections, .temp and the vdd parameter."""
    # Cross corners have no diode section of their own, so they take the typical one.
    dio = dio or (process if process in DIODES else "tt")
    for name, value, allowed in (("process", process, PROCESSES), ("res", res, PASSIVES),
                                 ("cap", cap, PASSIVES), ("dio", dio, DIODES)):
        if value not in allowed:
            raise ValueError(f"{name} {value!r} is not one of {', '.join(allowed)}")
    temp, vdd = float(temp), float(vdd)
    if not -55 <= temp <= 150 or not 0.5 <= vdd <= 1.5:
        raise ValueError(f"{temp} C and {vdd} V lie outside the sg13_lv device range")

    models = models_folder()
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerRES.lib", f"res_{res}"),
                ("cornerCAP.lib", f"cap_{cap}"), ("cornerDIO.lib", f"dio_{dio}")]
    lines = [f"* corner mos_{process} res_{res} cap_{cap} dio_{dio}, {temp:g} C, {vdd:g} V"]
    lines += [f".lib {models / library} {section}" for library, section in sections]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def write_header(path, **corner):
    """Write a corner header to path and return the path."""
    path = Path(path)
    path.write_text(header(**corner))
    return path


def locked_corner(name, limits=LIMITS):
    """Return the header settings of one corner of the locked limits, by its name."""
    with open(limits, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return {"process": corner["process"], "res": corner.get("res", "typ"),
                    "cap": corner.get("cap", "typ"), "temp": corner["temp"], "vdd": corner["vdd"]}
    raise KeyError(f"no corner {name!r} in {limits}")
