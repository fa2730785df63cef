import pytest

from layout.merge_fingers import NetlistError, main, merge

NFET = "sky130_fd_pr__nfet_01v8"

SMALL = f"""* vco, extracted by Magic
.subckt small a b y vss
X0 y a vss vss {NFET} ad=0.58 pd=4.29 as=0.33 ps=2.33 w=2 l=0.15
X1 vss a y vss {NFET} ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 y a vss vss {NFET} ad=0.33 pd=2.33 as=0.58 ps=4.29 w=2 l=0.15
X3 y b vss vss {NFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 y a vss vss {NFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=0.15
X5 y a vss vss {NFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X6 a y sky130_fd_pr__cap_mim_m3_1 l=3.96 w=3.3
Cw0 a y 1.5e-15
Cw1 y vss 2.25e-15
.ends small
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words if "=" in word))
    return found


def test_fingers_merge_with_junctions_by_node():
    text, fingers, merged = merge(SMALL)
    found = devices(text)
    assert (fingers, merged) == (6, 4)
    nodes, values = found["X0"]
    assert nodes == ["y", "a", "vss", "vss"]
    assert values["m"] == values["mult"] == "3" and values["w"] == "2" and "nf" not in values
    # X1 has its drain on vss, so its ad joins the source side
    assert float(values["ad"]) * 3 == pytest.approx(0.58 + 0.33 + 0.33)
    assert float(values["as"]) * 3 == pytest.approx(0.33 + 0.62 + 0.58)
    assert float(values["pd"]) * 3 == pytest.approx(4.29 + 2.33 + 2.33)
    assert float(values["ps"]) * 3 == pytest.approx(2.33 + 4.62 + 4.29)
    assert "X1" not in found and "X2" not in found


def test_unequal_devices_stay_apart():
    found = devices(merge(SMALL)[0])
    for name in ("X3", "X4", "X5"):
        assert "m" not in found[name][1]
    assert found["X4"][1]["w"] == "1" and found["X5"][1]["l"] == "0.35"


def test_wiring_and_order_kept():
    text = merge(SMALL)[0]
    lines = text.splitlines()
    assert lines[1] == ".subckt small a b y vss"
    assert "X6 a y sky130_fd_pr__cap_mim_m3_1 l=3.96 w=3.3" in lines
    assert lines[-3:] == ["Cw0 a y 1.5e-15", "Cw1 y vss 2.25e-15", ".ends small"]


def test_garbled_input_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge(SMALL.replace("w=2 l=0.15", "w=2u l=0.15", 1))
    with pytest.raises(NetlistError):
        merge(SMALL.replace("ad=0.62 ", "", 1))
    with pytest.raises(NetlistError):
        merge(SMALL.replace(".ends small\n", ""))
    with pytest.raises(NetlistError):
        merge(SMALL.replace("Cw0 a y", "Lw0 a y"))
    (tmp_path / "bad.spice").write_text(SMALL.replace("X3 y b", "X3 y b ad=1"))
    assert main([str(tmp_path / "bad.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
