import re
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.sim.characterise import leakage_nw, run_session
from arquet.sim.deck import DeckWriter
from arquet.sim.grid import corners
from test_sim_checks import (NUMBER, PDK_ROOT, SLOW_LIBERTY, TYP_LIBERTY, group, groups, ngspice, printed,
                             relative_error, required, spice_number)

CASES = Path(__file__).parent / "cases" / "tie_leakage"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ("typ", "slow")
LIBERTY = {"typ": TYP_LIBERTY, "slow": SLOW_LIBERTY}
PREFIX = {"arq_tiehi_1": "hi", "arq_tielo_1": "lo"}
TERMINALS = ("d", "g", "s", "b")

# what the tie cells leak, in pW, which is the gate current of the output device times VDD
LEAKAGE_PW = {
    ("arq_tiehi_1", "typ"): 3.118, ("arq_tiehi_1", "slow"): 1.015,
    ("arq_tielo_1", "typ"): 5.300, ("arq_tielo_1", "slow"): 1.052,
}

# the output device, whose gate current is the whole leakage, and the sign of the current into that gate
OUTPUT_GATE = {"arq_tiehi_1": ("p", "sg13_lv_pmos", -1), "arq_tielo_1": ("n", "sg13_lv_nmos", 1)}
GATE_PARTS = ("igs", "igd", "igb")

AGREEMENT = 0.01
TOLERANCE_SHIFT = 1e-3

# ngspice's default, which it puts across the junctions of its own diode model
DEFAULT_GMIN = 1e-12

# nets of the hand decks by the extracted netlist's names
NETS = {"vdd": "VDD", "tie": "tie", "y": "Y"}

# a stand-in leak a decade under the least of the tie figures
STAND_IN_PW = 0.1

ZERO_VOLT = re.compile(r"^(v\w+)\s+(\S+)\s+(\S+)\s+0\s*$", re.M)
ITERATION = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def agrees(value, reference, limit=AGREEMENT):
    return relative_error(value, reference) < limit


def hand_deck(corner, cases=CASES):
    text = required(cases / f"{corner}.sp").read_text()
    if "{pdk_root}" not in text:
        pytest.fail(f"{corner}.sp has no {{pdk_root}}")
    text = text.replace("{pdk_root}", PDK_ROOT)
    if "{" in text:
        pytest.fail(f"{corner}.sp has a placeholder left after filling in the kit")
    return text


def terminal_sources(text, prefix):
    """The 0 V source and the net in each terminal of one cell's two devices in a hand deck, by device and
    terminal, where the device line puts each node."""
    joins = {node: (source, net) for source, net, node in ZERO_VOLT.findall(text)}
    found = {}
    for kind in ("n", "p"):
        line = re.search(rf"^x{prefix}_{kind}\s+(.*)$", text, re.M)
        if line is None:
            pytest.fail(f"the hand deck has no x{prefix}_{kind}")
        nodes = line.group(1).split()[:len(TERMINALS)]
        missing = [t for t, node in zip(TERMINALS, nodes) if node not in joins] + list(TERMINALS[len(nodes):])
        if missing:
            pytest.fail(f"the {prefix} {kind}MOS of the hand deck has no source in terminal {', '.join(missing)}")
        found[kind] = {t: joins[node] for t, node in zip(TERMINALS, nodes)}
    return found


def sources_of(wiring):
    return [source for terminals in wiring.values() for source, _ in terminals.values()]


def net_currents(values, wiring):
    """The current from each net into the devices, summed over the terminals on the net."""
    found = {}
    for terminals in wiring.values():
        for source, net in terminals.values():
            found[net] = found.get(net, 0.0) + values[f"i({source})"]
    return found


def plain_operating_points(log):
    """Fails where an operating point did not converge directly; a transient op in particular may end
    before the floating nets have settled."""
    lines = [line.strip() for line in log.splitlines() if ITERATION.search(line)]
    if lines:
        pytest.fail(f"an operating point did not converge directly: {lines[0]}")


def reading_names(text):
    names = ["v(probe)", "i(vprobe)", "tight_probe"]
    for cell, prefix in PREFIX.items():
        names += [f"v({prefix}_{net})" for net in NETS]
        names += [f"i(v{prefix}_vdd)", f"tight_{prefix}_vdd"]
        names += [f"i({source})" for source in sources_of(terminal_sources(text, prefix))]
        names += gate_parts(cell)
    return names


def readings(log, text):
    plain_operating_points(log)
    return printed(log, reading_names(text))


def gate_parts(cell):
    """The model's own gate currents of the output device, by the name ngspice prints them under."""
    kind, model, _ = OUTPUT_GATE[cell]
    return [f"@n.x{PREFIX[cell]}_{kind}.n{model}[{part}]" for part in GATE_PARTS]


def liberty_leakage_nw(text, cell):
    """The one leakage figure of a cell without inputs, which holds whatever the state."""
    body = group(text, "cell", cell)
    entries = groups(body, "leakage_power")
    if len(entries) != 1:
        pytest.fail(f"{cell} has {len(entries)} leakage_power groups, where a cell without inputs has one")
    entry = entries[0][1]
    when = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', entry)
    if when and when.group(1).strip():
        pytest.fail(f"{cell} leaks only when {when.group(1)}, but has no inputs")
    value = liberty_number(entry, "value", cell)
    total = liberty_number(body, "cell_leakage_power", cell)
    if total != value:
        pytest.fail(f"{cell}: cell_leakage_power {total} differs from its one leakage figure {value}")
    return value


def liberty_number(body, name, cell):
    match = re.search(rf"\b{name}\s*:\s*([^;]+);", body)
    if match is None:
        pytest.fail(f"{cell} has no {name}")
    text = match.group(1).strip()
    if not re.fullmatch(NUMBER, text):
        pytest.fail(f"{cell}: {name} {text!r} is not a number")
    return float(text)


def devices(text):
    """Each device of a netlist as its terminals, model and sizes."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if len(fields) < 6:
            pytest.fail(f"cannot read the device line {line!r}")
        terminals = tuple(fields[1:5])
        sizes = {}
        for field in fields[6:]:
            if "=" not in field:
                pytest.fail(f"cannot read {field!r} in the device line {line!r}")
            name, value = field.split("=", 1)
            sizes[name] = float(f"{spice_number(value):.6g}")
        found.append((terminals, fields[5], tuple(sorted(sizes.items()))))
    return sorted(found)


def hand_devices(text, prefix):
    """The devices of one cell in a hand deck, each terminal named by the net its source joins."""
    wiring = terminal_sources(text, prefix)
    nets = {f"{prefix}_vdd": "VDD", "0": "VSS", **{f"{prefix}_{net}": name for net, name in NETS.items()}}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        match = re.fullmatch(rf"x{prefix}_([np])", fields[0]) if fields else None
        if match:
            wired = [nets.get(net, net) for _, net in wiring[match.group(1)].values()]
            lines.append(" ".join([fields[0], *wired, *fields[5:]]))
    return devices("\n".join(lines))


def same_devices(hand, extracted, cell):
    if hand != extracted:
        pytest.fail(f"the hand decks hold other devices of {cell} than the extracted netlist: {hand} "
                    f"against {extracted}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for corner in CORNERS:
        text = hand_deck(corner)
        log = ngspice(text, tmp_path_factory.mktemp(f"tie_leakage_{corner}"))
        found[corner] = (text, readings(log, text))
    return found


def hand_leakage_pw(values, text, cell, vdd):
    prefix = PREFIX[cell]
    return vdd * net_currents(values, terminal_sources(text, prefix))[f"{prefix}_vdd"] * 1e12


# the hand decks against the layout and the corners

@pytest.mark.parametrize("cell", PREFIX)
def test_hand_decks_hold_the_extracted_devices(cell):
    extracted = devices(required(EXTRACTED / f"{cell}.spice").read_text())
    for corner in CORNERS:
        same_devices(hand_devices(hand_deck(corner), PREFIX[cell]), extracted, cell)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_decks_sit_at_their_corners(runs, corner):
    text, values = runs[corner]
    lines = text.splitlines()
    setting = corners()[corner]
    assert setting.models(PDK_ROOT)[0] in lines
    assert f".temp {setting.temp:g}" in lines
    for prefix in PREFIX.values():
        assert values[f"v({prefix}_vdd)"] == setting.vdd
    assert values["v(probe)"] == setting.vdd


# leakage at each corner

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PREFIX)
def test_tie_leakage_summed_by_terminal_is_what_the_committed_liberty_holds(runs, cell, corner):
    text, values = runs[corner]
    vdd = corners()[corner].vdd
    hand = hand_leakage_pw(values, text, cell, vdd)
    supply = -values[f"i(v{PREFIX[cell]}_vdd)"] * vdd * 1e12
    liberty = liberty_leakage_nw(required(LIBERTY[corner]).read_text(), cell) * 1e3
    stated = LEAKAGE_PW[(cell, corner)]
    assert agrees(hand, supply), (cell, corner, hand, supply)
    assert agrees(hand, stated), f"{cell} at {corner} leaks {hand:.4g} pW by its terminals, not {stated} pW"
    assert agrees(liberty, hand), f"{cell} at {corner}: the Liberty holds {liberty:.4g} pW, the devices {hand:.4g} pW"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PREFIX)
def test_tie_leakage_is_the_gate_current_of_the_output_device(runs, cell, corner):
    text, values = runs[corner]
    prefix = PREFIX[cell]
    supply = -values[f"i(v{prefix}_vdd)"]
    kind, _, sense = OUTPUT_GATE[cell]
    gate_source, _ = terminal_sources(text, prefix)[kind]["g"]
    gate = values[f"i({gate_source})"]
    assert supply > 0 and gate * sense > 0, (cell, corner, supply, gate)
    assert agrees(abs(gate), supply), (cell, corner, gate, supply)
    modelled = sum(values[name] for name in gate_parts(cell))
    assert agrees(abs(modelled), supply), (cell, corner, modelled, supply)

    # every net balances, and all that VDD gives reaches VSS
    currents = net_currents(values, terminal_sources(text, prefix))
    assert agrees(-currents["0"], supply), (cell, corner, currents)
    for net in ("tie", "y"):
        assert abs(currents[f"{prefix}_{net}"]) < AGREEMENT * supply, (cell, corner, net, currents)


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_leakage_stays_at_tight_tolerances_while_gmin_leaves_a_plain_junction(runs, corner):
    _, values = runs[corner]
    vdd = corners()[corner].vdd
    for prefix in PREFIX.values():
        default, tight = values[f"i(v{prefix}_vdd)"], values[f"tight_{prefix}_vdd"]
        assert agrees(tight, default, TOLERANCE_SHIFT), (prefix, corner, default, tight)

    # the probe reads gmin at the default and next to nothing at the tight setting
    assert agrees(-values["i(vprobe)"], DEFAULT_GMIN * vdd), values["i(vprobe)"]
    assert abs(values["tight_probe"]) < TOLERANCE_SHIFT * DEFAULT_GMIN * vdd, values["tight_probe"]


@pytest.mark.parametrize("cell", PREFIX)
def test_tie_leakage_falls_by_half_or_more_from_typ_to_slow(runs, cell):
    found = {}
    for corner in CORNERS:
        text, values = runs[corner]
        found[corner] = hand_leakage_pw(values, text, cell, corners()[corner].vdd)
    assert found["slow"] < found["typ"] / 2, found


# the leakage measurement of the characterisation below the tie figures

def stand_in(folder, cell, leak_ohm):
    netlist = folder / f"{cell}.spice"
    netlist.write_text(f".subckt {cell} Y VDD VSS\nrleak VDD VSS {leak_ohm:.6g}\nrhold Y VDD 1k\n.ends {cell}\n")
    return netlist


@pytest.mark.parametrize("corner", CORNERS)
def test_characterisation_reads_leakage_a_decade_under_the_ties(tmp_path, corner):
    setting = corners()[corner]
    cell = CELLS["arq_tiehi_1"]()
    leak_ohm = setting.vdd ** 2 / (STAND_IN_PW * 1e-12)
    writer = DeckWriter(cell, setting, stand_in(tmp_path, cell.name, leak_ohm), PDK_ROOT)
    writer.leakage(())
    deck = writer.write(f"{cell.name} stand-in leakage at {corner}")
    values = run_session(deck, tmp_path / "session", f"{cell.name} stand-in at {corner}", PDK_ROOT)
    [measured] = leakage_nw(cell, setting, deck, values).values()
    assert agrees(measured * 1e3, STAND_IN_PW), (corner, measured)


# the checks on their limits and inputs

@pytest.mark.parametrize("value, agreed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_agreement_just_inside_and_just_past_one_percent(value, agreed):
    assert agrees(value, 1.0) is agreed


@pytest.mark.parametrize("value, agreed", [(1.00099, True), (1.00101, False)])
def test_tolerance_shift_just_inside_and_just_past_its_limit(value, agreed):
    assert agrees(value, 1.0, TOLERANCE_SHIFT) is agreed


LIBERTY_CELL = """library (test) {
  cell (arq_tiehi_1) {
    cell_leakage_power : 0.00311816;
    leakage_power () {
      value : 0.00311816;
      when : "";
    }
  }
}
"""


def test_leakage_of_a_cell_without_inputs_is_read_with_or_without_an_empty_when():
    assert liberty_leakage_nw(LIBERTY_CELL, "arq_tiehi_1") == 0.00311816
    assert liberty_leakage_nw(LIBERTY_CELL.replace('      when : "";\n', ""), "arq_tiehi_1") == 0.00311816


@pytest.mark.parametrize("old, new, message", [
    ("arq_tiehi_1", "arq_tielo_1", "0 cell groups named 'arq_tiehi_1'"),
    ('when : ""', 'when : "A"', "leaks only when A"),
    ("value : 0.00311816", "value : n/a", "'n/a' is not a number"),
    ("value : 0.00311816;", "", "has no value"),
    ("cell_leakage_power : 0.00311816", "cell_leakage_power : 0.0031", "differs from its one leakage figure"),
    ("    leakage_power () {", "    leakage_power () { }\n    leakage_power () {", "2 leakage_power groups"),
])
def test_missing_or_garbled_liberty_leakage_fails(old, new, message):
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        liberty_leakage_nw(LIBERTY_CELL.replace(old, new), "arq_tiehi_1")


EXTRACTED_TIEHI = """.subckt arq_tiehi_1 Y VDD VSS
X0 tie tie VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 VDD tie Y VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 VDD VSS 2.57e-18
.ends arq_tiehi_1
"""


def test_hand_deck_devices_match_a_like_netlist_written_otherwise():
    hand = hand_devices(hand_deck("typ"), "hi")
    same_devices(hand, devices(EXTRACTED_TIEHI.replace("0.102p", "102f")), "arq_tiehi_1")


@pytest.mark.parametrize("old, new", [
    ("X1 VDD tie Y VDD", "X1 Y tie VDD VDD"),
    ("X0 tie tie VSS VSS", "X0 tie VSS tie VSS"),
    ("w=0.3u l=0.13u pre_layout=0\nCw0", "w=0.6u l=0.13u pre_layout=0\nCw0"),
    ("sg13_lv_nmos", "sg13_hv_nmos"),
])
def test_hand_deck_devices_against_a_different_netlist_fail(old, new):
    hand = hand_devices(hand_deck("typ"), "hi")
    with pytest.raises(pytest.fail.Exception, match="other devices of arq_tiehi_1"):
        same_devices(hand, devices(EXTRACTED_TIEHI.replace(old, new)), "arq_tiehi_1")


@pytest.mark.parametrize("line", ["X0 tie tie VSS", "X1 VDD tie Y VDD sg13_lv_pmos w"])
def test_garbled_device_line_fails(line):
    with pytest.raises(pytest.fail.Exception, match="cannot read"):
        devices(line)


def test_hand_deck_without_a_terminal_source_fails(tmp_path):
    text = required(CASES / "typ.sp").read_text()
    (tmp_path / "typ.sp").write_text(text.replace("vhi_p_b hi_vdd hi_p_b 0\n", ""))
    with pytest.raises(pytest.fail.Exception, match="hi pMOS of the hand deck has no source in terminal b"):
        terminal_sources(hand_deck("typ", tmp_path), "hi")


def test_hand_deck_without_the_kit_placeholder_fails(tmp_path):
    (tmp_path / "typ.sp").write_text(hand_deck("typ"))
    with pytest.raises(pytest.fail.Exception, match="has no {pdk_root}"):
        hand_deck("typ", tmp_path)


def test_missing_hand_deck_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="slow.sp is missing"):
        hand_deck("slow", tmp_path)


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Transient op started",
                                  "Note: Starting source stepping"])
def test_operating_point_that_needed_stepping_fails(line):
    with pytest.raises(pytest.fail.Exception, match="did not converge directly"):
        plain_operating_points(f"No. of Data Rows : 1\n{line}\ntight_hi_vdd = -2.59847e-12\n")


@pytest.mark.parametrize("line", ["", "tight_lo_vdd = nan", "tight_lo_vdd = "])
def test_log_with_a_missing_or_garbled_reading_fails(line):
    text = hand_deck("typ")
    lines = [f"{name} = -1e-12" for name in reading_names(text)]
    assert readings("\n".join(lines), text)["tight_lo_vdd"] == -1e-12
    lines[lines.index("tight_lo_vdd = -1e-12")] = line
    with pytest.raises(pytest.fail.Exception, match=re.escape("printed no tight_lo_vdd")):
        readings("\n".join(lines), text)
