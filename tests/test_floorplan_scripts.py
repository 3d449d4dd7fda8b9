"""Floorplan and power-grid scripts of the routed block"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
TINY = REPO / "tests" / "cases" / "floorplan" / "tiny.tcl"
PLACES = """set ugm_section_sites {section}
set ugm_footer_master ugm_tmfooter_hv_1
set ugm_widths {{ugm_latbit_1 {width}}}
set ugm_places {{
  {{footer_0 {footer_master} {footer_site} {footer_row}}}
  {{{bit} ugm_latbit_1 30 3}}
}}
"""
GOOD = dict(section=38, width=9, footer_master="ugm_tmfooter_hv_1", footer_site=100, footer_row=4, bit="bit_w0_b0")
# sites of the tiny core, and of the footer as its committed LEF gives it
CORE_SITES = 126
SITE_UM = 0.48


def footer_sites():
    lef = (REPO / "cells" / "ugm_tmfooter_hv_1" / "ugm_tmfooter_hv_1.lef").read_text()
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY", lef, re.M)
    assert found, "the footer's LEF has no SIZE line"
    return round(float(found.group(1)) / SITE_UM)


FOOTER_SITES = footer_sites()


def run(tmp_path, power_grid=False, **changes):
    """Floorplan the tiny netlist with the block's scripts and the given places."""
    for script in ("floorplan.tcl", "pdn_check.tcl"):
        shutil.copy(REPO / "block" / script, tmp_path)
    (tmp_path / "places.tcl").write_text(PLACES.format(**{**GOOD, **changes}))
    environment = {**os.environ, "UGM_ROOT": str(REPO), "UGM_CASE": str(tmp_path)}
    if power_grid:
        environment["UGM_PDN"] = "1"
    done = subprocess.run(["openroad", "-exit", "-no_init", str(TINY)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def test_places_and_power_grid(tmp_path):
    print("floorplan: footer on row 4 under the VDD stripe, bit cell on row 3")
    output = run(tmp_path, power_grid=True)
    assert "floorplan: 2 instances fixed, 1 of them footers" in output
    assert "pdn_check: under a VDD stripe: footer_0" in output
    assert "tiny: done" in output


@pytest.mark.parametrize("changes, message", [
    ({"footer_row": 5}, "footer_0 on row 5: that row does not start with a VSS rail at its lower edge"),
    ({"width": 8}, "ugm_latbit_1 is 9 sites wide, the places assume 8"),
    ({"footer_site": CORE_SITES - FOOTER_SITES + 1},
     f"footer_0 at site {CORE_SITES - FOOTER_SITES + 1}, row 4 reaches past the core"),
    ({"bit": "bit_w9_b0"}, "the netlist has no instance bit_w9_b0"),
    ({"footer_master": "ugm_latbit_1"}, "footer_0 is a ugm_tmfooter_hv_1, not a ugm_latbit_1"),
    ({"section": FOOTER_SITES - 1}, f"ugm_tmfooter_hv_1 is wider than its section of {FOOTER_SITES - 1} sites"),
    ({"footer_row": 16}, "footer_0 on row 16: the core has no such row"),
])
def test_floorplan_refuses(tmp_path, changes, message):
    print(f"floorplan: {changes}")
    output = run(tmp_path, **changes)
    assert message in output
    assert "tiny: done" not in output


def test_power_grid_check_wants_a_footer_under_a_vdd_stripe(tmp_path):
    print("pdn_check: footer at site 0, away from the VDD stripe")
    output = run(tmp_path, power_grid=True, footer_site=0)
    assert "no footer stands under a VDD stripe on TopMetal1" in output
    assert "tiny: done" not in output


@pytest.mark.parametrize("changes", [{"footer_site": CORE_SITES - FOOTER_SITES}, {"section": FOOTER_SITES},
                                     {"footer_row": 14}])
def test_floorplan_limits_are_inclusive(tmp_path, changes):
    print(f"floorplan: {changes}, just inside its limit")
    assert "tiny: done" in run(tmp_path, **changes)
