import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import spacing  # noqa: E402

HEADER = """* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=3 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_seed_moves_on_by_the_offset():
    text, seed = spacing.shifted_header(HEADER, 20)
    assert seed == 23
    assert ".option seed=23 reltol=1e-4" in text.splitlines()
    assert "seed=3 " not in text
    assert text.replace("seed=23", "seed=3") == HEADER


def test_other_offsets_and_seeds():
    assert spacing.shifted_header(HEADER.replace("seed=3", "seed=17"), 20)[1] == 37
    assert spacing.shifted_header(HEADER, 40)[1] == 43


def test_nominal_header_fails():
    with pytest.raises(ValueError, match="no mismatch"):
        spacing.shifted_header(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), 20)


def test_header_without_seed_fails():
    text = "\n".join(line for line in HEADER.splitlines() if not line.startswith(".option"))
    with pytest.raises(ValueError, match="0 seed options"):
        spacing.shifted_header(text, 20)


def test_header_with_two_seeds_fails():
    with pytest.raises(ValueError, match="2 seed options"):
        spacing.shifted_header(HEADER + ".option seed=9\n", 20)


def test_empty_header_fails():
    with pytest.raises(ValueError):
        spacing.shifted_header("", 20)
