import argparse
import math
import re
import textwrap
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

# Equations of the step response and slew limit follow P. E. Allen, "Lecture 31 - Open-Loop
# Comparators", CMOS Analog Circuit Design course notes (sections "Linear Step Response of the
# Two-Stage Comparator", "Propagation Delay Time (Non-Slew)" and "Propagation Delay Time of a
# Slewing, Two-Stage, Open-Loop Comparator"), restarted from the clipped level of out1.

VDD = 1.8
WIRE_OUT2 = 2e-15
LOAD = 50e-15
FINGER_MAX_UM = 5.0

# Extracted out1 wiring of the stage 1 drawn with a 50 um pair. Most of it is strip-to-strip
# coupling inside the pair's drawing, so it is scaled with the pair's width.
EXTRACTED_OUT1_WIRING = 13.1e-15
EXTRACTED_PAIR_WIDTH_UM = 50.0
COUT1_BUDGET_STEP = 5e-15

# Clamp devices set in simulation: (flavour, W um, L um, nf). The lvt flavours are not in the
# tables, and MRH is longer than they go.
LOW_CLAMP = ("nfet_01v8_lvt", 3.0, 0.5, 1)
HIGH_CLAMP = ("pfet_01v8_lvt", 24.0, 1.0, 6)
HIGH_REFERENCE = ("nfet_01v8", 0.84, 6.75, 1)
LOW_REPLICA_UNITS = 4  # MCR against MC
HIGH_REPLICA_SCALE = 4 / 3  # MPR against MCP

# tt schematic simulations of the drawn netlist (signoff sim ... --schematic), for comparison,
# and the held levels of out1, which the clamps set, from the cout1 bench at tt. The bench's
# falling figure is left out because it is not a capacitance on this netlist.
SIMULATED_TT = {"gain_db": 78.9, "rise10_ns": 5.29, "fall10_ns": 6.41, "delay100_ns": 3.12, "idd_ua": 127.8,
                "cout1_rise_ff": 35.4}
SIMULATED_SS_HOT_10_NS = {"rise": 7.12, "fall": 7.56}  # ss, 125 C, 1.62 V
HELD_OUT1_TT = {"low": 0.339, "high": 1.136}

# Kit threshold matching constants in mV um, used when a table does not carry its own
AVT_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}


# TABLE READER

class Table:
    def __init__(self, path):
        self.path = Path(path)
        self.flavour = self.path.stem
        self.avt_mv_um = AVT_MV_UM.get(self.flavour)
        lines = self.path.read_text().splitlines()
        if not lines or not lines[0].startswith("#"):
            raise ValueError(f"{path}: missing the generated-file comment")
        body = []
        for line in lines:
            if line.startswith("# avt_mv_um"):
                self.avt_mv_um = float(line.split("=")[1])
            elif line.strip() and not line.startswith("#"):
                body.append(line)
        if len(body) < 2:
            raise ValueError(f"{path}: no data rows")
        self.columns = body[0].split(",")
        data = np.array([[float(x) for x in row.split(",")] for row in body[1:]])
        if data.shape[1] != len(self.columns):
            raise ValueError(f"{path}: ragged rows")
        lengths = data[:, 0]
        self.curves = {}
        for length in np.unique(lengths):
            curve = data[lengths == length]
            curve = curve[np.argsort(curve[:, 1])]
            self.curves[round(float(length), 4)] = {name: curve[:, i] for i, name in enumerate(self.columns)}

    @property
    def lengths(self):
        return sorted(self.curves)

    def curve(self, length):
        key = round(float(length), 4)
        if key not in self.curves:
            raise KeyError(f"{self.flavour}: L = {length} um is not in the table")
        return self.curves[key]

    def _point(self, curve, abscissa, target, what):
        if not abscissa[0] <= target <= abscissa[-1]:
            raise ValueError(f"{self.flavour}: {what} = {target:g} is outside the table")
        point = {}
        for name, values in curve.items():
            if name == "id_w":
                point[name] = float(np.exp(np.interp(target, abscissa, np.log(values))))
            else:
                point[name] = float(np.interp(target, abscissa, values))
        return point

    def at_vgs(self, length, vgs):
        curve = self.curve(length)
        return self._point(curve, curve["vgs"], vgs, "vgs")

    def at_density(self, length, id_w):
        curve = self.curve(length)
        return self._point(curve, np.log(curve["id_w"]), math.log(id_w), "log id_w")

    def at_overdrive(self, length, overdrive):
        curve = self.curve(length)
        return self._point(curve, curve["vgs"] - curve["vth"], overdrive, "overdrive")

    def at_gm_id(self, length, gm_id):
        curve = self.curve(length)
        peak = int(np.argmax(curve["gm_id"]))
        falling = {name: values[peak:][::-1] for name, values in curve.items()}
        return self._point(falling, falling["gm_id"], gm_id, "gm/ID")

    def gm_id_max(self, length):
        return float(np.max(self.curve(length)["gm_id"]))


def read_tables(directory):
    directory = Path(directory)
    return {flavour: Table(directory / f"{flavour}.csv") for flavour in AVT_MV_UM}


# DEVICES

def fingers(width):
    count = math.ceil(width / FINGER_MAX_UM - 1e-9)
    return 1 if count <= 1 else count + count % 2


def whole_microns(width):
    return max(1.0, math.floor(width + 0.5))


@dataclass
class Device:
    name: str
    flavour: str
    width: float  # um, of one unit
    length: float  # um
    current: float  # A, all units together
    point: dict = field(repr=False)
    fingers: int = 1
    units: int = 1
    computed: float = None  # um, exact width of one unit before rounding

    @property
    def total_width(self):
        return self.width * self.units

    @property
    def ratio(self):
        return self.total_width / self.length

    @property
    def area(self):
        return self.total_width * self.length

    @property
    def gm_id(self):
        return self.point["gm_id"]

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return self.gm / self.point["gm_gds"]

    @property
    def vgs(self):
        return self.point["vgs"]

    @property
    def overdrive(self):
        return self.point["vgs"] - self.point["vth"]

    @property
    def vdsat(self):
        return self.point["vdsat"]

    @property
    def cgg(self):
        return self.point["cgg_w"] * self.total_width

    @property
    def cgd(self):
        return self.point["cgd_w"] * self.total_width

    @property
    def cdb(self):
        # Drain strips are shared between finger pairs, so a multi-finger device has about
        # half the drain junction of the single-finger table device.
        return self.point["cdb_w"] * self.total_width * (1 if self.fingers == 1 else 0.5)


def at_density(name, table, width, length, current, units=1, computed=None, nf=None):
    point = table.at_density(length, current / (width * units))
    nf = fingers(width) if nf is None else nf
    return Device(name, table.flavour, width, length, current, point, nf, units, computed)


def exact_width(table, length, current, overdrive):
    return current / table.at_overdrive(length, overdrive)["id_w"]


def inversion_coefficient(gm_id, gm_id_max):
    """EKV inversion coefficient from gm/ID, with n U_T taken from the weak-inversion plateau."""
    x = 2 * gm_id_max / gm_id
    return ((x - 1) ** 2 - 1) / 4


def pair_sigma_mv(avt_mv_um, area_um2):
    return avt_mv_um * math.sqrt(2 / area_um2)


# TARGETS

@dataclass
class Targets:
    tail: float = 90e-6  # for the 10 mV delay
    stage2: float = 10e-6
    reference: float = 10e-6
    unit_current: float = 5e-6  # one PMOS source unit
    pair_length: float = 0.6
    pair_sigma_mv: float = 1.2
    mirror_length: float = 1.0
    mirror_density: float = 2.5e-6  # A/um, puts the stage-2 trip low under M2's ceiling
    mirror_area: float = 18.0
    source_length: float = 1.0
    source_overdrive: float = 0.12  # low for the tail's headroom at ss_cold
    source_limit: float = 0.2
    bias_overdrive: float = 0.12
    bias_limit: float = 0.15
    gain1_db: float = 34.0
    gain2_db: float = 32.0
    gain_db: float = 60.0
    offset_budget_mv: float = 6.0
    systematic_mv: float = 1.0
    gain_budget_db: float = 66.0
    delay10_budget: float = 12.5e-9
    delay100_budget: float = 3.5e-9
    input_lag: float = 0.7e-9
    minimum_length: float = 0.5
    replica_density: float = 1 / 36  # MR against M4, which sets the low clamp's distance from the trip


# PMOS sources outside the comparator, all off in normal mode
TEST_SOURCES = (("ladder copy", 10e-6), ("swap ramp A", 5e-6), ("swap ramp B", 5e-6))


# SIZING

def unit_count(name, current, targets):
    units = current / targets.unit_current
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise ValueError(f"{name}: {current * 1e6:g} uA is not a whole number of "
                         f"{targets.unit_current * 1e6:g} uA PMOS units")
    return round(units)


def pair_area(avt_mv_um, sigma_mv):
    return 2 * (avt_mv_um / sigma_mv) ** 2


def size_pair(table, targets, current):
    length = targets.pair_length
    width = pair_area(table.avt_mv_um, targets.pair_sigma_mv) / length
    drawn = math.ceil(width - 1e-9)
    return at_density("M1/M2", table, drawn, length, current, computed=width)


def size_mirror(table, targets, current):
    length = targets.mirror_length
    if length < targets.minimum_length:
        raise ValueError(f"M3/M4: L = {length:g} um is under {targets.minimum_length:g} um")
    width = max(current / targets.mirror_density, targets.mirror_area / length)
    drawn = max(whole_microns(width), math.ceil(targets.mirror_area / length - 1e-9))
    return at_density("M3/M4", table, drawn, length, current, computed=width)


def set_in_simulation(name, drawn, current=0.0, scale=1):
    flavour, width, length, nf = drawn
    return Device(name, flavour, width * scale, length, current, {}, round(nf * scale), 1, width * scale)


def pmos_unit_width(table, targets):
    return exact_width(table, targets.source_length, targets.unit_current, targets.source_overdrive)


def pmos_source(name, table, targets, current):
    computed = pmos_unit_width(table, targets)
    units = unit_count(name, current, targets)
    return at_density(name, table, whole_microns(computed), targets.source_length, current,
                      units=units, computed=computed, nf=1)


def nmos_bias(name, table, targets):
    computed = exact_width(table, targets.source_length, targets.reference, targets.bias_overdrive)
    return at_density(name, table, whole_microns(computed), targets.source_length, targets.reference,
                      computed=computed)


def size(tables, targets=None):
    targets = targets or Targets()
    nfet, pfet = tables["nfet_01v8"], tables["pfet_01v8"]
    branch = targets.tail / 2
    devices = {}

    # input pair
    devices["M1/M2"] = size_pair(pfet, targets, branch)

    # mirror load
    mirror = size_mirror(nfet, targets, branch)
    devices["M3/M4"] = mirror

    # stage 2 pull-down at the drawn mirror's density, so not on the whole-micron grid
    scale = targets.stage2 / branch
    width6 = round(scale * mirror.width, 2)
    devices["M6"] = at_density("M6", nfet, width6, mirror.length, targets.stage2,
                               computed=scale * mirror.computed)

    # out1 clamp replicas. MR and MNS are made of the mirror's finger so that they follow M4.
    finger = mirror.width / mirror.fingers
    replica = targets.unit_current
    computed_r = replica / (branch / mirror.width) / targets.replica_density
    width_r = finger * round(computed_r / finger)
    devices["MR"] = at_density("MR", nfet, width_r, mirror.length, replica, computed=computed_r,
                               nf=round(width_r / finger))
    devices["MNS"] = at_density("MNS", nfet, width_r / 2, mirror.length, replica / 2, computed=computed_r / 2,
                                nf=round(width_r / finger / 2))
    devices["MRH"] = set_in_simulation("MRH", HIGH_REFERENCE, replica / 2)
    devices["MRU"] = pmos_source("MRU", pfet, targets, targets.unit_current)
    devices["MPU"] = pmos_source("MPU", pfet, targets, targets.unit_current)

    # out1 clamps and their lvt replicas
    devices["MC"] = set_in_simulation("MC", LOW_CLAMP)
    devices["MCR"] = set_in_simulation("MCR", LOW_CLAMP, replica, LOW_REPLICA_UNITS)
    devices["MCP"] = set_in_simulation("MCP", HIGH_CLAMP)
    devices["MPR"] = set_in_simulation("MPR", HIGH_CLAMP, replica / 2, HIGH_REPLICA_SCALE)

    # PMOS sources
    devices["M5"] = pmos_source("M5", pfet, targets, targets.tail)
    devices["M7"] = pmos_source("M7", pfet, targets, targets.stage2)

    # bias bank
    devices["MP diode"] = pmos_source("MP diode", pfet, targets, targets.reference)
    devices["MN diode"] = nmos_bias("MN diode", nfet, targets)
    devices["MN leg"] = nmos_bias("MN leg", nfet, targets)

    # output inverter
    devices["MN inv"] = Device("MN inv", "nfet_01v8", 0.42, 0.15, 0.0, nfet.at_vgs(0.15, VDD))
    devices["MP inv"] = Device("MP inv", "pfet_01v8", 0.42, 0.15, 0.0, pfet.at_vgs(0.15, VDD))

    test_sources = [pmos_source(name, pfet, targets, current) for name, current in TEST_SOURCES]
    return Design(devices, targets, tables, test_sources)


# DELAY EQUATIONS

def stage1_time(swing, a1_overdrive, tau1, sr1):
    """out1 from its clipped level to balance, heading for balance + A1 Vod with pole tau1,
    its slope held to SR1."""
    if swing <= 0:
        return 0.0
    if a1_overdrive <= 0:
        return math.inf
    slewed = swing + a1_overdrive - sr1 * tau1
    if slewed <= 0:
        return tau1 * math.log(1 + swing / a1_overdrive)
    if slewed >= swing:
        return swing / sr1
    return slewed / sr1 + tau1 * math.log(sr1 * tau1 / a1_overdrive)


def stage2_time(c_out2, gm6, slope1, current_limit, swing=VDD / 2):
    """out2 from its rail to mid-supply while out1 ramps through balance at slope1. The
    stage-2 pole is far slower than the transition, so out2 integrates gm6 slope1 t into
    C_out2 until the current reaches its limit."""
    if slope1 <= 0:
        return math.inf
    linear = math.sqrt(2 * c_out2 * swing / (gm6 * slope1))
    knee = current_limit / (gm6 * slope1)
    if linear <= knee:
        return linear
    covered = current_limit * knee / (2 * c_out2)
    return knee + (swing - covered) * c_out2 / current_limit


def inverter_time(c_load, current):
    return 0.69 * (0.75 * VDD / current) * c_load


WIRING = "wiring, extracted"


@dataclass
class Edge:
    name: str
    out1_start: float
    swing1: float
    c_out1: dict
    out2_current: float
    out2_current_name: str
    inverter_current: float
    inverter_name: str


def c_out1(edge, wiring=True):
    return sum(value for item, value in edge.c_out1.items() if wiring or item != WIRING)


class Design:
    def __init__(self, devices, targets, tables, test_sources=()):
        self.devices = devices
        self.targets = targets
        self.tables = tables
        self.test_sources = list(test_sources)
        pair, mirror = devices["M1/M2"], devices["M3/M4"]
        m6, m7 = devices["M6"], devices["M7"]
        nfet, pfet = tables["nfet_01v8"], tables["pfet_01v8"]

        # gains
        self.gds1 = pair.gds + mirror.gds
        self.a1 = pair.gm / self.gds1
        self.gds2 = m6.gds + m7.gds
        self.a2 = m6.gm / self.gds2

        # out1 levels after a held overdrive. The clamps set them, so they are taken from the
        # tt simulation rather than from the tables.
        self.balance = mirror.vgs
        self.source = pair.vgs
        self.out1_high = HELD_OUT1_TT["high"]
        self.out1_low = HELD_OUT1_TT["low"]

        # out2 load
        inverter_gate = sum(
            tables[d.flavour].at_vgs(0.15, VDD / 2)["cgg_w"] * d.width
            for d in (devices["MN inv"], devices["MP inv"])
        )
        self.c_out2 = {
            "Cgg inv": inverter_gate,
            "Cdb6": m6.cdb,
            "Cdb7": m7.cdb,
            "Cgd6": m6.cgd,
            "Cgd7": m7.cgd,
            "wire": WIRE_OUT2,
        }
        self.c_load = LOAD + devices["MN inv"].cdb + devices["MP inv"].cdb + WIRE_OUT2
        on_n = devices["MN inv"].point["id_w"] * devices["MN inv"].width
        on_p = devices["MP inv"].point["id_w"] * devices["MP inv"].width
        self.m6_peak = nfet.at_vgs(m6.length, self.out1_high)["id_w"] * m6.total_width

        # The clamps' sources sit on out1 and are off near the trip. The tables hold no lvt
        # device, so the standard flavours' junction and overlap per width stand in.
        self.clamp_c = {name: self._off_source(devices[name]) for name in ("MC", "MCP")}
        self.wiring = EXTRACTED_OUT1_WIRING * pair.width / EXTRACTED_PAIR_WIDTH_UM

        # edges, named by out: out rising needs out1 rising, out2 falling, inverter pull-up
        rising = self.balance - self.out1_low
        falling = self.out1_high - self.balance
        self.edges = [
            Edge("out rising", self.out1_low, rising, self._c_out1(rising),
                 self.m6_peak - self.targets.stage2, "I6,max - I7", on_p, "I_Dsat,p"),
            Edge("out falling", self.out1_high, falling, self._c_out1(falling),
                 self.targets.stage2, "I7", on_n, "I_Dsat,n"),
        ]

    def _off_source(self, device):
        table = self.tables[device.flavour.removesuffix("_lvt")]
        point = table.at_vgs(device.length, 0.3)
        junction = point["cdb_w"] * (1 if device.fingers == 1 else 0.5)
        return (junction + point["cgd_w"]) * device.total_width

    def _c_out1(self, swing1):
        pair, mirror, m6 = self.devices["M1/M2"], self.devices["M3/M4"], self.devices["M6"]
        return {
            "Cgs6 + Cgb6": m6.cgg - m6.cgd,
            "Cgd6 (1 + V_DD/dV1)": m6.cgd * (1 + VDD / swing1),
            "Cdb2": pair.cdb,
            "Cgd2": pair.cgd,
            "Cdb4": mirror.cdb,
            "Cgd4": mirror.cgd,
            "MC source, off": self.clamp_c["MC"],
            "MCP source, off": self.clamp_c["MCP"],
            WIRING: self.wiring,
        }

    @property
    def cout1_budget(self):
        worst = max(c_out1(edge) for edge in self.edges)
        return COUT1_BUDGET_STEP * math.ceil(worst / COUT1_BUDGET_STEP - 1e-9)

    def tau1(self, edge):
        return c_out1(edge) / self.gds1

    def sr1(self, edge):
        return self.targets.tail / c_out1(edge)

    def delay(self, edge, overdrive, wiring=True):
        c_out1_edge = c_out1(edge, wiring)
        tau1 = c_out1_edge / self.gds1
        sr1 = self.targets.tail / c_out1_edge
        t1 = stage1_time(edge.swing1, self.a1 * overdrive, tau1, sr1)
        slope1 = min(self.a1 * overdrive / tau1, sr1)
        t2 = stage2_time(sum(self.c_out2.values()), self.devices["M6"].gm, slope1, edge.out2_current)
        t3 = inverter_time(self.c_load, edge.inverter_current)
        return {"t1": t1, "s1": slope1, "t2": t2, "t_inv": t3, "t_d": t1 + t2 + t3}

    def slew_delay(self, edge):
        c_out2 = sum(self.c_out2.values())
        t1 = c_out1(edge) * edge.swing1 / self.targets.tail
        t2 = c_out2 * (VDD / 2) / edge.out2_current
        t3 = inverter_time(self.c_load, edge.inverter_current)
        return {"t1": t1, "t2": t2, "t_inv": t3, "t_s": t1 + t2 + t3}

    def offset_sigma(self):
        pair, mirror = self.devices["M1/M2"], self.devices["M3/M4"]
        sigma_pair = pair_sigma_mv(self.tables["pfet_01v8"].avt_mv_um, pair.area)
        sigma_mirror = pair_sigma_mv(self.tables["nfet_01v8"].avt_mv_um, mirror.area) * mirror.gm / pair.gm
        return sigma_pair, sigma_mirror, math.hypot(sigma_pair, sigma_mirror)


# REPORT

def db(value):
    return 20 * math.log10(value)


def rules(design):
    t = design.targets
    unit = f"{t.unit_current * 1e6:g} uA units, Vov {t.source_overdrive:g} V"
    area = pair_area(design.tables["pfet_01v8"].avt_mv_um, t.pair_sigma_mv)
    return {
        "M1/M2": f"W*L >= {area:.1f} um2 for sigma {t.pair_sigma_mv:g} mV by A_VT,p, L = {t.pair_length:g}",
        "M3/M4": f"{t.mirror_density * 1e6:g} uA/um at L = {t.mirror_length:g} for the trip, W*L >= {t.mirror_area:g} um2",
        "M6": "M4's density at I_2, on the drawn M4",
        "MR": f"{1 / t.replica_density:.0f} times under M4's density, in M4 fingers",
        "MNS": "half of MR, in M4 fingers",
        "MRH": "set in simulation, high clamp reference",
        "MC": "set in simulation, low clamp",
        "MCR": f"{LOW_REPLICA_UNITS} units of MC, set in simulation",
        "MCP": "set in simulation, high clamp",
        "MPR": f"{HIGH_REPLICA_SCALE:.3g} times MCP's width, set in simulation",
        "MRU": unit,
        "MPU": unit,
        "M5": f"{unit}, {t.tail * 1e6:g} uA for the 10 mV delay",
        "M7": unit,
        "MP diode": unit,
        "MN diode": f"Vov {t.bias_overdrive:g} V",
        "MN leg": f"Vov {t.bias_overdrive:g} V",
    }


def sizes_table(design):
    t = design.targets
    lines = ["SIZES"]
    lines.append(f"{'device':<10}{'type':<15}{'L um':>6}{'computed W':>12}{'drawn W':>9}{'nf':>4}"
                 f"{'units':>7}  rule")
    for name, rule in rules(design).items():
        device = design.devices[name]
        lines.append(
            f"{device.name:<10}{device.flavour:<15}{device.length:>6.2f}{device.computed:>12.2f}"
            f"{device.width:>9.2f}{device.fingers:>4}{device.units:>7}  {rule}"
        )
    lines += [
        "Widths are of one unit. The computed width is exact, and the drawn width is rounded to the",
        f"nearest whole micron, never under the matching area. Fingers are at most {FINGER_MAX_UM:g} um wide.",
        "M6 copies the drawn M4 and is not rounded, because it must keep M4's current density.",
        "MR is rounded to whole M4 fingers. The lvt clamps and MRH are outside the tables.",
        f"Every PMOS source is a whole number of one pfet_01v8 unit at {t.unit_current * 1e6:g} uA, drawn as",
        "separate single-finger devices, so every mirror ratio is a unit count.",
        "",
    ]
    return lines


def operating_table(design):
    lines = ["OPERATING POINTS OF THE DRAWN SIZES (tt, 27 C, |V_DS| = 0.9 V, V_SB = 0 in the tables)"]
    lines.append(f"{'device':<10}{'W um':>7}{'W/L':>7}{'ID uA':>7}{'gm/ID':>7}{'gm uS':>8}{'gds uS':>8}"
                 f"{'Vov V':>7}{'Vdsat V':>8}")
    for device in design.devices.values():
        if device.current == 0 or not device.point:
            continue
        lines.append(
            f"{device.name:<10}{device.total_width:>7.2f}{device.ratio:>7.1f}{device.current * 1e6:>7.1f}"
            f"{device.gm_id:>7.2f}{device.gm * 1e6:>8.1f}{device.gds * 1e6:>8.3f}"
            f"{device.overdrive:>7.3f}{device.vdsat:>8.3f}"
        )
    lines += [
        "W is the total of all units. Vdsat = 2/(gm/ID). Vov = V_GS - V_th, magnitudes for the PMOS.",
        "output inverter: nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 0.15 um",
    ]
    lines += wrap(
        "The pair's gm/ID and every other M1/M2 figure are read at V_SB = 0, without body effect. "
        f"Its well is tied to vdd, not to the tail, so in the circuit V_SB is about "
        f"{VDD - design.source:.1f} V by these tables and V_SG1 and the tail are higher. The pair "
        "run of the crossings (Crossings of the comparator, Input pair at its real V_SB) reads "
        "V_SB = 0.65 V at tt, and gm/ID and gds 3.4 and 1.9% above their V_SB = 0 figures, so "
        "the tables stay at V_SB = 0."
    )
    lines.append("")
    return lines


def units_table(design):
    t = design.targets
    d = design.devices
    unit = d["M5"]
    lines = [f"PMOS UNIT (pfet_01v8 W = {unit.width:g} um, L = {unit.length:g} um at {t.unit_current * 1e6:g} uA)"]
    lines.append(f"{'source':<13}{'units':>6}{'ID uA':>7}{'unit Vov V':>12}  limit {t.source_limit:g} V")
    sources = [d["M5"], d["M7"], d["MP diode"], d["MRU"], d["MPU"], *design.test_sources]
    for source in sources:
        ok = source.overdrive <= t.source_limit
        lines.append(f"{source.name:<13}{source.units:>6}{source.current * 1e6:>7.1f}"
                     f"{source.overdrive:>12.3f}  {'met' if ok else 'NOT MET'}")
    lines.append("The ladder copy and the swap ramps carry current in test mode only.")
    for name in ("MN diode", "MN leg"):
        device = d[name]
        ok = device.overdrive <= t.bias_limit
        lines.append(f"{name} Vov = {device.overdrive:.3f} V at {device.current * 1e6:g} uA, "
                     f"limit {t.bias_limit:g} V, {'met' if ok else 'NOT MET'}")
    lines.append("")
    return lines


def report(design):
    t = design.targets
    d = design.devices
    lines = ["# Generated by zcd/sizing.py from the gm/ID tables. Do not edit by hand.", ""]
    lines += sizes_table(design)
    lines += operating_table(design)
    lines += units_table(design)

    pair, mirror, m6 = d["M1/M2"], d["M3/M4"], d["M6"]
    pfet = design.tables["pfet_01v8"]
    ic = inversion_coefficient(pair.gm_id, pfet.gm_id_max(pair.length))
    lines.append("CHECKS")
    lines.append(f"pair W/L = {pair.ratio:.1f}, W*L = {pair.area:.1f} um2, "
                 f"IC = {ic:.1f} from gm/ID (EKV, n U_T from the weak-inversion plateau)")
    lines.append(f"mirror W*L = {mirror.area:.1f} um2, {mirror.current / mirror.total_width * 1e6:.2f} uA/um, "
                 f"Vov = {mirror.overdrive:.3f} V, gm/ID = {mirror.gm_id:.1f}")
    replica = d["MR"]
    lines.append(f"MR density = {replica.current / replica.total_width * 1e9:.1f} nA/um, "
                 f"{mirror.current / mirror.total_width * replica.total_width / replica.current:.1f} "
                 f"times under M4's")
    ratio6 = m6.ratio / mirror.ratio
    lines.append(f"(W/L)6 / (W/L)4 = {ratio6:.3f}, I_2/I_4 = {t.stage2 / (t.tail / 2):.3f}")
    lines.append(f"V_SD2 - V_SDsat2 at balance = {design.source - design.balance - pair.vdsat:.3f} V "
                 f"(V_S = {design.source:.3f} V, out1 = {design.balance:.3f} V)")
    lines.append(f"V_SD5 - V_SDsat5 = {VDD - design.source - d['M5'].vdsat:.3f} V")
    lines.append("Both margins take V_S at V_SB = 0. The vdd well tie raises V_S, which widens the")
    lines.append("pair's margin and narrows M5's.")
    supply = t.tail + t.stage2 + t.reference + 2 * t.unit_current
    lines.append(f"supply at vdd with out high, clamp replicas included, iref not counted = {supply * 1e6:.0f} uA")
    lines.append("")

    sigma_pair, sigma_mirror, sigma = design.offset_sigma()
    lines.append("OFFSET (threshold mismatch only)")
    lines.append(f"sigma pair   = A_VT,p sqrt(2/WL)               = {sigma_pair:.2f} mV")
    lines.append(f"sigma mirror = A_VT,n sqrt(2/WL) gm3/gm1 ({mirror.gm / pair.gm:.2f}) = {sigma_mirror:.2f} mV")
    lines.append(f"sigma        = {sigma:.2f} mV, 3 sigma = {3 * sigma:.2f} mV, "
                 f"with {t.systematic_mv:g} mV systematic {3 * sigma + t.systematic_mv:.2f} mV "
                 f"(budget {t.offset_budget_mv:g} mV)")
    lines.append("")

    total = db(design.a1) + db(design.a2)
    lines.append("GAIN")
    lines.append(f"A1 = gm1/(gds2 + gds4) = {design.a1:.0f} = {db(design.a1):.1f} dB (target {t.gain1_db:.0f} dB)")
    lines.append(f"A2 = gm6/(gds6 + gds7) = {design.a2:.0f} = {db(design.a2):.1f} dB (target {t.gain2_db:.0f} dB)")
    lines.append(f"A1 A2 = {total:.1f} dB (limit {t.gain_db:.0f} dB, budget {t.gain_budget_db:.0f} dB)")
    lines.append("")

    lines.append("C_OUT1 (fF)")
    edges = design.edges
    lines.append(f"{'item':<22}" + "".join(f"{edge.name:>13}" for edge in edges))
    for item in edges[0].c_out1:
        lines.append(f"{item:<22}" + "".join(f"{edge.c_out1[item] * 1e15:>13.2f}" for edge in edges))
    lines.append(f"{'devices':<22}" + "".join(f"{c_out1(e, wiring=False) * 1e15:>13.2f}" for e in edges))
    lines.append(f"{'C_out1':<22}" + "".join(f"{c_out1(e) * 1e15:>13.2f}" for e in edges))
    lines.append(f"{'dV1 held to balance':<22}" + "".join(f"{e.swing1:>13.3f}" for e in edges) + "   V")
    lines.append(f"{'tau1 = C_out1/(gds2+gds4)':<22}" + "".join(f"{design.tau1(e) * 1e9:>10.2f} ns" for e in edges))
    lines.append(f"{'SR1 = I_tail/C_out1':<22}" + "".join(f"{design.sr1(e) * 1e-9:>8.3f} V/ns" for e in edges))
    lines.append(f"out1 levels: low held {design.out1_low:.3f} V, balance {design.balance:.3f} V, "
                 f"high held {design.out1_high:.3f} V (held levels from the tt cout1 bench)")
    lines += wrap(
        f"The wiring is the {EXTRACTED_OUT1_WIRING * 1e15:g} fF that stage 1's extraction put on out1 with "
        f"a {EXTRACTED_PAIR_WIDTH_UM:g} um pair, scaled to the {design.devices['M1/M2'].width:g} um pair, "
        "because most of it is coupling between the pair's own strips. The budget is the worse edge's "
        f"C_out1 rounded up to {COUT1_BUDGET_STEP * 1e15:g} fF, {design.cout1_budget * 1e15:.0f} fF."
    )
    lines.append("")

    c_out2 = sum(design.c_out2.values())
    lines.append("C_OUT2 (fF)")
    lines.append("  ".join(f"{k} {v * 1e15:.2f}" for k, v in design.c_out2.items()) + f"  total {c_out2 * 1e15:.2f}")
    lines.append(f"tau2 = C_out2/(gds6 + gds7) = {c_out2 / design.gds2 * 1e9:.2f} ns")
    lines.append(f"C_L = 50 fF + inverter drains + wire = {design.c_load * 1e15:.1f} fF")
    lines.append("")

    lines.append("DELAY (out1's extracted wiring included, input lag excluded)")
    lines.append("t1    = tau1 ln(1 + dV1/(A1 Vod)), slewing at SR1 while (dV1 + A1 Vod)/tau1 > SR1")
    lines.append("s1    = min(A1 Vod/tau1, SR1), slope of out1 at balance")
    lines.append("t2    = sqrt(C_out2 V_DD/(gm6 s1)), slewing once gm6 s1 t reaches the out2 current")
    lines.append("t_inv = 0.69 (0.75 V_DD/I_Dsat) C_L")
    lines.append("t_d   = t1 + t2 + t_inv")
    lines.append("t_s   = C_out1 dV1/I_tail + C_out2 (V_DD/2)/I_out2 + t_inv (slew-limited)")
    for edge in edges:
        lines.append(f"{edge.name}: out1 from {edge.out1_start:.3f} V, out2 current {edge.out2_current_name} "
                     f"= {edge.out2_current * 1e6:.1f} uA, inverter {edge.inverter_name}")
        for overdrive in (10e-3, 100e-3):
            r = design.delay(edge, overdrive)
            lines.append(f"  Vod {overdrive * 1e3:>4.0f} mV: t1 = {r['t1'] * 1e9:.2f} ns, "
                         f"s1 = {r['s1'] * 1e-9:.3f} V/ns, t2 = {r['t2'] * 1e9:.2f} ns, "
                         f"t_inv = {r['t_inv'] * 1e9:.2f} ns, t_d = {r['t_d'] * 1e9:.2f} ns")
        s = design.slew_delay(edge)
        lines.append(f"  slew-limited: t_s = {s['t1'] * 1e9:.2f} + {s['t2'] * 1e9:.2f} + "
                     f"{s['t_inv'] * 1e9:.2f} = {s['t_s'] * 1e9:.2f} ns")
    worst10 = worst_delay(design, 10e-3)
    worst100 = worst_delay(design, 100e-3)
    lines.append(f"worse edge: t_d(10 mV) = {worst10 * 1e9:.2f} ns, t_d(100 mV) = {worst100 * 1e9:.2f} ns at tt")
    lines.append("")

    lines.append("TARGETS")
    for text in findings(design):
        lines.append(text)
    lines.append("")

    lines.append("AGAINST SIMULATION")
    lines += comparison(design)
    return "\n".join(lines) + "\n"


def wrap(text):
    # Keep each number on the line of its unit
    joined = re.sub(r"(\d) (?=[A-Za-z%])", "\\1\0", text)
    return [line.replace("\0", " ") for line in textwrap.wrap(joined, width=92)]


def comparison(design):
    t = design.targets
    sim = SIMULATED_TT
    rising, falling = (design.delay(edge, 10e-3, wiring=False)["t_d"] * 1e9 for edge in design.edges)
    delay100 = worst_delay(design, 100e-3, wiring=False) * 1e9
    supply = (t.tail + t.stage2 + t.reference + 2 * t.unit_current) * 1e6
    c_rise = c_out1(design.edges[0], wiring=False) * 1e15

    def error(estimate, simulated):
        percent = round(100 * (estimate / simulated - 1))
        return f"{percent:+d}%" if percent else "0%"

    return wrap(
        f"The tt simulations of the schematic (signoff sim signoff/zcd.toml BENCH --corner tt --schematic) gave {sim['gain_db']:g} dB of DC gain, "
        f"{sim['rise10_ns']:g} ns rising and {sim['fall10_ns']:g} ns falling at 10 mV, "
        f"{sim['delay100_ns']:g} ns at 100 mV and {sim['idd_ua']:g} uA from vdd with iref, and the 10 mV edges "
        f"took {SIMULATED_SS_HOT_10_NS['rise']:g} and {SIMULATED_SS_HOT_10_NS['fall']:g} ns at ss, 125 C, 1.62 V. "
        f"The estimates here, without out1's wiring as on the schematic, are "
        f"{db(design.a1 * design.a2):.1f} dB, {rising:.2f} ns ({error(rising, sim['rise10_ns'])}), "
        f"{falling:.2f} ns ({error(falling, sim['fall10_ns'])}), "
        f"{delay100:.2f} ns ({error(delay100, sim['delay100_ns'])}) and {supply:.0f} uA without iref. "
        f"The cout1 bench, which integrates out1's small-signal capacitance over each swing at tt, "
        f"gives {sim['cout1_rise_ff']:g} fF rising against {c_rise:.1f} fF of devices itemised here. "
        f"The itemised Cgs6 is M6 in saturation, while below the trip M6 is nearly off. "
        f"Near each held level a clamp conducts, and its loop (MC through the tail, MCP through n1 "
        f"and M4) makes the bench's admittance negative there at 1 MHz, so the bench reads it at 100 MHz, where "
        f"the region next to each held level still reads low. "
        f"Note that t_d leaves out the input switch and the 1 kOhm sources that the simulated "
        f"delays include. These figures are a sanity check, not a limit."
    )


def findings(design):
    t = design.targets
    d = design.devices
    pair, mirror = d["M1/M2"], d["M3/M4"]
    area = pair_area(design.tables["pfet_01v8"].avt_mv_um, t.pair_sigma_mv)
    sigma_pair = design.offset_sigma()[0]
    checks = [
        (f"pair W*L >= {area:.1f} um2, sigma {sigma_pair:.2f} mV <= {t.pair_sigma_mv:g} mV",
         pair.area >= area - 1e-9),
        (f"mirror W*L >= {t.mirror_area:g} um2", mirror.area >= t.mirror_area - 1e-9),
        (f"mirror density <= {t.mirror_density * 1e6:g} uA/um",
         mirror.current / mirror.total_width <= t.mirror_density * (1 + 1e-9)),
        (f"PMOS unit Vov <= {t.source_limit:g} V (M5, M7, diode, clamp replicas, ladder copy, ramps)",
         all(s.overdrive <= t.source_limit for s in (d["M5"], d["M7"], d["MP diode"], d["MRU"], d["MPU"],
                                                     *design.test_sources))),
        (f"NMOS bias Vov <= {t.bias_limit:g} V", max(d["MN diode"].overdrive, d["MN leg"].overdrive) <= t.bias_limit),
        (f"A1 >= {t.gain1_db:.0f} dB", db(design.a1) >= t.gain1_db),
        (f"A2 >= {t.gain2_db:.0f} dB", db(design.a2) >= t.gain2_db),
        (f"A1 A2 >= {t.gain_budget_db:.0f} dB budget", db(design.a1 * design.a2) >= t.gain_budget_db),
        (f"3 sigma + {t.systematic_mv:g} mV <= {t.offset_budget_mv:g} mV budget",
         3 * design.offset_sigma()[2] + t.systematic_mv <= t.offset_budget_mv),
    ]
    lines = [f"{'met' if ok else 'NOT MET':<8}{name}" for name, ok in checks]

    for overdrive, budget in ((10e-3, t.delay10_budget), (100e-3, t.delay100_budget)):
        delay = worst_delay(design, overdrive) + t.input_lag
        lines.append(f"{'met' if delay <= budget else 'NOT MET':<8}t_d({overdrive * 1e3:.0f} mV) + input lag "
                     f"= {delay * 1e9:.2f} ns <= {budget * 1e9:g} ns budget, at tt only")

    # Longer mirrors trade C_out1 for offset; print the next step so the choice can be judged.
    if 3 * design.offset_sigma()[2] + t.systematic_mv > t.offset_budget_mv:
        mirror = d["M3/M4"]
        longer = [length for length in design.tables["nfet_01v8"].lengths if length > mirror.length]
        if longer:
            other = size(design.tables, replace(t, mirror_length=longer[0]))
            lines += wrap(
                f"With M3/M4 at L = {longer[0]:g} um the offset would be "
                f"{3 * other.offset_sigma()[2] + t.systematic_mv:.2f} mV, but C_out1 would be "
                f"{max(c_out1(e) for e in other.edges) * 1e15:.1f} fF and t_d(10 mV) "
                f"{worst_delay(other, 10e-3) * 1e9:.2f} ns."
            )

    lines.append("Figures are at tt from tables at |V_DS| = 0.9 V. Slow corners, the real V_DS of")
    lines.append("M2 and M4 and the rest of the extraction will lower the gains and lengthen the delays.")
    return lines


def worst_delay(design, overdrive, wiring=True):
    return max(design.delay(edge, overdrive, wiring)["t_d"] for edge in design.edges)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.sizing")
    parser.add_argument("--tables", default="tables", type=Path)
    parser.add_argument("--i2", default=10.0, type=float, help="stage 2 current in uA")
    args = parser.parse_args(argv)

    try:
        design = size(read_tables(args.tables), Targets(stage2=args.i2 * 1e-6))
    except ValueError as error:
        parser.error(str(error))
    text = report(design)
    (args.tables / "sizing.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
