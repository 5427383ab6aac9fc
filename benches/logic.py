#!/usr/bin/env python3
"""logic bench: the RTL's cocotb suite and its synthesis."""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
RTL = ["wacmd_sync2.sv", "wacmd_rst_sync.sv", "wacmd_cdc.sv", "wacmd_regs.sv", "wacmd_seq.sv",
       "wacmd_logic.sv"]
SIM_TIMEOUT = 1200        # s, the whole cocotb suite
SYNTH_TIMEOUT = 300       # s
LATCH_CELLS = ("dlxtn", "dlxtp", "dlxbn", "dlxbp", "dlrtn", "dlrtp", "dlrbn", "dlrbp",
               "dlclkp", "inputisolatch", "$_DLATCH", "$dlatch")
# Listed misses: a case that fails for a recorded cause stays in the suite. Each names the
# failure message it must give (a regular expression from its start) and the cause; a listed
# case that fails with any other message, or passes, counts in failures. Each listed miss
# counts in misses, which its own row judges (logic_misses), never in failures.
MISSES = {
    "test_model_release_phase": (
        r"review R29's bound: ",
        "the release's first pulse is a lag of up to a ring cycle plus clock-to-DIV plus "
        "RSTB's lag after REFD (DIV's first edge one whole count after the first shadow "
        "crossing after RSTB, as the architecture's release gives it), so some phases exceed "
        "a ring cycle by up to that much; no pulse exceeds that bound (the case's own check)"),
}
# values the suite logs as "value: NAME = X", summed into one figure each
SUMS = {"locked_off_cycles": ("locked_off_cycles_reset", "locked_off_cycles_chain")}


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def tests(work):
    """The suite in a child process with a time-out: [(name, ok, message)], figure lines."""
    cmd = [sys.executable, os.path.join(ROOT, "tests", "logic", "run.py"),
           "--out", os.path.join(work, "cocotb")]
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"the cocotb suite ran past its {SIM_TIMEOUT} s time-out")
    with open(os.path.join(work, "cocotb.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    rows = re.findall(r"^# (pass|FAIL) (\S+?)(?:: (.*))?$", r.stdout, re.M)
    m = re.search(r"^tests = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not m or int(m.group(1)) != len(rows) or not rows:
        fail(f"the cocotb suite did not run (see {work}/cocotb.log):\n{r.stderr[-2000:]}")
    log = os.path.join(work, "cocotb", "sim.log")
    text = open(log).read() if os.path.exists(log) else ""
    figures = re.findall(r"figure: (.*)$", text, re.M)
    values = {}
    for name, v in re.findall(r"value: (\w+) = (\S+)$", text, re.M):
        if name in values:
            fail(f"the suite logged {name} twice (see {log})")
        values[name] = float(v)
    return [(name, ok == "pass", msg) for ok, name, msg in rows], figures, values


def judge(rows):
    """Each case as pass, miss (listed, failing as listed) or FAIL, with its note."""
    out = []
    for name, ok, msg in rows:
        listed = MISSES.get(name)
        if listed is None:
            out.append((name, "pass" if ok else "FAIL", msg))
        elif ok:
            out.append((name, "FAIL", "listed as a miss but passes: take it off the list"))
        elif re.match(listed[0], msg):
            out.append((name, "miss", f"{listed[1]}: {msg}"))
        else:
            out.append((name, "FAIL", f"listed as a miss, but fails otherwise: {msg}"))
    return out


def synth(work):
    """Yosys: (cells, area um2) at tt; fails on a synthesis error or a latch."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not os.path.exists(lib):
        fail(f"no Liberty file {lib}")
    srcs = " ".join(os.path.join(ROOT, "rtl", f) for f in RTL)
    script = "; ".join([
        f"read_liberty -lib {lib}",
        f"read_slang {srcs} --top wacmd_logic",
        "synth -top wacmd_logic",
        "select -assert-none t:$dlatch t:$_DLATCH_*",
        f"dfflibmap -liberty {lib} -dont_use *lpflow*",
        f"abc -liberty {lib} -dont_use *lpflow*",
        "opt_clean",
        "check -assert",
        f"tee -o {os.path.join(work, 'synth_stat.txt')} stat -liberty {lib}",
        f"write_verilog -noattr {os.path.join(work, 'wacmd_logic_synth.v')}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        r = subprocess.run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-p", script],
                           cwd=work, capture_output=True, text=True, timeout=SYNTH_TIMEOUT,
                           env=env)
    except subprocess.TimeoutExpired:
        fail(f"Yosys ran past its {SYNTH_TIMEOUT} s time-out")
    if r.returncode != 0:
        fail(f"synthesis failed (see {work}/yosys.log):\n{(r.stdout + r.stderr)[-2000:]}")
    stat = open(os.path.join(work, "synth_stat.txt")).read()
    latches = [c for c in LATCH_CELLS if c in stat]
    if latches:
        fail(f"the netlist holds latches: {latches}")
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", stat, re.M)
    area = re.search(r"Chip area for module '\\?wacmd_logic':\s*([\d.]+)", stat)
    if not cells or not area:
        fail(f"no cell count or area in {work}/synth_stat.txt")
    return int(cells.group(1)), float(area.group(1))


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    n_cells, area = synth(work)
    rows, figures, values = tests(work)
    verdicts = judge(rows)
    for name, how, msg in verdicts:
        print(f"# {how} {name}" + (f": {msg}" if msg else ""))
    for f in figures:
        print(f"# {f}")
    print(f"tests = {len(rows)}")
    print(f"failures = {sum(how == 'FAIL' for _, how, _ in verdicts)}")
    print(f"misses = {sum(how == 'miss' for _, how, _ in verdicts)}")
    for name, v in sorted(values.items()):
        print(f"{name} = {v:g}")
    for name, parts in SUMS.items():
        lost = [p for p in parts if p not in values]
        if lost:
            print(f"# {name} not measured: the suite logged no {', '.join(lost)}")
        else:
            print(f"{name} = {sum(values[p] for p in parts):g}")
    print(f"synth_cells = {n_cells}")
    print(f"synth_area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
