import re
import subprocess
import sys

import pytest

from arquet import ROOT


def arquet(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "arquet.cli", *args], cwd=cwd, capture_output=True, text=True)


def test_build_pg_writes_every_view(tmp_path):
    result = arquet("build", "pg", "--style", "dcvspg", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for folder, suffix in (("cdl", "cdl"), ("gds", "gds"), ("lef", "lef"), ("v", "v")):
        assert (tmp_path / folder / f"arq_pg_dcvspg_1.{suffix}").stat().st_size > 0

    # the model takes its specify block from the committed Liberty files
    model = (tmp_path / "v" / "arq_pg_dcvspg_1.v").read_text()
    assert "specify" in model
    assert model == (ROOT / "verilog" / "arq_pg_dcvspg_1.v").read_text()
    assert "arq_pg_dcvspg_1: 5.28 x 5.04 um" in result.stdout


def test_build_tap_writes_every_view(tmp_path):
    result = arquet("build", "tap", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "arq_tap_1.gds").exists()
    assert (tmp_path / "lef" / "arq_site.lef").exists()


@pytest.mark.parametrize("kind, names", [
    ("drbuf", ["arq_drbuf_1"]), ("outinv", ["arq_outinv_1"]), ("buf", ["arq_buf_1"]), ("split", ["arq_split_1"]),
    ("tie", ["arq_tiehi_1", "arq_tielo_1"]),
    ("fill", ["arq_fill_1", "arq_fill_2", "arq_fill_4", "arq_fill_8"]),
])
def test_build_static_and_fill_kinds(tmp_path, kind, names):
    result = arquet("build", kind, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in names:
        for folder, suffix in (("cdl", "cdl"), ("gds", "gds"), ("lef", "lef"), ("v", "v")):
            assert (tmp_path / folder / f"{name}.{suffix}").stat().st_size > 0, (name, folder)
        assert f"{name}: " in result.stdout
    assert len(result.stdout.splitlines()) == len(names)


def test_fill_widths_follow_their_sites(tmp_path):
    result = arquet("build", "fill", "--out", str(tmp_path))
    widths = dict(re.findall(r"^(arq_fill_\d+): (\S+) x", result.stdout, re.M))
    assert widths == {"arq_fill_1": "0.48", "arq_fill_2": "0.96", "arq_fill_4": "1.92", "arq_fill_8": "3.84"}


def test_unknown_kind_fails(tmp_path):
    result = arquet("build", "nokit", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "no cell of kind 'nokit'" in result.stderr


def test_unknown_style_fails(tmp_path):
    result = arquet("build", "pg", "--style", "domino", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "no cell of kind 'pg' in style domino" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_rules_check_command(tmp_path):
    result = arquet("rules", "check")
    assert result.returncode == 0 and "rules: PASS" in result.stdout
    table = (ROOT / "rules" / "sg13g2.toml").read_text().replace("name = \"rail_width\"\nvalue = 0.44",
                                                                   "name = \"rail_width\"\nvalue = 0.155")
    broken = tmp_path / "table.toml"
    broken.write_text(table)
    result = arquet("rules", "check", "--table", str(broken))
    assert result.returncode == 1
    assert "rail_width" in result.stdout and "rules: FAIL" in result.stdout


def test_model_of_a_cell_that_its_liberty_no_longer_times_has_no_specify_block():
    from dataclasses import replace

    from arquet.build import specify_lines
    from arquet.cells import CELLS

    cell = CELLS["arq_drbuf_1"]()
    assert specify_lines(cell, print)

    # Q and Q_N trade places in the devices, so the committed Liberty times arcs that the cell lacks
    swap = {"Q": "Q_N", "Q_N": "Q"}
    cell.devices = [replace(device, drain=swap.get(device.drain, device.drain)) for device in cell.devices]
    notes = []
    assert specify_lines(cell, notes.append) == []
    assert len(notes) == 1 and "times other arcs than the cell now has" in notes[0]


def test_model_of_a_cell_that_its_liberty_does_not_hold_has_no_specify_block():
    from arquet.build import specify_lines
    from arquet.cells import CELLS

    cell = CELLS["arq_drbuf_1"]()
    cell.name = "arq_nokit_1"
    notes = []
    assert specify_lines(cell, notes.append) == []
    assert "has no timing yet" in notes[0]
