"""IHP SG13G2 kit facts"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# device models, least drawn sizes in um
MODELS = {
    "sg13_lv_nmos": {"type": "nmos", "min_w_um": 0.15, "min_l_um": 0.13},
    "sg13_lv_pmos": {"type": "pmos", "min_w_um": 0.15, "min_l_um": 0.13},
    "sg13_hv_nmos": {"type": "nmos", "min_w_um": 0.30, "min_l_um": 0.45},
    "sg13_hv_pmos": {"type": "pmos", "min_w_um": 0.30, "min_l_um": 0.40},
}

# layout grid and standard-cell rows
GRID_UM = 0.005
ROW_HEIGHT_UM = 3.78
SITE = "CoreSite"
SITE_WIDTH_UM = 0.48


class KitError(RuntimeError):
    pass


def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError(f"PDK_ROOT is not set. Set it to the folder that holds {KIT}.")

    root = Path(value)
    if not (root / KIT).is_dir():
        raise KitError(f"PDK_ROOT={value} has no {KIT} folder")
    return root


def kit_dir():
    return pdk_root() / KIT
