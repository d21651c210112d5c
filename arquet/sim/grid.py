import tomllib
from dataclasses import dataclass

from arquet import ROOT

SLEWS_NS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
LOADS_FF = (0.5, 1, 2, 5, 10, 20, 50)

NOMINAL_SLEW_NS = 0.05
NOMINAL_LOAD_FF = 2

DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

MAX_STEP_PS = 5
LIMITS = ROOT / "signoff" / "arquet.limits.toml"


def at_nominal(table):
    """The table entry at the nominal transition and load."""
    return table[SLEWS_NS.index(NOMINAL_SLEW_NS)][LOADS_FF.index(NOMINAL_LOAD_FF)]


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"{self.name}_{volts}V_{self.temp:g}C".replace("-", "m")

    def models(self, pdk_root):
        folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {folder}/cornerMOSlv.lib mos_{self.process}",
                f".lib {folder}/cornerRES.lib res_{self.res}",
                f".lib {folder}/cornerCAP.lib cap_{self.cap}"]


def corners(path=LIMITS):
    """The corners of the locked sign-off limits, which are the specification's."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corners from {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}") from None
        found[corner.name] = corner
    if not found:
        raise CornerError(f"{path} names no corner")
    return found
