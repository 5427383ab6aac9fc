"""Loop job (make loop)"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POLL_S = 2.0


def follow(path, proc):
    """Print the lines that `path` gains while `proc` runs, then the rest."""
    pos = 0
    while True:
        done = proc.poll() is not None
        if os.path.isfile(path):
            with open(path) as f:
                f.seek(pos)
                chunk = f.read()
                pos = f.tell()
            if chunk:
                sys.stdout.write("".join(f"  {ln}\n" for ln in chunk.splitlines()))
                sys.stdout.flush()
        if done:
            return
        time.sleep(POLL_S)


def main():
    ap = argparse.ArgumentParser(description="the loop bench with its progress in view")
    ap.add_argument("--config", default="signoff/wacmd.toml")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="build/loop")
    ap.add_argument("--plot", default="doc/plots/loop_lock.png",
                    help="where the lock transient's plot is copied")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="ngspice runs at once (one thread each); default: the machine's cores")
    a = ap.parse_args()
    if a.jobs < 1:
        sys.exit(f"error: --jobs is {a.jobs}, not a positive whole number")
    if shutil.which("signoff") is None:
        sys.exit("error: signoff is not on PATH")
    os.chdir(ROOT)
    env = dict(os.environ, WACMD_NGSPICE_JOBS=str(a.jobs))
    cmd = ["signoff", "sim", a.config, "loop", "--corner", a.corner, "--out", a.out]
    print(f"{' '.join(cmd)}  ({a.jobs} ngspice runs at once)", flush=True)
    print("the bench's progress (fits, settle run, counts, closed runs, each with its CPU so "
          "far):", flush=True)
    t0 = time.time()
    # beside the run's folder, which signoff sim empties first
    log = a.out.rstrip("/") + ".log"
    os.makedirs(os.path.dirname(os.path.abspath(log)), exist_ok=True)
    bench_log = os.path.join(a.out, "spec", "loop", a.corner, "command.log")
    if os.path.isfile(bench_log):
        os.remove(bench_log)
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, env=env)
        follow(bench_log, proc)
    text = open(log).read()
    print(f"\nsignoff sim ended (exit {proc.returncode}) after {(time.time() - t0) / 60:.1f} "
          f"minutes; its log: {log}")
    failed = [ln for ln in text.splitlines()
              if "exited with" in ln or "timed out" in ln or ln.startswith("error")]
    bench = open(bench_log).read() if os.path.isfile(bench_log) else ""
    figs = [ln for ln in bench.splitlines() if re.match(r"^[A-Za-z0-9_]+ = \S+$", ln)]
    print("\nthe loop's figures:")
    for ln in figs:
        print(f"  {ln}")
    missed = [ln for ln in text.splitlines() if ln.startswith("row ") and " met" not in ln]
    print("\nrows missed or not measured:" if missed else "\nrows missed: none")
    for ln in missed:
        print(f"  {ln}")
    plot = os.path.join(a.out, "spec", "loop", a.corner, "loop_lock.png")
    if failed or proc.returncode not in (0, 1) or not figs:
        print("\nerror: the loop bench did not run to its end:", file=sys.stderr)
        for ln in failed or ["no figure was measured"]:
            print(f"  {ln}", file=sys.stderr)
        sys.exit(1)
    if not os.path.isfile(plot):
        sys.exit(f"error: the bench wrote no lock plot ({plot})")
    os.makedirs(os.path.dirname(a.plot), exist_ok=True)
    shutil.copyfile(plot, a.plot)
    print(f"\nlock transient: {a.plot}")


if __name__ == "__main__":
    main()
