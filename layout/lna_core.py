import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = [ROOT / "spice" / name for name in ("lna_gain.spice", "lna_fb.spice", "lna_buf.spice")]
DRAWN = ("M1", "M4", "MP", "RL", "M2", "M3", "RFB", "RB", "CC", "MB", "MS", "RBB", "CB")

MOS_KINDS = {
    "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
    "sky130_fd_pr__pfet_01v8": "pfet",
}
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class SizeError(Exception):
    pass


def instances(path):
    """Device lines of one schematic file as (name, model, parameters), continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        yield fields[0][1:], words[-1], parameters


def number(parameters, key, name):
    try:
        return float(parameters[key])
    except (KeyError, ValueError):
        raise SizeError(f"{name} has no readable {key}") from None


def read_sizes(paths=SCHEMATICS):
    """Device sizes from the schematic. Transistors give kind, finger width, length and fingers,
    resistors width, length and strips in parallel, capacitors width and length. Resistor
    strips are named by the device with its trailing digits dropped, as RL1 to RL4 make RL."""
    sizes, strips = {}, {}
    for path in paths:
        for name, model, parameters in instances(path):
            if "m" in parameters:
                raise SizeError(f"{name} has m=, which the drawing does not repeat")
            if model in MOS_KINDS:
                fingers = number(parameters, "nf", name)
                if fingers < 1 or fingers != int(fingers):
                    raise SizeError(f"{name} has nf={fingers:g}")
                width = number(parameters, "w", name) / fingers
                sizes[name] = (MOS_KINDS[model], round(width, 3), number(parameters, "l", name), int(fingers))
            elif RESISTOR.match(model):
                whole, fraction = RESISTOR.match(model).groups()
                group = re.sub(r"\d+$", "", name)
                strip = (float(f"{whole}.{fraction}"), number(parameters, "l", name))
                strips.setdefault(group, []).append(strip)
            elif model == MIM:
                sizes[name] = (number(parameters, "w", name), number(parameters, "l", name))
            else:
                raise SizeError(f"{name} is a {model}, which the drawing has no device for")
    for group, group_strips in strips.items():
        if len(set(group_strips)) > 1:
            raise SizeError(f"the strips of {group} differ in size")
        sizes[group] = (*group_strips[0], len(group_strips))
    if set(sizes) != set(DRAWN):
        missing = ", ".join(sorted(set(DRAWN) - set(sizes))) or "none"
        extra = ", ".join(sorted(set(sizes) - set(DRAWN))) or "none"
        raise SizeError(f"the schematic's devices do not match the drawing: missing {missing}, not drawn {extra}")
    return sizes


GDS = "build/layout/lna_core.gds"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, spacing and the metal margin kept around each cut
CUTS = {
    "licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06), "via": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085), "via3": (0.20, 0.20, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]

# the kit's average current limits at a junction temperature of 90 C, from its technology LEF,
# in mA per um of width or mA per cut, and the sheet resistances that share a stack's current
LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
DENSITY_BOUND = 0.5

# Drain currents in mA at code 31 and 85 C, the largest of the schematic's operating points with
# lna_dac at ss with low resistors and 1.71 V, ff with low resistors and 1.71 V, and ff with high
# resistors and 1.89 V, rounded up. M1's is the sum of M4's and MP's, so that every node balances.
# No held code draws more.
CURRENT_MA = {"M1": 21.5, "M4": 15.9, "MP": 5.6, "M2": 1.4, "M3": 1.4, "MB": 2.1, "MS": 2.1}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

SD = 0.33        # source or drain column between two gates, contact plus 0.08 to each gate
GAP = 0.27       # diffusion spacing
SOURCE = SD + GAP + SD   # source column between two diffusion islands
BAR = 0.67       # gate bar, two rows of licons with 0.08 above and below
BAR_GAP = 0.21   # diffusion edge to gate bar
HEAD = 2.08      # res_high_po head length beyond poly.res
DUMMY_SPACE = 0.1   # dummy poly to the diffusion's end


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.density = []
        self.pins = []

    def wire(self, net, place, layers, width, current):
        """Records a wire of the given width on one or more stacked layers, which share its
        current in proportion to their conductance."""
        conductance = sum(1 / SHEET[layer] for layer in layers)
        for layer in layers:
            share = abs(current) / SHEET[layer] / conductance
            self.density.append((net, place, layer, share / (width * LIMIT[layer])))

    def through(self, net, place, cut, count, current):
        """Records a field of count cuts that carries current."""
        if count < 1:
            raise ValueError(f"no {cut} carries the current of {net} at {place}")
        self.density.append((net, place, cut, abs(current) / (count * LIMIT[cut])))

    def pin(self, net, layer, x1, y1, x2, y2, direction, use):
        """Pin geometry, drawn on the pin datatype and kept for the LEF view."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        self.pins.append((net, layer, (x1, y1, x2, y2), direction, use))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        for table in (LABELS, PINS):
            index = self.layout.layer(*table[layer])
            self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def cuts(self, cut, x1, y1, x2, y2, margin=None, space=None):
        """Fills a box with as many cuts as fit, centred, keeping a margin inside it."""
        size, least, default = CUTS[cut]
        space = space or least
        across, along = margin if margin is not None else (default, default)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int(math.floor((x2 - x1 - 2 * across + space) / (size + space) + 1e-6))
        rows = int(math.floor((y2 - y1 - 2 * along + space) / (size + space) + 1e-6))
        if columns < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        # the field is placed in whole grid steps of 5 nm, so that no cut grows or shrinks
        left = 5 * round(um((x1 + x2 - columns * size - (columns - 1) * space) / 2) / 5)
        bottom = 5 * round(um((y1 + y2 - rows * size - (rows - 1) * space) / 2) / 5)
        shapes = self.cell.shapes(self.index[cut])
        for i in range(columns):
            for j in range(rows):
                x = left + i * um(size + space)
                y = bottom + j * um(size + space)
                shapes.insert(db.Box(x, y, x + um(size), y + um(size)))
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal from layer bottom up to layer top over one box, with the cuts between."""
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for layer in layers:
            self.box(layer, x1, y1, x2, y2)
        return {CUT_ABOVE[layer]: self.cuts(CUT_ABOVE[layer], x1, y1, x2, y2) for layer in layers[:-1]}

    def ring(self, x1, y1, x2, y2, width, kind):
        """Substrate or well tap ring as an outer box less an inner box, contacted to met1."""
        def frame(grow, band):
            outer = db.Region(db.Box(um(x1 - grow), um(y1 - grow), um(x2 + grow), um(y2 + grow)))
            inner = db.Region(db.Box(um(x1 + band), um(y1 + band), um(x2 - band), um(y2 - band)))
            return outer - inner
        self.region("tap", frame(0, width))
        self.region("psdm" if kind == "p" else "nsdm", frame(0.125, width + 0.125))
        self.region("li", frame(0, width))
        self.region("met1", frame(0, width))
        # contacts along the four sides, the corners once and 0.15 clear of the ring's ends
        for cut in ("licon", "mcon"):
            self.cuts(cut, x1, y1, x2, y1 + width, (0.15, 0.085))
            self.cuts(cut, x1, y2 - width, x2, y2, (0.15, 0.085))
            self.cuts(cut, x1, y1 + width + 0.1, x1 + width, y2 - width - 0.1, (0.085, 0.15))
            self.cuts(cut, x2 - width, y1 + width + 0.1, x2, y2 - width - 0.1, (0.085, 0.15))

    def mos_row(self, x0, y0, kind, w, l, nf, strap=0.6, side=0.5, parts=None, spread=None, source=SD,
                bars=("bottom", "top"), bare=(), dummies=False, metal=None):
        """One row of nf gates of width w and length l, source and drain columns on met1,
        each gate contacted at both ends to met1 straps that are joined on both sides of the
        row. strap is one height or a pair, lower strap first. parts splits the row into
        segments spread apart, with a joiner of the straps in each gap. With source set to
        SOURCE the diffusion is split into islands of two fingers, and the two sources facing
        each other across the split share their metal. A gate bar left out of bars is drawn by
        the row that shares it. Columns of a parity in bare stay on li, and column_met2 gives
        them met1 only at the end that it takes up. With dummies a floating poly line stands off
        each end of every segment at the gate pitch's spacing from the diffusion, so that the end
        gates are printed as the inner ones. metal widens the met1 of the columns for their current.
        Returns the geometry."""
        strap_low, strap_high = strap if isinstance(strap, tuple) else (strap, strap)
        parts = parts or [nf]
        spread = spread if spread is not None else 0.3 + side
        if sum(parts) != nf or min(parts) < 1 or spread < 0.3 + side - 1e-9:
            raise ValueError(f"cannot split {nf} fingers as {parts} with gaps of {spread:.3f}")
        top = y0 + w
        columns, parity, widths, gates, joiners, fingers, mcons, metal1 = [], [], [], [], [], [], [], []
        left = x0
        for number, part in enumerate(parts):
            segment, islands = [], [left]
            x = left
            for i in range(part + 1):
                width = source if i % 2 == 0 and 0 < i < part else SD
                if width > SD:
                    islands += [x + SD, x + SD + GAP]
                columns.append(x + width / 2)
                parity.append(i % 2)
                widths.append(width)
                fingers.append((i > 0) + (i < part))
                x += width
                if i < part:
                    segment.append(x + l / 2)
                    x += l
            right = x
            gates += segment
            islands.append(right)

            # diffusion, implant, threshold marker
            for start, end in zip(islands[::2], islands[1::2]):
                self.box("diff", start, y0, end, top)
            implant = "psdm" if kind.startswith("pfet") else "nsdm"
            self.box(implant, left - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
            if kind.endswith("lvt"):
                self.box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, top + 0.18)

            # gates and the two bars
            bar_left, bar_right = segment[0] - 0.25, segment[-1] + 0.25
            for x in segment:
                self.box("poly", x - l / 2, y0 - BAR_GAP, x + l / 2, top + BAR_GAP)
            if dummies:
                self.box("poly", left - DUMMY_SPACE - l, y0, left - DUMMY_SPACE, top)
                self.box("poly", right + DUMMY_SPACE, y0, right + DUMMY_SPACE + l, top)
            ends = {"top": (top + BAR_GAP, top + BAR_GAP + 0.08), "bottom": (y0 - BAR_GAP - BAR, y0 - BAR_GAP - 0.25)}
            for y, contact in (ends[bar] for bar in bars):
                self.box("poly", bar_left, y, bar_right, y + BAR)
                self.box("li", bar_left, y, bar_right, y + BAR)
                self.box("npc", segment[0] - 0.185, y - 0.02, segment[-1] + 0.185, y + BAR + 0.02)
                for x in segment:
                    for row in (y + 0.08, y + BAR - 0.25):
                        self.box("licon", x - 0.085, row, x + 0.085, row + 0.17)
                # the mcon sits in the licon row next to the diffusion, so that a narrow strap reaches it
                for x in segment:
                    self.box("mcon", x - 0.085, contact, x + 0.085, contact + 0.17)
            if number < len(parts) - 1:
                middle = right + spread / 2
                joiners.append((middle - side / 2, middle + side / 2))
            left = right + spread
        right = left - spread
        outer_left, outer_right = x0 - 0.15 - side, right + 0.15 + side
        joiners = [(outer_left, outer_left + side)] + joiners + [(outer_right - side, outer_right)]
        strap_top = (top + BAR_GAP - 0.01, top + BAR_GAP - 0.01 + strap_high)
        strap_bottom = (y0 - BAR_GAP + 0.01 - strap_low, y0 - BAR_GAP + 0.01)
        self.box("met1", outer_left, strap_top[0], outer_right, strap_top[1])
        self.box("met1", outer_left, strap_bottom[0], outer_right, strap_bottom[1])
        for x1, x2 in joiners:
            self.box("met1", x1, strap_bottom[0], x2, strap_top[1])

        # source and drain columns, widened metal only between two gates, clear of the joiners
        for x, width, each, beside in zip(columns, widths, parity, fingers):
            half = width / 2 - 0.08
            contacts = [x] if width == SD else [x - (SD + GAP) / 2, x + (SD + GAP) / 2]
            count = 0
            for contact in contacts:
                self.cuts("licon", contact - 0.085, y0, contact + 0.085, top, (0, 0.08))
                if each not in bare:
                    count += self.cuts("mcon", contact - 0.085, y0, contact + 0.085, top, (0, 0.08))
            mcons.append(count)
            self.box("li", x - half, y0, x + half, top)
            strip = max(half + 0.045, (metal or 0) / 2) if beside == 2 else half + 0.045
            metal1.append(None if each in bare else 2 * strip)
            if each not in bare:
                self.box("met1", x - strip, y0, x + strip, top)
        return {"columns": columns, "parity": parity, "widths": widths, "gates": gates, "left": x0, "right": right,
                "fingers": fingers, "mcons": mcons, "met1": metal1, "nf": nf,
                "bottom": y0, "top": top, "strap_top": strap_top, "strap_bottom": strap_bottom,
                "outer": (outer_left, outer_right), "joiners": joiners, "bare": bare}

    def column_met2(self, row, index, y_to, reach=1.4, net=None, current=0.0, half=0.13):
        """Takes one source or drain column up to met2 at its end nearest y_to and runs met2
        on to y_to. The met2 covers only that end, so that source and drain strips do not run
        side by side along the fingers. With net given, the column's cuts and strips are
        recorded at current, the drain current of one finger."""
        x = row["columns"][index]
        if row["fingers"][index] < 2:
            half = min(half, END_METAL)
        if y_to < row["bottom"]:
            window = (row["bottom"], min(row["top"], row["bottom"] + reach))
        else:
            window = (max(row["bottom"], row["top"] - reach), row["top"])
        vias = self.cuts("via", x - 0.13, window[0], x + 0.13, window[1], (0.055, 0.1))
        self.box("met2", x - half, min(window[0], y_to), x + half, max(window[1], y_to))
        if row["parity"][index] in row.get("bare", ()):
            mcons = self.cuts("mcon", x - 0.085, window[0], x + 0.085, window[1], (0, 0.08))
            self.box("met1", x - half, window[0], x + half, window[1])
            met1 = 2 * half
        else:
            mcons = row["mcons"][index]
            met1 = row["met1"][index]
        if net:
            self.column(net, f"{row['name']} column", current * row["fingers"][index],
                        {"mcon": mcons, "via": vias}, {"met1": met1, "met2": 2 * half})

    def column(self, net, place, current, cuts, strips):
        """Records a source or drain column: its cut fields by count and its strips by width,
        each carrying the column's whole current."""
        for cut, count in cuts.items():
            self.through(net, place, cut, count, current)
        for layer, width in strips.items():
            self.wire(net, place, [layer], width, current)

    def resistor(self, x, y, width, length, implants=True):
        """A vertical res_high_po strip with its lower left poly corner at (x, y).
        Returns the met1 boxes of its lower and upper heads."""
        total = length + 2 * HEAD
        self.box("poly", x, y, x + width, y + total)
        self.box("polyres", x, y + HEAD, x + width, y + HEAD + length)
        if implants:
            self.implants(x, y, x + width, y + total)
        heads = []
        for low, high in ((y + 0.08, y + HEAD), (y + HEAD + length, y + total - 0.08)):
            slots = max(1, int(math.floor((width - 0.19 - 2 * 0.08) / 0.71 + 1e-6)) + 1)
            span = (slots - 1) * 0.71
            for i in range(slots):
                cx = x + width / 2 - span / 2 + i * 0.71
                self.box("licon", cx - 0.095, low, cx + 0.095, high)
            li_low, li_high = (y, y + HEAD + 0.08) if low < y + HEAD else (y + HEAD + length - 0.08, y + total)
            self.box("li", x, li_low, x + width, li_high)
            met = (x + 0.02, li_low + 0.06, x + width - 0.02, li_high - 0.06)
            self.box("met1", *met)
            self.cuts("mcon", *met)
            heads.append(met)
        return heads

    def implants(self, x1, y1, x2, y2):
        """rpm, npc and psdm around the poly of one resistor or a bank of them."""
        grow = max(0.2, (1.27 - (x2 - x1)) / 2)
        self.box("rpm", x1 - grow, y1 - 0.2, x2 + grow, y2 + 0.2)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 with capm at (x, y); the met3 bottom plate reaches 0.2 beyond capm and
        the met4 top plate sits 0.2 inside it. Callers add their own tabs."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        self.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        # a sparse via3 field keeps the resistance extraction short
        self.cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, (0.1, 0.1), 1.0)

    def isolated_well(self, x1, y1, x2, y2):
        """Deep n-well box with its n-well ring, 0.4 outside and 1.03 inside the edge, and an
        n-tap ring on met1 along the middle of it."""
        self.box("dnwell", x1, y1, x2, y2)
        outer = db.Region(db.Box(um(x1 - 0.4), um(y1 - 0.4), um(x2 + 0.4), um(y2 + 0.4)))
        inner = db.Region(db.Box(um(x1 + 1.03), um(y1 + 1.03), um(x2 - 1.03), um(y2 - 1.03)))
        self.region("nwell", outer - inner)
        self.ring(x1 + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14, 0.34, "n")

    def finish(self):
        """Takes the pins near an edge out to the cell's outline, on a 5 nm grid, and moves the
        outline's lower left corner to the origin."""
        box = self.cell.bbox()
        grid = 5
        outline = [box.left // grid * grid, box.bottom // grid * grid,
                   -(-box.right // grid) * grid, -(-box.top // grid) * grid]
        reach = um(0.5)
        pins = []
        for net, layer, corners, direction, use in self.pins:
            x1, y1, x2, y2 = (um(value) for value in corners)
            x1 = outline[0] if x1 - outline[0] < reach else x1
            y1 = outline[1] if y1 - outline[1] < reach else y1
            x2 = outline[2] if outline[2] - x2 < reach else x2
            y2 = outline[3] if outline[3] - y2 < reach else y2
            edge = db.Box(x1, y1, x2, y2)
            self.cell.shapes(self.index[layer]).insert(edge)
            self.cell.shapes(self.layout.layer(*PINS[layer])).insert(edge)
            pins.append((net, layer, edge.moved(-outline[0], -outline[1]), direction, use))
        self.cell.transform(db.Trans(-outline[0], -outline[1]))
        self.pins = pins
        self.size = (outline[2] - outline[0], outline[3] - outline[1])

    def lef(self, path):
        """The abstract view: the outline, each pin's shapes and the rest of every metal as
        obstruction, every layer blocked apart from the pins on it."""
        width, height = self.size
        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {self.cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {self.cell.name} 0 0 ;",
                 "  ORIGIN 0 0 ;", f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;"]
        names = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
        for net in dict.fromkeys(pin[0] for pin in self.pins):
            shapes = [pin for pin in self.pins if pin[0] == net]
            lines += [f"  PIN {net}", f"    DIRECTION {shapes[0][3]} ;", f"    USE {shapes[0][4]} ;"]
            for _, layer, box, _, _ in shapes:
                lines += ["    PORT", f"      LAYER {names[layer]} ;",
                          f"        RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                          f"{box.right / 1000:.3f} {box.top / 1000:.3f} ;", "    END"]
            lines.append(f"  END {net}")
        lines.append("  OBS")
        for layer in STACK:
            blocked = db.Region(db.Box(0, 0, width, height))
            blocked -= db.Region([pin[2] for pin in self.pins if pin[1] == layer])
            lines.append(f"    LAYER {names[layer]} ;")
            for piece in blocked.decompose_trapezoids_to_region().each():
                box = piece.bbox()
                lines.append(f"      RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                             f"{box.right / 1000:.3f} {box.top / 1000:.3f} ;")
        lines += ["  END", f"END {self.cell.name}", "", "END LIBRARY", ""]
        with open(path, "w") as handle:
            handle.write("\n".join(lines))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


RING = 0.34      # tap ring width
CLEAR = 0.35     # ring to the nearest met1 of a row
STRAP = 1.0      # gate strap height
SIDE = 0.5       # strap joiner width
FRAME_X = 0.15 + SIDE                   # diffusion edge to the outer edge of the gate frame
FRAME_BELOW = BAR_GAP - 0.01 + STRAP    # diffusion bottom to the frame bottom
FRAME_ABOVE = BAR_GAP - 0.01 + STRAP
RAIL = 0.8       # VSS rail under RFB
M1_STRAP = 0.6   # M1's outer gate straps
M1_MIDDLE = BAR + 0.02   # the strap over the gate bar that M1's two rows share
M1_SIDE = 1.0    # M1's strap joiners, one of them at the rows' centre
NECK = 0.8       # RFIN from the frame's centre down to RFB
D1 = 1.2         # band of M1's drains and M4's sources
D1_LINK = 2.0    # met4 joining the two D1 bands, wide enough for its via3 fields
OUT_BAND = 1.5   # band of M4's drains
OUT_LINK = 2.5   # met4 joining the two OUT bands
REACH = 1.1      # source or drain window at one end of a 2.5 um finger
M4_SEGMENTS = 4  # in each half of M4
TAP = 0.42       # substrate tap row between M1 and MP's n-well
TRUNK = 6.0      # VSS from M1's source plate down to the cell's lower edge
VDD_STRAP = 6.0  # VDD across the cell
RISER = 0.5      # a bias net's met2 down to its pin
BLEED_RISER = 1.2   # VBP's, wider because it runs the whole height of the gain stage
GUARD_METAL = 0.5   # met1 along the outside of the gain stage's guard ring
SINK_METAL = 0.6    # met1 of the sinks' columns, which carry a whole column's current to one end
MP_METAL = 0.2      # half the width of MP's column metal
END_METAL = 0.175   # half the width of an end column's metal, clear of the frame's joiner


def row_width(size):
    kind, w, l, nf = size
    return nf * (l + SD) + SD + 2 * FRAME_X


def row_height(size):
    return size[1] + FRAME_BELOW + FRAME_ABOVE


def place_row(d, left, bottom, size, name, bare=(), metal=None):
    """A finger row whose gate frame has its lower left corner at (left, bottom)."""
    kind, w, l, nf = size
    row = d.mos_row(left + FRAME_X, bottom + FRAME_BELOW, kind, w, l, nf, STRAP, SIDE, bare=bare, metal=metal)
    row["name"] = name
    return row


def columns(row, parity):
    return [i for i, each in enumerate(row["parity"]) if each == parity]


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def lateral(d, net, place, layers, width, injections):
    """Records the largest current along a strip, from the currents that enter it (positive) or
    leave it (negative) at positions along its length, which must add up to zero."""
    total = 0.0
    worst = 0.0
    for _, current in sorted(injections):
        total += current
        worst = max(worst, abs(total))
    if abs(total) > 1e-6:
        raise ValueError(f"the currents into {place} of {net} add up to {total:.3f} mA")
    d.wire(net, place, layers, width, worst)
    return worst


def column_currents(row, parity, current, sign=1.0):
    """The positions and currents of a row's columns of one parity, each carrying the current
    of the fingers beside it."""
    per_finger = current / row["nf"]
    return [(row["columns"][i], sign * per_finger * row["fingers"][i]) for i in columns(row, parity)]


def follower_column(d, left, sink, follower, names, bus_net, sink_current, follower_current):
    """A sink in a substrate ring with a follower above it in an isolated p-well, the sink's
    drains and the follower's sources and body meeting on a met2 bus between them."""
    out = {}
    inner = RING + CLEAR
    sink_name, follower_name = names
    sink_row = place_row(d, left + inner, 2.0, sink, sink_name, metal=SINK_METAL)
    ring_right = left + inner + row_width(sink) + CLEAR + RING
    ring_top = sink_row["strap_top"][1] + CLEAR + RING
    d.ring(left, 0, ring_right, ring_top, RING, "p")

    # sink sources to the substrate band and the VSS rail
    per_finger = sink_current / sink_row["nf"]
    for i in columns(sink_row, 0):
        d.column_met2(sink_row, i, 0.5, net="VSS", current=per_finger, half=SINK_METAL / 2)
    d.box("met2", left, 0, ring_right, 1.8)
    d.cuts("via", left, 0, ring_right, RING)
    d.cuts("via2", left, 0, ring_right, 1.8)

    # the bus between sink drains and follower sources
    mid = (ring_top + 0.3, ring_top + 1.3)
    for i in columns(sink_row, 1):
        d.column_met2(sink_row, i, mid[1], net=bus_net, current=per_finger, half=SINK_METAL / 2)

    # follower in its isolated well
    well_bottom = ring_top + 1.6
    well_left = left + 0.3
    body = well_left + 1.33, well_bottom + 1.33
    follower_row = place_row(d, body[0] + inner, body[1] + inner, follower, follower_name)
    body_right = body[0] + inner + row_width(follower) + CLEAR + RING
    body_top = follower_row["strap_top"][1] + CLEAR + RING
    d.ring(body[0], body[1], body_right, body_top, RING, "p")
    well = (well_left, well_bottom, body_right + 1.33, body_top + 1.33)
    d.isolated_well(*well)
    d.box("met2", min(left, well_left), mid[0], max(ring_right, well[2]), mid[1])

    # follower sources and body to the bus
    for i in columns(follower_row, 0):
        d.column_met2(follower_row, i, mid[0] + 0.2, net=bus_net, current=follower_current / follower_row["nf"])
        x = follower_row["columns"][i]
        d.cuts("via", x - 0.13, body[1], x + 0.13, body[1] + RING, (0.055, 0.085))
    lateral(d, bus_net, f"{follower_name} and {sink_name} bus", ["met2"], mid[1] - mid[0],
            column_currents(follower_row, 0, follower_current) + column_currents(sink_row, 1, sink_current, -1))
    out.update(sink=sink_row, follower=follower_row, ring=(left, 0, ring_right, ring_top),
               mid=mid, well=well, body=(body[0], body[1], body_right, body_top),
               right=max(ring_right, well[2] + 0.4), left=min(left, well_left - 0.4),
               current=follower_current)
    return out


def follower_drains(d, column, rail_bottom):
    """Follower drains and the n-well ring up to a met2 bar under the VDD strap."""
    row = column["follower"]
    well = column["well"]
    ring_top = (well[3] - 0.14 - RING, well[3] - 0.14)
    drains = columns(row, 1)
    for i in drains:
        d.column_met2(row, i, rail_bottom + 0.5, net="VDD", current=column["current"] / row["nf"])
        x = row["columns"][i]
        d.cuts("via", x - 0.13, ring_top[0], x + 0.13, ring_top[1], (0.055, 0.085))
    x1 = row["columns"][drains[0]] - 0.13
    x2 = row["columns"][drains[-1]] + 0.13
    d.box("met2", x1, rail_bottom, x2, rail_bottom + 1.0)
    count = d.cuts("via2", x1, rail_bottom, x2, rail_bottom + 1.0)
    d.through("VDD", f"{row['name']} drains to the strap", "via2", count, column["current"])
    return (x1 + x2) / 2


def gate_riser(d, row, y_to):
    """met2 from the left joiner of a row's gate frame up to y_to. Returns its box."""
    x1 = row["outer"][0]
    y1 = row["strap_bottom"][0]
    y2 = row["strap_top"][1]
    d.cuts("via", x1, y1, x1 + SIDE, y2, (0.1, 0.1))
    box = (x1, y1, x1 + SIDE, y_to)
    d.box("met2", *box)
    return box


def frame_pin(d, row, y_to):
    """A bias net from the right joiner of a row's gate frame down to y_to on met4."""
    x1 = row["outer"][1] - SIDE
    y1 = row["strap_bottom"][0] + 0.6
    d.stack("met1", "met4", x1, y1, x1 + SIDE, y1 + 1.0)
    d.box("met4", x1, y_to, x1 + SIDE, y1 + 1.0)
    return x1, x1 + SIDE


def resistor_bank(d, x, y, width, length, strips):
    """Active strips with one dummy each side, the dummies' heads tied together on met1.
    Returns the active strips' heads, the dummies' lower heads and the bank's right edge."""
    pitch = width + 0.8
    active, dummies = [], []
    right = x + (strips + 2) * pitch - 0.8
    d.implants(x, y, right, y + length + 2 * HEAD)
    for i in range(strips + 2):
        heads = d.resistor(x + i * pitch, y, width, length, implants=False)
        if i in (0, strips + 1):
            bar = x + i * pitch + (-0.6 if i == 0 else width + 0.2)
            d.box("met1", bar, heads[0][1], bar + 0.4, heads[1][3])
            d.box("met1", min(bar, heads[0][0]), heads[0][1], max(bar + 0.4, heads[0][2]), heads[0][3])
            d.box("met1", min(bar, heads[1][0]), heads[1][1], max(bar + 0.4, heads[1][2]), heads[1][3])
            dummies.append(heads[0])
        else:
            active.append(heads)
    return active, dummies, right


def spread_row(d, left, right, y0, size, segments, name):
    """A row of equal segments spread evenly so that its gate frame fills left to right, with
    its sources and drains on li along the fingers."""
    kind, w, l, nf = size
    parts = [nf // segments + (1 if i < nf % segments else 0) for i in range(segments)]
    span = right - left - 2 * FRAME_X
    spread = (span - nf * (l + SD) - segments * SD) / (segments - 1)
    spread = math.floor(spread * 100) / 100
    row = d.mos_row(left + FRAME_X, y0, kind, w, l, nf, STRAP, SIDE, parts, spread, bare=(0, 1), dummies=True)
    row["name"] = name
    return row


def band(d, x1, x2, y1, y2, gap=None):
    """A met2 band under met3, the met2 left open over gap, which another net crosses on met2."""
    pieces = [(x1, x2)] if gap is None else [(x1, gap[0]), (gap[1], x2)]
    for left, right in pieces:
        d.stack("met2", "met3", left, y1, right, y2)
    d.box("met3", x1, y1, x2, y2)


def band_density(d, net, place, y1, y2, injections, gap=None):
    """Records a band's largest current, and the current that its met3 carries alone over gap."""
    lateral(d, net, place, ["met2", "met3"], y2 - y1, injections)
    if gap is not None:
        crossing = abs(sum(current for x, current in injections if x < gap[0]))
        d.wire(net, place + " over the RFIN crossing", ["met3"], y2 - y1, crossing)


def draw(sizes):
    d = Drawing("lna_core")
    inner = RING + CLEAR

    # gain stage: M1 folded into two rows that share their middle gate bar, each row's drains
    # going outwards to a D1 band with half of M4 beyond it, OUT bands above and below the
    # ring, and RFB under the ring's centre, where the gate frame's feed comes down to it
    m1_kind, m1_width, m1_length, m1_fingers = sizes["M1"]
    m4_kind, m4_width, m4_length, m4_fingers = sizes["M4"]
    if m1_fingers % 2:
        raise SizeError(f"M1 has {m1_fingers} fingers, which do not fold into two equal rows")
    row = m1_fingers // 2
    halves = [row // 2, row - row // 2]
    rfb_width, rfb_length, rfb_strips = sizes["RFB"]
    rfb_bottom = RAIL + 0.4
    out_low = (rfb_bottom + rfb_length + 2 * HEAD + 0.4, rfb_bottom + rfb_length + 2 * HEAD + 0.4 + OUT_BAND)
    ring_bottom = out_low[1] + 0.3

    m4b_bottom = ring_bottom + inner
    d1_low = (m4b_bottom + row_height(sizes["M4"]) + 0.3, m4b_bottom + row_height(sizes["M4"]) + 0.3 + D1)
    m1_x = inner + 0.15 + M1_SIDE
    m1b_y = d1_low[1] + 0.3 + M1_STRAP + BAR_GAP - 0.01
    m1b = d.mos_row(m1_x, m1b_y, m1_kind, m1_width, m1_length, row, (M1_STRAP, M1_MIDDLE), M1_SIDE, halves,
                    source=SOURCE, bare=(1,), dummies=True)
    m1a = d.mos_row(m1_x, m1b["top"] + 2 * BAR_GAP + BAR, m1_kind, m1_width, m1_length, row,
                    (M1_MIDDLE, M1_STRAP), M1_SIDE, halves, source=SOURCE, bars=("top",), bare=(1,), dummies=True)
    m1b["name"] = m1a["name"] = "M1"
    m1b["nf"] = m1a["nf"] = m1_fingers
    ring_inner_right = m1b["outer"][1] + CLEAR
    gain_right = ring_inner_right + RING
    centre = sum(m1b["joiners"][1]) / 2
    d1_high = (m1a["strap_top"][1] + 0.3, m1a["strap_top"][1] + 0.3 + D1)

    # a row of substrate taps over the upper D1 band, between M1 and MP's n-well, joined to the
    # ring's right side
    m4a_bottom = d1_high[1] + 0.3
    mp_left = ring_inner_right - 0.7 - 0.2 - RING - CLEAR - row_width(sizes["MP"])
    tap = (mp_left - CLEAR - RING - 0.6, m4a_bottom, ring_inner_right, m4a_bottom + TAP)
    d.box("tap", *tap)
    d.box("psdm", tap[0] - 0.125, tap[1] - 0.125, tap[2], tap[3] + 0.125)
    d.box("li", *tap)
    d.box("met1", *tap)
    d.cuts("licon", *tap, (0.15, 0.085))
    d.cuts("mcon", *tap, (0.15, 0.085))

    # MP in an n-well at the right end of the upper M4 level, above the tap row
    mp = place_row(d, mp_left, tap[3] + 0.4 + 0.2 + CLEAR + RING, sizes["MP"], "MP",
                   bare=(1,), metal=2 * MP_METAL)
    mp_ring = (mp_left - CLEAR - RING, mp["strap_bottom"][0] - CLEAR - RING,
               mp["outer"][1] + CLEAR + RING, mp["strap_top"][1] + CLEAR + RING)
    d.ring(*mp_ring, RING, "n")
    d.box("nwell", mp_ring[0] - 0.2, mp_ring[1] - 0.2, mp_ring[2] + 0.2, mp_ring[3] + 0.2)

    # M4 in two halves, the lower one along the whole of M1 and the upper one up to MP's well
    m4_half = m4_fingers // 2
    m4b = spread_row(d, inner, m1b["outer"][1], m4b_bottom + FRAME_BELOW,
                     (m4_kind, m4_width, m4_length, m4_fingers - m4_half), M4_SEGMENTS, "M4")
    m4a = spread_row(d, inner, mp_ring[0] - 0.2 - 1.5, m4a_bottom + FRAME_BELOW,
                     (m4_kind, m4_width, m4_length, m4_half), M4_SEGMENTS, "M4")
    m4b["nf"] = m4a["nf"] = m4_fingers
    ring_top = max(m4a["strap_top"][1] + CLEAR, mp_ring[3] + 0.2 + 0.5) + RING
    d.ring(0, ring_bottom, gain_right, ring_top, RING, "p")
    # The ring's sides are widened outwards on met1, because M1's body reaches VSS along the
    # ring and through its one joint. Its upper and lower sides stay narrow, clear of the OUT bands.
    d.box("met1", -GUARD_METAL, ring_bottom, 0, ring_top)
    d.box("met1", gain_right, ring_bottom, gain_right + GUARD_METAL, ring_top)

    # VSS: the sources of both rows up to one met3 plate over both rows and their shared bar,
    # met4 over it, and the plate out to the trunk beyond the ring's right side
    m1_finger = CURRENT_MA["M1"] / m1_fingers
    sources = []
    for m1 in (m1b, m1a):
        for i in columns(m1, 0):
            x = m1["columns"][i]
            half = max(0.15, m1["widths"][i] / 2 - 0.035)
            column = m1_finger * m1["fingers"][i]
            vias = d.cuts("via", x - half, m1["bottom"], x + half, m1["top"], (0.055, 0.1))
            d.box("met2", x - half, m1["bottom"], x + half, m1["top"])
            vias2 = d.cuts("via2", x - half, m1["bottom"], x + half, m1["top"], (0.05, 0.085))
            d.column("VSS", "M1 column", column, {"mcon": m1["mcons"][i], "via": vias, "via2": vias2},
                     {"met1": m1["met1"][i], "met2": 2 * half})
            sources.append((x, column))
    trunk = (gain_right + 1.3, gain_right + 1.3 + TRUNK)
    plate = (m1b["left"] - 0.2, m1b["bottom"] - 0.1, trunk[1], m1a["top"] + 0.065)
    d1_link = (m1b["left"] + 0.3, m1b["left"] + 0.3 + D1_LINK)
    top_plate = (d1_link[1] + 0.5, plate[1], trunk[1], plate[3])
    d.box("met3", *plate)
    d.box("met4", *top_plate)
    # Magic merges a via3 field at the least spacing into one contact, which joins the two
    # plates at a single node of the resistance extraction, so these cuts stand 1 um apart.
    # The via fields of RFIN's frame are spaced out for the same reason.
    d.cuts("via3", top_plate[0], top_plate[1], m1b["right"], top_plate[3], (0.1, 0.1), 1.0)
    d.label("met4", "VSS", centre, (m1b["top"] + m1a["bottom"]) / 2)
    d.pin("VSS", "met4", top_plate[0], top_plate[1], m1b["right"], top_plate[3], "INOUT", "GROUND")
    lateral(d, "VSS", "source plate", ["met3", "met4"], plate[3] - plate[1],
            sources + [(trunk[0], -CURRENT_MA["M1"])])

    # the trunk down to the lower edge, met4 only above FS, which crosses it
    fs_top = 3.3
    cuts = d.stack("met2", "met4", trunk[0], fs_top + 0.45, trunk[1], plate[3])
    d.stack("met2", "met3", trunk[0], 0, trunk[1], fs_top + 0.45)
    d.wire("VSS", "trunk", ["met2", "met3", "met4"], TRUNK, CURRENT_MA["M1"])
    d.wire("VSS", "trunk under FS", ["met2", "met3"], TRUNK, CURRENT_MA["M1"])
    met4_share = (1 / SHEET["met4"]) / sum(1 / SHEET[layer] for layer in ("met2", "met3", "met4"))
    d.through("VSS", "trunk's met4 down to met3", "via3", cuts["via3"], CURRENT_MA["M1"] * met4_share)
    d.pin("VSS", "met3", trunk[0], 0, trunk[1], 1.0, "INOUT", "GROUND")

    # the guard ring meets VSS at one point only, a met1 tab from its right side to the trunk
    # level with M1's rows
    tab = (ring_inner_right, plate[1], trunk[0] + 1.0, plate[1] + 1.0)
    d.box("met1", *tab)
    d.cuts("via", trunk[0], tab[1], tab[2], tab[3])

    # RFIN: the frame's centre joiner and its shared strap carry met2, and the neck leaves the
    # lower strap's centre on met2, across D1, M4 and OUT, to RFB's upper head. The pin stays at
    # the neck's upper end, because a way out to the cell's edge puts the neck in series with
    # the input.
    joiner = m1b["joiners"][1]
    d.box("met2", joiner[0], m1b["strap_bottom"][0], joiner[1], m1a["strap_top"][1])
    d.cuts("via", joiner[0], m1b["strap_bottom"][0], joiner[1], m1a["strap_top"][1], None, 0.2)
    shared = (m1b["outer"][0] + SIDE + 0.3, m1b["strap_top"][0], m1b["outer"][1], m1b["strap_top"][1])
    d.box("met2", *shared)
    d.cuts("via", shared[0], shared[1], joiner[0] - 0.1, shared[3], None, 0.2)
    d.cuts("via", joiner[1] + 0.1, shared[1], shared[2], shared[3], None, 0.2)
    rfb_left = centre - rfb_width / 2 - (rfb_width + 0.8)
    rfb, rfb_dummies, rfb_right = resistor_bank(d, rfb_left, rfb_bottom, rfb_width, rfb_length, rfb_strips)
    for box in rfb_dummies:
        d.box("met1", box[0], 0.2, box[2], box[3])
        d.stack("met1", "met3", box[0], 0.2, box[2], RAIL)
    head = rfb[0][1]
    neck = (centre - NECK / 2, centre + NECK / 2)
    gap = (neck[0] - 0.3, neck[1] + 0.3)
    d.box("met2", *head)
    d.cuts("via", *head)
    d.box("met2", neck[0], head[1], neck[1], m1b["strap_bottom"][1])
    d.label("met2", "RFIN", centre, sum(m1b["strap_bottom"]) / 2)
    d.pin("RFIN", "met2", neck[0], m1b["strap_bottom"][0], neck[1], m1b["strap_bottom"][1], "INPUT", "SIGNAL")

    # D1: each row's drains out to its band, with the half of M4 beyond it, and the two bands
    # joined at the left end on met4
    m4_finger = CURRENT_MA["M4"] / m4_fingers
    mp_finger = CURRENT_MA["MP"] / mp["nf"]
    for i in columns(m1b, 1):
        d.column_met2(m1b, i, d1_low[0] + 0.2, REACH, "D1", m1_finger)
    for i in columns(m1a, 1):
        d.column_met2(m1a, i, d1_high[1] - 0.2, REACH, "D1", m1_finger)
    for i in columns(m4b, 0):
        d.column_met2(m4b, i, d1_low[0] + 0.2, REACH, "D1", m4_finger)
    for i in columns(m4a, 0):
        d.column_met2(m4a, i, d1_high[0] + 0.2, REACH, "D1", m4_finger)
    for i in columns(mp, 1):
        d.column_met2(mp, i, d1_high[0] + 0.2, net="D1", current=mp_finger, half=MP_METAL)
    band(d, inner + SIDE + 0.3, ring_inner_right - 0.3, *d1_low, gap)
    band(d, inner + SIDE + 0.3, ring_inner_right - 0.3, *d1_high)
    low_cuts = d.stack("met3", "met4", d1_link[0], d1_low[0], d1_link[1], d1_low[1])
    high_cuts = d.stack("met3", "met4", d1_link[0], d1_high[0], d1_link[1], d1_high[1])
    d.box("met4", d1_link[0], d1_low[0], d1_link[1], d1_high[1])
    into_low = column_currents(m4b, 0, CURRENT_MA["M4"]) + column_currents(m1b, 1, CURRENT_MA["M1"], -1)
    link_current = -sum(current for _, current in into_low)
    band_density(d, "D1", "lower D1 band", *d1_low, into_low + [(d1_link[0], link_current)], gap)
    band_density(d, "D1", "upper D1 band", *d1_high,
                 column_currents(m4a, 0, CURRENT_MA["M4"]) + column_currents(mp, 1, CURRENT_MA["MP"])
                 + column_currents(m1a, 1, CURRENT_MA["M1"], -1) + [(d1_link[0], -link_current)])
    d.wire("D1", "link", ["met4"], D1_LINK, link_current)
    d.through("D1", "link", "via3", min(low_cuts["via3"], high_cuts["via3"]), link_current)

    # MP sources to a met2 bar over the n-well ring's top side, then up on met3
    mp_bar = (mp_ring[3] - RING - 0.3, mp_ring[3] + 0.36)
    for i in columns(mp, 0):
        d.column_met2(mp, i, mp_bar[0] + 0.2, net="VDD", current=mp_finger, half=MP_METAL)
    d.box("met2", mp_ring[0], mp_bar[0], mp_ring[2], mp_bar[1])
    d.cuts("via", mp_ring[0], mp_ring[3] - RING, mp_ring[2], mp_ring[3], (0.1, 0.085))
    count = d.cuts("via2", mp_ring[0], mp_bar[0], mp_ring[2], mp_bar[1])
    d.through("VDD", "MP sources to the strap", "via2", count, CURRENT_MA["MP"])

    # OUT: the drains of each half of M4 out to a band beyond the ring, the bands joined on met4
    # at the left, RL on the upper band over the middle of M4, met4 up beside the last strip.
    # Both bands carry met4 too from the link, the upper one as far as RL, because there the
    # lower half's current and that of the upper half's left end add up.
    out_high = (ring_top + 0.3, ring_top + 0.3 + OUT_BAND)
    out_left = -0.8 - OUT_LINK
    for i in columns(m4b, 1):
        d.column_met2(m4b, i, out_low[1] - 0.2, REACH, "OUT", m4_finger)
    for i in columns(m4a, 1):
        d.column_met2(m4a, i, out_high[0] + 0.2, REACH, "OUT", m4_finger)
    band(d, out_left, m4b["outer"][1], *out_low, gap)
    band(d, out_left, m4a["outer"][1], *out_high)
    low_end = round(out_left + (m4b["outer"][1] - out_left) / 3, 1)
    low_cuts = d.stack("met3", "met4", out_left, out_low[0], low_end, out_low[1])
    d.box("met4", out_left, out_low[0], out_left + OUT_LINK, out_high[1])
    rl_width, rl_length, rl_strips = sizes["RL"]
    rl_left = (m4a["outer"][0] + m4a["outer"][1]) / 2 - ((rl_strips + 2) * (rl_width + 0.8) - 0.8) / 2
    rl, rl_dummies, _ = resistor_bank(d, rl_left, out_high[0] + 0.5, rl_width, rl_length, rl_strips)
    rl_strip = CURRENT_MA["M4"] / rl_strips
    heads = []
    for strip in rl:
        box = strip[0]
        count = d.cuts("via", box[0], max(box[1], out_high[0]), box[2], min(box[3], out_high[1]))
        d.through("OUT", "RL strip to the band", "via", count, rl_strip)
        heads.append((middle(box)[0], rl_strip))
    high_cuts = d.stack("met3", "met4", out_left, out_high[0], rl[0][0][0], out_high[1])
    for box in rl_dummies:
        d.box("met1", box[0], ring_top - RING, box[2], box[1] + 0.5)
    out_riser = (rl[-1][0][2] + 0.5, rl[-1][0][2] + 2.5)
    d.stack("met3", "met4", out_riser[0], out_high[0], out_riser[1], out_high[1])
    into_low = column_currents(m4b, 1, CURRENT_MA["M4"], -1)
    link_current = -sum(current for _, current in into_low)
    lateral(d, "OUT", "lower OUT band", ["met2", "met3", "met4"], OUT_BAND, into_low + [(out_left, link_current)])
    d.wire("OUT", "lower OUT band where its met4 ends", ["met2", "met3"], OUT_BAND,
           link_current + sum(current for x, current in into_low if x < low_end))
    d.wire("OUT", "lower OUT band over the RFIN crossing", ["met3"], OUT_BAND,
           link_current + sum(current for x, current in into_low if x < gap[0]))
    upper = heads + column_currents(m4a, 1, CURRENT_MA["M4"], -1) + [(out_left, -link_current)]
    left_of_rl = [item for item in upper if item[0] < rl[0][0][0]]
    d.wire("OUT", "upper OUT band left of RL", ["met2", "met3", "met4"], OUT_BAND,
           sum(current for _, current in left_of_rl))
    d.wire("OUT", "upper OUT band right of RL", ["met2", "met3"], OUT_BAND,
           sum(current for x, current in upper if x > rl[-1][0][2]))
    d.wire("OUT", "link", ["met4"], OUT_LINK, link_current)
    d.through("OUT", "link", "via3", min(low_cuts["via3"], high_cuts["via3"]), link_current)

    # VCAS: the two halves' frames joined on met2 at the left, and out under the OUT link to
    # the left edge, where both halves are nearest
    link = (m4b["outer"][0], m4b["outer"][0] + SIDE)
    d.box("met2", link[0], m4b["strap_bottom"][0], link[1], m4a["strap_top"][1])
    d.cuts("via", link[0], m4b["strap_bottom"][0], link[1], m4b["strap_top"][1], (0.1, 0.1))
    d.cuts("via", link[0], m4a["strap_bottom"][0], link[1], m4a["strap_top"][1], (0.1, 0.1))
    vcas = m4b["strap_top"]
    d.box("met2", out_left, vcas[0], link[1], vcas[1])
    d.pin("VCAS", "met2", out_left, vcas[0], out_left + 1.0, vcas[1], "INPUT", "SIGNAL")
    d.label("met2", "VCAS", out_left + 0.5, sum(vcas) / 2)

    # VBP: the right joiner of MP's frame out over the ring's right side and down past the trunk
    vbp = (trunk[1] + 0.4, trunk[1] + 0.4 + BLEED_RISER)
    joiner = (mp["outer"][1] - SIDE, mp["strap_bottom"][0], mp["outer"][1], mp["strap_bottom"][0] + 1.0)
    d.cuts("via", *joiner, (0.1, 0.1))
    d.box("met2", joiner[0], joiner[1], vbp[1], joiner[3])
    d.box("met2", vbp[0], 0, vbp[1], joiner[3])
    d.stack("met2", "met3", vbp[0], 2.4, vbp[1], joiner[3])
    d.stack("met2", "met3", joiner[0] + SIDE + 0.3, joiner[1], vbp[0] - 0.1, joiner[3])
    d.box("met3", vbp[0] - 0.1, joiner[1], vbp[1], joiner[3])
    d.pin("VBP", "met2", vbp[0], 0, vbp[1], 1.0, "INPUT", "SIGNAL")
    d.label("met2", "VBP", sum(vbp) / 2, 0.5)

    # feedback and buffer columns
    vg2b = (vbp[1] + 0.4, vbp[1] + 0.4 + RISER)
    rb_x = vg2b[1] + 0.4
    fb_left = rb_x + 1.6
    fb = follower_column(d, fb_left, sizes["M3"], sizes["M2"], ("M3", "M2"), "FS", CURRENT_MA["M3"], CURRENT_MA["M2"])
    rbb_x = fb["right"] + 3.0
    buf_left = max(rbb_x + 2.5, fb["well"][2] + 6.6 - 0.3)
    buf = follower_column(d, buf_left, sizes["MS"], sizes["MB"], ("MS", "MB"), "RFOUT", CURRENT_MA["MS"],
                          CURRENT_MA["MB"])
    right = max(buf["right"], buf_left + sizes["CB"][0] + 0.5)
    for column, name in ((fb, "VTAIL"), (buf, "VSINK")):
        x1, x2 = frame_pin(d, column["sink"], 0)
        d.pin(name, "met4", x1, 0, x2, 1.0, "INPUT", "SIGNAL")
        d.label("met4", name, (x1 + x2) / 2, 0.5)
    d.stack("met2", "met3", right - 1.5, buf["mid"][0], right, buf["mid"][1])
    d.pin("RFOUT", "met3", right - 1.5, buf["mid"][0], right, buf["mid"][1], "OUTPUT", "SIGNAL")
    d.label("met3", "RFOUT", right - 0.75, sum(buf["mid"]) / 2)

    # FS: the lower head of RFB up to met4, along under the gain ring and up to the feedback bus
    head = rfb[0][0]
    d.stack("met1", "met4", *head)
    d.box("met4", head[0], head[1], fb_left + 2.0, fs_top)
    d.box("met4", fb_left, head[1], fb_left + 2.0, fb["mid"][1])
    d.stack("met2", "met4", fb_left, fb["mid"][0], fb_left + 2.0, fb["mid"][1])

    # RB beside the follower well, VG2B from its lower head down to the lower edge
    rb_width, rb_length, _ = sizes["RB"]
    rb = d.resistor(rb_x, m4b["strap_bottom"][0], rb_width, rb_length)
    pad = (vg2b[0], rb[0][1], rb[0][2], rb[0][3])
    d.box("met1", *pad)
    d.cuts("via", vg2b[0], pad[1], vg2b[1], pad[3], (0.1, 0.1))
    d.box("met2", vg2b[0], 0, vg2b[1], pad[3])
    d.pin("VG2B", "met2", vg2b[0], 0, vg2b[1], 1.0, "INPUT", "SIGNAL")
    d.label("met2", "VG2B", sum(vg2b) / 2, 0.5)

    # RBB between the two columns, VBB from its lower head down to the lower edge on met4
    rbb_width, rbb_length, _ = sizes["RBB"]
    rbb = d.resistor(rbb_x, 3.0, rbb_width, rbb_length)
    vbb = (rbb_x - 1.2, rbb_x - 0.2)
    d.box("met1", vbb[0], rbb[0][1], rbb[0][2], rbb[0][3])
    d.stack("met1", "met4", vbb[0], rbb[0][1], vbb[1], rbb[0][3])
    d.box("met4", vbb[0], 0, vbb[1], rbb[0][3])
    d.pin("VBB", "met4", vbb[0], 0, vbb[1], 1.0, "INPUT", "SIGNAL")
    d.label("met4", "VBB", sum(vbb) / 2, 0.5)

    # VSS rail under RFB and the two columns, joined to the trunk
    d.box("met3", rfb_left - 0.6, 0, trunk[0], RAIL)
    d.box("met3", trunk[1], 0, right, 1.8)
    d.pin("VSS", "met3", right - 1.5, 0, right, 1.8, "INOUT", "GROUND")
    d.wire("VSS", "rail under the columns", ["met2", "met3"], 1.8, CURRENT_MA["M3"] + CURRENT_MA["MS"])

    # VDD strap on met3 and met4 across the cell above the tallest part, open on met4 where OUT
    # rises to the coupling capacitors
    rail = max(rl[0][1][3], rb[1][3], rbb[1][3], fb["well"][3] + 0.4, buf["well"][3] + 0.4) + 0.6
    rail = (rail, rail + VDD_STRAP)
    d.box("met3", out_left, rail[0], right, rail[1])
    for x1, x2 in ((out_left, out_riser[0] - 0.4), (out_riser[1] + 0.4, right)):
        d.box("met4", x1, rail[0], x2, rail[1])
        d.cuts("via3", x1, rail[0], x2, rail[1], (0.1, 0.1), 1.0)
    d.pin("VDD", "met4", right - 1.5, rail[0], right, rail[1], "INOUT", "POWER")
    d.pin("VDD", "met4", out_left, rail[0], out_left + 1.5, rail[1], "INOUT", "POWER")
    d.label("met3", "VDD", right - 1.0, sum(rail) / 2)
    supply = []
    for strip in rl:
        box = strip[1]
        vias = d.cuts("via", *box)
        d.box("met2", box[0], box[1], box[2], rail[0] + 1.0)
        vias2 = d.cuts("via2", box[0], rail[0], box[2], rail[0] + 1.0)
        d.through("VDD", "RL strip to the strap", "via", vias, rl_strip)
        d.through("VDD", "RL strip to the strap", "via2", vias2, rl_strip)
        d.wire("VDD", "RL strip to the strap", ["met2"], box[2] - box[0], rl_strip)
        supply.append((middle(box)[0], -rl_strip))
    d.box("met3", mp_ring[0], mp_bar[0], mp_ring[2], rail[0])
    supply.append(((mp_ring[0] + mp_ring[2]) / 2, -CURRENT_MA["MP"]))
    for column in (fb, buf):
        supply.append((follower_drains(d, column, rail[0]), -column["current"]))
    drawn = sum(current for _, current in supply)
    for end, place in ((out_left, "from its left end"), (right, "from its right end")):
        d.wire("VDD", "strap over the OUT riser " + place, ["met3"], VDD_STRAP,
               sum(current for x, current in supply if (x < out_riser[0]) == (end == right)))
        lateral(d, "VDD", "strap " + place, ["met3", "met4"], VDD_STRAP, supply + [(end, -drawn)])

    # follower gates up to the MIM bottom plates, the bias resistors' upper heads on the way
    mims = rail[1] + 2.5
    for column, resistor, cap in ((fb, rb, "CC"), (buf, rbb, "CB")):
        riser = gate_riser(d, column["follower"], rail[1] + 1.2)
        head = resistor[1]
        d.box("met1", head[0], head[1], head[2] + 1.0, head[3])
        d.cuts("via", head[2] + 0.2, head[1], head[2] + 1.0, head[1] + 0.8)
        d.box("met2", head[2] + 0.2, head[1], riser[2], head[1] + 0.8)
        width, length = sizes[cap]
        left = column["ring"][0]
        d.mim(left, mims, width, length)
        d.box("met3", riser[0], rail[1] + 0.5, riser[2], mims)
        d.cuts("via2", riser[0], rail[1] + 0.5, riser[2], rail[1] + 1.2)
        # OUT to the top plate through a tab over the capm edge
        d.box("met4", left + width / 2 - 2.0, mims + length - 1.0, left + width / 2 + 2.0, mims + length + 2.0)

    # OUT on met4 from the gain band up and over both top plates
    d.box("met4", out_riser[0], out_high[0], out_riser[1], mims + sizes["CC"][1] + 2.0)
    d.box("met4", out_riser[0], mims + sizes["CC"][1] + 1.0, right, mims + sizes["CC"][1] + 3.0)
    return d


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else GDS
    try:
        sizes = read_sizes()
    except (OSError, SizeError) as error:
        sys.exit(f"lna_core: {error}")
    drawing = draw(sizes)

    # current density at code 31 of the hottest corner, the worst of each net
    worst = {}
    for net, place, layer, fraction in drawing.density:
        if net not in worst or fraction > worst[net][2]:
            worst[net] = (place, layer, fraction)
    print("current density against the kit's average limit at 90 C, at code 31 and 85 C")
    print(f"{'net':8} {'fraction':>8}  where")
    for net, (place, layer, fraction) in sorted(worst.items()):
        print(f"{net:8} {fraction:8.2f}  {place}, {layer}")
    over = [net for net, (_, _, fraction) in worst.items() if fraction > DENSITY_BOUND]
    if over:
        sys.exit(f"lna_core: {', '.join(sorted(over))} above {DENSITY_BOUND} of the limit")

    drawing.finish()
    drawing.write(path)
    drawing.lef(os.path.splitext(path)[0] + ".lef")


if __name__ == "__main__":
    main()
