import subprocess
import sys

from arquet import ROOT


def arquet(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "arquet.cli", *args], cwd=cwd, capture_output=True, text=True)


def test_build_pg_writes_every_view(tmp_path):
    result = arquet("build", "pg", "--style", "dcvspg", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for folder, suffix in (("cdl", "cdl"), ("gds", "gds"), ("lef", "lef")):
        assert (tmp_path / folder / f"arq_pg_dcvspg_1.{suffix}").stat().st_size > 0
    assert not (tmp_path / "v").exists()
    assert "arq_pg_dcvspg_1: 5.76 x 5.04 um" in result.stdout


def test_build_tap_writes_every_view(tmp_path):
    result = arquet("build", "tap", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "arq_tap_1.gds").exists()
    assert (tmp_path / "lef" / "arq_site.lef").exists()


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
