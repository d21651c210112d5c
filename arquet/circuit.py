from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    units: int = 1

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def diffusion(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "signal"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    row: bool = True
    width_sites: int = 0
    about: str = ""
    trees: dict = field(default_factory=dict)
    settle_ns: float | None = None

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name}: no port {name}")

    @property
    def inputs(self):
        return [p.name for p in self.ports if p.direction == "input"]

    @property
    def outputs(self):
        return [p.name for p in self.ports if p.direction == "output"]

    @property
    def signal_ports(self):
        return [p.name for p in self.ports if p.use == "signal"]

    def nets(self):
        seen = []
        for port in self.ports:
            seen.append(port.name)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in seen:
                    seen.append(net)
        return seen

    def complement(self, pin):
        for true, comp in self.pairs:
            if pin == true:
                return comp
            if pin == comp:
                return true
        return None

    def driving_pins(self, output):
        """Input pins that reach an output through gates, pass transistors' diffusion and inner nets."""
        inputs = set(self.inputs)
        reached, frontier, drivers = {output}, [output], set()

        def follow(net):
            if net in inputs:
                drivers.add(net)
            elif net not in reached and net not in SUPPLIES and net not in self.outputs:
                reached.add(net)
                frontier.append(net)

        while frontier:
            net = frontier.pop()
            for device in self.devices:
                if net not in device.diffusion:
                    continue
                follow(device.gate)
                follow(device.source if device.drain == net else device.drain)
        return [p for p in self.inputs if p in drivers]
