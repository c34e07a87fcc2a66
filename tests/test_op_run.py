import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import op_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cells():
    return op_run.subcircuits((CASES / "op_netlist.spice").read_text())


def test_walks_the_hierarchy_and_skips_enable_and_dummies():
    found = op_run.devices(cells(), "ocobpf_core", "xdut.xcore")
    probes = [probe for probe, _ in found]
    assert probes == [
        "@n.xdut.xcore.xcf.xmp1.nsg13_hv_pmos[vsat]",
        "@n.xdut.xcore.xcf.xmn1.nsg13_hv_nmos[vsat]",
        "@n.xdut.xcore.x7.nsg13_hv_nmos[vsat]",
    ]


def test_continuation_lines_are_joined():
    found = op_run.devices(cells(), "ocobpf_core", "xdut.xcore")
    assert found[1][1] == "xdut.xcore.xcf.xmn1 (DN DN VSS)"


def test_missing_block_fails():
    with pytest.raises(measure.MeasureError):
        op_run.devices(cells(), "ocobpf_buf", "xdut.xbuf")


def test_garbled_instance_fails():
    broken = op_run.subcircuits(".subckt ocobpf_core A\nX1 sg13_hv_nmos\n.ends\n")
    with pytest.raises(measure.MeasureError):
        op_run.devices(broken, "ocobpf_core", "xdut.xcore")


def write_margins(folder, placed, imax):
    (folder / "op_placed.txt").write_text("".join(f"{i} {v}\n" for i, v in enumerate(placed)))
    (folder / "op_imax.txt").write_text("".join(f"{i} {v}\n" for i, v in enumerate(imax)))


def test_labelled_margins_known_answer(tmp_path):
    write_margins(tmp_path, [0.30, 0.08, 0.20], [0.12, 0.25, 0.40])
    figures = measure.bench_op(tmp_path, ["a", "b", "c"])
    assert figures["sat_margin_placed_mv"] == pytest.approx(80.0)
    assert figures["sat_margin_imax_mv"] == pytest.approx(120.0)
    assert figures["sat_margin_mv"] == pytest.approx(80.0)


def test_labelled_margins_worst_in_both_orders(tmp_path):
    write_margins(tmp_path, [0.05, 0.30], [-0.02, 0.30])
    assert measure.bench_op(tmp_path, ["a", "b"])["sat_margin_mv"] == pytest.approx(-20.0)
    write_margins(tmp_path, [0.30, 0.05], [0.30, -0.02])
    assert measure.bench_op(tmp_path, ["a", "b"])["sat_margin_mv"] == pytest.approx(-20.0)


def test_labelled_margins_missing_line_fails(tmp_path):
    write_margins(tmp_path, [0.30, 0.08], [0.12, 0.25])
    with pytest.raises(measure.MeasureError):
        measure.bench_op(tmp_path, ["a", "b", "c"])


def test_labelled_margins_unknown_index_fails(tmp_path):
    (tmp_path / "op_placed.txt").write_text("0 0.1\n7 0.2\n")
    (tmp_path / "op_imax.txt").write_text("0 0.1\n1 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_op(tmp_path, ["a", "b"])


def test_labelled_margins_garbled_value_fails(tmp_path):
    (tmp_path / "op_placed.txt").write_text("0 0.1\n1 nonsense\n")
    (tmp_path / "op_imax.txt").write_text("0 0.1\n1 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_op(tmp_path, ["a", "b"])
