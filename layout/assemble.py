"""Assemble a cell from its lclayout parts (klayout.db), join them, and fix it up.

    python layout/assemble.py CELL [--parts build/parts] [--out build/gds]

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

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from persistcells import rules as rules_mod  # noqa: E402
from persistcells import spice  # noqa: E402
import fixup  # noqa: E402


PIECE = "#"     # joins a net's name to the stage of a later piece of it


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
    """Two-layer joins between the parts' own Metal1: Metal2 stubs up, one Metal3 trunk a net.

    A drop sits on its net's Metal1 with a Metal1 patch around its Via1 (the end-cap enclosure
    V1.c1 on every side); a patch keeps M1.b from every other net's Metal1 and makes no new
    Metal1 space or notch error. From each drop a vertical Metal2 stub runs to the net's
    horizontal Metal3 trunk, with a Via2 where they meet, as in two-layer channel routing (one
    layer alone cannot cross the section's cross-coupled nets). Different nets keep M2.b and
    M3.b apart, and all Metal2 and Metal3 keeps half of that space inside the cell, so that
    copies abut in any flip.
    """

    STEP = 5            # the kit's grid
    SAMPLE = 20         # drop heights sampled this far apart
    MAX_TRIES = 24      # placements tried per net before backing up
    OPTIONS = 3         # drops tried per pin at one trunk height
    PAD = 400           # a pin no larger than this each way is a pad
    BUDGET = 20000      # placements tried in all, a count so that builds repeat

    def __init__(self, rules, m1, width, height, track_pitch):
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
        edge = -(-max(self.m2_space, self.m3_space) // 2)
        self.inside = db.Box(edge, edge, width - edge, height - edge)
        # Trunks run on the row's horizontal tracks, where a block's Metal3 runs too.
        lo, hi = self.inside.bottom + self.m3_width // 2, self.inside.top - self.m3_width // 2
        self.tracks = [y for y in range(track_pitch // 2, height, track_pitch) if lo <= y <= hi]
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

    def clean_with(self, patches):
        """True when the patches add no Metal1 space or notch error."""
        region = (self.m1 + region_of(patches)).merged()
        return self.m1_errors(region) <= self.base_errors


def same_net(a, b):
    return a.split(PIECE)[0] == b.split(PIECE)[0]


def join_nets(nets, joiner, earlier=None, anchors=None, by_demand=False):
    """Give each net {name: [pin regions]} its stubs and trunk: every net's placements first,
    then a counted search with forward checking, the net with the fewest placements first.
    EARLIER holds the drops and trunk height of nets placed by an earlier stage, whose pins
    come first in their lists; those keep them and only add their new pins. ANCHORS holds, for
    a later piece of a net, the drop it shares with the earlier piece on its first pin. BY_DEMAND
    lets a net that can take many tracks try first those that the other nets need least."""
    earlier, anchors = earlier or {}, anchors or {}
    all_m1 = joiner.m1
    plans = []
    for name, pins in sorted(nets.items()):
        own = db.Region()
        for p in pins:
            own += all_m1.interacting(p)
        others = all_m1 - own.merged()
        sites = [joiner.legal_centres(all_m1.interacting(p), others) for p in pins]
        if any(s.is_empty() for s in sites):
            raise AssemblyError(f"net {name}: a pin has no room for a Via1 drop")
        centre = sum(s.bbox().center().x for s in sites) // len(sites)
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
                options.append([d for d in ranked if abs(d[1] - y) <= near + joiner.SAMPLE][:joiner.OPTIONS])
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


def draw_joins(ly, top, chosen, joiner):
    layers = {n: fixup.layer(ly, n) for n in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    h1, h2 = joiner.via // 2, joiner.via2 // 2
    for name, (pick, stubs, trunk, patches, _) in sorted(chosen.items()):
        top.shapes(layers["Metal3"]).insert(trunk)
        top.shapes(layers["Metal2"]).insert(region_of(stubs).merged())
        for (x, y), patch in zip(pick, patches):
            top.shapes(layers["Via1"]).insert(db.Box(x - h1, y - h1, x + h1, y + h1))
            top.shapes(layers["Metal1"]).insert(patch)
            yt = trunk.center().y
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


def build(cell, arrangement, subckts, storage, rules, parts_dir):
    """Place one arrangement, join its parts and fix it up; returns (layout, width, joins)."""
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
        chosen = join_nets(joins, joiner, {n: (m[0], m[2].center().y) for n, m in chosen.items()}, anchors,
                           arrangement.get("order") == "demand")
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
            pick, stubs = chosen[spice.key(port)][:2]
            x, y = pick[0]
            ports2[port] = region_of(stubs).merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    nodes = {}
    for name in storage_nodes(storage):
        pins = by_net.get(spice.key(name))
        if not pins:
            raise AssemblyError(f"cell {cell}: storage node {name} reaches no part pin")
        nodes[name] = fixup.label_point(next(pins[0].each_merged()))
    fixup.fixup(ly, top, width, ports, nodes, ports2=ports2)
    return ly, width, joins


def assemble(cell, parts_dir, out_dir):
    cell_dir = os.path.join(ROOT, "cells", cell)
    spec = read_toml(os.path.join(cell_dir, "layout.toml"))
    storage = read_toml(os.path.join(cell_dir, "storage.toml"))
    subckts = spice.read(os.path.join(cell_dir, f"{cell}.spice"))
    if spice.key(cell) not in subckts:
        raise AssemblyError(f"cell {cell}: {cell}.spice has no .subckt {cell}")
    rules = rules_mod.load(os.path.join(ROOT, "tech", "rules.toml"))
    arrangements = spec.get("arrangement")
    if not arrangements:
        raise AssemblyError(f"cell {cell}: layout.toml has no [[arrangement]]")
    misses = []
    for n, arrangement in enumerate(arrangements, 1):
        try:
            ly, width, joins = build(cell, arrangement, subckts, storage, rules, parts_dir)
        except AssemblyError as e:
            misses.append(f"arrangement {n}: {e}")
            print(f"assemble: {cell}: arrangement {n}/{len(arrangements)} does not fit: {e}")
            continue
        os.makedirs(out_dir, exist_ok=True)
        path = os.path.join(out_dir, f"{cell}.gds")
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
    args = ap.parse_args(argv)
    try:
        assemble(args.cell, args.parts, args.out)
    except (AssemblyError, spice.SpiceError, fixup.FixupError, rules_mod.RuleError) as e:
        print(f"assemble: {args.cell}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
