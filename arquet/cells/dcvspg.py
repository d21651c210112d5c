from arquet.circuit import Cell, Device, Port
from arquet.synth import dual_rail


def complement(name):
    return f"{name}_N"


def dcvspg_cell(name, inputs, outputs, control=None, about=""):
    def pin(variable, positive):
        return variable if positive else complement(variable)

    network = dual_rail([(out, complement(out), expression) for out, expression in outputs], inputs, pin,
                         control=control)

    # cross-coupled pMOS loads of one unit on every output pair
    loads = []
    for index, (out, _) in enumerate(outputs):
        loads.append(Device(f"P{2 * index + 1}", "pmos", out, complement(out), "VDD", 1))
        loads.append(Device(f"P{2 * index + 2}", "pmos", complement(out), out, "VDD", 1))

    ports = [Port(n, "input") for variable in inputs for n in (variable, complement(variable))]
    ports += [Port(n, "output") for out, _ in outputs for n in (out, complement(out))]
    ports += [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]
    functions = {net: network.functions[net] for out, _ in outputs for net in (out, complement(out))}
    return Cell(name, ports, list(network.devices) + loads, functions,
                [(variable, complement(variable)) for variable in inputs], about=about,
                trees=dict(network.trees))
