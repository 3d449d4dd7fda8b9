"""lclayout technology tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
TECH = REPO / "tech" / "sg13g2_lclayout.py"

GRID_NM = 5

# SG13G2 layout rules, um and um2 (the kit's SG13G2 Layout Rules, sections 5.1 to 5.19)
KIT_RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g2": 0.09,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c1": 0.05,
    "M2.d": 0.144,
}

RULE_TABLES = ["wire_width", "minimum_width", "via_size", "min_spacing", "minimum_enclosure",
               "minimum_notch", "min_area"]

# tech table, key, rule, kind
CHECKS = [
    ("wire_width", "poly", "Gat.a", "width"),
    ("wire_width", "metal1", "M1.a", "width"),
    ("wire_width", "metal2", "M2.a", "width"),
    ("minimum_width", "poly", "Gat.a", "width"),
    ("minimum_width", "metal1", "M1.a", "width"),
    ("minimum_width", "metal2", "M2.a", "width"),
    ("scalar", "minimum_pin_width", "M1.a", "width"),
    ("scalar", "minimum_gate_width_nfet", "Act.a", "width"),
    ("scalar", "minimum_gate_width_pfet", "Act.a", "width"),
    ("scalar", "gate_extension", "Gat.c", "enclosure"),
    ("via_size", "ndiff_contact", "Cnt.a", "size"),
    ("via_size", "pdiff_contact", "Cnt.a", "size"),
    ("via_size", "poly_contact", "Cnt.a", "size"),
    ("via_size", "via1", "V1.a", "size"),
    ("min_spacing", ("ndiffusion", "ndiffusion"), "Act.b", "spacing"),
    ("min_spacing", ("pdiffusion", "pdiffusion"), "Act.b", "spacing"),
    ("min_spacing", ("ndiffusion", "pdiffusion"), "Act.b", "spacing"),
    ("min_spacing", ("nplus", "pdiffusion"), "Act.b", "spacing"),
    ("min_spacing", ("pplus", "ndiffusion"), "Act.b", "spacing"),
    ("min_spacing", ("nwell", "ndiffusion"), "NW.d", "spacing"),
    ("min_spacing", ("nwell", "pplus"), "NW.f", "spacing"),
    ("min_spacing", ("poly", "poly"), "Gat.b", "spacing"),
    ("min_spacing", ("poly", "ndiffusion"), "Gat.d", "spacing"),
    ("min_spacing", ("poly", "pdiffusion"), "Gat.d", "spacing"),
    ("min_spacing", ("poly", "ndiff_contact"), "Cnt.f", "spacing"),
    ("min_spacing", ("poly", "pdiff_contact"), "Cnt.f", "spacing"),
    ("min_spacing", ("poly_contact", "ndiffusion"), "Cnt.e", "spacing"),
    ("min_spacing", ("poly_contact", "pdiffusion"), "Cnt.e", "spacing"),
    ("min_spacing", ("ndiff_contact", "ndiff_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("pdiff_contact", "pdiff_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("poly_contact", "poly_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("ndiff_contact", "pdiff_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("ndiff_contact", "poly_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("pdiff_contact", "poly_contact"), "Cnt.b", "spacing"),
    ("min_spacing", ("metal1", "metal1"), "M1.b", "spacing"),
    ("min_spacing", ("via1", "via1"), "V1.b", "spacing"),
    ("min_spacing", ("metal2", "metal2"), "M2.b", "spacing"),
    ("minimum_enclosure", ("ndiffusion", "ndiff_contact"), "Cnt.c", "enclosure"),
    ("minimum_enclosure", ("pdiffusion", "pdiff_contact"), "Cnt.c", "enclosure"),
    ("minimum_enclosure", ("poly", "poly_contact"), "Cnt.d", "enclosure"),
    ("minimum_enclosure", ("metal1", "ndiff_contact"), "M1.c1", "enclosure"),
    ("minimum_enclosure", ("metal1", "pdiff_contact"), "M1.c1", "enclosure"),
    ("minimum_enclosure", ("metal1", "poly_contact"), "M1.c1", "enclosure"),
    ("minimum_enclosure", ("metal1", "via1"), "V1.c1", "enclosure"),
    ("minimum_enclosure", ("metal2", "via1"), "M2.c1", "enclosure"),
    ("minimum_enclosure", ("nwell", "pdiffusion"), "NW.c", "enclosure"),
    ("minimum_enclosure", ("nwell", "nplus"), "NW.e", "enclosure"),
    ("minimum_enclosure", ("nplus", "ndiff_contact"), "Cnt.c", "enclosure"),
    ("minimum_enclosure", ("pplus", "pdiff_contact"), "Cnt.g2", "enclosure"),
    ("minimum_notch", "ndiffusion", "Act.b", "spacing"),
    ("minimum_notch", "pdiffusion", "Act.b", "spacing"),
    ("minimum_notch", "poly", "Gat.b", "spacing"),
    ("minimum_notch", "metal1", "M1.b", "spacing"),
    ("minimum_notch", "metal2", "M2.b", "spacing"),
    ("minimum_notch", "nwell", "NW.b", "spacing"),
    ("min_area", "metal1", "M1.d", "area"),
    ("min_area", "metal2", "M2.d", "area"),
]


class RuleError(AssertionError):
    pass


def load_tech():
    spec = importlib.util.spec_from_file_location("sg13g2_lclayout", TECH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rule_nm(rule, kind):
    scale = 1e6 if kind == "area" else 1e3
    return round(KIT_RULES[rule] * scale)


def tech_value(tech, table, key):
    try:
        if table == "scalar":
            return getattr(tech, key)
        return getattr(tech, table)[key]
    except (AttributeError, KeyError):
        raise RuleError(f"{table} has no entry {key}") from None


def meets(kind, value, rule):
    """True when a tech value in nm or nm2 satisfies a kit rule of that kind."""
    if kind == "size":
        return value == rule
    return value >= rule


def check(tech, table, key, rule, kind):
    value = tech_value(tech, table, key)
    limit = rule_nm(rule, kind)
    if not meets(kind, value, limit):
        raise RuleError(f"{table}[{key}] = {value} breaks {rule} ({kind} {limit})")
    return value, limit


def step(kind):
    return GRID_NM * GRID_NM if kind == "area" else GRID_NM


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def test_imports_without_lclayout(tech):
    print(f"loaded {TECH.relative_to(REPO)}")
    assert "lclayout" not in sys.modules
    assert tech.db_unit == 1e-9
    print("lclayout not imported")


@pytest.mark.parametrize("table,key,rule,kind", CHECKS)
def test_value_meets_rule(tech, table, key, rule, kind):
    value, limit = check(tech, table, key, rule, kind)
    print(f"{table}[{key}] = {value} against {rule} {limit}: pass")


@pytest.mark.parametrize("table,key,rule,kind", CHECKS)
def test_value_past_rule_fails(table, key, rule, kind):
    limit = rule_nm(rule, kind)
    assert not meets(kind, limit - step(kind), limit)
    if kind == "size":
        assert not meets(kind, limit + step(kind), limit)
    print(f"{rule} {kind}: one grid step past {limit} fails")


@pytest.mark.parametrize("table,key,rule,kind", CHECKS)
def test_missing_entry_fails(table, key, rule, kind):
    stripped = load_tech()
    if table == "scalar":
        delattr(stripped, key)
    else:
        setattr(stripped, table, {k: v for k, v in getattr(stripped, table).items() if k != key})
    with pytest.raises(RuleError, match="has no entry"):
        check(stripped, table, key, rule, kind)
    print(f"{table} without {key}: fails")


def test_every_rule_value_is_checked(tech):
    checked = {(table, key) for table, key, _, _ in CHECKS}
    for table in RULE_TABLES:
        for key in getattr(tech, table):
            if (table, key) == ("min_spacing", ("nwell", "pwell")):
                continue
            assert (table, key) in checked, f"{table}[{key}] has no rule check"
        print(f"{table}: every entry checked")


def test_lengths_on_grid(tech):
    for table in RULE_TABLES[:-1]:
        for key, value in getattr(tech, table).items():
            assert value % GRID_NM == 0, f"{table}[{key}] = {value} is off the 5 nm grid"
            if table == "via_size":
                assert value // 2 % GRID_NM == 0, f"half of {table}[{key}] is off the grid"
        print(f"{table}: on the 5 nm grid")


def test_row_template(tech):
    contacted_gate = rule_nm("Gat.a", "width") + 2 * rule_nm("Cnt.f", "spacing") \
        + rule_nm("Cnt.a", "size")
    assert tech.unit_cell_width >= contacted_gate
    assert tech.unit_cell_width % 480 == 0
    assert tech.unit_cell_height == 3780
    print(f"gate pitch {tech.unit_cell_width} nm, contacted gate {contacted_gate} nm, row 3780 nm")

    # every Metal1 track clears the rails by M1.b with a contact pad on it
    pad = rule_nm("Cnt.a", "size") + 2 * rule_nm("M1.c1", "enclosure")
    rail = tech.power_rail_width // 2
    assert tech.grid_ys[0] == 0 and tech.grid_ys[8] == tech.unit_cell_height
    for track in tech.grid_ys[1:8]:
        low = track - pad // 2 - rail
        high = tech.unit_cell_height - rail - track - pad // 2
        assert min(low, high) >= rule_nm("M1.b", "spacing"), f"track {track} is too near a rail"
    print(f"tracks {tech.grid_ys[1:8]} clear the rails")
