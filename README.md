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
divider as XSPICE models (d_osc, d_fdiv) fitted by the bench at the corner: the chosen band's tuning curve at four
levels around the lock estimate, scaled by one run that carries the deck's own loads on the ring, the VCO port's
capacitance and the transistor divider's latency. It starts at N = 16 with the reference 300 ps ahead and runs 140
reference cycles; lock_error_ps is the worst error over the 64 cycles after the lock count (64 consecutive in-window
cycles) completes. The same start is run on the real-number model with the bench's own fit (pump currents at the
lock voltage, filter, window), and step_error_pct is the largest difference of the two responses, cycle by cycle
from loop close, as a share of the start. Once locked (reference cycle 141, after the judged cycles) the reference
moves 10 ps earlier and the model takes the same step; each answer is taken from its mean over the 8 cycles before
the step and compared cycle by cycle, as a share of 10 ps, until both stay within 10 % of the step. step_error_pct is
the worse of the two comparisons. Both runs use the same fitted VCO and divider, so step_error_pct judges the pump,
detector and filter; the pump of the model is fitted per side from the settled charge sweep of cp_pulse, with its
slope at the lock's own offset. Then ten reference cycles of the whole transistor deck start from the
settling run's voltages with the reference 20 ps ahead; they give power, spur, the VCO edge count of every fb period
(loop_counts) and the sign of the pump's charge in every cycle (loop_sign).

Figures of the sign-off run that CI made on a clean clone of commit 2ef961d (23 Dec 2026: `.ci/run` with an empty
HOME, `make test`, `signoff run -j 10 signoff/pleat.toml`; exit 0, verdict SIGNOFF OPEN, spec 11 of 28 passed, all
that failed is on the pending list; `make test` took 2668 s of wall time on 8 cores and the benches printed about 340
CPU minutes in all). Corners are given in the order tt / ss / ff / ss_fastrc / ff_slowrc. The redrawn ring_stage and
pfd list their devices in a new order, so each seed's threshold draws fall on other devices than in earlier runs, and
the seeded figures moved with it.

| row (limit) | figure | met |
|---|---|---|
| lock_typical / lock: worst phase error over the 64 cycles after the lock count (≤ 80 ps) | 1.19 / 3.68 / 2.93 / 0.92 / 3.52 ps | yes |
| model_agreement: step_error_pct (≤ 20 %) | 4.95 / 7.65 / 8.81 / 8.64 / 5.34 % | yes |
| loop_counts, loop_sign (project rows, max 0) | 0 and 0 at every corner (signs judged from the pump's no-charge point, -4.65 to +5.88 ps) | yes |
| power at 4.0 GHz (≤ 12 mW) | 1.567 mW at tt | yes |
| spur, stretch (≤ -32 dBc) | -48.0 / -52.4 / -61.9 / -52.2 / -53.7 dBc | yes |
| coverage_low (≤ 2.5 GHz) at 0.20 V, worst of nominal and seeds 1-4 | 2.3412 / 2.2931 / 2.6878 / 2.3529 / 2.6760 GHz | no |
| coverage_high (≥ 4.0 GHz) at 0.50 V, worst of nominal and seeds 1-4 | 4.0720 / 3.6357 / 3.9610 / 3.9072 / 4.1545 GHz | no |
| band_overlap (≥ 30 %) at 0.20 and 0.50 V | -10.8 / -4.7 / -21.1 / -1.1 / -20.8 % (gaps between bands) | no |
| kvco_flatness (≤ 15 %) | 2.3 / 2.2 / 3.8 / 4.2 / 3.7 % | yes |
| trim_residue (project row, ≤ 4 %) | 1.52 / 11.11 / 17.17 / 4.55 / 16.67 % | no |
| start_failures (project row, max 0): bands static after a 1 ns supply ramp | 5 / 7 / 1 / 6 / 0 | no |
| fallback (stretch, gates nothing) | f_low 2.347-2.444 GHz, f_high 4.002-4.282 GHz, overlap -185 to -149 %, KVCO spread 51-54 % | — |
| bandwidth_low / bandwidth_high (5.6-10.4 MHz) | least 5.371 / - / 5.517 / 5.546 / 5.002 MHz, greatest 10.967 / - / 6.284 / 13.031 / 7.091 MHz; ss no value (log 5.285 / 17.418) | no |
| phase_margin (≥ 50°) | 55.07 / - / 58.47 / 53.81 / 59.59°; ss no value (log 38.96) | no |
| cold_start (≤ 5 µs), relock (≤ 1.5 µs) | 2.814 / - / 3.114 / 2.738 / 3.198 µs; relock 0.684 / - / 0.728 / 0.488 / 0.896 µs; at ss N = 16 gets no lock flag, so the model bench gives no value there | no |
| jitter (≤ 5 ps, 4 ps stretch), an estimate | 3.96 / - / 3.90 / 2.91 / 3.26 ps; ss no value (log 3.97) | no |
| model_checks (project row, max 0) | 4 at tt (N = 10 locks at vctrl 0.500 V), 0 at ff, ss_fastrc, ff_slowrc; ss no value | no |
| cp_balance (project row, ≤ 3 %) | 24.87 / 31.92 / 34.69 / 17.38 / 38.78 % | no |
| cp_static_offset (project row, ≤ 20 ps) | 2.12 / 9.39 / 5.24 / 3.89 / 5.85 ps | yes |
| bypass_pulse (≥ 90 ps), seed 1 | 122.09 / 122.59 / 121.44 / 122.74 / 121.52 ps | yes |
| divider_counts (project row, max 0) | 0 at every corner | yes |
| logic_bench (0 failures) | 38, every one a lock point of today's VCO | no |
| model_sims (0 failures) | 0 in Icarus and Verilator | yes |
| flow rows | not built | no |

The loop bench picks trim / band / lock voltage 100 / 0 / 0.460 V at tt, 111 / 0 / 0.498 V at ss, 000 / 1 / 0.479 V at
ff, 110 / 0 / 0.453 V at ss_fastrc and 000 / 1 / 0.498 V at ff_slowrc.

CPU minutes a corner in that run (the architecture's budget in brackets): bands 14.2-16.8 (15), model 9.1-10.3 (10),
loop 20.8-25.5 (20), cp_pulse 4.3-4.6 (5), bypass 7.5-8.8 (10), divider 5.2-7.7 (8); logic and modelsim under a minute
each. Every bench took longer than in the run of 04b507d on the same leaves (loop 17.3-20.4 then), so the machine was
slower, and the loop, bands and model benches are over their budgets at some corners.

`make loop` runs the whole transistor loop with the logic in d_cosim (below). It holds C1 at the start voltage until
the logic closes the loop, so the loop closes from it as the model does. Its runs on 556ea1d's leaves (bench of
fbd860a, design runs, not in CI) flagged lock 70.0 reference cycles after close at tt (lock_error_ps 5.63, codes
4 / 0 / 0.4600 V) and 73.0 at ss (7.32 ps, codes 7 / 0 / 0.4979 V), with the model's count at 67 and 69 cycles, no
lock drop and 16 VCO edges in every fb period. step_error_pct against the model reads 18.20 % at tt and 29.74 % at ss,
because the preset holds vctrl at vmid until close (start errors 342 and 454 ps against 300); this is not traced
further. Each run took about 153 CPU minutes of simulation.

Plots (each generated, with its generator named on it): `doc/bands_tt.png`, the eight bands' tuning curves at tt
in both modes over the accept window (tools/plot_bands.py from the bands bench's tt log of the sign-off run of
04b507d); `doc/lock_tt.png`, vctrl and the phase error of the settling run at tt from the 300 ps start
(tools/plot_lock.py from the lock.csv of a design run of the earlier 200-cycle loop bench on c821c71's leaves).

Where the design stands against its plan (doc/design_review.rst): the bank's NMOS plate switches rectify the ring's
swing, so KVCO at the lock points spans 0.60-2.35 GHz/V (design review R1) and the bands leave gaps at the accept
points; the bandwidth and phase margin rows fail at the end N. Mismatch moves the ring about 9 % (σ) against a trim
on its end codes (R3), the bias start-up never turns off at the fast corners (R4), the ring can rest static after a
fast supply ramp (R5), and the pump misses its balance (R8). Repairs stand on branches and are not merged
(doc/failures.md):

- vco-repair3, the bank's third repair (varactors coupled through metal finger capacitors, two knees): the ring
  costs 0.7 times main's a cycle, KVCO stays in 0.93-1.10 GHz/V at tt and every band starts from a supply ramp, but
  KVCO falls to 0.79 GHz/V at ss and rises to 1.24 at ff_slowrc.
- bias-repair, the bias and ring_trim repair (start-up held off, mirrors and trim legs repeated as 1- to 3-fin
  instances): the ring's σ falls to 4.3 % at tt and trim residue stays within 3.54 % at all five corners, but the
  core's noise without the start-up's leak raises the model bench's jitter at tt from 4.60 to 7.99 ps.
- combo, the two together with the wider trim legs repeated: trim residue within 3.45 % and a ring that starts in
  every band at all five corners, but 3.90 GHz at the top at ss and ss_fastrc and 14.6 % overlap at ff (bands
  design runs); the loop, model and bypass benches have not run on it.

Every figure above names the run that made it. What is not met or not built yet is listed, each with its reason, in
`signoff/pending`, which CI prints.

## The two commands

On a fresh machine of this project's kind (ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT` and `signoff` on
PATH), these do all the set-up themselves:

- `make loop` — the main job: the whole loop on transistors at one corner (`CORNER=tt` by default; `tt ss ff
  ss_fastrc ff_slowrc`, any other name stops with an error naming these five), N = 16, with the logic (rtl/) built
  by Verilator into ngspice's d_cosim. It writes the leaf netlists from the schematics, fits the codes by the logic's
  counting rules, writes them through the register block's overrides, closes the loop with the reference 300 ps
  ahead and runs to the lock flag and 64 cycles more, printing its progress, lock time, lock error and the model's
  response to the same start. It costs about 2.5 CPU hours a corner, so it is not in CI.
- `make test` — the tests: the project's own (`pytest`), then `signoff run -j 10 signoff/pleat.toml`, then the
  pending list. `.ci/run` installs what these use (Python packages) and calls `make test`.

`signoff` is a tool this project needs: it is the project's sign-off, and it is not part of this repository. Only a
last line of **SIGNOFF PASS** from `signoff run signoff/pleat.toml` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and is not a sign-off.

Other targets: `make bands` (tuning curves, both modes, seeds 1-4), `make bands-sweep` (seeds 1-8 on every band
and level, about 47 CPU minutes), `make logic` (lint, synthesis, d_cosim check and the logic's testbench), `make
model` (the loop model fitted at the corner, about 9 CPU minutes, then its benches in Icarus and Verilator), `make
budget` (the jitter estimate by source), `make bypass` (the full bypass sweep, seeds 1-8, about 60 CPU minutes),
`make review`, `make blocks`, `make plots`. `make flow`, `wires` and `datasheet` are not built yet and
say so. The sign-off loop bench alone is `python3 benches/loop.py` (about 20 CPU minutes a corner).

## Layout of the repository
- `blocks/` — one xschem leaf a file (`blocks/README.md`: conventions and ports), ASAP7 device symbols in
  `blocks/asap7/`, the hand-written SPICE levels above the leaves in `blocks/levels/` (vco, divider, pleat_analog).
- `rtl/` — the control logic (`rtl/README.md`: ports, registers, sequencer); `model/` — the loop equations, the
  real-number SystemVerilog model of the analog side and the jitter estimate (`model/README.md`).
- `benches/` — the sign-off benches (`loop.py`, `bands.py`, `model.py`, `cp_pulse.py`, `bypass.py`, `divider.py`,
  `logic.py`, `modelsim.py`), the whole loop with the logic (`loop_cosim.py`), the design benches of the findings,
  and the bench runner `benches/lib/` (with the pump charge sweep that cp_pulse, model and loop share).
- `signoff/` — `pleat.toml` (benches, cells), the locked `pleat.limits.toml`, and `pending`.
- `doc/` — `design_review.rst` (the review table: F1 to F11, cases 1 to 3, R1 to R16), `failures.md`, plots.
- `tests/` — the project's own tests; `tests/cases/` holds the inputs it writes.
- `tools/` — netlisting and plot generators.
