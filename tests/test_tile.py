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
