from pathlib import Path

from benches import pwl_sources

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_dfe_loop_deck_holds_the_generated_sources():
    deck = (BENCHES / "dfe_loop.sp").read_text()
    for card in pwl_sources.dfe_loop().split("\n+ )\n"):
        card = card if card.endswith("+ )") else card + "\n+ )"
        assert card in deck


def test_demux_deck_holds_the_generated_source():
    deck = (BENCHES / "demux.sp").read_text()
    values, knots = pwl_sources.demux()
    assert deck.count(knots) == 2
    assert f"values {values}" in deck


def test_generated_sources_differ_when_the_pattern_moves():
    assert pwl_sources.dfe_loop(h1=0.03) != pwl_sources.dfe_loop()
    assert pwl_sources.demux(count=170)[1] != pwl_sources.demux()[1]
