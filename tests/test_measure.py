"""Capacitance balance of extracted netlists"""

import pytest

from conftest import CASES
from wesmi.measure import (MeasureError, balance_pct, disagreements, main, net_capacitance,
                           spice_number, total_ff)

CASE = CASES / "quad_capacitance.spice"


def test_spice_numbers_take_their_suffix():
    assert spice_number("2e-15") == pytest.approx(2e-15)
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("3MEG") == pytest.approx(3e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("1.5fF") == pytest.approx(1.5e-15)
    for bad in ("", "f", "1.2.3", "abc", "1.5x", "2 f"):
        with pytest.raises(MeasureError):
            spice_number(bad)


def test_net_totals_match_the_hand_sums():
    totals = net_capacitance(CASE.read_text(), "quad")
    assert totals["out_p"] == pytest.approx(3e-15)
    assert totals["out_n"] == pytest.approx(4e-15)
    assert totals["gnd"] == pytest.approx(4.5e-15)


def test_balance_is_the_difference_over_the_mean_in_either_order():
    totals = net_capacitance(CASE.read_text(), "quad")
    expected = 100 * 1 / 3.5
    assert balance_pct(totals, "out_p", "out_n") == pytest.approx(expected)
    assert balance_pct(totals, "out_n", "out_p") == pytest.approx(expected)
    assert balance_pct(totals, "lo_p", "lo_n") == pytest.approx(100 * 0.5 / 1.25)


def test_missing_net_subcircuit_and_garbled_value_fail():
    text = CASE.read_text()
    with pytest.raises(MeasureError, match="tail_a"):
        balance_pct(net_capacitance(text, "quad"), "tail_a", "out_p")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        net_capacitance(text, "absent")
    with pytest.raises(MeasureError, match="not a SPICE number"):
        net_capacitance(text.replace("1.5f", "1.5x f"), "quad")
    with pytest.raises(MeasureError, match="no value"):
        net_capacitance(text.replace("Cw2 out_p lo_p 1f", "Cw2 out_p lo_p"), "quad")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        net_capacitance(text.replace(".ends quad", ""), "quad")


def test_command_prints_figures_and_fails_without_a_netlist(tmp_path, capsys, monkeypatch):
    assert main(["--netlist", str(CASE), "--cell", "quad", "--pair", "out", "out_p", "out_n"]) == 0
    assert capsys.readouterr().out.strip() == "out_balance_pct = 28.57"
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--cell", "quad", "--pair", "out", "out_p", "out_n"]) == 2
    assert main(["--netlist", str(tmp_path / "absent.spice"), "--cell", "quad",
                 "--pair", "out", "out_p", "out_n"]) == 2


def test_totals_print_in_femtofarads_and_fail_on_a_missing_net(capsys):
    totals = net_capacitance(CASE.read_text(), "quad")
    assert total_ff(totals, "out_n") == pytest.approx(4.0)
    assert total_ff(totals, "out_p") == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="tail_a"):
        total_ff(totals, "tail_a")
    assert main(["--netlist", str(CASE), "--cell", "quad", "--pair", "lo", "lo_p", "lo_n",
                 "--total", "out_p", "--total", "out_n"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["lo_balance_pct = 40", "out_p_fF = 3",
                                                      "out_n_fF = 4"]
    assert main(["--netlist", str(CASE), "--cell", "quad", "--total", "tail_a"]) == 2
    assert main(["--netlist", str(CASE), "--cell", "quad"]) == 2
    assert "nothing to measure" in capsys.readouterr().err


# Step and settling comparisons

TOLERANCES = {"gain_db": 0.01, "phase_deg": 0.5}


@pytest.mark.parametrize("name, tolerance", sorted(TOLERANCES.items()))
def test_a_difference_just_past_a_tolerance_is_named_in_either_order(name, tolerance):
    first = {"gain_db": 1.0, "phase_deg": -30.0}
    inside = dict(first, **{name: first[name] + 0.999 * tolerance})
    past = dict(first, **{name: first[name] + 1.001 * tolerance})
    assert disagreements(first, inside, TOLERANCES) == []
    assert disagreements(inside, first, TOLERANCES) == []
    assert disagreements(first, past, TOLERANCES) == [name]
    assert disagreements(past, first, TOLERANCES) == [name]


def test_every_figure_past_its_tolerance_is_named():
    first = {"gain_db": 1.0, "phase_deg": -30.0}
    second = {"gain_db": 1.02, "phase_deg": -31.0}
    assert disagreements(first, second, TOLERANCES) == ["gain_db", "phase_deg"]


@pytest.mark.parametrize("second, message", [
    ({"gain_db": 1.0}, "second run has no figure phase_deg"),
    ({"gain_db": float("nan"), "phase_deg": 0.0}, "no number"),
    ({"gain_db": "1.0", "phase_deg": 0.0}, "no number"),
    ({"gain_db": True, "phase_deg": 0.0}, "no number"),
])
def test_a_missing_or_garbled_figure_fails(second, message):
    with pytest.raises(MeasureError, match=message):
        disagreements({"gain_db": 1.0, "phase_deg": 0.0}, second, TOLERANCES)
    with pytest.raises(MeasureError):
        disagreements(second, {"gain_db": 1.0, "phase_deg": 0.0}, TOLERANCES)
