import re

import pytest

from arquet import ROOT
from arquet.sim.grid import corners
from arquet.sim.measure import SimError, parse
from arquet.studies.drbuf_depth import (
    CHOICE, DEPTHS, MEASURES, SETTLED, Chain, choose, chosen_depth, deck_text, delays, run_chain)
from test_sim_checks import PDK_ROOT, ngspice, printed, relative_error, required

EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "doc" / "results" / "drbuf_depth.rst"


def typ():
    return corners()["typ"]


def values(vdd, rise=1e-9, fall=1e-9, high=None, low=0.0):
    return {"m0": rise, "m1": fall, "m2": vdd if high is None else high, "m3": low, "m4": 5e-11, "m5": 5e-11}


def result(rise, fall, unsettled=None):
    return {"rise": rise, "fall": fall, "unsettled": unsettled}


# delays and settling

def test_delays_in_ps_of_a_settled_chain():
    chain = Chain(2, typ())
    found = delays(chain, values(1.2, rise=1.5e-9, fall=1.25e-9))
    assert (found["rise"], found["fall"], found["unsettled"]) == (pytest.approx(1500), pytest.approx(1250), None)


@pytest.mark.parametrize("name, level", [("m2", 1.2), ("m3", 0.0)])
def test_carry_just_past_the_settling_band_is_unsettled(name, level):
    chain = Chain(2, typ())
    band = SETTLED * 1.2
    inside = values(1.2)
    inside[name] = level + (band * 0.99 if level == 0 else -band * 0.99)
    assert delays(chain, inside)["unsettled"] is None
    outside = values(1.2)
    outside[name] = level + (band * 1.01 if level == 0 else -band * 1.01)
    assert MEASURES[name] in delays(chain, outside)["unsettled"]


def test_negative_delay_fails():
    with pytest.raises(SimError, match="before it enters"):
        delays(Chain(1, typ()), values(1.2, fall=-2e-12))


def test_missing_or_garbled_measure_fails():
    log = "m0 = 1.0e-09 targ= 1.1e-09 trig= 1.0e-10\nm1 = 1.0e-09\nm2 = 1.2\nm4 = 5e-11\nm5 = 5e-11\n"
    with pytest.raises(SimError, match="measures missing: m3"):
        parse(log, list(MEASURES), "chain")
    with pytest.raises(SimError, match="has no number"):
        parse(log + "m3 = nan-ish\n", list(MEASURES), "chain")


# choice of depth

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_choice_takes_the_faster_slow_edge_in_either_order(order):
    fast, slow = order
    results = {(fast, "typ"): result(900, 950), (fast, "slow"): result(1500, 1400),
               (slow, "typ"): result(800, 850), (slow, "slow"): result(1600, 1450)}
    assert choose(results) == fast


def test_choice_ties_go_to_the_deeper():
    results = {(depth, "typ"): result(1000, 900) for depth in (1, 2, 3)}
    assert choose(results) == 3


def test_unsettled_depth_is_never_chosen():
    results = {(1, "typ"): result(2000, 2000), (1, "slow"): result(3000, 3000),
               (4, "typ"): result(100, 100), (4, "slow"): result(200, 200, "the carry level at the end is 0.1 V")}
    assert choose(results) == 1
    results[(1, "slow")] = result(3000, 3000, "the carry level at the end is 0.1 V")
    with pytest.raises(SimError, match="no buffer depth settles"):
        choose(results)


# the committed choice

def test_committed_depth_is_read_from_one_place():
    depth = chosen_depth()
    assert depth in DEPTHS
    text = required(RESULTS).read_text()
    stated = re.findall(r"puts an arq_drbuf_1 after every (\d+) merges", text)
    assert stated == [str(depth)]


@pytest.mark.parametrize("content", ["depth = 5\n", "depth = true\n", "depth = 2\nextra = 1\n", "depth 2\n", ""])
def test_garbled_depth_file_fails(tmp_path, content):
    path = tmp_path / "drbuf_depth.toml"
    path.write_text(content)
    with pytest.raises(SimError):
        chosen_depth(path)


def test_missing_depth_file_fails(tmp_path):
    with pytest.raises(SimError, match="cannot read"):
        chosen_depth(tmp_path / "none.toml")


def test_committed_choice_file_is_the_default():
    assert CHOICE == ROOT / "doc" / "results" / "drbuf_depth.toml"


# one merge level against a hand-written deck

@pytest.fixture(scope="module")
def one_level(tmp_path_factory):
    chain = Chain(1, typ(), levels=1)
    folder = tmp_path_factory.mktemp("one_level")
    merge = required(EXTRACTED / "arq_merge_dcvspg_1.spice")
    buffer = required(EXTRACTED / "arq_drbuf_1.spice")
    return run_chain(chain, merge, buffer, folder)


def hand_deck_delays(tmp_path):
    text = required(ROOT / "tests" / "cases" / "drbuf_depth" / "one_level_typ.sp").read_text()
    for placeholder, path in (("{pdk_root}", PDK_ROOT), ("{merge}", EXTRACTED / "arq_merge_dcvspg_1.spice"),
                              ("{buffer}", EXTRACTED / "arq_drbuf_1.spice")):
        if placeholder not in text:
            pytest.fail(f"the hand deck has no {placeholder}")
        text = text.replace(placeholder, str(path if placeholder == "{pdk_root}" else required(path)))
    log = ngspice(text, tmp_path)
    times = printed(log, ["gi_up", "go_up", "gi_down", "go_down"])
    return {"rise": (times["go_up"] - times["gi_up"]) * 1e12, "fall": (times["go_down"] - times["gi_down"]) * 1e12}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_level_delay_matches_a_hand_written_deck(one_level, tmp_path, edge):
    hand = hand_deck_delays(tmp_path)
    other = "fall" if edge == "rise" else "rise"
    assert relative_error(one_level[edge], hand[edge]) < 0.02, (one_level, hand)
    assert relative_error(one_level[edge], hand[other]) > 0.02, (one_level, hand)
    assert relative_error(2 * one_level[edge], hand[edge]) > 0.02


# side inputs from ties

def test_chain_with_ties_holds_no_side_source():
    netlists = [required(EXTRACTED / f"{cell}.spice") for cell in ("arq_merge_dcvspg_1", "arq_drbuf_1",
                                                                   "arq_tiehi_1", "arq_tielo_1")]
    ideal, _ = deck_text(Chain(2, typ()), *netlists[:2], PDK_ROOT)
    tied, _ = deck_text(Chain(2, typ()), *netlists[:2], PDK_ROOT, tuple(netlists[2:]))
    assert re.search(r"^vp p 0 ", ideal, re.M) and not re.search(r"^vp p 0 ", tied, re.M)
    assert len(re.findall(r"^xarq_tiehi_1_\d+ ", tied, re.M)) == 8
    assert len(re.findall(r"^xarq_tielo_1_\d+ ", tied, re.M)) == 8

    # each merge takes G and P_N from its own tie low, and G_N and P from its own tie high
    merge = re.search(r"^xmerge1 (.*) arq_merge_dcvspg_1$", tied, re.M).group(1).split()
    assert merge[:4] == ["low1", "high1", "high1", "low1"]
