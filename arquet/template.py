import tomllib
from dataclasses import dataclass
from decimal import Decimal

from arquet import ROOT
from arquet.rules import RuleError


class TemplateError(Exception):
    pass


def _dec(value):
    return Decimal(str(value))


@dataclass
class Template:
    name: str
    site_name: str
    site_width: float
    tracks: int
    track_pitch: float
    rail_width: float
    signal_tracks: tuple
    bias_layer: str
    bias_track: int
    nmos_bottom: float
    pmos_top: float
    max_finger_units: int
    nwell_bottom: float
    psd_bottom: float
    psd_top: float
    tap_distance: float
    tap_sites: int
    pin_width: float = 0.16

    @property
    def height(self):
        return float(_dec(self.track_pitch) * self.tracks)

    def track_y(self, index):
        return float(_dec(self.track_pitch) * index)

    def is_signal_track(self, index):
        low, high = self.signal_tracks
        return low <= index <= high

    @classmethod
    def load(cls, rules, path=None):
        path = path or ROOT / "template" / "arquet12t.toml"
        try:
            data = tomllib.loads(open(path).read())
        except FileNotFoundError:
            raise TemplateError(f"{path}: no such template")
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: not TOML: {error}")

        def value(section, key):
            try:
                raw = data[section][key]
            except KeyError:
                raise TemplateError(f"{path}: [{section}] has no '{key}'")
            if isinstance(raw, str):
                try:
                    return rules[raw]
                except RuleError as error:
                    raise TemplateError(f"{path}: [{section}] {key} = {raw!r}: {error}")
            if isinstance(raw, bool) or not isinstance(raw, (int, float)):
                raise TemplateError(f"{path}: [{section}] {key} = {raw!r} is not a number or a rule table name")
            return raw

        for section in ("site", "rails", "tracks", "bias", "rows", "nwell", "psd", "tap"):
            if not data.get(section, {}).get("reason"):
                raise TemplateError(f"{path}: [{section}] gives no reason")

        template = cls(
            name=data.get("name", "template"),
            site_name=data["site"]["name"],
            site_width=value("site", "width"),
            tracks=int(value("site", "tracks")),
            track_pitch=rules["track_pitch"],
            rail_width=value("rails", "width"),
            signal_tracks=tuple(data["tracks"]["signal"]),
            bias_layer=data["bias"]["layer"],
            bias_track=int(value("bias", "track")),
            nmos_bottom=value("rows", "nmos_bottom"),
            pmos_top=value("rows", "pmos_top"),
            max_finger_units=int(value("rows", "max_finger_units")),
            nwell_bottom=value("nwell", "bottom"),
            psd_bottom=value("psd", "bottom"),
            psd_top=value("psd", "top"),
            tap_distance=value("tap", "distance"),
            tap_sites=int(value("tap", "sites")),
            pin_width=rules["M1.a"],
        )
        problems = template.check(rules)
        if problems:
            raise TemplateError("; ".join(f"{path}: {p}" for p in problems))
        return template

    def check(self, rules):
        r = {name: _dec(rules[name]) for name in (
            "M1.a", "M1.c1", "M1.e", "Cnt.a", "Cnt.c", "NW.c", "NW.d", "pSD.i", "pSD.j", "pSD.b",
            "pSD.c1", "pSD.d1", "unit_width")}
        pitch = _dec(self.track_pitch)
        rail = _dec(self.rail_width)
        widest = r["unit_width"] * self.max_finger_units
        problems = []
        if self.max_finger_units < 1:
            return [f"[rows] max_finger_units = {self.max_finger_units} leaves no finger"]
        if self.tracks < 1:
            return [f"[site] tracks = {self.tracks} leaves no track"]

        # signal tracks against the rails
        low, high = self.signal_tracks
        if pitch * low - rail / 2 - r["M1.a"] / 2 < r["M1.e"]:
            problems.append(f"signal track {low} is closer than M1.e to the VSS rail")
        if pitch * (self.tracks - high) - rail / 2 - r["M1.a"] / 2 < r["M1.e"]:
            problems.append(f"signal track {high} is closer than M1.e to the VDD rail")
        if pitch * (low - 1) - rail / 2 - r["M1.a"] / 2 >= r["M1.e"]:
            problems.append(f"track {low - 1} would also serve as a signal track")
        if not 0 < self.bias_track < self.tracks:
            problems.append(f"bias track {self.bias_track} is outside the cell")

        # rows against the rails
        stub = _dec(self.nmos_bottom) + r["Cnt.c"] - r["M1.c1"]
        if stub - rail / 2 < r["M1.e"]:
            problems.append("nmos_bottom leaves a source stub closer than M1.e to the VSS rail")

        # wells and implants
        height = pitch * self.tracks
        pmos_low = _dec(self.pmos_top) - widest
        nmos_high = _dec(self.nmos_bottom) + widest
        if pmos_low - _dec(self.nwell_bottom) < r["NW.c"]:
            problems.append("the NWell edge breaks NW.c for the widest pMOS finger")
        if _dec(self.nwell_bottom) - nmos_high < r["NW.d"]:
            problems.append("the NWell edge breaks NW.d for the widest nMOS finger")
        if pmos_low - _dec(self.psd_bottom) < r["pSD.i"]:
            problems.append("the lower pSD edge breaks pSD.i for the widest pMOS finger")
        if _dec(self.psd_bottom) - nmos_high < r["pSD.j"]:
            problems.append("the lower pSD edge breaks pSD.j for the widest nMOS finger")
        tie_psd = r["Cnt.a"] / 2 + r["Cnt.c"] + r["pSD.c1"]
        if _dec(self.nmos_bottom) - tie_psd < r["pSD.j"]:
            problems.append("nmos_bottom is closer than pSD.j to the pSD of the tap's substrate tie")
        if _dec(self.psd_top) - _dec(self.pmos_top) < r["pSD.i"]:
            problems.append("the upper pSD edge breaks pSD.i")
        inset = height - _dec(self.psd_top)
        if inset < r["pSD.b"] / 2:
            problems.append("the upper pSD edge is closer than half of pSD.b to the VDD edge")
        tie_half = r["Cnt.a"] / 2 + r["Cnt.c"]
        if inset - tie_half < r["pSD.d1"]:
            problems.append("the upper pSD edge leaves less than pSD.d1 to the tap's NWell tie")
        return problems
