from arquet.circuit import Cell, Device, Port

SUPPLY_PORTS = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]


def inverter(name, input_net, output_net, units=1):
    """A static inverter of unit nMOS and a pMOS twice as wide."""
    return [Device(f"N{name}", "nmos", output_net, input_net, "VSS", units),
            Device(f"P{name}", "pmos", output_net, input_net, "VDD", 2 * units)]


def dummy_gate(name, net, units=1):
    """The gate load of one inverter on a net, each device with its source and drain on its rail."""
    return [Device(f"N{name}", "nmos", "VSS", net, "VSS", units),
            Device(f"P{name}", "pmos", "VDD", net, "VDD", 2 * units)]


def static_cell(name, inputs, outputs, devices, functions, pairs=(), about=""):
    ports = [Port(net, "input") for net in inputs] + [Port(net, "output") for net in outputs]
    return Cell(name, ports + SUPPLY_PORTS, devices, functions, list(pairs), about=about)
