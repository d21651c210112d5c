import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.sim.arcs import Event, before_after, charged_by_input, switching
from arquet.sim.characterise import run_session
from arquet.sim.deck import DeckWriter, Transient
from arquet.sim.grid import MAX_STEP_PS, corners

CASES = Path(__file__).parent / "cases" / "sim"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
CELL = "arq_pg_dcvspg_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TYP_LIBERTY = ROOT / "lib" / "arquet_typ_1p20V_25C.lib"
SLOW_LIBERTY = ROOT / "lib" / "arquet_slow_1p08V_125C.lib"
VDD = 1.2
SLOW_VDD = 1.08
OUTPUTS = ("G", "G_N", "P", "P_N")

SLEW_NS = 0.05
LOAD_PF = 0.002
ENERGY_SLEW_NS = 0.01
ENERGY_LOAD_PF = 0.05

EPSILON_0 = 8.8541878128e-12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PROBLEMS = re.compile(r"error|warning|fail|singular|too small|abort|not found|cannot|can't", re.IGNORECASE)


def required(path):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def relative_error(value, reference):
    return abs(value - reference) / abs(reference)


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        pytest.fail(f"cannot read the SPICE number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# ngspice runs

def hand_deck(name, netlist=NETLIST, cases=CASES):
    text = required(cases / name).read_text()
    for placeholder in ("{pdk_root}", "{netlist}"):
        if placeholder not in text:
            pytest.fail(f"{name} has no {placeholder}")
    text = text.replace("{pdk_root}", PDK_ROOT).replace("{netlist}", str(required(netlist)))
    if "{" in text:
        pytest.fail(f"{name} has a placeholder left after filling in the paths")
    return text


def ngspice(text, folder):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    osdi = [required(OSDI / name) for name in ("psp103.osdi", "psp103_nqs.osdi")]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}; see {folder / 'deck.log'}")
    problems = [line for line in log.splitlines() if PROBLEMS.search(line)]
    if problems:
        pytest.fail(f"ngspice reports: {problems[0].strip()}")
    return log


def printed(log, names):
    """Values of .meas results and print lines, by name, from a batch log."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*(\S+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            name = match.group(1).lower()
            if name in names and name in found:
                pytest.fail(f"ngspice printed {name} twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# liberty reader

def groups(text, kind):
    """Argument and body of each group of one kind, outermost first."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                pytest.fail(f"unbalanced braces in the {kind} group {match.group(1)}")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        found.append((match.group(1).strip(), text[match.end():position - 1]))
    return found


def group(text, kind, argument):
    matches = [body for name, body in groups(text, kind) if name == argument]
    if len(matches) != 1:
        pytest.fail(f"{len(matches)} {kind} groups named {argument!r}")
    return matches[0]


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*([^;]+);", body)
    if not match:
        pytest.fail(f"no {name} attribute")
    return match.group(1).strip().strip('"')


def own_attribute(body, name):
    """An attribute of this group itself, not of the groups inside it."""
    outer = body
    for _, inner in groups(body, r"\w+"):
        outer = outer.replace(inner, "")
    return attribute(outer, name)


def table(body, kind, template_kind, library, slew_ns, load_pf):
    found = groups(body, kind)
    if len(found) != 1:
        pytest.fail(f"{len(found)} {kind} tables")
    template, values = found[0]
    template_body = group(library, template_kind, template)
    slews = [float(v) for v in re.search(r'index_1\s*\("([^"]*)"', template_body).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2\s*\("([^"]*)"', template_body).group(1).split(",")]
    rows = [[float(v) for v in row.split(",")]
            for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", values, re.S).group(1))]
    row = [i for i, value in enumerate(slews) if math.isclose(value, slew_ns, rel_tol=1e-9)]
    column = [i for i, value in enumerate(loads) if math.isclose(value, load_pf, rel_tol=1e-9)]
    if len(row) != 1 or len(column) != 1:
        pytest.fail(f"{template} has no index point ({slew_ns}, {load_pf})")
    return rows[row[0]][column[0]]


def cell_body(liberty=TYP_LIBERTY, cell=CELL):
    library = required(liberty).read_text()
    return library, group(library, "cell", cell)


def arc_group(kind, output, related_pin, when=None, liberty=TYP_LIBERTY, cell=CELL):
    library, cell = cell_body(liberty, cell)
    found = [body for _, body in groups(group(cell, "pin", output), kind)
             if own_attribute(body, "related_pin") == related_pin
             and (when is None or own_attribute(body, "when") == when)]
    if len(found) != 1:
        pytest.fail(f"{len(found)} {kind} groups of {output} related to {related_pin}"
                    + (f" when {when}" if when is not None else ""))
    return library, found[0]


def timing_value(output, related_pin, kind, slew_ns, load_pf):
    library, body = arc_group("timing", output, related_pin)
    return table(body, kind, "lu_table_template", library, slew_ns, load_pf)


def energy_value(output, related_pin, kind, slew_ns, load_pf, when=None, liberty=TYP_LIBERTY, cell=CELL):
    library, body = arc_group("internal_power", output, related_pin, when, liberty, cell)
    return table(body, kind, "power_lut_template", library, slew_ns, load_pf)


def leakage_value(when, liberty=TYP_LIBERTY, cell=CELL):
    _, cell = cell_body(liberty, cell)
    found = [float(attribute(body, "value")) for _, body in groups(cell, "leakage_power")
             if attribute(body, "when") == when]
    if len(found) != 1:
        pytest.fail(f"{len(found)} leakage_power groups when {when}")
    return found[0]


# step bound

@pytest.fixture(scope="module")
def step_delays(tmp_path_factory):
    required(NETLIST)
    cell = CELLS[CELL]()
    corner = corners()["typ"]
    delays = {}
    writers = {1: DeckWriter(cell, corner, NETLIST, PDK_ROOT, max_step_ps=1),
               MAX_STEP_PS: DeckWriter(cell, corner, NETLIST, PDK_ROOT)}
    for step, writer in writers.items():
        for rising in (True, False):
            writer.transient(Transient(Event("A", rising, (("B", 1),)), SLEW_NS, LOAD_PF * 1000))
        deck = writer.write(f"{CELL} A to G at {step} ps")
        tran = [line for line in deck.text.splitlines() if line.startswith("tran ")]
        assert len(tran) == 2 and all(line.endswith(f" 0 {step}p") for line in tran)
        values = run_session(deck, tmp_path_factory.mktemp(f"step_{step}ps"), f"A to G at {step} ps", PDK_ROOT)
        for measure in deck.measures:
            if measure.kind == "delay" and measure.pin == "A" and measure.output == "G":
                delays[(step, measure.rises)] = values[measure.name] * 1e9
    assert sorted(delays) == [(1, False), (1, True), (MAX_STEP_PS, False), (MAX_STEP_PS, True)]
    return delays


@pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
def test_one_ps_step_moves_a_to_g_delay_under_one_percent(step_delays, rises):
    assert MAX_STEP_PS <= 10
    assert relative_error(step_delays[(MAX_STEP_PS, rises)], step_delays[(1, rises)]) < 0.01


@pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
def test_bounded_step_a_to_g_delay_matches_typ_liberty(step_delays, rises):
    liberty = timing_value("G", "A", "cell_rise" if rises else "cell_fall", SLEW_NS, LOAD_PF)
    assert relative_error(step_delays[(MAX_STEP_PS, rises)], liberty) < 0.01


# hand-written transient

def test_hand_deck_a_to_g_delay_matches_typ_liberty(tmp_path):
    log = ngspice(hand_deck("pg_a_to_g_typ.sp"), tmp_path)
    measured = printed(log, ["a_to_g_rise", "a_to_g_fall"])
    rise, fall = measured["a_to_g_rise"] * 1e9, measured["a_to_g_fall"] * 1e9
    cell_rise = timing_value("G", "A", "cell_rise", SLEW_NS, LOAD_PF)
    cell_fall = timing_value("G", "A", "cell_fall", SLEW_NS, LOAD_PF)

    assert relative_error(rise, cell_rise) < 0.02, (rise, cell_rise)
    assert relative_error(fall, cell_fall) < 0.02, (fall, cell_fall)

    # swapped edges must miss
    assert relative_error(rise, cell_fall) > 0.02
    assert relative_error(fall, cell_rise) > 0.02


# pin capacitance by hand

def extracted_devices(text):
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            parameters = dict(field.split("=", 1) for field in fields[6:])
            devices.append({"drain": fields[1], "gate": fields[2], "source": fields[3], "model": fields[5],
                            **parameters})
    return devices


def wiring(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(r"Cw\d+", fields[0]):
            found.append((fields[1], fields[2], spice_number(fields[3])))
    return found


def corner_parameters(corner):
    text = required(MODELS / "cornerMOSlv.lib").read_text()
    match = re.search(rf"^\.LIB\s+{corner}\s*$(.*?)^\.ENDL\s+{corner}\s*$", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"cornerMOSlv.lib has no section {corner}")
    return {name: float(value)
            for name, value in re.findall(rf"^\s*\.param\s+(\w+)\s*=\s*({NUMBER})", match.group(1), re.M)}


def model_parameters(model):
    """Parameters of one .model card in sg13g2_moslv_mod.lib and the files it includes."""
    top = required(MODELS / "sg13g2_moslv_mod.lib")
    text = top.read_text()
    for name in dict.fromkeys(re.findall(r"^\s*\.include\s+(\S+)", text, re.M)):
        text += required(MODELS / name).read_text()
    match = re.search(rf"^\.model\s+{model}\s+\S+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        pytest.fail(f"no .model {model} in {top} or its includes")
    card = match.group(1).replace("\n+", " ")
    return {name.lower(): value.strip("'") for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card)}


def evaluate(expression, names):
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        pytest.fail(f"cannot evaluate the model expression {expression!r}")
    return float(eval(expression, {"__builtins__": {}}, names))


def test_a_n_capacitance_within_gate_and_wire_bounds():
    text = required(NETLIST).read_text()
    devices = extracted_devices(text)
    gated = [device for device in devices if device["gate"] == "A_N"]
    assert len(gated) == 4 and all(device["model"] == "sg13_lv_nmos" for device in gated)
    assert not [device for device in devices if "A_N" in (device["drain"], device["source"])]

    # model constants of the tt corner
    tt = corner_parameters("mos_tt")
    assert tt["sg13g2_lv_nmos_toxo"] == 1.0 and tt["sg13g2_lv_nmos_toxovo"] == 1.0
    model = model_parameters("sg13g2_lv_nmos_psp")
    assert evaluate(model["swjunasym"], {}) == 0

    # oxide, overlap and fringe of the four gates, in farads
    oxide = overlap = fringe = 0.0
    for device in gated:
        names = {"pre_layout": float(device.get("pre_layout", 1)), "ng": 1.0, **tt}
        value = {key: evaluate(model[key], names) for key in ("toxo", "epsroxo", "toxovo", "lov", "wot", "dwq", "cfrw")}
        width, length = spice_number(device["w"]), spice_number(device["l"])
        oxide += value["epsroxo"] * EPSILON_0 / value["toxo"] * width * length
        charge_width = width - 2 * value["wot"] + value["dwq"]
        overlap += 2 * value["epsroxo"] * EPSILON_0 / value["toxovo"] * charge_width * value["lov"]
        fringe += 2 * value["cfrw"] * (width + value["dwq"]) / 1e-6

    # wiring on A_N by the net at its other end
    static = switching = opposite = 0.0
    for first, second, capacitance in wiring(text):
        if "A_N" not in (first, second):
            continue
        other = second if first == "A_N" else first
        if other == "A":
            opposite += capacitance
        elif other in OUTPUTS:
            switching += capacitance
        else:
            static += capacitance
    assert opposite > 0 and switching > 0 and static > 0

    # the wire to A, which switches the other way, counts twice in both bounds, wires to the outputs once
    # below and twice, for Miller, above, and wires to held nets once; the overlap counts in both bounds,
    # the full oxide over the drawn gate and the fringe only in the upper one
    lower = (static + switching + 2 * opposite + overlap) * 1e12
    upper = (static + 2 * switching + 2 * opposite + oxide + overlap + fringe) * 1e12

    _, cell = cell_body()
    pin = group(cell, "pin", "A_N")
    capacitance = float(attribute(pin, "capacitance"))
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = float(attribute(pin, name))
        assert lower <= value <= upper, (name, value, lower, upper)

    # a factor of two either way falls outside
    assert 2 * capacitance > upper and capacitance / 2 < lower, (capacitance, lower, upper)


# leakage against an operating point

def test_leakage_a_not_b_matches_operating_point(tmp_path):
    log = ngspice(hand_deck("pg_leakage_typ.sp"), tmp_path)
    sources = {"vdd": "vdd", "vss": "vss", "va": "a", "va_n": "a_n", "vb": "b", "vb_n": "b_n"}
    names = [f"i({source})" for source in sources] + [f"v({node})" for node in sources.values()]
    values = printed(log, names)
    assert values["v(a)"] == VDD and values["v(b)"] == 0.0
    power_nw = -sum(values[f"v({node})"] * values[f"i({source})"] for source, node in sources.items()) * 1e9
    liberty = leakage_value("A&!B")
    assert relative_error(power_nw, liberty) < 0.01, (power_nw, liberty)


# energy against a supply integral

def assert_settled(log, vdd, outputs=OUTPUTS, **expected):
    for edge, levels in expected.items():
        names = [f"{output.lower()}_after_{edge}" for output in outputs]
        final = printed(log, names)
        for name, output in zip(names, outputs):
            assert abs(final[name] - vdd * levels[output]) < 0.02 * vdd, name


def test_a_n_to_g_n_energy_matches_supply_integral(tmp_path):
    # this is the project's own check of this energy, because signoff's arcs check takes the CV2 of
    # every output load off its reference, which then comes out negative
    log = ngspice(hand_deck("pg_energy_typ.sp"), tmp_path)
    charge = printed(log, ["vdd_charge_a_rise", "vdd_charge_a_fall"])
    window_s = 5e-9
    load_f = ENERGY_LOAD_PF * 1e-12
    timed_arcs = 8

    # settled outputs after each window
    assert_settled(log, VDD, rise={"G": 1, "G_N": 0, "P": 0, "P_N": 1}, fall={"G": 0, "G_N": 1, "P": 1, "P_N": 0})

    # A rising: G and P_N rise, charged from B through nMOS, so no load is taken off
    energy = -VDD * charge["vdd_charge_a_rise"] - leakage_value("A&B") * 1e-9 * window_s
    fall_power = energy / timed_arcs * 1e12
    liberty_fall = energy_value("G_N", "A_N", "fall_power", ENERGY_SLEW_NS, ENERGY_LOAD_PF)
    assert relative_error(fall_power, liberty_fall) < 0.05, (fall_power, liberty_fall)

    # A falling: VDD charges G_N through the nMOS on A_N; P rises from B
    energy = -VDD * charge["vdd_charge_a_fall"] - leakage_value("!A&B") * 1e-9 * window_s - load_f * VDD ** 2
    rise_power = energy / timed_arcs * 1e12
    liberty_rise = energy_value("G_N", "A_N", "rise_power", ENERGY_SLEW_NS, ENERGY_LOAD_PF)
    assert relative_error(rise_power, liberty_rise) < 0.05, (rise_power, liberty_rise)


def test_a_to_p_n_energy_at_slow_matches_supply_integral(tmp_path):
    # this is the project's own check of this energy, because signoff's arcs check takes the CV2 of
    # every output load off its reference, which then comes out negative
    log = ngspice(hand_deck("pg_energy_slow.sp"), tmp_path)
    charge = printed(log, ["vdd_charge_a_rise", "vdd_charge_a_fall"])
    window_s = 5e-9
    timed_arcs = 4

    # the group and its sense
    _, timing = arc_group("timing", "P_N", "A", "!B", SLOW_LIBERTY)
    assert own_attribute(timing, "timing_sense") == "negative_unate"

    # settled outputs after each window
    assert_settled(log, SLOW_VDD, rise={"G": 0, "G_N": 1, "P": 1, "P_N": 0},
                   fall={"G": 0, "G_N": 1, "P": 0, "P_N": 1})

    # with B=0, G and G_N hold, and the one output that rises, P as A rises or P_N as A falls, is
    # charged from B_N through the nMOS on A or A_N, so no load is taken off; each switching times
    # A and A_N to P and P_N
    cell = CELLS[CELL]()
    for rising, output in ((True, "P"), (False, "P_N")):
        event = Event("A", rising, (("B", 0),))
        before, after = before_after(cell, event)
        assert [name for name in OUTPUTS if after[name] and not before[name]] == [output]
        assert charged_by_input(cell, output, (("A", int(rising)), ("B", 0)))
        timed = switching(cell, event)
        assert len(timed) == timed_arcs and ("A", "P_N", int(not rising)) in timed

    # A rising: P_N falls
    energy = -SLOW_VDD * charge["vdd_charge_a_rise"] - leakage_value("A&!B", SLOW_LIBERTY) * 1e-9 * window_s
    fall_power = energy / timed_arcs * 1e12
    liberty_fall = energy_value("P_N", "A", "fall_power", ENERGY_SLEW_NS, ENERGY_LOAD_PF, "!B", SLOW_LIBERTY)
    assert relative_error(fall_power, liberty_fall) < 0.05, (fall_power, liberty_fall)

    # A falling: P_N rises
    energy = -SLOW_VDD * charge["vdd_charge_a_fall"] - leakage_value("!A&!B", SLOW_LIBERTY) * 1e-9 * window_s
    rise_power = energy / timed_arcs * 1e12
    liberty_rise = energy_value("P_N", "A", "rise_power", ENERGY_SLEW_NS, ENERGY_LOAD_PF, "!B", SLOW_LIBERTY)
    assert relative_error(rise_power, liberty_rise) < 0.05, (rise_power, liberty_rise)


# sum energy against a supply integral

SUM_CELL = "arq_sum_dcvspg_1"
SUM_NETLIST = ROOT / "build" / "extracted" / f"{SUM_CELL}.spice"
SUM_OUTPUTS = ("S", "S_N")


def sum_switchings(variable, side):
    """Each switching of one sum input, with the one output that rises and the arcs that it times."""
    cell = CELLS[SUM_CELL]()
    found = []
    for rising in (True, False):
        event = Event(variable, rising, side)
        before, after = before_after(cell, event)
        rises = [name for name in SUM_OUTPUTS if after[name] and not before[name]]
        assert len(rises) == 1
        assignment = dict(side, **{variable: int(rising)})
        assert charged_by_input(cell, rises[0], tuple(assignment.items()))
        found.append((rising, rises[0], len(switching(cell, event))))
    return found


@pytest.mark.parametrize("deck, liberty, vdd, variable, side", [
    ("sum_energy_typ.sp", TYP_LIBERTY, VDD, "C", (("A", 1), ("B", 0))),
    ("sum_energy_slow.sp", SLOW_LIBERTY, SLOW_VDD, "A", (("B", 0), ("C", 0))),
], ids=["typ-from-C", "slow-from-A"])
def test_sum_energy_matches_supply_integral(tmp_path, deck, liberty, vdd, variable, side):
    # this is the project's own check of these energies, because signoff's arcs check takes the CV2 of
    # the output that rises off its reference although an input charges it through pass devices
    log = ngspice(hand_deck(deck, SUM_NETLIST), tmp_path)
    edges = {True: "rise", False: "fall"}
    charge = printed(log, [f"vdd_charge_{variable.lower()}_{edge}" for edge in edges.values()])
    window_s = 5e-9
    values = dict(side)

    for rising, output, timed_arcs in sum_switchings(variable, side):
        levels = {name: int(name == output) for name in SUM_OUTPUTS}
        assert_settled(log, vdd, SUM_OUTPUTS, **{edges[rising]: levels})

        # no load is taken off, since the output that rises is charged from an input
        state = dict(values, **{variable: int(rising)})
        when = "&".join(name if state[name] else f"!{name}" for name in ("A", "B", "C"))
        energy = (-vdd * charge[f"vdd_charge_{variable.lower()}_{edges[rising]}"]
                  - leakage_value(when, liberty, SUM_CELL) * 1e-9 * window_s)
        share = energy / timed_arcs * 1e12

        # every arc of this switching carries the same share on its output's edge
        for pin in (variable, f"{variable}_N"):
            for name in SUM_OUTPUTS:
                kind = "rise_power" if name == output else "fall_power"
                conditions = [body for _, body in groups(group(cell_body(liberty, SUM_CELL)[1], "pin", name),
                                                               "internal_power")
                              if own_attribute(body, "related_pin") == pin]
                matching = [body for body in conditions if arc_applies(own_attribute(body, "when"), values)]
                assert len(matching) == 1, (pin, name)
                library = cell_body(liberty, SUM_CELL)[0]
                value = table(matching[0], kind, "power_lut_template", library, ENERGY_SLEW_NS, ENERGY_LOAD_PF)
                assert relative_error(share, value) < 0.05, (pin, name, kind, share, value)


def arc_applies(when, values):
    """Whether a Liberty when of products like (!A&B)|(A&!B) holds for the given side pins."""
    for product in when.split("|"):
        literals = product.strip("() ").split("&")
        if all(values[name.lstrip("!")] == (0 if name.startswith("!") else 1) for name in literals):
            return True
    return False
