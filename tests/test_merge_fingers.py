import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def parameters(words):
    return dict((key, float(value)) for key, value in (word.split("=") for word in words[6:]))


def test_two_fingers_become_one_with_summed_junctions():
    text = (".subckt core a b g vss\n"
            f"X1 a g b vss {NFET} ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5\n"
            f"X2 b g a vss {NFET} ad=0.58 pd=4.58 as=0.87 ps=6.87 w=2 l=0.5\n"
            "C1 a vss 1f\n.ends\n")
    merged = merge_fingers.merge(text)
    [words] = devices(merged)
    assert words[:6] == ["X1", "a", "g", "b", "vss", NFET]
    sizes = parameters(words)
    assert sizes["m"] == 2 and sizes["mult"] == 2
    assert sizes["w"] == 2 and sizes["l"] == 0.5
    # X2 is turned round, so its source areas count on the drain side a
    assert 2 * sizes["ad"] == pytest.approx(0.58 + 0.87)
    assert 2 * sizes["as"] == pytest.approx(0.29 + 0.58)
    assert 2 * sizes["pd"] == pytest.approx(4.58 + 6.87)
    assert "C1 a vss 1f" in merged


def test_other_sizes_gates_or_bulks_stay_apart():
    text = (".subckt core a b g h vss\n"
            f"X1 a g b vss {NFET} w=2 l=0.5\n"
            f"X2 a g b vss {NFET} w=4 l=0.5\n"
            f"X3 a g b vss {NFET} w=2 l=0.15\n"
            f"X4 a h b vss {NFET} w=2 l=0.5\n"
            f"X5 a g b a {NFET} w=2 l=0.5\n"
            f"X6 a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends\n")
    assert len(devices(merge_fingers.merge(text))) == 6


def test_counts_add_and_continuation_lines_join():
    text = (".subckt core a b g vss\n"
            f"X1 a g b vss {NFET}\n+ w=2 l=0.5 m=3\n"
            f"X2 a g b vss {NFET} w=2 l=0.5 mult=2 m=2\n.ends\n")
    [words] = devices(merge_fingers.merge(text))
    assert parameters(words)["m"] == 5


def test_garbled_or_missing_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt core a b g vss\nX1 a g b vss {NFET} w=2 l\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt core a b g vss\nX1 a g b vss {NFET} w=2\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt core a b g vss\nX1 a g b vss {NFET} w=2 l=0.5 m=2 mult=3\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f"X1 a g b vss {NFET} w=2 l=0.5\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("")
