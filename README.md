# PLEAT

PLEAT is a clock-generator IP for a system-on-chip on ASAP7: an integer-N charge-pump PLL that multiplies a
250 MHz reference to 2.5 to 4.0 GHz in 250 MHz steps (N = 10 to 16) from 0.7 V ±5%, -40 to 125 C. Its four-stage
differential ring VCO carries a shaped band bank: a base cell and seven switched cells at every ring node, each a pair
of MOS varactors and a fixed MOS capacitor coupled to the node through a metal finger capacitor, each sized from its
own Cmin and Cmax by the four-step procedure of *A 90nm, Low Power VCO with Reduced KVCO and Sub-band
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

Figures of the clean-clone run of commit 4c0d651 (23 Dec 2026: `.ci/run` with an empty HOME, 8 cores, started
15:55 UTC), where a bench of it had finished when this was written. Its loop, cp_pulse and divider benches had not
all finished, so where that run has no figure yet a row gives design runs (`signoff sim`, one bench at one corner)
and names them. Corners are given in the order tt / ss / ff / ss_fastrc / ff_slowrc. "Old" is the sign-off run of 2ef961d, before the pump, bias and
drive-chain repairs.

| row (limit) | figure | met | old |
|---|---|---|---|
| coverage_low (≤ 2.5 GHz) at 0.20 V, worst of nominal and seeds 1-4 | 2.3837 / 2.3863 / 2.3360 / 2.4020 / 2.3266 GHz | yes | ff, ff_slowrc missed |
| coverage_high (≥ 4.0 GHz) at 0.50 V, same | 4.0847 / 4.0209 / 4.0272 / 4.0043 / 4.0701 GHz | yes | ss, ff, ss_fastrc missed |
| band_overlap (≥ 30 %) at 0.20 and 0.50 V | -6.3 / 2.6 / -18.5 / 3.1 / -19.8 % | no | -21.1 to -1.1 % |
| kvco_flatness (≤ 15 %) | 4.6 / 5.4 / 5.4 / 5.4 / 6.2 % | yes | 2.2-4.2 % |
| trim_residue (project row, ≤ 4 %) | 2.53 / 2.53 / 3.03 / 2.53 / 2.02 % | yes | 1.52-17.17 % |
| start_failures (project row, max 0) | 8 at every corner | no | 5 / 7 / 1 / 6 / 0 |
| fallback (stretch, gates nothing) | f_low 2.3115-2.4381, f_high 4.0556-4.2088 GHz, overlap -168 to -144 %, KVCO spread 49-53 % | — | — |
| bandwidth_low / high (5.6-10.4 MHz), nominal and seeds 1-4 at the pump's offset | least 4.179 / 5.077 / 3.805 / 5.030 / 2.663, greatest 12.603 / 11.627 / 8.822 / 11.708 / 9.876 MHz | no | 5.002-13.031, no ss figure |
| phase_margin (≥ 50°), same | 52.30 / 51.32 / 54.46 / 55.47 / 54.97° | yes | 38.96° at ss (log) |
| cold_start (≤ 5 µs), relock (≤ 1.5 µs) | 2.806 / 2.810 / - / 2.798 / - µs; relock 0.556 / 0.560 / - / 0.524 / - µs; at ff and ff_slowrc the bench's log ends after the fit (probably its 25-minute limit, now 50) | tt, ss, ss_fastrc | no ss figure |
| jitter (≤ 5 ps, 4 ps stretch), an estimate | 3.32 / 3.09 / - / 3.17 / 3.07 ps | so far | 2.91-3.96, no ss figure |
| model_checks (project row, max 0) | 0 at tt, ss, ss_fastrc | so far | 4 at tt |
| lock, lock_typical (≤ 80 ps) | 0.91 / 3.65 / 3.49 / 5.03 / 9.20 ps (settling runs of that run) | yes | 0.92-3.68 ps |
| model_agreement (≤ 20 %), worse of the 300 ps start and the 10 ps step | 11.06 / 3.43 / 6.38 / 3.63 / 0.74 % (small step 6.83 / 3.43 / 6.38 / 3.63 / 0.68 %) | yes | 4.95-8.81 % (large step only) |
| power at 4.0 GHz (≤ 12 mW) | design run of 2366358 at ss_fastrc 2.034 mW; 1.885 mW at tt on the pump alone (7476441) | yes | 1.567 mW |
| spur, stretch (≤ -32 dBc) | design runs: -48.0 dBc at tt, -51.0 at ss_fastrc | yes | -61.9 to -48.0 dBc |
| cp_balance (project row, ≤ 3 %) | design runs of 2366358: 40.17 / 54.88 / 35.64 / 49.92 / 35.55 % | no | 17.38-38.78 % |
| cp_static_offset (project row, ≤ 20 ps) | same runs: 11.60 / 13.33 / 9.60 / 10.68 / 9.60 ps | yes | 2.12-9.39 ps |
| cp_slope_ratio, cp_extra_charge, cp_dump (project rows: 3 %, 10 %, 5 mV) | same runs: 13.4-35.6 %, 26.6-64.4 %, 21.8-31.9 mV | no | new rows |
| logic_bench (0 failures) | 38 of 398 cases, every one a lock point of today's VCO (design run of b0f6aeb) | no | 38 of 392 |
| model_sims (0 failures) | 0 (design run of ff59566) | yes | 0 |
| divider_counts (project row, max 0) | 0 at tt, ss and ss_fastrc in that run | yes | 0 |
| bypass_pulse (≥ 90 ps), seed 1 | 124.77 / 124.65 / 124.57 / 124.62 / 124.55 ps | yes | 121.44-122.74 ps |
| flow rows | not built | no | — |

In that run the bands bench took 19.7-23.0 CPU minutes a corner and the model bench 17.3-18.5, with ten benches
sharing eight cores, against budgets of 14 and 10; cp_pulse took 8.7-11.7 in its design runs (budget 10) and the loop
bench 18.3-21.5 (budget 20).

What changed, and why rows moved (doc/failures.md, doc/design_review.rst):

- The ring's drive chain and bias (design review R3, R4, S7, S8). The stage's header and footer now match
  ring_trim's diodes in flavour and length, the ring's reference is 2·I_u from the pump reference instead of the
  constant-gm core, the start-up is held off, and the trim runs at twice the current with repeated devices. Trim
  residue and coverage are met at every corner. The reference needs 53 ns to settle, so the bands bench's start run
  (4 ns after its ramp) sees every band static, and start_failures reads 8 until that run waits for the bias.
- The pump (S1, S2). Inverters on up, upb, dn and dnb turn the steering switches fully, which removed most of the
  extra charge near zero skew, and a dump buffer leaf (cp_dump) replaces the 20 µA followers. The balance rows read
  worse than before because the bias leaf's added devices redraw every seeded offset of the pump.
- The model's pump is fitted per side from cp_pulse's settled sweep, with its slope at the lock's own offset, and
  bandwidth and margin are taken over nominal and seeds 1-4. The loop bench adds the 10 ps step after lock.
- The logic (S3, S4): pump writes restart through PARK, the pump and divider are released on the same edge after a
  reference loss, and a mux switch without an ack sets the error bit and holds the output on the reference.

`make loop` runs the whole transistor loop with the logic in d_cosim (below). Its last runs were on 556ea1d's leaves
(bench of fbd860a, design runs, not in CI): lock 70.0 reference cycles after close at tt (lock_error_ps 5.63) and
73.0 at ss (7.32 ps), step_error_pct 18.20 and 29.74 % because the preset holds vctrl at vmid until close. It has not
been run on the repaired pump, bias and logic; each run takes about 153 CPU minutes.

Plots (each generated, with its generator named on it): `doc/bands_tt.png`, the eight bands' tuning curves at tt
in both modes over the accept window (tools/plot_bands.py from the bands bench's tt log of the sign-off run of
04b507d, before the drive-chain repair); `doc/lock_tt.png`, vctrl and the phase error of the settling run at tt from
the 300 ps start (tools/plot_lock.py from the lock.csv of a design run of the earlier 200-cycle loop bench on
c821c71's leaves).

Where the design stands against its plan: the bank is rebuilt from its third repair (design review R1), with no
switch on the ring's nodes, and its varactor pairs set to 0.8 of the first rebuild's. In the bands design runs of
b80d429 with it (nominal, tt, ss and ff) the bands overlap by 36.6-38.8 % at the accept points, but KVCO at vmid is
1.16 to 1.71 GHz/V against the 0.85-1.20 budget, because the gain curve is a bell (doc/failures.md). The results
table above gives the old bank's figures until a sign-off run has measured the new one. The pump misses its
balance, slope ratio, extra-charge and dump rows.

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
