# hx_dfxp_1: hardened rising-edge flip-flop

Two hardened storage sections (Idaho paper, "SEU Hardening of CMOS Memory Circuits", "Flip Flop
Design", Figure 6) as master and slave. The master is transparent while CLK = 0 and holds while
CLK = 1, and the slave does the opposite, so Q takes the value of D at the rising edge of CLK.
Q_N is its complement. Storage nodes are m_n1 m_n2 m_p1 m_p2 (master) and s_n1 s_n2 s_p1 s_p2
(slave), listed with their holding clock levels in `storage.toml`.

| pin | direction | what |
|---|---|---|
| D | in | data |
| CLK | in | clock, rising edge |
| Q | out | stored value, split-gate buffer |
| Q_N | out | complement, split-gate buffer |
| VDD, VSS | supply | |

## Parts

`hx_dfxp_1.spice` is five instances of the parts in `cells/parts/`:

| instance | part | what |
|---|---|---|
| xin | hx_inputs | DN = not D, CKN = not CLK, CK = not CKN |
| xm | hx_section | master; CKN drives its n-pass gates and CK its p-pass gates |
| xmo | hx_outbuf | master-to-slave stage: m_q carries the master's value, m_qn its complement |
| xs | hx_section | slave, from m_q and m_qn; CK drives its n-pass gates |
| xout | hx_outbuf | Q and Q_N |

The sizes are those of hx_dlxp_1 (`cells/hx_dlxp_1/README.md`), with weak stacks of two
minimum devices. The flop has 46 devices.

## Layout

`layout/assemble.py` places xin, the two master halves (the second mirrored), xmo, the two
slave halves (the second mirrored) and xout from left to right. The cell is 70 sites,
33.6 x 3.78 um = 127.01 um2, which is 2.41 times sg13g2_dfrbp_1 (52.62 um2). A single search
over all 14 joins ran out of its count, so `layout.toml` asks for two stages. The first four
parts are joined first, as in the latch. The slave side is joined next, and ck and ckn get a
second trunk from their last master pin. Nets that can take many tracks try the tracks that the
other nets need least first (`order = "demand"`).

hx_dfxp_1 is not yet part of `make`. It is built by hand with
`make build/gds/hx_dfxp_1.gds`. On 2026-12-21 that layout passed
drc, abutment, lvs (46 devices and 6 ports), pex (51.36 fF of wiring), lef and original in
`signoff run signoff/persistcells.toml --only drc,abutment,lvs,pex,lef,original`, with a
[[cell]] entry for hx_dfxp_1 added for that run.

### Wiring

`python -m persistcells.wiring hx_dfxp_1` on the extraction of that layout (2026-12-21):

| net | wiring capacitance (fF) |
|---|---|
| m_n1, m_n2, m_p1, m_p2 | 6.30, 5.98, 5.75, 4.23 |
| s_n1, s_n2, s_p1, s_p2 | 6.09, 5.04, 5.77, 5.03 |
| CLK | 0.35 |
| ck, ckn | 8.09, 10.75 |

The same run measured clock to output at tt, slew 0.0966 ns and load 0.0234 pF:

| arc | schematic (ps) | extracted (ps) | ratio |
|---|---|---|---|
| CLK to Q, writing 0 | 232.4 | 352.8 | 1.52 |
| CLK to Q, writing 1 | 242.0 | 417.2 | 1.72 |
| CLK to Q_N, writing 0 | 241.9 | 405.0 | 1.67 |
| CLK to Q_N, writing 1 | 232.4 | 404.0 | 1.74 |

The ck and ckn nets span the whole cell on Metal3, and each storage node carries 4 to 6 fF of
wiring.

## Characterisation

`python -m persistcells.characterise hx_dfxp_1 --corner tt` ran once on the extracted
netlist of that layout (2026-12-21, 597 ngspice runs, 204 s on a loaded 8-core machine). ss and
ff have not been run. Figures at the smallest slew (0.0186 ns) and load (1 fF):

| figure | value |
|---|---|
| CLK to Q, rise / fall | 282.1 / 229.1 ps |
| CLK to Q_N, rise / fall | 270.4 / 275.3 ps |
| setup, D rising / falling (smallest slews) | 289 / 266 ps |
| hold, D rising / falling (smallest slews) | -86 / -94 ps |
| least CLK high / low pulse (smallest slew) | 208 / 416 ps |
| CLK capacitance | 2.72 fF |
| D capacitance, rise / fall | 27.6 / 30.8 fF |
| leakage over the eight states | 112 to 135 nW |

D drives the master's pass devices directly, as in hx_dlxp_1, so it loads its driver with
about 30 fF while CLK = 0. The split-gate buffers set the leakage.

## Benches

`persistcells/benches/toggle.py` finds the divide-by-two rate of hx_dfxp_1 and of the extracted
sg13g2_dfrbp_1. `persistcells/benches/clkcap.py` measures the CLK charge over its swing for
both. Both read `$SIGNOFF_NETLIST` and `$SIGNOFF_HEADER` as signoff's command benches do.

The benches were run by hand on the schematic hx_dfxp_1 against the extracted
sg13g2_dfrbp_1 on 2026-12-21. The toggle bench then used 12 steps from a 2 ns bracket, a 10 ps
step cap and a 40 ns settle.

| corner | fmax (GHz) | sg13g2_dfrbp_1 (GHz) | ratio | CLK (fF) | sg13g2_dfrbp_1 (fF) |
|---|---|---|---|---|---|
| tt | 4.15 | 3.24 | 1.28 | 2.65 | 2.67 |
| ss | 2.53 | 1.96 | 1.29 | 2.34 | 2.38 |

These are schematic figures beside an extracted kit cell, not the specification's row. The
extracted flop's toggle rate comes from signoff once hx_dfxp_1 is part of `make`. The bench's
present settings are 10 steps from a 1 ns bracket, a 50 ps step cap and a 20 ns settle.
