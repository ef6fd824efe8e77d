"""Mismatch constants of the kit's sg13_lv devices."""

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Mismatch:
    threshold_mv_um: float      # one device's threshold sigma times sqrt(W L)
    mobility_pct_um: float      # one device's mobility-factor sigma times sqrt(W L)
    width_nm: float             # one device's width sigma, absolute
    length_nm: float            # one device's length sigma, absolute


# Source: IHP SG13G2 open PDK, ngspice model library sg13g2_moslv_mismatch.lib, section
# "ngspice mismatch parameters" (sg13g2_lv_nmos_delvto_mm, _factuo_mm, _dw_mm, _dl_mm and the
# same for sg13g2_lv_pmos). The subcircuits sg13_lv_nmos and sg13_lv_pmos of
# sg13g2_moslv_mod_mismatch.lib divide the first two by sqrt(m l w) in um^2 and apply the last
# two to each instance's w and l. The Pomra architecture, section "Sense amplifier and
# precharge level", quotes the same four pairs of numbers.
NMOS = Mismatch(threshold_mv_um=3.9, mobility_pct_um=0.5, width_nm=4.0, length_nm=2.0)
PMOS = Mismatch(threshold_mv_um=2.2, mobility_pct_um=0.33, width_nm=4.0, length_nm=2.0)

LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def read_library(path):
    """The four constants of each device type as the kit's file gives them, in our units."""
    text = Path(path).read_text()
    values = {name: float(value) for name, value in
              re.findall(r"(?m)^\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", text)}
    found = {}
    for kind in ("nmos", "pmos"):
        prefix = "sg13g2_lv_%s_" % kind
        found[kind] = Mismatch(threshold_mv_um=values[prefix + "delvto_mm"] * 1e3,
                               mobility_pct_um=values[prefix + "factuo_mm"] * 1e2,
                               width_nm=values[prefix + "dw_mm"] * 1e9,
                               length_nm=values[prefix + "dl_mm"] * 1e9)
    return found
