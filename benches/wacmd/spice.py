"""Run ngspice decks for a bench and read their results."""
import os
import re
import resource
import signal
import subprocess
import sys
import threading

import numpy as np


# ngspice runs at a time from one bench's threads: $WACMD_NGSPICE_JOBS when set (a machine
# shared with other benches), else as many as the bench starts
_JOBS = os.environ.get("WACMD_NGSPICE_JOBS", "")
if _JOBS and not (_JOBS.isdigit() and int(_JOBS) > 0):
    print(f"error: WACMD_NGSPICE_JOBS is {_JOBS!r}, not a positive whole number", file=sys.stderr)
    sys.exit(1)
_SLOTS = threading.BoundedSemaphore(int(_JOBS)) if _JOBS else None


class SimError(RuntimeError):
    """A simulation failed or a measurement found nothing."""


class NoOperatingPoint(SimError):
    """ngspice found no operating point (Newton, gmin and source stepping all failed)."""


def fail(msg):
    """Print a clear error and exit non-zero: no figure follows a failed measurement."""
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        fail(f"${name} is not set: run this bench through `signoff sim` or `signoff run`")
    return value


class Corner:
    """The corner a command bench runs at, from signoff's environment."""

    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.process = env("SIGNOFF_PROCESS")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = env("SIGNOFF_DIR")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                fail(f"{path} is missing")
        os.makedirs(self.dir, exist_ok=True)


_ERR = re.compile(r"(^|\s)(error|fatal|singular matrix|timestep too small|"
                  r"could not find|no such vector|unknown subckt|aborted)", re.I)
_IGNORE = re.compile(r"(warning|no error|error\s*=\s*0)", re.I)


def run(corner, name, body, vectors=(), timeout_s=3600, options="method=trap", control=None,
        save=None, optran=True):
    """Write deck NAME.sp in the corner's folder and run it in ngspice, one thread.

    body holds the circuit and the analysis lines (e.g. '.tran ...'); the header, the cells and a
    control block are added here. vectors are written with wrdata into NAME.dat, one shared time
    (or frequency) column first, and returned as a dict of numpy arrays keyed by vector name
    plus 'x' for the scale. Raises SimError when ngspice reports an error or writes no data.
    control, when given, is a list of .control lines that replaces the default 'run' and
    'wrdata' (for loops of alterparam/reset/tran); it may write its own files in the folder,
    and vectors should then be empty.
    save, when given, is the list of vectors ngspice keeps (.save): the rest are not stored at
    each time point, which costs CPU on a large deck and changes no value.
    optran False turns off ngspice's last resort for an operating point that Newton, gmin and
    source stepping all miss (a transient of 10 us from zero, which on a whole PLL runs for
    hours): the run then fails at once with NoOperatingPoint.
    """
    deck = os.path.join(corner.dir, f"{name}.sp")
    data = os.path.join(corner.dir, f"{name}.dat")
    log = os.path.join(corner.dir, f"{name}.log")
    if os.path.exists(data):
        os.remove(data)
    vec = " ".join(vectors)
    text = [f"* wacmd bench deck {name} at {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".options {options}" if options else "",
            body,
            f".save {' '.join(save)}" if save else "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "" if optran else "optran 1 1 1 0 0 0",
            *(control if control is not None else
              ["run", f"wrdata {data} {vec}" if vec else ""]),
            ".endc",
            ".end", ""]
    with open(deck, "w") as f:
        f.write("\n".join(text))
    if _SLOTS is None:
        return _run(corner, name, deck, data, log, vec, timeout_s)
    with _SLOTS:
        return _run(corner, name, deck, data, log, vec, timeout_s)


def _run(corner, name, deck, data, log, vec, timeout_s):
    """ngspice on the written deck, its checks, and its data."""
    # the time-out counts ngspice's own CPU seconds (RLIMIT_CPU, set on the child once it runs:
    # no preexec_fn, which is unsafe in the benches' threads), so that a run's fate does not hang
    # on how loaded the machine is; four times as much wall time is the backstop
    proc = subprocess.Popen(["ngspice", "-b", deck], cwd=corner.dir, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    try:
        resource.prlimit(proc.pid, resource.RLIMIT_CPU, (int(timeout_s), int(timeout_s) + 5))
    except ProcessLookupError:
        pass
    try:
        out, err = proc.communicate(timeout=4 * timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        raise SimError(f"ngspice timed out on {name} after {4 * timeout_s} s of wall time")
    p = subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
    if p.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SimError(f"ngspice timed out on {name} after {timeout_s} s of CPU")
    with open(log, "w") as f:
        f.write(p.stdout + "\n" + p.stderr)
    bad = [ln for ln in (p.stdout + "\n" + p.stderr).splitlines()
           if _ERR.search(ln) and not _IGNORE.search(ln)]
    if "operating point could not be simulated" in p.stdout + p.stderr:
        raise NoOperatingPoint(f"ngspice found no operating point for {name} (see {log})")
    if p.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {name} (see {log}): " + "; ".join(bad[:3]))
    if not vec:
        return {}
    if not os.path.isfile(data):
        raise SimError(f"ngspice wrote no data for {name} (see {log})")
    return read_wrdata(data)


def run_points(corner, name, body, points, analysis, vectors, timeout_s=3600,
               options="method=trap"):
    """Several points of one circuit in one deck, one after another: a .control loop of
    alterparam, reset and the analysis. body declares every parameter of points with .param;
    points is a list of {param: value}; analysis is e.g. 'tran 20p 25n 0 20p'. Returns a list
    of dicts of arrays, one a point (as run() returns)."""
    ctl = []
    files = []
    for k, p in enumerate(points):
        data = os.path.join(corner.dir, f"{name}_{k}.dat")
        if os.path.exists(data):
            os.remove(data)
        files.append(data)
        ctl += [f"alterparam {key}={val}" for key, val in p.items()]
        ctl += ["reset", analysis, f"wrdata {data} {' '.join(vectors)}", "destroy all"]
    run(corner, name, body, (), timeout_s=timeout_s, options=options, control=ctl, save=vectors)
    out = []
    for data in files:
        if not os.path.isfile(data):
            raise SimError(f"ngspice wrote no data for {name} ({data})")
        out.append(read_wrdata(data))
    return out


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    if arr.shape[0] < 2:
        raise SimError(f"{path} holds no data")
    out = {"x": arr[:, 0]}
    cols = names[1:]
    i = 0
    while i < len(cols):
        name = cols[i].lower()
        if i + 1 < len(cols) and cols[i + 1].lower() == name:
            # a complex vector (.ac, .noise): wrdata writes its real and imaginary parts
            out[name] = arr[:, i + 1] + 1j * arr[:, i + 2]
            i += 2
        else:
            out[name] = arr[:, i + 1]
            i += 1
    return out


def figure(name, value, fmt="{:.6g}"):
    """Print one figure as `name = number`; refuse a value that is not finite."""
    value = float(value)
    if not np.isfinite(value):
        fail(f"figure {name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value), flush=True)
