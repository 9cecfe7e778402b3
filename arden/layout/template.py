from dataclasses import dataclass

from .rules import kit_rules


@dataclass(frozen=True)
class Template:
    site_width: float      # Metal2 pitch of the tech LEF
    track_pitch: float     # Metal1 pitch of the tech LEF
    tracks: int
    rail_width: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    well_edge: float
    well_overhang: float
    active_side: float
    metal_side: float
    gate_track: int
    tap_distance: float
    marker_layer: tuple

    @property
    def height(self):
        return self.track_pitch * self.tracks

    def track_y(self, k):
        return round(self.track_pitch * k, 6)

    def metal2_x(self, j):
        return round(self.site_width / 2 + self.site_width * j, 6)


def build_template(rules=None):
    rules = rules or kit_rules()
    pitch = 0.42
    height = 8 * pitch
    well_edge = 4 * pitch

    # ACTIVE ROWS
    # NMOS starts 0.30 above the rail so that gate end caps of facing rows keep Gat.b
    nmos_bottom = 0.30
    assert 2 * (nmos_bottom - rules("Gat.c")) >= rules("Gat.b")
    assert 2 * nmos_bottom >= rules("Act.b")
    nmos_top = rules.snap(well_edge - rules("NW.d"))
    pmos_bottom = rules.snap(well_edge + rules("NW.c"))
    pmos_top = rules.snap(height - nmos_bottom)

    # SOURCE MARKER
    # 235/0 is absent from the kit's layer map, so the kit's decks never read it
    marker = (235, 0)
    if marker in rules.used_layers():
        raise ValueError(f"source marker layer {marker} is used by the kit")

    return Template(
        site_width=0.48,
        track_pitch=pitch,
        tracks=8,
        rail_width=0.26,
        nmos_bottom=nmos_bottom,
        nmos_top=nmos_top,
        pmos_bottom=pmos_bottom,
        pmos_top=pmos_top,
        well_edge=well_edge,
        well_overhang=rules("NW.c"),
        active_side=rules("pSD.c"),
        metal_side=rules("M1.b") / 2,
        gate_track=4,
        tap_distance=18.0,
        marker_layer=marker,
    )
