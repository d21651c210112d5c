import hashlib
import os
import shutil
import subprocess
import sys

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from common import tool

COMMITTED = ("cells", "lef", "lib", "verilog", "doc/datasheets", "doc/results")


def arquet(*args, cwd):
    result = subprocess.run([sys.executable, "-m", "arquet", *args], cwd=cwd, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    return result.returncode, result.stdout, result.stderr


def views(root):
    """A digest of every committed view, to show that a failed command changed none."""
    digest = hashlib.sha256()
    for folder in COMMITTED:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file():
                digest.update(str(path.relative_to(root)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


@pytest.fixture
def project(tmp_path):
    """A second clone of the project's committed tree, without its build."""
    copy = tmp_path / "clone"
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info", ".pytest_cache")
    shutil.copytree(ROOT, copy, ignore=ignore)
    return copy


def one_failure_line(code, stderr, *words):
    assert code != 0
    assert "Traceback" not in stderr
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("arquet:"), stderr
    for word in words:
        assert word in lines[0], (word, lines[0])


# the project a command works on

def test_commands_work_on_the_project_they_are_run_in(project):
    table = project / "rules" / "sg13g2.toml"
    table.write_text(table.read_text().replace('name = "rail_width"\nvalue = 0.44', 'name = "rail_width"\nvalue = 0.155'))
    code, out, _ = arquet("rules", "check", cwd=project / "template")
    assert code == 1 and "rail_width" in out
    code, out, _ = arquet("rules", "check", cwd=ROOT)
    assert code == 0 and "rules: PASS" in out


def test_update_writes_the_project_it_is_run_in(project):
    before = views(ROOT)
    (project / "lef" / "arq_tap_1.lef").unlink()
    code, _, stderr = arquet("build", "tap", "--update", cwd=project)
    assert code == 0, stderr
    assert (project / "lef" / "arq_tap_1.lef").read_text() == (ROOT / "lef" / "arq_tap_1.lef").read_text()
    assert views(ROOT) == before


def test_no_project_fails_in_one_line(tmp_path):
    code, _, stderr = arquet("rules", "check", cwd=tmp_path)
    one_failure_line(code, stderr, "no arquet project", "rules/sg13g2.toml")


def test_synth_needs_no_project(tmp_path):
    code, out, stderr = arquet("synth", "a b", "--control", "a", cwd=tmp_path)
    assert code == 0, stderr
    assert out


def test_plain_install_carries_every_subpackage(tmp_path):
    target = tmp_path / "site"
    result = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-deps",
                             "--disable-pip-version-check", "--target", str(target), str(ROOT)],
                            capture_output=True, text=True, timeout=600, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    packages = sorted(path.parent.relative_to(ROOT).as_posix() for path in (ROOT / "arquet").rglob("__init__.py"))
    for package in packages:
        assert (target / package / "__init__.py").exists(), package
    result = subprocess.run([sys.executable, "-m", "arquet", "demo", "--help"], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(target)), timeout=120)
    assert result.returncode == 0, result.stderr
    assert "cla8" in result.stdout


# bad inputs

def break_file(project, relative, old, new):
    path = project / relative
    text = path.read_text()
    assert old in text, (relative, old)
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("relative, old, new, words", [
    ("rules/sg13g2.toml", 'name = "rail_width"\nvalue = 0.44', 'name = "rail_width"\nvalue = 0.155',
     ["rail_width"]),
    ("rules/sg13g2.toml", "[[design]]\nname = \"unit_width\"", "[[design]\nname = \"unit_width\"", ["sg13g2.toml"]),
    ("template/arquet12t.toml", "tracks = 12", 'tracks = "twelve"', ["arquet12t.toml", "tracks"]),
    ("template/arquet12t.toml", "max_finger_units = 3", "max_finger_units = 0",
     ["arquet12t.toml", "max_finger_units"]),
])
def test_build_with_a_bad_table_or_template_fails_in_one_line(project, relative, old, new, words):
    break_file(project, relative, old, new)
    before = views(project)
    code, _, stderr = arquet("build", "pg", "--style", "dcvspg", "--update", cwd=project)
    one_failure_line(code, stderr, *words)
    assert views(project) == before


def test_sim_of_a_netlist_that_is_not_text_fails_in_one_line(project):
    extracted = project / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "arq_buf_1.spice").write_bytes(b".subckt arq_buf_1 A X VDD VSS\n* caf\xe9\n.ends\n")
    before = views(project)
    code, _, stderr = arquet("sim", "arq_buf_1", "--corner", "typ", "--update", cwd=project)
    one_failure_line(code, stderr, "arq_buf_1.spice")
    assert views(project) == before


@pytest.mark.parametrize("options, words", [
    (["--corner", ""], ["no corner given"]),
    (["--corner", ","], ["no corner given"]),
    (["--corner", "nokit"], ["no corner nokit"]),
    (["--jobs", "0"], ["--jobs", "0 is not a positive number"]),
    (["--jobs", "-3"], ["--jobs", "-3 is not a positive number"]),
    (["--jobs", "two"], ["--jobs", "'two' is not a whole number"]),
])
def test_sim_options_out_of_range_fail_in_one_line(project, options, words):
    code, _, stderr = arquet("sim", "arq_buf_1", *options, cwd=project)
    one_failure_line(code, stderr, *words)
    assert not (project / "build" / "v").exists() and not (project / "build" / "datasheets").exists()


@pytest.mark.parametrize("part", ["power", "sta", "icarus"])
def test_demo_without_a_routed_block_names_the_missing_netlist(project, part):
    code, _, stderr = arquet("demo", part, cwd=project)
    one_failure_line(code, stderr, "6_final", "make")


@pytest.mark.parametrize("part", ["power", "sta", "icarus"])
def test_demo_of_the_comparison_block_names_its_missing_netlist(project, part):
    code, _, stderr = arquet("demo", part, "--block", "cla8_dcvspg", cwd=project)
    one_failure_line(code, stderr, "cla8_dcvspg", "6_final", "make")


@pytest.mark.parametrize("part, words", [
    ("cla8", ["cla8_kit", "no generated netlist"]),
    ("icarus", ["cla8_kit", "no generated netlist"]),
    ("density", ["density", "cla8"]),
])
def test_demo_part_that_a_block_lacks_fails_in_one_line(project, part, words):
    block = "cla8_kit" if part != "density" else "cla8_dcvspg"
    code, _, stderr = arquet("demo", part, "--block", block, cwd=project)
    one_failure_line(code, stderr, *words)


def test_demo_writes_the_comparison_netlist(project, tmp_path):
    code, stdout, stderr = arquet("demo", "cla8", "--block", "cla8_dcvspg", "--out", str(tmp_path / "block.v"),
                                  cwd=project)
    assert code == 0, stderr
    assert "arq_sum_dcvs_1" not in stdout
    assert "module cla8_dcvspg (A, B, CI, S, CO);" in (tmp_path / "block.v").read_text()


# views that builds reproduce

def test_two_builds_give_the_same_gds(tmp_path):
    for name in ("first", "second"):
        code, _, stderr = arquet("build", "tap", "--out", str(tmp_path / name), cwd=ROOT)
        assert code == 0, stderr
    assert (tmp_path / "first" / "gds" / "arq_tap_1.gds").read_bytes() == \
        (tmp_path / "second" / "gds" / "arq_tap_1.gds").read_bytes()


def test_library_lef_reads_in_openroad_with_the_site_first(tmp_path):
    library = ROOT / "lef" / "arquet.lef"
    text = library.read_text()
    assert text.index("SITE arq_site") < text.index("MACRO ")
    assert text.count("MACRO ") == len([path for path in (ROOT / "lef").glob("arq_*.lef")]) - 1
    script = tmp_path / "read.tcl"
    technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                              "lef", "sg13g2_tech.lef")
    script.write_text(f"read_lef {technology}\nread_lef {library}\nexit\n")
    result = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "ERROR" not in log and "WARNING" not in log, log
    assert f"created {len(CELLS)} library cells" in log
