# ==============================================================================
# ota_sizing.py        NMC OTA sizes and their model at a corner
# ==============================================================================

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize

import devices
import nmc

HERE = Path(__file__).resolve().parent
IP = HERE.parent / "ip"

# ------------------------------------------------------------------------------
# Fixed values
# ------------------------------------------------------------------------------
BETA          = 0.9
C_SAMPLE      = 1e-12         # Cs at cap_typ, 27 C
HOLD_SHARE    = 0.93          # Cs over Cs and the OTA input's node capacitance
C_NEXT        = 1e-12
C_CMFB_SWITCH = 5e-15         # share switches and wiring on each CMFB node
WIRE_C1       = 15e-15        # estimated wire loads of sh_ota, per side
WIRE_C2       = 10e-15
WIRE_OUT      = 20e-15
I_REF         = 20e-6
SWING_LOW     = 0.29
SWING_HIGH    = 0.79          # at 1.08 V
PAD_C         = 20e-12        # tester pad in test mode
PAD_R         = 1e6
PAD_ISOLATION = 1.5e3         # rppd in each pad route, res_typ

TAIL_DENSITY_MIN   = 1.0      # uA/um at tt; Vdsat hardly falls below it
TAIL_MARGIN        = 0.05     # V over Vdsat aimed at when the tails are sized
FINGER_MAX         = 1.5      # um
FINGER_MIN         = 0.3      # um, one sink finger
GRID               = 0.005    # um
SINKS_FROZEN_AFTER = 10       # placement passes
RUNAWAY_CURRENT    = 20e-3    # A, ends the placement of a point that has no fixed point

DESIGN_CORNER = "ss_hot"
CORNERS = devices.CORNER_NAMES


class SizingError(ValueError):
    """A design point that has no sizes: no fixed point, or a density off the tables."""


# ------------------------------------------------------------------------------
# Fixed devices of the netlists
# ------------------------------------------------------------------------------
def _si(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2)]


def instance_sizes(path, name):
    """w, l (um) and ng of one instance with literal sizes in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("$")[0].split()
        if fields and fields[0] == name:
            values = dict(f.split("=", 1) for f in fields if "=" in f)
            try:
                return {"w": _si(values["w"]) * 1e6, "l": _si(values["l"]) * 1e6,
                        "ng": int(values.get("ng", "1"))}
            except (KeyError, ValueError) as err:
                raise ValueError(f"{path}:{number}: cannot read the size of {name} ({err})")
    raise ValueError(f"{path}: no instance {name}")


def netlist_parameters(path):
    """Names of the {parameters} that a netlist uses."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    text = "\n".join(line.split("$")[0] for line in path.read_text().splitlines()
                     if not line.startswith("*") and not line.startswith(".include"))
    return set(re.findall(r"\{\s*(\w+)\s*\}", text))


@dataclass
class Fixed:
    """Sizes that sit in the netlists as literals."""
    sense_side: float          # CMFB sensing capacitor, square, um
    reset1: list               # (kind, size) of each reset switch across o1p and o1n
    reset2: list               # across o2p and o2n
    reset3: list               # across the outputs

    @classmethod
    def from_netlists(cls, folder=IP):
        sense = instance_sizes(Path(folder) / "sh_cmfb.spice", "xccp")
        if abs(sense["w"] - sense["l"]) > 1e-9:
            raise ValueError("the CMFB sensing capacitor is not square")
        ota = Path(folder) / "sh_ota.spice"

        def switches(*names):
            return [("pmos" if name.endswith("p") else "nmos", instance_sizes(ota, name))
                    for name in names]
        return cls(sense["w"], switches("xr1n", "xr1p"), switches("xr2"),
                   switches("xr3n", "xr3p"))


# ------------------------------------------------------------------------------
# Topology options
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Topology:
    """Options of sh_ota; the defaults are the present netlist.

    cross_ratio    width of xm7b and xm7d over xm7a and xm7c (ota_w7x)
    sink_share     part of each stage-3 sink on ctl2, the rest on ncm (ota_w10f)
    load_share     part of each stage-1 load on ctl1, the rest on pcm (ota_w3f)
    """
    cross_ratio: float = 1.0
    sink_share: float = 1.0
    load_share: float = 1.0

    @property
    def cross(self):
        return self.cross_ratio != 1.0

    @property
    def sink_split(self):
        return self.sink_share < 1.0

    @property
    def load_split(self):
        return self.load_share < 1.0

    @classmethod
    def of_netlist(cls, path=IP / "sh_ota.spice", cross_ratio=1.15, sink_share=0.25,
                   load_share=0.25):
        """The options that a netlist has parameters for, at the given values."""
        used = netlist_parameters(path)
        return cls(cross_ratio if "ota_w7x" in used else 1.0,
                   sink_share if "ota_w10f" in used else 1.0,
                   load_share if "ota_w3f" in used else 1.0)


# ------------------------------------------------------------------------------
# Constant-gm bias over corners
# ------------------------------------------------------------------------------
def bias_scale(lib):
    """Reference current at each corner over the design's 20 uA, from the bias
    block's own operating point (design/bias.sp)."""
    return {corner: lib.bias[corner]["iref"] / I_REF for corner in devices.TABLE_CORNERS}


def tail_voltage(lib, corner, pair, current, gate):
    """Source node of a pair whose gates sit at gate, solved with its source bias."""
    table = lib.table(pair.kind, corner)
    tail = 0.1
    for _ in range(20):
        vgs = table.at_density(pair.l_um, current * 1e6 / pair.w_um, min(max(tail, 0.0), 0.3))["vgs"]
        tail, previous = gate - vgs, tail
        if abs(tail - previous) < 1e-5:
            break
    return tail


def vcmi_level(lib, corner, cmi):
    """vcmi with the replica diode cmi.

    The replica sits on the bias block's resistor node (v_sv), which its size
    does not move, so only the two diodes' Vgs difference comes from the tables.
    """
    bias = lib.bias[corner]
    table = lib.table("nmos", corner)
    vsb = min(bias["v_sv"], 0.3)
    density = bias["iref"] * 1e6

    def vgs(l_um, w_um):
        return table.at_density(l_um, density / w_um, vsb)["vgs"]
    return bias["vcmi"] + vgs(cmi.l_um, cmi.w_um) - vgs(bias["cmi_l"], bias["cmi_w"])


def density_at_vgs(table, l_um, vgs):
    """Current density (uA/um) at a gate voltage, clipped to the swept range."""
    c = table.curve(l_um)
    vgs = min(max(vgs, c["vgs"][0]), c["vgs"][-1])
    return table.density_for_vgs(l_um, vgs)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
@dataclass
class Device:
    kind: str
    l_um: float
    w_um: float
    ng: int = 1
    vsb: float = 0.0


@dataclass
class Point:
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float
    vgs: float
    vdsat: float
    thermal: float             # drain current noise PSD, A^2/Hz
    flicker: float             # drain current flicker PSD at 1 Hz, A^2


def operate(lib, device, corner, current, vds=0.45):
    row = lib.table(device.kind, corner).at_density(device.l_um, current * 1e6 / device.w_um,
                                                    device.vsb)
    width = device.w_um * 1e-15
    gm = row["gm_id"] * current
    return Point(gm=gm,
                 gds=devices.Table.gds_id_at(row, vds) * current,
                 cgg=row["cgg_w"] * width, cgd=row["cgd_w"] * width, cdd=row["cdd_w"] * width,
                 vgs=row["vgs"], vdsat=row["vdsat"],
                 thermal=4 * nmc.BOLTZMANN * lib.kelvin(corner) * row["gamma"] * gm,
                 flicker=row["flicker_id"] * 1e-15 * current)


def off_capacitance(lib, device, corner):
    """Drain capacitance (F) of an off switch: its value at the lowest swept density."""
    c = lib.table(device["kind"], corner).curve(device["l"])
    return float(c["cdd_w"][0]) * device["w"] * 1e-15


def mirror_gain(lib, corner, reference, current, vds, vds_ref=None):
    """Output over reference current of a mirror whose output sits at vds."""
    row = lib.table(reference.kind, corner).at_density(reference.l_um,
                                                       current * 1e6 / reference.w_um)
    return devices.Table.current_gain(row, row["vgs"] if vds_ref is None else vds_ref, vds)


def fingers(w_um):
    ng = max(1, math.ceil(w_um / FINGER_MAX - 1e-9))
    return ng + (ng % 2) if ng > 1 else ng


def snap(w_um):
    return max(GRID, round(w_um / GRID) * GRID)


# ------------------------------------------------------------------------------
# Sizes and currents
# ------------------------------------------------------------------------------
@dataclass
class Sizes:
    """Every size that ota_sizes.spice carries; widths and lengths in um.

    m3f, m7x and m10f exist only with the matching topology option.
    """
    m1: Device
    m3: Device
    m5: Device
    m6: Device
    m7: Device
    m8: Device
    m9: Device
    m10: Device
    nb1: Device
    nb2: Device
    pcm: Device
    ncm: Device
    cmi: Device
    cm1_side: float
    cm2_side: float
    m3f: Device = None
    m7x: Device = None
    m10f: Device = None

    @property
    def cross_ratio(self):
        return self.m7x.w_um / self.m7.w_um if self.m7x else 1.0

    def load(self):
        """Both parts of one side's stage-1 load as one device."""
        extra = self.m3f.w_um if self.m3f else 0.0
        return replace(self.m3, w_um=self.m3.w_um + extra)

    def sink(self):
        """Both parts of one side's stage-3 sink as one device."""
        extra = self.m10f.w_um if self.m10f else 0.0
        return replace(self.m10, w_um=self.m10.w_um + extra)

    def stage2_load(self):
        """Diode and cross device of one side as one device."""
        return replace(self.m7, w_um=self.m7.w_um * (1 + self.cross_ratio))

    def currents(self, lib=None, corner="tt", scale=None):
        """Currents (A) that the mirrors set from the 20 uA diodes.

        Without lib the mirror ratios are taken as exact. With lib, each tail
        is corrected for its drain voltage against its diode's, and M8 for its
        gate at the stage-2 loads' Vsg.
        """
        k = scale[corner] if scale else 1.0
        i5 = k * I_REF * self.m5.w_um / self.nb1.w_um
        i9 = k * I_REF * self.m9.w_um / self.nb2.w_um
        load = self.stage2_load()
        i8 = self.m8.w_um / load.w_um * i9 / 2
        if lib is None:
            return {"i5": i5, "i9": i9, "i8": i8}
        vdd = lib.vdd(corner)
        level = common_modes(lib, self, corner, scale, i5, i8)
        t1 = tail_voltage(lib, corner, self.m1, i5 / 2, level["x"])
        t2 = tail_voltage(lib, corner, self.m6, i9 / 2, level["o1"])
        i5 *= mirror_gain(lib, corner, self.nb1, k * I_REF, max(t1, 0.01))
        i9 *= mirror_gain(lib, corner, self.nb2, k * I_REF, max(t2, 0.01))
        i8 = stage3_current(lib, self, corner, i9, vdd / 2)
        return {"i5": i5, "i9": i9, "i8": i8}

    def snapped(self):
        out = {}
        for name, value in self.__dict__.items():
            if isinstance(value, Device):
                w = snap(value.w_um)
                out[name] = replace(value, w_um=w, ng=fingers(w))
            elif value is None:
                out[name] = None
            else:
                out[name] = snap(value)
        # the ncm diode is exactly one finger of the sinks
        finger = snap(self.ncm.w_um)
        out["ncm"] = replace(self.ncm, w_um=finger, ng=1)
        out["m10"] = replace(self.m10, w_um=round(finger * self.m10.ng, 6), ng=self.m10.ng)
        if self.m10f:
            out["m10f"] = replace(self.m10f, w_um=round(finger * self.m10f.ng, 6),
                                  ng=self.m10f.ng)
        if self.m7x:
            # the cross devices keep the diodes' finger count
            out["m7x"] = replace(out["m7x"], ng=out["m7"].ng)
        return Sizes(**out)


def stage2_vsg(lib, sizes, corner, i9):
    """Vsg of the stage-2 loads, diode-connected, at half of I9 a side."""
    load = sizes.stage2_load()
    table = lib.table("pmos", corner)
    density = i9 / 2 * 1e6 / load.w_um
    vsg = table.at_density(load.l_um, density)["vgs"]
    # the table is taken at 0.45 V; the diode sits at its own Vsg
    row = table.at_density(load.l_um, density)
    gain = devices.Table.current_gain(row, 0.45, vsg)
    return table.at_density(load.l_um, density / gain)["vgs"]


def stage3_current(lib, sizes, corner, i9, vds):
    """Current (A) of M8 with its gate at the stage-2 loads' Vsg and Vsd vds."""
    vsg = stage2_vsg(lib, sizes, corner, i9)
    table = lib.table("pmos", corner)
    density = table.density_for_vgs(sizes.m8.l_um, vsg)
    row = table.at_density(sizes.m8.l_um, density)
    return sizes.m8.w_um * density * 1e-6 * devices.Table.current_gain(row, 0.45, vds)


def sink_current(lib, sizes, corner, scale):
    """Current (A) of a whole stage-3 sink with ctl2 at the ncm diode's voltage
    and the outputs at vdd/2."""
    k = scale[corner]
    ncm = lib.table("nmos", corner).at_density(sizes.ncm.l_um, k * I_REF * 1e6 / sizes.ncm.w_um)
    gain = devices.Table.current_gain(ncm, ncm["vgs"], lib.vdd(corner) / 2)
    return k * I_REF * sizes.sink().w_um / sizes.ncm.w_um * gain


def common_modes(lib, sizes, corner, scale, i5, i8):
    """Common-mode levels in hold (V).

    Each switched-capacitor loop holds its control node at its bias diode's
    voltage plus the sensed common mode less the reference, so a controlled
    device that runs at another density than its bias diode moves the sensed
    node. The parts of a split load or sink on the bias line carry their
    diode's density, and the controlled part takes the rest of the current.
    """
    k = scale[corner]
    vdd = lib.vdd(corner)
    vcmi = vcmi_level(lib, corner, sizes.cmi)
    pmos, nmos = lib.table("pmos", corner), lib.table("nmos", corner)

    # stage 1
    vsg_pcm = pmos.at_density(sizes.pcm.l_um, k * I_REF * 1e6 / sizes.pcm.w_um)["vgs"]
    fixed = (sizes.m3f.w_um * density_at_vgs(pmos, sizes.m3f.l_um, vsg_pcm) * 1e-6
             if sizes.m3f else 0.0)
    if fixed >= i5 / 2:
        raise SizingError("the stage-1 loads on pcm alone carry the whole current")
    vsg3 = pmos.at_density(sizes.m3.l_um, (i5 / 2 - fixed) * 1e6 / sizes.m3.w_um)["vgs"]

    # stage 3: the sinks sit at the outputs' Vds, the ncm diode at its own Vgs
    ncm = nmos.at_density(sizes.ncm.l_um, k * I_REF * 1e6 / sizes.ncm.w_um)
    gain = devices.Table.current_gain(ncm, ncm["vgs"], vdd / 2)
    fixed = (k * I_REF * sizes.m10f.w_um / sizes.ncm.w_um * gain) if sizes.m10f else 0.0
    if fixed >= i8:
        raise SizingError("the stage-3 sinks on ncm alone carry the whole current")
    vgs10 = nmos.at_density(sizes.m10.l_um, (i8 - fixed) * 1e6 / (sizes.m10.w_um * gain))["vgs"]
    out = vdd / 2 + vgs10 - ncm["vgs"]
    return {"vcmi": vcmi, "o1": vcmi - (vsg3 - vsg_pcm), "out": out,
            "x": vcmi + (out - vdd / 2) * HOLD_SHARE}


# ------------------------------------------------------------------------------
# Forward model: sizes to half-circuit and operating points at a corner
# ------------------------------------------------------------------------------
@dataclass
class CornerModel:
    corner: str
    amplifier: nmc.Amplifier
    points: dict
    currents: dict
    cm1_mim: float
    cm2_mim: float
    node_noise: list = field(default_factory=list)   # (thermal, flicker at 1 Hz) a node
    levels: dict = field(default_factory=dict)
    common_mode: dict = field(default_factory=dict)


def corner_model(lib, sizes, corner, scale, cap_corner=None, fixed=None):
    cap_corner = cap_corner or corner
    fixed = fixed or FIXED
    currents = sizes.currents(lib, corner, scale)
    i5, i9, i8 = (currents[n] for n in ("i5", "i9", "i8"))
    vdd = lib.vdd(corner)
    ratio = sizes.cross_ratio

    # levels and drain voltages
    level = common_modes(lib, sizes, corner, scale, i5, i8)
    o1, out = level["o1"], level["out"]
    t1 = tail_voltage(lib, corner, sizes.m1, i5 / 2, level["x"])
    t2 = tail_voltage(lib, corner, sizes.m6, i9 / 2, o1)
    m1 = replace(sizes.m1, vsb=min(max(t1, 0.0), 0.3))
    m6 = replace(sizes.m6, vsb=min(max(t2, 0.0), 0.3))
    i7 = i9 / (2 * (1 + ratio))
    o2 = vdd - operate(lib, sizes.m7, corner, i7).vgs
    load = sizes.load()
    sink = sizes.sink()
    p = {
        "m1": operate(lib, m1, corner, i5 / 2, vds=o1 - t1),
        "m3": operate(lib, load, corner, i5 / 2, vds=vdd - o1),
        "m5": operate(lib, sizes.m5, corner, i5, vds=max(t1, 0.01)),
        "m6": operate(lib, m6, corner, i9 / 2, vds=o2 - t2),
        "m7": operate(lib, sizes.m7, corner, i7, vds=vdd - o2),
        "m7x": operate(lib, replace(sizes.m7, w_um=sizes.m7.w_um * ratio), corner, i7 * ratio,
                       vds=vdd - o2),
        "m8": operate(lib, sizes.m8, corner, i8, vds=vdd - out),
        "m9": operate(lib, sizes.m9, corner, i9, vds=max(t2, 0.01)),
        "m10": operate(lib, sink, corner, i8, vds=out),
    }
    level.update({"t1": t1, "t2": t2, "o2": o2})
    capf = lib.cap_factor(cap_corner)
    cm1 = lib.cmim(sizes.cm1_side * 1e-6, sizes.cm1_side * 1e-6, cap_corner)
    cm2 = lib.cmim(sizes.cm2_side * 1e-6, sizes.cm2_side * 1e-6, cap_corner)
    sense = lib.cmim(fixed.sense_side * 1e-6, fixed.sense_side * 1e-6, cap_corner)
    reset1, reset2, reset3 = (sum(off_capacitance(lib, dict(size, kind=kind), corner)
                                  for kind, size in switches)
                              for switches in (fixed.reset1, fixed.reset2, fixed.reset3))

    # CMFB dividers: only the controlled part of a split device loads ctl
    share1 = sizes.m3.w_um / load.w_um
    share2 = sizes.m10.w_um / sink.w_um
    level["k1"] = 2 * sense / (2 * sense + 2 * share1 * p["m3"].cgg + C_CMFB_SWITCH)
    level["k2"] = 2 * sense / (2 * sense + 2 * share2 * p["m10"].cgg + C_CMFB_SWITCH)

    # node capacitances per side; in hold the sensing capacitor loads its node
    # fully, because the control node does not move differentially
    c1 = ((sense + C_CMFB_SWITCH + WIRE_C1 * capf) + (p["m6"].cgg - p["m6"].cgd)
          + p["m1"].cdd + p["m3"].cdd + reset1)
    c2 = (WIRE_C2 * capf + (p["m8"].cgg - p["m8"].cgd) + p["m7"].cgg + p["m7x"].cgg
          + p["m6"].cdd + p["m7"].cdd + p["m7x"].cdd + reset2)
    cl = ((C_NEXT + (1 - BETA) * C_SAMPLE + WIRE_OUT) * capf + sense + C_CMFB_SWITCH
          + p["m8"].cdd - p["m8"].cgd + p["m10"].cdd + reset3)

    # the cross devices feed o2 back positively, differentially
    g2 = p["m6"].gds + p["m7"].gm + p["m7"].gds + p["m7x"].gds - p["m7x"].gm
    amp = nmc.Amplifier(
        gm1=p["m1"].gm, gm2=p["m6"].gm, gm3=p["m8"].gm,
        cm1=cm1, cm2=cm2 + p["m8"].cgd, cl=cl, beta=BETA,
        g1=p["m1"].gds + p["m3"].gds, g2=g2, g3=p["m8"].gds + p["m10"].gds,
        c1=c1, c2=c2, c12=p["m6"].cgd)
    noise = [(p["m1"].thermal + p["m3"].thermal, p["m1"].flicker + p["m3"].flicker),
             (p["m6"].thermal + p["m7"].thermal + p["m7x"].thermal,
              p["m6"].flicker + p["m7"].flicker + p["m7x"].flicker),
             (p["m8"].thermal + p["m10"].thermal, p["m8"].flicker + p["m10"].flicker)]

    # common-mode half-circuit: the pairs' tails reject most of the common
    # mode, and the stage-2 loads are diodes to it
    common = {
        "g1": p["m3"].gds + p["m1"].gds / (1 + 2 * p["m1"].gm / max(p["m5"].gds, 1e-12)),
        "g2": p["m7"].gm + p["m7x"].gm + p["m7"].gds + p["m7x"].gds,
        "g3": amp.g3,
        "gm2": p["m6"].gm / (1 + 2 * p["m6"].gm / max(p["m9"].gds, 1e-12)),
        "gm_ctl1": share1 * p["m3"].gm,
        "gm_ctl2": share2 * p["m10"].gm,
        "k1": level["k1"], "k2": level["k2"],
        "g2_diff": g2,
        "g2_plain": p["m6"].gds + p["m7"].gds + p["m7x"].gds,
        "gm7x": p["m7x"].gm,
    }
    return CornerModel(corner, amp, p, {"i5": i5, "i9": i9, "i8": i8}, cm1, cm2, noise, level,
                       common)


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------
@dataclass
class Choice:
    alpha: float
    zeta: float
    z1: float
    z2: float
    wn: float
    gmid1: float          # tt gm/ID of the input pair
    gmid3: float          # stage-1 loads
    gmid6: float          # stage-2 pair
    gmid8: float          # stage-3 device
    gmid10: float         # stage-3 sinks
    l1: float             # lengths (um): input pair
    l3: float             # stage-1 loads
    l6: float             # stage-2 pair
    l7: float             # stage-2 loads
    l8: float             # stage-3 device
    l10: float            # sinks and the ncm diode
    l_tail: float         # M5, M9 and their bias diodes
    o1_drop: float        # V, Vsg3 over the pcm diode's Vsg at tt: o1 below vcmi
    cmi_ratio: float      # vcmi replica's density over the input pair's at tt


def build_sizes(lib, choice, amp, scale, topology, sinks=None):
    """Sizes whose design-corner gm equal those of amp, with the given number
    of sink fingers, or the nearest even number to the current."""
    k = scale[DESIGN_CORNER]
    tt_n, tt_p = lib.table("nmos", "tt"), lib.table("pmos", "tt")
    hot_n, hot_p = lib.table("nmos", DESIGN_CORNER), lib.table("pmos", DESIGN_CORNER)

    def sized(kind, l_um, vsb, gmid, gm_target, vsb_hot=None):
        tt, hot = (tt_n, hot_n) if kind == "nmos" else (tt_p, hot_p)
        density = tt.density_for_gmid(l_um, gmid, vsb)
        gmid_hot = hot.at_density(l_um, k * density, vsb if vsb_hot is None else vsb_hot)["gm_id"]
        return gm_target / (k * gmid_hot), density

    # pair gm/ID is chosen at 0.2 V of source bias; the design corner's gm is
    # taken at the tail voltage that vcmi (and vcmi less the o1 drop) leaves
    d1 = tt_n.density_for_gmid(choice.l1, choice.gmid1, 0.2)
    pair = Device("nmos", choice.l1, 1.0)
    cmi = Device("nmos", choice.l1, I_REF * 1e6 / (choice.cmi_ratio * d1))
    gates = {c: (vcmi_level(lib, c, cmi), vcmi_level(lib, c, cmi) - choice.o1_drop)
             for c in CORNERS}
    t_hot = tail_voltage(lib, DESIGN_CORNER, pair, k * d1 * 1e-6, gates[DESIGN_CORNER][0])
    i1, d1 = sized("nmos", choice.l1, 0.2, choice.gmid1, amp.gm1,
                   vsb_hot=min(max(t_hot, 0.0), 0.3))
    d6 = tt_n.density_for_gmid(choice.l6, choice.gmid6, 0.2)
    pair6 = Device("nmos", choice.l6, 1.0)
    t2_hot = tail_voltage(lib, DESIGN_CORNER, pair6, k * d6 * 1e-6, gates[DESIGN_CORNER][1])
    i6, d6 = sized("nmos", choice.l6, 0.2, choice.gmid6, amp.gm2,
                   vsb_hot=min(max(t2_hot, 0.0), 0.3))
    i8, d8 = sized("pmos", choice.l8, 0.0, choice.gmid8, amp.gm3)
    d3 = tt_p.density_for_gmid(choice.l3, choice.gmid3)
    d10 = tt_n.density_for_gmid(choice.l10, choice.gmid10)

    # each sink finger carries the ncm diode's 20 uA, so I8 is a whole number
    # of fingers and M8 takes the density that keeps gm3
    nearest = max(2, 2 * round(i8 / (2 * I_REF)))
    try:
        d8 = hot_p.density_for_gmid(choice.l8, amp.gm3 / (k * (sinks or nearest) * I_REF)) / k
    except devices.TableError:
        if not sinks:
            raise
        # a frozen count that M8 can no longer serve gives way to the nearest
        sinks = None
        d8 = hot_p.density_for_gmid(choice.l8, amp.gm3 / (k * nearest * I_REF)) / k
    sinks = sinks or nearest
    i8 = sinks * I_REF
    d_tail1 = tail_density(lib, scale, pair, d1, {c: g[:1] for c, g in gates.items()},
                           choice.l_tail)
    d_tail2 = tail_density(lib, scale, pair6, d6, {c: g[1:] for c, g in gates.items()},
                           choice.l_tail)
    d_pcm = tt_p.density_for_vgs(choice.l3, tt_p.at_density(choice.l3, d3)["vgs"] - choice.o1_drop)

    # M7 and M8 meet at one Vsg, whatever their lengths
    vsg8 = hot_p.at_density(choice.l8, k * d8)["vgs"]
    d7 = hot_p.density_for_vgs(choice.l7, vsg8) / k

    i5, i9 = 2 * i1, 2 * i6
    um = 1e6
    ratio = topology.cross_ratio
    m5 = Device("nmos", choice.l_tail, i5 * um / d_tail1)
    m9 = Device("nmos", choice.l_tail, i9 * um / d_tail2)
    m8 = Device("pmos", choice.l8, i8 * um / d8)
    share = topology.load_share
    m3 = Device("pmos", choice.l3, share * i1 * um / d3)
    m3f = Device("pmos", choice.l3, (1 - share) * i1 * um / d3) if topology.load_split else None
    finger = I_REF * um / d10
    if finger < FINGER_MIN:
        raise SizingError(f"sink finger of {finger:.3f} um is under {FINGER_MIN} um")
    controlled = max(1, round(topology.sink_share * sinks)) if topology.sink_split else sinks
    m10 = Device("nmos", choice.l10, controlled * finger, ng=controlled)
    m10f = (Device("nmos", choice.l10, (sinks - controlled) * finger, ng=sinks - controlled)
            if topology.sink_split and sinks > controlled else None)

    # diodes sized so that the design corner gets exactly the target currents
    # (the gain depends on the corrected width through the diode's density,
    # so the correction is repeated until it settles)
    nb1 = Device("nmos", choice.l_tail, m5.w_um * I_REF / i5)
    nb2 = Device("nmos", choice.l_tail, m9.w_um * I_REF / i9)
    for _ in range(6):
        tail = max(t_hot, 0.01)
        nb1.w_um = m5.w_um * I_REF / i5 * mirror_gain(lib, DESIGN_CORNER, nb1, k * I_REF, tail)
        nb2.w_um = m9.w_um * I_REF / i9 * mirror_gain(lib, DESIGN_CORNER, nb2, k * I_REF, tail)
    m7 = Device("pmos", choice.l7, i9 / (2 * (1 + ratio)) * um / d7)
    m7x = replace(m7, w_um=m7.w_um * ratio) if topology.cross else None
    return Sizes(
        m1=Device("nmos", choice.l1, i1 * um / d1),
        m3=m3, m3f=m3f, m5=m5,
        m6=Device("nmos", choice.l6, i6 * um / d6),
        m7=m7, m7x=m7x, m8=m8, m9=m9, m10=m10, m10f=m10f, nb1=nb1, nb2=nb2,
        pcm=Device("pmos", choice.l3, I_REF * um / d_pcm),
        ncm=Device("nmos", choice.l10, finger, ng=1),
        cmi=cmi,
        cm1_side=lib.cmim_side(amp.cm1, DESIGN_CORNER) * 1e6,
        cm2_side=0.0)


def tail_density(lib, scale, pair, density, gates, length):
    """Highest tt density (uA/um) at which each tail keeps Vdsat, with margin,
    under pairs at the given tt density whose gates sit at the given levels,
    at every corner."""
    limits = {c: min(tail_voltage(lib, c, pair, scale[c] * density * 1e-6 * pair.w_um, gate)
                     for gate in gates[c]) - TAIL_MARGIN for c in CORNERS}
    swept = devices.TABLE_CORNERS
    lo = max(max(lib.table("nmos", c).curve(length)["id_w"][0] / scale[c] for c in swept) * 1.5,
             TAIL_DENSITY_MIN)
    hi = min(lib.table("nmos", c).curve(length)["id_w"][-1] / scale[c] for c in swept) / 1.01

    def worst(d):
        return max(lib.table("nmos", c).at_density(length, scale[c] * d)["vdsat"] - limits[c]
                   for c in CORNERS)
    # with no density that fits, the widest tails go on and the headroom
    # check tells by how much they miss, so the search keeps a gradient
    if worst(lo) > 0:
        return lo
    if worst(hi) <= 0:
        return hi
    return optimize.brentq(worst, lo, hi, xtol=1e-6)


def design(lib, choice, scale, topology=Topology(), iterations=60):
    """Place the chosen poles on the numeric model with its parasitics.

    build_sizes takes the pairs' levels from vcmi alone, so the gm it gives
    at the design corner differ a little from the full model's; the targets
    are corrected by those ratios, and Cm2 by the model's Cgd of M8, until
    both settle.
    """
    amp = nmc.Amplifier(gm1=1e-3, gm2=1e-3, gm3=1e-3, cm1=1e-12, cm2=1e-12,
                        cl=(C_NEXT + (1 - BETA) * C_SAMPLE + WIRE_OUT)
                        * lib.cap_factor(DESIGN_CORNER), beta=BETA)
    guess = None
    sizes = None
    factors = np.ones(3)
    mirror_fix = 1.0
    cgd8 = 0.0
    sinks = None
    for count in range(iterations):
        placed = nmc.place(choice.alpha, choice.zeta, choice.z1, choice.z2, choice.wn, amp, guess)
        target = replace(placed, gm1=placed.gm1 * factors[0], gm2=placed.gm2 * factors[1],
                         gm3=placed.gm3 * factors[2])
        sizes = build_sizes(lib, choice, target, scale, topology, sinks)
        # the finger count is frozen once the placement has found its scale,
        # because a change of two fingers moves CL and can flip back and forth
        if count >= SINKS_FROZEN_AFTER:
            sinks = sizes.sink().ng if not sizes.m10f else sizes.m10.ng + sizes.m10f.ng
        if sum(sizes.currents()[n] for n in ("i5", "i9", "i8")) > RUNAWAY_CURRENT:
            raise SizingError("the sizes grow without a fixed point")
        # M7 is trimmed until M8 carries exactly the sinks' current at the
        # design corner, so the outputs rest at vdd/2 there
        for device in (sizes.m7, sizes.m7x):
            if device:
                device.w_um *= mirror_fix
        mismatch = (sizes.currents(lib, DESIGN_CORNER, scale)["i8"]
                    / sink_current(lib, sizes, DESIGN_CORNER, scale))
        mirror_fix *= mismatch
        for device in (sizes.m7, sizes.m7x):
            if device:
                device.w_um *= mismatch
        if not cgd8:
            cgd8 = operate(lib, sizes.m8, DESIGN_CORNER,
                           sizes.currents(lib, DESIGN_CORNER, scale)["i8"]).cgd
        cm2_mim = placed.cm2 - cgd8
        if cm2_mim <= 0:
            raise SizingError("Cm2 is smaller than the gate-drain capacitance of M8")
        sizes.cm2_side = lib.cmim_side(cm2_mim, DESIGN_CORNER) * 1e6
        full = corner_model(lib, sizes, DESIGN_CORNER, scale)
        model = full.amplifier
        ratios = np.array([placed.gm1 / model.gm1, placed.gm2 / model.gm2,
                           placed.gm3 / model.gm3])
        factors *= ratios
        change = max([abs(getattr(model, n) / getattr(amp, n) - 1) if getattr(amp, n) else 1.0
                      for n in ("c1", "c2", "cl", "g1", "g2", "g3", "c12")]
                     + list(np.abs(ratios - 1))
                     + [abs(full.points["m8"].cgd / cgd8 - 1), abs(mismatch - 1)])
        cgd8 = full.points["m8"].cgd
        amp = replace(model, gm1=placed.gm1, gm2=placed.gm2, gm3=placed.gm3,
                      cm1=placed.cm1, cm2=placed.cm2)
        guess = placed
        if change < 1e-7:
            break
    return sizes


FIXED = Fixed.from_netlists()
