"""Power report of the enable pair in OpenSTA"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
LIBRARY = REPO / "lib" / "ugmora_tt_1p20V_25C.lib"

NETLIST = """module top (D, G, GN, Q);
  input D, G, GN;
  output Q;
  wire vvss;
  ugm_latbit_1 u0 (.D(D), .GATE(G), .GATE_N(GN), .Q(Q), .VVSS(vvss));
endmodule
"""

# one report for each set of toggling enable pins; Q toggles at the enable's rate, D stays put
SCRIPT = """read_liberty {library}
read_verilog top.v
link_design top
create_clock -name clk -period 10
set_power_activity -input_ports D -activity 0 -duty 0.5
set_power_activity -pins [get_pins u0/Q] -activity 0.2 -duty 0.5
foreach case {{G GN both}} {{
  set_power_activity -input_ports G -activity [expr {{$case ne "GN" ? 0.2 : 0}}] -duty 0.5
  set_power_activity -input_ports GN -activity [expr {{$case ne "G" ? 0.2 : 0}}] -duty 0.5
  puts "case $case"
  report_power -instances [get_cells u0] -digits 6
}}
"""
ROW = re.compile(r"^\s*(\S+)\s+\S+\s+\S+\s+\S+\s+u0\s*$")


def internal_power(library, folder, script=SCRIPT):
    """Internal power of the bit in watts with GATE, GATE_N and both toggling."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on the path"
    folder = Path(folder)
    (folder / "top.v").write_text(NETLIST)
    (folder / "power.tcl").write_text(script.format(library=library))
    result = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    powers, case = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            case = line.split()[1]
        match = ROW.match(line)
        if match and case:
            powers[case] = float(match.group(1))
    assert set(powers) == {"G", "GN", "both"}, f"unparsed report:\n{result.stdout}"
    return powers


def planted_copy(folder, change):
    """A copy of the typical library with one change, which must be a real one."""
    text = LIBRARY.read_text()
    planted = change(text)
    assert planted != text
    path = Path(folder) / "planted.lib"
    path.write_text(planted)
    return path


STILL = SCRIPT.replace("-pins [get_pins u0/Q] -activity 0.2", "-pins [get_pins u0/Q] -activity 0")


def test_pair_energy_is_counted_once(tmp_path):
    print("power: the bit's internal power with GATE, GATE_N and both toggling, with Q toggling and still")
    powers = internal_power(LIBRARY, tmp_path)
    (tmp_path / "still").mkdir()
    still = internal_power(LIBRARY, tmp_path / "still", STILL)
    print(f"power: Q toggling {powers}; Q still {still}")
    assert powers["G"] > 0
    assert powers["both"] == pytest.approx(powers["G"], rel=1e-6)
    assert still["both"] == pytest.approx(still["G"], rel=1e-6, abs=1e-18)

    # the pair's own energy is on GATE alone; Q's energy is on both arcs alike
    assert still["GN"] == 0
    assert powers["GN"] == pytest.approx(powers["G"] - still["G"], rel=1e-6)


def test_inflated_gate_n_arc_is_seen(tmp_path):
    print("power: a copy of the library whose GATE_N to Q energy is ten times its GATE to Q energy")

    def inflate(text):
        start = text.index('related_pin : "GATE_N";', text.index("internal_power", text.index("    pin (Q) {")))
        end = text.index("      internal_power", start) if "      internal_power" in text[start:] else len(text)
        block = re.sub(r'"([-0-9., e]+)"', lambda match: '"' + ", ".join(
            f"{10 * float(value):g}" for value in match.group(1).split(",")) + '"', text[start:end])
        return text[:start] + block + text[end:]

    powers = internal_power(planted_copy(tmp_path, inflate), tmp_path)
    print(f"power: {powers}")
    assert powers["both"] > 2 * powers["G"]


def test_pair_energy_on_both_pins_is_counted_twice(tmp_path):
    print("power: a copy of the library whose GATE_N carries GATE's energy too, with Q still")

    def copy_energy(text):
        gate = text[text.index("    pin (GATE) {"):]
        gate = gate[:gate.index("\n    }\n") + 7]
        energy = gate[gate.index("      internal_power () {"):gate.rindex("\n    }\n") + 1]
        end = text.index("\n    }\n", text.index("    pin (GATE_N) {"))
        return text[:end + 1] + energy + text[end + 1:]

    path = planted_copy(tmp_path, copy_energy)
    (tmp_path / "still").mkdir()
    powers = internal_power(path, tmp_path / "still", STILL)
    print(f"power: {powers}")
    assert powers["both"] == pytest.approx(2 * powers["G"], rel=1e-6)


def test_missing_library_fails(tmp_path):
    with pytest.raises(AssertionError):
        internal_power(tmp_path / "absent.lib", tmp_path)
