# ------------------------------------------------------------------------------
# tests/conftest.py      Shared paths of the tests
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from drosh import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def _value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {_value(entry)}" for key, entry in item.items()) + "}"
    if isinstance(item, list):
        return "[" + ", ".join(_value(entry) for entry in item) + "]"
    return repr(item)


@pytest.fixture
def run_case(tmp_path, capsys):
    """Builds a parameter file written from a table; gives status, error and output folder."""
    def run(data):
        params = tmp_path / "case.toml"
        lines = [f'kit = "{data["kit"]}"']
        for cell in data["cell"]:
            lines.append("[[cell]]")
            lines += [f"{key} = {_value(entry)}" for key, entry in cell.items()]
        params.write_text("\n".join(lines) + "\n")
        out = tmp_path / "out"
        status = build.main([str(params), "--out", str(out)])
        return status, capsys.readouterr().err, out
    return run
