# PLEAT

PLEAT is a clock-generator IP for a system-on-chip on ASAP7: an integer-N charge-pump PLL that multiplies a
250 MHz reference to 2.5 to 4.0 GHz in 250 MHz steps (N = 10 to 16) from 0.7 V ±5%, -40 to 125 C. Its four-stage
differential ring VCO carries a shaped band bank: seven switched MOS-varactor branches at every ring node, each sized
from its own Cmin and Cmax by the four-step procedure of *A 90nm, Low Power VCO with Reduced KVCO and Sub-band
Spacing Variation* (section IV-A), so that gain and band spacing stay flat over eight bands. It is a pre-layout
design on the kit's predictive models; the requirements are `../shared/specification.md` (not part of this
repository) and their limits the locked `signoff/pleat.limits.toml`.

```
 ref ──┬─> refmon ─ ref_ok ──────────┐ (missing edge: reset PFD, pump off at once)
       │   ┌─────┐ up/dn ┌───────────▼┐vcp LF ┌─────────────────────────┐ ck/ckb ┌────────────┐ clk_out
       ├──>│ PFD │──────>│ CP + DAC   │──┬──>│ 4-stage diff ring        │───────>│ bypass mux │───> 20 fF
       │   └──┬──┘   │   └────▲───────┘vctrl │ + band bank, 3-bit trim  │        │ + outbuf   │
       │      │fb  lockwin (|up-dn| vs 80 ps)│ └────────────┬────────────┘        └─────▲──────┘
       │   ┌──┴───────────────┐  vpreset (vmid, 0.20, 0.50 V)│ck                   sel, ack│
       │   │ swallow counter  │<── TSPC 2/3 <───────────────┘──> fcount (gated count)     │
       │   └──────────────────┘      bias: constant-gm core, V/R pump reference, taps      │
       └──> logic (SystemVerilog, clk_ref only; not built yet): sequencer, lock, ref loss, registers
```

## Results

RESULTS_TABLE

Every figure above names the run that made it. What is not met or not built yet is listed, each with its reason, in
`signoff/pending`, which CI prints.

## The two commands

On a fresh machine of this project's kind (ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT` and `signoff` on
PATH), these do all the set-up themselves:

- `make loop` — the main job: the whole PLL on transistors at one corner (`CORNER=tt` by default; `tt ss ff ss_fastrc
  ff_slowrc`, any other name stops with an error naming these five), N = 16, from loop close. It writes the leaf
  netlists from the schematics, re-measures the ring at the corner (trim by the logic's counting rule, band and lock
  voltage for 4.0 GHz), runs the loop and prints lock error, power, reference spur and CPU time. Until the logic
  exists, the bench sets the codes itself; the cold start from reset with the logic in d_cosim is not built yet.
- `make test` — the tests: the project's own (`pytest`), then `signoff run signoff/pleat.toml`, then the pending
  list. `.ci/run` installs what these use (Python packages) and calls `make test`.

`signoff` is a tool this project needs: it is the project's sign-off, and it is not part of this repository. Only a
last line of **SIGNOFF PASS** from `signoff run signoff/pleat.toml` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and is not a sign-off.

Other targets: `make bands` (tuning curves, both modes), `make swap` (the behavioural-to-transistor swap ladder),
`make review` (the design benches of the review's findings, docs/review.md), `make plots`. `make model`, `budget`,
`flow`, `wires` and `datasheet` are not built yet and say so.

## Layout of the repository
- `blocks/` — one xschem leaf a file (`blocks/README.md`: conventions and ports), ASAP7 device symbols in
  `blocks/asap7/`, the hand-written SPICE levels above the leaves in `blocks/levels/` (vco, divider, pleat_analog).
- `benches/` — the signoff benches (`loop.py`, `bands.py`, `bypass.py`), the design benches of the review's findings,
  the bench runner `benches/lib/`, and the behavioural stand-ins `benches/behav/` used only by the swap ladder.
- `signoff/` — `pleat.toml` (benches, cells), the locked `pleat.limits.toml`, and `pending`.
- `docs/` — `review.md` (findings F1 to F11 and the second review's cases), `failures.md`, plots.
- `tests/` — the project's own tests; `tests/cases/` holds the inputs it writes.
- `tools/` — netlisting, the schematic drawing aid, plot generators.
