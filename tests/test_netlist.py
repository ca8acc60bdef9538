import pytest

from barley.netlist import RecordError, fold

NETLIST = """* block, extracted by Magic
.subckt block a b bias vss
X0 a bias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.5 l=1
X1 vss bias a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.5 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=29 ps=300 w=0.5 l=1
X3 b bias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
X4 b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X5 b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X6 vss b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
C0 a b 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_fold_with_mult_and_a_dummy_goes():
    folded = devices(fold(NETLIST))
    assert len(folded) == 4
    first = folded[0]
    assert first[1:5] == ["a", "bias", "vss", "vss"]
    assert "m=2" in first and "mult=2" in first
    assert "ad=0.2" in first and "pd=2" in first
    assert not any("as=29" in " ".join(line) for line in folded)


def test_other_nets_and_the_plate_order_stay_apart():
    folded = devices(fold(NETLIST))
    assert folded[1][1] == "b" and "m=" not in " ".join(folded[1])
    caps = [line for line in folded if "cap_mim" in line[3]]
    assert [line[1:3] for line in caps] == [["b", "vss"], ["vss", "b"]]
    assert "m=2" in caps[0] and "m=" not in " ".join(caps[1])


def test_capacitors_and_the_subcircuit_lines_are_kept():
    text = fold(NETLIST)
    assert "C0 a b 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt block a b bias vss"
    assert text.rstrip().endswith(".ends")


def test_a_garbled_parameter_fails():
    with pytest.raises(RecordError):
        fold(NETLIST.replace("w=0.5 l=1\nX3", "w0.5 l=1\nX3"))


def test_an_already_multiplied_device_fails():
    with pytest.raises(RecordError):
        fold(NETLIST.replace("X3 b bias vss vss sky130_fd_pr__nfet_01v8 ad=0.1", "X3 b bias vss vss sky130_fd_pr__nfet_01v8 m=2 ad=0.1"))
