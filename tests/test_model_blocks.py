import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import s1_post  # noqa: E402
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
