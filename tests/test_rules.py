import pytest

from yoring import kit
from yoring.layout.rules import RULES, deck_key, half_space, snap


def test_every_rule_matches_the_kit_deck():
    deck = kit.deck_rules()
    for name, entry in RULES.items():
        assert deck_key(name) in deck, f"{name} is not in the kit's deck"
        assert deck[deck_key(name)] == pytest.approx(entry.value, abs=1e-9), name


def test_every_rule_cites_a_section():
    for name, entry in RULES.items():
        assert entry.title and entry.section[0].isdigit(), name


def test_a_changed_kit_value_is_caught(monkeypatch):
    deck = dict(kit.deck_rules())
    deck["Gat_a"] = 0.135
    monkeypatch.setattr(kit, "deck_rules", lambda: deck)
    with pytest.raises(AssertionError):
        test_every_rule_matches_the_kit_deck()


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.deck_rules()


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="kit .nokit. is not installed"):
        kit.deck_rules("nokit")


def test_snap_rounds_away_from_the_shape():
    assert snap(0.105) == 0.105
    assert snap(0.1051) == 0.11
    assert half_space("M1.b") == 0.09
    assert half_space("Mn.b") == 0.105
