import os
import re

import pytest

from conftest import ROOT


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def saved_vectors(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".save")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} .save lines")
    words = lines[starts[0]].split()[1:]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return set(words)


def unsaved(text, extra=()):
    """Vectors that the deck's wrdata line or the extra names need and its .save leaves out."""
    saved = saved_vectors(text)
    control = text.split(".control")[1]
    written = re.search(r"^\s*wrdata \S+ (.*)$", control, re.M).group(1).split()
    aliases = dict(re.findall(r"^\s*let (\w+) = -?([vi]\([\w.]+\))$", control, re.M))
    needed = [aliases.get(name, f"v({name})") for name in written] + list(extra)
    return sorted({name for name in needed if name not in saved})


def search_vectors():
    search = read("benches", "spacing.ctl")
    nodes = re.search(r"^\s*foreach node (.*)$", search, re.M).group(1).split()
    assert nodes == [f"phase{index}" for index in range(16)]
    assert "v(xdut.ref_buf)" in search
    return ["v(xdut.ref_buf)"] + [f"v({node})" for node in nodes]


# both decks store only what they read, and all of it

def test_spacing_deck_saves_what_it_writes_and_searches():
    assert unsaved(read("benches", "spacing.sp"), search_vectors()) == []


def test_loop_deck_saves_what_it_writes():
    text = read("benches", "loop.sp")
    assert unsaved(text) == []
    assert {"i(vdd)", "v(preset)", "v(xdut.vc)"} <= saved_vectors(text)


@pytest.mark.parametrize("deck, vector", [("spacing.sp", "v(vdd)"), ("spacing.sp", "v(phase15)"),
                                          ("spacing.sp", "v(xdut.ref_buf)"), ("loop.sp", "i(vdd)"),
                                          ("loop.sp", "v(phase0)")])
def test_a_vector_left_out_is_found(deck, vector):
    text = read("benches", deck)
    saves = re.search(r"^\.save .*?(?=^[^+])", text, re.M | re.S).group(0)
    assert f" {vector}" in saves
    text = text.replace(saves, saves.replace(f" {vector}", "", 1))
    extra = search_vectors() if deck == "spacing.sp" else ()
    assert unsaved(text, extra) == [vector]


def test_a_deck_without_save_fails():
    text = "\n".join(line for line in read("benches", "loop.sp").splitlines() if not line.startswith((".save", "+ v(")))
    with pytest.raises(ValueError, match="0 .save"):
        unsaved(text)
