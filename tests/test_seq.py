"""The sequencer's RTL on Icarus, without cocotb: a code change after READY re-targets SEL."""

from __future__ import annotations

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_code_change_after_ready_moves_sel(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"
    out = tmp_path / "tb.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-o", str(out), str(ROOT / "rtl/tonpump_seq.sv"),
         str(ROOT / "tests/cases/seq_code_change_tb.sv")],
        check=True,
    )
    result = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "PASS" in lines, result.stdout
    assert not any(line.startswith("FAIL") for line in lines), result.stdout
