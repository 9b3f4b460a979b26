import pytest

from retab import RetabError, cli, wiring

CASES = wiring.Path(__file__).parent / "cases"


def test_totals_match_the_cards_summed_by_hand():
    # A: 2 to VDD, 1.5 to VSS, 0.25 + 0.75 to B and 0.5 to NET_1; B: 1 to VDD and 1 to A
    a, b = wiring.report(CASES / "wiring.spice", ["A", "b"])
    assert a["total"] == pytest.approx(5.0) and (a["VDD"], a["VSS"]) == pytest.approx((2.0, 1.5))
    assert a["largest"] == [("B", pytest.approx(1.0)), ("NET_1", pytest.approx(0.5))]
    assert b["total"] == pytest.approx(2.0) and b["VSS"] == 0.0 and b["largest"] == [("A", pytest.approx(1.0))]


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_largest_coupling_comes_first_whatever_the_card_order(tmp_path, order):
    path = CASES / "wiring_couplings.spice"
    if order == "reversed":
        lines = path.read_text().splitlines()
        cards = [line for line in lines if line.startswith("C")]
        path = tmp_path / "reversed.spice"
        path.write_text("\n".join([line for line in lines if not line.startswith("C")][:-1] + cards[::-1] + [".ends"]) + "\n")
    (row,) = wiring.report(path, ["A"])
    assert row["largest"] == [("C", pytest.approx(2.0)), ("B", pytest.approx(0.6)), ("NET_1", pytest.approx(0.5))]


@pytest.mark.parametrize("name, text, message", [
    ("garbled", None, r"wiring_garbled.spice:4: 'two' is not a capacitance"),
    ("short", "Cw0 A VDD\n", "needs a name, two nets and a value"),
    ("negative", "Cw0 A VDD -1f\n", "is not a capacitance"),
    ("empty", "* no cards\n", "holds no capacitor card"),
])
def test_bad_netlist_fails(tmp_path, name, text, message):
    path = CASES / "wiring_garbled.spice" if text is None else tmp_path / f"{name}.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RetabError, match=message):
        wiring.report(path, ["A"])


def test_missing_netlist_or_net_fails(tmp_path):
    with pytest.raises(RetabError, match="cannot read"):
        wiring.report(tmp_path / "absent.spice", ["A"])
    with pytest.raises(RetabError, match="no capacitor card names D"):
        wiring.report(CASES / "wiring.spice", ["D"])


def test_command_prints_one_line_per_net(capsys):
    assert cli.main(["wiring", str(CASES / "wiring.spice"), "A", "B"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[1].split()[:4] == ["A", "5.00", "2.00", "1.50"]
