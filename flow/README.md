# PLEAT logic flow

The control logic (rtl/, top `pleat_ctrl`) goes through the stock OpenROAD-flow-scripts ASAP7 platform at 250 MHz.
`make flow` runs `benches/flow.py`, which calls the flow's own Makefile from the project's root with
`DESIGN_CONFIG=flow/config.mk`. Every result, log and report lands under `build/flow`, named by relative paths, so a
copy of the project builds in its own tree. The flow itself is read-only.

| file | contents |
|---|---|
| `config.mk` | ORFS design configuration: sources, corners, floorplan, repair settings |
| `pleat_ctrl.sdc` | constraints in ps and fF |
| `post_cts.tcl` | repair on the built tree (ORFS POST_CTS_TCL) |

## Corners and repair

Synthesis maps on the slow library (`CORNER = WC`). Placement, the clock tree and routing work with two corners
loaded, slow and fast (`CORNERS = slow fast` on the platform's WC and BC NLDM lists), so hold is repaired where it
is tightest. The tree's own repair step is skipped (`SKIP_CTS_REPAIR_TIMING = 1`), because it would run on the SDC as
read before the tree. `post_cts.tcl` sets `::clock_tree_built`, reads the SDC again so that the clock is propagated,
and repairs setup and hold with a 30 ps margin each, then legalises. The leaf clusters are limited to 12 sinks to
keep within the SDC's fanout limit of 16.

## Constraints

| item | value |
|---|---|
| clk_ref | 4000 ps, uncertainty 50 ps setup and 20 ps hold |
| derate | 5 % early and late, on cells and nets |
| rst_n, cfg_we, cfg_addr, cfg_wdata | input delay 200 to 1600 ps from clk_ref |
| cfg_rdata, lock, ref_lost, fail | output delay 0 to 1600 ps |
| analog controls (bias_en ... bp_rst_n) | output delay 0 to 2000 ps |
| fc_q, inwin, side, ack, ref_ok | max delay 1000 ps to the first synchroniser stage, no hold check |
| inputs | driven by BUFx2 (clk_ref by BUFx4) |
| outputs | 3 fF load |
| max transition, max fanout | 250 ps, 16 |

Inputs from the analog side are static, latched or slow, and every one enters a two-flop synchroniser
(`sync_in.meta*` in `pleat_sync`, and `ref_seen*`, whose clear ref_ok drives). They are bound with
`set_max_delay -ignore_clock_latency` to those first stages and have no hold check.

## Bench

The bench deletes `build/flow`, runs the whole flow, and then times the routed database with its extracted SPEF in
one OpenROAD session a corner: the platform's slow list alone, then the fast list alone, each with the committed SDC
and its derates. It takes the worse slack of the two, counts slew, capacitance and fanout violators at each corner,
antenna violations (check_antennas) and the entries of the detailed router's DRC report. A missing result, report
or summary line stops it with a non-zero exit. Power is read at the typical library with a stated activity: every
data input toggles once in ten reference cycles and the timer propagates that through the logic, while clk_ref
switches every cycle. In lock almost every register holds, so the figure bounds the logic's power there.

Figures of the design run `signoff sim signoff/pleat.toml flow` on 735893e (7.26 CPU minutes, the flow on two
threads): 261 flip-flops and 2838 cells in 689 um² of core at 46 % utilisation, with 204 hold buffers (203 placed on
the built tree, 1 after global routing).

| figure | slow | fast | printed |
|---|---|---|---|
| setup slack (ns) | 0.395 | 0.583 | setup_slack_ns = 0.395 |
| hold slack (ns) | 0.055 | 0.029 | hold_slack_ns = 0.0286 |
| slew / capacitance / fanout violations | 0 / 0 / 0 | 0 / 0 / 0 | |
| routing DRC, antenna | | | 0, 0 (violations = 0) |
| power at typical (mW) | | | power_mw = 0.389 |

The worst setup path at both corners is the combinational register read from cfg_addr to cfg_rdata, which has 800
ps between its input and output budgets. The worst hold path is a register to register path at fast (regs.bypass to
sel_want).

`make layout-plot` draws `doc/logic_layout.png` from the GDS of the last flow run.

## Layout fault

`tests/faults/sdc_max_delay_ns.patch` gives the analog inputs' bound in ns (`set_max_delay 1.0`) where the SDC is in
ps. The flow then routes with a 1 ps bound that no path can meet and finishes without an error. In a copy of
57ff1d5's tree with 735893e's bench and the patch applied, the flow bench printed setup_slack_ns = -0.0556 (slow; -0.026 at fast) against
0.395 unpatched, with hold at 0.0288 ns, no violation and 0.389 mW (9.3 CPU minutes).
`signoff run -j 1 signoff/pleat.toml --only faults` on 4e6c603 planted it in its own copy and passed the fault
(setup_slack_ns 0.3950 clean, -0.0556 planted; 686 s for both flow runs in turn).
