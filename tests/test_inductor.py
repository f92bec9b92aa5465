"""The inductor model alone: Q at 2.4 GHz at 27 and 85 C (design review DR6).

Runs ngspice on blocks/ermlc_ind.spice (plain R and L, no kit models): Q = Im(Z) / Re(Z).
Expected from the specification's inductor: Q 6.1 at 27 C; top metal tc1 3.5e-3/K gives
Rs 3.98 ohm and Q 5.1 at 85 C.
"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def inductor_q(tmp_path, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"ind_{temp}.sp"
    deck.write_text(f"""* inductor Q at {temp} C
.include {ROOT}/blocks/ermlc_ind.spice
.temp {temp}
Xl a 0 ermlc_ind
Iac 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.4g 2.4g
let zi = imag(v(a))
let zr = real(v(a))
echo "q_value $&zi $&zr"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("q_value")]
    assert len(lines) == 1, run.stdout
    reactance, resistance = float(lines[0][1]), float(lines[0][2])
    return reactance / resistance, resistance


def test_q_at_27c(tmp_path):
    q, r = inductor_q(tmp_path, 27)
    assert r == pytest.approx(3.31, rel=0.01)
    assert q == pytest.approx(6.1, rel=0.02)


def test_q_at_85c(tmp_path):
    q, r = inductor_q(tmp_path, 85)
    assert r == pytest.approx(3.31 * (1 + 3.5e-3 * 58), rel=0.01)
    assert q == pytest.approx(5.1, rel=0.02)
