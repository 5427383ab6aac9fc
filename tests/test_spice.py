"""The bench runner refuses a failed simulation (a bench exits non-zero, prints no figure)."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wacmd import spice  # noqa: E402
from fakes import FakeCorner  # noqa: E402


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")


@needs_ngspice
def test_broken_deck_raises(tmp_path):
    body = open(os.path.join(HERE, "cases", "broken_deck.sp")).read()
    with pytest.raises(spice.SimError):
        spice.run(FakeCorner(tmp_path), "broken", body, ["v(a)"])


@needs_ngspice
def test_good_deck_reads_back(tmp_path):
    body = "V1 a 0 PULSE(0 1.8 0 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 4n"
    d = spice.run(FakeCorner(tmp_path), "rc", body, ["v(a)", "v(b)"])
    assert d["x"][-1] == pytest.approx(4e-9)
    assert 1.0 < max(d["v(b)"]) < 1.8  # one time constant of charging: 1.8 x (1 - 1/e)


def test_figure_refuses_nan(capsys):
    with pytest.raises(SystemExit) as e:
        spice.figure("x", float("nan"))
    assert e.value.code == 1
    assert "x =" not in capsys.readouterr().out


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "loop.py")],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "SIGNOFF_" in p.stderr and " = " not in p.stdout
