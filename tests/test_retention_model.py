"""Retention through the footer's modes in the Verilog models"""

import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "tests" / "cases" / "verilog" / "retention_tb.v"
ONE_SIDED_BENCH = REPO / "tests" / "cases" / "verilog" / "one_sided_write_tb.v"
FOOTER = REPO / "cells" / "ugm_tmfooter_hv_1" / "ugm_tmfooter_hv_1.v"
LATCH = REPO / "cells" / "ugm_latbit_1" / "ugm_latbit_1.v"

BUG_HEADER = (
    "// Deliberate test bug: a copy of the footer model that drives VVSS to 0 in deep sleep,\n"
    "// written by tests/test_retention_model.py to show that the bench catches it.\n"
)


def simulate(sources, folder, bench=BENCH, prefix="retention:"):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on the path for the retention bench")

    # compile the models with the bench
    image = folder / f"{bench.stem}.vvp"
    command = [iverilog, "-g2012", "-o", str(image), *map(str, sources), str(bench)]
    print("retention: compiling", " ".join(Path(source).name for source in sources), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"iverilog failed:\n{result.stderr}"

    # run it
    print("retention: running vvp", flush=True)
    result = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, f"vvp failed:\n{result.stdout}{result.stderr}"
    lines = [line.strip() for line in result.stdout.splitlines() if line.startswith(prefix)]
    for line in lines:
        print(f"  {line}")
    return lines


def test_word_survives_drowsy_and_is_lost_in_deep_sleep(tmp_path):
    lines = simulate([FOOTER, LATCH], tmp_path)
    assert "retention: drowsy word a5" in lines
    assert "retention: deep sleep word xx" in lines
    assert "retention: rewrite word 3c" in lines
    assert lines[-1] == "retention: PASS"


def test_bench_catches_footer_that_keeps_data_in_deep_sleep(tmp_path):
    # drive 0 in deep sleep in a copy of the footer model
    source = FOOTER.read_text().splitlines(keepends=True)
    patched = [line.replace("1'bx", "1'b0") if line.rstrip().endswith("// deep sleep") else line
               for line in source]
    assert sum(old != new for old, new in zip(source, patched)) == 1, "no deep-sleep row to patch"
    footer = tmp_path / "ugm_tmfooter_hv_1_bug.v"
    footer.write_text(BUG_HEADER + "".join(patched))

    # the word kept with GATE, GATE_N and D all high shows that the deep-sleep levels do not write it
    lines = simulate([footer, LATCH], tmp_path)
    assert "retention: drowsy word a5" in lines
    assert "retention: deep sleep word 5a" in lines
    assert lines[-1] == "retention: FAIL"


def test_both_high_writes_only_a_low_d(tmp_path):
    print("retention: a stored 1 and a stored 0 with GATE and GATE_N both high")
    lines = simulate([FOOTER, LATCH], tmp_path, ONE_SIDED_BENCH, "one_sided:")

    # the write NMOS alone overpowers the keeper with D low, and loses to it with D high
    assert lines == [
        "one_sided: written 1 q 1",
        "one_sided: stored 1, both high, d 1 q 1",
        "one_sided: stored 1, both high, d 0 q x",
        "one_sided: stored 1, d 0, closed q 1",
        "one_sided: stored 1, d 0, both high q x",
        "one_sided: stored 1, d 0, gate x q x",
        "one_sided: written 0 q 0",
        "one_sided: stored 0, both high, d 0 q 0",
        "one_sided: stored 0, both high, d 1 q 0",
        "one_sided: stored 0, closed q 0",
    ]
