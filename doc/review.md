# PLEAT review table

One row for each finding of the plan's design review (F1 to F11), and one for each case
of the second review. Each names the test or run that must show it closed, where it lives, the figure it
gave (with the run: bench, corner) and its status. "Later" names the part of the work that carries it.

## Findings F1 to F11

Figures name their bench and corner. "Design run" means a run outside sign-off on the leaves
as committed in a93ed33 (the leaves did not change after those runs); the signoff benches' figures are in the README.

| finding | test or run | where | figure (run) | status |
|---|---|---|---|---|
| F1 band search on coarse counts | fcount counts the prescaler output over a 32-cycle gate; the benches apply binary search, nearer bracketing band and the 0.20/0.50 V accept rule as integer counts | blocks/fcount.sch, benches/fcount.py, benches/lib/vco_tune.py (`band_for`), tests/test_tune_rules.py | fcount: 160 / 204 / 256 counts at 2.5 / 3.2 / 4.0 GHz, tt, ss, ff (design run); the rule brackets every target 2.5-4.0 GHz in the tests | counting and rule done; the logic bench fed shifted band maps and the model's cold start at every N and corner come with the model |
| F2 trim residue hidden by an ideal emulation | the bands bench applies the logic's integer count rule (binary, then the nearer of the last two) and prints the code and residue at every corner | benches/bands.py, benches/lib/vco_tune.py (`trim_code`) | code / residue: tt 100 / -1.5 %, ss 111 / -2.5 %, ff 000 / +3.0 %, ss_fastrc 110 / 0.0 %, ff_slowrc 000 / +2.5 % (design runs of benches/bands.py) | done; ss and ff land on the end codes (the 3-bit trim spans about 1.35x, not the planned +-25 % with 8 % steps), so there is no margin left at the extremes |
| F3 filter phase margin, VCO port part of the filter | .ac of the bank at vctrl, bands 0 and 7, both modes, every corner; loop arithmetic with the sampling delay | benches/vco_port.py | port: tt band 0 / band 7 / fallback 44.8 / 78.1 / 26.3 fF, largest 105.4 fF (ff, band 7, 0.20 V): C3 0.8 pF >= 4 x 0.105 pF and C2 4 pF >= 4 x (0.8 + 0.105) pF hold. Loop at tt with the measured KVCO 0.60 GHz/V: 4.78 MHz, PM 59.8 deg (design run) | chain rule met; bandwidth short of the 5.6 MHz limit with today's KVCO (see F10); the model's PM per N, band and corner and the transistor phase-step overshoot come with the model (later work) |
| F4 lock window on absolute up/dn width | pfd + lockwin, skew -150 to +150 ps in 2 ps steps, seeds 1-8, both edges printed as phase error; 4 % frequency offset | benches/pfd_lockwin.py | window edges: tt 77 / 75 ps (seeds 75-79 / 75-77), ss 91 / 89 (89-93 / 89-91), ff 69 / 69 (67-71 / 67-69), all in 56-104 ps; 4 % offset: inwin on 1 of 50 cycles at tt (design runs) | done at tt, ss, ff; ss_fastrc and ff_slowrc not run (the leaves hold no ideal R or C, so they equal ss and ff, not shown by a run); the offset case at tt only |
| F5 reference watchdog clocked by the divider | refmon, an analog missing-edge monitor retriggered by every ref edge, with +-20 ps seeded edge jitter | blocks/refmon.sch, benches/refmon.py | ref_ok falls 3.38 / 3.66 / 3.45 ns after the last edge at tt / ss / ff (seeds: 3.24-3.82 ns), within 1.3 Tref = 5.2 ns; never falls while ref runs (design runs, all five corners nominal) | done |
| F6 what happens while the reference is gone | refmon holds the PFD reset (rst active low, tied to ref_ok): up = dn = 0 checked at tt, ss, ff | blocks/levels/pleat_analog.spice, blocks/pfd.sch | a stop just after a falling edge leaves dn on until ref_ok falls: about 1.4 ns at tt, 1.7 ns at ss, about 11 mV on C1 against the 15 mV budget (an estimate, not a loop run) | PFD reset done; the 2 us loss in the model and the loop (vctrl drift, lock low within 20 ns, relock) and the logic's handling come with the model |
| F7 the output during re-search, restart and writes | glitch-free bypass mux; P and S loaded only at the divider's terminal count | blocks/bypass_mux.sch, benches/bypass.py, benches/divider.py | P/S changed mid-run (N = 13, 16, 10, 11 at 4.0 GHz, bits 30 ps apart): every fb period counted 13, 16, 10 or 11, none mixed (design runs, tt, ss, ff) | divider part done; the logic's ack-before-change assertions and the model's ndiv write come with the logic (later work) |
| F8 re-search timer shorter than the time to lock | the model counts re-search events over cold starts and relocks | - | - | later: logic and model (later work) |
| F9 cascoded pump headroom at 0.665 V | up and dn forced into a vctrl source swept 0.15-0.55 V, every code, tt, ss, ss_fastrc | benches/cp_sweep.py | tt: Icp error 3.21 %, up/down 0.89 %, >= 98.9 % at 0.15/0.55 V (met); ss and ss_fastrc: 10.05 %, 6.36 %, 79.4 % at 0.55 V (unmet: limits 5 %, 3 %, 80 %) (design runs) | open at ss and ss_fastrc: the reference sink rises about 6 % with drain voltage and the replica amplifiers lose gain where their input pairs hand over |
| F10 band plan margins from a straight line | the bands bench prints per band and corner the span, KVCO at 0.20/0.35/0.50 V and each overlap | benches/bands.py | least overlap 40.3-43.8 % over the five corners (limit 30 %); spans 388-436 MHz at tt; KVCO 0.8 / 0.60 / 1.9-2.3 GHz/V at 0.20 / 0.35 / 0.50 V, spread across bands 2.2-3.5 % (design runs) | overlap and flatness met; KVCO at vmid is 0.60 GHz/V, not the planned 1.05 (nmos-only plate switches lose drive at high vctrl), so 4.0 GHz sits at 0.46 V (tt) and 0.50 V (ss), at or past the pump's accurate window |
| F11 sign-off time of the transistor loop | the loop bench starts at loop close (codes from its own re-measure, .ic on vctrl and C1, the divider released so that its first edge meets a reference edge) and prints its projected CPU time from a probe (20 ns, since 22 Dec 11 ns) | benches/loop.py | design run at tt (settle 8, hold 8): re-measure 3.4, frequency run and probe 6.5, loop 18.0 CPU minutes for 76 ns; projected for the signoff length (about 270 ns) about 70 CPU minutes a corner; sign-off (CI run of 1aae9b1 on a clean clone, 22 Dec): 71.5 / 71.9 / 79.2 / 72.2 / 79.0 CPU minutes at tt / ss / ff / ss_fastrc / ff_slowrc, the whole CI 84.9 minutes of wall time on 8 cores; lock error 29.7 / 13.4 / 23.7 / 11.7 / 31.8 ps | fix in place (loop close, aligned first edge, frequency-corrected vctrl: the error peaks at 30 ps instead of 96 ps); the 40-minute budget is not met: the leaves hold 1394 transistors against the plan's 600, and ASAP7 in ngspice 45 needs 2 ps steps (doc/failures.md) |


## Second review of the plan

Read against the plan and the specification, and run where a block exists. Each case is entered here only as far as
it held for the plan.

| case | run | figure (run) | status |
|---|---|---|---|
| 1. No transistor bench makes the prescaler divide by 3, so odd N could lock at a wrong frequency | benches/divider.py: the transistor divider (presc23 + swallow) at every N = 10 to 16, odd N included (S = 1 swallows with the prescaler at divide-by-3), at 2.5 GHz, 4.0 GHz and the corner's overspeed (1.2 x the VCO's highest: 6.5 / 5.5 / 7.2 GHz at tt / ss / ff), counting VCO edges in every fb period, and across P/S writes (N = 13, 16, 10, 11); any wrong count fails. Since this change it is the signoff bench `divider` with the project's own row `divider_counts` (max 0) in signoff/pleat.toml, at every corner | 0 wrong counts at all five corners: tt, ss, ff, ss_fastrc, ff_slowrc (design runs of benches/divider.py on 13fa847's leaves, 22 Dec; 7.5-10 CPU minutes a corner); sign-off (CI run of 1aae9b1): divider_counts 0 at all five corners | fixed |
| 2. Re-searches keep the old trim, so heating after start-up ends in FAIL | - | - | not built yet: the rule (restart at trim after loss of lock and after ndiv or mode writes, unless trim is overridden; a logic-bench case whose ring speed shifts 25 % after first lock) goes with the sequencer; listed in signoff/pending as review2_case2 |
| 3. The bypass bench does not sweep the select edge across the VCO cycle | benches/bypass.py sweeps the select edge over a full VCO period in steps of 10 ps or less in both directions, refines around the narrowest pulse, seeds 1-8, and fails if the measured phases leave a gap over 10 ps | not complete: its one full tt run stopped in FAIL after 22 CPU minutes, before the refine run, because the seeds' phase grids were joined in ps while mismatch moved the ring 3.55-4.68 GHz (periods 213-282 ps); the narrowest pulse seen in that run was 105.2 ps (seed 6, the ring at 4.68 GHz: half its period). A check on its printed phases after the fix (joined as fractions of each seed's period) leaves gaps of 15.3 ps (ref to pll) and 10.0 ps (pll to ref) for the refine run to fill, not run. One mux copy on the transistor VCO at tt, 3 switches each way: 122.4 ps nominal, 121.8 and 120.5 ps at seeds 1 and 2 (design runs) Rerun in full at tt on 13fa847 (22 Dec): FAIL again, 'the union left 17 gaps to fill' after 23 CPU minutes of event runs; seeds 1-8 ran the ring at 3.55-4.68 GHz, narrowest pulse 105.2 ps (seed 6), the others 113.5-137.4 ps. The next step is a per-seed vctrl correction to 4.0 GHz, not built | still open, listed in signoff/pending (pleat:spec:bypass_pulse); the bench is out of sign-off until it completes |

