import math
from dataclasses import dataclass

from sarail.tech import load_rules

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


def snap_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 3)


@dataclass(frozen=True)
class Row:
    """The kit's unithd row, so that wells, implants and rails merge with sky130_fd_sc_hd neighbours."""

    height: float = 2.72
    site: float = 0.46
    rail_width: float = 0.48
    well_overhang: float = 0.19
    nwell_bottom: float = 1.305
    nsdm_top: float = 1.015
    psdm_bottom: float = 1.355
    hvtp_bottom: float = 1.25
    # The kit's tap cell sky130_fd_sc_hd__tapvpwrvgnd_1 draws its n-well tap's nsdm down to 1.395 um and its substrate
    # tap's psdm up to 0.975 um, one implant spacing from the bands of the other cells.
    tap_nsdm_bottom: float = 1.395
    tap_psdm_top: float = 0.975
    rail_contact_pitch: float = 0.46
    met1_track_offset: float = 0.17
    met1_track_pitch: float = 0.34


ROW = Row()


class Tracks:
    """Heights of the diffusion contacts and of the four li1 tracks between the two diffusion strips.

    From the bottom: n contacts, the n jumper track, tracks 1 and 2 for poly contacts, the p jumper
    track, p contacts. Every height follows from the rule table and the two device widths.
    """

    def __init__(self, n_width, p_width, rules=None, row=ROW):
        rules = rules or load_rules()
        self.rules = rules
        licon = rules["licon.3"]
        rail_li = rules["li.1"] / 2

        self.n_licon = snap(rail_li + rules["li.3"] + rules["li.5"])
        self.n_pad = (self.n_licon - rules["li.5"], self.n_licon + licon + rules["li.5"])
        self.n_diff = (snap(self.n_licon - rules["licon.5a"]), snap(self.n_licon - rules["licon.5a"] + n_width))

        self.n_jumper = (snap(self.n_pad[1] + rules["li.3"]), snap(self.n_pad[1] + rules["li.3"] + rules["li.1"]))
        # Centre tracks 1 and 2 on met1 tracks of the block's routing grid, so a via can land on a pin there.
        lowest = max(self.n_jumper[1] + rules["li.3"], self.n_diff[1] + rules["licon.14"])
        self.track1 = self._on_met1_track(lowest, rules, row)
        self.track2 = self._on_met1_track(self.track1[1] + rules["li.3"], rules, row)

        p_licon_top = snap(row.height - rail_li - rules["li.3"] - rules["li.5"])
        self.p_licon = snap(p_licon_top - licon)
        self.p_pad = (snap(self.p_licon - rules["li.5"]), snap(p_licon_top + rules["li.5"]))
        p_bottom = snap(self.track2[1] + max(rules["licon.14"], rules["licon.9"]))
        self.p_diff = (p_bottom, snap(p_bottom + p_width))
        self.p_jumper = (snap(self.p_pad[0] - rules["li.3"] - rules["li.1"]), snap(self.p_pad[0] - rules["li.3"]))

        # METAL1 JUMPER HEIGHTS
        rail_m1 = row.rail_width / 2
        n_mcon = snap(rail_m1 + rules["m1.2"] + rules["m1.4"])
        self.n_mcon = n_mcon
        p_mcon = snap(row.height - rail_m1 - rules["m1.2"] - rules["m1.4"] - rules["ct.1_a"])
        self.p_mcon = p_mcon
        self.check(row)

    @staticmethod
    def _on_met1_track(lowest, rules, row):
        half = rules["li.1"] / 2
        steps = math.ceil(round((lowest + half - row.met1_track_offset) / row.met1_track_pitch, 6))
        centre = row.met1_track_offset + steps * row.met1_track_pitch
        return (snap(centre - half), snap(centre + half))

    def check(self, row):
        rules = self.rules
        licon = rules["licon.3"]
        problems = []
        if self.track1[0] < self.n_diff[1] + rules["licon.14"]:
            problems.append("track 1 poly contacts too close to the n diffusion")
        if self.n_licon + licon + rules["licon.5a"] > self.n_diff[1]:
            problems.append("n diffusion too narrow for its contact")
        if self.p_licon < self.p_diff[0] + rules["licon.5a"]:
            problems.append("p diffusion too narrow for its contact")
        if self.p_licon + licon + rules["licon.5a"] > self.p_diff[1]:
            problems.append("p diffusion top below its contact")
        if self.p_diff[1] > row.height - rules["difftap.3"] / 2:
            problems.append("p diffusion too close to the row above")
        if self.p_diff[1] + rules["poly.8"] > row.height - rules["poly.2"] / 2:
            problems.append("p gate end caps too close to the row above")
        if self.n_diff[0] - rules["poly.8"] < rules["poly.2"] / 2:
            problems.append("n gate end caps too close to the row below")
        if self.p_jumper[0] < self.track2[1] + rules["li.3"]:
            problems.append("p jumper track overlaps track 2")
        if self.n_diff[0] < rules["difftap.3"] / 2:
            problems.append("n diffusion too close to the row below")
        if not (self.n_pad[0] <= self.n_mcon and self.n_mcon + rules["ct.1_a"] <= self.n_pad[1]):
            problems.append("n jumper contact outside its pad")
        if not (self.p_pad[0] <= self.p_mcon and self.p_mcon + rules["ct.1_a"] <= self.p_pad[1]):
            problems.append("p jumper contact outside its pad")
        if problems:
            raise ValueError("; ".join(problems))

    def track(self, name):
        return {"n_jumper": self.n_jumper, "track1": self.track1, "track2": self.track2, "p_jumper": self.p_jumper}[name]
