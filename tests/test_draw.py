"""Parameter draws and their reports"""

import filecmp
import json
import re
import tomllib
from pathlib import Path

import pytest

from ugmora import draw, params

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "tests" / "cases" / "draw_15"
CASES = ROOT / "tests" / "cases" / "draw"


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def passed():
    return {"status": "pass", "items": [{"name": "ugm_latbit_1", "status": "pass", "text": "no violation"}]}


def test_clean_report_has_no_failure(tmp_path):
    print("draw: a report with drc, lvs and abutment passed")
    assert draw.read_report(report(tmp_path, {name: passed() for name in ("drc", "lvs", "abutment")})) == []


def test_failing_report_names_its_rules(tmp_path):
    print("draw: a failing drc and lvs are named by rule, off-grid rules as one")
    drc = {"status": "fail", "items": [
        {"name": "ugm_tmfooter_hv_1/M1.b", "status": "fail", "text": "KLayout: 1 of 'M1.b'"},
        {"name": "ugm_tmfooter_hv_1/cont_drw_Offgrid", "status": "fail", "text": "KLayout: 2"},
        {"name": "ugm_tmfooter_hv_1/metal1_drw_Offgrid", "status": "fail", "text": "KLayout: 2"},
        {"name": "ugm_latbit_1", "status": "pass", "text": "no violation"},
    ]}
    lvs = {"status": "fail", "items": [{"name": "ugm_tmfooter_hv_1", "status": "fail",
                                        "text": "the ports SLEEP and VDD are shorted"}]}
    failed = draw.read_report(report(tmp_path, {"drc": drc, "lvs": lvs, "abutment": passed()}))
    print(f"draw:   {failed}")
    assert failed == ["drc: M1.b, off-grid", "lvs: the ports SLEEP and VDD are shorted"]


@pytest.mark.parametrize("content, message", [
    (None, "wrote no report"),
    ("{\"checks\": ", "unreadable report"),
    ("[]", "unreadable report"),
    (json.dumps({"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}), "no result for abutment"),
], ids=["missing", "garbled", "not_a_table", "check_left_out"])
def test_unread_report_fails(tmp_path, content, message):
    print(f"draw: a report that is {message} is an error")
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(draw.DrawError, match=message):
        draw.read_report(path)


def test_unknown_status_is_a_failure(tmp_path):
    print("draw: a check with a status other than pass counts as failed")
    checks = {name: passed() for name in ("drc", "lvs", "abutment")}
    checks["lvs"] = {"status": "error", "items": []}
    assert draw.read_report(report(tmp_path, checks)) == ["lvs: error"]


def test_committed_draw_is_what_the_seed_writes(tmp_path):
    print(f"draw: writing seed 15 again and comparing with {DRAWN.relative_to(ROOT)}")
    draw.random_draw(15, 10, tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in DRAWN.iterdir())
    _, mismatch, errors = filecmp.cmpfiles(tmp_path, DRAWN, written, shallow=False)
    assert mismatch == [] and errors == []


def test_another_seed_draws_other_sets(tmp_path):
    print("draw: seeds 15 and 16 give different sets")
    draw.random_draw(16, 2, tmp_path)
    assert (tmp_path / "footer-00.toml").read_text() != (DRAWN / "footer-00.toml").read_text()


def test_draw_covers_the_written_range():
    print("draw: the sets inside the limits reach both ends of each footer size, for each model of MS1")
    rows = tomllib.loads((DRAWN / "draw.toml").read_text())
    inside = [params.load(DRAWN / f"{name}.toml") for name, (where, _) in rows.items()
              if where == "inside" and name.startswith("footer")]
    for key, (least, greatest) in draw.FOOTER_SIZES.items():
        section, name, *model = key.split(".")
        devices = [getattr(sized, section) for sized in inside]
        values = [getattr(device, name) for device in devices if not model or device.model == model[0]]
        print(f"draw:   {key} from {min(values):g} to {max(values):g}, limits {least:g} and {greatest:g}")
        assert min(values) == pytest.approx(least) and max(values) == pytest.approx(greatest)


def test_draw_takes_both_models_of_ms1():
    print("draw: the sets drawn inside the limits hold MS1 of both models, in one finger and in several")
    rows = tomllib.loads((DRAWN / "draw.toml").read_text())
    drawn = [params.load(DRAWN / f"{name}.toml").ms1 for name in rows if re.fullmatch(r"footer-\d+", name)]
    for model in draw.drawn_models("ms1"):
        counts = sorted({ms1.fingers for ms1 in drawn if ms1.model == model})
        print(f"draw:   {model} in {counts} fingers")
        assert counts, f"no set drawn inside the limits has MS1 of {model}"
    assert min(ms1.fingers for ms1 in drawn) == 1 and max(ms1.fingers for ms1 in drawn) > 1


def test_ms1_limit_moves_the_set_to_its_model():
    print("draw: a set past an hv MS1 limit is drawn from the default lv set moved to hv")
    limit = next(limit for limit in draw.footer_limits() if limit.name == "ms1.finger_w_um.sg13_hv_pmos-greatest")
    ms1 = draw.past(draw.default_set("footer"), limit)["ms1"]
    print(f"draw:   {ms1}")
    assert ms1 == {"model": "sg13_hv_pmos", "w_um": 0.805, "l_um": 0.4, "fingers": 1}
    limit = next(limit for limit in draw.footer_limits() if limit.name == "ms1.fingers.sg13_hv_pmos-greatest")
    assert draw.at_limit(draw.default_set("footer"), limit)["ms1"] == {
        "model": "sg13_hv_pmos", "w_um": 3.2, "l_um": 0.4, "fingers": 4}


def test_every_limit_has_two_sets_past_it():
    rows = tomllib.loads((DRAWN / "draw.toml").read_text())
    for kind, limits in (("footer", draw.footer_limits()), ("latch", draw.latch_limits())):
        for limit in limits:
            names = [f"{kind}-{limit.name.replace('.', '-')}-{side}" for side in "ab"]
            print(f"draw: {kind} {limit.key} {limit.bound}: {', '.join(names)}")
            assert all(rows[name] == ["outside", limit.named] for name in names)


def test_judge_feeds_each_set_to_the_file_the_makefile_builds_from():
    print("draw: the judged set replaces the parameter set that the Makefile draws each cell from")
    makefile = (ROOT / "Makefile").read_text()
    for kind, cell in draw.CELLS.items():
        variable = "FOOTER" if kind == "footer" else "LATCH"
        found = re.search(rf"^PARAMS_\$\({variable}\) := (\S+)$", makefile, re.MULTILINE)
        assert found, f"the Makefile names no parameter set for {cell}"
        built = found.group(1).replace(f"$({variable})", cell)
        print(f"draw:   {cell} from {built}")
        assert built == draw.BUILT_FROM[kind].format(cell=cell)


def test_refusal_of_garbled_set():
    print("draw: a garbled set is refused by the reader")
    assert "not valid TOML" in draw.refusal(CASES / "garbled.toml")


@pytest.mark.parametrize("name, result, fragment", [
    ("absent", "error", "no such parameter file"),
    ("garbled", "error", "not valid TOML"),
], ids=["absent", "garbled"])
def test_unreadable_set_is_an_error(tmp_path, name, result, fragment):
    print(f"draw: judging the {name} set gives {result}")
    verdict = draw.judge(CASES / f"{name}.toml", tmp_path)
    print(f"draw:   {verdict.line()}")
    assert (verdict.result, fragment in verdict.detail) == (result, True)
    assert list(tmp_path.iterdir()) == []


def test_set_past_a_limit_is_refused_before_any_run(tmp_path):
    print("draw: a set past a limit is refused with no run folder")
    verdict = draw.judge(DRAWN / "footer-ms2-w_um-greatest-a.toml", tmp_path)
    print(f"draw:   {verdict.line()}")
    assert verdict.result == "refused" and "ms2.w_um" in verdict.detail
    assert list(tmp_path.iterdir()) == []
