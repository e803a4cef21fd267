"""Results table from a small stand-in values.csv with known margins."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "datasheet_table.py")
CASES = os.path.join(HERE, "cases", "datasheet")
PENDING = os.path.join(CASES, "pending")
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "--pending", PENDING], capture_output=True, text=True)


def rows(output):
    """Cells of each table line by row name."""
    found = {}
    for line in output.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells
    return found


def with_values(tmp_path, case):
    os.makedirs(tmp_path / "spec")
    shutil.copy(os.path.join(CASES, case), tmp_path / "spec" / "values.csv")
    return tmp_path


@pytest.fixture(scope="module")
def printed():
    result = run(os.path.join(CASES, "run"))
    assert result.returncode == 0, result.stderr
    return rows(result.stdout)


def test_header_names_every_corner():
    result = run(os.path.join(CASES, "run"))
    assert result.stdout.splitlines()[0] == "| row | limit | tt | ss_cold | ff_hot | netlist | margin | status |"


def test_every_limit_row_is_printed(printed):
    _, limit_rows = table.read_limits(table.LIMITS)
    names = [name.split(" (")[0] for name in printed]
    assert names == [row["name"] for row in limit_rows]


def test_margin_is_taken_at_the_worst_corner(printed):
    # worst at ff_hot, last of three
    assert printed["transfer_error"][1:8] == ["at most 3 % FS", "2.1", "1.5", "2.4", "schematic", "20 %", "met"]

    # worst at ss_cold, in the middle, against a lower limit
    assert printed["output_swing"][5:8] == ["schematic", "10 %", "met"]

    # worst at tt, first, and missed at two corners
    assert printed["settling"][5:8] == ["schematic", "-30 %", "missed at tt and ff_hot, pending"]


def test_missed_and_absent_figures_are_stated(printed):
    assert printed["output_mismatch (sigma of 30 samples)"][2:8] == ["1.2", "", "", "schematic", "-20 %", "missed"]
    assert printed["wake_up"][7] == "met, not measured at ff_hot"
    assert printed["model_agreement"][7] == "not measured, pending"
    assert printed["active_current"][7] == "not measured"
    assert printed["output_noise"][7] == "not measured, stretch"


def test_a_zero_limit_margin_is_given_in_its_unit(printed):
    assert printed["logic_slack_fast"][6] == "0.2 ns"


def test_margin_of_a_lower_limit_in_both_orders():
    row = {"max": None, "min": 45, "unit": "deg"}
    assert table.margin(row, [53.5, 46.1])[1] == "2 %"
    assert table.margin(row, [46.1, 53.5])[1] == "2 %"
    assert table.margin(row, [44.1, 53.5])[0] == pytest.approx(-0.9)


def test_a_missing_values_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "values.csv: missing" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "unparsed value 'n/a'"),
    ("values_unknown_row.csv", "row 'gain_error'"),
    ("values_twice.csv", "given twice"),
    ("post_garbled.log", "garbled header"),
])
def test_a_garbled_values_file_fails(tmp_path, case, message):
    result = run(with_values(tmp_path, case))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_a_missing_pending_list_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "run"), "--pending", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_a_garbled_limits_file_fails():
    garbled = os.path.join(HERE, "cases", "values_garbled.txt")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "run"), "--limits", garbled,
                             "--pending", PENDING], capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def model_run(tmp_path, corners=("tt", "ss_cold", "ff_hot"), garbled=()):
    cases = os.path.join(os.path.dirname(__file__), "cases", "model")
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        name = "model_garbled.json" if corner in garbled else f"model_{corner}.json"
        shutil.copy(os.path.join(cases, name), folder / "model.json")
    return str(tmp_path)


def test_model_table_reads_each_corner(tmp_path):
    text = table.model_table(model_run(tmp_path), ["tt", "ss_cold", "ff_hot"])
    assert "| RL/R |  | 5.999 | 5.999 | 5.999 |" in text
    assert "| X cell offset | mV | 0.1669 | -0.03713 | 0.4086 |" in text


def test_model_table_fails_on_a_missing_or_garbled_corner(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.model_table(model_run(tmp_path / "a", corners=("tt",)), ["tt", "ss_cold"])
    with pytest.raises(table.TableError, match="garbled"):
        table.model_table(model_run(tmp_path / "b", garbled=("ss_cold",)), ["tt", "ss_cold", "ff_hot"])
