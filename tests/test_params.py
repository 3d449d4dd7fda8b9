"""Footer parameter reader tests"""

import dataclasses
from pathlib import Path

import pytest

from ugmora.params import (FOOTER_GREATEST, FooterParams, LatchParams, ParamError, footer_greatest, load,
                           load_any, load_latch)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "params"
FOOTER = REPO / "params" / "ugm_tmfooter_hv_1.toml"

# case, key named in the message, part of the message
FAILING = [
    ("absent", "", "no such parameter file"),
    ("garbled", "", "not valid TOML"),
    ("zero_width", "ms1.w_um", "must be a positive number"),
    ("negative_width", "ms2.w_um", "must be a positive number"),
    ("text_width", "md.w_um", "is not a number"),
    ("md_split_sections", "md1", "assumes W(MD1) = W(MD2)"),
    ("md_split_keys", "md.w_md1_um", "assumes W(MD1) = W(MD2)"),
    ("lv_width_under_min", "ms2.w_um", "under the least W of 0.15 um"),
    ("hv_length_under_min", "md.l_um", "under the least L of 0.45 um"),
    ("kit_nokit", "kit", "'nokit' is not the kit"),
    ("odd_fingers", "ms.fingers", "must be a positive even number"),
    ("zero_fingers", "ms.fingers", "must be a positive even number"),
    ("wrong_polarity", "ms1.model", "sg13_lv_nmos is nmos, pmos is needed here"),
    ("wrong_polarity_inverter", "inverter.nmos_model", "sg13_hv_pmos is pmos, nmos is needed here"),
    ("unknown_model", "ms.model", "is not a model of ihp-sg13g2"),
    ("off_grid", "ms1.w_um", "off the 0.005 um grid"),
    ("finger_under_min", "ms.w_um", "finger width 2.0 / 8 = 0.25 um is under the least W of 0.3 um"),
    ("finger_off_grid", "ms.w_um", "finger width 16.01 / 8"),
    ("unknown_key", "ms.vt", "unknown key"),
    ("missing_key", "ms2.l_um", "missing"),
    ("missing_section", "inverter", "missing"),
    ("ms2_width_over_max", "ms2.w_um", "0.795 um is over the greatest W of 0.79 um"),
    ("finger_over_max", "ms.w_um", "finger width 16.96 / 8 = 2.12 um is over the greatest W of 2.11 um"),
    ("fingers_over_max", "ms.fingers", "36 must be a multiple of 4 from 4 to 32"),
    ("fingers_not_four", "ms.fingers", "6 must be a multiple of 4"),
    ("md_width_over_max", "md.w_um", "0.365 um is over the greatest W of 0.36 um"),
    ("ms1_finger_off_grid", "ms1.w_um", "finger width 1.0 / 3 = 0.333333 um is off the 0.005 um grid"),
    ("ms1_fingers_zero", "ms1.fingers", "0 must be from 1 to 4 for sg13_lv_pmos"),
    ("ms1_fingers_text", "ms1.fingers", "'2' is not an integer"),
    ("ms1_fingers_fraction", "ms1.fingers", "2.0 is not an integer"),
    ("ms1_hv_fingers_over_max", "ms1.fingers", "5 must be from 1 to 4 for sg13_hv_pmos"),
    ("ms1_lv_fingers_over_max", "ms1.fingers", "5 must be from 1 to 4 for sg13_lv_pmos"),
    ("ms1_hv_finger_over_max", "ms1.w_um", "finger width 1.61 / 2 = 0.805 um is over the greatest W of 0.8 um"),
    ("ms1_lv_finger_over_max", "ms1.w_um", "finger width 2.46 / 2 = 1.23 um is over the greatest W of 1.225 um"),
    ("ms1_hv_finger_under_min", "ms1.w_um", "finger width 0.59 / 2 = 0.295 um is under the least W of 0.3 um"),
    ("ms1_hv_length_under_min", "ms1.l_um", "0.395 um is under the least L of 0.4 um"),
]


def case_path(name):
    return CASES / f"{name}.toml"


@pytest.mark.parametrize("name, key, fragment", FAILING, ids=[row[0] for row in FAILING])
def test_fault(name, key, fragment):
    path = case_path(name)
    assert path.exists() != (name == "absent"), f"case file {path.name} is in the wrong state"
    print(f"params: {name} must fail on '{key or 'file'}'")

    with pytest.raises(ParamError) as caught:
        load(path)
    message = str(caught.value)
    print(f"params:   {message}")

    assert message.startswith(f"{path}: ")
    if key:
        assert f": {key}: " in message
    assert fragment in message


def test_md_message_cites_theorem():
    print("params: split MD1 and MD2 name the paper's Theorem 1")
    with pytest.raises(ParamError) as caught:
        load(case_path("md_split_keys"))
    message = str(caught.value)
    assert "MD1 and MD2 take one width" in message
    assert "Design and Application of Multimodal Power Gating Structures" in message
    assert "Section 2.2" in message


def test_param_error_is_value_error():
    assert issubclass(ParamError, ValueError)


def test_footer_loads():
    print(f"params: loading {FOOTER.relative_to(REPO)}")
    params = load(FOOTER)
    assert params.cell == "ugm_tmfooter_hv_1"
    assert params.kit == "ihp-sg13g2"
    assert (params.ms.model, params.ms.w_um, params.ms.l_um, params.ms.fingers) == (
        "sg13_hv_nmos", 16.0, 0.45, 8)
    assert params.ms.finger_w_um == 2.0
    assert (params.ms1.model, params.ms1.w_um, params.ms1.l_um, params.ms1.fingers) == ("sg13_lv_pmos", 1.0, 0.13, 1)
    assert (params.ms2.model, params.ms2.w_um, params.ms2.l_um) == ("sg13_lv_nmos", 0.15, 0.13)
    assert (params.md.model, params.md.w_um, params.md.l_um) == ("sg13_hv_nmos", 0.30, 0.45)
    inverter = params.inverter
    assert (inverter.nmos_model, inverter.pmos_model) == ("sg13_hv_nmos", "sg13_hv_pmos")
    assert (inverter.wn_um, inverter.wp_um, inverter.ln_um, inverter.lp_um) == (0.30, 0.30, 0.45, 0.40)


def test_footer_is_frozen():
    print("params: parameter sets are read-only")
    params = load(FOOTER)
    with pytest.raises(dataclasses.FrozenInstanceError):
        params.ms.w_um = 32.0
    with pytest.raises(dataclasses.FrozenInstanceError):
        params.cell = "other"


def test_lv_width_at_min_passes():
    print("params: lv devices at W = 0.15 um load")
    params = load(case_path("lv_width_at_min"))
    assert params.ms1.w_um == 0.15
    assert params.ms2.w_um == 0.15


def test_hv_length_at_min_passes():
    print("params: hv nmos at L = 0.45 um load")
    params = load(case_path("hv_length_at_min"))
    assert params.ms.l_um == 0.45
    assert params.md.l_um == 0.45
    assert params.inverter.ln_um == 0.45


def test_ms1_fingers_default_to_one():
    print("params: a set whose [ms1] has no fingers key takes one finger")
    assert "fingers" not in FOOTER.read_text().split("[ms1]")[1].split("[ms2]")[0]
    ms1 = load(FOOTER).ms1
    assert (ms1.fingers, ms1.finger_w_um) == (1, 1.0)


@pytest.mark.parametrize("name, model, w_um, fingers, finger_w_um", [
    ("ms1_hv_at_max", "sg13_hv_pmos", 3.2, 4, 0.8),
    ("ms1_lv_at_max", "sg13_lv_pmos", 4.9, 4, 1.225),
    ("ms1_hv_at_min", "sg13_hv_pmos", 0.3, 1, 0.3),
], ids=["hv_at_max", "lv_at_max", "hv_at_min"])
def test_ms1_at_its_limits_loads(name, model, w_um, fingers, finger_w_um):
    print(f"params: {name}: MS1 {model} {w_um} um in {fingers} fingers loads")
    ms1 = load(case_path(name)).ms1
    assert (ms1.model, ms1.w_um, ms1.fingers) == (model, w_um, fingers)
    assert ms1.finger_w_um == pytest.approx(finger_w_um)


def test_greatest_follows_the_model():
    print("params: MS1's greatest finger width and count are read for its model, other limits for the key")
    assert footer_greatest("ms1.finger_w_um", "sg13_hv_pmos")[0] == 0.8
    assert footer_greatest("ms1.finger_w_um", "sg13_lv_pmos")[0] == 1.225
    assert footer_greatest("ms1.fingers", "sg13_hv_pmos")[0] == 4
    assert footer_greatest("ms1.l_um", "sg13_hv_pmos") == FOOTER_GREATEST["ms1.l_um"]
    with pytest.raises(KeyError):
        footer_greatest("ms1.finger_w_um", "sg13_lv_nmos")


def test_lv_long_footer_passes():
    print("params: longer-L lv devices load for ms and md")
    params = load(case_path("lv_long_footer"))
    assert params.cell == "ugm_tmfooter_lv_1"
    assert (params.ms.model, params.ms.l_um) == ("sg13_lv_nmos", 0.5)
    assert (params.md.model, params.md.l_um) == ("sg13_lv_nmos", 0.5)


# latch-bit parameter sets
LATCH = REPO / "params" / "ugm_latbit_1.toml"
LATCH_FAILING = [
    ("latch_missing_stage", "keeper", "missing"),
    ("latch_wrong_polarity", "output.nmos_model", "sg13_lv_pmos is pmos, nmos is needed here"),
    ("latch_width_under_min", "keeper.wn_um", "under the least W of 0.15 um"),
    ("latch_unknown_key", "write.vt", "unknown key"),
    ("latch_kit_nokit", "kit", "'nokit' is not the kit"),
    ("latch_stack_zero", "keeper.stack", "0 is not a whole number from 1 to 4"),
    ("latch_stack_over", "keeper.stack", "5 is not a whole number from 1 to 4"),
    ("latch_stack_text", "keeper.stack", "'2' is not a whole number"),
    ("latch_stack_missing", "keeper.stack", "missing"),
    ("latch_nmos_over_max", "output.wn_um", "0.635 um is over the greatest W of 0.63 um"),
    ("latch_pmos_over_max", "write.wp_um", "0.98 um is over the greatest W of 0.975 um"),
    ("latch_length_over_max", "keeper.ln_um", "1.005 um is over the greatest L of 1.0 um"),
    ("latch_joint_over", "wn_um", "the widest NMOS (0.55 um) plus the widest PMOS (0.9 um) is over 1.445 um"),
    ("latch_joint_over_swapped", "wn_um", "the widest NMOS (0.6 um) plus the widest PMOS (0.85 um) is over 1.445 um"),
]


@pytest.mark.parametrize("name, key, fragment", LATCH_FAILING, ids=[row[0] for row in LATCH_FAILING])
def test_latch_fault(name, key, fragment):
    path = case_path(name)
    print(f"params: {name} must fail on '{key}'")
    with pytest.raises(ParamError) as caught:
        load_latch(path)
    message = str(caught.value)
    print(f"params:   {message}")
    assert f"{path}: {key}: " in message
    assert fragment in message


def test_latch_loads():
    print(f"params: loading {LATCH.relative_to(REPO)}")
    params = load_latch(LATCH)
    assert params.cell == "ugm_latbit_1"
    assert (params.keeper.wn_um, params.keeper.ln_um, params.keeper.stack) == (0.15, 0.13, 2)
    assert (params.write.wn_um, params.write.wp_um) == (0.40, 0.80)
    assert load_latch(case_path("latch_stack_at_max")).keeper.stack == 4
    assert (params.output.wn_um, params.output.wp_um) == (0.55, 0.80)


def test_latch_at_its_width_limits_loads():
    print("params: the latch with its PMOS at the joint limit, and at the greatest W, loads")
    assert load_latch(case_path("latch_joint_at")).write.wp_um == 0.895
    assert load_latch(case_path("latch_pmos_at_max")).write.wp_um == 0.975


def test_kind_follows_sections():
    print("params: load_any tells the footer from the latch bit")
    assert isinstance(load_any(FOOTER), FooterParams)
    assert isinstance(load_any(LATCH), LatchParams)
    with pytest.raises(ParamError, match="missing"):
        load_any(case_path("latch_missing_stage"))
    with pytest.raises(ParamError, match="not valid TOML"):
        load_any(case_path("garbled"))
