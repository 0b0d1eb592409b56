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


# Benches that need out1 as a net of their own rebuild the comparator around it, so they must
# carry every instance and wire estimate of spice/comparator.sp unchanged.
@pytest.mark.parametrize("bench, subckt", [("benches/dead_comparator.inc", "comparator"), ("benches/cout1.sp", "stage_copy")])
def test_bench_copies_of_the_comparator(root, comparator, bench, subckt):
    copy = elements(bodies((root / bench).read_text())[subckt])

    missing = [" ".join(line) for line in comparator if line not in copy]
    assert not missing, f"{bench} lacks {missing}"


def test_dead_comparator_adds_only_the_offset_current(root, comparator):
    copy = elements(bodies((root / "benches/dead_comparator.inc").read_text())["comparator"])

    assert [line for line in copy if line not in comparator] == [["IOFFSET", "out1", "vss", "{ioffset}"]]
