"""Latch array netlist, footer places and routed block"""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ugmora import block, kit, standby, vvss
from ugmora.params import load

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"
PARAMS = REPO / "params" / "ugm_latch_array.toml"
RESULTS = REPO / "build" / "block" / "results" / "ihp-sg13g2" / "ugm_latch_array" / "base"
FAULTS = REPO / "tests" / "faults"
KIT_LIBERTY = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
PROJECT_LIBERTY = REPO / "lib" / "ugmora_tt_1p20V_25C.lib"


@pytest.fixture(scope="module")
def array():
    return block.read(PARAMS)


def test_default_array(array):
    print("block: the default parameter set")
    assert (array.words, array.bits, array.sections, array.section_bits) == (16, 8, 4, 2)
    assert [(one.name, one.section, one.row % 2) for one in array.footers] == [
        (f"footer_{number}", number, 0) for number in range(4)]


@pytest.mark.parametrize("case, message", [
    ("odd_row.toml", r"row 13 is odd: a footer's lower edge must be on an even row line"),
    ("section_over.toml", r"holds 34 bit cells, over the 32 its footer serves"),
    ("column_off_grid.toml", r"site: 100.5 is off the site grid"),
    ("column_outside.toml", r"a section of 38 sites at site 172 reaches outside the core's 209 sites"),
    ("footer_past_core.toml", r"a footer on row 18 leaves no room for 8 word rows below it and 8 above it"),
    ("footer_too_low.toml", r"a footer on row 6 leaves no room for 8 word rows below it"),
    ("sections_overlap.toml", r"the sections of footer_0 and footer_1 overlap"),
    ("footers_too_few.toml", r"2 footer places for 4 sections"),
    ("kit_nokit.toml", r"'nokit' is not the kit of this project"),
    ("core_off_sites.toml", r"is not whole 0.48 um sites"),
    ("bits_uneven.toml", r"7 bits do not split into sections of 2 bit slices"),
    ("missing_key.toml", r"read_stage: missing"),
    ("width_text.toml", r"bit_cell_sites: '9' is not a whole number"),
    ("slice_narrow.toml", r"a slice of 8 sites is narrower than the bit cell's 9"),
    ("slice_no_read_stage.toml", r"a slice of 14 sites cannot hold the bit cell's 9, 2 free sites and the read "
                                 r"stage's 4"),
    ("garbled.toml", r"not valid TOML"),
    ("absent.toml", r"no such parameter file"),
    ("mode_groups_two.toml", r"mode_groups: 2 is refused: every word line reaches every section, so a section "
                             r"cannot take a mode of its own, and each mode group would need word lines of its own"),
])
def test_bad_parameter_set_fails(case, message):
    print(f"block: parameter case {case}")
    with pytest.raises(block.BlockError, match=message):
        block.read(CASES / case)


@pytest.mark.parametrize("old, new", [
    ("site = 140\n", "site = 171\n"),
    ("site = 60\n", "site = 58\n"),
    ("rows = [12]", "rows = [16]"),
    ("rows = [12]", "rows = [8]"),
    ("slice_sites = 19", "slice_sites = 15"),
])
def test_limits_are_inclusive(old, new, tmp_path):
    print(f"block: {new.strip()} just inside its limit")
    path = tmp_path / "edge.toml"
    path.write_text(PARAMS.read_text().replace(old, new, 1))
    assert len(block.read(path).footers) == 4


@pytest.mark.parametrize("value, passes", [("1", True), ("0", False), ("2", False), ("1.0", False), ('"1"', False),
                                           ("true", False)])
def test_one_mode_group(value, passes, tmp_path):
    print(f"block: mode_groups = {value}")
    path = tmp_path / "groups.toml"
    path.write_text(PARAMS.read_text().replace("section_bits = 2", f"mode_groups = {value}\nsection_bits = 2", 1))
    if passes:
        assert block.read(path).words == 16
    else:
        with pytest.raises(block.BlockError, match="mode_groups: .* is refused: every word line reaches every section"):
            block.read(path)


def test_sections_are_placed_around_their_footers(array):
    print("block: each section's 32 bit cells sit in its footer's columns, half below and half above")
    places = array.places()
    assert len(places) == 4 + 128 + 128
    for footer in array.footers:
        spots = {(site, row) for name, master, site, row in places
                 if master == array.bit_cell and footer.site <= site < footer.site + array.section_sites}
        rows = list(range(footer.row - 8, footer.row)) + list(range(footer.row + 2, footer.row + 10))
        assert spots == {(footer.site + slice_ * 19, row) for slice_ in (0, 1) for row in rows}


def test_read_stages_sit_beside_their_bit_cells(array):
    print("block: each read stage is fixed in its bit cell's row, two sites to the right of it")
    spots = {name: (master, site, row) for name, master, site, row in array.places()}
    reads = [name for name in spots if name.startswith("read_")]
    assert len(reads) == 128
    for name in reads:
        master, site, row = spots[name]
        _, bit_site, bit_row = spots["bit_" + name[5:]]
        assert (master, site, row) == (array.read_stage, bit_site + 9 + 2, bit_row), name
        assert site + array.read_stage_sites <= bit_site + array.slice_sites, name


def test_netlist_loads_each_q_with_one_read_stage(array):
    print("block: every Q of the written netlist reaches one read stage and nothing else")
    text = block.verilog(array)
    bits = re.findall(r"^\s*ugm_latbit_1 (\S+) \(.*\.Q\((q_\d+\[\d+\])\)", text, re.M)
    assert len(bits) == 128
    for name, net in bits:
        uses = re.findall(rf"\.\w+\({re.escape(net)}\)", text)
        stage = re.search(rf"^\s*sg13g2_nand2_1 read_{name[4:]} \(\.A\({re.escape(net)}\), \.B\(rsel\[\d+\]\)", text, re.M)
        assert len(uses) == 2 and stage, name


def test_netlist_sections(array):
    print("block: each switched ground joins one footer and 32 bit cells")
    text = block.verilog(array)
    for section in range(array.sections):
        assert len(re.findall(rf"\.VVSS\(vvss_{section}\)", text)) == 33


RESOLVED = REPO / "params" / "resolved" / "ugm_tmfooter_hv_1.toml"


def sized_footer(tmp_path, k_max, cell="ugm_tmfooter_hv_1", sized=True):
    """A copy of the resolved footer set with another largest K, cell name or no [sized] table."""
    text = RESOLVED.read_text()
    text = re.sub(r"^k_max = \d+$", f"k_max = {k_max}", text, flags=re.M)
    text = text.replace('cell = "ugm_tmfooter_hv_1"', f'cell = "{cell}"')
    if not sized:
        text = text.split("[sized]")[0]
    path = tmp_path / "footer.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("k_max, passes", [(2, True), (3, True), (1, False)])
def test_section_within_the_footers_k(tmp_path, k_max, passes):
    print(f"block: 2 bit slices a section on a footer sized for at most {k_max} switching at once")
    footer = sized_footer(tmp_path, k_max)
    if passes:
        assert block.read(PARAMS, footer).section_bits == 2
    else:
        with pytest.raises(block.BlockError, match="switches 2 cells on one footer at once, over the 1"):
            block.read(PARAMS, footer)


def test_footer_set_without_sizes_fails(tmp_path):
    print("block: a footer set with no [sized] table, of another cell, or absent")
    with pytest.raises(block.BlockError, match="has no \\[sized\\] table"):
        block.read(PARAMS, sized_footer(tmp_path, 2, sized=False))
    with pytest.raises(block.BlockError, match="sizes ugm_other_1, not the block's footer"):
        block.read(PARAMS, sized_footer(tmp_path, 2, cell="ugm_other_1"))
    with pytest.raises(block.BlockError, match="no such parameter file"):
        block.read(PARAMS, tmp_path / "absent.toml")


def test_committed_footer_set_allows_the_blocks_k(array):
    print("block: the committed resolved set allows the block's two bit slices a section")
    assert block.read(PARAMS, RESOLVED).section_bits == array.section_bits


def test_committed_files_are_generated(array, tmp_path):
    print("block: block/ holds what the generator writes")
    for path in block.write(array, tmp_path):
        assert path.read_text() == (REPO / "block" / path.name).read_text(), path.name


# the written netlist mapped to kit cells

def map_to_kit(source, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys must be on the path to map the block's netlist to kit cells")
    mapped = folder / "mapped.v"
    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {KIT_LIBERTY}",
        f"read_liberty -lib {PROJECT_LIBERTY}",
        f"read_verilog {source}",
        "synth -top ugm_latch_array",
        f"dfflibmap -liberty {KIT_LIBERTY}",
        f"abc -liberty {KIT_LIBERTY}",
        "opt_clean",
        f"write_verilog -noattr {mapped}",
        ""]))
    print(f"block: mapping {source.name} to kit cells with Yosys", flush=True)
    done = subprocess.run([yosys, "-q", "-l", str(folder / "yosys.log"), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return mapped


def mapped_standby(generator, folder):
    """The standby check in every mode and change, on the netlist a block generator writes."""
    array = generator.read(PARAMS)
    source = folder / f"{array.design}.v"
    source.write_text(generator.verilog(array))
    netlist = standby.read_netlist(map_to_kit(source, folder))
    cells = standby.read_cells([KIT_LIBERTY, PROJECT_LIBERTY])
    return standby.check_modes(netlist, cells)


def test_mapped_netlist_in_standby(tmp_path):
    print("block: standby check of the written netlist mapped to kit cells")
    result = mapped_standby(block, tmp_path)
    assert (result.bit_cells, result.read_stages, result.footers) == (128, 128, 4)
    assert not result.failures, result.failures


def test_mapping_without_yosys_fails(monkeypatch, tmp_path):
    print("block: mapping with no yosys on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys must be on the path"):
        map_to_kit(tmp_path / "ugm_latch_array.v", tmp_path)


def patched_block(name, folder):
    """ugmora/block.py with a planted patch applied to a copy, loaded as a module."""
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")

    # apply the patch to a copy
    copy = folder / "copy"
    (copy / "ugmora").mkdir(parents=True)
    shutil.copy(REPO / "ugmora" / "block.py", copy / "ugmora" / "block.py")
    done = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert (copy / "ugmora" / "block.py").read_text() != (REPO / "ugmora" / "block.py").read_text()

    # load the copy
    spec = importlib.util.spec_from_file_location(f"block_with_{name}", copy / "ugmora" / "block.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    return patched


def test_mapped_netlist_with_word_lines_high_in_drowsy_fails(tmp_path):
    print("block: the planted word_lines_high_in_drowsy patch on a copy of ugmora/block.py")
    patched = patched_block("word_lines_high_in_drowsy", tmp_path)

    # expect GATE = 1 in drowsy and GATE = X as SLEEP rises into drowsy, on every bit cell
    result = mapped_standby(patched, tmp_path)
    high = [failure for failure in result.failures
            if re.fullmatch(r"bit_w(\d+)_b\d+: GATE \(net gate\[\1\]\) is 1 in drowsy, not 0", failure)]
    moving = [failure for failure in result.failures
              if re.fullmatch(r"bit_w(\d+)_b\d+: GATE \(net gate\[\1\]\) is X in active to drowsy and back, "
                              r"CLK high, not 0", failure)]
    print(f"block: {len(high)} of {len(result.failures)} failures are GATE = 1 in drowsy, {len(moving)} "
          "GATE = X as SLEEP changes")
    assert len(high) == len(moving) == 128
    assert high + moving == result.failures


def test_mapped_netlist_with_word_lines_high_in_active_fails(tmp_path):
    print("block: the planted word_lines_high_in_active patch on a copy of ugmora/block.py")
    patched = patched_block("word_lines_high_in_active", tmp_path)

    # expect GATE = X in active mode with CLK high on every bit cell, and nothing else
    result = mapped_standby(patched, tmp_path)
    wrong = [failure for failure in result.failures
             if re.fullmatch(r"bit_w(\d+)_b\d+: GATE \(net gate\[\1\]\) is X in active, CLK high, not 0", failure)]
    print(f"block: {len(wrong)} of {len(result.failures)} failures are GATE = X in active mode with CLK high")
    assert len(wrong) == 128
    assert wrong == result.failures


# the routed block, built by make block before the unit tests run

def test_routed_netlist_in_standby():
    print("block: standby check of the routed netlist")
    cells = standby.read_cells([KIT_LIBERTY, PROJECT_LIBERTY])
    result = standby.check_modes(standby.read_netlist(RESULTS / "6_final.v"), cells)
    assert (result.bit_cells, result.read_stages, result.footers) == (128, 128, 4)
    assert not result.failures, result.failures


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: OpenRCX's ihp-sg13g2 rules give every via the "
                   "specification's largest resistance (20 ohm against 9 typical) and do not scale wire "
                   "resistance with the VVSS rule's double width, so the extraction is about 2.2 times "
                   "the hand calculation")
def test_routed_vvss_resistance_against_hand_calculation():
    print("block: each VVSS net's extracted resistance against the hand calculation")
    spef = vvss.read_spef(RESULTS / "6_final.spef")
    design = vvss.read_def(RESULTS / "6_final.def")
    tech = vvss.read_tech(vvss.tech_lef())
    rows = [vvss.net_row(spef, design, tech, name) for name in vvss.vvss_nets(spef)]
    assert len(rows) == 4
    assert all(row.in_band for row in rows), [(row.net, round(row.ratio, 3)) for row in rows]


def test_delay_loss_bench_takes_the_blocks_worst_figures(array):
    print("block: the delay_loss bench's K, VVSS wire and Q wire against the routed block")
    from ugmora.bench import delay
    spef = vvss.read_spef(RESULTS / "6_final.spef")
    design = vvss.read_def(RESULTS / "6_final.def")
    tech = vvss.read_tech(vvss.tech_lef())
    rows = [vvss.net_row(spef, design, tech, name) for name in vvss.vvss_nets(spef)]
    q_nets = [net for net in spef.nets.values()
              if any(connection.cell == "ugm_latbit_1" and connection.direction == "O"
                     and connection.node.endswith(spef.delimiter + "Q") for connection in net.connections)]
    wire = delay.section_wire()
    far = max(row.farthest_ohms for row in rows)
    per_um = max(row.femtofarads_per_um for row in rows)
    q_wire = max(net.total_farads for net in q_nets) * 1e15
    print(f"block: K {array.section_bits}, far bit {far:.1f} ohm, {per_um:.4f} fF/um, Q wire {q_wire:.2f} fF "
          f"over {len(q_nets)} Q nets; bench K {delay.K}, wire {wire.ohm - wire.link_ohm:.1f} ohm, "
          f"{wire.ff_per_um} fF/um, Q wire {delay.Q_WIRE_FF} fF")
    assert len(q_nets) == 128
    assert delay.K == array.section_bits
    assert wire.ohm - wire.link_ohm >= far - 0.05
    assert wire.ff_per_um >= per_um - 5e-5
    assert delay.Q_WIRE_FF >= q_wire - 0.005


def slow_corner(sdc, d_slew_min=None):
    libs = [Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
            REPO / "lib" / "ugmora_ss_1p08V_125C.lib"]
    if d_slew_min is None:
        d_slew_min = str(load(RESOLVED).sized.d_slew_min_ns)
    environment = {**os.environ, "UGM_ODB": str(RESULTS / "6_final.odb"), "UGM_SDC": str(sdc),
                   "UGM_SPEF": str(RESULTS / "6_final.spef"), "UGM_LIBS": " ".join(map(str, libs)),
                   "UGM_D_SLEW_MIN": d_slew_min}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(REPO / "block" / "timing_ss.tcl")],
                          env=environment, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_slow_corner_report_meets_timing():
    print("block: slow-corner timing of the routed block")
    code, output = slow_corner(RESULTS / "6_final.sdc")
    assert code == 0 and "timing_ss: worst setup slack" in output, output[-2000:]


def least_d_slew(output):
    found = re.search(r"timing_ss: least D slew of 128 bit cells ([\d.]+) ns", output)
    assert found, output[-2000:]
    return float(found.group(1))


def test_slow_corner_report_fails_on_a_fast_d():
    print("block: the bit cells' D slews against a floor just past the least of them, and a floor just under it")
    code, output = slow_corner(RESULTS / "6_final.sdc")
    least = least_d_slew(output)
    floor = load(RESOLVED).sized.d_slew_min_ns
    print(f"block: least D slew {least:.3f} ns, floor {floor} ns")
    assert floor <= least < 2.5074, "the least D slew is not a slew of the kit's grid range in ns"
    code, output = slow_corner(RESULTS / "6_final.sdc", f"{least + 0.002:.3f}")
    assert code != 0 and "D slew is under the floor" in output, output[-2000:]
    code, output = slow_corner(RESULTS / "6_final.sdc", f"{least - 0.002:.3f}")
    assert code == 0, output[-2000:]


@pytest.mark.parametrize("floor", ["", "fast", "0"])
def test_slow_corner_report_fails_on_a_bad_floor(floor):
    print(f"block: the slow-corner report with the D slew floor '{floor}'")
    code, output = slow_corner(RESULTS / "6_final.sdc", floor)
    assert code != 0 and "not a positive number of ns" in output, output[-2000:]


def test_slow_corner_report_fails_on_negative_slack(tmp_path):
    print("block: the same report with a 1 ns clock")
    sdc = tmp_path / "fast.sdc"
    text = (RESULTS / "6_final.sdc").read_text()
    assert "-period 10.0000" in text
    sdc.write_text(text.replace("-period 10.0000", "-period 1.0000"))
    code, output = slow_corner(sdc)
    assert code != 0 and "timing_ss: negative slack at ss" in output


def test_slow_corner_report_fails_on_a_fanout_violation(tmp_path):
    print("block: the same report with a fanout limit of 4")
    sdc = tmp_path / "fanout.sdc"
    sdc.write_text((RESULTS / "6_final.sdc").read_text() + "\nset_max_fanout 4 [current_design]\n")
    code, output = slow_corner(sdc)
    assert code != 0 and "timing_ss: slew, capacitance or fanout limit violated at ss" in output
