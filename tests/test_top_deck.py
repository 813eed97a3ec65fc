import re
from pathlib import Path

import pytest

from cuyra import cover

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "top.sp"

# decks that set the flops for a run from EN low (.ic with seq_done) or for an operating point only
SEQ_DONE_DECKS = ["top.sp", "pushing.sp"]
OPERATING_POINT_DECKS = ["gatenoise.sp", "kgain.sp", "tailfilter.sp"]

# levels of the top deck's flop .ic lines, as seq_done moves them
LEVELS = {"0": "{vddd*(1-seq_done)}", "{vddd}": "{vddd*seq_done}"}


def flop_conditions(text, card=".ic"):
    found = {}
    for line in text.splitlines():
        if line.startswith(card):
            for flop, node, level in re.findall(r"v\(xdut\.xseq\.(\w+)\.(a_\w+#)\)=(\S+)", line):
                found[(flop, node)] = level
    return found


def done_flops():
    netlist = (ROOT / cover.SEQUENCER).read_text()
    return [cover.flop_driving(netlist, net) for net in cover.DONE_NETS]


@pytest.mark.parametrize("deck", SEQ_DONE_DECKS)
def test_deck_sets_the_done_flops(deck):
    # Synthesis names the flops, so a changed sequencer must be caught here before a run.
    expected = {(flop, node): LEVELS[level] for flop in done_flops() for node, level in cover.FLOP_SET}
    assert flop_conditions((ROOT / "benches" / deck).read_text()) == expected


@pytest.mark.parametrize("deck", OPERATING_POINT_DECKS)
def test_operating_point_deck_sets_the_done_flops(deck):
    expected = {(flop, node): level for flop in done_flops() for node, level in cover.FLOP_SET}
    assert flop_conditions((ROOT / "benches" / deck).read_text(), ".nodeset") == expected


def test_flop_conditions_reader():
    text = ".ic v(xdut.xseq.x_3_.a_543_47#)={vddd*(1-seq_done)} v(xdut.tankp)=1\n" \
        "* .ic v(xdut.xseq.x_4_.a_543_47#)=0\n"
    assert flop_conditions(text) == {("x_3_", "a_543_47#"): "{vddd*(1-seq_done)}"}

