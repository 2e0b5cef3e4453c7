# ------------------------------------------------------------------------------
# tests/test_switch_bench.py      On-resistance bench against second calculations
# ------------------------------------------------------------------------------

import tomllib

import pytest

from drosh import bench, build
from drosh.bench import SimulationError, figures, ngspice

STEPS = 31


def _deck(root, cell):
    """The bench with `cell` standing in for the series and the shunt switch."""
    return bench.compose((root / "benches" / "switch_ron.sp").read_text(),
                         [cell, cell.replace("sw_tg", "sw_q3")])


def test_plain_resistor_reads_back(root, tmp_path):
    stand_in = "\n".join([
        ".subckt sw_tg A B GN GP PW NW VSS",
        "R1 A B 4.7k",
        "R2 PW VSS 1G",
        "R3 NW VSS 1G",
        ".ends sw_tg",
    ])
    values = figures(ngspice(_deck(root, stand_in), tmp_path))
    for name in ("ron_boot_kohm", "ron_fixed_kohm", "q3_ron_boot_kohm", "q3_ron_fixed_kohm"):
        assert len(values[name]) == STEPS
        assert values[name] == pytest.approx([4.7] * STEPS, rel=2e-3, abs=0)


def test_body_current_stays_out(root, tmp_path):
    stand_in = "\n".join([
        ".subckt sw_tg A B GN GP PW NW VSS",
        "R1 A B 2.2k",
        "R2 A B 1G",
        "R3 PW VSS 3.3k",
        ".ends sw_tg",
    ])
    values = figures(ngspice(_deck(root, stand_in), tmp_path))
    assert values["ron_boot_kohm"] == pytest.approx([2.2] * STEPS, rel=2e-3, abs=0)
    assert values["ron_fixed_kohm"] == pytest.approx([2.2] * STEPS, rel=2e-3, abs=0)


def test_schematic_against_channel_conductance(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["sw_tg"])
    cell = (tmp_path / "spice" / "sw_tg.spice").read_text()
    values = figures(ngspice(_deck(root, cell), tmp_path))
    bench = values["ron_boot_kohm"][15]

    # Channel conductance of every finger at 1.5 V, bodies at the signal
    devices = [f"@m.xb.{line.split()[0].lower()}.msky130_fd_pr__{line[2].lower()}fet_g5v0d10v5[gds]"
               for line in cell.splitlines() if line.startswith("XM")]
    switch = next(entry for entry in tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]
                  if entry["name"] == "sw_tg")
    assert len(devices) == switch["nfet"]["fingers"] + switch["pfet"]["fingers"]
    deck = _deck(root, cell).replace("dc VCM 0 3.0 0.1", "alter VCM dc=1.5\nop")
    deck = deck.replace("let ron_boot", "\n".join(
        [f"let g{index} = {name}" for index, name in enumerate(devices)]
        + ["let gsum = " + " + ".join(f"g{index}" for index in range(len(devices))),
           'echo "gsum = $&gsum"', "quit", "let ron_boot"]))
    conductance = figures(ngspice(deck, tmp_path))["gsum"][0]

    # gds is the intrinsic channel's and leaves out the diffusion resistance that
    # nrd and nrs add in series, which reads 3 % here; a factor of 2 still fails.
    assert bench == pytest.approx(1e-3 / conductance, rel=0.05, abs=0)
    assert bench > 1e-3 / conductance


def test_missing_cell_fails(root, tmp_path):
    with pytest.raises(SimulationError):
        ngspice(_deck(root, "* no switch here"), tmp_path)


def test_compose_keeps_title_first(root):
    deck = _deck(root, "* cell here").splitlines()
    assert deck[0].startswith("* ---")
    assert deck[1].startswith(".lib ") and deck[1].endswith(" tt")
    assert deck[2:5] == [".temp 27", ".param vdd=3.3", "* cell here"]


def test_command_missing_deck_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "absent.sp")]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_missing_cell_file_fails(root, tmp_path, capsys):
    deck = str(root / "benches" / "switch_ron.sp")
    assert bench.main([deck, "--cell", str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_runs_the_case_cell(root, capsys):
    deck, cell = root / "benches" / "switch_ron.sp", root / "benches" / "case1_tg.spice"
    assert bench.main([str(deck), "--cell", str(cell), "--corner", "ss", "--temp", "-40",
                       "--vdd", "3.0"]) == 0
    values = figures(capsys.readouterr().out)
    assert len(values["ron_boot_kohm"]) == STEPS
    assert max(values["ron_fixed_kohm"]) > max(values["ron_boot_kohm"])
