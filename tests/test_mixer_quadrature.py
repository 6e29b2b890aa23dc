"""Known-answer tests of the mixer_quadrature bench's measurement"""

import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "mixer_quadrature.sp")
F_LO = 5.3e9

# Antenna line at each tail step from behavioural sources, and a bias read through vsense
# The parameters stay bare in the expression: ngspice evaluated a braced factor in front of cos()
# once, at time zero.
SYNTHETIC = """* synthetic antenna line
.param step=0
.param line_i={line_i} line_q={line_q} move_i={move_i} move_q={move_q}
bant ant_p 0 v = (line_i + step*move_i)*cos(2*pi*{f_lo}*time) + (line_q + step*move_q)*sin(2*pi*{f_lo}*time)
rant ant_n 0 1
ibias 0 bias {bias}
vsense bias 0 0
"""


def measurement():
    text = open(BENCH).read()
    start = text.index(".control")
    return text[start:]


def run(tmp_path, line, move, bias=20e-6):
    assert shutil.which("ngspice"), "ngspice not found"
    deck = tmp_path / "quadrature.sp"
    deck.write_text(SYNTHETIC.format(line_i=line[0], line_q=line[1], move_i=move[0], move_q=move[1],
                                     bias=bias, f_lo=F_LO) + measurement())
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout[-3000:] + result.stderr[-1000:])
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return result, {name: float(number) for name, number in figures.items()}


def expected_db(line, move):
    across = abs(line[0] * move[1] - line[1] * move[0]) / math.hypot(*move)
    return 20 * math.log10(across / (math.hypot(*move) / 2))


# Known lines
def test_line_across_the_step(tmp_path):
    line, move = (100e-6, 50e-6), (0.0, 2e-3)
    result, figures = run(tmp_path, line, move)
    assert result.returncode == 0
    assert figures["quadrature_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["quadrature_uv"] == pytest.approx(100, rel=0.01)
    assert figures["half_lsb_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["in_phase_lsb"] == pytest.approx(0.025, abs=0.002)


def test_oblique_step_in_both_orders(tmp_path):
    for line, move in (((300e-6, -80e-6), (1.2e-3, 0.9e-3)), ((-80e-6, 300e-6), (0.9e-3, 1.2e-3))):
        result, figures = run(tmp_path, line, move)
        assert result.returncode == 0
        assert figures["quadrature_db"] == pytest.approx(expected_db(line, move), abs=0.05)


def test_line_along_the_step_is_floored(tmp_path):
    result, figures = run(tmp_path, (0.0, 400e-6), (0.0, -2e-3))
    assert result.returncode == 0
    assert figures["quadrature_uv"] < 1e-3


# Broken runs
def test_no_step_fails(tmp_path):
    result, _ = run(tmp_path, (100e-6, 50e-6), (0.0, 0.0))
    assert result.returncode != 0
    assert "did not move" in result.stdout


def test_dead_reference_fails(tmp_path):
    result, _ = run(tmp_path, (100e-6, 50e-6), (0.0, 2e-3), bias=0.0)
    assert result.returncode != 0
    assert "did not start" in result.stdout
