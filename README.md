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

The figures are those of the clean-clone run of commit fe3bacc, made by `.ci/run` with an empty HOME on 8 cores with
shared/ beside it (started 26 Dec 2026 17:21 UTC; SIGNOFF OPEN, exit 0, after 6652 s of `make test`, inside CI's 7200
s; spec 5416 s, planted faults 1232 s). A `make drift` at the lowest priority shared the cores with it, and for its
first 16 minutes so did one design run of the model bench; the run of f0a9982, alone on the machine, took 5705 s
(signoff/pending, ci_cpu). Every figure equals that of the run of f0a9982, and the bands, loop, pump, bypass and
divider figures also equal those of the clean-clone run of 03d40d5. The model bench gives one of two sets of figures
from run to run with the same files (signoff/pending, bandwidth_low). This run gave the set of the runs of 4ed3ea0,
09211e2 and f0a9982, in which the phase margin misses at ff_slowrc. Corners are given in the order tt / ss / ff /
ss_fastrc / ff_slowrc.
The "0.30 fF" column is `make wires` on 95ca8cd (the same benches with every local wire load doubled, doc/wires.md):
the worst figure and its corner, "log" where the bench failed at another corner so signoff took no figure and the
bench's own printed figure is shown, and the corners where it stopped before printing one. The last column is the
earlier clean-clone run of 914ea14, where the model bench had stopped at ss_fastrc and the loop bench at ff, so (‡)
marks the model rows from design runs of d09644e and (§) the loop at ff from a design run of ae589df.

| row (limit) | figure | met | 0.30 fF, worst (corner) | 914ea14 |
|---|---|---|---|---|
| coverage_low (≤ 2.5 GHz) at 0.20 V, worst of nominal and seeds 1-4 | 2.4034 / 2.4706 / 2.3458 / 2.4876 / 2.3336 GHz | yes | 2.484 (ss) | 2.4028 / 2.4706 / 2.3461 / 2.4876 / 2.3337 GHz |
| coverage_high (≥ 4.0 GHz) at 0.50 V, same | 4.1601 / 4.0316 / 4.3748 / 4.0396 / 4.3364 GHz | yes | 3.958 (ss_fastrc) | 4.1601 / 4.0316 / 4.3749 / 4.0396 / 4.3365 GHz |
| band_overlap (≥ 30 %) at 0.20 and 0.50 V | 37.9 / 38.1 / 35.3 / 40.8 / 33.6 % | yes | 33.8 (ff_slowrc) | 37.9 / 38.1 / 35.1 / 40.8 / 34.1 % |
| kvco_flatness (≤ 15 %) | 10.2 / 5.4 / 17.6 / 5.9 / 15.4 % | no (ff, ff_slowrc) | 14.2 (ff) | 10.7 / 5.4 / 16.4 / 5.9 / 15.5 % |
| trim_residue (project row, ≤ 4 %) | 2.02 / 1.52 / 2.02 / 3.54 / 2.02 % | yes | 2.53 (tt) | 2.02 / 1.52 / 2.02 / 3.54 / 2.02 % |
| start_failures (project row, max 0), 64 ns start run | 0 / 0 / 0 / 0 / 0 | yes | 0 (tt) | 0 / 0 / 0 / 0 / 0 |
| fallback (stretch, gates nothing) | f_low 2.4112 / 2.5043 / 2.3550 / 2.4246 / 2.4018, f_high 3.9007 / 3.8160 / 4.0821 / 3.7795 / 4.1079 GHz, overlap -422.2 / -1115.8 / -1672.8 / -1848.3 / -1910.7 %; kvco flatness, bandwidths and margin not measured: the fallback bands hardly tune, so no N has a lock point (signoff/pending, fallback_mode) | — | f_low 2.536 (ss), f_high 4.112 (ff) | f_low 2.4125 / 2.5042 / 2.3545 / 2.4246 / 2.4019, f_high 3.9008 / 3.8160 / 4.0783 / 3.7795 / 4.1071 GHz, overlap -433.7 / -1115.6 / -1393.5 / -1848.8 / -2103.9 % |
| bandwidth_low / high (5.6-10.4 MHz), nominal and seeds 1-4 at the pump's offset | least 7.676 / 8.105 / 6.700 / 8.543 / 5.448, greatest 13.101 / 11.884 / 14.454 / 12.472 / 12.357 MHz | no | least 4.954 (ff_slowrc, log), greatest 12.94 (ff, log); none at tt, ss; tt 6.885-11.966 with the widened sweep of 2a450c4 (design run) | (‡) least 7.683 / 8.133 / 5.966 / 8.512 / 5.528, greatest 12.776 / 11.904 / 14.141 / 12.813 / 12.905 MHz |
| phase_margin (≥ 50°), same | 51.258 / 50.756 / 51.581 / 54.443 / 49.740° (50.119 at ff_slowrc in the other set) | no (ff_slowrc) | 53.22 (ff_slowrc, log); none at tt, ss; tt 53.215 with 2a450c4 (design run) | (‡) 51.840 / 50.714 / 52.056 / 53.971 / 48.569° |
| cold_start (≤ 5 µs), relock (≤ 1.5 µs) | 2.8380 / 2.9380 / 2.7820 / 3.0580 / 2.8820 µs; relock 0.5440 / 0.5240 / 0.5000 / 0.6080 / 0.5600 µs | yes | cold_start 2.882 (ff_slowrc, log); none at ss; relock 0.564 (tt, log); none at ss | (‡) 2.8340 / 2.9380 / 2.7820 / 3.0580 / 2.8740 µs; relock 0.5360 / 0.5240 / 0.5000 / 0.6080 / 0.5600 µs |
| jitter (≤ 5 ps, 4 ps stretch), an estimate | 2.7442 / 2.3928 / 2.4120 / 2.7218 / 3.2223 ps | yes | 2.88 (ff_slowrc, log); none at ss | (‡) 2.8301 / 2.3903 / 3.2588 / 2.7055 / 3.0748 ps |
| model_checks (project row, max 0) | 0 / 0 / 0 / 0 / 0 | yes | 0 (tt, log) | (‡) 0 / 0 / 0 / 0 / 0 |
| lock, lock_typical (≤ 80 ps) | 1.97 / 3.84 / 4.16 / 3.23 / 7.55 ps (settling runs) | yes | 6.99 (ff_slowrc, log); none at ss | 1.99 / 3.83 / 4.19 (§) / 3.22 / 7.57 ps (settling runs) |
| model_agreement (≤ 20 %), worse of the 300 ps start and the 10 ps step | 2.05 / 2.78 / 2.01 / 2.43 / 3.50 % (small step 1.24 / 2.78 / 2.01 / 2.43 / 3.50 %) | yes | 4.12 (ff_slowrc, log); none at ss | 2.14 / 3.99 / 2.17 (§) / 2.76 / 3.49 % (small step 2.10 / 3.99 / 2.17 (§) / 2.76 / 3.49 %) |
| power at 4.0 GHz (≤ 12 mW, at tt) | 2.554 / 2.098 / 3.134 / 2.294 / 2.729 mW | yes | 2.583 (tt, log) | 2.554 / 2.098 / 3.134 (§) / 2.295 / 2.730 mW |
| spur, stretch (≤ -32 dBc) | -47.8 / -49.7 / -44.3 / -53.8 / -48.0 dBc | yes | -44.2 (ff, log); none at ss | -47.8 / -49.6 / -44.3 (§) / -50.8 / -48.0 dBc |
| loop_counts, loop_sign (project rows, max 0) | 0 / 0 / 0 / 0 / 0; 0 / 0 / 0 / 0 / 0 | yes | loop_counts 0 (tt, log); none at ss; loop_sign 0 (tt, log); none at ss | 0 / 0 / 0 (§) / 0 / 0; 0 / 0 / 0 (§) / 0 / 0 |
| cp_balance (project row, ≤ 3 %) | 39.40 / 53.50 / 35.40 / 48.41 / 35.65 % | no | 62.72 (ss) | 39.40 / 53.50 / 35.40 / 48.41 / 35.65 % |
| cp_static_offset (project row, ≤ 20 ps) | 11.65 / 12.86 / 9.60 / 9.75 / 8.69 ps | yes | 18.02 (ss) | 11.65 / 12.86 / 9.60 / 9.75 / 8.69 ps |
| cp_slope_ratio (project row, 3 %) | 12.77 / 32.42 / 17.38 / 35.32 / 22.35 % | no | 35.26 (ss_fastrc) | 12.77 / 32.42 / 17.38 / 35.32 / 22.35 % |
| cp_extra_charge (project row, 10 %) | 46.30 / 63.34 / 33.51 / 61.03 / 22.52 % | no | 47.8 (ss_fastrc) | 46.30 / 63.34 / 33.51 / 61.03 / 22.52 % |
| cp_dump (project row, 5 mV) | 7.39 / 9.69 / 7.28 / 15.86 / 9.91 mV | no | 16.49 (ss_fastrc) | 7.39 / 9.69 / 7.28 / 15.86 / 9.91 mV |
| bypass_pulse (≥ 90 ps), seed 1 | 123.17 / 123.83 / 122.54 / 122.63 / 124.34 ps | yes | 122.7 (ff) | 123.15 / 123.83 / 122.46 / 122.63 / 124.25 ps |
| divider_counts (project row, max 0) | 0 / 0 / 0 / 0 / 0 | yes | 7 (ss_fastrc, log); the bench's fault: 0 at ss and ss_fastrc with the bench of 949ef89 (design runs) | 0 / 0 / 0 / 0 / 0 |
| temp_drift, temp_drift_search (project rows, max 0), at ff | 28 of 28 held lock points lost, 0 searches in FAIL (tt 26, ss 7 in `make drift` on f0a9982, doc/drift.md) | no | not run | not built |
| logic_bench (0 failures) | 38 of 398 cases, every one a lock point of the VCO | no | no wire load (no corners) | 38 of 398 cases, every one a lock point of the VCO |
| model_sims (0 failures) | 0 | yes | no wire load (no corners) | 0 |
| flow_setup_slack, flow_hold_slack (≥ 0 ns), flow_violations (max 0), logic_power (stretch) | worst of slow and fast: setup 0.395 ns, hold 0.0286 ns, 0 violations, 0.389 mW at typical (the same in the design run of 735893e, flow/README.md) | yes | no wire load (no corners) | not built |

What is open: the bank's gain curve is a bell (KVCO at vmid 1.16-1.71 GHz/V against the 0.85-1.20 budget, design
review R1), so kvco_flatness misses at ff and ff_slowrc, the bandwidth leaves its 5.6-10.4 MHz window, the margin at
ff_slowrc is 49.74° against 50° (50.12° in the model bench's other set of figures), the logic bench's band-map checks
fail, and the fallback bands hardly tune (T2). The codes the logic finds at start-up hold every N in lock for a
temperature move of 40 C only (temp_drift, design review C3; doc/drift.md). The pump misses its balance, slope ratio,
extra-charge and dump rows (S1, S2, F9), also at the crossings of supply and temperature, where every other block
meets its rows (doc/crossings.md, `make crossings` on d6b4e99). At twice the wire load band 0's top falls under 4.0
GHz at ss and ss_fastrc (W1, W2), and CI's CPU minutes exceed the architecture's 360 (704.8 in the run of f0a9982,
411.5 in that of 03d40d5, and on slower days up to 1029.9, which took CI past its 120 minutes). Each open item is
listed with its reason in `signoff/pending`, which CI prints. Every item the run of fe3bacc failed is on that list,
and it ended SIGNOFF OPEN; `signoff run --release`, under which an open item fails, ends SIGNOFF FAIL (doc/failures.md
holds the runs).

## Plots

Each plot is generated, with its generator named on it.

| plot | what it shows | made from |
|---|---|---|
| `doc/bands_tt.png` | the eight bands' tuning curves at tt in both modes over the accept window | tools/plot_bands.py, from the bands bench's tt log of the clean-clone run of 7e72430 (the rebuilt bank) |
| `doc/lock_tt.png` | vctrl and the phase error of the settling run at tt from the 300 ps start | tools/plot_lock.py, from the lock.csv of a design run of the earlier 200-cycle loop bench on c821c71's leaves |
| `doc/phase_noise_tt.png` | the output phase noise at 4.0 GHz by source, as the jitter estimate integrates it | tools/plot_noise.py, from the lock.json of `make budget` at tt on 9ee4ee2 (a design run of the model bench, 7.67 CPU minutes, jitter_ps 2.7442) |

## Planted faults

Four `[[fault]]` entries in `signoff/pleat.toml` are slips that a designer could make. Each is a patch under
`tests/faults/` that sign-off applies to a copy of the project, and each must turn a met row into a missed one. None
is a switch in the product.

| fault | slip | row that catches it | figure with the fault |
|---|---|---|---|
| lf_c2_decade | the loop filter's C2 typed 40 pF instead of 4 pF | jitter (model) | caught in the clean-clone run of 03d40d5: 6.0431 ps at ff_slowrc against 5, 4.2429-6.0431 over the five corners, 2 outside (5.1562 ps at tt; met at ss, ff and ss_fastrc: 4.4478, 4.2429, 4.5546 ps in design runs of b01e4c2, where the bench ran to its end) |
| swallow_load_bit | the swallow counter's bit 2 loads P's bit 1, so P = 5 loads as 1 | divider_counts | caught in the clean-clone run of 03d40d5: 7 at every corner |
| lock_count_32 | lock flagged after 32 consecutive in-window cycles instead of 64 | logic_checks | caught in the clean-clone run of 03d40d5: 3 |
| sdc_max_delay_ns | the analog inputs' bound written as 1.0 (ns) in the SDC, which is in ps | flow_setup_slack | caught in the clean-clone run of 03d40d5: -0.0556 ns (worst of slow and fast) |

The logic bench counts apart the checks that judge the band map (a lock point outside 0.23-0.47 V, or a target out
of the map's reach at the trim in use, where the logic ends in FAIL as it should). logic_bench holds every check and
stays in signoff/pending with the VCO's misses. The project row logic_checks holds the rest, and so judges the logic
alone.

## The two commands

On a fresh machine of this project's kind (ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT` and `signoff` on
PATH), these do all the set-up themselves:

- `make loop` — the main job: the whole loop on transistors at one corner (`CORNER=tt` by default; `tt ss ff
  ss_fastrc ff_slowrc`, any other name stops with an error naming these five), N = 16, with the logic (rtl/) built
  by Verilator into ngspice's d_cosim. It writes the leaf netlists from the schematics, fits the codes by the logic's
  counting rules, writes them through the register block's overrides, closes the loop with the reference 300 ps
  ahead and runs to the lock flag and 64 cycles more, printing its progress, lock time, lock error and the model's
  response to the same start. It costs about 2.5 CPU hours a corner, so it is not in CI.
- `make test` — the tests: the project's own (`pytest`) beside `signoff run -j 20 signoff/pleat.toml`, then the
  pending list. `.ci/run` installs what these use (Python packages) and calls `make test`.

`make loop` runs the whole transistor loop with the logic in d_cosim. Its last run, at tt on 536dac2 (design run, not
in CI, 158.8 CPU minutes of simulation), locked 99.9 reference cycles after the close with lock_error_ps 9.23, and
every one of its 165 fb periods held 16 VCO edges. The model, started from the same 761 ps, differs from it by
step_error_pct 77.98 %, which is not traced (signoff/pending, make_loop_cosim).

`signoff` is a tool this project needs: it is the project's sign-off, and it is not part of this repository. Only a
last line of **SIGNOFF PASS** from `signoff run signoff/pleat.toml` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and is not a sign-off.

Other targets: `make bands` (tuning curves, both modes, seeds 1-4), `make bands-sweep` (seeds 1-8 on every band
and level, about 47 CPU minutes), `make drift` (the drift bench at tt, ss and ff at once with the supply moves as
well, and how far each lost lock holds; writes doc/drift.md, which the datasheet reads), `make logic` (lint, synthesis, d_cosim check and the logic's testbench), `make
model` (the loop model fitted at the corner, 12-14 CPU minutes in the clean-clone run of 4ed3ea0, then its benches in Icarus and Verilator), `make
budget` (the jitter estimate by source), `make bypass` (the full bypass sweep, seeds 1-8, about 60 CPU minutes),
`make bank-cell` (one bank cell's large-signal C at its node over plate levels 0.15-0.55 V, in, fallback and out,
and per-fin figures of each flavour, at the corners of CORNERS one after another, about 0.2 CPU minutes a corner;
BRANCH=7 by default, 0 for the base; build/bank_cell/<corner>/cell_cv.json),
`make bank-table` (step 0 of the bank's sizing at CORNER: the ring with its base cells and an ideal C on every
node, f at 0.20, 0.35 and 0.50 V, then today's eight bands; about 2 CPU minutes), `make bank-procedure` (the
four-step procedure's target table from that step 0, with fins where the one-cell bench's file is there),
`make review`, `make blocks`, `make plots`, `make wires` (every bench with transistor corners at a doubled wire
load beside a sign-off run, BASELINE=build/signoff/pleat by default; over an hour on eight cores; writes
doc/wires.md), `make crossings` (each block's shortest bench at ss cold, ff hot at 0.665 V and ss hot at 0.735 V, beside ss and ff, three runs at a time, about 65 minutes; writes doc/crossings.md). `make flow` (the logic through the stock OpenROAD-flow-scripts ASAP7 flow at 250 MHz and its bench, about 9 CPU minutes on two threads; flow/README.md), `make layout-plot` (doc/logic_layout.png from the flow's GDS). `make datasheet` writes doc/datasheet.md from the last sign-off run (DATASHEET_RUN=build/signoff/pleat, named in it as RUN_NAME) and the documents of `make wires`, `make crossings` and `make loop`; a missing or garbled input stops it. doc/datasheet.md is its output for the run of 03d40d5, made in that clone with the
tools/datasheet.py of the commit that added it, hence 'with changes' in its first line. The sign-off loop bench alone is `python3 benches/loop.py` (27-35 CPU minutes a corner in the clean-clone run
of 4ed3ea0).

## Layout of the repository
- `blocks/` — one xschem leaf a file (`blocks/README.md`: conventions and ports), ASAP7 device symbols in
  `blocks/asap7/`, the hand-written SPICE levels above the leaves in `blocks/levels/` (vco, divider, pleat_analog).
- `rtl/` — the control logic (`rtl/README.md`: ports, registers, sequencer); `model/` — the loop equations, the
  real-number SystemVerilog model of the analog side and the jitter estimate (`model/README.md`).
- `benches/` — the sign-off benches (`loop.py`, `bands.py`, `model.py`, `cp_pulse.py`, `bypass.py`, `divider.py`,
  `logic.py`, `modelsim.py`), the whole loop with the logic (`loop_cosim.py`), the design benches of the findings,
  and the bench runner `benches/lib/` (with the pump charge sweep that cp_pulse, model and loop share).
- `flow/` — the logic's ORFS configuration, SDC and post-tree repair (`flow/README.md`); the flow writes to `build/flow`.
- `signoff/` — `pleat.toml` (benches, cells, faults), the locked `pleat.limits.toml`, and `pending`.
- `doc/` — `design_review.rst` (the review table: F1 to F11, cases 1 to 3, R1 to R16), `failures.md`, plots.
- `tests/` — the project's own tests; `tests/cases/` holds the inputs it writes.
- `tools/` — netlisting, plot generators and the datasheet's generator (`datasheet.py`).
