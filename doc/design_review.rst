=========================
PLEAT design review table
=========================

PLEAT was reviewed five times. The plan was reviewed before any circuit was drawn (findings F1 to F11), then read
again against the specification with the blocks that existed run where they could be (cases 1 to 3). The first
loop that locked on transistors was reviewed as a whole (R1 to R16), and so were the leaves, benches, logic and
model once every corner was in sign-off (S1 to S8), and the rebuilt bank, the pump and the loop's gain once the
bank, bias and pump repairs were on main (T1 to T7). The doubled wire load (W1 to W4) and the crossings (C1 to C3) are
rows of their runs, not of a review. The findings and their failing cases are set out in *PLEAT
design review of the plan*: F1 to F11 in its opening part, R1 to R16 in the section *Review of the first loop (R1
to R16)*, S1 to S8 in the section *Review of the logic, model and corners (S1 to S8)*, T1 to T7 in the section *Review of
the rebuilt bank, the pump and the loop's gain (T1 to T7)*. The plan itself is *PLEAT architecture*, whose section *Budgets* holds the CPU budget a
bench and corner.

We keep one row for each finding and case below. Each row gives the failing case in a line, its severity, the fix
(or why there is none yet) and the test or run that covers it with its status on main. Every figure names its run.
"Sign-off run of X" is the CI run on a clean clone of commit X. The rows of F, R and S cite the sign-off run of
04b507d (exit 0, SIGNOFF OPEN, 11 of 28 rows met), the first in which every bench of the specification ran at all
five corners. README's *Results* section gives the later clean-clone run of 03d40d5. "Design run" is a bench run outside sign-off, on
the leaves of the commit named. A row is closed only where a run shows it closed in full.

Severity is one of three:

- high: a binding row, a sign-off run or a lock can fail;
- medium: a margin or a budget is spent, or a fault stays invisible to the benches;
- low: the project's own records.

Every row that is open here is also in ``signoff/pending`` where a row or a part of the specification stands
behind it.

Plan review (F1 to F11)
=======================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - F1
     - N = 10 at tt: band 7 reads 65 counts against 64 at vmid and the search ends in FAIL, though band 7 reaches
       2.35 GHz. N = 12 and 13 stop on a band that misses the target.
     - high
     - fcount counts the prescaler output over 32 reference cycles. Binary search, then the nearer bracketing band,
       accepted only where the counts at 0.20 and 0.50 V bracket the target. FAIL only on reach.
     - Logic bench with band maps shifted -4 % to +4 % at every N: 38 failures in the sign-off run of 04b507d, every
       one a lock voltage of today's VCO (33 outside 0.23-0.47 V, 5 out of reach at N = 16). Model cold start met at
       tt, ss, ff and ss_fastrc (2.73-3.16 µs), but at ff_slowrc N = 16 ends in FAIL. **Open** with R1 and R2.
   * - F2
     - Trim counts of 817/N leave a ±6 % residue, so band 0's top falls to 3.91-4.01 GHz near a code boundary. An
       ideal nearest-code trim in the bench hides it.
     - high
     - Trim on fcount counts, binary then the nearer of the last two. The bands bench applies the logic's integer
       rule.
     - Bands bench, nominal code and residue: tt 100 / -1.5 %, ss 111 / -2.5 %, ff 000 / +3.0 %, ss_fastrc 110 /
       0.0 %, ff_slowrc 000 / +2.5 %. Over seeds 1-4 trim_residue is 2.02 / 10.10 / 15.66 / 3.54 / 15.15 % against
       4 % (sign-off run of 04b507d). **Open**: ss, ff and ff_slowrc sit on the end codes (R3).
   * - F3
     - ss or ff_slowrc with the gain split at +25 %: phase margin 47-48°, and about 30° once the bank's varactors
       load vctrl in band 7.
     - high
     - The VCO's tuning port is part of the filter: C3 ≥ 4 C_port,max, C2 ≥ 4 (C3 + C_port,max), C1 ≥ 30 C2,
       zero at a fifth of the bandwidth, third pole at 20 times it.
     - vco_port: largest port 105.4 fF (ff, band 7, 0.20 V), so the chain rule holds with C3 = 0.8 pF and
       C2 = 4 pF (design runs, a93ed33's leaves). Model bench phase margin 55.34 / 39.67 / 58.28 / 53.81° at tt /
       ss / ff / ss_fastrc, none at ff_slowrc (sign-off run of 04b507d). **Open**: 39.67° at ss (N = 16, R1).
   * - F4
     - The tri-state PFD emits both pulses every cycle. Read literally every cycle is in window (false lock at 3 %
       offset). Read on the wider pulse the window is 80 ps - t_rst, never met at ss.
     - high
     - lockwin measures the width of up XOR dn against a tracking 80 ps delay, latched at the end of reset. The
       window is 56 to 104 ps of phase error.
     - pfd_lockwin: edges tt 77 / 75 ps, ss 91 / 89, ff 69 / 69, seeds 1-8 within 67-93 ps; inwin on 1 of 50
       cycles at a 4 % offset, tt (design runs, a93ed33's leaves). Closed at tt, ss and ff. ss_fastrc and ff_slowrc
       were not run.
   * - F5
     - Locked at N = 16, a watchdog clocked by fb samples a ref toggle that it splits at random, and opens a healthy
       loop about once in 16 tries.
     - high
     - refmon, an analog missing-edge monitor retriggered by every ref edge. The logic keeps clk_ref as its only
       clock.
     - refmon: ref_ok falls 3.38 / 3.66 / 3.45 ns after the last edge at tt / ss / ff (seeds 3.24-3.82 ns, limit
       5.2 ns) and never while ref runs with ±20 ps of edge jitter (design runs at five corners, a93ed33's leaves).
       Closed.
   * - F6
     - N = 16 at tt with ref stopped: dn stays on for 12-24 ns and vctrl sits about 55 mV low while lock reads 1. A
       loss during the search leaves a wrong trim.
     - high
     - refmon resets the PFD and stops the pump. lock and ref_lost follow ref_ok. Counts during a loss are
       discarded, and a loss before the first lock restarts at trim.
     - Logic bench: a loss in every sequencer state ends with the codes of an uninterrupted run (passes in the
       sign-off run of 04b507d). Model relock 0.680 / 0.604 / 0.704 / 0.488 µs at tt / ss / ff / ss_fastrc, none at
       ff_slowrc, where N = 16 does not lock. vctrl drift over a 2 µs loss is an estimate (about 11 mV), not a run.
       **Open**.
   * - F7
     - A restart puts band 4 (3.2 GHz) on clk_out for about 1 µs. An ndiv write 16 to 10 leaves band 0 running.
       P and S can load 1101 or 0000 for a cycle.
     - high
     - Before any change the output moves to ref through the glitch-free mux and waits for ack. Writes restart at
       the band search. P and S load at the divider's terminal count.
     - Logic bench flags any code change while the output is not parked (passes), and the divider's P/S writes
       (N = 13, 16, 10, 11 at 4.0 GHz) give 0 bad periods at all five corners (sign-off run of 04b507d). **Open**:
       the model bench has no ndiv write.
   * - F8
     - The slowest loop needs 1.1 µs from close to the 64th in-window cycle. A 256-cycle timer re-runs the
       search, and nothing locks by 5 µs.
     - high
     - 512 cycles from close; a second failure in the band ends in FAIL.
     - Logic bench: lock 430 and 470 cycles after close, re-search at exactly 512 (passes, sign-off run of
       04b507d). Model cold starts with no re-search at tt, ss, ff and ss_fastrc (28 runs each), but at ff_slowrc
       N = 16 raises no lock flag in all 4 start phases. **Open** at ff_slowrc.
   * - F9
     - ss with vctrl at 0.50-0.55 V leaves 0.115-0.165 V for source, cascode and switch, so I_up collapses and
       the static offset grows.
     - high
     - Lock voltages kept in the window of F1 and R13; Icp ±5 % and up/down ±3 % budgeted over it at ss;
       compliance ≥ 80 % at 0.15 and 0.55 V.
     - cp_sweep on the first pump: tt met (3.21 %, 0.89 %, ≥ 98.9 %), ss and ss_fastrc 10.05 %, 6.36 %, 79.4 %
       against 5 %, 3 %, 80 % (design runs). It has not run on the reworked pump. **Open** with R8.
   * - F10
     - A straight tuning line gives a 319 MHz span at the low KVCO against a 220 MHz step: 31 % overlap, 29.7 %
       with the step's spread.
     - medium
     - KVCO about 1.05 GHz/V, span 420 MHz, step 215 MHz. The procedure's step 0 tabulates f(C) at 0.20, 0.35 and
       0.50 V.
     - Bands bench at the accept points: overlap -9.8 / -3.9 / -20.5 / -0.6 / -20.6 % at tt / ss / ff / ss_fastrc /
       ff_slowrc against 30 %, KVCO flatness 2.2-4.9 % met (sign-off run of 04b507d). **Open** with R1.
   * - F11
     - A loop bench run from reset needs 86-140 CPU minutes a corner, beyond CI's limit over five corners.
     - high
     - Superseded by R7: the loop is judged in two runs.
     - Loop bench: 18.2 / 17.8 / 20.4 / 17.3 / 20.1 CPU minutes at tt / ss / ff / ss_fastrc / ff_slowrc (sign-off
       run of 04b507d) against a budget of 20. **Open**: ff and ff_slowrc are over.

Plan review, second reading (cases 1 to 3)
==========================================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - case 1
     - No transistor bench makes the prescaler divide by 3, so an odd N could lock at a wrong frequency.
     - high
     - The divider bench counts VCO edges in every fb period at every N = 10 to 16, at 2.5 GHz, 4.0 GHz and the
       corner's overspeed, and across P/S writes. Project row divider_counts, max 0.
     - divider_counts 0 at all five corners, P/S writes included, in 4.6-6.1 CPU minutes a corner against 8
       (sign-off run of 04b507d). Closed.
   * - case 2
     - A re-search keeps the old trim, so a ring 25 % slower after the first lock (heating) ends in FAIL.
     - high
     - Restart at trim after a loss of lock and after ndiv or mode writes, unless trim is overridden.
     - Logic bench case: N = 12 relocks with the codes of a cold start on the slower ring, N = 16 ends in FAIL
       because it is out of reach. It is not among the 38 failures of the sign-off run of 04b507d, all of them lock
       voltages (F1). Closed in the logic; the bench's row stays pending on those lock voltages.
   * - case 3
     - The bypass bench does not sweep the select edge across the VCO cycle, so the narrowest pulse may be missed.
     - high
     - Select swept over a whole VCO period in steps of 10 ps or less in both directions, refined at the narrowest
       pulse, seeds 1-8.
     - See R9. **Open**.

First loop review (R1 to R16)
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - R1
     - tt, band 0: 0.57, 1.9 and 2.6 GHz/V at 0.35, 0.45 and 0.50 V because the NMOS plate switches rectify the
       ring's swing. N = 16 locks at 1.5-2.3 GHz/V and 11-18 MHz.
     - high
     - Plate switches that pass 0.15-0.55 V both ways, the bank re-planned on the true varactor curve, KVCO 0.85 to
       1.20 GHz/V at every lock point.
     - Model bench bandwidth 5.347-10.798 MHz at tt, 5.123-17.092 at ss, 5.349-6.741 at ff, 5.502-13.032 at
       ss_fastrc, none at ff_slowrc (sign-off run of 04b507d). The bank is now attempt 3 rebuilt on main (bank_cell,
       bank_bias: varactors behind metal finger capacitors, gates held at the branch enable, one plate select by
       transmission gates), so no switch sits on a ring node. Bands bench in the clean-clone run of 7e72430: overlap
       37.9 / 38.1 / 35.1 / 40.8 / 34.1 % at the five corners against -19.8 to 3.1 % before, coverage and trim
       residue met, KVCO spread at vmid 16.4 % at ff and 15.5 % at ff_slowrc against 15 %; KVCO at vmid 1.16-1.71
       GHz/V in the design runs, a bell about 1.5 times its value at 0.20 V (*PLEAT design failures*). Model bench
       (design runs of d09644e, five corners): bandwidth 5.528-14.141 MHz, margin 48.57° at ff_slowrc.
       **Open** (bank_repair).
   * - R2
     - ss: band 0 reaches 4.0976 GHz at 0.55 V but 4.002 GHz at 0.50 V, where the search accepts, so a 0.05 %
       slowdown fails N = 16.
     - high
     - Coverage read at the accept points 0.20 and 0.50 V.
     - Bands bench reads coverage at 0.20 and 0.50 V, worst of nominal and seeds 1-4: f_high 4.0527 / 3.6752 /
       4.0659 / 3.9499 / 4.0366 GHz at tt / ss / ff / ss_fastrc / ff_slowrc (sign-off run of 04b507d). Nominal ss
       reaches 4.0024 GHz. **Open**: ss and ss_fastrc miss 4 GHz (R3).
   * - R3
     - Seeds 1-8 at tt run the ring at 3.55-4.68 GHz at fixed codes. A die 1σ slow at ss stays on code 111 with
       -11.5 % residue.
     - high
     - Bias and mirror devices at gm/Id ≤ 10, repeated instances where one dominates, a trim range over corners
       and ±3σ.
     - Bands bench with seeds 1-4, each re-trimmed: residue 10.10 % at ss (every seed on 111), 15.66 % at ff and
       15.15 % at ff_slowrc (seed 1 on 000), f_low 2.6509 GHz at ff (sign-off run of 04b507d). Branch bias-repair
       (mirrors and trim legs repeated as 1- to 3-fin instances, start-up held off) gives ring σ 4.3 % at tt and
       trim residue within 3.54 % at all five corners, but regresses jitter (R4 below). **Open** (vco_repair).
   * - R4
     - ff at -40 C: the start-up branch carries 11.3 µA and ib_ring is 31 µA against 18.3 µA at tt.
     - medium
     - Start-up branch at most 1 % of the core current at every corner.
     - A DC design run reads the kick device's current: 9.9 µA at ff and 12.4 µA at ff_slowrc once running. With
       Nsn at 16 fins (branch bias-repair) it is about 1 nA at all five corners, but the core's noise then triples
       the ring's noise power and the model bench's jitter at tt reads 7.99 ps against 4.60. **Open** (vco_repair).
   * - R5
     - The bare ring started from p = n alternating rests in a static state, and every bench hides it with a forced
       .ic.
     - high
     - A start device, or an asymmetry, that makes the static state unstable.
     - Bands bench, ring start from a 1 ns supply ramp with no .ic: 5 / 6 / 0 / 7 / 0 bands stay static at tt / ss /
       ff / ss_fastrc / ff_slowrc (sign-off run of 04b507d). The static state is the common mode of the
       four-stage ring latched (p = n in each stage). The start run now lasts 64 ns after the ramp, past the 53 ns
       that the ring's reference needs. On the rebuilt bank every band starts at every corner (start_failures 0 at
       all five corners, clean-clone run of 7e72430) with no start device. **Closed** by that run.
   * - R6
     - The loop bench started in lock and reported its own pull-in peak (29.7 ps); inwin was saved but never
       judged.
     - high
     - Start with a phase error and judge lock by 64 consecutive in-window cycles, then the residual error.
     - Settling run from 300 ps: lock error 0.92-3.68 ps, count complete at cycle 68-71 at all five corners
       (sign-off run of 04b507d). Closed for the loop bench. The whole loop with the logic is R7.
   * - R7
     - The whole transistor loop costs 66-79 CPU minutes a corner, and a clean-clone CI run of 70a63ab timed out at
       ff and ff_slowrc.
     - high
     - Two runs: a settling run with a behavioural VCO and divider fitted at the corner, and ten transistor cycles
       started in lock.
     - Loop bench 17.3-20.4 CPU minutes a corner, CI exit 0, ``make test`` 2504 s of wall time on 8 cores and about
       289 CPU minutes (sign-off run of 04b507d). ``make loop`` flags lock 70.0 and 73.0 cycles after close at tt and
       ss (lock error 5.63 and 7.32 ps, design runs on 556ea1d's leaves), with step_error_pct 18.20 and 29.74 %.
       **Open**: ff and ff_slowrc over 20 minutes, and ``make loop``'s step error.
   * - R8
     - ss, pump 6: the dn side's charge slope is 1.32-1.40 fC/ps against 0.89-1.02 for up, -6.3 fC at zero skew.
     - high
     - Up/down balance ±3 % in charge per pulse at the lock voltage.
     - cp_pulse on the reworked pump: balance 33.26 / 25.14 / 40.67 / 19.51 / 43.29 % at tt / ss / ff / ss_fastrc /
       ff_slowrc against 3 %, static offset 4.68-7.57 ps met (sign-off run of 04b507d). **Open** after four
       attempts, because the spread is mismatch.
   * - R9
     - The bypass bench ran a 500 MHz reference, and its 105.2 ps minimum was seed 6's half period at 4.68 GHz,
       not the mux.
     - high
     - Reference at 250 MHz, each seed's ring corrected to 4.0 GHz, mismatch on mux and buffer, select swept then
       bisected.
     - Bypass bench, seed 1 with its ring replayed at 4.0 GHz: 121.24-122.80 ps at all five corners (sign-off run
       of 04b507d). At ss the ring needs vctrl 0.6042 V. **Open**: seeds 1-8 ran at tt only (``make bypass``).
   * - R10
     - Four of eight slips planted in a copy pass every test, and a reversed band order would report 150 % overlap
       and pass.
     - high
     - Each measurement a function with known-answer tests, unequal values in both orders where it picks a worst,
       and a garbled input that fails.
     - Known-answer tests for the loop measurements, cp_pulse, bypass and the tuning rules, and for the divider's
       counting, lock-window edges, the prescaler's fmax search, vco_port's loop, refmon's stimulus and the
       runner's crossings, values and measures. The loop, model, cp_pulse, bypass and bands benches now have their
       own test files, which passed in ``make test`` (sign-off run of 04b507d). **Open**: inline measurements remain
       in ten block benches.
   * - R11
     - blocks/cp.sch held 197 symbols and 642 labels and no wires; the up path could be found only by its labels.
     - medium
     - The .sch is the source and the writer goes. The six leaves read most are drawn with wires as they change.
     - The writer was removed in a37ee22 and cp is redrawn with wires. ring_stage, vbranch, ring_trim, bias and pfd
       still hold no wires (counted in the .sch files of 04b507d). **Open**.
   * - R12
     - The specification's faults and crossing runs were not pending, and files named people and documents by file
       name.
     - low
     - The pending list holds every unbuilt part; files speak in the project's terms.
     - ``signoff/pending`` lists faults, crossings and every unbuilt make target; names were removed in 64dc15e and
       af1150a (read from the files of a37ee22). Closed.
   * - R13
     - At 1.05 GHz/V one wrong count puts the lock 0.117 V from vmid, and N = 16 with a -4 % residue locks at
       0.471-0.499 V.
     - high
     - Pump and loop gain budgeted over 0.20-0.50 V: mean KVCO ≥ 1.02 GHz/V and KVCO·I_u 51-72 GHz·µA/V at every
       lock point.
     - Model bench at the lock point of every N at tt, ss, ff and ss_fastrc, none at ff_slowrc. At tt N = 10 locks
       band 7 at 0.500 V and fails the model's vctrl check in all 4 cold starts, and the logic bench has 33 locks
       outside 0.23-0.47 V (sign-off run of 04b507d). **Open**.
   * - R14
     - The repaired benches would cost about 1,050 CPU minutes over five corners.
     - high
     - Fallback at nominal only, seeds on the judging levels, a CPU budget a bench and corner, full sweeps as make
       targets.
     - CPU minutes a corner (budget) in the sign-off run of 04b507d: bands 12.9-15.2 (15), loop 17.3-20.4 (20),
       model 8.8-9.6 (10), cp_pulse about 3 (5), bypass 6.8-7.4 (10), divider 4.6-6.1 (8). On the repaired bank,
       pump and bias, the clean-clone run of 914ea14 took 488.6 CPU minutes in all. Every transient now runs under
       KLU (the sparse solver's factorisation outweighed the device evaluation on the ring decks); in the clean-clone
       run of 4ed3ea0: bands 21.2-21.9 (14), model 11.9-14.4 (10), loop 26.7-35.5 (20), cp_pulse 14.4-19.6 (10),
       bypass 9.1-9.5 (8), divider 5.7-7.8 (6), 490.7 in all against 360, the decks that KLU leaves alike taking
       about a fifth more than in 914ea14's run. **Open** (signoff/pending, ci_cpu and the bench rows).
   * - R15
     - Closing 0.10 V from the lock point gives 52-61 same-side cycles outside 56 ps, so a same-side trigger
       re-runs a healthy pull-in and ends in FAIL.
     - high
     - No same-side trigger, 512 cycles from close, and the vmid count last so that C1 is charged before close.
     - The logic has no same-side trigger and a 512-cycle timeout (read in ``rtl/pleat_ctrl.sv``). Model cold
       starts without a re-search at four corners, and ff_slowrc N = 16 ends in FAIL (sign-off run of 04b507d).
       **Open** at ff_slowrc.
   * - R16
     - A 100 ps start lies inside the lock window's spread: at a 104 ps edge a correct loop's count ends with 99 ps
       of error.
     - high
     - Start at 300 ps or more, judge the 64 cycles after the count, print the count's cycle beside the model's.
     - Settling run count against the model's at cycle 68/67, 69/67, 68/67, 68/67 and 71/70, step_error_pct
       4.86-9.06 % against 20 % (sign-off run of 04b507d). Closed.

Review of the logic, model and corners (S1 to S8)
=================================================

"Design run of 7476441" is a ``signoff sim`` of one bench at one corner on the pump, bench and model of that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - S1
     - cp, seed 3, tt: the dump sat at 0.239 V against vcp at 0.4425 V, because the 20 µA followers could carry
       neither the idle up/down difference nor Icp, so every pulse ran on other currents than the idle ones.
     - high
     - A dump buffer leaf (cp_dump), two stages, that sources up to 480 µA and sinks the idle difference and Icp.
     - cp_pulse prints the dump's distance from vcp per level and seed (row cp_dump, 5 mV). Design runs of
       7476441: 16.98 mV at tt (seed 1), 31.06 mV at ss (seed 3), against 78-84 mV on the old pump with the same
       bench. With every device of the buffer as eight instances, its output device held in saturation and a
       16 I_u source (c1c06ed): 7.39 / 9.69 / 7.28 / 15.86 / 9.91 mV at the five corners (design runs of b80d429
       with that change). **Open**: the buffer's own offset (about 3.8 mV σ) and its gain at the window's ends.
   * - S2
     - Near zero skew the pump gave 2.1 fC/ps against 1.0 beyond 20 ps (tt, nominal), while the model took the mean
       gain of ±100 ps. With the true gain N = 16 at tt reads 19 MHz and 40°.
     - high
     - Cause traced: the PFD's 3-fin outputs drove 32-67 fins of driver gate, so up and dn reached the drivers as
       40 ps triangles and the dump switches never turned fully off inside a base pulse. Inverters on up, upb, dn
       and dnb now drive the switches. The model's pump is fitted per side from the settled sweep, with its slope at
       the lock's own offset, and bandwidth and margin are taken over nominal and seeds 1-4. The loop bench's
       settling run takes a 10 ps step after lock and compares it with the model's answer.
     - cp_pulse row cp_extra_charge (10 % of Icp·skew): nominal 19.8-39.1 % at tt, worst of seeds 57.17 % (tt) and
       64.93 % (ss), design runs of 7476441, against 73-146 % nominal on the old pump. Model bench at tt (design run
       of 7476441): pump gain at the offset 1.31 times its far slopes, bandwidth 4.08-14.96 MHz and margin 47.99°
       over N and seeds (nominal 52.55°). model_agreement's small step: 49.23 % at tt and 38.73 % at ss on the old
       pump and model (loop bench, design runs of 9b3a1ac). **Open**.
   * - S3
     - A pump override acted at once with the output on the PLL, stepping the loop gain by up to 16:10 while
       locked, and the model's assertion on code changes did not list the pump.
     - medium
     - The pump code is loaded in PARK. A change of the override enable, or of its value while enabled, restarts
       the search like the other overrides. The model's assertion lists the pump.
     - Logic bench: five pump cases and a planted patch that loads the pump every cycle, caught
       (``tests/test_logic.py``). Closed.
   * - S4
     - On relock the pump ran a reference period before the divider was released, about 4 pC at N = 16.
     - medium
     - The pump is off in HOLD, and the pump and the divider are released on the same reference edge.
     - Logic bench checks in every case that cp_en is never high while div_rst is, with a planted patch caught.
       Model bench at tt: relock 0.684 to 0.660 µs at N = 10 and 0.564 to 0.556 µs at N = 16, the pump's charge
       up to the first detector reset 8.10 to 3.89 pC at N = 16 (design runs of f334707 and 65cc3d2). One period of
       up remains on the first cycle, because the detector is released by ref_ok alone. Closed in the logic.
   * - S5
     - cp_pulse read the lock voltage of an old run, printed an unsettled first-cycle change that nothing judged,
       and mixed the slope difference into its balance.
     - medium
     - cp_pulse judges the pump at 0.20, 0.35 and 0.50 V at nominal and seeds 1-4 at the level nearest a limit,
       skews in 5 ps steps within ±40 ps, each reading held until it lies within 2 fC of the cycle before (a
       reading that does not settle fails), and prints the slope ratio, static offset, extra charge and dump
       distance beside the balance.
     - Known-answer tests in ``tests/test_cp_pulse.py``. Design runs of 7476441: 10.09 CPU minutes at tt and 9.00
       at ss against a budget of 10. Closed, with the budget spent.
   * - S6
     - The logic bench's case "plan bands, N = 16, shift -4 %" locks at 0.490 V, outside F1's 0.23-0.47 V, on the
       plan's own straight bands.
     - medium
     - None in the logic. The band plan's next revision must centre the locks (residue within ±2 %, or a fourth trim
       bit).
     - Logic bench: a listed miss among its 38 failures (design run of b0f6aeb). **Open**.
   * - S7
     - The VCO and bias repairs stood on branches outside the project's history, and the design that CI signed was
       the one whose faults R1 to R5 describe.
     - high
     - The drive chain and bias repair is on main, rebuilt from its failure notes and changed where the notes'
       design failed: the ring's reference is 2·I_u from the pump reference (V/R) instead of the constant-gm core,
       the start-up is held off once the core runs, ring_trim runs at twice the current with its diodes, legs and
       the reference's amplifier repeated as small instances. The bank's third repair (R1) is rebuilt on main
       from its notes (bank_cell, bank_bias), its varactor pairs at 0.8 of the first rebuild's.
     - Bands design runs of a5c4dec and cf2c1c0: trim residue 2.02-3.03 %, coverage 2.3264-2.402 GHz low and
       4.0043-4.0847 GHz high at all five corners; overlap -18.7 to 3.1 %; start_failures 8 at every corner,
       because the start run ends 4 ns after its ramp while the ring's reference needs 53 ns to reach 90 %. Model
       bench: jitter 3.42 ps at tt; at ff_slowrc N = 13 falls in a gap between bands 4 and 3. On the rebuilt bank
       (clean-clone runs of 7e72430 and 914ea14): overlap 34.1-40.8 % and start_failures 0 at every corner; model
       bench jitter 2.39-3.26 ps at every corner (design runs of d09644e, whose continuous tuning curve passes the
       model's -3 dB check at ss_fastrc, where 914ea14 had stopped). **Open**: the bank's gain (R1).
   * - S8
     - The stage's header and footer (slvt, 21 nm) mirrored ring_trim's lvt 42 nm diodes, carrying 2.30 / 3.02 /
       3.88 times the diode's current at ss / tt / ff.
     - medium
     - Header and footer of the diodes' flavour and length (lvt, 42 nm), four copies each, and the trim's range
       re-set (base 9 units, legs of 1, 2 and 4).
     - ``benches/drive_chain.py`` (DC, five corners, design run on the leaves of 6e134c2): each
       mirror's ratio within 5.44 % of its tt value (header -5.44 %, footer -2.38 %, legs -1.27 %, vtp +0.76 %).
       Closed.

Review of the rebuilt bank, the pump and the loop's gain (T1 to T7)
===================================================================

This review read main after the bank rebuild, the bias repair and the pump's dump buffer (its own clean-clone run of
9ee4ee2). Work on a branch that is not kept on main is called so, and none of its figures closes a row.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - T1
     - The bank's spans taper from 384 MHz (band 0) to 300 MHz (band 7) by plan, and the pairs are a uniform
       scaling of a first pass, so band 0's gain over band 7's grows with the square of the tuning ratio: 1.09 /
       1.21 / 1.39 at ss / tt / ff.
     - high
     - Every branch sized by the four-step procedure from its own Cmin and Cmax for equal gain at tt, on the cell
       of T2 (``make bank-table``, ``make bank-procedure``). Built on a branch not kept on main: at tt every bands
       row met (kvco_flatness 1.1 %, spans 324.2-325.5 MHz), but its ring's trim ran out of range at ss, ss_fastrc
       and ff and its overlap at ff was 23.5 %, so it is not merged yet.
     - Bands bench, kvco_flatness 10.2 / 5.4 / 17.6 / 5.9 / 15.4 % at tt / ss / ff / ss_fastrc / ff_slowrc on main
       (clean-clone run of 03d40d5). **Open**.
   * - T2
     - One plate net carries every cell, the base's too: the gate's swing merges the two flavours' knees into a
       bell, out cells tune backwards above 0.45 V, and in fallback every band's span is negative.
     - high
     - Each branch its own plate (vctrl, vfix or its off level), the base's plate on vctrl in every mode, the gates
       on replica levels, each flavour behind its own coupling. Built on the same branch: one cell's out state
       tunes 0.1 % of an in cell, and fallback tunes in every band (320 MHz in band 0 to 135 MHz in band 7 at tt).
     - ``make bank-cell`` (one cell at five corners, a design bench) and the bands bench's fallback figures. On
       main the fallback still does not tune (pending row fallback_mode). **Open**.
   * - T3
     - The pump's worst seeds differ by about 29 % over the reset overlap, its slope near zero is 1.09-1.32 times
       its large-skew slope, F9 is still present, and only code 6 is judged.
     - high
     - Not started.
     - cp_pulse rows cp_balance, cp_slope_ratio, cp_extra_charge, cp_dump (clean-clone run of 03d40d5, pending).
       **Open**.
   * - T4
     - The loop is centred 40 % high (nominal at tt 10.80-13.10 MHz) and spreads 2.6:1 over corners and seeds, and
       the model bench judges every seed at the nominal VCO's lock points.
     - high
     - I_u re-set from the gain measured on the landed bank and pump. On branches not kept on main: the model bench
       draws each seed once for ring and pump, re-trims it and judges it at its own lock points, and prints the I_u
       that centres nominal at tt on 8 MHz; the pump's reference takes V_ref from two gate flavours, so I_u·R1
       stays within 3.7 % of tt's in DC at every corner. They wait for the bank, since the re-set follows it.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin (clean-clone run of 03d40d5, pending).
       **Open**.
   * - T5
     - A mux switch whose ack never rises leaves the sequencer in PARK with no error, and a clear of the error bit
       also writes the pump code.
     - high
     - Not started.
     - Logic bench. **Open**.
   * - T6
     - ``make loop`` starts from 665-761 ps instead of 300, and its model comparison is off by 78-117 %.
     - medium
     - Not started.
     - ``make loop`` at tt and ss (pending row make_loop_cosim). **Open**.
   * - T7
     - CI takes more than the plan's 360 CPU minutes.
     - medium
     - Not started.
     - Clean-clone run of 03d40d5: 411.5 CPU minutes (pending row ci_cpu). **Open**.

Doubled wire load (W1 to W4)
============================

``make wires`` reran every bench with transistor corners at cwire = 0.30 fF, twice the estimate that every local
net carries, on 95ca8cd at all five corners, beside the clean-clone run of 4ed3ea0 (doc/wires.md).

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - W1
     - Band 0's top at 0.50 V falls to 3.9674 GHz at ss and 3.9584 GHz at ss_fastrc (coverage_high, 4.0). The eight
       bank gate nets on each ring node add about 1.2 fF to every band, so the reach f(band 0, 0.50 V) / f(band 7,
       0.20 V) falls from 1.674 to 1.615 at ss (nominal), and band 0's varactors are nearly spent at the top at ss.
     - high
     - None kept. Three recorded attempts (doc/failures.md) cut the base's fixed fins and added pairs to the lower
       branches, the third also with a stronger trim mirror. It read 4.0419 GHz at ss and 0.30 fF, but kvco_flatness
       at ff and 0.15 fF rose from 17.6 to 17.9 %, so it was not kept. The bank's gain bell (R1) stands behind both.
     - Bands bench in ``make wires`` on 95ca8cd, and the attempts' bands bench runs on working trees of e50cc7c.
       **Open** (pending row wires_coverage_high).
   * - W2
     - The loop bench at ss finds no band reaching 4.0 GHz and stops, and the model bench has no lock point at
       N = 16 at ss, so there is no jitter, cold-start or relock figure there.
     - high
     - The cause is W1's.
     - Loop and model benches in ``make wires`` on 95ca8cd, and a model design run of 2a450c4 at ss and 0.30 fF
       (N = 10 to 15 at 6.282-10.822 MHz and 52.848 deg). **Open** (pending rows wires_loop_ss and
       wires_model_pump).
   * - W3
     - The model bench found seed 3's pump charge keeping one sign over its ±15 ps sweep at tt and ss, so it gave no
       bandwidth or margin rows. Seed 3's zero lies at 15.73 ps at tt (0.3676 V, N = 16's lock voltage).
     - medium
     - A sweep that keeps one sign is run again as one rising run, 15 ps wider on that side, up to ±40 ps, beyond
       which the bench fails. The pump was not changed, and the offset is within cp_static_offset's 20 ps.
     - Known-answer tests in ``tests/test_cp_pulse.py``. Model bench design runs of 2a450c4: tt at 0.30 fF
       6.885-11.966 MHz and 53.215 deg, tt at 0.15 fF equal to the clean-clone run of 4ed3ea0. Closed in the bench.
   * - W4
     - The divider bench read divider_failures 7 at ss and ss_fastrc. It took a 0.350 V pulse on fb during the
       supply ramp for fb's first edge and so measured one rise too few. The divider counted every period.
     - medium
     - fb's rises are counted from the fall of rst, and fb under reset is judged on its own (its peak after the
       ramp under vdd/2).
     - ``tests/test_divider.py``. Divider design runs of 949ef89: 0 at ss and ss_fastrc at 0.30 fF and at all five
       corners at 0.15 fF. Closed.

Crossings (C1 to C3)
====================

``make crossings`` ran each block's shortest bench at slow and cold (ss, 0.665 V, -40 C), fast and hot at low
supply (ff, 0.665 V, 125 C) and slow and hot at high supply (ss, 0.735 V, 125 C), and at ss and ff beside them, on
d6b4e99 (doc/crossings.md). Only the pump missed rows there.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - C1
     - cp at 0.50 V, nominal: the dump sits 20.3 mV from vcp slow and cold and 24.8 mV fast and hot at low supply,
       against 4.5 mV at ss and 2.5 mV at ff, and the balance reads 11.6 and 33.8 %.
     - medium
     - None yet. The cause is not traced (the dump buffer's headroom at 0.165 V below the supply is the first
       suspect). The rows cp_dump and cp_balance already fail at every sign-off corner (S1).
     - cp_pulse at nominal in ``make crossings`` on d6b4e99: dump 20.32 / 24.77 / 6.60 mV at the three crossings.
       **Open**.
   * - C2
     - The divider's overspeed is taken from the process corner's table (5.5 GHz for ss, 7.2 GHz for ff), while
       the ring runs faster when cold.
     - low
     - None needed. The VCO's top (band 0, trim 111, vctrl at vdd) is 4.405 / 5.246 / 4.439 GHz at the three
       crossings against 4.305 GHz at ss, so 1.2 times it (5.29 / 6.30 / 5.33 GHz) stays under the overspeed used.
     - Design runs of the ring at d6b4e99 (vco_tune.Tuner, one run a crossing); divider_failures 0 at every
       crossing in ``make crossings``. ``signoff sim`` of the divider at ss with ``--at temp=-40 --at vdd=0.665``
       on e50cc7c gave the same figures as the direct run (0 failures, 13.76 µW). Closed.
   * - C3
     - ff, 0.735 V: N = 16 found at -40 C; at 125 C the held codes run 4.32-4.84 GHz.
     - high
     - None on main: three attempts each broke another row (doc/failures.md).
     - temp_drift at ff; ``make drift``. **Open**.
