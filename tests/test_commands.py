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
CASES = ROOT / "tests" / "cases" / "commands"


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


M1_B = 'rule = "M1.b"\nvalue = 0.18\nlayers = ["Metal1"]'


@pytest.mark.parametrize("old, new, words", [
    (M1_B, M1_B.replace("0.18", "0.17"), ["kit M1.b", "value 0.17 differs from 0.18"]),
    (M1_B, M1_B.replace("0.18", "0"), ["kit M1.b", "value 0 differs from 0.18"]),
    (M1_B, M1_B.replace("0.18", "0.19"), ["kit M1.b", "value 0.19 differs from 0.18"]),
    (M1_B, M1_B.replace('"Metal1"', '"Metall1"'), ["kit M1.b", "layer Metall1"]),
    ("[[kit]]\nrule = \"M1.b\"", (CASES / "kit_m1_zz.toml").read_text() + "\n[[kit]]\nrule = \"M1.b\"",
     ["kit M1.zz", "no such rule"]),
], ids=["M1.b 0.17", "M1.b 0", "M1.b 0.19", "Metall1", "M1.zz"])
def test_build_refuses_a_table_that_the_rule_check_refuses(project, old, new, words):
    break_file(project, "rules/sg13g2.toml", old, new)
    code, out, _ = arquet("rules", "check", cwd=project)
    assert code == 1 and words[1] in out, out
    before = views(project)
    code, _, stderr = arquet("build", "sum", "--style", "dcvspg", "--update", cwd=project)
    one_failure_line(code, stderr, "sg13g2.toml", *words)
    assert views(project) == before
    assert not (project / "build").exists()


def test_rule_value_past_the_gds_grid_is_given_in_short_form(project):
    break_file(project, "rules/sg13g2.toml", M1_B, M1_B.replace("0.18", "1e308"))
    code, out, _ = arquet("rules", "check", cwd=project)
    assert code == 1
    assert "kit M1.b: value 1e+308 is outside 0 to 2147483.647 um" in out, out
    assert max(len(line) for line in out.splitlines()) < 200, out
    code, _, stderr = arquet("build", "tap", cwd=project)
    one_failure_line(code, stderr, "sg13g2.toml", "kit M1.b", "1e+308", "0 to 2147483.647 um")
    assert len(stderr) < 300


@pytest.mark.parametrize("value, fault", [
    ("2147483.647", "kit M1.b: value 2147483.647 differs from 0.18"),
    ("2147483.648", "kit M1.b: value 2147483.648 is outside 0 to 2147483.647 um"),
])
def test_rule_value_bound_sits_at_the_last_coordinate_of_the_gds_grid(value, fault, tmp_path):
    from arquet.rules import DEFAULT_PATH, check

    table = tmp_path / "sg13g2.toml"
    table.write_text(DEFAULT_PATH.read_text().replace(M1_B, M1_B.replace("0.18", value)))
    assert fault in [line[:len(fault)] for line in check(table)]


def test_build_refuses_a_template_taller_than_gds_can_hold(project):
    break_file(project, "template/arquet12t.toml", "tracks = 12", "tracks = 1000000000000")
    before = views(project)
    code, _, stderr = arquet("build", "tap", "--update", cwd=project)
    one_failure_line(code, stderr, "arquet12t.toml", "[site] tracks = 1000000000000", "420000000000 um tall",
                     "2147483.647 um", "GDS and LEF")
    assert views(project) == before
    assert not (project / "build").exists()


@pytest.mark.parametrize("old, new, words", [
    ("tracks = 12", "tracks = 5113056", []),
    ("tracks = 12", "tracks = 5113057", ["[site] tracks = 5113057", "2147483.64"]),
    ("sites = 2", "sites = 4473924", []),
    ("sites = 2", "sites = 4473925", ["[tap] sites = 4473925", "2147484 um wide"]),
    ("max_finger_units = 3", "max_finger_units = 1000000000000", ["[rows] max_finger_units = 1000000000000",
                                                                  "from nmos_bottom to pmos_top"]),
    ("nmos_bottom = 0.48", "nmos_bottom = 1e300", ["[rows] nmos_bottom = 1e+300", "outside 0 to 2147483.647 um"]),
    ("tracks = 12", "tracks = 12.5", ["[site] tracks = 12.5 is not a whole number"]),
    ("tracks = 12", "tracks = inf", ["[site] tracks = inf is not a finite number"]),
    ("signal = [2, 10]", "signal = [2, 12]", ["[tracks] signal = [2, 12]"]),
])
def test_template_numbers_stop_where_gds_or_the_rows_stop(tmp_path, old, new, words):
    from arquet.rules import RuleTable
    from arquet.template import Template, TemplateError

    committed = ROOT / "template" / "arquet12t.toml"
    path = tmp_path / "arquet12t.toml"
    text = committed.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    if not words:
        Template.load(RuleTable.load(), path)
        return
    with pytest.raises(TemplateError) as caught:
        Template.load(RuleTable.load(), path)
    for word in [str(path), *words]:
        assert word in str(caught.value), (word, str(caught.value))


def test_template_without_a_table_names_the_table_and_the_file(project):
    path = project / "template" / "arquet12t.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[rows]")] + text[text.index("[nwell]"):])
    code, _, stderr = arquet("build", "tap", cwd=project)
    one_failure_line(code, stderr, str(path), "no [rows] table")


@pytest.mark.parametrize("command", [["rules", "check"], ["build", "tap"]])
def test_rule_table_that_is_a_folder_is_named(project, command):
    table = project / "rules" / "sg13g2.toml"
    table.unlink()
    table.mkdir()
    code, _, stderr = arquet(*command, cwd=project)
    one_failure_line(code, stderr, str(table), "is a folder")
    assert "no arquet project" not in stderr


@pytest.mark.parametrize("command", [["build", "tap"], ["sim", "arq_buf_1"], ["study", "drbuf-depth"],
                                     ["compare", "sum"]])
def test_out_under_a_file_names_the_file_in_the_way(project, tmp_path, command):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder should be\n")
    code, _, stderr = arquet(*command, "--out", str(blocker / "build"), cwd=project)
    one_failure_line(code, stderr, f"{blocker} is a file")
    assert "Errno" not in stderr
    assert blocker.read_text() == "a file where a folder should be\n"


def test_demo_netlist_under_a_file_names_the_file_in_the_way(project, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    code, _, stderr = arquet("demo", "cla8", "--out", str(blocker / "cla8.v"), cwd=project)
    one_failure_line(code, stderr, f"{blocker} is a file")


def test_demo_platform_into_a_file_says_it_needs_a_folder(project, tmp_path):
    target = tmp_path / "platform.txt"
    target.write_text("notes\n")
    code, _, stderr = arquet("demo", "platform", "--out", str(target), cwd=project)
    one_failure_line(code, stderr, str(target), "needs a folder")
    assert "PosixPath" not in stderr
    assert target.read_text() == "notes\n"


def test_demo_platform_leaves_a_folder_of_other_files_alone(project, tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / "notes.txt").write_text("notes\n")
    code, _, stderr = arquet("demo", "platform", "--out", str(folder), cwd=project)
    one_failure_line(code, stderr, str(folder), "no platform")
    assert [path.name for path in folder.iterdir()] == ["notes.txt"]


def test_demo_platform_takes_the_place_of_the_earlier_one(tmp_path):
    gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    if not all(path.is_file() for path in gds):
        pytest.fail(f"the GDS of every cell in {ROOT / 'build' / 'gds'} is needed: run make cells first")
    folder = tmp_path / "platform"
    for _ in range(2):
        code, _, stderr = arquet("demo", "platform", "--out", str(folder), cwd=ROOT)
        assert code == 0, stderr
    assert (folder / "config.mk").is_file() and (folder / "pdn.tcl").is_file()
    assert [path.name for path in tmp_path.iterdir()] == ["platform"]


@pytest.mark.parametrize("given, state", [("absent.v", "missing"), (".", "a folder")])
def test_demo_icarus_names_the_netlist_it_was_given(project, tmp_path, given, state):
    netlist = tmp_path / given
    code, _, stderr = arquet("demo", "icarus", "--netlist", str(netlist), cwd=project)
    one_failure_line(code, stderr, str(netlist), "--netlist", state)
    assert "route the block" not in stderr


def test_demo_netlist_into_a_folder_asks_for_a_file_name(project, tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    code, _, stderr = arquet("demo", "cla8", "--out", str(folder), cwd=project)
    one_failure_line(code, stderr, str(folder), "file name")
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("command", [["build", "pg", "--style", "dcvspg"], ["demo", "platform"]])
def test_liberty_that_is_not_utf8_is_named(project, tmp_path, command):
    library = project / "lib" / "arquet_typ_1p20V_25C.lib"
    shutil.copyfile(CASES / "latin1.lib", library)
    code, _, stderr = arquet(*command, "--out", str(tmp_path / "out"), cwd=project)
    one_failure_line(code, stderr, str(library), "not UTF-8")
    assert not (tmp_path / "out").exists()


def test_demo_results_name_a_garbled_measurement(project, tmp_path):
    measured = project / "build" / "demo" / "measured" / "cla8_dcvspg"
    measured.mkdir(parents=True)
    (measured / "timing.json").write_text('{"block": "cla8_dcvspg", ')
    code, _, stderr = arquet("demo", "results", "--out", str(tmp_path / "results"), cwd=project)
    one_failure_line(code, stderr, str(measured / "timing.json"))
    assert not (tmp_path / "results").exists()


def test_build_with_a_garbled_liberty_leaves_no_view_in_a_fresh_folder(project, tmp_path):
    library = project / "lib" / "arquet_typ_1p20V_25C.lib"
    shutil.copyfile(CASES / "garbled.lib", library)
    out = tmp_path / "fresh"
    code, _, stderr = arquet("build", "pg", "--style", "dcvspg", "--out", str(out), cwd=project)
    one_failure_line(code, stderr, str(library))
    assert not out.exists() or not [path for path in out.rglob("*") if path.is_file()]


def test_sim_of_one_cell_on_a_fresh_clone_names_the_views_that_wait_for_the_rest(project):
    name = "arq_buf_1"
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    lefs = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS]
    if not netlist.is_file() or not all(path.is_file() for path in lefs):
        pytest.fail(f"{netlist} and the LEF of every cell in {ROOT / 'build' / 'lef'} are needed: run make extract "
                    "first")
    build = project / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copyfile(netlist, build / "extracted" / netlist.name)
    (build / "lef").mkdir()
    for path in lefs:
        shutil.copyfile(path, build / "lef" / path.name)
    code, stdout, stderr = arquet("sim", name, "--corner", "typ", "--jobs", "1", cwd=project)
    assert code == 0 and stderr == "", stderr
    assert (build / "sim" / name / "typ" / "result.json").is_file()
    notes = [line for line in stdout.splitlines() if "not written" in line]
    assert notes and all("arq_merge_dcvspg_1" in line for line in notes), stdout
    assert "arquet_typ_1p20V_25C.lib not written" in stdout and "arquet sim --all" in stdout, stdout
    assert not (build / "lib").exists() and not (build / "v").exists()


def test_build_draws_alike_on_one_process_or_several(tmp_path):
    for jobs in ("1", "3"):
        code, _, stderr = arquet("build", "fill", "--jobs", jobs, "--out", str(tmp_path / jobs), cwd=ROOT)
        assert code == 0, stderr
    for path in sorted((tmp_path / "1").rglob("*.*")):
        assert path.read_bytes() == (tmp_path / "3" / path.relative_to(tmp_path / "1")).read_bytes(), path


@pytest.mark.parametrize("jobs, words", [("0", "0 is not a positive number"), ("two", "'two' is not a whole number")])
def test_build_jobs_out_of_range_fail_in_one_line(project, jobs, words):
    code, _, stderr = arquet("build", "tap", "--jobs", jobs, cwd=project)
    one_failure_line(code, stderr, "--jobs", words)
    assert not (project / "build").exists()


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


def test_compare_without_extracted_netlists_fails_in_one_line(project):
    code, _, stderr = arquet("compare", "sum", cwd=project)
    one_failure_line(code, stderr, "extracted netlists are missing", "signoff extract")
    assert not (project / "build" / "results").exists()


def test_compare_of_anything_but_the_sums_is_refused(project):
    code, _, stderr = arquet("compare", "nokit", cwd=project)
    assert code == 2 and "invalid choice" in stderr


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
