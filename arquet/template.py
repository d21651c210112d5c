import math
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from arquet import ROOT
from arquet.rules import COORDINATES, LARGEST_UM, RuleError, short

SECTIONS = ("site", "rails", "tracks", "bias", "rows", "nwell", "psd", "tap")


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
        path = Path(path or ROOT / "template" / "arquet12t.toml")
        if path.is_dir():
            raise TemplateError(f"{path}: a folder, not a template")
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise TemplateError(f"{path}: no such template") from None
        except UnicodeDecodeError as error:
            raise TemplateError(f"{path}: not UTF-8 text ({error})") from None
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: not TOML: {error}") from None

        for section in SECTIONS:
            if section not in data:
                raise TemplateError(f"{path}: no [{section}] table")
            if not isinstance(data[section], dict):
                raise TemplateError(f"{path}: {section} is not a table")
            if not data[section].get("reason"):
                raise TemplateError(f"{path}: [{section}] gives no reason")

        def raw(section, key):
            try:
                return data[section][key]
            except KeyError:
                raise TemplateError(f"{path}: [{section}] has no '{key}'") from None

        def value(section, key):
            found = raw(section, key)
            if isinstance(found, str):
                try:
                    return rules[found]
                except RuleError as error:
                    raise TemplateError(f"{path}: [{section}] {key} = {found!r}: {error}") from None
            if isinstance(found, bool) or not isinstance(found, (int, float)):
                raise TemplateError(f"{path}: [{section}] {key} = {found!r} is not a number or a rule table name")
            if not math.isfinite(found):
                raise TemplateError(f"{path}: [{section}] {key} = {found} is not a finite number")
            return found

        def length(section, key):
            found = value(section, key)
            if not 0 < found <= LARGEST_UM:
                raise TemplateError(f"{path}: [{section}] {key} = {short(found)} is outside 0 to {LARGEST_UM} um, "
                                    f"the lengths that {COORDINATES}")
            return found

        def count(found, section, key):
            if isinstance(found, bool) or not isinstance(found, (int, float)) or not float(found).is_integer():
                raise TemplateError(f"{path}: [{section}] {key} = {found!r} is not a whole number")
            return int(found)

        def text(section, key):
            found = raw(section, key)
            if not isinstance(found, str) or not found.strip():
                raise TemplateError(f"{path}: [{section}] {key} = {found!r} is not a name")
            return found

        signal = raw("tracks", "signal")
        if not isinstance(signal, list) or len(signal) != 2:
            raise TemplateError(f"{path}: [tracks] signal = {signal!r} is not a pair of track numbers")

        template = cls(
            name=data.get("name", "template"),
            site_name=text("site", "name"),
            site_width=length("site", "width"),
            tracks=count(value("site", "tracks"), "site", "tracks"),
            track_pitch=rules["track_pitch"],
            rail_width=length("rails", "width"),
            signal_tracks=tuple(count(track, "tracks", "signal") for track in signal),
            bias_layer=text("bias", "layer"),
            bias_track=count(value("bias", "track"), "bias", "track"),
            nmos_bottom=length("rows", "nmos_bottom"),
            pmos_top=length("rows", "pmos_top"),
            max_finger_units=count(value("rows", "max_finger_units"), "rows", "max_finger_units"),
            nwell_bottom=length("nwell", "bottom"),
            psd_bottom=length("psd", "bottom"),
            psd_top=length("psd", "top"),
            tap_distance=length("tap", "distance"),
            tap_sites=count(value("tap", "sites"), "tap", "sites"),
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

        # counts and their bounds
        if self.max_finger_units < 1:
            return [f"[rows] max_finger_units = {self.max_finger_units} leaves no finger"]
        if self.tracks < 1:
            return [f"[site] tracks = {self.tracks} leaves no track"]
        if pitch * self.tracks > LARGEST_UM:
            return [f"[site] tracks = {short(self.tracks)} makes cells {short(pitch * self.tracks)} um tall, past the "
                    f"{LARGEST_UM} um that {COORDINATES}"]
        if self.tap_sites < 1:
            return [f"[tap] sites = {self.tap_sites} leaves no tap"]
        if _dec(self.site_width) * self.tap_sites > LARGEST_UM:
            wide = short(_dec(self.site_width) * self.tap_sites)
            return [f"[tap] sites = {short(self.tap_sites)} makes the tap {wide} um wide, past the {LARGEST_UM} um "
                    f"that {COORDINATES}"]
        rows = _dec(self.pmos_top) - _dec(self.nmos_bottom)
        if 2 * widest + r["NW.c"] + r["NW.d"] > rows:
            return [f"[rows] max_finger_units = {short(self.max_finger_units)} gives fingers {short(widest)} um wide: "
                    f"an nMOS and a pMOS finger with NW.c and NW.d between them need more than the {short(rows)} um "
                    "from nmos_bottom to pmos_top"]
        low, high = self.signal_tracks
        if not 0 < low <= high < self.tracks:
            return [f"[tracks] signal = [{short(low)}, {short(high)}] is not a range of tracks inside the "
                    f"{self.tracks} of the cell"]

        # signal tracks against the rails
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
