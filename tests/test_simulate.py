# ----------------------------------------------------------------------------
# test_simulate.py  voided runs of the command benches
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from comrel import simulate

CASES = Path(__file__).resolve().parent / "cases" / "logs"


@pytest.mark.parametrize("case", ["timestep_too_small", "aborted", "undefined_parameter",
                                  "subcircuit_parameters"])
def test_aborted_logs_void_the_run(case):
    text = (CASES / f"{case}.log").read_text()
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(Path(f"{case}.sp"), text)


def test_clean_log_passes():
    simulate.check_log(Path("clean.sp"), (CASES / "clean.log").read_text())


# ---------------------------------------------------------------- real ngspice runs
@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path / "run"


DIVIDER = """
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
set wr_singlescale
set wr_vecnames
{write}
.endc
"""


def test_table_written_by_the_run(run_folder):
    folder = simulate.run("half", "divider", DIVIDER.format(write="wrdata half.txt v(b)"),
                          macro=False, tables=["half.txt"])
    assert (folder / "half.txt").is_file()


def test_missing_table_voids_the_run(run_folder):
    with pytest.raises(simulate.SimulationError, match="wrote no half.txt"):
        simulate.run("half", "divider", DIVIDER.format(write="echo no table"),
                     macro=False, tables=["half.txt"])


def test_stale_table_is_removed_first(run_folder):
    run_folder.mkdir(parents=True)
    (run_folder / "half.txt").write_text("v(b)\n0.5\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run("half", "divider", DIVIDER.format(write="echo no table"),
                     macro=False, tables=["half.txt"])
    assert not (run_folder / "half.txt").exists()


def test_undefined_parameter_voids_the_run(run_folder):
    body = DIVIDER.format(write="wrdata half.txt v(b)").replace("R2 b 0 1k", "R2 b 0 {nothere}")
    with pytest.raises(simulate.SimulationError):
        simulate.run("half", "divider", body, macro=False, tables=["half.txt"])
