"""Coupling floor between side-by-side integrating capacitors"""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EPSILON_0 = 8.854e-12
SHIELD_WIDTH_UM = 2.0
MIM_ABOVE_METAL5_UM = 0.15


class FloorError(ValueError):
    pass


def layout_geometry(script=ROOT / "layout" / "integrator.py"):
    """Capacitor side and the gap between capacitors, as the layout script draws them."""
    text = Path(script).read_text()
    match = re.search(r"^\s*size, gap = ([0-9.]+), ([0-9.]+)\s*$", text, re.M)
    if not match:
        raise FloorError(f"{script}: no 'size, gap = ...' line")
    return float(match.group(1)), float(match.group(2))


def stack(itf=None):
    """Thicknesses (um) and permittivity above Metal5 from the kit's typical ITF file."""
    if itf is None:
        itf = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    text = Path(itf).read_text()
    values = {}
    for name in ("ox5", "TopMetal1"):
        match = re.search(rf"^\s*(?:DIELECTRIC|CONDUCTOR)\s+{name}\s*\{{[^}}]*THICKNESS=([0-9.]+)", text, re.M)
        if not match:
            raise FloorError(f"{itf}: no thickness of {name}")
        values[name] = float(match.group(1))
    match = re.search(r"^\s*DIELECTRIC\s+ox5\s*\{[^}]*ER=([0-9.]+)", text, re.M)
    if not match:
        raise FloorError(f"{itf}: no permittivity of ox5")
    return values["ox5"], values["TopMetal1"], float(match.group(1))


def floor_farads(size_um, gap_um, ox5_um, topmetal1_um, permittivity):
    """Coupling between two facing top plates across a grounded shield, an estimate.

    Two coplanar plates of width w facing over their side L at a spacing s couple by
    eps L (2/pi) ln(4 / k) with k = s / (s + 2 w), for small k. The shield of Metal5 and
    TopMetal1 between them rises h above the MIM top plate at d from each edge, and the field
    that clears it falls as exp(-pi h / d).
    """
    if not 0 < SHIELD_WIDTH_UM < gap_um < size_um:
        raise FloorError("the gap must be wider than the shield and narrower than a capacitor")
    k = gap_um / (gap_um + 2 * size_um)
    open_field = permittivity * EPSILON_0 * size_um * 1e-6 * (2 / math.pi) * math.log(4 / k)
    rise = ox5_um - MIM_ABOVE_METAL5_UM + topmetal1_um
    distance = (gap_um - SHIELD_WIDTH_UM) / 2
    return open_field * math.exp(-math.pi * rise / distance)


def estimate():
    size, gap = layout_geometry()
    return floor_farads(size, gap, *stack())
