"""Look-ups in the gm/ID tables that tools/gmid.py makes."""
import os

import numpy as np

TABLES = os.environ.get("DIGHOP_GMID", os.path.join(os.path.dirname(__file__), "..", "build", "gmid"))

# Table folders of the process and temperature corners, tt at 27 C at the top
CORNERS = {"tt": "", "ss_cold": "ss_m20", "ff_hot": "ff_85"}


def table(device, length, corner="tt"):
    if corner not in CORNERS:
        raise ValueError(f"no gm/ID tables for corner {corner!r}")
    path = os.path.join(TABLES, CORNERS[corner], f"{device}_L{length:g}.csv")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 10:
        raise ValueError(f"{path} holds too few points")
    return data


def at_gm_id(device, length, gm_id, corner="tt"):
    """Operating point of a device at one gm/ID, in strong-to-weak order of the sweep."""
    data = table(device, length, corner)
    order = np.argsort(data["gm_id"])
    gm_ids = data["gm_id"][order]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {gm_ids[0]:.1f}..{gm_ids[-1]:.1f} for {device} L={length}")
    return {name: float(np.interp(gm_id, gm_ids, data[name][order])) for name in data.dtype.names}


def width_for(device, length, gm_id, current, corner="tt"):
    """Width in um that carries a current at a gm/ID."""
    return current / at_gm_id(device, length, gm_id, corner)["id_per_um"]


def at_density(device, length, id_per_um, corner="tt"):
    """Operating point of a device at a current density (A per um of width).

    A bias current that a mirror copies keeps its density across corners, so this gives
    the V_GS and gm/ID of a sized device at the slow or fast corner.
    """
    data = table(device, length, corner)
    order = np.argsort(data["id_per_um"])
    densities = data["id_per_um"][order]
    if not densities[0] <= id_per_um <= densities[-1]:
        raise ValueError(f"{id_per_um:.3g} A/um is outside the table of {device} L={length} at {corner}")
    return {name: float(np.interp(np.log(id_per_um), np.log(densities), data[name][order]))
            for name in data.dtype.names}


def headroom(name, stack, supply=1.62, corner="ss_cold", margin=0.05):
    """Check that a stack of voltages (V_GS and minimum V_DS) fits the supply at a corner.

    Prints the stack and its spare voltage, and raises when less than `margin` is left.
    """
    total = sum(volts for _, volts in stack)
    spare = supply - total
    parts = " + ".join(f"{label} {volts:.2f}" for label, volts in stack)
    print(f"# headroom {name} at {corner}, {supply:g} V: {parts} = {total:.2f} V, {spare:.2f} V spare")
    if spare < margin:
        raise SystemExit(f"headroom: {name} leaves {spare:.2f} V at {corner} and {supply:g} V, "
                         f"{margin:g} V needed")
    return spare
