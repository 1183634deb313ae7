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

Figures of the sign-off run that CI made on a clean clone of commit 1aae9b1 (22 Dec 2026: `.ci/run` with an empty
HOME, `make test`, `signoff run -j 10 signoff/pleat.toml`; verdict SIGNOFF OPEN, all that failed is on the pending
list; 84.9 minutes of wall time on 8 cores). A later CI run, on a clean clone of 70a63ab, which
changes no deck, ended SIGNOFF FAIL: the loop bench at ff and ff_slowrc ran past its 90 minutes (docs/failures.md);
the loop's cost per corner is the open item that CI's time depends on. Each row names its bench and corners;
"design run" marks a figure from a bench outside sign-off, with its commit.

| row (limit) | figure | run |
|---|---|---|
| lock_typical: worst phase error at the PFD over the last 64 reference cycles, tt (≤ 80 ps) | 29.72 ps | loop, tt, 1aae9b1 (sign-off) |
| lock: the same at every corner (≤ 80 ps) | worst 31.80 ps (ff_slowrc); tt 29.72, ss 13.43, ff 23.73, ss_fastrc 11.70 | loop, five corners, 1aae9b1 (sign-off) |
| power at 4.0 GHz, tt (≤ 12 mW) | 1.539 mW (ss 1.361 to ff 1.931) | loop, tt (others for reference), 1aae9b1 (sign-off) |
| spur, stretch (≤ -32 dBc) | worst -55.8 dBc (ff_slowrc); tt -57.3 | loop, five corners, 1aae9b1 (sign-off) |
| coverage_low (≤ 2.5 GHz) / coverage_high (≥ 4.0 GHz), shaped, after trim | worst 2.3154 / 4.0976 GHz | bands, five corners, 1aae9b1 (sign-off) |
| band_overlap (≥ 30 %) | worst 40.3 % | bands, five corners, 1aae9b1 (sign-off) |
| kvco_flatness (≤ 15 %) | worst 3.5 % | bands, five corners, 1aae9b1 (sign-off) |
| fallback (stretch, gates nothing) | f_low 2.33-2.43 GHz, f_high 4.10-4.47 GHz, overlap 0 %, KVCO spread 51.9-62.2 % | bands, five corners, 1aae9b1 (sign-off) |
| divider_counts (project row, second review case 1: 0 wrong fb periods) | 0 at every corner | divider, five corners, 1aae9b1 (sign-off) |
| bypass_pulse (≥ 90 ps) | not signed: the swept bench has not passed (signoff/pending); its full tt run stopped on gaps in its phase coverage, narrowest pulse seen 105.2 ps | bypass, tt, 13fa847 (design run) |
| bandwidth, phase margin, cold start, relock, jitter, model agreement | not built: the model is the next issue | signoff/pending |
| logic bench, model benches, flow | not built: the logic is the next issue | signoff/pending |

The loop locks at every corner with the codes its own re-measure picks (trim, band, vctrl at loop close): tt 4 / 0 /
0.4635 V, ss 7 / 0 / 0.4992 V, ff 0 / 1 / 0.4782 V, ss_fastrc 6 / 0 / 0.4565 V, ff_slowrc 0 / 1 / 0.4950 V, and
f_out 4.0000-4.0005 GHz over the hold; each corner costs 71.5-79.2 CPU minutes (loop, 1aae9b1).

Plots (each generated, with its generator named on it): `docs/bands_tt.png`, the eight bands' tuning curves at tt
in both modes (tools/plot_bands.py from benches/bands.py, a93ed33's leaves); `docs/lock_tt.png`, vctrl and the phase
error at the PFD from loop close to the end of the hold (tools/plot_lock.py from the lock.csv of the sign-off loop
bench at tt in the CI run of 1aae9b1): the error peaks at 29.7 ps about 50 ns after loop close, while vctrl pulls in
the last 7 mV (about 0.1 %) of frequency error, and ends near 4 ps.

Where the first cut stands against its plan (docs/review.md): KVCO at mid-control is 0.60 GHz/V against the planned
1.05, so with today's pump the loop bandwidth would be about 4.8 MHz (below the 5.6 MHz limit; model rows are the
next issue) and 4.0 GHz locks at vctrl 0.45 V at tt; the pump misses its ±5% / ±3% accuracy at ss (F9); the whole
transistor loop has 1394 transistors against the plan's 600, and costs 72-79 CPU minutes a corner (F11).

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
- `make test` — the tests: the project's own (`pytest`), then `signoff run -j 10 signoff/pleat.toml`, then the
  pending list. `.ci/run` installs what these use (Python packages) and calls `make test`.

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
