"""Look-ups in the gm/ID tables that tools/gmid.py makes."""
import os

import numpy as np

TABLES = os.environ.get("DIGHOP_GMID", os.path.join(os.path.dirname(__file__), "..", "build", "gmid"))


def table(device, length):
    path = os.path.join(TABLES, f"{device}_L{length:g}.csv")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 10:
        raise ValueError(f"{path} holds too few points")
    return data


def at_gm_id(device, length, gm_id):
    """Operating point of a device at one gm/ID, in strong-to-weak order of the sweep."""
    data = table(device, length)
    order = np.argsort(data["gm_id"])
    gm_ids = data["gm_id"][order]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {gm_ids[0]:.1f}..{gm_ids[-1]:.1f} for {device} L={length}")
    return {name: float(np.interp(gm_id, gm_ids, data[name][order])) for name in data.dtype.names}


def width_for(device, length, gm_id, current):
    """Width in um that carries a current at a gm/ID."""
    return current / at_gm_id(device, length, gm_id)["id_per_um"]
