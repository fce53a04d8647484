import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from spice_run import LEAF_CELLS  # noqa: E402

DRAWN = {cell: ROOT / "build" / "layout" / f"{cell}.json" for cell in ("fvc_core", "ring")}
WIRING = 2.0          # footprint factor of undrawn cells for spacing, wells and wires
MOS_PAD = 0.6         # um of diffusion and contact around each finger
PASSIVE_PAD = 1.2     # um around a MIM plate or resistor body

DEVICE = re.compile(r"^X\S+\s.*?\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|rhigh|rsil)\b(.*)$", re.I)
PARAM = re.compile(r"\b(w|l|ng|m)\s*=\s*([0-9.eE+-]+)(u?)", re.I)


class AreaError(RuntimeError):
    pass


def device_um2(model, params):
    w, l = params.get("w"), params.get("l")
    if w is None or l is None:
        raise AreaError(f"a {model} without w and l")
    m = params.get("m", 1.0)
    if model.startswith("sg13_lv"):
        ng = params.get("ng", 1.0)
        return m * (ng * l + MOS_PAD * (ng + 1)) * (w / ng + MOS_PAD)
    return m * (w + PASSIVE_PAD) * (l + PASSIVE_PAD)


def estimated_um2(cell):
    path = ROOT / "spice" / f"{cell}.spice"
    if not path.exists():
        raise AreaError(f"no schematic {path}")
    total = 0.0
    for line in path.read_text().splitlines():
        hit = DEVICE.match(line.strip())
        if not hit:
            continue
        params = {}
        for key, value, micro in PARAM.findall(hit.group(2)):
            params[key.lower()] = float(value) * (1.0 if micro or key.lower() in ("ng", "m") else 1e6)
        total += device_um2(hit.group(1).lower(), params)
    if total == 0:
        raise AreaError(f"no device found in {path}")
    return WIRING * total


def drawn_um2(cell):
    path = DRAWN[cell]
    if not path.exists():
        raise AreaError(f"{path} is missing: run `make layout` first")
    return float(json.loads(path.read_text())["area_um2"])


def areas():
    out = {}
    for cell in LEAF_CELLS:
        if cell in DRAWN:
            out[cell] = ("drawn", drawn_um2(cell))
        else:
            out[cell] = ("estimated", estimated_um2(cell))
    return out


def main():
    try:
        table = areas()
    except (AreaError, KeyError, ValueError) as err:
        print(f"FAILED: {err}")
        return 1
    for cell, (source, um2) in table.items():
        print(f"area_{cell}_um2 = {um2:.0f}  ({source})")
    print(f"area_um2 = {sum(v for _, v in table.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
