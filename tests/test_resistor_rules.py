# ---------------------------------------------------------------------------
# test_resistor_rules.py : resistor sizes against the kit rules
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "check"))
from resistor_rules import RuleError, kit_minima, number, resistors, violations  # noqa: E402

DECK = '''
end.().output("Rsil.a", "Min. GatPoly width = 0.50")
end.().output("Rsil.f", "Min. RES length = 0.50")
end.().output("Rppd.a", "Min. GatPoly width = 0.50")
end.().output("Rppd.e", "Min. SalBlock length = 0.50")
end.().output("Rhi.a", "Min. GatPoly width = 0.50")
end.().output("Rhi.f", "Min. SalBlock length = 0.50")
'''

NETLIST = """
.subckt cell a b vss
XR5 a m vss rppd w=8e-6 l=0.04e-6 m=1 b=0
XR6 m b vss rppd w=2e-6
+ l=0.5e-6 m=1 b=0
XR7 a b vss rsil w=0.4u l=2u m=1 b=0
XQ1 a b m vss npn13G2 Nx=1
.ends
"""


def test_minima_from_the_kit_deck():
    minima = kit_minima(DECK)
    assert minima["rppd"] == pytest.approx((0.5e-6, 0.5e-6))
    assert set(minima) == {"rppd", "rsil", "rhigh"}


def test_deck_without_a_rule_fails():
    with pytest.raises(RuleError):
        kit_minima(DECK.replace("Rppd.e", "Rppd.x"))


def test_short_rppd_and_narrow_rsil_are_flagged():
    found = resistors(NETLIST, "cell.spice")
    assert [entry[1] for entry in found] == ["xr5", "xr6", "xr7"]
    problems = violations(found, kit_minima(DECK))
    assert len(problems) == 2
    assert "xr5" in problems[0] and "Rppd.e" in problems[0]
    assert "xr7" in problems[1] and "Rsil.a" in problems[1]


def test_length_at_the_minimum_passes():
    found = resistors("XR1 a b vss rppd w=0.5e-6 l=0.5e-6 m=1 b=0\n", "x")
    assert violations(found, kit_minima(DECK)) == []


@pytest.mark.parametrize("line", ["XR1 a b vss rppd w=2e-6 m=1\n", "XR1 a b vss rppd w=2e-6 l=short\n"])
def test_missing_or_garbled_size_fails(line):
    with pytest.raises(RuleError):
        resistors(line, "x")


def test_units():
    assert number("0.5u") == pytest.approx(0.5e-6)
    assert number("38.64e-6") == pytest.approx(38.64e-6)
