#!/usr/bin/env python3
# ==============================================================================
# draw_cells.py       OTA core leaf cells drawn from their netlists
# ==============================================================================

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# Layers and pitches (nm)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal4.text": (50, 25),
}

VIA = 190               # Via1 to Via4
STRAP = 290             # Metal2 strap and its Metal1 landing
TRACK = 300             # Metal3 track, Metal4 trunk and stub
TRACK_PITCH = 1000
TRUNK_PITCH = 1400
BLOCK_GAP = 1200        # between devices in a row
TAP_OVERHANG = 1200     # tap stripe beyond the outer devices
TAP_TOP = -1100         # tap stripe below the gate contacts
TAP_HEIGHT = 1000       # 1 um, which the ntap1 needs for NBL.a
DOWN_CHANNEL = -2700    # first gate-side track centre
UP_CHANNEL = 900        # first drain-side track above the devices
ROW_GAP = 700
CAP_GAP = 3000          # between the Metal5 plates of neighbouring capacitors
CAP_CHANNEL = -5400     # first track centre below a capacitor row

SUPPLY = {"n": "vss", "p": "vdda"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: list
    values: dict


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def number(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        for name in sorted(re.findall(r"[A-Za-z_]\w*", expression), key=len, reverse=True):
            if name not in params:
                raise ValueError(f"unknown parameter {name} in {text}")
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"(?:^|\s)[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuit(path, name):
    params, raw_devices, ports = {}, [], []

    def visit(file):
        inside = False
        for line in spice_lines(file):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                visit((file.parent / words[1].strip("'\"")).resolve())
            elif keyword == ".param":
                for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                    params[key] = number(value, params)
            elif keyword == ".subckt":
                inside = words[1] == name
                if inside:
                    ports[:] = [word for word in words[2:] if "=" not in word]
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                values = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))
                raw_devices.append((words[0].lower(), positional[-1], positional[:-1], values))

    visit(path.resolve())
    if not ports:
        raise ValueError(f"{path} has no subcircuit {name}")
    devices = {}
    for device_name, model, nodes, values in raw_devices:
        devices[device_name] = Device(device_name, model, nodes,
                                      {key: number(value, params) for key, value in values.items()})
    return Subcircuit(name, ports, devices)


# ------------------------------------------------------------------------------
# Drawing surface
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.Text(name, pya.Trans(x, y)))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the PDK library gave no {kind} cell; is SG13_dev registered?")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    def merged(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def microns(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def to_nm(metres):
    return int(round(metres * 1e9))


# ------------------------------------------------------------------------------
# Device blocks
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Terminal:
    net: str
    x: int
    y: int
    up: bool


@dataclasses.dataclass
class Block:
    top: int
    nets_up: list = dataclasses.field(default_factory=list)
    nets_down: list = dataclasses.field(default_factory=list)
    draw: object = None


def finger_plan(units, source, dummy=None):
    """Gates and strips of one PCell whose fingers pair up around shared drains.

    Dummies have gate, source and drain on one net, which LVS drops as shorted.
    """
    gates, strips = [], [source]
    if dummy:
        gates.append(dummy)
        strips.append(source)
    for gate, drain in units:
        gates += [gate, gate]
        strips += [drain, source]
    if dummy:
        gates.append(dummy)
        strips.append(source)
    return gates, strips


def finger_width(device, fingers):
    width = to_nm(device.values["w"]) / fingers
    if width < 300 or width % 10:
        raise ValueError(f"{device.name}: {fingers} fingers of {width / 1000:g} um; the PCell needs 0.3 um or more on a 10 nm grid")
    return int(width)


def mos_kind(device):
    kinds = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
    if device.model not in kinds:
        raise ValueError(f"{device.name} is a {device.model}, not an sg13_lv MOS")
    kind = kinds[device.model]
    if device.nodes[3] != SUPPLY[kind]:
        raise ValueError(f"{device.name}: bulk {device.nodes[3]}, but the drawn {kind}MOS sits on {SUPPLY[kind]}")
    return kind


def mos_block(kind, width, length, gates, strips):
    fingers = len(gates)

    def draw(canvas, x, y):
        cell = canvas.pcell("nmos" if kind == "n" else "pmos",
                            {"w": microns(width * fingers), "l": microns(length), "ng": fingers})
        canvas.place(cell, x, y)
        metal = [box for box in canvas.merged(cell, "Metal1") if box.height() >= width]
        poly = [box for box in canvas.merged(cell, "GatPoly") if box.height() > width]
        if len(metal) != fingers + 1 or len(poly) != fingers:
            raise RuntimeError(f"{kind}mos PCell with {fingers} fingers gave {len(metal)} strips and {len(poly)} gates")
        terminals = []
        for net, strip in zip(strips, metal):
            centre = x + strip.center().x
            canvas.box("Metal1", centre - STRAP // 2, y + width - 100, centre + STRAP // 2, y + width + 350)
            terminals.append(Terminal(net, centre, y + width + 150, True))

        # Short gates widen only 0.3 um below the channel, clear of Gat.d and Cnt.f
        pad = max(length, 300)
        for net, gate in zip(gates, poly):
            centre = x + gate.center().x
            canvas.box("GatPoly", centre - length // 2, y - 300, centre + length // 2, y)
            canvas.box("GatPoly", centre - pad // 2, y - 620, centre + pad // 2, y - 300)
            canvas.box("Cont", centre - 80, y - 550, centre + 80, y - 390)
            canvas.box("Metal1", centre - 150, y - 670, centre + 150, y - 270)
            terminals.append(Terminal(net, centre, y - 470, False))
        return terminals

    return Block(top=width + 350, nets_up=list(strips), nets_down=list(gates), draw=draw)


def single(device):
    kind = mos_kind(device)
    drain, gate, source = device.nodes[:3]
    fingers = int(device.values.get("ng", 1))
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return kind, mos_block(kind, finger_width(device, fingers), to_nm(device.values["l"]), [gate] * fingers, strips)


def shared_source(devices, order, dummies=False, exact=False):
    """Devices on one source, fingers paired around their drains and placed in the given unit order."""
    kinds = {mos_kind(device) for device in devices}
    sources = {device.nodes[2] for device in devices}
    lengths = {to_nm(device.values["l"]) for device in devices}
    fingers = {int(device.values.get("ng", 1)) for device in devices}
    widths = {to_nm(device.values["w"]) for device in devices}
    if len(kinds) > 1 or len(sources) > 1 or len(lengths) > 1 or len(fingers) > 1 or len(widths) > 1:
        raise ValueError(f"{', '.join(device.name for device in devices)} differ in type, source or size")
    (kind,), (source,), (length,), (count,) = kinds, sources, lengths, fingers

    # Split fingers to pair them up
    # An odd finger count cannot share drains in pairs, so it is split in two.
    # An exact common centroid along one row also needs an even number of
    # pairs, so those fingers are split again where they stay wide enough.
    if count % 2:
        finger_width(devices[0], count * 2)
        count *= 2
    if exact and count % 4 and to_nm(devices[0].values["w"]) % (count * 20) == 0 \
            and to_nm(devices[0].values["w"]) // (count * 2) >= 300:
        count *= 2
    width = finger_width(devices[0], count)
    units = [(devices[index].nodes[1], devices[index].nodes[0]) for index in order(len(devices), count // 2)]
    gates, strips = finger_plan(units, source, source if dummies else None)
    return kind, mos_block(kind, width, length, gates, strips)


def centroid(device_count, pairs):
    """ABBA order of two devices' finger pairs."""
    return [0 if index % 4 in (0, 3) else 1 for index in range(device_count * pairs)]


def in_turn(device_count, pairs):
    return [index % device_count for index in range(device_count * pairs)]


def resistor(device):
    if device.model != "rppd":
        raise ValueError(f"{device.name} is a {device.model}, not an rppd")
    if device.nodes[2] != "vss":
        raise ValueError(f"{device.name}: body {device.nodes[2]}, but the drawn rppd sits on the substrate (vss)")
    if device.values.get("b", 0):
        raise ValueError(f"{device.name}: bent resistors are not drawn")
    length, width = to_nm(device.values["l"]), to_nm(device.values["w"])

    def draw(canvas, x, y):
        cell = canvas.pcell("rppd", {"w": microns(width), "l": microns(length), "b": 0})
        canvas.place(cell, x, y)
        heads = [box for box in canvas.merged(cell, "Metal1")]
        if len(heads) != 2:
            raise RuntimeError(f"rppd PCell gave {len(heads)} heads")
        bottom, top = sorted(heads, key=lambda box: box.bottom)
        return [Terminal(device.nodes[0], x + top.center().x, y + top.center().y, True),
                Terminal(device.nodes[1], x + bottom.center().x, y + bottom.center().y, False)]

    return "r", Block(top=length + 430, nets_up=[device.nodes[0]], nets_down=[device.nodes[1]], draw=draw)


# ------------------------------------------------------------------------------
# Cell assembly
# ------------------------------------------------------------------------------
class CellDrawing:
    def __init__(self, subcircuit):
        self.subcircuit = subcircuit
        self.canvas = Canvas(subcircuit.name)
        self.tracks = []        # (net, y, x_min, x_max)
        self.stubs = []         # (net, x, y_from, y_to) on Metal4
        self.placed = set()
        self.y = 0

    def device(self, name):
        if name not in self.subcircuit.devices:
            raise ValueError(f"{self.subcircuit.name} has no device {name}")
        if name in self.placed:
            raise ValueError(f"{name} is placed twice")
        self.placed.add(name)
        return self.subcircuit.devices[name]

    # Transistor and resistor rows
    def row(self, entries):
        kinds = {kind for kind, _ in entries}
        if len(kinds) != 1:
            raise ValueError("a row holds devices of one type")
        (kind,) = kinds
        canvas = self.canvas
        blocks = [block for _, block in entries]
        down_nets = [net for block in blocks for net in block.nets_down] + ([SUPPLY[kind]] if kind in SUPPLY else [])
        down_nets = list(dict.fromkeys(down_nets))
        base = self.y + TRACK // 2 - DOWN_CHANNEL + (len(down_nets) - 1) * TRACK_PITCH

        terminals, x = [], 0
        for block in blocks:
            found = block.draw(canvas, x, base)
            terminals += found
            right = max(terminal.x for terminal in found)
            x = right + BLOCK_GAP + 400
        width = x - BLOCK_GAP - 400

        # Tap stripe
        if kind in SUPPLY:
            supply = SUPPLY[kind]
            left, right = -TAP_OVERHANG, width + TAP_OVERHANG
            tap = canvas.pcell("ptap1" if kind == "n" else "ntap1", {"w": microns(right - left), "l": microns(TAP_HEIGHT)})
            canvas.place(tap, left, base + TAP_TOP - TAP_HEIGHT)
            middle = base + TAP_TOP - TAP_HEIGHT // 2
            for strap_x in (left + 600, right - 600):
                terminals.append(Terminal(supply, strap_x, middle, False))
            if kind == "p":
                top = base + max(block.top for block in blocks) + 400
                canvas.box("NWell", left - 400, base + TAP_TOP - TAP_HEIGHT - 400, right + 400, top)

        # Straps to the channels
        down_tracks = {net: base + DOWN_CHANNEL - index * TRACK_PITCH for index, net in enumerate(down_nets)}
        up_first = base + max(block.top for block in blocks) + UP_CHANNEL
        up_nets = list(dict.fromkeys(net for block in blocks for net in block.nets_up))
        up_tracks = {net: up_first + index * TRACK_PITCH for index, net in enumerate(up_nets)}
        for terminal in terminals:
            canvas.square("Via1", terminal.x, terminal.y, VIA)
            track_y = (up_tracks if terminal.up else down_tracks)[terminal.net]
            canvas.box("Metal2", terminal.x - STRAP // 2, terminal.y, terminal.x + STRAP // 2, track_y)
            canvas.box("Metal2", terminal.x - STRAP // 2, terminal.y - 145 if terminal.up else terminal.y + 145,
                       terminal.x + STRAP // 2, terminal.y)
            canvas.box("Metal2", terminal.x - STRAP // 2, track_y, terminal.x + STRAP // 2,
                       track_y + 145 if terminal.up else track_y - 145)
            canvas.square("Via2", terminal.x, track_y, VIA)
        for tracks, up in ((down_tracks, False), (up_tracks, True)):
            for net, track_y in tracks.items():
                xs = [terminal.x for terminal in terminals if terminal.net == net and terminal.up == up]
                self.tracks.append((net, track_y, max(xs)))
        self.y = up_first + (len(up_nets) - 1) * TRACK_PITCH + TRACK // 2 + ROW_GAP

    # Capacitor rows
    def capacitors(self, names):
        canvas = self.canvas
        devices = [self.device(name) for name in names]
        for device in devices:
            if device.model != "cap_cmim":
                raise ValueError(f"{device.name} is a {device.model}, not a cap_cmim")
        nets = list(dict.fromkeys(net for device in devices for net in device.nodes[1::-1]))
        first = self.y + TRACK // 2
        tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(reversed(nets))}
        base = first + (len(nets) - 1) * TRACK_PITCH - CAP_CHANNEL
        x = 600
        for device in devices:
            width, length = to_nm(device.values["w"]), to_nm(device.values["l"])
            if width < 4500:
                raise ValueError(f"{device.name}: {width / 1000:g} um is too narrow for the plate tab beside the top-plate strap")
            plus, minus = device.nodes[:2]
            canvas.place(canvas.pcell("cmim", {"w": microns(width), "l": microns(length)}), x, base)

            # Bottom plate (Metal5) tab
            canvas.box("Metal5", x, base - 2600, x + 1600, base - 600)
            canvas.box("Metal4", x + 200, base - 2400, x + 1400, base - 1100)
            for via_x in (x + 550, x + 1050):
                for via_y in (base - 1500, base - 2000):
                    canvas.square("Via4", via_x, via_y, VIA)
            self.stub(minus, x + 800, base - 1100, tracks[minus])

            # Top plate (TopMetal1) strap to a Metal5 island
            island = x + width - 1300
            canvas.box("TopMetal1", island - 1100, base - 2800, island + 1100, base + 1000)
            canvas.box("Metal5", island - 1100, base - 4600, island + 1100, base - 1400)
            canvas.square("TopVia1", island, base - 2100, 420)
            canvas.box("Metal4", island - 600, base - 4400, island + 600, base - 3300)
            for via_x in (island - 250, island + 250):
                for via_y in (base - 3600, base - 4100):
                    canvas.square("Via4", via_x, via_y, VIA)
            self.stub(plus, island, base - 3300, tracks[plus])
            x += width + 1200 + CAP_GAP
        for net, track_y in tracks.items():
            self.tracks.append((net, track_y, max(stub_x for stub_net, stub_x, _, _ in self.stubs if stub_net == net)))
        self.y = base + max(to_nm(device.values["l"]) for device in devices) + 600 + ROW_GAP

    def stub(self, net, x, y_from, y_to):
        self.stubs.append((net, x, y_from, y_to))
        self.canvas.box("Metal4", x - TRACK // 2, y_to - 145, x + TRACK // 2, y_from)
        self.canvas.square("Via3", x, y_to, VIA)

    # Trunks and ports
    def finish(self):
        canvas = self.canvas
        missing = sorted(set(self.subcircuit.devices) - self.placed)
        if missing:
            raise ValueError(f"{self.subcircuit.name}: devices not placed: {', '.join(missing)}")
        nets = list(dict.fromkeys([port for port in self.subcircuit.ports] + [net for net, _, _ in self.tracks]))
        first = -TAP_OVERHANG - 1500
        for index, net in enumerate(nets):
            ys = [track_y for track_net, track_y, _ in self.tracks if track_net == net]
            if not ys:
                raise ValueError(f"{self.subcircuit.name}: port {net} reaches no device")
            trunk_x = first - index * TRUNK_PITCH
            bottom = min(ys) - 200
            canvas.box("Metal4", trunk_x - TRACK // 2, bottom, trunk_x + TRACK // 2, max(max(ys) + 200, bottom + 1000))
            for track_net, track_y, x_far in self.tracks:
                if track_net == net:
                    canvas.box("Metal3", trunk_x - 200, track_y - TRACK // 2, x_far + 200, track_y + TRACK // 2)
                    canvas.square("Via3", trunk_x, track_y, VIA)
            if net in self.subcircuit.ports:
                canvas.text("Metal4.text", net, trunk_x, max(ys))
        return canvas


# ------------------------------------------------------------------------------
# Cell plans
# ------------------------------------------------------------------------------
def ota(subcircuit):
    drawing = CellDrawing(subcircuit)
    take = drawing.device
    drawing.row([single(take("xm5")), single(take("xm9")), single(take("xr1n")), single(take("xr2")), single(take("xr3n"))])
    drawing.row([shared_source([take("xm1p"), take("xm1n")], centroid, dummies=True, exact=True),
                 shared_source([take("xm6p"), take("xm6n")], centroid, dummies=True)])
    drawing.row([shared_source([take("xm10p"), take("xm10n")], centroid)])
    drawing.row([shared_source([take("xm3p"), take("xm3n")], centroid, dummies=True),
                 shared_source([take("xm7a"), take("xm7b"), take("xm7c"), take("xm7d")], in_turn, dummies=True),
                 single(take("xr1p")), single(take("xr3p"))])
    drawing.row([shared_source([take("xm8p"), take("xm8n")], centroid)])
    drawing.capacitors(["xcm1p", "xcm1n"])
    drawing.capacitors(["xcm2p", "xcm2n"])
    return drawing.finish()


def cmfb(subcircuit):
    drawing = CellDrawing(subcircuit)
    take = drawing.device
    switches = [f"xs{index}" for index in range(1, 9)]
    drawing.row([single(take(name + "a")) for name in switches])
    drawing.row([single(take(name + "b")) for name in switches])
    drawing.capacitors(["xccp", "xccn", "xcsp", "xcsn"])
    return drawing.finish()


def bias(subcircuit):
    drawing = CellDrawing(subcircuit)
    take = drawing.device
    drawing.row([resistor(take("xrb")), resistor(take("xrv"))])
    drawing.row([single(take(name)) for name in
                 ("xma", "xmb1", "xmb2", "xmb3", "xmb4", "xn4", "xd1", "xd2", "xd3", "xd5", "xns")])
    drawing.row([single(take(name)) for name in
                 ("xpa", "xpb", "xps", "xpk", "xp1", "xp2", "xp3", "xp5", "xp6", "xd4")])
    drawing.capacitors(["xcv"])
    return drawing.finish()


CELLS = {"sh_ota": ota, "sh_cmfb": cmfb, "sh_bias": bias}


def main():
    parser = argparse.ArgumentParser(description="Draw the OTA core leaf cells")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        subcircuit = read_subcircuit(ROOT / "ip" / f"{name}.spice", name)
        canvas = CELLS[name](subcircuit)
        path = out / f"{name}.gds"
        canvas.layout.write(str(path))
        box = canvas.top.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
