import re
import shutil
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.sim import waveform
from arquet.sim.deck import DeckError, subckt_ports
from arquet.sim.grid import MAX_STEP_PS, NOMINAL_SLEW_NS, SLEW_HIGH, SLEW_LOW, corners
from arquet.sim.measure import SimError
from arquet.sim.skew import LIMIT, deck_text, load, measure_skew, parse_delays, save, worst_skew
from test_sim_checks import PDK_ROOT, hand_deck, ngspice, printed, required

CASES = Path(__file__).parent / "cases" / "skew"
NETLIST = ROOT / "build" / "extracted" / "arq_split_1.spice"
BUFFER = ROOT / "build" / "extracted" / "sg13g2_buf_1.spice"


def typ():
    corner = corners()["typ"]
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25.0)
    return corner


def delays(rise, fall):
    """Delays in seconds from (Q, Q_N) pairs in picoseconds for each edge of A."""
    return {("rise", "Q"): rise[0] * 1e-12, ("rise", "Q_N"): rise[1] * 1e-12,
            ("fall", "Q"): fall[0] * 1e-12, ("fall", "Q_N"): fall[1] * 1e-12}


# skew at the limit

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("later", ["Q", "Q_N"])
@pytest.mark.parametrize("earlier, skew, passed", [(90.01, 0.0999, True), (89.99, 0.1001, False)],
                         ids=["under", "past"])
def test_skew_at_the_limit(edge, later, earlier, skew, passed):
    pair = (100.0, earlier) if later == "Q" else (earlier, 100.0)
    other = (50.0, 51.0)
    result = worst_skew(delays(**{edge: pair, {"rise": "fall", "fall": "rise"}[edge]: other}))
    assert result.skew == pytest.approx(skew, abs=1e-9)
    assert (result.edge, result.later, result.passed) == (edge, later, passed)
    assert f"A {edge}, {later} later" in result.message
    assert result.message.endswith("pass" if passed else "fail")


def test_limit_is_the_specification():
    assert LIMIT == 0.10


# worst of the two edges

@pytest.mark.parametrize("rise, fall, edge, later, skew, passed", [
    ((100.0, 92.0), (88.0, 100.0), "fall", "Q_N", 0.12, False),
    ((88.0, 100.0), (100.0, 92.0), "rise", "Q_N", 0.12, False),
    ((97.0, 100.0), (100.0, 94.0), "fall", "Q", 0.06, True),
    ((100.0, 94.0), (97.0, 100.0), "rise", "Q", 0.06, True),
], ids=["fall-past", "rise-past", "fall-under", "rise-under"])
def test_worst_edge_is_picked_in_either_order(rise, fall, edge, later, skew, passed):
    result = worst_skew(delays(rise, fall))
    assert result.skew == pytest.approx(skew, abs=1e-9)
    assert (result.edge, result.later, result.passed) == (edge, later, passed)


def test_equal_skews_keep_the_rising_edge():
    result = worst_skew(delays((100.0, 95.0), (95.0, 100.0)))
    assert (result.edge, result.later) == ("rise", "Q")


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_delay_that_is_not_a_positive_time_fails(value):
    given = delays((100.0, 95.0), (95.0, 100.0))
    given[("fall", "Q_N")] = value
    with pytest.raises(SimError, match="A to Q_N, A fall"):
        worst_skew(given)


def test_missing_delay_fails():
    given = delays((100.0, 95.0), (95.0, 100.0))
    del given[("rise", "Q")]
    with pytest.raises(SimError, match="no delay from A to Q, A rise"):
        worst_skew(given)


# log parser

def test_log_gives_the_four_delays_by_edge_and_rail():
    assert parse_delays(required(CASES / "typ.log").read_text()) == {
        ("rise", "Q"): 9.148502e-11, ("rise", "Q_N"): 7.115931e-11,
        ("fall", "Q"): 9.385224e-11, ("fall", "Q_N"): 6.681357e-11}


@pytest.mark.parametrize("case, named", [
    ("missing.log", "1 measures missing: m3, first delay from A to Q_N, A fall"),
    ("garbled.log", "measure m2 (delay from A to Q, A fall) has no number"),
    ("not_finite.log", "measure m0 (delay from A to Q, A rise) is not finite"),
    ("twice.log", "measure m1 (delay from A to Q_N, A rise) is printed twice"),
    ("error.log", "Error: measure  m1  trig(TARG) : out of interval at delay from A to Q_N, A rise"),
    ("warning.log", "Warning: singular matrix:  check node q_n"),
])
def test_bad_log_fails(case, named):
    with pytest.raises(SimError) as error:
        parse_delays(required(CASES / case).read_text(), "skew log")
    assert named in str(error.value)
    assert str(error.value).startswith("skew log: ")


# deck

def test_deck_drives_the_driver_edge_into_five_femtofarads():
    text = deck_text(required(NETLIST), typ(), PDK_ROOT)
    assert "xcell a q q_n vdd vss arq_split_1" in text.splitlines()
    assert "cload_q q 0 5f" in text and "cload_q_n q_n 0 5f" in text
    assert re.search(rf"^tran 1p \S+ 0 {MAX_STEP_PS}p$", text, re.M)
    assert "mos_tt" in text and ".temp 25\n" in text and "vvdd vdd 0 1.2\n" in text
    assert "cload_q_n q_n 0 0.5f" in deck_text(required(NETLIST), typ(), PDK_ROOT, 0.5)

    # both edges of A take the driver waveform's shape, 0.05 ns from 20% to 80%
    source = re.search(r"^va a 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(value.rstrip("n")) for value in source[0::2]]
    levels = [float(value) for value in source[1::2]]
    shape = waveform.driver().points
    count = len(shape)
    assert len(times) == 1 + 2 * count and times == sorted(times)
    rising = list(zip(times[1:1 + count], [level / 1.2 for level in levels[1:1 + count]]))
    falling = list(zip(times[1 + count:], [1 - level / 1.2 for level in levels[1 + count:]]))
    for edge in (rising, falling):
        assert [share for _, share in edge] == pytest.approx([share for _, share in shape], abs=1e-6)
        span = waveform.crossing(edge, SLEW_HIGH) - waveform.crossing(edge, SLEW_LOW)
        assert span == pytest.approx(NOMINAL_SLEW_NS, rel=1e-3)


def test_netlist_without_q_n_fails():
    with pytest.raises(DeckError, match="not A Q Q_N VDD VSS"):
        deck_text(required(CASES / "no_q_n.spice"), typ(), PDK_ROOT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read the extracted netlist"):
        deck_text(tmp_path / "arq_split_1.spice", typ(), PDK_ROOT)


def test_run_without_the_kit_fails(tmp_path):
    with pytest.raises(SimError, match="ngspice exited with"):
        measure_skew(required(NETLIST), typ(), tmp_path / "run", tmp_path / "nokit")


# extracted cell at each corner

def measured(corner, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return measure_skew(required(NETLIST), corners()[corner], tmp_path_factory.mktemp(f"skew_{corner}"), PDK_ROOT)


@pytest.fixture(scope="module")
def typ_skew(tmp_path_factory):
    return measured("typ", tmp_path_factory)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_split_skew_within_limit(corner, typ_skew, tmp_path_factory):
    result = typ_skew if corner == "typ" else measured(corner, tmp_path_factory)
    assert result.passed, result.message
    assert result.skew <= LIMIT


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("load_ff", [0.5, 20])
def test_extracted_split_skew_within_limit_at_the_ends_of_the_load_range(corner, load_ff, tmp_path):
    result = measure_skew(required(NETLIST), corners()[corner], tmp_path, PDK_ROOT, load_ff)
    assert result.passed, result.message


def test_bench_delays_match_a_hand_deck(typ_skew, tmp_path):
    # the hand deck places the edges elsewhere, integrates by trapezoid and bounds the step at 1 ps
    names = {("rise", "Q"): "a_rise_to_q", ("rise", "Q_N"): "a_rise_to_q_n",
             ("fall", "Q"): "a_fall_to_q", ("fall", "Q_N"): "a_fall_to_q_n"}
    hand = printed(ngspice(hand_deck("split_a_to_rails_typ.sp", NETLIST, CASES), tmp_path), list(names.values()))
    bench = typ_skew.delays
    for key, name in names.items():
        assert abs(bench[key] - hand[name]) / hand[name] < 0.02, (key, bench[key], hand[name])

    # swapped edges of Q_N, and swapped rails, must miss
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(bench[(edge, "Q_N")] - hand[names[(other, "Q_N")]]) / hand[names[(other, "Q_N")]] > 0.02
        assert abs(bench[(edge, "Q")] - hand[names[(edge, "Q_N")]]) / hand[names[(edge, "Q_N")]] > 0.02


def test_skew_within_limit_behind_kit_buffers_at_typ(tmp_path):
    assert subckt_ports(required(BUFFER).read_text(), "sg13g2_buf_1") == ["X", "A", "VDD", "VSS"]
    text = required(CASES / "split_kit_buffer_typ.sp").read_text()
    if "{buffer}" not in text:
        pytest.fail("split_kit_buffer_typ.sp has no {buffer}")
    (tmp_path / "split_kit_buffer_typ.sp").write_text(text.replace("{buffer}", str(required(BUFFER))))
    names = ["a_rise_to_q", "a_rise_to_q_n", "a_fall_to_q", "a_fall_to_q_n", "a_rise_slew"]
    hand = printed(ngspice(hand_deck("split_kit_buffer_typ.sp", NETLIST, tmp_path), tmp_path / "run"), names)

    # the second buffer's 20% to 80% edge on A, loaded by the split and 5 fF, is near the nominal slew
    assert 0.8 * NOMINAL_SLEW_NS < hand["a_rise_slew"] * 1e9 < 1.6 * NOMINAL_SLEW_NS
    result = worst_skew(delays(*((hand[f"a_{edge}_to_q"] * 1e12, hand[f"a_{edge}_to_q_n"] * 1e12)
                                 for edge in ("rise", "fall"))))
    assert result.passed, result.message


def test_saved_skew_reads_back(tmp_path):
    result = worst_skew(delays((100.0, 95.0), (90.0, 100.0)))
    save(result, tmp_path / "skew.json")
    entry = load(tmp_path / "skew.json")
    assert entry["skew"] == pytest.approx(result.skew) and entry["edge"] == result.edge
    assert entry["later"] == result.later


@pytest.mark.parametrize("text", [None, "", "{}", '{"skew": "7%", "edge": "rise", "later": "Q", "q_ns": 0.1, '
                                                    '"q_n_ns": 0.1}'])
def test_missing_or_garbled_skew_file_fails(tmp_path, text):
    path = tmp_path / "skew.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimError, match="no skew figures"):
        load(path)
