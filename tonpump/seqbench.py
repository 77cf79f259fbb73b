"""The sequencer's cocotb bench (benches/seq_tb.py) on Icarus, on the RTL or on a gate netlist.

    python3 -m tonpump.seqbench [--netlist FILE.v] [--figure NAME] [--out DIR]

Prints each failed test's name, then `NAME = count of failed tests` (default NAME: failures). Exits non-zero,
with no figure, when the bench could not run: no simulator, a compile error, a missing file, a test not run.
"""

from __future__ import annotations

import argparse
import ast
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_tb.py"
RTL = ROOT / "rtl" / "tonpump_seq.sv"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TOP = "tonpump_seq"
SEED = 20261223


class CouldNotRun(Exception):
    pass


def bench_cases(path: pathlib.Path = BENCH) -> list[str]:
    """Names of the functions decorated with cocotb.test, in order."""
    try:
        tree = ast.parse(path.read_text())
    except SyntaxError as error:
        raise CouldNotRun(f"{path} does not parse: {error}") from error
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def failed_cases(results: pathlib.Path, expected: list[str]) -> list[str]:
    """The failed cases in cocotb's results file; every expected case must have run."""
    if not results.is_file():
        raise CouldNotRun(f"no results file {results}: the simulation ended abnormally")
    ran, failed = [], []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name", "")
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    missing = [name for name in expected if name not in ran]
    if not ran or missing:
        raise CouldNotRun(f"cases not run: {', '.join(missing) or 'all'}")
    return failed


def sources(netlist: pathlib.Path | None, build: pathlib.Path) -> list[pathlib.Path]:
    """The RTL, or the netlist with the kit's cell models and their primitives."""
    if netlist is None:
        if not RTL.is_file():
            raise CouldNotRun(f"missing {RTL}")
        return [RTL]
    if not netlist.is_file():
        raise CouldNotRun(f"missing netlist {netlist}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CouldNotRun("PDK_ROOT is not set: no cell models for the gate netlist")
    folder = pathlib.Path(pdk) / CELLS
    cells, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise CouldNotRun(f"missing cell models {path}")
    # Icarus 13 stops at the models' `ifnone` edge-sensitive paths ("sorry: ... not supported"). Every delay
    # in them is 0, so a copy without those paths simulates the same cells.
    text, dropped = re.subn(r"\bifnone\s+\([^;]*;", "", cells.read_text())
    build.mkdir(parents=True, exist_ok=True)
    copy = build / "sg13g2_stdcell_icarus.v"
    copy.write_text(f"// {cells}, its {dropped} ifnone paths dropped for Icarus\n" + text)
    return [netlist, copy, primitives]


def run(netlist: pathlib.Path | None, out: pathlib.Path) -> list[str]:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CouldNotRun(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CouldNotRun(f"cocotb is not installed ({error}): python3 -m pip install cocotb") from error
    if not BENCH.is_file():
        raise CouldNotRun(f"missing {BENCH}")
    expected = bench_cases()
    if not expected:
        raise CouldNotRun(f"no cocotb test in {BENCH}")
    view = "rtl" if netlist is None else "gates"
    files = sources(netlist, out / f"{view}_build")
    out.mkdir(parents=True, exist_ok=True)

    # the simulator's Python imports the bench and the model from these, through PYTHONPATH
    for path in (str(ROOT), str(BENCH.parent)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # cocotb's runner judges and exits by itself under pytest: this command judges
    os.environ.pop("PYTEST_CURRENT_TEST", None)

    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=out / f"{view}_build",
                     always=True, timescale=("1ns", "1ps"), log_file=out / f"{view}_build.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise CouldNotRun(f"Icarus could not compile {' '.join(map(str, files))} "
                          f"(see {out / f'{view}_build.log'})") from error
    results = (out / f"{view}_test" / "results.xml").resolve()
    try:
        runner.test(test_module="seq_tb", hdl_toplevel=TOP, build_dir=out / f"{view}_build",
                    test_dir=out / f"{view}_test", results_xml=str(results), seed=SEED,
                    extra_env={"TONPUMP_SEQ_VIEW": view}, log_file=out / f"{view}_test.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise CouldNotRun(f"the simulation stopped ({error}; see {out / f'{view}_test.log'})") from error
    return failed_cases(results, expected)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tonpump.seqbench", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=pathlib.Path, help="a gate netlist of module tonpump_seq")
    parser.add_argument("--figure", default="failures", help="the printed figure's name")
    parser.add_argument("--out", type=pathlib.Path, help="build and test folders (default $SIGNOFF_DIR, "
                                                         "else build/seqbench)")
    args = parser.parse_args(argv)
    out = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench")
    netlist = args.netlist.resolve() if args.netlist else None
    start = time.monotonic()
    try:
        failed = run(netlist, out.resolve())
    except CouldNotRun as error:
        print(f"seqbench: could not run: {error}", file=sys.stderr)
        return 2
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seqbench: {len(bench_cases())} cases on {netlist or RTL}, {time.monotonic() - start:.1f} s wall, "
          f"{child.ru_utime + child.ru_stime:.1f} s CPU in Icarus", file=sys.stderr)
    for name in failed:
        print(f"failed: {name}")
    print(f"{args.figure} = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
