"""Where the SKY130 kit lives ($PDK_ROOT/$PDK) and the files the project uses from it.

Every tool wrapper asks this module for paths; a missing or empty kit raises
KitError naming the path, before anything is written.
"""
from __future__ import annotations

import os
from pathlib import Path

from .errors import KitError

PDK_DEFAULT = "sky130A"

# Files a usable kit must have, relative to $PDK_ROOT/$PDK.
_REQUIRED = {
    "magic_tech": "libs.tech/magic/sky130A.tech",
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "netgen_setup": "libs.tech/netgen/sky130A_setup.tcl",
    "ngspice_lib": "libs.tech/ngspice/sky130.lib.spice",
    "klayout_drc": "libs.tech/klayout/drc/sky130A_mr.drc",
    "sc_gds": "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "sc_spice": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "sc_lef": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "sc_techlef": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    "sc_lib_dir": "libs.ref/sky130_fd_sc_hd/lib",
    "sc_verilog": "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
    "openlane_dir": "libs.tech/openlane",
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(
            "PDK_ROOT is not set: point it at the folder that holds sky130A "
            "(e.g. PDK_ROOT=/opt/pdk); nothing was written"
        )
    return Path(root)


def pdk_dir() -> Path:
    root = pdk_root()
    pdk = os.environ.get("PDK", PDK_DEFAULT)
    if pdk != PDK_DEFAULT:
        raise KitError(f"PDK={pdk} is not supported (only {PDK_DEFAULT}); nothing was written")
    d = root / pdk
    if not d.is_dir():
        raise KitError(f"no {pdk} kit at {d} (PDK_ROOT={root}); nothing was written")
    return d


def path(key: str) -> Path:
    """The kit file `key` (see _REQUIRED); KitError names the missing path."""
    if key not in _REQUIRED:
        raise KeyError(key)
    p = pdk_dir() / _REQUIRED[key]
    if not p.exists():
        raise KitError(f"the kit at {pdk_dir()} lacks {p}; nothing was written")
    return p


def check() -> Path:
    """Check every required kit file; return the kit folder."""
    for key in _REQUIRED:
        path(key)
    return pdk_dir()


def sc_lib(corner_name: str) -> Path:
    p = path("sc_lib_dir") / f"sky130_fd_sc_hd__{corner_name}.lib"
    if not p.exists():
        raise KitError(f"the kit lacks {p}")
    return p
