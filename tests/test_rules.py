import json

import pytest

from arden.layout.rules import RuleError, Rules, kit_rules, layer_map_path


def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        Rules(tmp_path / "none.json")


def test_garbled_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{ drc_rules: ")
    with pytest.raises(RuleError, match="garbled"):
        Rules(path)


def test_table_without_rules(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"other": {}}))
    with pytest.raises(RuleError, match="garbled"):
        Rules(path)


def test_missing_layer_map(tmp_path):
    with pytest.raises(RuleError, match="layer map missing"):
        Rules(map_path=tmp_path / "none.lyp")


def test_unknown_rule():
    with pytest.raises(RuleError, match="unknown rule M1.zz"):
        kit_rules()("M1.zz")


def test_width_one_step_under_minimum():
    rules = kit_rules()
    minimum = rules("M1.a")
    assert rules.check_width(minimum, "M1.a") == minimum
    with pytest.raises(RuleError, match="under M1.a"):
        rules.check_width(round(minimum - rules.grid, 6), "M1.a")


def test_width_off_grid():
    with pytest.raises(RuleError, match="off the"):
        kit_rules().check_width(0.1625, "M1.a")


def test_values_come_from_the_kit():
    rules = kit_rules()
    table = json.loads(rules.table_path.read_text())["drc_rules"]
    assert rules("Cnt.a") == table["Cnt_a"]
    assert rules.layer("Activ.drawing") == (1, 0)
    assert layer_map_path().is_file()


def test_rule_missing_from_the_table_comes_from_the_deck_text():
    rules = kit_rules()
    assert "M2_c1" not in rules.values
    assert rules("M2.c1") == 0.05


def test_deck_rule_read_from_a_case(tmp_path):
    (tmp_path / "t.drc").write_text('end.().output("Zz.a", "Min. Zz width = 0.33")\\n')
    rules = Rules(deck_path=tmp_path)
    assert rules("Zz.a") == 0.33
    with pytest.raises(RuleError, match="unknown rule Zz.b"):
        rules("Zz.b")


def test_missing_deck_folder_fails(tmp_path):
    with pytest.raises(RuleError, match="decks missing"):
        Rules(deck_path=tmp_path / "none")("Zz.a")
