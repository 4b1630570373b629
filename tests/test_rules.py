import pytest

from jabtile import rules


@pytest.mark.parametrize("w, l, fingers", [
    (0.15, 0.13, 1), (10, 0.13, 1), (0.3, 10, 1), (0.29, 0.13, 1), (0.305, 0.13, 1), (0.6, 0.13, 3), (1.0, 0.13, 2),
])
def test_sizes_inside_the_rules(w, l, fingers):
    size = rules.check("sg13_lv_nmos", w, l, fingers)
    assert size.w_nm == round(w * 1000) and size.l_nm == round(l * 1000)


@pytest.mark.parametrize("w, l, fingers, words", [
    (0.155, 0.13, 1, "no multiple of 10 nm"),
    (0.295, 0.13, 1, "no multiple of 10 nm"),
    (0.1525, 0.13, 1, "off the 5 nm grid"),
    (0.5, 0.13, 3, "off the 5 nm grid"),
    (0.145, 0.13, 1, "outside 0.15 to 10 um"),
    (10.005, 0.13, 1, "outside 0.15 to 10 um"),
    (0.3, 0.125, 1, "L 0.125 um is outside"),
    (0.3, 10.005, 1, "L 10.005 um is outside"),
    (0.3, 0.13, 0, "less than 1"),
    ("0.3u", 0.13, 1, "not a number"),
])
def test_sizes_past_the_rules(w, l, fingers, words):
    with pytest.raises(rules.RuleError, match=words):
        rules.check("sg13_lv_pmos", w, l, fingers)


def test_unknown_device():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.check("nokit", 0.3, 0.13)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.check("sg13_lv_nmos", 0.3, 0.13)


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleError, match="has no ihp-sg13g2"):
        rules.check("sg13_lv_nmos", 0.3, 0.13)
