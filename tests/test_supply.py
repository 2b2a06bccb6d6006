import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import supply  # noqa: E402


def test_figures_reads_named_lines():
    text = "junk\npath_na = 15.25\nlogic_na = 2.5\nkept_read = 7\nother = 1\n"
    assert supply.figures(text, ["path_na", "kept_read"]) == {"path_na": 15.25, "kept_read": 7.0}


@pytest.mark.parametrize("text", [
    "path_na = 15.25\n",                       # kept_read missing
    "path_na = \nkept_read = 7\n",             # a failed measure echoes nothing
    "path_na = abc\nkept_read = 7\n",
    "path_na = nan\nkept_read = 7\n",
    "path_na = 1\npath_na = 2\nkept_read = 7\n",
])
def test_figures_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(supply.SupplyError):
        supply.figures(text, ["path_na", "kept_read"])


def test_power_down_counts_the_greater_carrier_case_and_the_worst_kept_mode():
    path = {(0, 0.0): 15.0, (0, 0.4): 7.0, (7, 0.0): 16.0, (7, 0.4): 30.0}
    domain = {0: 26.0, 7: 5.0}
    # mode 0: 15 + 26 = 41; mode 7: 30 + 5 = 35
    assert supply.power_down(path, domain) == (41.0, 0, 15.0, 26.0)


def test_power_down_picks_the_worst_in_either_order():
    path = {(0, 0.0): 10.0, (0, 0.4): 20.0, (7, 0.0): 40.0, (7, 0.4): 5.0}
    forward = supply.power_down(path, {0: 1.0, 7: 2.0})
    backward = supply.power_down(dict(reversed(list(path.items()))), {7: 2.0, 0: 1.0})
    assert forward == backward == (42.0, 7, 40.0, 2.0)


def test_power_down_needs_every_kept_mode_on_both_sides():
    with pytest.raises(supply.SupplyError):
        supply.power_down({(0, 0.0): 10.0}, {0: 1.0, 7: 2.0})
    with pytest.raises(supply.SupplyError):
        supply.power_down({}, {})


def test_main_fails_without_the_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert supply.main([]) == 1


def test_main_fails_on_an_unknown_argument():
    assert supply.main(["--everything"]) == 1
