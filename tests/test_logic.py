"""Liberty Boolean expressions."""
import pytest

from odcw import logic


@pytest.mark.parametrize("text, levels, want", [
    ("STROBE&(RDEN|PGMEN)", {"STROBE": 1, "RDEN": 0, "PGMEN": 1}, 1),
    ("STROBE&(RDEN|PGMEN)", {"STROBE": 0, "RDEN": 1, "PGMEN": 1}, 0),
    ("!(RDEN&PGMEN)", {"RDEN": 1, "PGMEN": 1}, 0),
    ("RDEN'*PGMEN", {"RDEN": 0, "PGMEN": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A+B&0", {"A": 1, "B": 1}, 1),
])
def test_value(text, levels, want):
    assert logic.value(text, levels) == want


@pytest.mark.parametrize("text", ["RDEN&&", "RDEN PGMEN", "(RDEN", "", "RDEN&!", "RDEN$"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.ExpressionError):
        logic.parse(text)


def test_pin_without_level_fails():
    with pytest.raises(logic.ExpressionError, match="no level for PGMEN"):
        logic.value("RDEN&PGMEN", {"RDEN": 1})


@pytest.mark.parametrize("text, want", [
    ("RDEN&!PGMEN", {"RDEN": 1, "PGMEN": 0}),
    ("!RDEN&PGMEN", {"RDEN": 0, "PGMEN": 1}),
    ("STROBE&!RDEN&PGMEN", {"STROBE": 1, "RDEN": 0, "PGMEN": 1}),
])
def test_literals(text, want):
    assert logic.literals(text) == want


@pytest.mark.parametrize("text", ["RDEN|PGMEN", "!(RDEN&PGMEN)", "RDEN&!RDEN"])
def test_literals_refuse_other_forms(text):
    with pytest.raises(logic.ExpressionError):
        logic.literals(text)


def test_truth_table_names_missing_pin():
    assert logic.truth_table("A&!B", ["A", "B"]) == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}
    with pytest.raises(logic.ExpressionError, match="uses C"):
        logic.truth_table("A&C", ["A", "B"])
