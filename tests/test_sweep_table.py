"""Known-answer tests of the mismatch sweep's table"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TABLE = os.path.join(HERE, "..", "benches", "post", "sweep_table.py")


def sample(folder, number, sar_code, sar_db, best_code, best_db, precal_db=-33.0, extra=""):
    path = folder / f"tt_sample_{number}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(
        "mismatch_post: reading sweep_wave.txt\n"
        f"sar_code = {sar_code}\nsar_residual_db = {sar_db}\npeak_best_code = {best_code}\n"
        f"peak_best_db = {best_db}\npeak_at_sar_db = {best_db + 0.5}\n"
        f"precal_residual_db = {precal_db}\n{extra}")


def run(folder, samples):
    result = subprocess.run([sys.executable, TABLE, str(folder), "--samples", str(samples)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def rows(text):
    return {line.split(" | ")[0].strip("| "): line.strip("| ").split(" | ")
            for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()}


def test_hits_and_misses(tmp_path):
    # A hit, a code one off, and a right code whose residual is 1.1 dB over the best
    sample(tmp_path, 1, 16, -45.0, 16, -45.9, precal_db=-31.2)
    sample(tmp_path, 2, 13, -39.7, 14, -47.2)
    sample(tmp_path, 3, 15, -44.0, 15, -45.1)
    status, text, _ = run(tmp_path, 3)
    assert status == 0
    table = rows(text)
    assert table["1"] == ["1", "-31.2", "16", "-45.0", "16", "-45.9", "+0.9", "-45.4", "hit"]
    assert table["2"][-1] == "miss" and table["2"][6] == "+7.5"
    assert table["3"][-1] == "miss"
    assert "- sample 2: code 13 against 14; 7.5 dB over the best" in text
    assert "- sample 3: 1.1 dB over the best" in text
    assert "sample 1:" not in text
    assert "Worst SAR residual: -39.7 dB in sample 2" in text


@pytest.mark.parametrize("order", [(-40.0, -35.0), (-35.0, -40.0)])
def test_worst_either_order(tmp_path, order):
    for number, value in enumerate(order, start=1):
        sample(tmp_path, number, 16, value, 16, value)
    status, text, _ = run(tmp_path, 2)
    assert status == 0
    worst_sample = order.index(-35.0) + 1
    assert f"Worst SAR residual: -35.0 dB in sample {worst_sample}" in text
    assert "Misses: none of 2" in text


def test_missing_and_garbled(tmp_path):
    # A sample without its log, one with a garbled figure, and a run short of samples all fail
    sample(tmp_path, 1, 16, -45.0, 16, -45.0)
    (tmp_path / "tt_sample_2").mkdir()
    status, text, errors = run(tmp_path, 2)
    assert status == 1
    assert rows(text)["2"][-1] == "no result"
    assert "sample 2 has no result" in errors

    garbled = tmp_path / "garbled"
    sample(garbled, 1, 16, -45.0, 16, -45.0)
    log = garbled / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("sar_residual_db = -45.0", "sar_residual_db = nan"))
    status, _, errors = run(garbled, 1)
    assert status == 1
    assert "sar_residual_db" in errors

    short = tmp_path / "short"
    sample(short, 1, 16, -45.0, 16, -45.0)
    status, _, errors = run(short, 10)
    assert status == 1
    assert "1 samples where 10 were run" in errors

    status, _, _ = run(tmp_path / "absent", 10)
    assert status == 1
