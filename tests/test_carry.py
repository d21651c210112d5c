import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from arquet import ROOT
from arquet.sim.grid import corners
from arquet.studies.drbuf_depth import BUFFER, LEVELS, MERGE, Chain, run_chain
from common import tool
from test_sim_checks import NUMBER, PDK_ROOT, relative_error, required

CONFIGURATION = ROOT / "signoff" / "arquet.toml"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = (MERGE, BUFFER, "arq_tiehi_1", "arq_tielo_1")
CORNERS = ("typ", "slow")
FIGURES = ("rise", "fall", "stage_ps", "tiehi_min_v", "tielo_max_v")
SUMMARY = re.compile(r"carry (\S+): (.*)")
AGREEMENT = 0.02

# the ties move by coupling while the carry passes the gates they hold, but stay within a tenth of VDD
TIE_BAND = 0.1


def bench_figures(output):
    """The figures of the carry bench at each corner, from what signoff sim prints."""
    found = {}
    for line in output.splitlines():
        match = SUMMARY.fullmatch(line.strip())
        if not match:
            continue
        corner, text = match.groups()
        if corner in found:
            pytest.fail(f"signoff sim printed the carry bench at {corner} twice")
        values = {}
        for item in text.split(", "):
            pair = re.fullmatch(rf"(\w+)=({NUMBER})", item)
            if pair is None:
                pytest.fail(f"the carry bench at {corner} printed {item!r} where a figure belongs: {text}")
            values[pair[1]] = float(pair[2])
        missing = [name for name in FIGURES if name not in values]
        if missing:
            pytest.fail(f"the carry bench at {corner} printed no {', '.join(missing)}")
        found[corner] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        pytest.fail(f"signoff sim printed no carry figures at {', '.join(missing)}")
    return found


def slower_stage_ps(delays):
    """The delay a stage of the slower carry edge, from whole-chain delays in ps."""
    return max(delays["rise"], delays["fall"]) / LEVELS


def agrees(value, reference):
    return relative_error(value, reference) < AGREEMENT


def ties_hold(figures, vdd):
    """Whether the tie high and the tie low both stayed near their rails."""
    return max(vdd - figures["tiehi_min_v"], figures["tielo_max_v"]) < TIE_BAND * vdd


def figures(rise=2e-9, fall=1.8e-9, stage=250.0, tiehi=1.15, tielo=0.015):
    return {"rise": rise, "fall": fall, "stage_ps": stage, "tiehi_min_v": tiehi, "tielo_max_v": tielo}


def summary(corner, values):
    return f"carry {corner}: " + ", ".join(f"{name}={value:.5g}" for name, value in values.items())


# the bench in signoff

def bench_run(folder):
    for cell in CELLS:
        required(EXTRACTED / f"{cell}.spice")
    result = subprocess.run([tool("signoff"), "sim", str(CONFIGURATION), "carry", "-j", "2", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    output = result.stdout + result.stderr

    # signoff sim exits with 1 while a row is missed, so only its printed figures tell a run that worked
    if result.returncode not in (0, 1) or "Traceback" in output:
        pytest.fail(f"signoff sim exited with {result.returncode}:\n{output}")
    return bench_figures(output)


def study_run(folder):
    # the study's chain takes its side inputs from ties here, as the bench does, because the ties'
    # weak outputs droop under coupling from the carry and slow the chain by about 5% against the
    # ideal sources of the study itself
    ties = tuple(required(EXTRACTED / f"{cell}.spice") for cell in ("arq_tiehi_1", "arq_tielo_1"))
    return run_chain(Chain(2, corners()["typ"]), required(EXTRACTED / f"{MERGE}.spice"),
                     required(EXTRACTED / f"{BUFFER}.spice"), folder, PDK_ROOT, ties)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # run the study's chain beside the bench, whose two corners leave a core free on most machines
    started = (bench_run, study_run)
    with ThreadPoolExecutor(len(started)) as pool:
        finished = {run.__name__: pool.submit(run, tmp_path_factory.mktemp(run.__name__)) for run in started}
    return finished


@pytest.fixture(scope="module")
def bench(runs):
    return runs["bench_run"].result()


def test_stage_delay_matches_the_buffer_depth_study(bench, runs):
    study = runs["study_run"].result()
    assert study["unsettled"] is None, study
    stage, reference = bench["typ"]["stage_ps"], slower_stage_ps(study)
    assert agrees(stage, reference), (stage, reference, study)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_takes_the_slower_edge(bench, corner):
    printed = bench[corner]
    delays = {edge: printed[edge] * 1e12 for edge in ("rise", "fall")}
    # signoff prints five digits, and at typ the two edges lie only 0.06% apart
    assert printed["stage_ps"] == pytest.approx(slower_stage_ps(delays), rel=2e-4), printed


@pytest.mark.parametrize("corner", CORNERS)
def test_ties_hold_their_levels(bench, corner):
    assert ties_hold(bench[corner], corners()[corner].vdd), bench[corner]


# reading what signoff sim prints

def test_figures_are_read_at_each_corner():
    typ, slow = figures(), figures(rise=3.5e-9, stage=440.0, tiehi=1.04)
    output = "\n".join([summary("typ", typ), summary("slow", slow), "row carry_stage_typ, missed: 250 ps",
                        "Not a sign-off."])
    found = bench_figures(output)
    assert found["typ"] == pytest.approx(typ)
    assert found["slow"] == pytest.approx(slow)


@pytest.mark.parametrize("lines, message", [
    ([summary("typ", figures())], "no carry figures at slow"),
    ([summary("typ", figures()), summary("slow", figures()).replace("stage_ps=250", "stage_ps=none")], "stage_ps=none"),
    ([summary("typ", figures()), "carry slow: ngspice: Timestep too small; see run.log"], "Timestep too small"),
    ([summary("typ", figures()), summary("slow", figures()).replace(", tielo_max_v=0.015", "")], "no tielo_max_v"),
    ([summary("typ", figures()), summary("slow", figures()), summary("typ", figures())], "at typ twice"),
    ([], "no carry figures at typ, slow"),
])
def test_missing_or_garbled_figures_fail(lines, message):
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        bench_figures("\n".join(lines))


# picks and limits

@pytest.mark.parametrize("rise, fall", [(2000.0, 1600.0), (1600.0, 2000.0)])
def test_slower_edge_sets_the_stage_delay(rise, fall):
    assert slower_stage_ps({"rise": rise, "fall": fall}) == pytest.approx(250.0)


@pytest.mark.parametrize("value, agreed", [(101.99, True), (102.01, False), (98.01, True), (97.99, False)])
def test_agreement_just_inside_and_just_past_two_percent(value, agreed):
    assert agrees(value, 100.0) is agreed


@pytest.mark.parametrize("tiehi, tielo, held", [
    (1.2 - 0.1199, 0.0, True), (1.2 - 0.1201, 0.0, False),
    (1.2, 0.1199, True), (1.2, 0.1201, False),
])
def test_ties_just_inside_and_just_past_the_band(tiehi, tielo, held):
    assert ties_hold(figures(tiehi=tiehi, tielo=tielo), 1.2) is held


@pytest.mark.parametrize("tiehi, tielo", [(1.2 - 0.05, 0.13), (1.2 - 0.13, 0.05)])
def test_the_tie_further_from_its_rail_decides(tiehi, tielo):
    assert not ties_hold(figures(tiehi=tiehi, tielo=tielo), 1.2)
