import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import s1_post  # noqa: E402
from model import netlist  # noqa: E402
from model.netlist import NetlistError  # noqa: E402


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.index(")")].replace("+", " ").split()
    return [(float(t.rstrip("n")) if t != "0" else 0.0, float(v.rstrip("m"))) for t, v in zip(words[::2], words[1::2])]


def test_transfer_deck_short_and_at_default_tolerance():
    deck = blocks.transfer_body()
    assert "reltol=3e-4" not in deck
    assert deck.count("option bypass=1\n") == 1
    for line in s1_post.ramp_lines(blocks.SHORT_RAMP):
        assert deck.count(line) == 1
    assert not re.search(r"(?m)^\.include \.\./", deck)


def test_flash_deck_seven_rounds_inside_its_stop():
    deck = blocks.flash_body()
    assert "8.82u" not in deck and deck.count("tran 10n 7.02u\n") == 1
    text = deck[deck.index("voffset"):]
    text = text[:text.index(")") + 1].replace("\n", " ")
    points = pwl_points(text)
    offsets = sorted({value for _, value in points})
    assert offsets == [-15, -10, -5, 0, 5, 10, 15]
    # the last offset holds for one round of nine periods, which ends before the stop
    assert points[-1][0] + 900 < 7020
    # the residue reaches 30 mV beyond each threshold, past the flash row's 25 mV
    assert 2 * max(offsets) == 30


def test_a_deck_without_its_line_stops():
    with pytest.raises(NetlistError):
        blocks.replaced("title\ntran 1n 2u\n", blocks.FLASH_STOP, blocks.MODEL_FLASH_STOP, "flash")
    with pytest.raises(NetlistError):
        blocks.replaced("a\n" + blocks.FLASH_STOP * 2, blocks.FLASH_STOP, blocks.MODEL_FLASH_STOP, "flash")


CONVERTER = """.subckt adc_blocks a b vss
xstage2 a b r2p r2n vss stage15
xstage3 r2p r2n r3p r3n vss stage15 scale=0.5
xstage4 r3p r3n r4p r4n vss stage15 scale='0.5/2'
xstage5 r4p r4n r5p r5n vss
+ stage15 scale=0.5
xflash r5p r5n vss flash3 scale=0.5
.ends adc_blocks
"""
STAGE = ".subckt stage15 vinp vinn resp resn vss scale=1\nC1 vinp resp 1f\n.ends stage15\n"
FLASH = ".subckt flash3 inp inn vss scale=1\nC1 inp inn 1f\n.ends flash3\n"


def test_backend_scales_from_the_instances():
    scales = blocks.backend_scales(CONVERTER, STAGE, FLASH)
    assert scales == {"stage2": 1.0, "stage3": 0.5, "stage4": 0.25, "stage5": 0.5, "flash": 0.5}
    # the converter's own netlist names a scale for every scaled stage
    assert set(blocks.backend_scales()) == set(scales)


def test_backend_scales_missing_or_wrong():
    with pytest.raises(NetlistError):
        blocks.backend_scales(CONVERTER.replace("xstage4", "xstage6"), STAGE, FLASH)
    with pytest.raises(NetlistError):
        blocks.backend_scales(CONVERTER.replace("vss flash3", "vss stage1"), STAGE, FLASH)
    with pytest.raises(NetlistError):
        blocks.backend_scales(CONVERTER.replace("scale=0.5\nxflash", "scale=0\nxflash"), STAGE, FLASH)
    with pytest.raises(NetlistError):
        blocks.backend_scales(CONVERTER, STAGE.replace(" scale=1", ""), FLASH)


def test_loop_deck_runs_every_amplifier_at_its_scale():
    scales = {"stage2": 1.0, "stage3": 0.5, "stage4": 0.25, "stage5": 0.75, "flash": 0.125}
    deck = blocks.loop_body(levels=(-0.3, 0.3), scales=scales)
    assert deck.count(".param stage2_scale=1 stage3_scale=0.5 stage4_scale=0.25 stage5_scale=0.75 "
                      "flash_scale=0.125\n") == 1
    for network in blocks.LOOP_NETWORKS:
        for index in (0, 1):
            assert deck.count(f"wrdata {network}_voltage_{index}.txt") == 1
            assert deck.count(f'echo "{network}_output_{index} = ') == 1
    # the output of stage 4 is held at -0.3 V then +0.3 V, as every other
    assert deck.count("alter vx4p dc = 0.15") == 1 and deck.count("alter vx4n dc = -0.15") == 1
    network = ""
    for index in range(1, 6):
        assert deck.count(f"loop_stage{index}.inc\n") == 1
        network += (ROOT / "benches" / f"loop_stage{index}.inc").read_text()
    for name in scales:
        assert f"{{{name}_scale}}" in network


def test_loop_deck_of_one_network():
    scales = {"stage2": 1.0, "stage3": 0.5, "stage4": 0.25, "stage5": 0.5, "flash": 0.5}
    deck = blocks.loop_body(levels=(0.0,), scales=scales, networks=("stage4",))
    assert deck.count("loop_common.inc\n") == 1 and deck.count("loop_stage4.inc\n") == 1
    assert "loop_stage3.inc" not in deck and "loop_stage5.inc" not in deck
    assert "wrdata stage4_voltage_0.txt" in deck
    assert "stage1_voltage" not in deck and "vx1p" not in deck
    with pytest.raises(ValueError):
        blocks.loop_body(scales=scales, networks=("stage6",))
    with pytest.raises(ValueError):
        blocks.loop_body(scales=scales, networks=())


def test_flash_deck_at_the_converter_scales():
    deck = blocks.flash_body({"stage2": 1.0, "stage3": 0.5, "stage4": 0.25, "stage5": 0.75, "flash": 0.125})
    assert deck.count(".param stage5_scale=0.75 flash_scale=0.125\n") == 1
    assert blocks.FLASH_SCALES not in deck
    assert "stage15 scale={stage5_scale}" in deck and "scale={flash_scale}" in deck


def test_scale_only_where_the_cell_takes_one():
    case = (ROOT / "tests" / "cases" / "model_capacitors.spice").read_text()
    unit = 100e-15
    with pytest.raises(NetlistError):
        blocks.summing_node_capacitors(case, "stage", unit, scale=0.5)
    both = blocks.summing_node_capacitors(case, "scaled", unit, scale=0.25)
    assert both("fp", "fn") == pytest.approx(25e-15)
    assert blocks.summing_node_capacitors(case, "scaled", unit)("sp", "sn") == pytest.approx(100e-15)


def typed_scales(deck):
    """Scale of each top-level instance of a deck, 1 where the line names none"""
    scales = {}
    for line in netlist.logical_lines(deck):
        words = netlist.split(line)
        if words[0].lower().startswith("x"):
            found = [word for word in words if word.lower().startswith("scale=")]
            scales[words[0].lower()] = float(found[0].split("=")[1]) if found else 1.0
    return scales


def test_typed_scales_of_a_deck():
    deck = "xone a b\n+ stage15 scale=0.5\nxtwo a b stage15\n* xthree a b scale=2\n"
    assert typed_scales(deck) == {"xone": 0.5, "xtwo": 1.0}


def test_bench_decks_take_the_converter_scales():
    # The benches are plain decks and type the scales in, so they must follow adc.spice.
    scales = blocks.backend_scales()
    loop = (ROOT / "benches" / "loop.sp").read_text()
    assert loop.count(blocks.scale_parameters(scales, blocks.BACKEND_INSTANCES)) == 1
    flash = (ROOT / "benches" / "flash.sp").read_text()
    assert blocks.FLASH_SCALES == blocks.scale_parameters(scales, ("stage5", "flash"))
    assert flash.count(blocks.FLASH_SCALES) == 1
    startup = typed_scales((ROOT / "benches" / "startup.sp").read_text())
    for name, instance in blocks.BACKEND_INSTANCES.items():
        assert startup[instance] == scales[name], instance
    settle = typed_scales((ROOT / "crossings" / "backend_settle.sp").read_text())
    loads = dict(zip(blocks.BACKEND_STAGES, list(blocks.BACKEND_STAGES[1:]) + ["flash"]))
    for stage in blocks.BACKEND_STAGES:
        index = stage[-1]
        assert settle[f"xstage{index}"] == scales[stage], stage
        assert settle[f"xload{index}"] == scales[loads[stage]], stage
