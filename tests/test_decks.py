"""Every bench of every block renders the same deck as the committed copy in tests/cases/decks/
(the short form CI runs; the project root written as <ROOT>). A change to a bench, a block's
job builder or the conditions shows here; when the change is intended, `make decks` rewrites
the copies and the diff is reviewed with the commit."""
from ibtessa import ROOT
from ibtessa.bench import rendered_decks

DECKS = ROOT / "tests" / "cases" / "decks"


def test_rendered_decks_match_committed():
    got = rendered_decks()
    want = {p.stem: p.read_text() for p in DECKS.glob("*.sp")}
    assert want, "no committed decks"
    assert sorted(got) == sorted(want), (sorted(set(got) - set(want)), sorted(set(want) - set(got)))
    differ = [n for n in got if got[n] != want[n]]
    assert not differ, f"decks differ from tests/cases/decks/: {differ}"
