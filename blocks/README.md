# PLEAT blocks

One leaf a file: `blocks/LEAF.sch`, an xschem schematic of ASAP7 FinFETs (`asap7/nfet.sym`, `asap7/pfet.sym`:
instance names start with N, attributes `model`, `nfin`, `l`) and ideal R and C (xschem's `res.sym`, `capa.sym`).
In a redrawn leaf (ring_stage, ring_trim, pfd) devices are joined by wires in signal-flow order (inputs on the left, outputs on
the right, vdd at the top, vss at the bottom), with each internal net named on its wire and labels (`lab_pin.sym`)
only where a net leaves the row; the others still join their devices by labels on the pins. Ports are
`ipin`/`opin`/`iopin`. The reason for each size is a text beside its device. No behavioural source sits inside a
leaf. A device repeated as equal small instances (against mismatch) is one symbol with a vector name, `Nnd[1:9]`,
which xschem netlists as `Nnd[1]` to `Nnd[9]`; no subcircuit carries m=.

- Every local net of a leaf carries a wire capacitor `{cwire}` to vss (0.15 fF; `make wires` doubles it).
- Every ideal resistor is `{R*rspread}`, every ideal capacitor `{C*cspread}` (the corner's passive spread).
- Supplies are `vdd` and `vss`; logic levels are the rails. Buses are spelled bit by bit, MSB first: `pump2 pump1 pump0`.
- A leaf with parameters (bank_cell: `ns nr nf`) has a symbol `LEAF.sym` whose template gives their defaults.
- The SPICE levels above the leaves (`blocks/levels/*.spice`: vco, divider, pleat_analog) are hand-written
  subcircuits of leaf instances only.

`make netlists` writes `build/netlists/LEAF.spice` from each schematic with xschem in batch mode
(`tools/netlist.sh`); a pin without a label fails it. Each `.sch` is its leaf's source; a changed leaf is redrawn in
xschem with its wires in signal-flow order.

## Ports (order as in the netlist)
| leaf | ports |
|---|---|
| pfd | ref fb rst up upb dn dnb vdd vss (rst is active low: the PFD is held reset, up and dn low, while rst is low; pleat_analog ties it to ref_ok) |
| lockwin | up dn ref inwin side vdd vss |
| refmon | ref ref_ok vdd vss |
| cp | up upb dn dnb pump2 pump1 pump0 en iref vcp vdd vss (Icp = I_u·(10 + pump); en high: pump on) |
| cp_dump | vcp dump nb iref vcasp vdd vss (inside cp: holds dump at vcp; sources a fixed 16 I_u, sinks the rest) |
| lf | vcp vctrl vss |
| vpreset | vcp vmid vlo vhi sel1 sel0 en vdd vss |
| ring_stage | inp inn outp outn vtp vtn vdd vss |
| bank_cell | node bp en vss (params ns nr nf: slvt and sram varactor fins, fixed-capacitor fins; in while en is high) |
| bank_bias | shaped vctrl vfix bp vdd vss (bp, the bank's plate net: on vctrl while shaped is high, else on vfix) |
| ring_trim | ib trim2 trim1 trim0 vtp vtn vdd vss |
| ring_buf | inp inn out outb vdd vss |
| presc23 | ck mc out vdd vss |
| swallow | pin p3 p2 p1 p0 s rst fb mc vdd vss |
| fcount | ck gate clr q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss |
| bias | en vdd vss iref ib_ring ib_misc vmid vlo vhi (iref: the bias sinks I_u from the pump's iref pin; ib_ring: the bias sinks the ring's reference, 2 I_u, from it; ib_misc: the spare 20 uA from the core) |
| bypass_mux | ck_pll ck_ref sel rst_n out ack vdd vss |
| outbuf | in out vdd vss |
