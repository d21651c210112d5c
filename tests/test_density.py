import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.demo.density import (MARGIN, DensityError, Violation, build_die, check_block, check_density,
                                 read_report)

ROUTED = ROOT / "build" / "demo" / "cla8" / "results" / "ihp-sg13g2" / "cla8" / "base" / "6_final.gds"
CASES = ROOT / "tests" / "cases" / "density"
DIE = "cla8_die"
MINIMA = {"AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c"}


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if not ROUTED.is_file():
        pytest.fail(f"the routed block {ROUTED} is missing: route demo/cla8 first")
    path = tmp_path_factory.mktemp("routed") / "cla8.gds"
    shutil.copyfile(ROUTED, path)
    return path


def below_minimum(violations):
    return all(violation.rule in MINIMA and violation.bound == "min" and violation.ratio < violation.limit
               for violation in violations)


# whole runs

def filled_run(routed, folder):
    return check_block(routed, folder)


def unfilled_run(routed, folder):
    sealed, _, _ = build_die(routed, folder, fill=False)
    return check_density(sealed, folder, DIE)


def narrow_margin_run(routed, folder):
    filled, _, _ = build_die(routed, folder, MARGIN - 1)
    return check_density(filled, folder, DIE)


@pytest.fixture(scope="module")
def whole_runs(routed, tmp_path_factory):
    # run the three together, as each keeps one core busy with KLayout for several seconds, and each in a
    # folder of its own, which gives it a temporary folder of its own for the kit's PCell library; all
    # end before the first test, so that no test that changes PATH can reach a run still going
    runs = (filled_run, unfilled_run, narrow_margin_run)
    with ThreadPoolExecutor(len(runs)) as pool:
        finished = {run.__name__: pool.submit(run, routed, tmp_path_factory.mktemp(run.__name__)) for run in runs}
    return finished


def test_filled_die_passes(whole_runs):
    core_area, die_area, violations = whole_runs["filled_run"].result()
    assert violations == [], ", ".join(map(str, violations))
    assert core_area == pytest.approx(74.4 * 70.56)
    assert die_area == pytest.approx((84 + 2 * MARGIN) * (80.64 + 2 * MARGIN))


def test_die_without_fill_fails_every_minimum(whole_runs):
    violations = whole_runs["unfilled_run"].result()
    assert {violation.rule for violation in violations} == MINIMA
    assert below_minimum(violations)


def test_margin_below_the_chosen_one_fails(whole_runs):
    violations = whole_runs["narrow_margin_run"].result()
    assert violations
    assert below_minimum(violations), ", ".join(map(str, violations))


def test_missing_routed_block_fails(tmp_path):
    with pytest.raises(DensityError, match="routed block is missing"):
        check_block(tmp_path / "missing.gds", tmp_path)


def test_unreadable_layout_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_text("not a layout\n")
    with pytest.raises(DensityError, match="run_drc.py exits with 1"):
        check_density(broken, tmp_path, DIE)


def test_missing_klayout_fails(routed, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DensityError, match="klayout is not on PATH"):
        check_density(routed, tmp_path, "cla8")


def test_wrong_kit_fails(routed, tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "nokit"
    with pytest.raises(DensityError, match="nokit"):
        build_die(routed, tmp_path, kit=kit)
    with pytest.raises(DensityError, match="nokit"):
        check_density(routed, tmp_path, "cla8", kit=kit)


# reports

def test_clean_report_has_no_violation():
    assert read_report(CASES / "clean.lyrdb", DIE) == []


def test_report_just_past_each_limit():
    assert read_report(CASES / "violations.lyrdb", DIE) == [
        Violation("M3.j", 34.999, 35.0, "min"), Violation("AFil.g1", 55.001, 55.0, "max"),
        Violation("M2Fil.h", 24.999, 25.0, "min"), Violation("Slt.i_M1")]


@pytest.mark.parametrize("case, message", [
    ("missing.lyrdb", "is missing"),
    ("garbled.lyrdb", "cannot be parsed"),
    ("no_items.lyrdb", "no categories or no items"),
    ("not_broken.lyrdb", "does not break the min limit"),
    ("unparsed_figure.lyrdb", "unparsed percentages"),
    ("no_figure.lyrdb", "no ratio_percent or limit_percent"),
    ("unknown_rule.lyrdb", "unknown rule 'M3.x'"),
    ("no_marker.lyrdb", "Slt.i_M1 has no marker"),
    ("other_deck.lyrdb", "does not come from the kit's density deck"),
    ("wrong_top.lyrdb", "not cla8_die"),
])
def test_unclear_report_fails(case, message):
    with pytest.raises(DensityError, match=message):
        read_report(CASES / case, DIE)
