# PLEAT

PLEAT is a clock-generator IP for a system-on-chip on ASAP7: an integer-N charge-pump PLL that multiplies a
250 MHz reference to 2.5 to 4.0 GHz in 250 MHz steps (N = 10 to 16) from 0.7 V ±5%, -40 to 125 C. Its four-stage
differential ring VCO carries a shaped band bank: seven switched MOS-varactor branches at every ring node, each sized
from its own Cmin and Cmax by the four-step procedure of *A 90nm, Low Power VCO with Reduced KVCO and Sub-band
Spacing Variation* (section IV-A), so that gain and band spacing stay flat over eight bands. It is a pre-layout
design on the kit's predictive models; the limits of its specification are the locked
`signoff/pleat.limits.toml`.

```
 ref ──┬─> refmon ─ ref_ok ──────────┐ (missing edge: reset PFD, pump off at once)
       │   ┌─────┐ up/dn ┌───────────▼┐vcp LF ┌─────────────────────────┐ ck/ckb ┌────────────┐ clk_out
       ├──>│ PFD │──────>│ CP + DAC   │──┬──>│ 4-stage diff ring        │───────>│ bypass mux │───> 20 fF
       │   └──┬──┘   │   └────▲───────┘vctrl │ + band bank, 3-bit trim  │        │ + outbuf   │
       │      │fb  lockwin (|up-dn| vs 80 ps)│ └────────────┬────────────┘        └─────▲──────┘
       │   ┌──┴───────────────┐  vpreset (vmid, 0.20, 0.50 V)│ck                   sel, ack│
       │   │ swallow counter  │<── TSPC 2/3 <───────────────┘──> fcount (gated count)     │
       │   └──────────────────┘      bias: constant-gm core, V/R pump reference, taps      │
       └──> logic (SystemVerilog, clk_ref only, rtl/): sequencer, lock, ref loss, registers
```

## Results

The loop is judged in two runs, because the whole transistor loop costs over 30 CPU minutes a corner. The settling
run has the PFD, pump, filter, lock window, reference monitor, bias and preset on transistors, and the VCO and
divider as XSPICE models (d_osc, d_fdiv) fitted by the bench at the corner: the chosen band's tuning curve at seven
control voltages, the VCO port's capacitance and the transistor divider's latency. It starts at N = 16 with the
reference 300 ps ahead and runs 200 reference cycles; lock_error_ps is the worst error over the 64 cycles after the
lock count (64 consecutive in-window cycles) completes. Then ten reference cycles of the whole transistor deck start
from the settling run's voltages with the reference 20 ps ahead; they give power, spur, the VCO edge count of every
fb period (loop_counts) and the sign of the pump's charge in every cycle (loop_sign).

Figures of the sign-off run that CI made on a clean clone of commit 64dc15e (22 Dec 2026: `.ci/run` with an empty
HOME, `make test`, `signoff run -j 10 signoff/pleat.toml`; exit 0, verdict SIGNOFF OPEN, all that failed is on the
pending list; `make test` took 1902 s of wall time on 8 cores). "Design run" marks a figure from a bench outside
sign-off. Each row names its run.

| row (limit) | figure | run |
|---|---|---|
| lock_typical / lock: worst phase error over 64 cycles after the lock count (≤ 80 ps) | tt 5.14, ss 6.75, ff 10.17, ss_fastrc 4.81, ff_slowrc 8.57 ps; count complete at cycle 68-72 | loop, settling run, five corners, 64dc15e (sign-off) |
| loop_counts (project row: fb periods without 16 VCO edges, max 0) | 0 at every corner | loop, whole deck, five corners, 64dc15e (sign-off) |
| loop_sign (project row: cycles whose pump charge has the wrong sign, max 0) | 0 of 10 judged at every corner | loop, whole deck, five corners, 64dc15e (sign-off) |
| power at 4.0 GHz, tt (≤ 12 mW) | 1.560 mW (ss 1.358 to ff 1.948) | loop, whole deck, tt (others for reference), 64dc15e (sign-off) |
| spur, stretch (≤ -32 dBc) | worst -42.6 dBc (tt), over ten cycles that still carry a pull-in (below); ff_slowrc -58.0 | loop, whole deck, five corners, 64dc15e (sign-off) |
| coverage_low (≤ 2.5 GHz) / coverage_high (≥ 4.0 GHz), shaped, after trim | worst 2.3154 / 4.0976 GHz | bands, five corners, 64dc15e (sign-off) |
| band_overlap (≥ 30 %) | worst 40.3 % | bands, five corners, 64dc15e (sign-off) |
| kvco_flatness (≤ 15 %) | worst 3.5 % | bands, five corners, 64dc15e (sign-off) |
| fallback (stretch, gates nothing) | f_low 2.33-2.43 GHz, f_high 4.10-4.47 GHz, overlap 0 %, KVCO spread 51.9-62.2 % | bands, five corners, 64dc15e (sign-off) |
| divider_counts (project row: 0 wrong fb periods) | 0 at every corner | divider, five corners, 64dc15e (sign-off) |
| model_sims (0 failures) | 0: phase-step -3 dB frequency 15.30 MHz against 15.78 from the loop equations (N = 16), Icarus and Verilator equal | modelsim, 64dc15e (sign-off) |
| logic_bench (0 failures) | 38 failed checks, all lock points of today's VCO (33 outside 0.23-0.47 V, 5 out of reach at N = 16); every sequencing, reference-loss, write, timer and reset check passes | logic, 64dc15e (sign-off; pending) |
| bandwidth, phase margin (5.6-10.4 MHz, ≥ 50°) | tt 4.81-10.03 MHz, 56.8°; ss 4.90-16.48 MHz, 41.5° (N = 16 locks at 0.497 V, KVCO 2.36 GHz/V) | model bench (`make model`), tt and ss, design runs; not in sign-off |
| cold start (≤ 5 µs), relock (≤ 1.5 µs) | tt 2.81 µs, 0.64 µs; ss: N = 16 ends in FAIL (band 0 reads exactly the target count at 0.50 V) | model bench, tt and ss, design runs |
| jitter (≤ 5 ps; 4 ps stretch) | estimate: tt 4.76 ps, ss 4.15 ps (ring 4.75 ps at tt); divider and PFD not in it | model bench, tt and ss, design runs |
| bypass_pulse (≥ 90 ps) | tt 118.91 ps, ff 119.54 ps (seeds 1-2); ss stops: seed 1's ring cannot reach 4.0 GHz | bypass (reworked), design runs on c821c71's leaves; not in sign-off |
| model agreement, flow rows | not built | signoff/pending |

The bench picks trim / band / lock voltage tt 4 / 0 / 0.4425 V, ss 7 / 0 / 0.4965 V, ff 0 / 1 / 0.4627 V, ss_fastrc
6 / 0 / 0.4394 V and ff_slowrc 0 / 1 / 0.4987 V. It takes 21.6-25.6 CPU minutes a corner in the CI run (fit about 5,
settling run 7-9, whole-deck cycles about 9), against 66-79 for the earlier whole-loop bench; bands takes 14.6-15.5.

The whole deck runs up to 0.24 % slow against the fitted curve (tt 3.9903 GHz, ss_fastrc 3.9955, ff 3.9957; ss and
ff_slowrc 0.02-0.03 % fast), because the tuning runs load the ring's buffer with 1 fF where the deck has the divider
and the mux. Over the ten cycles the error therefore grows from 38 to 130 ps at tt (to 86 ps at ss_fastrc, 67 ps at
ff) while the pump answers it with the right sign in every cycle; the spur figures of those cycles include that
pull-in.

Plots (each generated, with its generator named on it): `doc/bands_tt.png`, the eight bands' tuning curves at tt
in both modes (tools/plot_bands.py from benches/bands.py, a93ed33's leaves); `doc/lock_tt.png`, vctrl and the phase
error of the settling run at tt from the 300 ps start (tools/plot_lock.py from the lock.csv of a design run of
benches/loop.py at tt on c821c71's leaves, the same figures as the CI run: lock_error_ps 5.14, count at cycle 69).

Where the design stands against its plan (doc/design_review.rst): KVCO at the lock point spans 0.59-1.31 GHz/V at tt and
reaches 2.36 GHz/V at ss, because the bank's NMOS plate switches rectify the ring's swing (design review R1), so the
bandwidth rows fail at the end N; the pump misses its balance (R8: 21-39 % against 3 % in charge per pulse) and its
DC accuracy at ss (F9); mismatch moves the ring about 10 % against a trim on its end codes (R3). A first repair of
the plate switches and bank was measured and not merged (doc/failures.md).

Every figure above names the run that made it. What is not met or not built yet is listed, each with its reason, in
`signoff/pending`, which CI prints.

## The two commands

On a fresh machine of this project's kind (ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT` and `signoff` on
PATH), these do all the set-up themselves:

- `make loop` — the main job: the loop bench at one corner (`CORNER=tt` by default; `tt ss ff ss_fastrc ff_slowrc`,
  any other name stops with an error naming these five), N = 16, about 21-24 CPU minutes. It writes the leaf
  netlists from the schematics, fits the VCO and divider at the corner (trim and band by the logic's counting rules),
  runs the settling run and the ten whole-deck cycles, and prints lock error, power, spur, counts, signs and CPU time.
  The whole transistor loop with the logic in d_cosim is not built yet (signoff/pending).
- `make test` — the tests: the project's own (`pytest`), then `signoff run -j 10 signoff/pleat.toml`, then the
  pending list. `.ci/run` installs what these use (Python packages) and calls `make test`.

`signoff` is a tool this project needs: it is the project's sign-off, and it is not part of this repository. Only a
last line of **SIGNOFF PASS** from `signoff run signoff/pleat.toml` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and is not a sign-off.

Other targets: `make bands` (tuning curves, both modes), `make logic` (lint, synthesis, d_cosim check and the
logic's testbench), `make model` (the loop model fitted at the corner, about 21 CPU minutes, then its benches in
Icarus and Verilator), `make budget` (the jitter estimate by source), `make bypass` (the full bypass sweep, about 45 CPU
minutes), `make swap`, `make review`, `make blocks`, `make plots`. `make flow`, `wires` and `datasheet` are not built
yet and say so.

## Layout of the repository
- `blocks/` — one xschem leaf a file (`blocks/README.md`: conventions and ports), ASAP7 device symbols in
  `blocks/asap7/`, the hand-written SPICE levels above the leaves in `blocks/levels/` (vco, divider, pleat_analog).
- `rtl/` — the control logic (`rtl/README.md`: ports, registers, sequencer); `model/` — the loop equations, the
  real-number SystemVerilog model of the analog side and the jitter estimate (`model/README.md`).
- `benches/` — the signoff benches (`loop.py`, `bands.py`, `divider.py`, `logic.py`, `modelsim.py`), the model bench
  (`model.py`), `cp_pulse.py` and `bypass.py`, the design benches of the review's findings,
  the bench runner `benches/lib/`, and the behavioural stand-ins `benches/behav/` used only by the swap ladder.
- `signoff/` — `pleat.toml` (benches, cells), the locked `pleat.limits.toml`, and `pending`.
- `doc/` — `design_review.rst` (the review table: F1 to F11, cases 1 to 3, R1 to R16), `failures.md`, plots.
- `tests/` — the project's own tests; `tests/cases/` holds the inputs it writes.
- `tools/` — netlisting, the schematic drawing aid, plot generators.
