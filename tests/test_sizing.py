import re
from collections import defaultdict
from pathlib import Path

import pytest

from zcd import sizing

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ("stage1.sp", "stage2.sp", "bias_bank.sp")

DEVICE_LINE = re.compile(
    r"^X(?P<instance>\S+)(?:\s+\S+){4}\s+sky130_fd_pr__(?P<model>[np]fet_01v8(?:_lvt)?)"
    r"\s+W=(?P<width>[\d.]+)\s+L=(?P<length>[\d.]+)\s+nf=(?P<fingers>\d+)",
    re.MULTILINE,
)
INSTANCE = re.compile(r"^(?P<base>M\d+|M[NP]\d|MRU|MPU|MRH|MNS|MR|MCR|MCP|MPR|MC)[A-Z]?$")
SIZE_ROW = re.compile(
    r"^(?P<name>.+?)\s+(?P<model>[np]fet_01v8(?:_lvt)?)\s+(?P<length>[\d.]+)\s+(?P<computed>[\d.]+)"
    r"\s+(?P<width>[\d.]+)\s+(?P<fingers>\d+)\s+(?P<units>\d+)\s"
)

# netlist device (units share the letterless name) against the row that sizes it
ROWS = {
    "M1": "M1/M2",
    "M2": "M1/M2",
    "M3": "M3/M4",
    "M4": "M3/M4",
    "M5": "M5",
    "M6": "M6",
    "M7": "M7",
    "MN0": "MN diode",
    "MN1": "MN leg",
    "MP0": "MP diode",
    "MR": "MR",
    "MNS": "MNS",
    "MRH": "MRH",
    "MRU": "MRU",
    "MPU": "MPU",
    "MC": "MC",
    "MCR": "MCR",
    "MCP": "MCP",
    "MPR": "MPR",
}


def netlist_devices():
    devices = defaultdict(list)
    for name in NETLISTS:
        text = (ROOT / "spice" / name).read_text()
        instances = [line for line in text.splitlines() if line.upper().startswith("X")]
        matches = list(DEVICE_LINE.finditer(text))
        assert len(matches) == len(instances), f"{name}: an instance the test cannot read"
        for match in matches:
            base = INSTANCE.match(match["instance"])
            assert base, f"{name}: unexpected instance X{match['instance']}"
            devices[base["base"]].append(match)
    return devices


def printed_sizes(text):
    section = text.split("SIZES\n", 1)[1].split("\n\n", 1)[0]
    rows = {}
    for line in section.splitlines():
        match = SIZE_ROW.match(line)
        if match:
            rows[match["name"]] = match
    return rows


@pytest.fixture(scope="module")
def report():
    return sizing.report(sizing.size(sizing.read_tables(ROOT / "tables")))


def test_parsers_find_every_device(report):
    assert set(netlist_devices()) == set(ROWS)
    assert set(printed_sizes(report)) == set(ROWS.values())


@pytest.mark.parametrize("base", sorted(ROWS))
def test_printed_sizes_match_netlist(report, base):
    row = printed_sizes(report)[ROWS[base]]
    instances = netlist_devices()[base]
    assert len(instances) == int(row["units"])
    for device in instances:
        assert device["model"] == row["model"]
        assert float(device["width"]) == pytest.approx(float(row["width"]))
        assert float(device["length"]) == pytest.approx(float(row["length"]))
        assert int(device["fingers"]) == int(row["fingers"])


def test_generated_report_is_current(report):
    assert (ROOT / "tables" / "sizing.txt").read_text() == report
