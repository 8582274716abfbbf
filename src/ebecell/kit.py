"""Facts of the IHP SG13G2 kit that the generators rely on."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "prBoundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class MosDevice:
    model: str
    pcell: str
    polarity: str
    l_min: float
    l_max: float
    w_min: float
    w_max: float
    finger_min: float


DEVICES = {
    "sg13_hv_nmos": MosDevice("sg13_hv_nmos", "nmosHV", "n", 0.45, 10.0, 0.30, 10.0, 0.30),
    "sg13_hv_pmos": MosDevice("sg13_hv_pmos", "pmosHV", "p", 0.40, 10.0, 0.30, 10.0, 0.30),
}


def device(name: str) -> MosDevice:
    if name not in DEVICES:
        raise ValueError(f"unknown device {name!r}; this kit offers {', '.join(DEVICES)}")
    return DEVICES[name]


def check_kit(name: str) -> str:
    if name != KIT:
        raise ValueError(f"unknown kit {name!r}; ebecell generates for {KIT} only")
    return name


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist")
    return path


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


class Rules:
    """Rule values of the SG13G2 layout rules that the generators use, in um."""

    activ_space = 0.21          # Act.b
    cont = 0.16                 # Cnt.a
    cont_space = 0.18           # Cnt.b
    activ_over_cont = 0.07      # Cnt.c
    poly_over_cont = 0.07       # Cnt.d
    poly_cont_to_activ = 0.14   # Cnt.e
    activ_cont_to_poly = 0.11   # Cnt.f
    poly_width = 0.13           # Gat.a
    poly_space = 0.18           # Gat.b
    poly_endcap = 0.18          # Gat.c
    poly_to_activ = 0.07        # Gat.d
    m1_width = 0.16             # M1.a
    m1_space = 0.18             # M1.b
    m1_endcap = 0.05            # M1.c1
    m1_area = 0.09              # M1.d
    mn_width = 0.20             # Mn.a
    mn_space = 0.21             # Mn.b
    mn_area = 0.144             # M2.d, M3.d
    via = 0.19                  # V1.a, Vn.a
    via_space = 0.22            # V1.b, Vn.b
    m1_over_via = 0.01          # V1.c
    mn_over_via = 0.005         # Vn.c
    via_endcap = 0.05           # V1.c1, Mn.c1
    nwell_over_pactiv = 0.62    # NW.c1, thick oxide
    nwell_to_nactiv = 0.62      # NW.d1, thick oxide
    nwell_over_ntap = 0.62      # NW.e1, thick oxide
    nwell_to_ptap = 0.62        # NW.f1, thick oxide
    nwell_space_other = 1.80    # NW.b1, wells of different nets
    psd_to_ngate = 0.40         # pSD.j1, thick oxide
    psd_over_ptap = 0.03        # pSD.c1
    psd_to_nactiv = 0.18        # pSD.d
    psd_over_pactiv = 0.18      # pSD.c
    psd_to_pgate = 0.40         # pSD.i1, thick oxide: pSD enclosure of a PFET gate
    nbulay_to_nactiv = 1.00     # NBL.e
    nbulay_to_pactiv = 0.50     # NBL.f
    nbulay_space = 1.50         # NBL.b
    ntap_nbulay = 0.24          # ntap1 draws nBuLay this far past its Activ
    tap_min = 0.78              # ntap1 and ptap1 smallest side
    latchup_reach = 20.0        # LU.a: PMOS Activ to a tie of its well
    tgo_over_activ = 0.27       # TGO.a
