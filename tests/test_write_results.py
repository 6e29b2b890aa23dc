"""Tests of the documents' results tables"""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASE = os.path.join(HERE, "cases", "doc_results")
SCRIPT = os.path.join(ROOT, "doc", "write_results.py")


def project(tmp_path):
    """The case as a committed project of its own."""
    folder = tmp_path / "project"
    shutil.copytree(CASE, folder)
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
    for command in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "case"]):
        subprocess.run(["git", "-C", str(folder), *command], check=True, env=environment)
    commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "HEAD"], check=True, capture_output=True,
                            text=True).stdout.strip()
    return folder, commit


def write(folder):
    result = subprocess.run([sys.executable, SCRIPT, "run", "--config", "signoff/demo.toml", "--root", ".",
                             "--readme", "README.md", "--datasheet", "datasheet.rst"],
                            cwd=folder, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def table_rows(folder):
    text = (folder / "README.md").read_text()
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Figure")}


def test_tables_from_the_run(tmp_path):
    folder, commit = project(tmp_path)
    assert write(folder).returncode == 0
    readme = (folder / "README.md").read_text()
    datasheet = (folder / "datasheet.rst").read_text()
    rows = table_rows(folder)
    assert commit[:12] in readme and commit[:12] in datasheet
    assert f"{os.cpu_count()} cores" in readme
    assert "old" not in readme and readme.endswith("After.\n")
    assert rows["Trim DAC step (uA)"][1:5] == ["36 to 60", "47.98", "45.24", "49.96"]
    assert rows["Trim DAC step (uA)"][-1].startswith("extracted anp_trimdac ")
    assert rows["Model against transistors (dB)"][1:3] == ["at most 3", "0.7581"]
    assert rows["Model against transistors (dB)"][-1].startswith(
        "model, checked against transistors (extracted anp_mixer, other blocks schematic)")
    assert rows["Model tone at f_LO (dB)"][1] == "reported (stretch)"
    # signoff lists a stretch row among its notes, not its items
    assert rows["Model tone at f_LO (dB)"][5] == "stretch"
    assert rows["Comparator offset sigma (mV)"][2] == "0.9249, sigma of 30 samples"
    assert rows["Failed logic checks (cases)"][2] == "0"
    assert rows["Failed logic checks (cases)"][-1].startswith("RTL of anp_cal")
    split = "Model: bit-independent part of the tone at f_LO, over the pulse peak (dB)"
    assert rows[split][2:5] == ["-53.95", "-48.34", "-63.8"]
    assert rows["Logic cases off the nearest code with this corner's measured detector (cases)"][3] == "63"
    assert "     - extracted anp_trimdac, trimdac bench" in datasheet


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(tmp_path, order):
    folder, _ = project(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    samples = [line for line in lines if line.startswith("residual_samples")]
    others = [line for line in lines if not line.startswith("residual_samples")]
    values.write_text("\n".join(others + samples[::order]) + "\n")
    assert write(folder).returncode == 0
    assert table_rows(folder)["Residual in mismatch samples (dB)"][2] == "-41.3 worst of 3 samples"


def test_worst_of_a_lower_bound(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import write_results
    row = {"name": "null", "min": 15}
    for numbers in ([20.4, 28.0, 23.1], [28.0, 23.1, 20.4]):
        assert write_results.worst(row, numbers) == 20.4
    assert write_results.worst({"name": "band", "min": 36, "max": 60}, [59.0, 40.0]) == 59.0
    assert write_results.worst({"name": "band", "min": 36, "max": 60}, [40.0, 37.0]) == 37.0


@pytest.mark.parametrize("damage", ["no_report", "garbled_report", "garbled_values", "no_figure", "no_markers",
                                    "source_changed", "unknown_row", "stray_place"])
def test_refuses_a_damaged_run(tmp_path, damage):
    folder, _ = project(tmp_path)
    run = folder / "run"
    if damage == "no_report":
        (run / "report.json").unlink()
    elif damage == "garbled_report":
        (run / "report.json").write_text('{"name": "demo", "verdict": ')
    elif damage == "garbled_values":
        with open(run / "spec" / "values.csv", "a") as handle:
            handle.write("dac_step,tt,4x,uA,layout\n")
    elif damage == "no_figure":
        log = run / "spec" / "model" / "slow" / "command.log"
        log.write_text(log.read_text().replace("lo_line_idle_db", "lo_line_idle"))
    elif damage == "no_markers":
        (folder / "datasheet.rst").write_text("Demo\n====\n")
    elif damage == "source_changed":
        (folder / "benches" / "dac_alone.sp").write_text("* trim DAC alone\n")
        subprocess.run(["git", "-C", str(folder), "commit", "-q", "--allow-empty", "-am", "touch"], check=True,
                       env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@localhost",
                                GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@localhost"))
        (folder / "benches" / "dac_alone.sp").write_text("* another deck\n")
        subprocess.run(["git", "-C", str(folder), "commit", "-q", "-am", "change"], check=True,
                       env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@localhost",
                                GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@localhost"))
    elif damage == "unknown_row":
        with open(run / "spec" / "values.csv", "a") as handle:
            handle.write("swing,tt,340,mVpp,schematic\n")
    elif damage == "stray_place":
        with open(run / "spec" / "values.csv", "a") as handle:
            handle.write("dac_step,hot,50,uA,layout\n")
    before = (folder / "README.md").read_text()
    result = write(folder)
    assert result.returncode != 0
    assert "write_results:" in result.stderr
    assert (folder / "README.md").read_text() == before
