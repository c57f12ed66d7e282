# ==============================================================================
# test_tile.py          tile compiler runs in Magic
# ==============================================================================

import re

from conftest import CASES
from cuttap import sizing
from cuttap.layout import tile


def uses(path):
    return re.findall(r"(?m)^use (\S+)\s+(\S+)", path.read_text())


def test_rebuild_keeps_no_part_of_the_old_cell(tmp_path):
    first = sizing.read(CASES / "sizing_small.toml")
    result = tile.build(first, tmp_path, log=lambda text: None)
    assert result["drc"] == 0
    assert len(uses(tmp_path / "layout" / "small" / "small.mag")) == 7

    text = (CASES / "sizing_small.toml").read_text()
    start = text.index('[[device]]\nname   = "CA"')
    trimmed = tmp_path / "trimmed.toml"
    trimmed.write_text(text[:start].replace('"out", "mid"]', '"out"]'))
    second = sizing.read(trimmed)
    tile.build(second, tmp_path, log=lambda text: None)
    names = [name for _, name in uses(tmp_path / "layout" / "small" / "small.mag")]
    assert len(names) == 5 and not any(name.startswith("CA") for name in names)


def test_folded_stack_and_tall_grid_draw_clean(tmp_path):
    cell = sizing.read(CASES / "sizing_folded.toml")
    result = tile.build(cell, tmp_path, log=lambda text: None)
    assert result["drc"] == 0

    # The middle strip column stands turned, and the centre dummy of the
    # stack is one more dummy strip than its two ends hold.
    text = (tmp_path / "layout" / "folded" / "folded.mag").read_text()
    turned = re.findall(r"(?m)^use folded_(?:PA|PB|dummy_pa_pb)\s+\S+\ntimestamp \d+\ntransform -1 0 \S+ 0 -1", text)
    assert len(turned) == 9
    dummies = [name for name, _ in uses(tmp_path / "layout" / "folded" / "folded.mag") if name == "folded_dummy_pa_pb"]
    assert len(dummies) == 2 * 3 + 1
