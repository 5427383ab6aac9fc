#!/usr/bin/env python3
"""cocotb runner for wacmd_logic on Icarus."""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
SEED = 20240611
MODULES = ["cocotb_logic", "cocotb_loop"]
RTL = ["wacmd_sync2.sv", "wacmd_rst_sync.sv", "wacmd_cdc.sv", "wacmd_regs.sv", "wacmd_seq.sv",
       "wacmd_logic.sv"]


def run(out, tests=None, windows=None, modules=None, rtl=None):
    """Build and run the suite in out; returns [(name, passed, message)]."""
    rtl = rtl or os.path.join(ROOT, "rtl")
    from cocotb_tools.runner import get_runner

    os.makedirs(out, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[os.path.join(rtl, f) for f in RTL],
                 hdl_toplevel="wacmd_logic", build_dir=os.path.join(out, "sim_build"),
                 timescale=("1ns", "1ps"), always=True,
                 log_file=os.path.join(out, "build.log"))
    env = {"PYTHONPATH": HERE + os.pathsep + os.environ.get("PYTHONPATH", ""),
           "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    if windows:
        env["WACMD_LOCK_WINDOWS"] = str(windows)
    xml = os.path.join(out, "results.xml")
    if os.path.exists(xml):
        os.remove(xml)
    runner.test(test_module=modules or MODULES, hdl_toplevel="wacmd_logic",
                build_dir=os.path.join(out, "sim_build"), test_dir=HERE, seed=SEED,
                testcase=tests, extra_env=env, results_xml=xml,
                log_file=os.path.join(out, "sim.log"))
    if not os.path.exists(xml):
        raise RuntimeError(f"the simulation wrote no results ({out}/sim.log)")
    rows = []
    seen = set()
    for case in ET.parse(xml).getroot().iter("testcase"):
        seen.add(case.get("name"))
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        msg = "" if bad is None else (bad.get("error_msg") or bad.get("message") or "failed")
        msg = msg.splitlines()[0] if msg else msg
        if case.find("skipped") is not None:
            if tests:
                continue                    # not selected
            bad, msg = True, "skipped"
        rows.append((case.get("name"), bad is None, msg))
    for name in declared(modules or MODULES):
        if name not in seen and (not tests or name in tests):
            rows.append((name, False, "not run"))
    return rows


def declared(modules):
    """The tests each module declares (a test that never ran counts as failed)."""
    names = []
    for m in modules:
        src = open(os.path.join(HERE, m + ".py")).read()
        names += re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", src)
    return names


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "logic"))
    ap.add_argument("--tests", default=None, help="comma-separated test names")
    ap.add_argument("--windows", type=int, default=None,
                    help="count windows of the coincident-edge lock test (default 10000)")
    ap.add_argument("--modules", default=None, help="comma-separated test modules")
    ap.add_argument("--rtl", default=None, help="RTL folder (default rtl/), for planted faults")
    a = ap.parse_args()
    rows = run(a.out, a.tests.split(",") if a.tests else None, a.windows,
               a.modules.split(",") if a.modules else None, a.rtl)
    for name, ok, msg in rows:
        print(f"# {'pass' if ok else 'FAIL'} {name}" + (f": {msg}" if msg else ""))
    print(f"tests = {len(rows)}")
    print(f"failures = {sum(not ok for _, ok, _ in rows)}")


if __name__ == "__main__":
    sys.exit(main())
