import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("passives", Path(__file__).resolve().parents[1] / "benches" / "passives.py")
passives = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(passives)


def test_header_moves_only_the_passives():
    text = passives.header("wcs")
    assert "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text and "cornerHBT.lib hbt_wcs" in text
    assert "cornerMOSlv.lib mos_tt" in text and "cornerDIO.lib dio_tt" in text
    assert ".temp 25" in text and ".param vdd=1.2" in text
    assert "res_bcs" in passives.header("bcs") and "res_wcs" not in passives.header("bcs")


def test_deck_bench_takes_every_cell(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["vco", "bias"]\n[[bench]]\nname = "vco"\ndeck = "benches/vco.sp"\n'
                      '[[bench]]\nname = "pump"\ncommand = "x"\ncell = ["cp"]\n')
    assert passives.bench_entry("vco", config)["cell"] == ["vco", "bias"]
    assert passives.bench_entry("pump", config)["cell"] == ["cp"]
    with pytest.raises(passives.CrossingError):
        passives.bench_entry("nokit", config)


def test_unknown_passive_corner_fails(tmp_path):
    with pytest.raises(passives.CrossingError):
        passives.setup("vco", "typ", tmp_path)


def test_inline_writes_out_project_includes(tmp_path):
    text = passives.inline(passives.ROOT / "benches" / "vco.sp")
    assert ".subckt coil" in text and ".include spice/coil.sp" not in text
