"""Latch-bit layout generator"""

import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ugmora import params as parameters
from ugmora.latch_layout import SITE, TRACK_FROM_SIDE, Latch, LayoutError

ROOT = Path(__file__).resolve().parents[1]
LATCH = ROOT / "params" / "ugm_latbit_1.toml"

# a Via1 (V1.a) with Metal1 around it (V1.c, and V1.c1 on two opposite sides) must land on every signal pin
VIA_LANDING = 190 + 2 * 10
VIA_LANDING_LONG = 190 + 2 * 50
TRACK_SITES = 5
SIGNALS = ("D", "GATE", "GATE_N", "Q", "VVSS")


@pytest.fixture(scope="module")
def default():
    return parameters.load_latch(LATCH)


@pytest.fixture(scope="module")
def drawn(default):
    return Latch(default).draw()


def changed(base, section, **values):
    return dataclasses.replace(base, **{section: dataclasses.replace(getattr(base, section), **values)})


def pin_shape(latch, name):
    pins = db.Region(latch.layer("Metal1.pin"))
    for text in latch.layer("Metal1.text").each():
        if text.text_string == name:
            spot = db.Region(db.Box(text.text_pos.x - 1, text.text_pos.y - 1, text.text_pos.x + 1, text.text_pos.y + 1))
            touched = pins.interacting(spot)
            assert touched.count() == 1, f"{name} label is not on exactly one pin shape"
            return touched.bbox()
    raise AssertionError(f"no label {name}")


def vvss_track(latch):
    labels = [text for text in latch.layer("Metal1.text").each() if text.text_string == "VVSS"]
    assert len(labels) == 1, "the VVSS pin needs exactly one label"
    return pin_shape(latch, "VVSS")


def check_track(latch):
    track = vvss_track(latch)
    assert track.height() >= VIA_LANDING, f"the track is {track.height()} nm high"
    assert track.width() >= TRACK_SITES * SITE, f"the track is {track.width()} nm long"
    assert track.left >= TRACK_FROM_SIDE and latch.width - track.right >= TRACK_FROM_SIDE, "the track reaches a side"


def test_vvss_track_is_its_own_and_away_from_the_sides(drawn):
    track = vvss_track(drawn)
    print(f"latch layout: VVSS track {track.width()} by {track.height()} nm, "
          f"{track.left} nm and {drawn.width - track.right} nm from the sides")
    check_track(drawn)


@pytest.mark.parametrize("grow", ["left", "right", "thin"])
def test_track_check_catches_a_bad_track(default, grow):
    print(f"latch layout: a track moved or thinned ({grow}) fails")
    latch = Latch(default).draw()
    track = vvss_track(latch)
    if grow == "left":
        wrong = db.Box(TRACK_FROM_SIDE - 5, track.bottom, track.right, track.top)
    elif grow == "right":
        wrong = db.Box(track.left, track.bottom, latch.width - TRACK_FROM_SIDE + 5, track.top)
    else:
        wrong = db.Box(track.left, track.bottom, track.right, track.bottom + VIA_LANDING - 5)
    pins = latch.layer("Metal1.pin")
    for shape in list(pins.each()):
        if shape.bbox() == track:
            pins.erase(shape)
    pins.insert(wrong)
    with pytest.raises(AssertionError):
        check_track(latch)


def takes_a_via(shape):
    short, long = sorted((shape.width(), shape.height()))
    return short >= VIA_LANDING and long >= VIA_LANDING_LONG


@pytest.mark.parametrize("name", SIGNALS)
def test_signal_pins_take_a_via(drawn, name):
    shape = pin_shape(drawn, name)
    print(f"latch layout: {name} pin {shape.width()} by {shape.height()} nm")
    assert takes_a_via(shape)


def test_via_check_catches_a_thin_pin():
    print("latch layout: pins just under a Via1 landing fail")
    assert not takes_a_via(db.Box(0, 0, VIA_LANDING - 5, 2000))
    assert not takes_a_via(db.Box(0, 0, 2000, VIA_LANDING - 5))
    assert not takes_a_via(db.Box(0, 0, VIA_LANDING, VIA_LANDING_LONG - 5))
    assert takes_a_via(db.Box(0, 0, VIA_LANDING_LONG, VIA_LANDING))


def test_cell_is_nine_sites(drawn):
    print(f"latch layout: {drawn.width} nm wide")
    assert drawn.width == 9 * SITE


# limits of the generator, each with a case just past it
LIMITS = [
    ("output", {"wn_um": 0.63}, None),
    ("output", {"wn_um": 0.635}, "reaches the well"),
    ("output", {"wp_um": 0.895}, None),
    ("output", {"wp_um": 0.9}, "no room for two rows of gate contacts"),
    ("write", {"wp_um": 0.895}, None),
    ("write", {"wp_um": 0.9}, "no room for two rows of gate contacts"),
    ("keeper", {"lp_um": 0.3}, "need the same L"),
    ("keeper", {"ln_um": 1.0, "lp_um": 1.0}, None),
    ("keeper", {"stack": 4}, None),
]


@pytest.mark.parametrize("section, values, message", LIMITS,
                         ids=[f"{row[0]}-{'-'.join(f'{k}{v}' for k, v in row[1].items())}" for row in LIMITS])
def test_limits(default, section, values, message):
    print(f"latch layout: {section} {values} {'is refused' if message else 'draws'}")
    params = changed(default, section, **values)
    if message is None:
        latch = Latch(params).draw()
        check_track(latch)
        return
    with pytest.raises(LayoutError, match=message):
        Latch(params).draw()


def test_command_line(tmp_path):
    gds = tmp_path / "latch.gds"
    print(f"latch layout: python -m ugmora.latch_layout into {gds.name}")
    result = subprocess.run([sys.executable, "-m", "ugmora.latch_layout", str(LATCH), str(gds)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == [gds.name]
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.cell("ugm_latbit_1") is not None


def test_command_line_refuses_a_footer_set(tmp_path):
    gds = tmp_path / "latch.gds"
    footer = ROOT / "params" / "ugm_tmfooter_hv_1.toml"
    print("latch layout: a footer parameter set is refused")
    result = subprocess.run([sys.executable, "-m", "ugmora.latch_layout", str(footer), str(gds)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "latch_layout:" in result.stderr
    assert not gds.exists()
