"""Tests of benches/crossings_table.py on small run folders of known content."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings_table as table  # noqa: E402

CROSSING = "ff_bcs_hot_2v7"
MARGIN = [table.Row("sat_margin", "at least 50", "mV")]
PHASE = [table.Row("buffer_phase_margin", "at least 55", "deg")]


def make_run(folder, log=None, code=None, post=None, bench="op", time="4.32 4.24 0.33\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / "signoff.log").write_text(log)
    if code is not None:
        (folder / "exit").write_text(f"{code}\n")
    if time is not None:
        (folder / "time").write_text(time)
    if post is not None:
        runs = folder / "sim" / "spec" / bench / CROSSING
        runs.mkdir(parents=True)
        (runs / "post.log").write_text(post)
    return folder


# config

def test_config_has_the_crossings_and_the_locked_rows():
    config = table.read_config(table.ROOT / table.CONFIG)
    names = table.crossings(config)
    assert len(names) == 8 and CROSSING in names
    assert "tt" not in names
    margin = table.bench_rows(config, "op")
    assert [(row.name, row.limit, row.unit) for row in margin] == [("sat_margin", "at least 50", "mV")]
    assert [row.name for row in table.bench_rows(config, "ac")] == ["q_r0", "q_r1", "gain_r0", "gain_r1"]
    assert [row.name for row in table.bench_rows(config, "buf_pm")] == ["buffer_phase_margin"]


# one run

def test_known_figure_is_met(tmp_path):
    log = (f"buf_pm {CROSSING}: ugb_mhz=49.428, pm_deg=79.946\n"
           f"row buffer_phase_margin, met on the schematic: 79.9457 deg (at least 55) at {CROSSING}\n"
           "Not a sign-off. Schematic of ocobpf_bias, ocobpf_buf; runs in build/x/spec\n")
    run = table.read_run(make_run(tmp_path / "run", log, 0), PHASE, CROSSING)
    verdict = run.verdicts["buffer_phase_margin"]
    assert (verdict.status, verdict.value, verdict.unit) == ("MET", 79.9457, "deg")
    assert run.simulated == "Schematic of ocobpf_bias, ocobpf_buf"
    assert run.wall == pytest.approx(4.32) and run.cpu == pytest.approx(4.57)


def test_missed_limit_names_the_worst_device(tmp_path):
    log = (f"op {CROSSING}: fzero=9.5738e+05..4.1418e+06, sat_margin_placed_mv=-74.806, "
           "sat_margin_imax_mv=32.638, sat_margin_mv=-74.806\n"
           f"row sat_margin, missed on the schematic: -74.806 mV (at least 50) at {CROSSING}\n")
    post = ("* least margin, placed: @n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat]\n"
            "* least margin, imax: @n.xdut.xbuf.xm3.nsg13_hv_pmos[vsat]\n"
            "sat_margin_placed_mv = -74.806\nsat_margin_imax_mv = 32.6383\nsat_margin_mv = -74.806\n")
    run = table.read_run(make_run(tmp_path / "run", log, 1, post), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "MISSED"
    assert run.devices == {"placed": "XMP1C (CF)", "imax": "XM3 (buffer)"}
    found = table.misses("op", MARGIN, [CROSSING], {CROSSING: run})
    assert found == [f"{CROSSING}, op: sat_margin -74.81 mV missed (at least 50), XMP1C (CF) with Itune placed"]


def test_printed_figures_are_shown(tmp_path):
    log = (f"ac {CROSSING}: fzero=4.9185e+05..4.1418e+06, itune_r0_ua=20.449, itune_r1_ua=21.052, q_r0=2.9228\n"
           f"row q_r0, met on the schematic: 2.92284 (at least 2.5, at most 5) at {CROSSING}\n")
    rows = [table.Row("q_r0", "at least 2.5, at most 5")]
    run = table.read_run(make_run(tmp_path / "run", log, 0), rows, CROSSING)
    assert run.verdicts["q_r0"].unit == ""
    assert run.shown == {"itune_r0_ua": 20.449, "itune_r1_ua": 21.052, "q_r0": 2.9228}


def test_missing_log_fails(tmp_path):
    run = table.read_run(make_run(tmp_path / "run", None, 1), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"
    assert "no signoff log" in run.verdicts["sat_margin"].reason


def test_absent_folder_fails(tmp_path):
    run = table.read_run(tmp_path / "never_ran", MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"


@pytest.mark.parametrize("line", [
    f"row sat_margin, met on the schematic: 5x.2 mV (at least 50) at {CROSSING}",
    f"row sat_margin, met on the schematic: nan mV (at least 50) at {CROSSING}",
    "row sat_margin, met on the sch",
    f"row sat_margin, met on the schematic: 60 mV (at least 50) at tt",
])
def test_garbled_verdict_fails(tmp_path, line):
    run = table.read_run(make_run(tmp_path / "run", line + "\n", 0), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"
    assert "unreadable" in run.verdicts["sat_margin"].reason


def test_log_without_verdict_fails(tmp_path):
    run = table.read_run(make_run(tmp_path / "run", "op ff: fzero=1\n", 0), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"
    assert run.verdicts["sat_margin"].reason == "no verdict in the log"


def test_unmeasured_row_fails_with_its_reason(tmp_path):
    log = (f"row sat_margin, not measured: 1 of 1 runs gave no value: at {CROSSING}, the post of bench op "
           f"exited with 1: measure op: /work/x/build/crossings/op/{CROSSING}/op_placed.txt: missing; "
           f"see build/crossings/op/{CROSSING}/post.log\n")
    run = table.read_run(make_run(tmp_path / "run", log, 1), MARGIN, CROSSING)
    verdict = run.verdicts["sat_margin"]
    assert verdict.status == "FAILED"
    assert verdict.reason == "the post of bench op exited with 1: measure op: op_placed.txt: missing"


def test_unfinished_run_fails(tmp_path):
    log = f"row sat_margin, met on the schematic: 60 mV (at least 50) at {CROSSING}\n"
    run = table.read_run(make_run(tmp_path / "run", log, None), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"


def test_error_exit_with_met_rows_fails(tmp_path):
    log = f"row sat_margin, met on the schematic: 60 mV (at least 50) at {CROSSING}\nTraceback: boom\n"
    run = table.read_run(make_run(tmp_path / "run", log, 2), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"
    assert "exited with 2" in run.verdicts["sat_margin"].reason


# document

@pytest.mark.parametrize("recorded, expected", [
    ("755e7d1\n", "755e7d1"),
    ("755e7d1-dirty\n", "755e7d1 with uncommitted changes"),
    (None, "unknown, since the runs recorded none"),
])
def test_commit_of_the_runs(tmp_path, recorded, expected):
    if recorded is not None:
        (tmp_path / "commit").write_text(recorded)
    assert table.commit_text(tmp_path) == expected


def test_failed_run_is_written_as_failed(tmp_path):
    config = table.read_config(table.ROOT / table.CONFIG)
    names = table.crossings(config)
    good = f"row buffer_phase_margin, met on the schematic: 79.9457 deg (at least 55) at {names[0]}\n"
    make_run(tmp_path / "buf_pm" / names[0], good, 0)
    text, found = table.render(config, table.gather(config, tmp_path), "abc1234")
    assert text.splitlines()[0] == "This file is written by benches/crossings_table.py from the runs of `make crossings`."
    assert "commit abc1234" in text
    assert f"| {names[0]} | 79.95 MET |  |" in text
    assert f"| {names[1]} | FAILED | no signoff log |" in text
    assert any(line.startswith(f"{names[1]}, buf_pm: buffer_phase_margin FAILED") for line in found)
    assert not any(line.startswith(f"{names[0]}, buf_pm") for line in found)


# rows with conditions of their own, and extracted devices

OWN = {"sat_margin_hot_2v7"}
AT_LINE = (f"row sat_margin_hot_2v7, met on the schematic: 82.99 mV (at least 50) at {CROSSING} "
           "temp=125 vdd=2.7\n")


def test_config_names_the_rows_with_their_own_conditions():
    config = table.read_config(table.ROOT / table.CONFIG)
    assert table.own_condition_rows(config, "op") == OWN


def test_row_with_its_own_conditions_is_left_out(tmp_path):
    log = f"row sat_margin, met on the schematic: 72.3 mV (at least 50) at {CROSSING}\n" + AT_LINE
    run = table.read_run(make_run(tmp_path / "run", log, 0), MARGIN, CROSSING, OWN)
    assert run.failure == ""
    assert run.verdicts["sat_margin"].status == "MET"
    assert "sat_margin_hot_2v7" not in run.verdicts


def test_unexpected_row_at_other_conditions_fails(tmp_path):
    log = f"row sat_margin, met on the schematic: 72.3 mV (at least 50) at {CROSSING}\n" + AT_LINE
    run = table.read_run(make_run(tmp_path / "run", log, 0), MARGIN, CROSSING)
    assert run.verdicts["sat_margin"].status == "FAILED"


def test_extracted_device_keeps_its_nets(tmp_path):
    log = (f"op {CROSSING}: sat_margin_placed_mv=42.654, sat_margin_imax_mv=59.349, sat_margin_mv=42.654\n"
           f"row sat_margin, missed on the schematic: 42.654 mV (at least 50) at {CROSSING}\n")
    folder = make_run(tmp_path / "run", log, 1)
    runs = folder / "sim" / "spec" / "op" / CROSSING
    runs.mkdir(parents=True)
    (runs / "command.log").write_text("* least margin, placed: xdut.xcore.x40 (xcf_dp1 xcf_dp xcf_sp1)\n"
                                      "* least margin, imax: xdut.xbuf.xm3 (ND ND VDD)\n")
    other = folder / "sim" / "spec" / "op" / f"{CROSSING}_temp_125_vdd_2.7"
    other.mkdir(parents=True)
    (other / "command.log").write_text("* least margin, placed: xdut.xcore.x5 (xcf_dp VCASP xcf_dp1)\n")
    run = table.read_run(folder, MARGIN, CROSSING)
    assert run.devices == {"placed": "xcore.x40 (xcf_dp1 xcf_dp xcf_sp1)", "imax": "xbuf.xm3 (ND ND VDD)"}


def test_simulated_text_names_the_drawn_cells():
    run = table.Run()
    run.simulated = "Schematic of ocobpf_bias, ocobpf_buf"
    text = table.simulated_text({"op": {CROSSING: run}}, ["ocobpf_bias", "ocobpf_core", "ocobpf_buf"])
    assert text == ("As signoff reports it, the runs simulated the schematic of ocobpf_bias, ocobpf_buf, "
                    "and the extracted layout of ocobpf_core.")
