import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

# Two fingers of one input device, the second drawn the other way round, one
# finger of a tail, a guard-ring dummy with all four terminals on vss, a
# resistor and a wire capacitor.
NETLIST = """* array, extracted by Magic
.subckt unit a b g t vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=361.9 ps=2.67k w=4 l=0.5
X1 a g t vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.6 ps=5 w=3.75 l=0.65
X2 t g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=6 as=0.8 ps=7 w=3.75 l=0.65
X3 t b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 a b vss sky130_fd_pr__res_high_po_0p69 l=5.85
Cw0 a t 1.5e-15
.ends unit
"""


def merged(tmp_path, text=NETLIST):
    (tmp_path / "in.spice").write_text(text)
    merge_fingers.main(["merge_fingers.py", str(tmp_path / "in.spice"), str(tmp_path / "out.spice")])
    return (tmp_path / "out.spice").read_text().splitlines()


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_add_with_the_flipped_finger_turned_round(tmp_path):
    lines = merged(tmp_path)
    device = [line for line in lines if line.startswith("X1 ")]
    assert len(device) == 1
    assert device[0].split()[1:6] == ["a", "g", "t", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(device[0])
    assert float(values["w"]) == pytest.approx(7.5)
    assert float(values["ad"]) == pytest.approx(0.5 + 0.8)
    assert float(values["as"]) == pytest.approx(0.6 + 0.7)
    assert float(values["pd"]) == pytest.approx(4 + 7)
    assert float(values["ps"]) == pytest.approx(5 + 6)
    assert values["nf"] == "2" and values["l"] == "0.65"


def test_dummy_on_one_net_leaves_and_the_rest_stays(tmp_path):
    lines = merged(tmp_path)
    assert not any(line.startswith("X0 ") for line in lines)
    assert any(line.startswith("X3 ") and "nf=1" in line for line in lines)
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p69 l=5.85" in lines
    assert "Cw0 a t 1.5e-15" in lines
    assert lines[0].startswith("* array") and "generated" in lines[1]
    assert lines[-1] == ".ends unit"


def test_suffixes_are_read():
    assert merge_fingers.value("2.67k") == pytest.approx(2670)
    assert merge_fingers.value("3meg") == pytest.approx(3e6)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.value("wide")


@pytest.mark.parametrize("text", [
    "* no subcircuit\nX1 a g t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".subckt r a b\n.ends r\n",
    ".subckt u a g t vss\nX1 a g t vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends u\n",
])
def test_netlists_it_cannot_read_fail(tmp_path, text):
    with pytest.raises(merge_fingers.MergeError):
        merged(tmp_path, text)


def test_a_netlist_of_resistors_passes_unchanged(tmp_path):
    text = ".subckt r a b\nX4 a b sky130_fd_pr__res_generic_po w=26.8 l=10.83\nC0 a b 1.5e-15\n.ends r\n"
    lines = merged(tmp_path, text)
    assert [line for line in lines if not line.startswith("*")] == text.splitlines()
