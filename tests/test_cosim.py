# ------------------------------------------------------------------------------
# tests/test_cosim.py      Phase generator library under d_cosim
# ------------------------------------------------------------------------------

import ctypes
import os
import re
import subprocess

import pytest

from drosh import bench
from drosh.bench import SimulationError, figures, ngspice

TICK_NS = 781.25

# Tick 1 is the first rising clock edge after the release, at 4.5 ticks.
START_TICKS = 3.5

# The clock's rise to the bridge threshold, the adc_bridge and d_cosim delays
# of 1 ns each, and half of the dac_bridge edge
LATENCY_NS = 0.35 + 1.0 + 1.0 + 0.1

# Tick of every edge after the release, from rtl/phase_gen.v as parameterised
EDGES = {
    "vg1_rise_1": 2,
    "vg3_fall_1": 3,   "vg4_rise_1": 3,
    "vg3_rise_1": 64,  "vg4_fall_1": 64,
    "vg1_fall_1": 65,
    "vg2_rise_1": 66,
    "vg3_fall_2": 67,  "vg4_rise_2": 67,
    "vg3_rise_2": 128, "vg4_fall_2": 128,
    "vg2_fall_1": 129,
    "vg1_rise_2": 130,
    "vg3_fall_3": 131, "vg4_rise_3": 131,
}


@pytest.fixture(scope="module")
def library(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    done = subprocess.run(["bash", str(root / "rtl" / "cosim" / "build.sh"), str(folder)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return folder / "phase_gen.so"


def _run(cases, folder, library=None):
    if library is not None:
        os.symlink(library, folder / "phase_gen.so")
    return figures(ngspice((cases / "phase_gen_cosim.sp").read_text(), folder))


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def test_library_has_cosim_entry(library):
    assert ctypes.CDLL(str(library)).Cosim_setup


def test_build_fails_without_source(root, tmp_path):
    script = tmp_path / "rtl" / "cosim" / "build.sh"
    script.parent.mkdir(parents=True)
    script.write_text((root / "rtl" / "cosim" / "build.sh").read_text())
    done = subprocess.run(["bash", str(script), str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no phase_gen.so" in done.stderr


# ------------------------------------------------------------------------------
# Bridge outputs
# ------------------------------------------------------------------------------

def test_reset_levels(cases, tmp_path, library):
    values = _run(cases, tmp_path, library)
    assert [values[f"vg{k}_reset"][0] for k in (1, 2, 3, 4)] == pytest.approx([0, 0, 1.8, 0], abs=1e-3)


def test_edges_at_rtl_ticks(cases, tmp_path, library):
    values = _run(cases, tmp_path, library)
    for name, tick in EDGES.items():
        expected = (START_TICKS + tick) * TICK_NS + LATENCY_NS
        assert values[name][0] * 1e9 == pytest.approx(expected, abs=0.5), name

    pulse = (values["vg3_fall_2"][0] - values["vg3_rise_1"][0]) * 1e9
    assert pulse == pytest.approx(3 * TICK_NS, abs=0.5)

    # No edge beyond those listed
    counts = [values[f"vg{k}_edges"][0] for k in (1, 2, 3, 4)]
    assert counts == [sum(name.startswith(f"vg{k}_") for name in EDGES) for k in (1, 2, 3, 4)]


def test_missing_library_fails(cases, tmp_path):
    with pytest.raises(SimulationError, match="failed to load"):
        _run(cases, tmp_path)


# ------------------------------------------------------------------------------
# Library path of the bench
# ------------------------------------------------------------------------------

def test_root_is_the_project(root):
    deck = bench.compose('* title\n.model a d_cosim(simulation = "$ROOT/x.so" b = "${ROOT}/y")\n')
    assert f'"{root}/x.so"' in deck
    assert f'"{root}/y"' in deck
    assert "$" not in deck


def test_bench_loads_what_make_builds(root):
    deck = bench.compose((root / "benches" / "phases.sp").read_text())
    loaded = re.findall(r'd_cosim\(simulation = "([^"]+)"\)', deck)
    built = re.findall(r"^COSIM\s*:=\s*(\S+)", (root / "Makefile").read_text(), re.MULTILINE)
    assert loaded == [f"{root}/{built[0]}/phase_gen.so"]
