"""The library template (cells/template.toml) as a frozen dataclass."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    path: str
    prefix: str
    site_name: str
    height: int
    site: int
    rail_w: int
    li1_rail_w: int
    mcon_pitch: int
    mcon_offset: int
    track_x0: int
    track_dx: int
    track_y0: int
    track_dy: int
    mcon: int
    met1_pad_x: int
    met1_pad_y: int
    met1_spacing: int
    nwell_y: tuple[int, int]
    nwell_overhang_x: int
    hvtp_y: tuple[int, int]
    logic_nsdm: tuple[tuple[int, int], ...]
    logic_psdm: tuple[tuple[int, int], ...]
    tap_nsdm: tuple[tuple[int, int], ...]
    tap_psdm: tuple[tuple[int, int], ...]
    nfet: str
    pfet: str
    nfet_w_min: int
    pfet_w_min: int
    l: int
    ndiff_y: tuple[int, int]
    pdiff_y: tuple[int, int]
    max_tap_distance: int
    tap_cell: str
    tap_pitch: int
    cell_classes: dict

    def x_tracks(self, width: int) -> list[int]:
        return list(range(self.track_x0, width, self.track_dx))

    def y_tracks(self) -> list[int]:
        return list(range(self.track_y0, self.height, self.track_dy))

    def is_tap(self, cell: str) -> bool:
        return self.cell_classes.get(cell, "CORE") == "CORE WELLTAP"


def _pairs(v):
    return tuple(tuple(int(a) for a in p) for p in v)


def load(path: str | Path) -> Template:
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: template file not found") from None
    except tomllib.TOMLDecodeError as e:
        raise TemplateError(f"{path}: not valid TOML ({e})") from None
    try:
        row, rails, tr, w, dev, taps = d["row"], d["rails"], d["tracks"], d["wells"], d["devices"], d["taps"]
        t = Template(
            path=str(path), prefix=d["library"]["prefix"], site_name=d["library"]["site_name"],
            height=int(row["height"]), site=int(row["site_width"]),
            rail_w=int(rails["met1_width"]), li1_rail_w=int(rails["li1_width"]),
            mcon_pitch=int(rails["mcon_pitch"]), mcon_offset=int(rails["mcon_offset"]),
            track_x0=int(tr["x_offset"]), track_dx=int(tr["x_pitch"]),
            track_y0=int(tr["y_offset"]), track_dy=int(tr["y_pitch"]),
            mcon=int(tr["mcon"]), met1_pad_x=int(tr["met1_pad_x"]), met1_pad_y=int(tr["met1_pad_y"]),
            met1_spacing=int(tr["met1_spacing"]),
            nwell_y=(int(w["nwell_y0"]), int(w["nwell_y1"])), nwell_overhang_x=int(w["nwell_overhang_x"]),
            hvtp_y=(int(w["hvtp_y0"]), int(w["hvtp_y1"])),
            logic_nsdm=_pairs(d["implants"]["logic"]["nsdm"]), logic_psdm=_pairs(d["implants"]["logic"]["psdm"]),
            tap_nsdm=_pairs(d["implants"]["tap"]["nsdm"]), tap_psdm=_pairs(d["implants"]["tap"]["psdm"]),
            nfet=dev["nfet"], pfet=dev["pfet"], nfet_w_min=int(dev["nfet_w_min"]),
            pfet_w_min=int(dev["pfet_w_min"]), l=int(dev["l"]),
            ndiff_y=tuple(dev["ndiff_y"]), pdiff_y=tuple(dev["pdiff_y_max"]),
            max_tap_distance=int(taps["max_tap_distance"]), tap_cell=taps["tap_cell"],
            tap_pitch=int(taps["tap_pitch"]), cell_classes=dict(d.get("cell_classes", {})),
        )
    except KeyError as e:
        raise TemplateError(f"{path}: missing key {e}") from None
    except (TypeError, ValueError) as e:
        raise TemplateError(f"{path}: bad value ({e})") from None
    if t.height != 7 * t.track_dy or t.height % 5 or t.site % 5:
        raise TemplateError(f"{path}: row height {t.height} is not 7 track pitches of {t.track_dy}")
    return t
