# ------------------------------------------------------------------------------
# tests/test_rules.py      Rule values against the kit's own decks
# ------------------------------------------------------------------------------

import re

import pytest

from drosh.kit import RULES, Kit


def _statements(path, joiner):
    text = path.read_text()
    if joiner:
        text = re.sub(r"\\\s*\n", " ", text)
    return text.splitlines()


@pytest.fixture(scope="module")
def decks():
    kit = Kit.find("sky130A")
    klayout = kit.root / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    return _statements(kit.magic_tech, True) + _statements(klayout, False)


def _numbers(statement):
    found = set()
    for token in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)(?:um)?", statement):
        found.add(round(float(token), 4))
    return found


@pytest.mark.parametrize("key", sorted(RULES))
def test_rule_is_the_kits(decks, key):
    value, rule = RULES[key]
    wanted = {round(value, 4), round(value * 1000, 4)}
    tags = (f"({rule})", f"{rule} ", f"\"{rule}\"", f"({rule},")
    hits = [line for line in decks if any(tag in line for tag in tags)]
    assert hits, f"rule {rule} is not in the kit's decks"
    assert any(wanted & _numbers(line) for line in hits), \
        f"{key} = {value} um is not the value of {rule}: {hits[:2]}"


@pytest.mark.parametrize("key", ["mvdiff_width", "nwell_mvdiff_ptap_space", "licon", "m2_over_via_dir",
                                 "nwell_over_dnwell_in", "pcon_pdiff_space"])
def test_bumped_rule_is_caught(decks, key):
    value, rule = RULES[key]
    bumped = round(value + 0.005, 4)
    tags = (f"({rule})", f"{rule} ", f"\"{rule}\"", f"({rule},")
    hits = [line for line in decks if any(tag in line for tag in tags)]
    assert not any({bumped, round(bumped * 1000, 4)} & _numbers(line) for line in hits)
