import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_law  # noqa: E402


def write_table(path, rows, header="code current"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header] + [f"{code} {amps:.6e}" for code, amps in rows]) + "\n")


def law(factor=1.0):
    return [(code, factor * 8e-6 * 1.037 ** code) for code in range(64)]


def test_read_law_known_answer(tmp_path):
    write_table(tmp_path / "dac_law.txt", law())
    currents = dac_law.read_law(tmp_path / "dac_law.txt")
    assert len(currents) == 64
    assert currents[0] == pytest.approx(8e-6)
    assert currents[63] == pytest.approx(8e-6 * 1.037 ** 63)


def test_read_law_keeps_the_order_of_codes(tmp_path):
    write_table(tmp_path / "dac_law.txt", list(reversed(law())))
    currents = dac_law.read_law(tmp_path / "dac_law.txt")
    assert currents[1] / currents[0] == pytest.approx(1.037)


def test_read_law_takes_codes_written_as_reals(tmp_path):
    path = tmp_path / "dac_law.txt"
    path.write_text("code current\n" + "".join(f" {code:.10e}  {amps:.10e} \n" for code, amps in law()))
    assert dac_law.read_law(path)[5] == pytest.approx(8e-6 * 1.037 ** 5)
    path.write_text(path.read_text().replace(" 5.0000000000e+00 ", " 5.5000000000e+00 "))
    with pytest.raises(dac_law.LawError, match="whole number"):
        dac_law.read_law(path)


def test_missing_code_fails(tmp_path):
    write_table(tmp_path / "dac_law.txt", law()[:-1])
    with pytest.raises(dac_law.LawError, match="63 codes"):
        dac_law.read_law(tmp_path / "dac_law.txt")


def test_repeated_code_fails(tmp_path):
    rows = law()
    rows[5] = (4, rows[5][1])
    write_table(tmp_path / "dac_law.txt", rows)
    with pytest.raises(dac_law.LawError, match="out of place"):
        dac_law.read_law(tmp_path / "dac_law.txt")


def test_negative_current_fails(tmp_path):
    rows = law()
    rows[7] = (7, -rows[7][1])
    write_table(tmp_path / "dac_law.txt", rows)
    with pytest.raises(dac_law.LawError, match="out of place"):
        dac_law.read_law(tmp_path / "dac_law.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "dac_law.txt"
    write_table(path, law())
    path.write_text(path.read_text().replace("\n12 ", "\n12x "))
    with pytest.raises(dac_law.LawError, match="garbled"):
        dac_law.read_law(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(dac_law.LawError, match="no DAC law"):
        dac_law.read_law(tmp_path / "dac_law.txt")


def test_main_writes_every_corner(tmp_path):
    for corner in dac_law.CORNERS:
        write_table(tmp_path / "runs" / corner / "spec" / "dac" / corner / "dac_law.txt", law(2.0))
    (tmp_path / "params").mkdir()
    assert dac_law.main([str(tmp_path / "runs"), str(tmp_path / "params")]) == 0
    text = (tmp_path / "params" / "dac_ss_hot.txt").read_text().splitlines()
    assert text[0].startswith("# Itune DAC law at ss_hot, written by benches/dac_law.py")
    assert text[2].split() == ["0", "1.600000e-05"]
    assert len(text) == 66


def test_main_fails_on_a_missing_corner(tmp_path):
    for corner in dac_law.CORNERS[:-1]:
        write_table(tmp_path / "runs" / corner / "spec" / "dac" / corner / "dac_law.txt", law())
    (tmp_path / "params").mkdir()
    assert dac_law.main([str(tmp_path / "runs"), str(tmp_path / "params")]) == 1
    assert not list((tmp_path / "params").iterdir())
