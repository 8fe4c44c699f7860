"""Assemble a cell from its lclayout parts (klayout.db), join them, and fix it up.

    python layout/assemble.py CELL [--parts build/parts] [--out build/gds]
    python layout/assemble.py CELL_VARIANT --source CELL --netlist build/variants/cells/CELL_VARIANT.spice ...

cells/CELL/layout.toml lists arrangements of the cell's part instances (of cells/CELL/CELL.spice)
from left to right, tried in order. Each part's raw GDS (build/parts/PART.gds) is copied in flat
at its place, mirrored where asked; every net that reaches two parts is joined by Metal2 stubs
on Via1 drops and one Metal3 trunk (Joiner); layout/fixup.py then draws the template, the pins
and the storage-node labels. Numbers come from tech/rules.toml by rule name.
"""
import argparse
import itertools
import os
import sys
import tomllib

import klayout.db as db
import numpy as np
from ortools.sat.python import cp_model

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from persistcells import rules as rules_mod  # noqa: E402
from persistcells import spice  # noqa: E402
import fixup  # noqa: E402


PIECE = "#"     # joins a net's name to the stage of a later piece of it (landed search)


class AssemblyError(Exception):
    """A cell that cannot be assembled from its parts."""


def nm(um):
    return int(round(um * 1000))


def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise AssemblyError(f"cannot read {path}: {e.strerror}") from e


class Part:
    """One placed part: its raw layout, x offset, width and pin regions by port key."""

    def __init__(self, inst, name, gds, conn):
        self.inst, self.name, self.conn = inst, name, conn
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as e:
            raise AssemblyError(f"part {name}: cannot read {gds}") from e
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise AssemblyError(f"part {name}: {gds} has no cell {name}")
        bound = list(self.cell.shapes(fixup.layer(self.layout, "prBoundary")).each())
        if len(bound) != 1:
            raise AssemblyError(f"part {name}: {gds} needs one prBoundary box")
        self.width = bound[0].bbox().width()
        self.x = 0
        self.mirror = False
        self.pins = self.read_pins()

    def read_pins(self):
        ly, c = self.layout, self.cell
        pin = db.Region(c.shapes(fixup.layer(ly, "Metal1.pin")))
        m1 = db.Region(c.shapes(fixup.layer(ly, "Metal1")))
        pins = {}
        for s in c.shapes(fixup.layer(ly, "Metal1.text")).each():
            if s.is_text():
                p = s.text.trans.disp
                probe = db.Region(db.Box(p, p).enlarged(1, 1))
                shape = pin.interacting(probe)
                pins[spice.key(s.text.string)] = m1.interacting(shape) + shape
        missing = [p for p in self.conn if p not in pins and p not in ("vdd", "vss")]
        if missing:
            raise AssemblyError(f"part {self.name}: no pin for port(s) {', '.join(missing)}")
        return pins

    def trans(self):
        """Placement: mirrored about the part's vertical centre line when asked."""
        if self.mirror:
            return db.Trans(db.Trans.M90, db.Vector(self.x + self.width, 0))
        return db.Trans(db.Vector(self.x, 0))

    def pin(self, port):
        return self.pins[port].transformed(self.trans()).merged()


def place(parts):
    x = 0
    for p in parts:
        p.x = x
        x += p.width
    return x


def copy_parts(ly, top, parts):
    """Flat copy of each part's drawn layers (no texts, pins or boundary) at its offset."""
    skip = {fixup.LAYERS[n] for n in ("Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "prBoundary")}
    for p in parts:
        for li in p.layout.layer_indexes():
            info = p.layout.get_info(li)
            if (info.layer, info.datatype) in skip:
                continue
            region = db.Region(p.cell.begin_shapes_rec(li)).transformed(p.trans())
            top.shapes(ly.layer(info.layer, info.datatype)).insert(region)


def region_of(boxes):
    region = db.Region()
    for b in boxes:
        region.insert(b)
    return region


class Joiner:
    """Two-layer joins between the parts' own Metal1: Metal2 stubs up to Metal3 trunks.

    A drop sits on its net's Metal1 with a Metal1 patch around its Via1 (the end-cap enclosure
    V1.c1 on every side); a patch keeps M1.b from every other net's Metal1 and makes no new
    Metal1 space or notch error. From each drop a vertical Metal2 stub runs to the net's
    horizontal Metal3 trunk, with a Via2 where they meet, as in two-layer channel routing (one
    layer alone cannot cross the section's cross-coupled nets). Different nets keep M2.b and
    M3.b apart, and all Metal2 and Metal3 keeps half of that space inside the cell, so that
    copies abut in any flip. Given the rail width, Metal2 and Metal3 also keep their space from
    the rail bands, where a block's power grid lands the pads of its via stacks on the rails.
    """

    STEP = 5            # the kit's grid
    SAMPLE = 20         # drop heights sampled this far apart
    OPTIONS = 6         # drops tried per pin at one trunk height
    LANDED_OPTIONS = 3  # the same in the landed search
    MAX_TRIES = 24      # landed search: placements tried per net before backing up
    BUDGET = 20000      # landed search: placements tried in all
    PAD = 400           # a pin no larger than this each way is a pad
    WORK = 20.0         # the solver's deterministic time limit, a count so that builds repeat
    HOP = 4320          # the longest join drawn in Metal2 alone (a router runs Metal2 across it)

    def __init__(self, rules, m1, width, height, track_pitch, rail_width=None):
        """With rail_width None, Metal2 and Metal3 may enter the rail bands (the landed cells)."""
        self.via = nm(rules["V1.a"])
        self.half_patch = self.via // 2 + nm(rules["V1.c1"])
        self.m1_space = nm(rules["M1.b"])
        self.m2_width = max(nm(rules["M2.a"]), self.via + 2 * nm(rules["M2.c"]))
        self.m2_end = self.via // 2 + max(nm(rules["M2.c1"]), nm(rules["V2.c1"]))
        self.m2_space = nm(rules["M2.b"])
        self.m2_min_len = -(-int(round(rules["M2.d"] * 1e6)) // self.m2_width)
        self.via2 = nm(rules["V2.a"])
        self.m3_width = max(nm(rules["M3.a"]), self.via2 + 2 * nm(rules["M3.c"]))
        self.m3_end = self.via2 // 2 + nm(rules["M3.c1"])
        self.m3_space = nm(rules["M3.b"])
        self.m3_min_len = -(-int(round(rules["M3.d"] * 1e6)) // self.m3_width)
        space = max(self.m2_space, self.m3_space)
        edge = -(-space // 2)
        band = edge if rail_width is None else rail_width // 2 + space
        self.inside = db.Box(edge, band, width - edge, height - band)
        # Trunks run on the row's horizontal tracks, where a block's Metal3 runs too.
        lo, hi = self.inside.bottom + self.m3_width // 2, self.inside.top - self.m3_width // 2
        self.tracks = [y for y in range(track_pitch // 2, height, track_pitch) if lo <= y <= hi]
        self.pitch = track_pitch
        self.m1 = m1.merged()
        self.base_errors = self.m1_errors(self.m1)

    def m1_errors(self, region):
        return {str(e) for e in region.space_check(self.m1_space).each()} | \
               {str(e) for e in region.notch_check(self.m1_space).each()}

    def patch(self, x, y):
        h = self.half_patch
        return db.Box(x - h, y - h, x + h, y + h)

    def legal_centres(self, own, others):
        """Centres whose patch touches the net's Metal1 and keeps M1.b from other nets."""
        reach = self.half_patch + self.m1_space - 1
        forbidden = others.minkowski_sum(db.Box(-reach, -reach, reach, reach)) if not others.is_empty() else db.Region()
        return (own - forbidden).merged()

    def drops(self, region, target_x):
        """Candidate drops (x, y) of one pin: per sampled height, the x nearest target_x and the
        two ends of the legal span there, so that a stub can step aside from another's."""
        out = []
        box = region.bbox()
        first = -(-box.bottom // self.STEP) * self.STEP
        last_y = None
        for y in range(first, box.top + 1, self.STEP):
            if last_y is not None and y - last_y < self.SAMPLE:
                continue
            strip = region & db.Region(db.Box(box.left, y - 1, box.right, y + 1))
            xs = set()
            for p in strip.each_merged():
                lo = -(-p.bbox().left // self.STEP) * self.STEP
                hi = p.bbox().right // self.STEP * self.STEP
                if lo <= hi:
                    xs |= {lo, hi, min(max(target_x // self.STEP * self.STEP, lo), hi)}
            if xs:
                last_y = y
                out += [(x, y) for x in sorted(xs)]
        return out

    def stretch(self, lo, hi, least):
        """Lengthen [lo, hi] about its centre to at least `least`, its ends on the grid."""
        if hi - lo < least:
            grow = -(-(least - (hi - lo)) // (2 * self.STEP)) * self.STEP
            lo, hi = lo - grow, hi + grow
        return lo, hi

    def wire(self, drops, y):
        """(Metal2 stubs, Metal3 trunk) of a net whose trunk runs at height y.

        Each via takes its Metal2 end-cap enclosure sideways (a pad as wide as V1.c1 or V2.c1
        asks, M2.c above and below), so a stub reaches no further up or down than its vias;
        a stub too short for M2.d grows away from the cell's edge.
        """
        xs = [x for x, _ in drops]
        left, right = self.stretch(min(xs) - self.m3_end, max(xs) + self.m3_end, self.m3_min_len)
        w3 = self.m3_width // 2
        trunk = db.Box(left, y - w3, right, y + w3)
        w2, pad = self.m2_width // 2, self.m2_end
        stubs = []
        for x, yd in drops:
            lo, hi = min(yd, y) - w2, max(yd, y) + w2
            if hi - lo < self.m2_min_len:
                grow = -(-(self.m2_min_len - (hi - lo)) // self.STEP) * self.STEP
                if hi + grow <= self.inside.top:
                    hi += grow
                else:
                    lo -= grow
            stubs.append(db.Box(x - w2, lo, x + w2, hi))
            for v in {yd, y}:
                stubs.append(db.Box(x - pad, v - w2, x + pad, v + w2))
        return stubs, trunk

    def bar(self, drops, y):
        """Metal2 alone for a short hop: a leg from each drop to height y and a bar along it,
        each via with its end-cap pad sideways."""
        xs = [x for x, _ in drops]
        w2, pad = self.m2_width // 2, self.m2_end
        boxes = [db.Box(min(xs) - pad, y - w2, max(xs) + pad, y + w2)]
        for x, yd in drops:
            boxes.append(db.Box(x - w2, min(yd, y) - w2, x + w2, max(yd, y) + w2))
            boxes.append(db.Box(x - pad, yd - w2, x + pad, yd + w2))
        return boxes

    def clean_with(self, patches):
        """True when the patches add no Metal1 space or notch error."""
        region = (self.m1 + region_of(patches)).merged()
        return self.m1_errors(region) <= self.base_errors


class Piece:
    """One way to join two neighbouring pins of a net: a Metal3 trunk on one track, a Metal2
    stub from each pin's drop up or down to it, and a Metal1 patch under each Via1; or, for a
    short hop, a Metal2 bar and legs with no trunk (trunk None, y the bar's height)."""

    def __init__(self, drops, stubs, trunk, patches, y=None):
        self.drops, self.stubs, self.trunk, self.patches = drops, stubs, trunk, patches
        y = trunk.center().y if trunk is not None else y
        self.y = y
        span = max(x for x, _ in drops) - min(x for x, _ in drops)
        self.length = span + sum(abs(yd - y) for _, yd in drops)
        extent = stubs[0]
        for box in stubs + patches + ([trunk] if trunk is not None else []):
            extent = extent + box
        self.extent = extent


class Join:
    """The wiring of one net: the drop on each of its pins and the pieces between them."""

    def __init__(self, drops, pieces):
        self.drops = drops          # {pin index: (x, y)}
        self.pieces = pieces
        self.stubs = [b for p in pieces for b in p.stubs]


def same_net(a, b):
    return a.split(PIECE)[0] == b.split(PIECE)[0]


def drop_sites(name, pins, joiner):
    """Where each pin of a net can take a drop, and the mean x of those places."""
    own = db.Region()
    for p in pins:
        own += joiner.m1.interacting(p)
    others = joiner.m1 - own.merged()
    sites = [joiner.legal_centres(joiner.m1.interacting(p), others) for p in pins]
    if any(s.is_empty() for s in sites):
        raise AssemblyError(f"net {name}: a pin has no room for a Via1 drop")
    return sites, sum(s.bbox().center().x for s in sites) // len(sites)


def join_nets_landed(nets, joiner, earlier=None, anchors=None, by_demand=False):
    """The search of the landed cells, kept so that they keep their joins: one trunk a net on
    all nine tracks, found by a counted search. Give each net {name: [pin regions]} its stubs and trunk: every net's placements first,
    then a counted search with forward checking, the net with the fewest placements first.
    EARLIER holds the drops and trunk height of nets placed by an earlier stage, whose pins
    come first in their lists; those keep them and only add their new pins. ANCHORS holds, for
    a later piece of a net, the drop it shares with the earlier piece on its first pin. BY_DEMAND
    lets a net that can take many tracks try first those that the other nets need least."""
    earlier, anchors = earlier or {}, anchors or {}
    plans = []
    for name, pins in sorted(nets.items()):
        sites, centre = drop_sites(name, pins, joiner)
        plans.append((name, [joiner.drops(s, centre) for s in sites]))
    chosen = {}

    # A pin that is one small pad has a single way out: no other net's stub may cross it.
    pads = []
    for name, pins in sorted(nets.items()):
        for p in pins:
            box = p.bbox()
            if max(box.width(), box.height()) <= joiner.PAD:
                pads.append((name, box.enlarged(joiner.m2_space, joiner.m2_space)))

    def candidates(name, drops):
        """Placements, shortest stubs first; none whose stub crosses another net's pad."""
        moves = []
        fixed = earlier.get(name)
        for y in joiner.tracks:
            if fixed and y != fixed[1]:
                continue
            options = []
            for k, pin in enumerate(drops):
                if fixed and k < len(fixed[0]):
                    options.append([fixed[0][k]])
                    continue
                if k == 0 and name in anchors:
                    options.append([anchors[name]])
                    continue
                ranked = sorted(pin, key=lambda d: (abs(d[1] - y), d[1], d[0]))
                near = abs(ranked[0][1] - y)
                options.append([d for d in ranked if abs(d[1] - y) <= near + joiner.SAMPLE][:joiner.LANDED_OPTIONS])
            for pick in itertools.product(*options):
                pick = list(pick)
                stubs, trunk = joiner.wire(pick, y)
                if not all(joiner.inside.contains(b.p1) and joiner.inside.contains(b.p2) for b in stubs + [trunk]):
                    continue
                if any(b.overlaps(box) for b in stubs for other, box in pads if not same_net(other, name)):
                    continue
                moves.append((sum(b.height() for b in stubs), y, pick, stubs, trunk))
        moves.sort(key=lambda m: (m[0], m[1], m[2]))
        for _, y, pick, stubs, trunk in moves:
            patches = [joiner.patch(x, yd) for x, yd in pick]
            extent = trunk
            for b in stubs + patches:
                extent = extent + b
            yield pick, stubs, trunk, patches, extent

    def own_ok(move):
        stubs = region_of(move[1]).merged()
        return not (stubs.space_check(joiner.m2_space).count() or stubs.notch_check(joiner.m2_space).count())

    def apart(a, b, space):
        return not a.enlarged(space - 1, space - 1).overlaps(b)

    # placements far apart need no shape-by-shape check
    widest = max(joiner.m1_space, joiner.m2_space, joiner.m3_space)

    def compatible(m, n):
        """Two nets' placements keep M3.b between trunks, M2.b between stubs, M1.b between patches."""
        if apart(m[4], n[4], widest):
            return True
        if not apart(m[2], n[2], joiner.m3_space):
            return False
        if not all(apart(a, b, joiner.m2_space) for a in m[1] for b in n[1]):
            return False
        return all(apart(a, b, joiner.m1_space) for a in m[3] for b in n[3])

    domains = {name: [m for m in candidates(name, drops) if own_ok(m)] for name, drops in plans}
    if by_demand:
        demand = {}
        for name, dom in domains.items():
            for m in dom:
                y = m[2].center().y
                demand.setdefault(y, {}).setdefault(name, 0)
                demand[y][name] += 1 / len(dom)
        for name, dom in domains.items():
            dom.sort(key=lambda m: sum(v for n, v in demand[m[2].center().y].items() if n != name))
    nodes = [0]
    deepest = [0, ""]

    def solve(domains):
        """Forward checking, smallest domain first; counted, so a build repeats."""
        if not domains:
            return True
        name = min(sorted(domains), key=lambda n: len(domains[n]))
        if len(chosen) >= deepest[0]:
            deepest[:] = [len(chosen), name]
        tried = 0
        for move in domains[name]:
            nodes[0] += 1
            if nodes[0] > joiner.BUDGET:
                return False
            if not joiner.clean_with(move[3] + [q for v in chosen.values() for q in v[3]]):
                continue
            rest = {}
            for other, dom in domains.items():
                if other != name:
                    rest[other] = dom if same_net(name, other) else [m for m in dom if compatible(move, m)]
                    if not rest[other]:
                        break
            else:
                chosen[name] = move
                if solve(rest):
                    return True
                del chosen[name]
                tried += 1
                if tried >= joiner.MAX_TRIES:
                    break
        return False

    if not solve(domains):
        raise AssemblyError(f"no joins found for nets {', '.join(sorted(nets))}: "
                            f"{deepest[0]} of {len(plans)} placed, net {deepest[1]} found no room "
                            f"({min(nodes[0], joiner.BUDGET)} placements tried)")
    return chosen


def box_array(boxes, count):
    """Boxes as rows (left, bottom, right, top, 1), padded to `count` rows marked 0."""
    rows = [(b.left, b.bottom, b.right, b.top, 1) for b in boxes]
    rows += [(0, 0, 0, 0, 0)] * (count - len(rows))
    return np.array(rows, dtype=np.int64)


def close(a, b, space, touching_ok=False):
    """Pairs of boxes (rows broadcast against rows) nearer than `space` in x or y; with
    touching_ok, boxes that touch or overlap are not near (shapes of one net merge)."""
    gap = np.maximum(np.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]),
                     np.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]))
    near = gap < space
    if a.shape[-1] > 4:
        near &= (a[..., 4] > 0) & (b[..., 4] > 0)
    if touching_ok:
        near &= gap > 0
    return near


class Domain:
    """The pieces one pair of neighbouring pins can take, with their shapes as arrays."""

    def __init__(self, net, pins, pieces, sizes):
        self.net, self.pins, self.pieces = net, pins, pieces
        self.extent = np.array([[p.extent.left, p.extent.bottom, p.extent.right, p.extent.top] for p in pieces])
        self.rows = {"trunk": np.stack([box_array([p.trunk] if p.trunk is not None else [], 1) for p in pieces]),
                     "stubs": np.stack([box_array(p.stubs, sizes[0]) for p in pieces]),
                     "patches": np.stack([box_array(p.patches, sizes[1]) for p in pieces])}


def conflicts(a, b, joiner):
    """Index pairs (i, j) of pieces of two domains that cannot both be drawn; pieces of one net
    may touch but must keep the spaces where they do not."""
    one_net = a.net == b.net
    widest = max(joiner.m1_space, joiner.m2_space, joiner.m3_space)
    ia, ib = np.nonzero(close(a.extent[:, None, :], b.extent[None, :, :], widest))
    if ia.size == 0:
        return []
    bad = np.zeros(ia.size, dtype=bool)
    for layer, space in (("trunk", joiner.m3_space), ("stubs", joiner.m2_space), ("patches", joiner.m1_space)):
        ra, rb = a.rows[layer][ia], b.rows[layer][ib]
        bad |= close(ra[:, :, None, :], rb[:, None, :, :], space, touching_ok=one_net).any(axis=(1, 2))
    return list(zip(ia[bad].tolist(), ib[bad].tolist()))


def join_nets(nets, joiner, clear=()):
    """Give each net {name: [pin regions]} its wiring: the pins in order of x, each pair of
    neighbours joined by a piece on a track of its own choosing (so a net may step from one
    track to another at a pin), the drops shared between neighbouring pieces, and the
    shortest wiring in all that keeps every rule between the nets (CP-SAT, one worker, a fixed
    seed and a counted limit). CLEAR lists (port, pin region) of the ports that no join
    reaches, which no stub may cover."""
    clean = {}

    def clean_drop(d):
        if d not in clean:
            clean[d] = joiner.clean_with([joiner.patch(*d)])
        return clean[d]

    # a port pin that is one small pad is a router's only way in: no stub may cover it
    pads = []
    for name, pin in clear:
        box = pin.bbox()
        if max(box.width(), box.height()) <= joiner.PAD:
            pads.append(box.enlarged(joiner.m2_space, joiner.m2_space))

    def near_drops(drops, y):
        """The clean drops nearest height y, at as many x positions as allowed."""
        ranked, xs = [], set()
        for d in sorted(drops, key=lambda d: (abs(d[1] - y), d[1], d[0])):
            if d[0] not in xs and len(ranked) < joiner.OPTIONS:
                xs.add(d[0])
                ranked.append(d)
        return ranked

    def pieces(drops_a, drops_b):
        """Every piece between two pins that is legal on its own."""
        bars = sorted(set(joiner.tracks) | {y + joiner.pitch // 2 for y in joiner.tracks[:-1]})
        for y, m2_only in [(y, False) for y in joiner.tracks] + [(y, True) for y in bars]:
            for pick in itertools.product(near_drops(drops_a, y), near_drops(drops_b, y)):
                if m2_only:
                    if abs(pick[0][0] - pick[1][0]) > joiner.HOP:
                        continue
                    stubs, trunk = joiner.bar(list(pick), y), None
                else:
                    stubs, trunk = joiner.wire(list(pick), y)
                if not all(joiner.inside.contains(b.p1) and joiner.inside.contains(b.p2)
                           for b in stubs + ([trunk] if trunk is not None else [])):
                    continue
                if any(b.overlaps(box) for b in stubs for box in pads):
                    continue
                own = region_of(stubs).merged()
                if own.space_check(joiner.m2_space).count() or own.notch_check(joiner.m2_space).count():
                    continue
                patches = [joiner.patch(x, yd) for x, yd in pick]
                # two patches of one net near each other can make a notch together
                if patches[0].enlarged(joiner.m1_space, joiner.m1_space).overlaps(patches[1]) \
                        and not joiner.clean_with(patches):
                    continue
                yield Piece(list(pick), stubs, trunk, patches, y)

    domains = []
    for name, pins in sorted(nets.items()):
        sites, centre = drop_sites(name, pins, joiner)
        drops = [[d for d in joiner.drops(s, centre) if clean_drop(d)] for s in sites]
        order = sorted(range(len(pins)), key=lambda k: (sites[k].bbox().center().x, k))
        for k_a, k_b in zip(order, order[1:]):
            found = sorted(pieces(drops[k_a], drops[k_b]), key=lambda p: (p.length, p.trunk is None, p.y, p.drops))
            if not found:
                raise AssemblyError(f"net {name}: no piece between pins {k_a} and {k_b} fits on its own")
            domains.append((name, (k_a, k_b), found))
    sizes = (max(len(p.stubs) for *_, found in domains for p in found),
             max(len(p.patches) for *_, found in domains for p in found))
    domains = [Domain(name, pins, found, sizes) for name, pins, found in domains]

    model = cp_model.CpModel()
    take = [[model.NewBoolVar(f"{d.net}_{d.pins}_{i}") for i in range(len(d.pieces))] for d in domains]
    drop_vars = {}
    for d, vars_ in zip(domains, take):
        model.AddExactlyOne(vars_)
        for piece, v in zip(d.pieces, vars_):
            for k, drop in zip(d.pins, piece.drops):
                key = (d.net, k, drop)
                if key not in drop_vars:
                    drop_vars[key] = model.NewBoolVar(f"{d.net}_{k}_{drop}")
                model.AddImplication(v, drop_vars[key])
    for net, k in sorted({(net, k) for net, k, _ in drop_vars}):
        model.AddAtMostOne([v for (n, kk, _), v in drop_vars.items() if (n, kk) == (net, k)])
    for i, a in enumerate(domains):
        for j in range(i + 1, len(domains)):
            for ia, ib in conflicts(a, domains[j], joiner):
                model.AddBoolOr([take[i][ia].Not(), take[j][ib].Not()])
    model.Minimize(sum(p.length // joiner.STEP * v for d, vars_ in zip(domains, take) for p, v in zip(d.pieces, vars_)))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = joiner.WORK
    status = solver.Solve(model)
    names = ", ".join(sorted(nets))
    if status == cp_model.INFEASIBLE:
        raise AssemblyError(f"no joins exist for nets {names} among their {sum(len(d.pieces) for d in domains)} "
                            "candidate pieces")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise AssemblyError(f"no joins found for nets {names} within the solver's count")
    chosen = {}
    for d, vars_ in zip(domains, take):
        piece = next(p for p, v in zip(d.pieces, vars_) if solver.Value(v))
        drops, parts = chosen.setdefault(d.net, ({}, []))
        drops.update(zip(d.pins, piece.drops))
        parts.append(piece)
    return {name: Join(drops, parts) for name, (drops, parts) in chosen.items()}


def draw_joins(ly, top, chosen, joiner):
    layers = {n: fixup.layer(ly, n) for n in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    h1, h2 = joiner.via // 2, joiner.via2 // 2
    for name, join in sorted(chosen.items()):
        top.shapes(layers["Metal2"]).insert(region_of(join.stubs).merged())
        top.shapes(layers["Metal3"]).insert(region_of([p.trunk for p in join.pieces if p.trunk is not None]).merged())
        for x, y in sorted(set(join.drops.values())):
            top.shapes(layers["Via1"]).insert(db.Box(x - h1, y - h1, x + h1, y + h1))
            top.shapes(layers["Metal1"]).insert(joiner.patch(x, y))
        for x, yt in sorted({(x, p.y) for p in join.pieces if p.trunk is not None for x, _ in p.drops}):
            top.shapes(layers["Via2"]).insert(db.Box(x - h2, yt - h2, x + h2, yt + h2))


def storage_nodes(storage):
    """Every storage node of storage.toml, with its section's prefix."""
    try:
        return [sec["prefix"] + node for sec in storage["section"] for node in sec["nodes"]]
    except (KeyError, TypeError) as e:
        raise AssemblyError(f"storage.toml: no [[section]] with prefix and nodes ({e})") from e


def pins_by_net(parts):
    """Pin regions of every signal net, in the order of PARTS."""
    by_net = {}
    for p in parts:
        for port, net in p.conn.items():
            if port in ("vdd", "vss"):
                continue
            by_net.setdefault(spice.key(net), []).append(p.pin(port))
    return by_net


def build(cell, arrangement, subckts, storage, rules, parts_dir, search="bands"):
    """Place one arrangement, join its parts and fix it up; returns (layout, width, joins).
    SEARCH "bands" is the CP-SAT search between the rail bands, "landed" the counted search that
    drew the landed cells."""
    parts = []
    for inst in arrangement["parts"]:
        name, conn = spice.connections(subckts, cell, inst)
        part = Part(inst, name, os.path.join(parts_dir, f"{name}.gds"), conn)
        part.mirror = inst in arrangement.get("mirror", [])
        parts.append(part)
    width = place(parts)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    copy_parts(ly, top, parts)

    m1 = db.Region(top.shapes(fixup.layer(ly, "Metal1")))
    row = fixup.load_template()["row"]
    if search == "landed":
        joiner = Joiner(rules, m1, width, nm(row["height"]), nm(row["track_pitch"]))
        # each stage joins the pins of the parts so far and keeps what earlier stages placed; a net
        # that gains pins gets a new piece with its own trunk, from the last pin it had
        chosen, pieces, anchors = {}, {}, {}
        for stage, count in enumerate([*arrangement.get("stages", []), len(parts)]):
            by_net = pins_by_net(parts[:count])
            covered = {}
            for piece, pins in pieces.items():
                net = piece.split(PIECE)[0]
                covered[net] = max(covered.get(net, 0), pins[1])
            for net, pins in by_net.items():
                done = covered.get(net, 0)
                if done == 0 and len(pins) > 1:
                    pieces[net] = (0, len(pins))
                elif 0 < done < len(pins):
                    last = max((p for p in pieces if same_net(p, net)), key=lambda p: pieces[p][1])
                    pieces[f"{net}{PIECE}{stage}"] = (done - 1, len(pins))
                    anchors[f"{net}{PIECE}{stage}"] = chosen[last][0][-1]
            joins = {piece: by_net[piece.split(PIECE)[0]][lo:hi] for piece, (lo, hi) in pieces.items()}
            chosen = join_nets_landed(joins, joiner, {n: (m[0], m[2].center().y) for n, m in chosen.items()}, anchors,
                               arrangement.get("order") == "demand")
        chosen = {name: Join(dict(enumerate(m[0])), [Piece(m[0], m[1], m[2], m[3])]) for name, m in chosen.items()}
        by_net = pins_by_net(parts)
    else:
        joiner = Joiner(rules, m1, width, nm(row["height"]), nm(row["track_pitch"]), nm(fixup.load_template()["rails"]["width"]))
        port_keys = {spice.key(p) for p in subckts[spice.key(cell)].ports if p.upper() not in ("VDD", "VSS")}
        by_net = pins_by_net(parts)
        joins = {net: pins for net, pins in by_net.items() if len(pins) > 1}
        clear = [(net, pins[0]) for net, pins in by_net.items() if net in port_keys and len(pins) == 1]
        chosen = join_nets(joins, joiner, clear)
    draw_joins(ly, top, chosen, joiner)

    ports, ports2 = {}, {}
    for port in subckts[spice.key(cell)].ports:
        if port.upper() in ("VDD", "VSS"):
            ports[port] = db.Region()
            continue
        pins = by_net.get(spice.key(port))
        if not pins:
            raise AssemblyError(f"cell {cell}: port {port} reaches no part pin")
        # The pin is the port's Metal1 in the first part that has it; the rest of the net
        # is inside the cell, joined through Metal2 and Metal3. Where the join drops onto that
        # Metal1, its Metal2 stub is pin too: the router lands there, not on the covered pad.
        ports[port] = pins[0]
        if spice.key(port) in chosen:
            join = chosen[spice.key(port)]
            x, y = join.drops[0]
            ports2[port] = region_of(join.stubs).merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    nodes = {}
    for name in storage_nodes(storage):
        pins = by_net.get(spice.key(name))
        if not pins:
            raise AssemblyError(f"cell {cell}: storage node {name} reaches no part pin")
        nodes[name] = fixup.label_point(next(pins[0].each_merged()))
    fixup.fixup(ly, top, width, ports, nodes, ports2=ports2)
    return ly, width, joins


def assemble(cell, parts_dir, out_dir, source=None, netlist=None, layout=None):
    """Lay out CELL from the netlist (cells/CELL/CELL.spice unless named) with the storage.toml
    of cells/SOURCE (SOURCE = CELL unless named: a variant of a cell) and the arrangements of
    LAYOUT (cells/SOURCE/layout.toml unless named)."""
    cell_dir = os.path.join(ROOT, "cells", source or cell)
    if not os.path.isdir(cell_dir):
        raise AssemblyError(f"cell {source or cell}: no folder {cell_dir}")
    spec = read_toml(layout or os.path.join(cell_dir, "layout.toml"))
    search = spec.get("search", "bands")
    if search not in ("bands", "landed"):
        raise AssemblyError(f"cell {cell}: search {search!r} is not bands or landed")
    storage = read_toml(os.path.join(cell_dir, "storage.toml"))
    netlist = netlist or os.path.join(cell_dir, f"{cell}.spice")
    subckts = spice.read(netlist)
    if spice.key(cell) not in subckts:
        raise AssemblyError(f"cell {cell}: {netlist} has no .subckt {cell}")
    rules = rules_mod.load(os.path.join(ROOT, "tech", "rules.toml"))
    arrangements = spec.get("arrangement")
    if not arrangements:
        raise AssemblyError(f"cell {cell}: layout.toml has no [[arrangement]]")
    # a cell that no longer fits must not leave an earlier build's GDS behind
    path = os.path.join(out_dir, f"{cell}.gds")
    if os.path.exists(path):
        os.remove(path)
    misses = []
    for n, arrangement in enumerate(arrangements, 1):
        try:
            ly, width, joins = build(cell, arrangement, subckts, storage, rules, parts_dir, search)
        except AssemblyError as e:
            misses.append(f"arrangement {n}: {e}")
            print(f"assemble: {cell}: arrangement {n}/{len(arrangements)} does not fit: {e}")
            continue
        os.makedirs(out_dir, exist_ok=True)
        ly.write(path)
        row = fixup.load_template()["row"]
        print(f"assemble: {cell}: arrangement {n}/{len(arrangements)}, {width / nm(row['site_width']):g} sites, "
              f"{width / 1000:g} x {row['height']:g} um, {len(joins)} joins -> {path}")
        return path
    raise AssemblyError("; ".join(misses))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--parts", default=os.path.join(ROOT, "build", "parts"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    ap.add_argument("--source", help="the cell whose layout.toml and storage.toml to use (default CELL)")
    ap.add_argument("--netlist", help="the cell's netlist (default cells/CELL/CELL.spice)")
    ap.add_argument("--layout", help="the arrangements (default cells/SOURCE/layout.toml)")
    args = ap.parse_args(argv)
    try:
        assemble(args.cell, args.parts, args.out, args.source, args.netlist, args.layout)
    except (AssemblyError, spice.SpiceError, fixup.FixupError, rules_mod.RuleError) as e:
        print(f"assemble: {args.cell}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
