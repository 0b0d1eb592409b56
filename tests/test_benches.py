import re

import pytest

SUBCKT = re.compile(r"^\.subckt\s+(?P<name>\S+)[^\n]*\n(?P<body>.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def bodies(text):
    return {match["name"]: match["body"] for match in SUBCKT.finditer(text)}


def elements(body):
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


@pytest.fixture
def comparator(root):
    return elements(bodies((root / "spice/comparator.sp").read_text())["comparator"])


# The C_out1 bench drives copies of the comparator with out1 as a net of its own, so each copy
# must carry every instance of spice/comparator.sp unchanged.
def test_cout1_copies_the_comparator(root, comparator):
    copy = elements(bodies((root / "benches/cout1.sp").read_text())["stage_copy"])

    missing = [" ".join(line) for line in comparator if line not in copy]
    assert not missing, f"benches/cout1.sp lacks {missing}"


# The dead loop's offset is one bench current on the top's own out1, so it runs on the whole
# extraction and leaves the comparator untouched.
def test_dead_loop_draws_its_offset_from_out1(root):
    lines = [line.split() for line in (root / "benches/dead_loop.sp").read_text().splitlines()]

    assert ["IOFFSET", "xdut.xcmp.out1", "0", "13u"] in lines
    assert not any(line and line[0].lower() == ".subckt" for line in lines)
