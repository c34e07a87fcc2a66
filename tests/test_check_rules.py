"""Known-answer tests of layout/check_rules.py on small drawn layouts."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import check_rules  # noqa: E402
import rule_cases  # noqa: E402

RESULTS = ["lu_b_violations"] + [f"{name}_wide_space_violations" for name, *_ in check_rules.METALS]


def run(capsys, *arguments):
    code = check_rules.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    counts = {}
    for line in output.out.splitlines():
        if not line.startswith(" "):
            name, value = line.split(" = ")
            counts[name] = int(value)
    return code, counts, output


# known answers

@pytest.mark.parametrize("case", rule_cases.CASES)
def test_case(case, tmp_path, capsys):
    expected = rule_cases.CASES[case][1]
    code, counts, _ = run(capsys, rule_cases.build(case, tmp_path / f"{case}.gds"))
    assert list(counts) == RESULTS
    assert counts == {name: expected.get(name, 0) for name in RESULTS}
    assert code == (1 if expected else 0)


def test_violation_gives_place(tmp_path, capsys):
    _, _, output = run(capsys, rule_cases.build("metal1_wide_0u21", tmp_path / "case.gds"))
    assert "M1.e: space 0.210 um (least 0.22 um) at (0.605, 2.500) um" in output.out


def test_no_nplus_is_said(tmp_path, capsys):
    _, _, output = run(capsys, rule_cases.build("lu_b_no_nplus", tmp_path / "case.gds"))
    assert "no N+ active outside an N-well" in output.out


def test_top_cell_by_name(tmp_path, capsys):
    drawing = rule_cases.Drawing()
    rule_cases.metal1_two_gaps(drawing)
    spare = drawing.layout.create_cell("SPARE")
    spare.shapes(drawing.layout.layer(8, 0)).insert(kdb.DBox(0, 0, 1, 1))
    drawing.write(tmp_path / "two.gds")

    code, counts, output = run(capsys, tmp_path / "two.gds")
    assert code == 2 and not counts and "top cells" in output.err

    code, counts, _ = run(capsys, tmp_path / "two.gds", "--top", "TOP")
    assert code == 1 and counts["metal1_wide_space_violations"] == 2

    code, counts, output = run(capsys, tmp_path / "two.gds", "--top", "NONE")
    assert code == 2 and "no cell NONE" in output.err


# files that cannot be measured

def test_missing_file(tmp_path, capsys):
    code, counts, output = run(capsys, tmp_path / "none.gds")
    assert code == 2 and not counts and "missing" in output.err


@pytest.mark.parametrize("damage", ["text", "truncated", "overwritten"])
def test_unreadable_file(damage, tmp_path, capsys):
    path = rule_cases.build("metal1_wide_0u23", tmp_path / "case.gds")
    data = path.read_bytes()
    middle = len(data) // 2
    if damage == "text":
        data = b"this is not a GDS file\n"
    elif damage == "truncated":
        data = data[:middle]
    else:
        data = data[:middle] + bytes(range(7, 47)) + data[middle + 40:]
    path.write_bytes(data)
    code, counts, output = run(capsys, path)
    assert code == 2 and not counts and "unreadable" in output.err


def test_empty_cell(tmp_path, capsys):
    rule_cases.Drawing().write(tmp_path / "empty.gds")
    code, counts, output = run(capsys, tmp_path / "empty.gds")
    assert code == 2 and not counts and "no shapes" in output.err


def test_no_rule_layers(tmp_path, capsys):
    drawing = rule_cases.Drawing()
    drawing.box("Unused", 0, 0, 10, 10)
    drawing.write(tmp_path / "other.gds")
    code, counts, output = run(capsys, tmp_path / "other.gds")
    assert code == 2 and not counts and "no shapes on Activ" in output.err


# command line

def test_command_line(tmp_path):
    failing = rule_cases.build("lu_b_two_far", tmp_path / "case.gds")
    done = subprocess.run([sys.executable, str(SCRIPT), str(failing)], capture_output=True, text=True)
    assert done.returncode == 1 and "lu_b_violations = 2" in done.stdout

    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
