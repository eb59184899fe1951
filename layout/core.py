# Comparator core layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
LABEL = 25

SLICE_WIDTH = 16.0
GROUP_GAP = 0.4
TRACK_PITCH = 0.45
RISER_PITCH = 0.47
RISER_START = 0.48
LOGIC_PITCH = 0.42
GATE_DROP = 0.5
WELL_GAP = 3.4
BUS_PITCH = 0.9
GRID = 0.005
CUT = 0.19
HALF = CUT / 2


# Device list
# A group is one PCell: kind, finger width, length, the nets of its source/drain strips
# from left to right and the net of each gate. Fingers of one schematic device that sit in
# different groups are joined by the wiring, and LVS merges them back.
def group(kind, w, l, sd, gates, centre=False, strips="up", pads="down"):
    # strips and pads say on which side the group's strips and gates meet their channel
    assert len(sd) == len(gates) + 1
    return {"kind": kind, "w": w, "l": l, "sd": sd, "gates": gates, "centre": centre, "strips": strips, "pads": pads}


def ab_pair(kind, w, l, side_a, side_b, centre=(), **sides):
    # cross-coupled pair in the order A B B A B A A B, four fingers a device: one centroid for
    # both, and the mirror image of the row swaps A and B, so each side's wiring is the other's
    # reflection
    (tail_a, out_a, gate_a), (tail_b, out_b, gate_b) = side_a, side_b
    return [
        group(kind, w, l, [tail_a, out_a], [gate_a], **sides),
        group(kind, w, l, [out_b, tail_b, out_b], [gate_b, gate_b], **sides),
        group(kind, w, l, [out_a, tail_a], [gate_a], **sides),
        *centre,
        group(kind, w, l, [tail_b, out_b], [gate_b], **sides),
        group(kind, w, l, [out_a, tail_a, out_a], [gate_a, gate_a], **sides),
        group(kind, w, l, [out_b, tail_b], [gate_b], **sides),
    ]


def quad_row(kind, w, tail, left, right, gates, flip=False):
    # One row of a quad: a dummy at each end, tied to the tail on all terminals. The two rows
    # of a quad face each other with their strips, so each row's gates meet the channel on
    # its outer side, and INP's track is the nearer one in one of them and INN's in the other.
    sides = {"strips": "down", "pads": "up"} if flip else {}
    return group(kind, w, 2.0, [tail, tail, left, tail, right, tail, tail], [tail, *gates, tail], **sides)


# Bands from the bottom up: ("tap", net, kind) or ("mos", name, [groups]); "well" names the
# n-well a band sits in. The two cross-coupled pairs face each other across the edge of the NW
# strip, with the quads outboard of them, so OA and OB stay short. The devices on OA and OB sit
# at the centre of their bands, mirrored about the slice centre, and the VDD-body devices on
# them take the band below the NMOS pair, far enough from the NW strip for the kit's well
# spacing. The SR stage, keepers and buffers sit in the two bands below them.
LATCH = [
    ("tap", "VSS", "ptap1"),
    ("mos", "ntail", [group("nmos", 0.3, 0.13, ["VSS", "NT"] * 4 + ["VSS"], ["STBD"] * 8)]),
    ("mos", "nquad2", [quad_row("nmos", 0.2, "NT", "NB", "NA", ["RP", "INN", "INP", "RN"])]),
    ("mos", "nquad1", [quad_row("nmos", 0.2, "NT", "NA", "NB", ["RN", "INP", "INN", "RP"], flip=True)]),
    ("mos", "nlogic", [
        group("nmos", 0.3, 0.13, ["STBB", "VSS", "STBD"], ["STB", "STBB"]),
        group("nmos", 0.15, 0.13, ["DA", "VSS", "DB"], ["STBB", "STBB"]),
        group("nmos", 0.3, 0.13, ["SB", "SM", "VSS", "RM", "S"], ["DA", "STBD", "STBD", "DB"]),
        group("nmos", 0.15, 0.5, ["S", "VSS", "SB"], ["SB", "S"]),
        group("nmos", 0.3, 0.13, ["Q", "VSS", "QB"], ["SB", "S"]),
    ]),
    ("mos", "plogic", [
        group("ntap1", 1.0, 0.6, ["VDD"], []),
        group("pmos", 0.6, 0.13, ["STBB", "VDD", "STBD"], ["STB", "STBB"]),
        group("pmos", 0.15, 0.5, ["S", "VDD", "SB"], ["SB", "S"]),
        group("pmos", 0.6, 0.13, ["Q", "VDD", "QB"], ["SB", "S"]),
    ], "VDD"),
    ("tap", "VSS", "ptap1"),
    ("mos", "psense", [
        group("pmos", 0.15, 0.13, ["DA", "HA"], ["OA"], strips="down", pads="up"),
        group("pmos", 0.3, 0.13, ["OA", "OB"], ["STBD"], centre=True),
        group("pmos", 0.15, 0.13, ["HB", "DB"], ["OB"], strips="down", pads="up"),
        group("pmos", 0.3, 0.13, ["HA", "VDD", "HB"], ["STBB", "STBB"], strips="down", pads="up"),
        group("ntap1", 1.0, 0.6, ["VDD"], []),
    ], "VDD"),
    ("mos", "ncross", ab_pair("nmos", 0.15, 0.5, ("NA", "OA", "OB"), ("NB", "OB", "OA"), [
        group("nmos", 0.3, 0.13, ["DA", "VSS"], ["OA"], strips="down", pads="up"),
        group("nmos", 0.3, 0.13, ["OA", "OB"], ["STBB"]),
        group("nmos", 0.3, 0.13, ["VSS", "DB"], ["OB"], strips="down", pads="up"),
    ], pads="up")),
    ("mos", "pcross", ab_pair("pmos", 0.8, 0.5, ("PA", "OA", "OB"), ("PB", "OB", "OA"), strips="down"), "NW"),
    ("tap", "NW", "ntap1", "NW"),
    ("mos", "pquad1", [quad_row("pmos", 1.05, "PT", "PA", "PB", ["RN", "INP", "INN", "RP"])], "NW"),
    ("mos", "pquad2", [quad_row("pmos", 1.05, "PT", "PB", "PA", ["RP", "INN", "INP", "RN"], flip=True)], "NW"),
    ("tap", "NW", "ntap1", "NW"),
    ("mos", "ptail", [group("pmos", 0.5, 0.13, ["VDD", "PT"] * 4 + ["VDD"], ["STBB"] * 8)], "VDD"),
    ("tap", "VDD", "ntap1", "VDD"),
]

# The replica follows the latch's bands, so its devices see the same wells and neighbours.
REPLICA = [
    ("tap", "VSS", "ptap1"),
    ("mos", "ntail", [group("nmos", 0.3, 0.13, ["VSS", "NT"], ["EN"])]),
    ("mos", "nquad2", []),
    ("mos", "nquad1", [group("nmos", 0.2, 2.0, ["NT", "NT", "NA", "NA"], ["NT", "VMID", "NA"])]),
    ("mos", "nlogic", [group("nmos", 0.15, 0.13, ["ENB", "VSS", "X"], ["EN", "ENB"])]),
    ("mos", "plogic", [group("ntap1", 1.0, 0.6, ["VDD"], []), group("pmos", 0.3, 0.13, ["ENB", "VDD"], ["EN"])], "VDD"),
    ("tap", "VSS", "ptap1"),
    ("mos", "psense", [group("ntap1", 1.0, 0.6, ["VDD"], [])], "VDD"),
    ("mos", "ncross", [group("nmos", 0.15, 0.5, ["NA", "X"], ["X"], pads="up")]),
    ("mos", "pcross", [group("pmos", 0.8, 0.5, ["PA", "X"], ["X"], strips="down")], "NW"),
    ("tap", "NW", "ntap1", "NW"),
    ("mos", "pquad1", [group("pmos", 1.05, 2.0, ["PT", "PT", "PA", "PA"], ["PT", "VMID", "PA"])], "NW"),
    ("mos", "pquad2", [], "NW"),
    ("tap", "NW", "ntap1", "NW"),
    ("mos", "ptail", [group("pmos", 0.5, 0.13, ["VDD", "PT"], ["ENB"])], "VDD"),
    ("tap", "VDD", "ntap1", "VDD"),
]

# The logic bands stand at the right edge of the slice, below the risers of S, SB, Q and QB.
RIGHT_ALIGNED = {"nlogic", "plogic"}

# Well ties inside a band keep this much more room to the devices beside them.
TIES = {"ntap1", "ptap1"}
TIE_GAP = 0.3

# Bus on Metal5 over the slices, from the top down; the inputs run between two VSS shields.
BUS = ["VDD", "NW", "T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "VSS", None, "INP", None, None, "INN", None, "VSS.2"]
WIDE = {"VDD": 0.6, "VSS": 0.6, "VSS.2": 0.6, "NW": 0.6}

# Risers on Metal4, in slice order from the left; the first ones reach the bus. INP and INN
# sit between the two supplies, two free places apart. The two sides of the latch mirror each other about a second
# VSS riser between OA and OB at the slice centre, so every side-A net has the same neighbours
# and length as its side-B twin. A name with a suffix is one more riser of its net.
LATCH_RISERS = ["VSS", None, "INP", None, None, "INN", None, "VDD", "RP", "STB", "RN", None,
                "DA", "PA", "NA", "OA", "VSS.2", "OB", "NB", "PB", "DB", None,
                "STBB", None, "STBD", "PT", "NT", "Q", "S", None, "SB", "QB", "NW"]
# The logic risers right of DB's free place stand closer, to leave two free places between INP
# and INN.
LOGIC_RISERS = 22

# Tracks in a channel section, bottom up: shared nets first, then the two sides mirrored
# about OA and OB, and RP, INP, INN, RN in that order, so INP and INN lie side by side.
TRACK_ORDER = ["VSS", "VDD", "NW", "STB", "STBB", "STBD", "PT", "NT", "EN", "ENB", "VMID", "X",
               "Q", "S", "SM", "DA", "HA", "PA", "NA", "RP", "INP", "OA", "OB", "INN", "RN",
               "NB", "PB", "HB", "DB", "RM", "SB", "QB"]

# The replica leaves the strobe riser's place empty, where the tree's spare branch ends.
REPLICA_RISERS = ["VDD", "VSS", "VMID", "EN", "X", "NW", "ENB", "PT", "NT", None, "PA", "NA"]

# nets on the Metal5 bus, risers that run the slice's full height, and risers that end in a pin
ON_BUS = {"VDD", "VSS", "INP", "INN", "NW"}
FULL_HEIGHT = {"VDD", "VSS", "NW"}
PINNED = {"Q", "STB", "X", "VMID", "EN"}
# Tracks of these pairs keep one free track between them, against their coupling.
APART = {("OA", "OB"), ("NA", "NB"), ("PA", "PB"), ("INP", "INN"), ("PT", "PA"), ("NT", "NA"),
         ("STBB", "STBD"), ("S", "SB"), ("SB", "S")}
# The outputs and source nodes get a free track on each side, which cuts their coupling and
# gives both sides the same neighbours.
SHIELDED = {"OA", "OB", "NA", "NB"}
# free rows between OB's lower track and the next one, found by extraction
OB_CLEARANCE = 2
# nets that never share a track row
ALONE = {"OA", "OB", "NA", "NB", "PA", "PB", "DA", "DB", "INP", "INN", "RP", "RN", "S", "SB"}


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYER[layer])
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        self.cell.shapes(index).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        number = LAYER[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x, y, rotate=False):
        trans = db.DCplxTrans(1, 90 if rotate else 0, False, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def pcell(layout, kind, w, l, fingers):
    params = {"w": f"{round(w * fingers, 3)}u", "l": f"{l}u", "ng": fingers}
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"layout: no PCell {kind} in SG13_dev")
    return cell


def shapes_of(layout, cell, layer):
    boxes = {tuple(round(v, 3) for v in (s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top))
             for s in cell.each_shape(layout.layer(*LAYER[layer])) if s.is_box()}
    return sorted(boxes)


class Slice:
    """One slice: its bands stacked with a wiring channel between each pair."""

    def __init__(self, layout, name, bands, risers):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.bands = bands
        self.risers = {net: x for net, x in zip(risers, riser_places(len(risers))) if net}
        self.bands_measured = self.measure()

    def sizes(self):
        # tracks each channel needs, so that every slice can share one set of band heights
        return [c["rows"] for c in self.plan([(0, 0)] * (len(self.bands) + 1))[1]]

    # strips and gates of every band, before anything is placed
    def measure(self):
        measured = []
        for band in self.bands:
            if band[0] == "tap":
                measured.append({"tap": band, "height": 1.0, "well": band[3] if len(band) > 3 else None})
                continue
            _, name, groups, *well = band
            x, parts, height = 0.6, [], 0.0
            for item in groups:
                tie = item["kind"] in TIES
                if tie:
                    x += TIE_GAP
                    cell = self.layout.create_cell(item["kind"], "SG13_dev", {"w": f"{item['w']}u", "l": f"{item['l']}u"})
                else:
                    cell = pcell(self.layout, item["kind"], item["w"], item["l"], len(item["gates"]))
                metal = shapes_of(self.layout, cell, "Metal1")
                poly = shapes_of(self.layout, cell, "GatPoly")
                activ = shapes_of(self.layout, cell, "Activ")
                strips = sorted({(m[0], m[2]): m for m in metal}.values())

                # A finger the PCell left without contacts would leave a strip unwired.
                if len(strips) != len(item["sd"]) or len(poly) != len(item["gates"]):
                    raise SystemExit(f"layout: {item['kind']} {item['w']}/{item['l']} in band {name} drew "
                                     f"{len(strips)} strips and {len(poly)} gates")
                left = min(a[0] for a in activ)
                right = max(a[2] for a in activ)
                top = max(a[3] for a in activ)
                parts.append({"cell": cell, "x": x - left, "item": item, "strips": strips, "poly": poly,
                              "left": x, "right": x + right - left, "top": top})
                height = max(height, top)
                x += right - left + GROUP_GAP + (TIE_GAP if tie else 0.0)
            # centre the band, or its middle group, in the slice
            used = x - GROUP_GAP - 0.6
            shift = snap((SLICE_WIDTH - used) / 2 - 0.6)
            for part in parts:
                if part["item"]["centre"]:
                    shift = snap(SLICE_WIDTH / 2 - (part["left"] + part["right"]) / 2)
            if name in RIGHT_ALIGNED and parts:
                shift = snap(SLICE_WIDTH - 0.45 - parts[-1]["right"])
            if parts and (parts[0]["left"] + shift < 0.4 or parts[-1]["right"] + shift > SLICE_WIDTH - 0.4):
                raise SystemExit(f"layout: band {name} of {self.cell.name} is {used:.2f} um wide")
            for part in parts:
                part["x"] += shift
                part["left"] += shift
                part["right"] += shift
            sides = {part["item"]["pads"] for part in parts if part["item"]["gates"]}
            measured.append({"name": name, "parts": parts, "height": height, "well": well[0] if well else None,
                             "sides": sides})
        return measured

    def plan(self, sizes):
        bands = [dict(band) for band in self.bands_measured]

        # stack bands and channels; rising terminals are (net, x, y) on strips, falling ones on gate pads
        y = 0.6
        channels = []
        rising = []
        last_well = None
        for band in bands:
            falling = []
            for part in band.get("parts", []):
                falling += [(net, x) for net, x, side in terminals(part) if side == "down"]
            channel = self.channel(y, rising, falling, sizes[len(channels)])
            channels.append(channel)

            # Wells on different nets keep the kit's n-well and buried-layer spacing, also
            # across a band in the substrate between them.
            bottom = channel["end"] + (0.6 if "tap" in band else 0.0)
            if band["well"] and last_well and band["well"] != last_well["well"]:
                delta = max(0.0, last_well["top"] + WELL_GAP - bottom)
                channel["upper"] = {net: ty + delta for net, ty in channel["upper"].items()}
                channel["end"] += delta
            if "tap" in band:
                base = channel["end"] + 0.6
                band["base"], band["bottom"], band["top"] = base, base, base + 1.0
                rising = [(band["tap"][1], x, base + 0.5) for x in tap_points()]
            else:
                # gate pads below the band, above it, or both
                # The gate pads sit on the nearest track row of their channel, each with Via2
                # stacked on Via1, which keeps the many gate drops of the pairs short.
                sides = band["sides"]
                base = channel["end"] + (GATE_DROP if "down" in sides else 0.25)
                band["base"], band["bottom"] = base, channel["end"]
                band["top"] = base + band["height"]
                if "up" in sides:
                    band["top"] = max(band["top"], base + band["height"] + GATE_DROP - 0.85)
                band["pad_y"] = {"down": base - GATE_DROP, "up": base + band["height"] + GATE_DROP}
                band["vias"], channel["falling"], rising = [], [], []
                for part in band["parts"]:
                    item = part["item"]
                    for finger, net in zip(part["poly"], item["gates"]):
                        pad = (net, part["x"] + (finger[0] + finger[2]) / 2, band["pad_y"][item["pads"]])
                        (rising if item["pads"] == "up" else channel["falling"]).append(pad)
                    for strip, net in zip(part["strips"], item["sd"]):
                        sx = part["x"] + (strip[0] + strip[2]) / 2
                        if strip[3] - strip[1] < 0.29:
                            sy = (strip[1] + strip[3]) / 2
                        elif item["strips"] == "up":
                            sy = strip[3] - HALF - 0.05
                        else:
                            sy = strip[1] + HALF + 0.05
                        via = (net, sx, base + sy)
                        band["vias"].append(via)
                        (rising if item["strips"] == "up" else channel["falling"]).append(via)
            band["rising"] = rising
            if band["well"]:
                last_well = band
            y = band["top"] + 0.4
        channels.append(self.channel(y, rising, [], sizes[len(channels)]))
        return bands, channels

    def build(self, sizes):
        bands, channels = self.plan(sizes)
        self.devices_top = channels[-1]["end"] + 0.6
        d = self.draw

        # devices, gate pads and strip vias
        for band in bands:
            base = band["base"]
            if "tap" in band:
                d.place(pcell_tap(self.layout, band["tap"][2]), SLICE_WIDTH - 1.0, base, rotate=True)
                for net, vx, vy in band["rising"]:
                    d.square("Via1", vx, vy, HALF)
                continue
            for part in band["parts"]:
                d.place(part["cell"], part["x"], base)
                up = part["item"]["pads"] == "up"
                gy = band["pad_y"][part["item"]["pads"]]
                for finger in part["poly"]:
                    fx = part["x"] + (finger[0] + finger[2]) / 2
                    end = finger[3] - 0.02 if up else finger[1] + 0.02
                    d.box("GatPoly", part["x"] + finger[0], base + end, part["x"] + finger[2], gy)
                    d.square("GatPoly", fx, gy, 0.15)
                    d.square("Cont", fx, gy, 0.08)
                    d.box("Metal1", fx - 0.15, gy - 0.16, fx + 0.15, gy + 0.16)
                    d.square("Via1", fx, gy, HALF)
            for net, vx, vy in band["vias"]:
                d.box("Metal1", vx - 0.105, vy - 0.225, vx + 0.105, vy + 0.225)
                d.square("Via1", vx, vy, HALF)
            pmos = [part for part in band["parts"] if part["item"]["kind"] == "pmos"]
            if pmos:
                left = pmos[0]["left"] - 0.18
                right = pmos[-1]["right"] + 0.18
                sides = {part["item"]["pads"] for part in pmos if part["item"]["gates"]}
                low = band["pad_y"]["down"] - 0.25 if "down" in sides else base - 0.3
                high = band["pad_y"]["up"] + 0.25 if "up" in sides else base + band["height"] + 0.3
                d.box("pSD", left, low, right, high)

        # wells: one rectangle for each run of bands on one well net, the full slice width so
        # that neighbouring slices merge
        runs = []
        for band in bands:
            if band["well"] and runs and runs[-1][0] == band["well"] and runs[-1][-1] is previous:
                runs[-1].append(band)
            elif band["well"]:
                runs.append([band["well"], band])
            previous = band
        for well, *inside in runs:
            d.box("NWell", 0, inside[0]["bottom"] - 0.4, SLICE_WIDTH, inside[-1]["top"] + 0.4)

        # channels: Metal2 drops onto Metal3 tracks
        tracks = []
        for channel in channels:
            spans = {}
            for net, x, vy in channel["rising"]:
                ty = channel["lower"][net]
                drop(d, x, vy, ty, 1)
                d.square("Via2", x, ty, HALF)
                spans.setdefault((net, ty), []).append(x)
            for net, x, gy in channel["falling"]:
                ty = channel["upper"][net]
                drop(d, x, gy, ty, -1)
                d.square("Via2", x, ty, HALF)
                spans.setdefault((net, ty), []).append(x)
            for (net, ty), xs in spans.items():
                tracks.append([net, ty, min(xs), max(xs)])

        # risers join the tracks of one net
        by_net = {}
        for track in tracks:
            by_net.setdefault(track[0], []).append(track)
        for net, joined in by_net.items():
            if len(joined) > 1 and net not in self.risers:
                raise SystemExit(f"layout: net {net} of {self.cell.name} has {len(joined)} tracks and no riser")
        self.riser_span = {}
        for name, x in self.risers.items():
            joined = by_net.get(name.split(".")[0], [])
            base = name.split(".")[0]
            if not joined or len(joined) < 2 and base not in ON_BUS and base not in PINNED:
                continue
            for track in joined:
                track[2], track[3] = min(track[2], x), max(track[3], x)
                d.square("Via3", x, track[1], HALF)
            self.riser_span[name] = [min(t[1] for t in joined), max(t[1] for t in joined)]
        for net, ty, left, right in tracks:
            if right - left < 0.45:
                middle = (left + right) / 2
                left, right = middle - 0.225, middle + 0.225
            d.box("Metal3", left - 0.15, ty - 0.1, right + 0.15, ty + 0.1)
        self.tracks = tracks
        fingers = sum(len(part["item"]["gates"]) for band in bands for part in band.get("parts", []))
        print(f"layout: {self.cell.name} slice, {fingers} fingers in {len(bands)} bands, "
              f"{len(tracks)} tracks, {len(self.riser_span)} risers, {self.devices_top:.1f} um high")

    def channel(self, y, rising, falling, size):
        # lower tracks take the strips below, upper tracks the gates above
        lower = self.rows([(net, x) for net, x, _ in rising], {"OA": -2, "OB": -1})
        upper = self.rows(falling, {"OA": 1000, "OB": 1001})
        channel = {"lower": {}, "upper": {}, "rising": rising, "falling": [], "rows": (lower[1], upper[1])}
        for net, row in lower[0].items():
            channel["lower"][net] = y + TRACK_PITCH * (row + 1)
        ty = y + TRACK_PITCH * max(size[0], lower[1])
        if size[0] or lower[1]:
            ty += 0.5
        for net, row in upper[0].items():
            channel["upper"][net] = ty + TRACK_PITCH * (row + 1)
        channel["end"] = ty + TRACK_PITCH * max(size[1], upper[1])
        return channel

    def rows(self, terminals, nearest):
        # OA and OB take the rows next to the band, so their many drops stay short. The lower
        # rows count from the band below and the upper ones towards the band above, so OA is
        # nearer in one and OB in the other.
        # Nets take rows in track order. A quiet net may share a row with others whose span,
        # riser included, it does not overlap; the latch's differential nets keep rows of their
        # own, so their neighbours stay mirrored.
        spans = {}
        for net, x in terminals:
            spans.setdefault(net, []).append(x)
            for name, riser in self.risers.items():
                if name.split(".")[0] == net:
                    spans[net].append(riser)
        placed, rows = {}, []
        for net in sorted(spans, key=lambda net: nearest[net] if net in nearest else track_rank(net)):
            low, high = min(spans[net]) - 0.5, max(spans[net]) + 0.5
            previous = rows[-1]["nets"][-1] if rows else None
            free = [index for index, row in enumerate(rows)
                    if net not in ALONE and not row["alone"]
                    and all(high < a or low > b for a, b in row["spans"])]
            if free:
                index = free[0]
            else:
                if rows and ((previous, net) in APART or net in SHIELDED or previous in SHIELDED):
                    rows.append({"nets": [None], "spans": [], "alone": True})
                # OB's lower track keeps more free rows to the source nodes than OA's, which
                # extraction shows to even out OA and OB.
                if previous == "OB" and nearest.get("OB") == -1:
                    rows += [{"nets": [None], "spans": [], "alone": True} for _ in range(OB_CLEARANCE)]
                rows.append({"nets": [], "spans": [], "alone": net in ALONE})
                index = len(rows) - 1
            rows[index]["nets"].append(net)
            rows[index]["spans"].append((low, high))
            placed[net] = index
        return placed, len(rows)

    def finish(self, bus_y, reach, reach_down):
        # risers up to their bus line or to the given height
        d = self.draw
        bottom = min(low for low, _ in self.riser_span.values())
        for name, (low, high) in self.riser_span.items():
            x = self.risers[name]
            net = name.split(".")[0]
            top = high

            # Supplies and NW run the full height, so that the inputs' risers beside them see
            # the same neighbour along their whole length.
            if net in FULL_HEIGHT:
                low = bottom
            for line, line_y in bus_y.items():
                if net in ON_BUS and line.split(".")[0] == net:
                    top = max(top, line_y)
                    d.square("Via4", x, line_y, HALF)
                    d.box("Metal5", x - 0.3, line_y - 0.18, x + 0.3, line_y + 0.18)
            if net in reach:
                top = max(top, reach[net])
            if net in reach_down:
                low = min(low, reach_down[net])
            if top - low < 0.45:
                low, top = (low + top) / 2 - 0.225, (low + top) / 2 + 0.225
            d.box("Metal4", x - 0.1, low - 0.15, x + 0.1, top + 0.15)


def terminals(part):
    # strips and gates of a placed group, with the side each one leaves on
    item = part["item"]
    found = [(net, part["x"] + (finger[0] + finger[2]) / 2, item["pads"])
             for finger, net in zip(part["poly"], item["gates"])]
    found += [(net, part["x"] + (strip[0] + strip[2]) / 2, item["strips"])
              for strip, net in zip(part["strips"], item["sd"])]
    return found


def drop(d, x, y, track, away):
    # A short drop is lengthened to the Metal2 minimum area (M2.d), into its channel and away
    # from the devices.
    low, high = min(y, track) - 0.15, max(y, track) + 0.15
    if high - low < 0.75:
        low, high = (low, low + 0.75) if away > 0 else (high - 0.75, high)
    d.box("Metal2", x - 0.1, low, x + 0.1, high)


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def riser_places(count):
    return [RISER_START + RISER_PITCH * min(index, LOGIC_RISERS - 1)
            + LOGIC_PITCH * max(0, index - LOGIC_RISERS + 1) for index in range(count)]


def snap(value):
    return round(value / GRID) * GRID


def track_rank(net):
    return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)


def tap_points():
    return [1.5, 4.5, 11.5, 14.5]


def pcell_tap(layout, kind):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{SLICE_WIDTH - 2.0}u"})
    if cell is None:
        raise SystemExit(f"layout: no PCell {kind} in SG13_dev")
    return cell


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    print("layout: measuring the latch and replica slices")
    # The second latch slice has the INP and INN risers swapped. Every other latch uses it, so
    # the extra track length of the riser further from the quad falls on both lines alike.
    swapped = [{"INP": "INN", "INN": "INP"}.get(net, net) for net in LATCH_RISERS]
    latch = Slice(layout, "latch", LATCH, LATCH_RISERS)
    mirror = Slice(layout, "latch_swapped", LATCH, swapped)
    replica = Slice(layout, "replica", REPLICA, REPLICA_RISERS)
    pieces = (latch, mirror, replica)

    # one set of band and channel heights for all, so that wells and tap rows line up
    for bands in zip(*(piece.bands_measured for piece in pieces)):
        height = max(band["height"] for band in bands)
        sides = set().union(*(band.get("sides", set()) for band in bands))
        for band in bands:
            band["height"] = height
            if "sides" in band:
                band["sides"] = sides
    sizes = [tuple(max(rows) for rows in zip(*sets)) for sets in zip(*(piece.sizes() for piece in pieces))]
    for piece in pieces:
        piece.build(sizes)
    height = max(piece.devices_top for piece in pieces)

    # bus lines from the top of the slices down
    bus_y = {}
    for index, net in enumerate(BUS):
        if net:
            bus_y[net] = height - 0.6 - BUS_PITCH * index
    # The strobe tree sits below the slices, the replica's pins above them, and Q ends at the
    # top of its riser over the logic bands.
    tops = {"RP": bus_y["T0"], "RN": bus_y["T0"], "X": height - 0.3, "VMID": height - 0.3, "EN": height - 0.3}
    bottoms = {"STB": 0.3}
    for piece in pieces:
        piece.finish(bus_y, tops, bottoms)

    core = layout.create_cell("core")
    d = Drawing(layout, core)
    order = [("latch", 0), ("latch", 1), ("latch", 2), ("replica", None),
             ("latch", 3), ("latch", 4), ("latch", 5), ("latch", 6)]
    width = SLICE_WIDTH * len(order)
    drops = {}
    for slot, (kind, number) in enumerate(order):
        x0 = slot * SLICE_WIDTH
        piece = replica if kind == "replica" else mirror if number % 2 else latch
        d.place(piece.cell, x0, 0)
        if kind == "latch":
            # each latch takes its own pair of taps
            for port, tap in (("RP", number), ("RN", 7 - number)):
                x = x0 + latch.risers[port]
                d.square("Via4", x, bus_y[f"T{tap}"], HALF)
                drops.setdefault(f"T{tap}", []).append(x)
            x = x0 + latch.risers["Q"]
            pin(d, "Metal4", f"Q{number}", x, latch.riser_span["Q"][1])
        else:
            for net in ("X", "VMID", "EN"):
                pin(d, "Metal4", net, x0 + replica.risers[net], height - 0.3)

    # Shared lines run over the whole row, while each tap's line ends at its two latches, to
    # keep the taps' wiring short.
    for net in filter(None, BUS):
        half = WIDE.get(net, 0.36) / 2
        left, right = 0, width
        if net in drops:
            left, right = min(drops[net]) - 0.3, max(drops[net]) + 0.3
        d.box("Metal5", left, bus_y[net] - half, right, bus_y[net] + half)
        if "." not in net:
            d.label("Metal5", net, left + 0.3, bus_y[net])

    # strobe tree: three levels of equal branches up to every slice
    stb_x = latch.risers["STB"]
    leaves = [slot * SLICE_WIDTH + stb_x for slot in range(len(order))]
    level_y = -1.0
    for x in leaves:
        d.box("Metal4", x - 0.1, level_y - 0.15, x + 0.1, 0.3)
        d.square("Via4", x, level_y, HALF)
    points = leaves
    while len(points) > 1:
        pairs = [(points[i], points[i + 1]) for i in range(0, len(points), 2)]
        for left, right in pairs:
            d.box("Metal5", left - 0.15, level_y - 0.2, right + 0.15, level_y + 0.2)
        points = [(left + right) / 2 for left, right in pairs]
        next_y = level_y - 1.5
        for x in points:
            d.square("Via4", x, level_y, HALF)
            d.box("Metal4", x - 0.1, next_y - (0.15 if len(points) > 1 else 0.5), x + 0.1, level_y + 0.15)
            if len(points) > 1:
                d.square("Via4", x, next_y, HALF)
        level_y = next_y
    pin(d, "Metal4", "STB", points[0], level_y - 0.3)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"layout: wrote {path}, core {width:.1f} x {height - level_y + 0.8:.1f} um")


def pin(d, layer, name, x, y):
    d.box(layer, x - 0.1, y - 0.2, x + 0.1, y + 0.2)
    d.label(layer, name, x, y)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
