# ------------------------------------------------------------------------------
# tests/test_bench_runner.py      ngspice runner failures and figure reading
# ------------------------------------------------------------------------------

import re

import pytest

from drosh import bench
from drosh.bench import SimulationError, figures, ngspice


def _deck(*control):
    lines = ["* runner check", "R1 a 0 1k", "V1 a 0 1", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


CURRENT = _deck("op", "let ia = -i(V1) / 1m", 'echo "ia_ma = $&ia"')


# ------------------------------------------------------------------------------
# Runs that read back
# ------------------------------------------------------------------------------

def test_one_echoed_figure_reads(tmp_path):
    assert figures(ngspice(CURRENT, tmp_path)) == {"ia_ma": pytest.approx([1.0])}


def test_run_is_single_threaded(tmp_path):
    log = ngspice(_deck('echo "threads = $num_threads"'), tmp_path)
    assert figures(log) == {"threads": [1.0]}


def test_relative_folder_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    assert figures(ngspice(CURRENT, "run"))["ia_ma"] == pytest.approx([1.0])


def test_second_run_keeps_no_old_figures(tmp_path):
    ngspice(CURRENT, tmp_path)
    log = ngspice(_deck('echo "other = 2"'), tmp_path)
    assert figures(log) == {"other": [2.0]}


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice(CURRENT, tmp_path)


def test_command_without_ngspice_fails(root, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck, cell = root / "benches" / "switch_ron.sp", root / "benches" / "case1_tg.spice"
    assert bench.main([str(deck), "--cell", str(cell)]) == 1
    assert "not on PATH" in capsys.readouterr().err


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"failed \(3\)"):
        ngspice(_deck('echo "x = 1"', "quit 3"), tmp_path)


def test_error_line_with_zero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="nothere"):
        ngspice(_deck('echo "x = $&nothere"'), tmp_path)


def test_time_out_fails(tmp_path):
    spin = _deck("let k = 0", "while 1", "let k = k + 1", "end")
    with pytest.raises(SimulationError, match="did not finish in 1 s"):
        ngspice(spin, tmp_path, timeout=1)


def test_echoed_figures_missing_from_log_fail(tmp_path):
    with pytest.raises(SimulationError, match="echoes ia_ma but the log holds none"):
        ngspice(_deck("quit", 'echo "ia_ma = 1"'), tmp_path)


def test_garbled_echoed_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="ron_boot_kohm = nan"):
        ngspice(_deck('echo "ron_boot_kohm = nan"'), tmp_path)


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figures_skip_the_memory_report():
    log = "\n".join([
        "Circuit: * runner check",
        "x = 1e-3",
        "Total DRAM available = 24101.316 MB.",
        "Stack = 0 bytes.",
        "  x = -2.5  ",
    ])
    assert figures(log) == {"x": [1e-3, -2.5]}


@pytest.mark.parametrize("line", [
    "ron_boot_kohm = nan",
    "ron_boot_kohm = -inf",
    "x = 1.2.3",
    "x = 1.2 V",
    "x =",
    "x = 0 1 2",
])
def test_unreadable_figure_line_fails(line):
    with pytest.raises(SimulationError, match=re.escape(repr(line))):
        figures(f"x = 1\n{line}\n")
