# ------------------------------------------------------------------------------
# tests/test_rtl.py      Phase generator testbench, clean and with faults
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

SETTINGS = [(128, 1, 3), (64, 2, 6)]


@pytest.fixture
def rtl(root, tmp_path):
    shutil.copytree(root / "rtl", tmp_path / "rtl")
    return tmp_path / "rtl"


def _patch(root, rtl, name):
    patch = root / "tests" / "faults" / name
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=rtl.parent,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr


def _simulate(rtl, div, dead, ton, periods=None):
    """Builds and runs the testbench; gives the exit code and the output."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH")

    image = rtl / f"phase_gen_{div}_{dead}_{ton}.vvp"
    params = {"DIV": div, "DEAD": dead, "TON": ton}
    if periods is not None:
        params["PERIODS"] = periods
    build = [tools["iverilog"], "-g2012", "-Wall", "-o", str(image)]
    build += [f"-Ptb_phase_gen.{key}={value}" for key, value in params.items()]
    build += [str(rtl / "tb_phase_gen.v"), str(rtl / "phase_gen.v")]
    done = subprocess.run(build, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    done = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def _checks(output):
    return set(re.findall(r"^FAIL (\w+) DIV=", output, re.MULTILINE))


# ------------------------------------------------------------------------------
# Clean design
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("div, dead, ton", SETTINGS)
def test_clean_passes(rtl, div, dead, ton):
    status, output = _simulate(rtl, div, dead, ton)
    assert status == 0, output
    assert "FAIL" not in output
    assert output.splitlines()[-1] == f"PASS phase_gen DIV={div} DEAD={dead} TON={ton}"


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

# At DEAD = 2 and TON = 6 the short pulse still covers its swap with two ticks
# to spare, so only its width gives it away.
@pytest.mark.parametrize("patch, setting, check", [
    ("rtl_overlap.patch",   SETTINGS[0], "overlap"),
    ("rtl_overlap.patch",   SETTINGS[1], "overlap"),
    ("rtl_vg3_short.patch", SETTINGS[0], "cover"),
    ("rtl_vg3_short.patch", SETTINGS[1], "width"),
])
def test_fault_fails(root, rtl, patch, setting, check):
    _patch(root, rtl, patch)
    status, output = _simulate(rtl, *setting)
    assert status != 0, output
    assert check in _checks(output), output
    assert "PASS" not in output


def test_short_run_fails(rtl):
    status, output = _simulate(rtl, *SETTINGS[0], periods=3)
    assert status != 0, output
    assert _checks(output) == {"seen"}, output


def test_missing_iverilog_fails(rtl, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(pytest.fail.Exception, match="iverilog and vvp not on PATH"):
        _simulate(rtl, *SETTINGS[0])
