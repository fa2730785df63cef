import pytest

from benches import wiring


def test_coupling_capacitance_counts_on_both_nets(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco r1 vss\nX0 r1 vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n"
                    "Cw0 r1 vss 2e-15\nCw1 r1 r2 3.5f\n.ends\n.subckt other a\nCw0 a r1 1e-12\n.ends\n")
    total = wiring.net_capacitance(path)
    assert total["r1"] == pytest.approx(5.5e-15)
    assert total["vss"] == pytest.approx(2e-15)
    assert total["r2"] == pytest.approx(3.5e-15)


def test_a_netlist_without_wiring_is_refused(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco r1 vss\n.ends\n")
    with pytest.raises(SystemExit):
        wiring.net_capacitance(path)
