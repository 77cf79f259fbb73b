"""The sequencer's cocotb runner (tonpump/seqbench.py): its figure, its cases, and no figure when it can't run."""

from __future__ import annotations

import pathlib
import subprocess
import sys

import pytest

from tonpump import seqbench

ROOT = pathlib.Path(__file__).resolve().parent.parent

CASES = ["reset_no_x", "ready_after_32_cycles", "first_two_decisions_ignored", "missing_reference",
         "above_after_below", "pd_at_any_cycle", "code_change_after_ready", "clock_stopped",
         "regulation_every_code", "bank_joins_after_first_above", "bank_join_time_out", "bank_low_keeps_banken_low",
         "pd_clears_banken", "banken_follows_bank_after_ready"]


def runner(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tonpump.seqbench", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)


def results(path: pathlib.Path, cases: dict[str, str]) -> pathlib.Path:
    rows = []
    for name, outcome in cases.items():
        inner = {"pass": "", "failure": "<failure message='x'/>", "error": "<error message='x'/>"}[outcome]
        rows.append(f"<testcase name='{name}' classname='seq_tb'>{inner}</testcase>")
    path.write_text(f"<testsuites><testsuite name='all'>{''.join(rows)}</testsuite></testsuites>")
    return path


def test_bench_cases_in_order():
    assert seqbench.bench_cases() == CASES


def test_failed_cases_listed(tmp_path):
    outcome = {name: "pass" for name in CASES} | {"pd_at_any_cycle": "failure", "clock_stopped": "error"}
    assert seqbench.failed_cases(results(tmp_path / "r.xml", outcome), CASES) == ["pd_at_any_cycle",
                                                                                   "clock_stopped"]


def test_case_not_run_is_no_result(tmp_path):
    outcome = {name: "pass" for name in CASES[:-1]}
    with pytest.raises(seqbench.CouldNotRun):
        seqbench.failed_cases(results(tmp_path / "r.xml", outcome), CASES)
    with pytest.raises(seqbench.CouldNotRun):
        seqbench.failed_cases(tmp_path / "absent.xml", CASES)


def test_rtl_passes(tmp_path):
    run = runner("--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0"], run.stdout


def test_missing_netlist_gives_no_figure(tmp_path):
    run = runner("--netlist", str(tmp_path / "absent.v"), "--figure", "gate_failures", "--out", str(tmp_path))
    assert run.returncode != 0
    assert "gate_failures" not in run.stdout


def test_broken_netlist_gives_no_figure(tmp_path):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module tonpump_seq(input clk);\n  sg13g2_inv_1 u (.A(clk), .Y());\n  wire\nendmodule\n")
    run = runner("--netlist", str(netlist), "--out", str(tmp_path / "out"))
    assert run.returncode != 0
    assert "failures" not in run.stdout
