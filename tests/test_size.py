"""Sizing loop tests: the bisection, the load and K searches, the resolved set, and a short run"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from ugmora import params as parameters
from ugmora.bench import delay
from ugmora.size import (FINGER_STEPS, MS1_WIDTHS, SizeError, Point, Step, choose_ms1, copied, doc_table, largest_k,
                         largest_passing_load, least_of, least_passing, legal_counts, loss_limit, parse_widths,
                         report_text, toml_text, wake_limit)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "size"
INPUT = REPO / "params" / "ugm_tmfooter_hv_1.toml"
RESOLVED = REPO / "params" / "resolved" / "ugm_tmfooter_hv_1.toml"
COUNTS = legal_counts()


class Counting:
    """A loss function from a table that counts its calls."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, key):
        self.calls.append(key)
        return self.table(key) if callable(self.table) else self.table[key]


# the finger bisection
def test_legal_counts_are_the_generators():
    print(f"size: legal counts {COUNTS}")
    assert COUNTS == (4, 8, 12, 16, 20, 24, 28, 32)


@pytest.mark.parametrize("limit_loss, chosen", [(4.9999, 12), (5.0, 12), (5.0001, 16)])
def test_loss_at_the_limit(limit_loss, chosen):
    print(f"size: 12 fingers lose {limit_loss}% against a 5% limit, so {chosen} is chosen")
    table = {4: 9.0, 8: 7.0, 12: limit_loss, 16: 4.0, 20: 3.5, 24: 3.0, 28: 2.8, 32: 2.6}
    loss = Counting(table)
    assert least_passing(COUNTS, loss, 5.0)[0] == chosen
    assert len(loss.calls) <= FINGER_STEPS


@pytest.mark.parametrize("passing_from", COUNTS)
def test_falling_losses_give_the_least_passing_count(passing_from):
    print(f"size: losses falling with the count, the first passing at {passing_from}")
    loss = Counting(lambda count: 4.0 + (passing_from - count) / 100)
    chosen, losses = least_passing(COUNTS, loss, 4.0)
    assert chosen == passing_from
    assert len(loss.calls) <= FINGER_STEPS
    assert len(set(loss.calls)) == len(loss.calls)
    assert losses[chosen] <= 4.0


def test_rising_losses_give_the_least_passing_count():
    print("size: losses rising with the count: the least count passes and is chosen")
    loss = Counting(lambda count: 1.0 + count / 10)
    assert least_passing(COUNTS, loss, 5.0)[0] == 4
    print("size: losses rising with the count: none passes, an error names both ends")
    with pytest.raises(SizeError, match="no finger count from 4 to 32 holds the delay loss to 5%: 5.40% at 4 "
                                        "and 8.20% at 32"):
        least_passing(COUNTS, Counting(lambda count: 5.0 + count / 10), 5.0)


def test_no_passing_count_is_an_error_not_the_largest():
    print("size: no count passes: a clear error, not the largest count")
    with pytest.raises(SizeError, match="no finger count from 4 to 32"):
        least_passing(COUNTS, Counting(lambda count: 6.0 - count / 100), 5.0)


def test_bisection_bounds():
    print("size: an empty count list, too many counts for the step bound, a loss that is no number")
    with pytest.raises(SizeError, match="no finger count to try"):
        least_passing((), Counting({}), 5.0)
    with pytest.raises(SizeError, match="need more than the 5 steps"):
        least_passing(range(4, 44, 4), Counting(lambda count: 1.0), 5.0)
    with pytest.raises(SizeError, match="the loss at 4 fingers is nan"):
        least_passing(COUNTS, Counting(lambda count: math.nan), 5.0)


# the load and K searches
@pytest.mark.parametrize("slope", [0.5, 0.25])
def test_load_search_stays_on_the_passing_side(slope):
    print(f"size: loss {slope} % per fF against a 5% limit from 5.49 fF")
    loss = Counting(lambda load: slope * load)
    found = largest_passing_load(loss, 5.0, 5.49)
    limit = 5.0 / slope
    print(f"size: found {found:.4f} fF against {limit:g}")
    assert limit / 1.02 <= found <= limit


def test_load_search_errors():
    print("size: a start over the limit, a loss that never reaches it, a search that cannot close")
    with pytest.raises(SizeError, match="starting load 5.49 is over 5%"):
        largest_passing_load(lambda load: 6.0, 5.0, 5.49)
    with pytest.raises(SizeError, match="no load limit found in 8 doublings"):
        largest_passing_load(lambda load: 1.0, 5.0, 5.49)
    with pytest.raises(SizeError, match="did not close to 2% in 2 halvings"):
        largest_passing_load(lambda load: load / 2, 5.0, 5.49, halvings=2)
    with pytest.raises(SizeError, match="must be positive"):
        largest_passing_load(lambda load: 1.0, 5.0, 0.0)


def test_largest_k():
    print("size: loss 2% a switching cell: at most 2 under 5%; just past and just under the limit")
    assert largest_k(lambda k: 2.0 * k, 5.0, 31) == 2
    assert largest_k(lambda k: {1: 2.0, 2: 4.9999, 3: 7.0}[k], 5.0, 31) == 2
    assert largest_k(lambda k: {1: 2.0, 2: 5.0001}[k], 5.0, 31) == 1
    assert largest_k(lambda k: 0.1, 5.0, 31) == 31
    with pytest.raises(SizeError, match="one cell switching alone loses more than 5%"):
        largest_k(lambda k: 5.5, 5.0, 31)


@pytest.mark.parametrize("found, least", [({"ss": 9.4, "tt": 9.9}, 9.4), ({"ss": 9.9, "tt": 9.4}, 9.4),
                                          ({"ss": 3, "tt": 2}, 2), ({"ss": 2, "tt": 3}, 2)])
def test_least_over_the_corners(found, least):
    print(f"size: least of {found}")
    assert least_of(found) == least
    with pytest.raises(SizeError, match="no corner"):
        least_of({})


# the limit and the resolved set
def test_loss_limit_is_the_specifications():
    print("size: the delay_loss limit of the limits file, and broken limits files")
    assert loss_limit() == 5.0
    with pytest.raises(SizeError, match="no limits file"):
        loss_limit(CASES / "absent.toml")
    with pytest.raises(SizeError, match="not valid TOML"):
        loss_limit(CASES / "garbled.toml")
    with pytest.raises(SizeError, match="one spec row delay_loss"):
        loss_limit(CASES / "no_delay_loss.toml")


def test_resolved_set_is_read(tmp_path):
    print("size: the committed resolved set reads as a footer set with its [sized] table")
    params = parameters.load(RESOLVED)
    assert params.sized is not None
    assert params.ms.fingers in COUNTS
    assert params.sized.loss_ss_pct <= 5.0 and params.sized.loss_tt_pct <= 5.0
    assert params.sized.d_slew_min_ns == delay.SLEW_FLOOR_NS
    assert RESOLVED.read_text().startswith("# Generated by python -m ugmora.size from params/ugm_tmfooter_hv_1.toml")
    print("size: written again by toml_text, it reads the same")
    table = parameters.read_table(RESOLVED)
    again = tmp_path / "again.toml"
    again.write_text(toml_text(table, ["again"]))
    assert parameters.load(again).sized == params.sized
    assert parameters.load(again).ms == params.ms


def without_sizes(table):
    """A set's tables but [sized] and [ms1], and [ms] but its finger count and width."""
    table = copied(table)
    table.pop("sized", None)
    table.pop("ms1", None)
    for key in ("fingers", "w_um"):
        table["ms"].pop(key)
    return table


def test_resolved_set_follows_its_input():
    print("size: the resolved set is its input set but for MS's fingers and width, MS1 and [sized]")
    resolved, given = parameters.read_table(RESOLVED), parameters.read_table(INPUT)
    assert without_sizes(resolved) == without_sizes(given)
    finger = given["ms"]["w_um"] / given["ms"]["fingers"]
    assert resolved["ms"]["w_um"] == pytest.approx(resolved["ms"]["fingers"] * finger)
    ms1 = parameters.load(RESOLVED).ms1
    assert ms1.model in MS1_WIDTHS and ms1.w_um in MS1_WIDTHS[ms1.model]
    assert ms1.l_um == {HV: 0.4, LV: 0.13}[ms1.model]


def test_steps_table_marks_a_count_over_at_either_corner():
    from types import SimpleNamespace
    print("size: steps over the limit at ss alone and at tt alone are both marked")
    steps = {4: Step(4, 8.0, 47.17, 4.90, 5.30), 8: Step(8, 16.0, 61.69, 5.30, 4.90), 12: Step(12, 24.0, 74.0, 4.0, 4.0)}
    table = doc_table(SimpleNamespace(steps=steps, params_path=INPUT), 12, 16.33, 5.0)
    print(table)
    rows = [line.split() for line in table.splitlines() if line[:1].isdigit()]
    assert [row[-1] for row in rows] == ["over", "over", "chosen"]


@pytest.mark.parametrize("change, key, message", [
    ({"k_max": 0}, "sized.k_max", "is not a whole number of at least 1"),
    ({"d_slew_min_ns": 0.0}, "sized.d_slew_min_ns", "is not positive"),
    ({"k_max": 2.5}, "sized.k_max", "is not a whole number"),
    ({"q_max_capacitance_pf": "small"}, "sized.q_max_capacitance_pf", "is not a number"),
    ({"q_max_capacitance_pf": -0.001}, "sized.q_max_capacitance_pf", "is not positive"),
    ({"loss_ss_pct": math.nan}, "sized.loss_ss_pct", "is not a number"),
    ({"extra": 1}, "sized.extra", "unknown key"),
])
def test_bad_sized_table_fails(tmp_path, change, key, message):
    print(f"size: a resolved set with {change}")
    table = parameters.read_table(RESOLVED)
    table["sized"].update(change)
    path = tmp_path / "bad.toml"
    path.write_text(toml_text(table, ["bad"]))
    with pytest.raises(parameters.ParamError, match=f"{key}: .*{message}"):
        parameters.load(path)


def test_missing_sized_key_fails(tmp_path):
    table = parameters.read_table(RESOLVED)
    del table["sized"]["k_max"]
    path = tmp_path / "bad.toml"
    path.write_text(toml_text(table, ["bad"]))
    with pytest.raises(parameters.ParamError, match="sized.k_max: missing"):
        parameters.load(path)


# the MS1 choice
HV, LV = "sg13_hv_pmos", "sg13_lv_pmos"


def point(model, w_um, t_wake_ns, leak_sleep_na, leak_drowsy_na=5.0):
    return Point(model, w_um, 0.4 if model == HV else 0.13, 1, 60.0, 1.08, t_wake_ns, t_wake_ns / 2,
                 leak_sleep_na, leak_drowsy_na, leak_sleep_na / 16.8, leak_drowsy_na / 16.8)


def test_pdp_by_hand():
    print("size: PDP of 11.6 nA drowsy at 1.08 V with a 3.44 ns wakeup is 43.09 aJ")
    assert point(HV, 1.5, 3.44, 0.15, 11.6).pdp_aj == pytest.approx(11.6e-9 * 1.08 * 3.44e-9 * 1e18)
    assert point(HV, 1.5, 3.44, 0.15, 11.6).pdp_aj == pytest.approx(43.0963, rel=1e-4)


def test_wake_limit_is_the_specifications():
    print("size: the wakeup limit of the limits file, and one whose bound is text")
    assert wake_limit() == 5.0
    with pytest.raises(SizeError, match="one spec row wakeup"):
        wake_limit(CASES / "wakeup_no_max.toml")


@pytest.mark.parametrize("reverse", [False, True])
def test_narrowest_width_within_the_margin(reverse):
    print(f"size: hv widths {'widest' if reverse else 'narrowest'} first; 1.5 um is the narrowest within 4 ns")
    points = [point(HV, 0.5, 7.2, 0.150), point(HV, 1.0, 4.45, 0.152), point(HV, 1.5, 3.44, 0.158),
              point(HV, 2.0, 2.93, 0.164)]
    chosen, outcome = choose_ms1(points[::-1] if reverse else points, 5.0)
    assert (chosen.model, chosen.w_um) == (HV, 1.5)
    assert "1.5 um, the narrowest that wakes within 4 ns" in outcome[HV]


@pytest.mark.parametrize("t_wake, taken", [(3.9999, True), (4.0, True), (4.0001, False)])
def test_margin_is_inclusive(t_wake, taken):
    print(f"size: t_wake {t_wake} ns against 80% of 5 ns")
    chosen, _ = choose_ms1([point(HV, 1.0, t_wake, 0.1), point(HV, 2.0, 3.0, 0.2)], 5.0)
    assert chosen.w_um == (1.0 if taken else 2.0)


@pytest.mark.parametrize("hv_leak, lv_leak, model", [(0.15, 0.25, HV), (0.25, 0.15, LV), (0.2, 0.2, HV)])
def test_device_that_leaks_less_in_deep_sleep(hv_leak, lv_leak, model):
    print(f"size: deep sleep {hv_leak} nA with hv, {lv_leak} nA with lv: {model}")
    points = [point(HV, 1.5, 3.4, hv_leak), point(LV, 0.3, 2.0, lv_leak)]
    assert choose_ms1(points, 5.0)[0].model == model


def test_lv_listed_first_wins_a_tie():
    print("size: equal leakage, lv listed first")
    points = [point(LV, 0.3, 2.0, 0.2), point(HV, 1.5, 3.4, 0.2)]
    assert choose_ms1(points, 5.0)[0].model == LV


def test_device_that_never_wakes_in_time_gives_way():
    print("size: no hv width wakes within 4 ns: lv is taken and the reason said")
    points = [point(HV, 0.5, 7.2, 0.1), point(HV, 1.0, 4.45, 0.11), point(LV, 0.15, 3.1, 0.5)]
    chosen, outcome = choose_ms1(points, 5.0)
    assert chosen.model == LV
    assert outcome[HV] == "no width wakes within 4 ns; the quickest, 1 um, takes 4.450 ns"


def test_no_device_wakes_in_time_is_an_error():
    print("size: neither device wakes within 4 ns")
    with pytest.raises(SizeError, match="no MS1 wakes the section within 4 ns .80% of the 5 ns limit.: "
                                        "sg13_hv_pmos: no width .*; sg13_lv_pmos: no width"):
        choose_ms1([point(HV, 1.0, 4.45, 0.1), point(LV, 0.15, 4.2, 0.5)], 5.0)


@pytest.mark.parametrize("name, value", [("t_wake_ns", math.nan), ("leak_sleep_na", None), ("t_ready_ns", -1.0),
                                         ("leak_drowsy_na", True), ("vdd", 0.0), ("leak_sleep_na", "0.1")])
def test_garbled_figure_fails(name, value):
    print(f"size: {name} = {value!r}")
    bad = point(HV, 1.5, 3.4, 0.15)
    setattr(bad, name, value)
    with pytest.raises(SizeError, match=f"MS1 sg13_hv_pmos 1.5"):
        choose_ms1([point(LV, 0.3, 2.0, 0.2), bad], 5.0)


def test_empty_and_repeated_sweeps_fail():
    with pytest.raises(SizeError, match="no MS1 point was measured"):
        choose_ms1([], 5.0)
    with pytest.raises(SizeError, match="measured twice"):
        choose_ms1([point(HV, 1.5, 3.4, 0.15), point(HV, 1.5, 3.3, 0.15)], 5.0)


def test_widths_option():
    print("size: --ms1 options")
    assert parse_widths([f"{HV}=1,1.5", f"{LV}=0.3"]) == {HV: (1.0, 1.5), LV: (0.3,)}
    for item, message in ((f"{HV}=1,x", "must be numbers"), (f"{HV}=0", "must be positive"),
                          ("sg13_lv_nmos=1", "MS1 is one of"), (f"{HV}", "must be numbers")):
        with pytest.raises(SizeError, match=message):
            parse_widths([item])
    assert set(MS1_WIDTHS) == {HV, LV}


def report_figures(tt_leak=1.0, ss_leak=10.0):
    figures = {}
    for corner, vdd, leak in (("tt", 1.2, tt_leak), ("ss", 1.08, ss_leak)):
        values = {"leak_ungated_na": leak, "leak_active_na": leak, "leak_drowsy_na": leak / 2,
                  "leak_sleep_na": leak / 100, "sleep_leak_ratio": 0.01, "drowsy_leak_ratio": 0.5,
                  "vvss_drowsy_mv": 300.0, "t_wake_ns": 3.0, "t_ready_ns": 1.0, "rush_peak_ma": 0.2}
        figures[corner] = (values, vdd)
    return figures


def test_report_by_hand():
    print("size: 3.2 nA ungated at tt over 32 bits at 1.2 V is 120 pW a bit; the section's area")
    text = report_text(report_figures(3.2, 10.0), 61.69, 16.33, INPUT)
    print(text)
    ungated = next(line.split() for line in text.splitlines() if line.startswith("Ungated"))
    assert ungated[1:] == ["3.2000", "120.00", "10.0000", "337.50"]
    assert "584.25" in text and "0.118" in text


def test_report_needs_both_corners_and_every_figure():
    figures = report_figures()
    with pytest.raises(SizeError, match="needs figures at tt and ss"):
        report_text({"ss": figures["ss"]}, 61.69, 16.33, INPUT)
    del figures["tt"][0]["t_ready_ns"]
    with pytest.raises(SizeError, match="the tt figures have no t_ready_ns"):
        report_text(figures, 61.69, 16.33, INPUT)


# a short run of the loop
@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    command = [sys.executable, "-m", "ugmora.size", str(REPO / "params" / "ugm_tmfooter_hv_1.toml"),
               "--counts", "4", "8", "--ms1", f"{HV}=0.75,1.0", "--ms1", f"{LV}=0.15", "--jobs", "3",
               "--out", str(folder / "resolved.toml"), "--docs", str(folder / "doc"), "--folder", str(folder / "run")]
    print(f"size: {' '.join(command[1:])}")
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-3000:])
    assert done.returncode == 0
    return folder, done.stdout


def test_short_run_reproduces_the_resolved_set(short_run):
    folder, _ = short_run
    ours, committed = parameters.load(folder / "resolved.toml"), parameters.load(RESOLVED)
    print(f"size: short run {ours.ms.fingers} fingers, {ours.sized}; committed {committed.ms.fingers}, "
          f"{committed.sized}")
    assert without_sizes(parameters.read_table(folder / "resolved.toml")) == without_sizes(
        parameters.read_table(RESOLVED))
    assert ours.ms == committed.ms
    assert ours.ms1 == committed.ms1
    assert ours.sized.k_max == committed.sized.k_max
    assert ours.sized.d_slew_min_ns == committed.sized.d_slew_min_ns
    assert ours.sized.q_max_capacitance_pf == pytest.approx(committed.sized.q_max_capacitance_pf, rel=0.03)
    assert ours.sized.loss_ss_pct == pytest.approx(committed.sized.loss_ss_pct, abs=0.05)
    assert ours.sized.loss_tt_pct == pytest.approx(committed.sized.loss_tt_pct, abs=0.05)


def test_short_run_prints_each_step(short_run):
    folder, out = short_run
    steps = [line for line in out.splitlines() if line.startswith("size: step")]
    print("\n".join(steps))
    assert len(steps) == 2
    assert all("fingers, MS" in line and "loss" in line and "area" in line for line in steps)
    table = (folder / "doc" / "sizing_steps.rst").read_text()
    assert table.startswith(".. Generated by python -m ugmora.size")
    assert "chosen" in table and "over" in table
    points = [line for line in out.splitlines() if line.startswith("size: MS1 ") and " um in " in line]
    print("\n".join(points))
    assert len(points) == 3
    sweep = (folder / "doc" / "sizing_ms1.rst").read_text()
    assert "chosen" in sweep and "slow" in sweep
    assert (folder / "doc" / "sizing_ms1.png").read_bytes()[:4] == b"\x89PNG"
    report = (folder / "doc" / "sizing_report.rst").read_text()
    assert "Deep sleep / ungated" in report and "footer_share" in report


def test_committed_pages_match_the_resolved_set():
    print("size: the committed sweep marks the resolved set's MS1 as chosen")
    resolved = parameters.load(RESOLVED)
    rows = [line.split(",") for line in (REPO / "doc" / "sizing_ms1.csv").read_text().splitlines()
            if line and not line.startswith(("#", "model"))]
    chosen = [row for row in rows if row[-1] == "1"]
    assert len(chosen) == 1
    model, w_um, l_um, fingers = chosen[0][:4]
    assert (model, float(w_um), float(l_um), int(fingers)) == (
        resolved.ms1.model, resolved.ms1.w_um, resolved.ms1.l_um, resolved.ms1.fingers)


def test_illegal_count_is_refused(tmp_path):
    print("size: a count the generator does not draw")
    done = subprocess.run([sys.executable, "-m", "ugmora.size", str(REPO / "params" / "ugm_tmfooter_hv_1.toml"),
                           "--counts", "6", "--folder", str(tmp_path)], cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1
    assert "the generator does not draw 6 fingers" in done.stderr
