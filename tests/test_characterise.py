# ==============================================================================
# test_characterise.py          cascoded mirror and pair decks
# ==============================================================================

import pytest

from conftest import ROOT
from cuttap import characterise, ngspice, spec as specification


@pytest.fixture
def reference():
    return specification.read(ROOT / "specs" / "ref3tap.toml")


def test_cascoded_output_copies_its_diode(reference, tmp_path):
    deck = characterise.pmos_deck(reference, [27.0], [50e-9], reference.bias["start"])
    values = ngspice.run(deck, tmp_path)
    assert values["current"] == [50e-9]
    for key in ("top", "top7"):
        assert values[key] == [pytest.approx(1.0, abs=0.03)], key


def test_pair_deck_prints_one_dvgs_per_point(reference, tmp_path):
    points = [[(0.2e-6, 0.2e-6), (0.4e-6, 0.4e-6), (0.8e-6, 0.8e-6)], [(0.3e-6, 0.3e-6), (0.6e-6, 0.6e-6)]]
    deck = characterise.pair_deck(reference, [-40.0, 125.0], points, reference.bias["start"])
    values = ngspice.run(deck, tmp_path)
    assert values["current"] == [current for runs in points for current, _ in runs]
    assert len(values["dvgs"]) == 5
    assert all(0 < dvgs < 0.2 for dvgs in values["dvgs"])
