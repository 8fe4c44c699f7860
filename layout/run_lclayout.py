"""Lay out one part with lclayout 0.0.18, through a fixed list of tries; its own LVS stays off.

    python layout/run_lclayout.py PART [--out build/parts] [--netlist cells/parts/PART.spice]

The part's netlist (cells/parts/PART.spice unless named) is written with the kit's device names; lclayout
picks n or p from a model name's first letter, so a copy with nmos/pmos goes to lclayout.
Each try is a separate process with PYTHONHASHSEED fixed and address-space randomisation off
(`setarch -R`): lclayout's placer and router iterate over sets of strings and of objects hashed
by address, and with both fixed two builds give equal GDS. A router assertion moves on to the
next try. signoff's LVS judges the result, so lclayout's own LVS (which can crash) is not run.
The router's graph loses the horizontal Metal1 edges too near a rail for M1.e and the diffusion
contacts too near a tap strip for Act.b, the latter in every part but LANDED_PARTS
(keep_off_rails; tech/sg13g2_lclayout.py, rail_clear_y and diffusion_contact_y).
"""
import argparse
import os
import platform
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from persistcells import spice  # noqa: E402
TECH = os.path.join(ROOT, "tech", "sg13g2_lclayout.py")
HASH_SEED = "1"

# Tries in order: (placer, placement candidates, signal router). Counted, never timed.
TRIES = [
    ("meta", 1, "dijkstra"),
    ("meta", 4, "dijkstra"),
    ("meta", 4, "steiner"),
]

# The parts of the landed cells, drawn before diffusion contacts were held off the tap strips.
# With that restriction lclayout routes hx_half differently (its contacts stay where they are),
# so these keep the graph that drew them until the sizing study's layout replaces them; the
# Metal1 restriction leaves all three unchanged and applies to every part.
LANDED_PARTS = ("hx_half", "hx_inputs", "hx_outbuf")

# lclayout takes n or p from a model name's first letter.
KIT_TO_LCLAYOUT = {model: f"{kind}mos" for model, kind in spice.KIT_DEVICES.items()}


class LayoutError(Exception):
    """lclayout could not lay out a part."""


def part_netlist(part):
    return os.path.join(ROOT, "cells", "parts", f"{part}.spice")


def lclayout_netlist(text):
    """The part's netlist as lclayout reads it: each kit MOS (XM... sg13_lv_nmos, a subcircuit
    in the kit's models) as an M device of model nmos or pmos; any other device is refused."""
    out = []
    for line in text.splitlines():
        if line[:1].upper() in "MX":
            words = line.split()
            if len(words) < 6 or words[5] not in KIT_TO_LCLAYOUT:
                raise LayoutError(f"device line with no kit MOS model: {line}")
            name = words[0][1:] if words[0][:1].upper() == "X" else words[0]
            words[0] = name if name[:1].upper() == "M" else "M" + name
            words[5] = KIT_TO_LCLAYOUT[words[5]]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def write_input(part, out_dir, src=None):
    src = src or part_netlist(part)
    try:
        with open(src, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise LayoutError(f"part {part}: cannot read {src}: {e.strerror}") from e
    if not re.search(rf"^\.subckt\s+{re.escape(part)}\s", text, re.M | re.I):
        raise LayoutError(f"part {part}: {src} has no .subckt {part}")
    path = os.path.join(out_dir, f"{part}.lclayout.spice")
    with open(path, "w", encoding="utf-8") as f:
        f.write(lclayout_netlist(text))
    return path


def edges_near_rails(graph, tech, metal1, diffusions):
    """Edges of lclayout's routing graph that would draw too near a rail or its tap strip: a
    horizontal Metal1 edge whose centre line is outside tech.rail_clear_y (M1.e, whatever the
    wire's length; the rail lines themselves apart), and a diffusion contact whose centre is
    outside tech.diffusion_contact_y (its active Act.b from the tap strip)."""
    wire_lo, wire_hi = tech.rail_clear_y
    cont_lo, cont_hi = tech.diffusion_contact_y
    edges = []
    for (l1, p1), (l2, p2) in graph.edges:
        y = p1[1]
        if l1 == l2 == metal1 and y == p2[1] and 0 < y < tech.unit_cell_height and not wire_lo <= y <= wire_hi:
            edges.append(((l1, p1), (l2, p2)))
        elif p1 == p2 and (l1 in diffusions or l2 in diffusions) and not cont_lo <= y <= cont_hi:
            edges.append(((l1, p1), (l2, p2)))
    return edges


def keep_off_rails(router_module, metal1, diffusions):
    """Make lclayout's router drop edges_near_rails after its own edge removal; this is the one
    place where the flow changes lclayout 0.0.18's routing graph."""
    remove_illegal = router_module.remove_illegal_routing_edges

    def remove_illegal_and_near_rails(graph, shapes, tech):
        remove_illegal(graph, shapes, tech)
        graph.remove_edges_from(edges_near_rails(graph, tech, metal1, diffusions))

    router_module.remove_illegal_routing_edges = remove_illegal_and_near_rails


def one_try(part, netlist, out_dir, placer, candidates, signal_router):
    """Run in a child process: place, route and write the GDS, without lclayout's LVS."""
    import klayout.db as db
    from lclayout import router as lc_router
    from lclayout import standalone as s
    from lclayout import tech_util
    from lclayout.layout.layers import l_metal1, l_ndiffusion, l_pdiffusion
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import ApproxSteinerTreeRouter, DijkstraRouter

    tech = tech_util.load_tech_file(TECH)
    keep_off_rails(lc_router, l_metal1, () if part in LANDED_PARTS else (l_ndiffusion, l_pdiffusion))
    placers = {"meta": s.meta_placer.MetaTransistorPlacer, "flat": s.EulerPlacer}
    routers = {"dijkstra": DijkstraRouter, "steiner": ApproxSteinerTreeRouter}
    router = HVGraphRouter(PathFinderGraphRouter(routers[signal_router](), max_iterations=1000),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layout = db.Layout()
    lc = s.LcLayout(tech=tech, layout=layout, placer=placers[placer](), router=router,
                    debug_routing_graph=False, debug_smt_solver=False)
    lc._place_max_candidates = candidates
    cell, pins, debug_cell = lc.create_cell_layout(part, netlist, None)
    if debug_cell is not None:
        layout.delete_cell(debug_cell.cell_index())
    for writer in tech.output_writers:
        writer.write_layout(layout=layout, pin_geometries=pins, top_cell=cell, output_dir=out_dir)


def run_part(part, out_dir, src=None):
    os.makedirs(out_dir, exist_ok=True)
    netlist = write_input(part, out_dir, src)
    gds = os.path.join(out_dir, f"{part}.gds")
    log = os.path.join(out_dir, f"{part}.lclayout.log")
    env = dict(os.environ, PYTHONHASHSEED=HASH_SEED)
    if shutil.which("setarch") is None:
        raise LayoutError(f"part {part}: setarch (util-linux) is missing; without it lclayout's output varies")
    start = time.time()
    with open(log, "w", encoding="utf-8") as logf:
        for n, (placer, candidates, signal_router) in enumerate(TRIES, 1):
            if os.path.exists(gds):
                os.remove(gds)
            cmd = ["setarch", platform.machine(), "-R",
                   sys.executable, os.path.abspath(__file__), part, "--out", out_dir, "--one-try",
                   placer, str(candidates), signal_router, "--tech", TECH]
            logf.write(f"# try {n}/{len(TRIES)}: {' '.join(cmd)}\n")
            logf.flush()
            rc = subprocess.run(cmd, env=env, stdout=logf, stderr=subprocess.STDOUT).returncode
            if rc == 0 and os.path.exists(gds):
                print(f"lclayout: {part}: try {n}/{len(TRIES)} passed, {time.time() - start:.1f} s -> {gds}")
                return gds
            print(f"lclayout: {part}: try {n}/{len(TRIES)} failed (exit {rc}); see {log}")
    raise LayoutError(f"part {part}: lclayout failed on all {len(TRIES)} tries; see {log}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("part")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "parts"))
    ap.add_argument("--netlist", help="the part's netlist (default cells/parts/PART.spice)")
    ap.add_argument("--one-try", nargs=3, metavar=("PLACER", "CANDIDATES", "ROUTER"))
    ap.add_argument("--tech", default=TECH, help=argparse.SUPPRESS)  # read by the tech file
    args = ap.parse_args(argv)
    if args.one_try:
        placer, candidates, signal_router = args.one_try
        netlist = os.path.join(args.out, f"{args.part}.lclayout.spice")
        one_try(args.part, netlist, args.out, placer, int(candidates), signal_router)
        return 0
    try:
        run_part(args.part, args.out, args.netlist)
    except LayoutError as e:
        print(f"lclayout: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
