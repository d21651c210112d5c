from pathlib import Path

import pytest

from arquet.demo.power import VECTORS, parse_power, vectors
from arquet.demo.timing import TimingError

CASES = Path(__file__).parent / "cases" / "power"


def test_sequence_is_fixed_and_in_range():
    first, second = vectors(), vectors()
    assert first == second and len(first) == VECTORS
    assert all(0 <= vector < 1 << 17 for vector in first)
    assert vectors(seed=2) != first


def test_report_gives_the_totals():
    power = parse_power((CASES / "report.txt").read_text())
    assert power["total_w"] == pytest.approx(7.658292e-05)
    assert power["internal_w"] + power["switching_w"] + power["leakage_w"] == pytest.approx(power["total_w"])


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "no single Total line|does not parse"), ("no_total.txt", "no single Total line"),
    ("no_activity.txt", "annotates no pin activity")])
def test_broken_report_fails(case, message):
    with pytest.raises(TimingError, match=message):
        parse_power((CASES / case).read_text())


# switching power by hand from the VCD, the parasitics and the pin capacitance

def toggles(vcd_text):
    """Toggles of every bit after the first dump, by net name, from a VCD of the dut scope."""
    names, counts, scope = {}, {}, []
    body = vcd_text.split("$enddefinitions $end", 1)
    for line in body[0].splitlines():
        parts = line.split()
        if parts[:1] == ["$scope"]:
            scope.append(parts[2])
        elif parts[:1] == ["$upscope"]:
            scope.pop()
        elif parts[:1] == ["$var"] and scope[-1:] == ["dut"]:
            width, code, name = int(parts[2]), parts[3], parts[4]
            names[code] = [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]
    last, started = {}, False
    for line in body[1].splitlines():
        if line.startswith("#"):
            started = started or line != "#0"
            continue
        if line.startswith("$") or not line.strip():
            continue
        if line[0] in "01xz":
            value, code = line[0], line[1:]
            bits = [value]
        else:
            value, code = line[1:].split()
            bits = list(value.rjust(len(names.get(code, [])), "0"))
        for name, bit in zip(names.get(code, []), bits):
            if started and last.get(name) is not None and last[name] != bit:
                counts[name] = counts.get(name, 0) + 1
            last[name] = bit
    return counts


def test_switching_power_matches_a_hand_sum(tmp_path):
    import glob

    from arquet.demo.power import PERIOD_NS, block_power
    from arquet.demo.timing import RESULTS, ROOT, read_netlist, read_pin_capacitance, read_spef_totals
    from arquet.sim.grid import corners
    from test_sim_checks import PDK_ROOT, required

    typ = corners()["typ"]
    liberty = ROOT / "lib" / f"arquet_{typ.library_name}.lib"
    netlist, spef = required(RESULTS / "6_final.v"), required(RESULTS / "6_final.spef")
    count = 200
    power = block_power(netlist, "cla8", sorted(glob.glob(str(ROOT / "verilog" / "*.v"))), [liberty], spef,
                        ROOT / "demo" / "cla8" / "constraint.sdc", typ, PDK_ROOT, tmp_path, count)

    block = read_netlist(netlist, "cla8")
    wires = read_spef_totals(spef)
    pins = read_pin_capacitance(liberty)
    counted = toggles((tmp_path / "activity.vcd").read_text())
    energy = 0.0
    for net, number in counted.items():
        load = wires.get(net, 0.0) + sum(pins.get(cell, {}).get(pin, 0.0) for _, cell, pin in block.pins_on(net))
        if net.startswith(("S[", "CO")):
            load += 0.005
        energy += 0.5 * load * 1e-12 * typ.vdd ** 2 * number
    hand = energy / (count * PERIOD_NS * 1e-9)
    assert abs(power["switching_w"] - hand) / hand < 0.10, (power["switching_w"], hand)
    assert abs(power["switching_w"] - 2 * hand) / (2 * hand) > 0.10
