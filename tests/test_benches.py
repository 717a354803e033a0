import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CONVERTER_DECKS = ["ramp", "ramp400", "sine", "wakeup", "clocked"]


def source_nodes(text):
    """The nodes that the input sources drive, ahead of the 50 ohm resistors to vinp and vinn."""
    nodes = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and words[2] in ("vinp", "vinn") and words[3] == "50":
            nodes[words[2]] = words[1]
    return nodes


def recorded_input(text):
    found = re.search(r"^wrdata \S+ v\(clk\)(?: v\(clk_dig\))? v\((\w+)\)-v\((\w+)\)", text, re.M)
    if not found:
        raise AssertionError("the deck records no input difference after v(clk)")
    return found.groups()


@pytest.mark.parametrize("deck", CONVERTER_DECKS)
def test_converter_decks_read_the_input_at_its_sources(deck):
    # At the slow corners the pins have not recovered from the track start's kickback at the
    # sampling edge and read about 3 % low, which narrowed the ramp's full scale against DC levels.
    text = (BENCHES / f"{deck}.sp").read_text()
    nodes = source_nodes(text)
    assert set(nodes) == {"vinp", "vinn"}, f"{deck} has no 50 ohm source resistors into vinp and vinn"
    assert recorded_input(text) == (nodes["vinp"], nodes["vinn"])


def test_a_deck_that_reads_the_pins_fails():
    text = (BENCHES / "ramp.sp").read_text().replace("v(inp)-v(inn)", "v(vinp)-v(vinn)")
    assert recorded_input(text) != tuple(source_nodes(text)[pin] for pin in ("vinp", "vinn"))
