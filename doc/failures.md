# PLEAT design failures

Each design failure met on the way: what failed, its cause, its fix. Newest last.


## presc23: first TSPC draft divided by 1 (out toggled every ck cycle) even at 2 GHz, tt
Cause: charge sharing on the dynamic nodes. The stage-1 clock pmos sat at the vdd end of the stack, so when q1b fell
while ck was high the charged stack node f1x dumped into a1 (0.26 V), which half-opened the evaluate device and
discharged b1; the stage-3 data nmos sat next to q1b, so the discharged foot node pulled q1b from 0.70 to 0.57 V
while ck was low. Fix: the clock device next to the dynamic node in stages 1 and 3 (vdd - logic pmos - ck pmos - a;
q - ck nmos - data nmos - vss); the prescaler then divides by 2 and 3 correctly from 2 to 12 GHz at tt.

## bypass_mux: PLL-side flops came out of reset holding a 1
The first draft cleared the flip-flops' master with a NOR (mb forced low), which stores D = 1, while the slave's NOR
held Q low: at the release of rst_n each PLL flop's Q rose and put one PLL pulse on the output during reset-to-ref.
Cause: the master's clear had the wrong polarity for a falling-edge flop whose master node is the complement of D.
Fix: the master's clear is a NAND with rst_n (mb forced high, Q = 0 stored), the slave keeps its NOR with rst.

## bypass bench: transient aborted (timestep too small) in the phase sweep
The 360 ns sweep deck aborted at 179 ns and, with damped trap alone, at 346 ns ('timestep too small ... node
xmux.rst', 6e-24 s), a few ps after a reference edge that fell just before an edge of the ideal clock; plain trap
also rang (1e-5 V alternating) on the static nets. Cause: Newton ran out of its 10 transient iterations on the
stiff BSIM-CMG gate nets right after back-to-back source breakpoints. Fix: 50 iterations a step (itl4=50) and trap
lightly damped (xmu=0.45); the same deck then runs through. The run still fails the bench on any abort.

## vco: first bank 50 % fast, tuning steep only at the top
What failed: the first bank (tt, trim 100, bench bands run_one) ran band 0 at 5.09-6.49 GHz against a plan of
3.84-4.26 GHz, and its curves rose mostly between 0.35 and 0.5 V. Cause: vbranch's plate switches had fixed sizes
(2 fins for the varactor plate, 4 for the fixed-capacitor plate); for the base branch (219 fixed fins) the plate RC was
a large part of a period, so the capacitors never charged fully, and the series nmos switches lost the varactor as
vctrl rose. Fix: the switches scale with the branch (Nc1/Nc2/Npf nfin = nfv/4, Nbf nfin = nff/8), the unit fins were
re-measured with them, and the bank re-planned; band 0 then ran 3.82-4.25 GHz against 3.84-4.26.

## ring_trim: trim range 6 % instead of +-25 %
What failed: bench bands at tt (bias leaf) gave band 4 at 0.35 V from 2.95 GHz (code 000) to 3.13 GHz (code 111).
Cause: light starving: the header/footer were 3x the pair and the vtp/vtn diodes ran in weak inversion, so the
diode voltages hardly moved with the DAC current and the ring's f went as about I^0.3. Fix: the starving devices now
mirror 45-fin diodes (moderate starving), the DAC runs 5 to 12 units of 5 uA; range about 1.38 (2.57-3.55 GHz at tt)
with steps <= 8 %. Still short of +-25 %: with f ~ I^0.25-0.35 a linear 3-bit DAC cannot span more than about 1.36
in steps <= 8 %; see build/status/vco.md for what this leaves unmet at ff.

## vbranch: KVCO at vmid 0.62 GHz/V, not 1.05; the curves steepen above 0.45 V (not fixed)
What failed: bench bands at tt (trim 101) gives a flat KVCO across the bands (spread 2.7 %) and spans of 400-450 MHz,
but KVCO is 0.62 GHz/V at 0.35 V, 0.85 at 0.20 V and 2.2-2.3 at 0.50 V. Cause: the varactor's plate reaches vctrl
through two series nmos switches (en, shaped); above about 0.45 V their gate drive (vdd - vctrl) vanishes and the
varactor leaves the node, so the top 0.1 V carries half the span. A pmos (or transmission-gate) plate switch needs an
active-low enable; with the fixed ports (vbranch gets en and shaped only) each of the 64 branches would need its own
NAND and inverter (about 11 transistors a branch, 760 in the VCO). Fix proposed, not made: a shared band decoder
(en_k and shaped to sel_k/selb_k, 14 inverters/NANDs for all 64 branches) and a vbranch port for selb, then a
transmission-gate plate switch; until then the loop model must use the measured KVCO at the lock point (printed
per band at 0.20/0.35/0.50 V by bench bands), not the 1.05 GHz/V plan.

## ring_trim: ss residue -4.6 % with the bank planned at mid trim
What failed: bench bands (bias leaf) chose trim 111 at ss with a residue of -4.55 % (limit +-4 %); tt 101 +0.5 %,
ff 000 +1.0 %. Cause: the corner spread at one code (ff/ss about 1.41) equals the trim's range (about 1.38), and
the bank was planned with the ring table taken only 2 % slow, which left ss at the end of the range. Fix: the bank
re-planned with the table taken 3.7 % slow (the ring runs about 1.7 % faster against the same target), which moves
every corner's landing point by about +1.7 %; a wider trim range needs a non-linear DAC (see ring_trim above).

## cp: pump current not held over 0.23-0.47 V at ss (F9)
What failed: benches/cp_sweep.py at ss and ss_fastrc (0.665 V, 125 C): up current fell 13 % and up/down mismatch
reached 9 % over 0.23-0.47 V, and the up current was 63 % of Icp at 0.55 V; at tt all three were met.
Cause: the steering switch is the up side's cascode; at 0.47 V it and the source share 0.195 V, and at 125 C in
moderate inversion both need about 0.1 V each, so the switch leaves saturation; with l = 21n the first cut also
lost 13 % to code-dependent switch density and DIBL. The replica branch then could not reach vcp, so its loop gave
no matching.
Fix (partial): l = 42n, one steering pair per DAC cell (equal density at every code), cascoded reference diodes,
and a second replica loop (loop A) that trims the PMOS gate so a PMOS unit gives I_u with its drain at vcp. ss is
still open (10 % error, 9.6 % mismatch, 76 % at 0.55 V): the NMOS reference sink gains 7 % with drain voltage and
the loops' OTAs lose gain where their pairs hand over; next: longer sources and a higher-gain replica amplifier.

## vpreset: 19 mV error at the vlo step at ss
What failed: benches/vpreset_settle.py at ss: 32 ns after the step to vlo (0.188 V) vcp sat 19 mV off (limit 5 mV);
tt met (13 ns, 2.9 mV).
Cause: a systematic offset, not slewing: the OTA's output o1 rests at the inverter stage's trip point (~0.36 V),
which leaves the PMOS pair's output device 57 mV of Vds at a 0.19 V input (its tail node sits at 0.42 V), so the
pair is unbalanced. The same squeeze at the NMOS pair gave 9.5 mV at vhi before the pair was changed to lvt.
Fix (first part): mirror diodes set to o1's rest (equal pair Vds), NMOS pair lvt: tt met. Open at ss: the PMOS
pair needs more Vsg (lvt) without opening a dead zone at vmid, or a folded output.

## bypass bench: the first fix above did not hold; the cause is the step size
With itl4=50 and damped trap the sweep still aborted (at 202.8 ns, then with rshunt at 204.8 ns), always a few ps
after a clock edge. Reduced to four ASAP7 inverters on one ideal (or even a smooth tanh) clock, ngspice 45 aborts
with 'timestep too small' (6e-24 s) at a 5 ps and 4 ps largest step and at some 2.5 ps runs, under trap and gear,
with any of reltol, abstol, vntol, chgtol, trtol, gmin, rshunt, itl4 changed. Cause: the BSIM-CMG (OSDI) devices
do not converge on a few steps this long after an edge (known-traps: ASAP7 may need 1 ps or less). Fix: the
bypass bench's largest step is 2 ps (125 a 4 GHz cycle); the 50-a-cycle rule is a floor, not a step to use.

## lockwin: window edge at ss too close to the 104 ps limit
First cut: six delay stages loaded by 4-fin slvt MOS capacitors of l = 126n gave window edges of 85/83 ps at tt,
99/99 ps at ss and 79/77 ps at ff (benches/pfd_lockwin.py sweep, nominal): 5 ps of margin at ss before mismatch.
Cause: the delay was set at 80 ps at tt, but it grows 1.17x at ss and shrinks 0.92x at ff; the corner centre is
lower. Fix: MOS capacitor length 105n: 77/75 ps at tt, 91/89 at ss, 69/69 at ff (13 ps from either limit).

## refmon: timeout below the half period at ff (false ref loss while ref runs)
First cut: timers with an ideal capacitor {200f*cspread} discharged by a 1-fin lvt nmos: timeout 3.0 ns at tt,
4.9 ns at ss, 1.9 ns at ff, so at ff ref_ok fell between edges of a running reference. Cause: the discharge current
and the capacitor's cspread both make ss slow and ff fast (ss/ff 2.6, against 2.5 available between the 2 ns half
period and 5.2 ns). Fix: the timing capacitor is the channel of a large rvt MOS capacitor, whose charge above the rvt
threshold falls where the current falls: about 3.3 (tt), 3.6 (ss), 3.4 ns (ff).

## refmon: edge-pulse precharge never charged the timer
An earlier draft precharged one capacitor with a 12 ps pulse on each ref edge: the timer node stayed near 0 V.
Cause: a pulse of three inverter delays cannot move 50 fF through a 4-fin pmos against the discharge current. Fix:
half-period timers, each precharged for a whole half period and discharged in the other.

## pfd_lockwin bench: transient aborted (timestep too small) at steps above ~1.5 ps
The sweep deck aborted at the first ref edges with 2 to 50 ps largest steps, trap or gear, with or without
chgtol/xmu changes; the aborted run's exit code was 0 once. Cause: this ngspice with the ASAP7 OSDI models on these
latch circuits (not found further). Fix: trap at 1 ps steps from uic, ideal sources through 1 kOhm; the cost is
about 2.3 CPU s per simulated ns, so the sweep runs ref at 0.6 ns cycles (every cycle ends within 0.3 ns).
(Correction to the note above: the exit codes of those aborted runs were not all checked; pleat_spice.run caught
each abort from its log, whatever the exit code.)

## bypass bench: the sel-phase sweep left 12.8 ps gaps at the PLL side's request
The first sweep stepped sel by 9.26 ps over a whole VCO period (ideal clock, tt), but the phase of the request edge
that the PLL side's first flop samples (req_p) had gaps of 12.8 ps. Cause: the sel -> req_p delay moves by about
4 ps (20.8 to 25.0 ps) where the flop's master opens, because req_p then also charges the master node; the gap sits
exactly at the sampling instant, the phase that matters most. Fix: the refine run also fills the request-phase gaps
and steps 1.5 ps around the first flop's decision point (found from the jump of the sel -> en_p latency); the bench
fails on a gap over 10 ps in either phase.

## bypass bench: the shared-VCO sweep (14 mux copies) aborted even at 1 ps steps
To fit the CPU budget the sweep put 14 mux + outbuf copies on one transistor VCO (ideal unity buffers on ck), each
with its own ck_ref and sel. At tt (band 0, trim 100, vctrl 0.2713 V, 4.004 GHz) it aborted at 6.45 ns with
'timestep too small' (1.25e-24 s), where the 14 copies' first events put about 28 ideal-source breakpoints within
one VCO period. The single-copy runs of the same deck (code search, period) ran through at 1 ps. Cause (not proven):
closely spaced source breakpoints force abrupt step changes that the ASAP7 OSDI devices do not converge through.
Not fixed yet: the bench is back to one copy a run (NI = 1), which runs through but costs about 8 CPU s a ns, far
over its budget of 25 CPU minutes; spacing the copies' edges apart is the next thing to try.

## vpreset (update): ss still 5.7 mV, ss_fastrc 8.7 mV at the vhi step
After the PMOS pair was also made lvt (8 fins, l = 84n) the vlo offset at ss fell from 19 mV to 5.3 mV; tt (3.3 mV),
ff and ff_slowrc meet. Widening the tails to work at 50 mV broke it (tails ran 3x their current against the mirror
diodes: 41-58 mV errors); reverted. What is left at ss is the load: 0.665 V leaves the output PMOS 0.195 V at vhi,
so its gain falls while it sources ~0.3 mA into C1. Not fixed.

## vco_port bench: operating point of the bank not found at ff
What failed: benches/vco_port.py at ff: "Transient op failed", after gmin and source stepping failed (at tt and ss
the op came only from ngspice's transient op). Cause: out branches leave varactor plates floating behind off
switches, with no DC path. Fix: a 1e10 ohm rshunt on every node and the .ac at 100 MHz (the shunt is then 0.1 % of
the smallest node admittance); the figures at tt are unchanged to 0.1 fF and every corner runs in seconds.

## bias: I_u 10 % low, then 15 % high at ss, then 4 uA
What failed: benches/bias_startup.py. (1) Nvi (NMOS over R_ref, gate from a PMOS-input OTA) gave 54 uA at tt instead
of 60: the OTA's output could not rise above its tail node (~0.42 V) while Nvi needed ~0.39 V plus margin. (2) A PMOS
driver into R_ref with a PMOS/NMOS mirror copy to iref gave +7 % at tt and +15 % at ss (the copies' Vds differ).
(3) The en pull-up on the driver's gate was wired to enb, so it held the driver off while enabled (4 uA).
Fix: Nvi sinks iref through R_ref directly, and the OTA (NMOS pair) compares vlo and vr lifted by matched PMOS
followers, so its output reaches Nvi's gate; the en pull-down is on enb. I_u = vlo / R_ref within 0.2 % at tt.

## bypass bench: the step-size aborts above came from chgtol
The aborts at 2-5 ps steps (notes above) go away with chgtol = 1e-18 C: the mux deck that aborted at a 5 ps step
and the four-inverter chain that aborted at 4 ps both run through with it (the default 1e-14 C is far above a 7 nm
node's charge, so the step control ignored those nets; the divider bench found the same, pleat_spice.OPTIONS now holds
it). Fix: the bypass bench uses the project's OPTIONS and its 2 ps step (TMAX) instead of its own 1 ps step.

## loop bench (behavioural closure): ngspice 45 crashed on an .ic inside a subcircuit and on an .ic with a floating pin
What failed: the first all-behavioural loop deck ended in a segmentation fault (exit -11, no message). Cause: an .ic
line inside the behavioural VCO's subcircuit crashes ngspice 45; with that removed, an .ic on vctrl still crashed it
while the behavioural bias sank fixed currents from unloaded pins (iref, ib_misc: nodes with no DC path). Fix: the
stand-in VCO starts from a 10 ps kick instead of an .ic, and the stand-in bias's unloaded sinks fade out near vss.

## loop bench: the transistor ring lost its time step above 2 ps, and cost 26 s for 1.5 ns
What failed: ring tuning runs and the loop deck stopped with 'timestep too small' (at the bias leaf's enable node or
the ring trim's ib node) at maximum steps of 3 to 5 ps, and band 0 took 39 ms a step. Causes: the bank's out
branches leave floating plates (three to four Newton iterations a step), and the default chgtol (1e-14 C) is far
above a 7 nm node's charge. Fix: every bench deck carries pleat_spice.OPTIONS (rshunt 1 Gohm,
chgtol 1e-18, reltol 5e-3, abstol 10 nA, vntol 1 mV) and a 2 ps maximum step: 6.3 ms a step for the ring at tt.

## loop bench: the whole transistor loop costs about 10 CPU s a simulated ns, far over the plan's 600 transistors
What failed: design-review F11's budget (40 CPU minutes a corner for the loop bench) assumed about 600 transistors at
7.8 ms a step; the first-cut leaves add up to 1394 (bank 384, fcount 198, swallow 188, bypass_mux 128, cp 124,
lockwin 106), and the ring needs 2 ps steps. Measured on the whole deck at tt: 20 ns in 6 CPU minutes at the
default tolerances, 30% less with the OPTIONS above. Not fixed: the leaves' transistor counts are the lever (the
bench is as short as its rows allow: 64 reference cycles held, 4 of settling after an aligned loop close).

## bypass bench (mux2): the seeds' phases missed their targets by up to 6 ps
What failed: benches/bypass.py aims each seed's sel edges at grid phases from a line fitted to a short period run's
ck_pll edges (1.0-3.2 ns); in the event run the ref -> pll events (about 8.5 ns) landed up to 6.1 ps off target
(smoke test, tt, seed 1, uic start), enough to break a 7.8 ps grid into gaps over 10 ps. Cause: the VCO's period
still drifts for nanoseconds after the start (0.6 ps over 4 ns with uic, where the bias leaf and the band bank's
floating plates start at 0 V; about 0.5 ps with an operating point), so a straight line extrapolated 20 cycles is
late. Fix: the deck takes an operating point with the ring's nodes forced by .ic (as vco_tune's Tuner), and each seed
aims by the previous seed's mean miss in each direction (the drift is nearly the same for every seed); the last run
fills any union gap wider than 9 ps, timed from that seed's own measured edges. The gate on phase_step_ps stands.

## bypass bench (mux2): 15 CPU minutes a corner not met with 8 seeds x 4 pairs
What failed: the budget. A pll -> ref switch needs the reference side's two falling edges (ack up to 2.5 ck_ref
periods after sel) and a ref -> pll switch about 3.6 ns, so each event holds a mux copy for about 6 ns; 32 phases a
direction (7.8 ps over 250 ps) over 8 seeds cost about 2.4 CPU min a seed (tt: 4 copies, 3.2 ns period run + 13 ns
event run, 7.7 CPU s a simulated ns), plus 3.1 CPU min for vco_tune's trim_rule/band_for. Cause: the event latency
of the mux, not the step. Not fixed: see the bench's cpu_min; the 15-minute target is reported unmet.

## swap ladder: the last steps stopped at the operating point, and the whole transistor loop closed with a frequency step
Run: benches/swap.py at tt, started 23:30 UTC on the leaves of commit e3c0ceb (some leaves still being edited
while it ran). Steps 0-9 (all stand-ins, then lf, bias, refmon, vpreset, fcount, lockwin, pfd, cp and the
divider swapped for transistors) held lock: 2.2 to 5.8 ps worst error over 8 cycles.
What failed: (1) steps 10 and 11 (bypass_mux, outbuf swapped, the VCO still the stand-in) stopped with 'Transient op
failed' at the bias's start-up node and the PFD's latch. Probable cause (not proven by a run): the stand-in VCO's clock
is a B-source at mid-rail in the operating point, so every flop it clocks starts at its metastable point. The all-transistor deck (step 12, and the
signoff loop bench) finds its operating point at tt, ss and ff. Not fixed in the stand-in. (2) Step 12, all
transistors: the loop closed aligned (-0.08 ps) but the phase error grew 15 ps a cycle to 96 ps before turning: the
ring in the whole deck carries the divider and the mux on ck and ran 0.39% slower than in the tuning runs (1 fF on
ck), so the loop had to pull in a frequency step (vctrl 0.449 -> 0.466 V). Fix: the loop bench measures the whole
deck's frequency at the tuned voltage in an 8 ns run with the pump off and corrects vctrl by one Newton step on the
tuning slope before it closes the loop.

## bypass bench (mux2): under sigma(Vth) = 8 mV the VCO at its nominal 4.0 GHz vctrl runs 3.55-4.68 GHz
What failed: benches/bypass.py at tt reuses the nominal setting (band 0, trim 100, vctrl 0.4499 V from vco_tune's
band_for) for every seed, as planned; the seeds' measured VCO frequencies were 4.27, 3.72, 3.56, 3.90, 4.23, 4.68,
3.55 GHz (seeds 1-7), not 'slightly' off. The narrowest pulse follows half the VCO period (seed 6: 105.2 ps at 4.68
GHz, period 213.6 ps). Cause: not the mux; the ring's current comes through the bias leaf and ring_trim mirrors,
whose offsets under 8 mV per device move it by several per cent (not traced further). Also the seeds' phase grids no
longer interleave in ps, so the bench joins them as fractions of each seed's period. Not fixed: a per-seed vctrl
correction to 4.0 GHz (one more short period run a seed) is the next step; until then the seeds above 4.0 GHz are a
harder test than the specification's and those below it an easier one.

## loop bench at ff and ff_slowrc: 'timestep too small' in the first ring-tuning run
What failed: in the clean-clone CI run of 13fa847 the loop bench stopped at ff and ff_slowrc in its first tuning run
(band 4, trim 4, vctrl 0.35 V): ngspice 45 lost the step ('trouble with node xbias.enb', elsewhere 'xbias.vgn'). The
named node sat at 0 V within 100 nV. Cause, from the raw data up to the abort (ff, band 4, trim 4): the last failed
Newton point had the buffer's complementary output ckb at 14.6 V; ckb was a bare node (its wire capacitor only) in
the tuning deck and in the whole deck (blocks/levels/pleat_analog.spice leaves it unconnected), and at ff, -40 C its
edge is fast enough that Newton diverged at 2 ps steps. Gear integration and a 1e8 shunt did not help; 1 ps steps did
(twice the CPU). Fix: ckb carries a dummy load like ck's (1.2 fF, about the 27 gate fins ck drives) in the whole
deck, and the tuning deck loads both outputs with 1 fF. After it the loop bench ran at ff and ff_slowrc (design runs,
settle 1, hold 4: 2.9 and 23.8 ps).

## CI on a clean clone of 70a63ab: the loop bench timed out at ff and ff_slowrc
What failed: `bash .ci/run` on a clean clone of 70a63ab (/tmp/x, 22 Dec) ended SIGNOFF FAIL after 90.1 minutes: the
loop bench at ff and ff_slowrc had not finished after its 90 minutes (signoff/pleat.toml, bench loop), so the rows
lock and spur had no value there. The run of 1aae9b1 two hours earlier had finished them in 79.2 and 79.0 CPU minutes
(lock error 23.7 and 31.8 ps). 70a63ab changes no deck: tt, ss and ss_fastrc gave the same figures to the last digit
(29.72, 13.43, 11.70 ps), but each cost 79-81 CPU minutes instead of 72, the bands and divider benches ran about 35
minutes instead of 25 beside them, and the probe projected 103-106 CPU minutes for the ff loop instead of 75-76.
Cause: no margin. The loop bench needs about 80 CPU minutes a corner (F11 plans 40), and with ten runs on eight cores
and the machine's speed varying by 10 % or more from run to run, the ff corners cross both the bench's 90 minutes and
CI's 90. Not fixed: the fix is a cheaper loop run (fewer transistors in the whole deck, or a shorter run to the same
64-cycle hold), not a longer time-out.

## The loop bench's cost: what was tried on 22 Dec (after the CI run of 70a63ab timed out)
What failed: the loop bench costs 72-79 CPU minutes a corner, too near its 90 minutes and CI's 90 (entry above).
Tried, one change at a time, on the whole loop deck (design runs, loop bench):
- Keep only the seven written vectors (`.save`): ngspice's memory for an 11 ns run fell from 181 MB to 27-32 MB
  (a whole run had reached 3.4 GB, five corners at once most of the machine's 23 GB). Kept. CPU time unchanged:
  the full loop bench at tt 72.1 CPU minutes (lock error 29.9 ps), at ff 78.8 (22.95 ps), against 71.5 and 79.2 in the
  CI run of 1aae9b1.
- The KLU solver: factor and solve fell from 22.8 s to 7.0 s of about 200 s in the 11 ns probe, but the full runs
  above (which had it) cost the same as before, and known-traps says KLU breaks .noise. Not kept.
- A 3 ps largest step (2 ps now): 30 % fewer timepoints in the tt probe, but the ss re-measure lost its step at a
  tuning run's initial timepoint ('trouble with node xvco.xb1p1.bp') and ff_slowrc's re-measure found no band
  bracketing 4.0 GHz; 4 ps stopped the ring silently 6.5 ns into the tt probe. Not kept.
Cause: device loading is 85 % of the time (1394 BSIM-CMG transistors at about 11 ms a Newton iteration, three a
2 ps step); F11 planned 600 transistors at 5 ps steps. Not fixed: the cost falls only with a smaller whole deck or a
deck that is accurate at longer steps; signoff runs with -j 10 so that the five loop runs start at once.

## loop bench: the settling run's detector held a dn pulse of nearly a period every cycle
What failed: the first settling run at tt (behavioural VCO and divider) pumped vcp to 0.03 V right after loop close,
slipped a cycle and locked only at cycle 140. Cause: the reference started low and rose first. The reference
monitor held the detector reset until that edge, so the detector missed it, took the next fb edge (0.6 ns later) as
dn, and from then on paired each fb edge with the following reference edge. Fix: the reference is held high until
the bench sets its phase, and its first edge is a falling one, which releases the detector before the first rising
edge. The count then completes at cycle 69 (tt, ss).

## loop bench: 'timestep too small' at loop close in the settling run
What failed: with 20 ps steps the settling run lost its step at the pump enable's 20 ps edge (tt, singular matrix
named in lockwin). Cause: the enable switches every pump cell at once between two of the solver's widest steps.
Fix: the enable ramps in 200 ps. The detector is idle for 3 ns around it, so the ramp's length moves no charge.
A run at 5 ps steps passed too, but took 18.6 CPU minutes against 10.

## loop bench: a whole transistor loop over 30 CPU minutes a corner
What failed: the bench ran the whole transistor deck from loop close for 66 reference cycles, 66-79 CPU minutes a
corner, and a clean-clone CI run passed its time limit at every corner. Fix: the two runs of the specification. The
settling run (transistor pfd, cp, lf, lockwin, refmon, bias and vpreset, with the VCO and divider as XSPICE models
fitted at the corner) runs 200 cycles. Ten cycles of the whole deck, started in lock from its voltages, give power,
spur, the VCO edge count per fb period and the pump's sign.

## pleat_ctrl_cosim: a 40-bit output word read wrong bits in d_cosim
What failed: in the d_cosim smoke run bias_en read 1 during reset and cfg_rdata carried bits 7:0 of the word. Cause:
ngspice's Verilator shim tests output bits with an int mask (1 << i), which is sign-extended at bit 31 and wraps
above it. Fix: the wrapper's output vector keeps to 32 bits (the register read-back is left out of it), and the logic
bench compares every d_cosim bit with Icarus. Also, vlnggen names its library after an argument ending in .v, so
with .sv sources the bench renames the library after the build.

## logic bench: lock points outside 0.23-0.47 V with today's VCO (F1 test)
What failed: 33 of the shifted-map cases lock at 0.186-0.229 V or 0.476-0.499 V, and 5 (N = 16, residue -2 to -4 %)
end in FAIL because band 0 at 0.50 V reads below 256 counts. Cause: KVCO is 0.60 GHz/V at vmid, not the planned
1.05, so half a band step lies about 0.18 V from vmid, and the curve steepens above 0.45 V. Fix: not in the logic,
whose rule passes on the plan's straight bands except N = 16 at -4 %. It belongs to the VCO's plate switch (R1).

## loop model: preset, KVCO fit, lock solve and a cold-start figure after a failure
- The preset stood as a 2 kohm source, and the first cold start ended in FAIL because vctrl never reached the preset
  level in the 8-cycle settle. The follower settles within 5 mV in 32 ns, so it is now a 50 ohm source.
- The quadratic fit took the three points below the lock point and gave 0.30 GHz/V at 0.36 V on band 2 (tt). It now
  takes the three points centred nearest.
- The lock-voltage solve stopped at 0.20-0.50 V, so N = 10 had no lock point. The count rule accepts a band whose lock
  lies just outside, so the solve covers 0.15-0.55 V.
- In Verilator, code after $finish ran on, so a failed cold start at ss (N = 16) still printed a figure. The rest of
  the run now sits in an else branch, and the bench drops the figures of any N whose checks failed.
- The ring's kick measurement was spoiled by the ring's 0.2 % drift over the run (12 ps residual) in a global edge
  fit. Each kick's shift is now taken from the 3 periods after it against the 2 before, with hysteresis on crossings.

## cp_pulse: lost time step, and the pump's up/down balance (R8 on transistors)
- Trap lost its step ('trouble with node ref', 40-120 ps after a reference edge) at largest steps of 6-20 ps at tt
  and at 4 ps at ff (seed 1). Cause not found; ref is the 1 kohm source node. Fix: a 3 ps largest step.
- The down side's charge slope exceeds the up side's at every corner run (tt 1.20 against 0.87 fC/ps), a balance of
  21-39 % against 3 %, and the slope moves by -30 % to +60 % between seeds. Probable cause, not traced by a run: the up
  side's headroom near 0.5 V (F9), and reference and mirror devices at about 1 uA a fin in weak inversion. Not fixed.

## bypass bench: band swinging, an 8-seed run stopped at refining, and the budget
- A guessed 0.6 GHz/V slope swung the band between 2 and 3 at ff and never settled. Fix: vctrl goes to the end of its
  range before the codes change.
- The 8-seed tt run stopped after 35 CPU minutes at the refining step with more gaps than one run holds (aim misses of
  up to 12.8 ps in seeds 2 and 7). Fix: refining runs split into runs of 8 copies; not rerun.
- Eight seeds at <= 10 ps cost about 45 CPU minutes a corner (each mux copy is busy about 26 ns a switching pair at
  250 MHz). Fix: a cut (seeds 1-2) for sign-off, the full sweep as `make bypass`.

## vco: first repair of the plate switches and the bank (design review R1; attempt 1, not merged)
What failed: on branch vco-repair (a branch that was not kept) the plate switches became transmission gates on a plate shared by each
stage's two nodes (plate within 0.12 mV of vctrl or vfix at tt, ss and ff), and the bank was re-planned, but the
bands bench at the accept points gave overlap 22.7 % (tt), 0 % (ss), 29.0 % (ff), coverage_high 3.664 GHz at ss, and
KVCO 0.30-0.58 (ss), 0.69-1.09 (tt), 0.95-1.56 GHz/V (ff). Cause: with the plate truly at vctrl no flavour of the
kit's varactor tunes above about 0.45 V (the node peaks near vdd, so the varactor turns off once the plate is a
threshold below it), and the control leg added to ring_trim to carry the gain there moves with Vth and temperature,
so the gain doubles from ss to ff while the 3-bit trim sits on its end codes (residue -6.9 % ss, +5.9 % ff). From a
supply ramp with no .ic the ring at band 0 (tt) stays static (R5). Fix: open. The branch is not merged because it
would lose coverage_high at ss, a row met today. Next: a ring starved more deeply, so that f follows current nearly
linearly, with a corner-tracking leg, then R3 and R4.

## whole loop with the logic in d_cosim: the logic never left reset, its outputs came 1 ns late, and trtol fell to 1
What failed: the first runs of benches/loop_cosim.py (tt, codes 4 / 0 / 0.4425 V given) never closed the loop.
- The library path was relative to the run folder, so ngspice said 'Cannot open shared library' and ran on with no
  logic at all. The bench now passes an absolute path and stops ngspice at the first error line it prints.
- With the logic loaded, bias_en rose only after the ctrl write. Cause: Verilator starts every flop at 0, and rst_n
  rose before the first clock edge, so no reset branch ran and enable read 0. Fix: rst_n is held low over three
  clock edges.
- Every output lagged its clock edge by 1 ns, the default delay of d_cosim. Fix: delay=15p.
- The whole deck cost 1.57 CPU minutes a reference cycle against about 1.0 in the loop bench. Cause: ngspice drops
  trtol from 7 to 1 when a deck holds any A device ('Reducing trtol to 1 for xspice' in the log). Fix: `set xtrtol=7`
  in the run's .spiceinit, the same truncation control as the loop bench's deck (preamble 10.8 CPU minutes against
  16.1 at tt).
Also seen, and left as it is: the bench clocks the logic's first 145 edges (reset, bias settle, park, charge) at
5 GHz, and in those 43 ns the preset, enabled while the bias still starts, pulls vcp to 0.07 V and then holds it at
vmid, so C1 falls from the 0.4425 V it starts at to 0.392 V by the close. The loop therefore closes with a frequency
error of about 2 % as well as the 300 ps phase error.

## model bench: CPU time, pump scaling, divider deck at ff, N = 10 at the accept point
- Tuning every band in both modes at the 2 ps step cost 16.5 of the bench's 21 CPU minutes a corner. Fix: tuning runs
  at 50 trap steps a cycle (5 ps at most), each level held 1 cycle to settle and 3 to measure; the coarse step's
  error (0.07 to 0.16 % slow) is taken out by one run at both steps. Band 7 at 8.5 ps lost its step at tt ('trouble
  with node xbias.enb'), so 5 ps is the cap and a run that loses its step is rerun at 2 ps.
- With each pump side scaled to its own charge per cycle (up 0.97, down 1.23 of its DC current at tt), the model's
  -3 dB frequency fell 11 to 16 % below the loop equations'. Cause: with down stronger than up, the reset overlap
  holds the model's lock on the up side, where its gain is up's alone. Fix: both sides scaled by the mean charge per
  cycle; the imbalance stays with the cp_pulse bench's balance row.
- Read straight after -100 ps, the charge at +100 ps came out 12 fC above the figure read after zero skew, from the
  pump node's swing. Fix: zero skew between the two.
- The divider latency deck on the runner's options lost its step in the prescaler at ff ('trouble with node
  xdiv.xpresc.a1'). Fix: the divider bench's options, supply ramp and step.
- N = 10 at tt: band 6 reads 2.512 GHz at 0.20 V and band 7 2.500 GHz at 0.50 V, so the logic in the model locks
  band 7 with vctrl at 0.500 V and the model's check of vctrl while locked fails in every start phase. Cause: the
  bank's coverage at the accept points (design review R1, R2). Fix: open, with the VCO.

## bypass bench: the ring beside the mux cost more than the budget by itself
What failed: the bench's CPU budget of 10 minutes a corner. The ring deck (VCO, bias leaf, one mux on ck) costs about
5 CPU s a simulated ns at tt and a mux + outbuf copy 0.75 to 0.9 CPU s. Each event holds the mux for two reference
cycles (8 ns), because the reference side synchronises on two falling edges of ck_ref, and a sweep in steps of 10 ps
or less needs 26 phases a direction: 416 ns of events, an estimated 40 CPU minutes with the ring beside the mux.
Cause: the ring's 447 transistors at the 2 ps step for the whole sweep. Fix: the ring deck tunes each seed's ring to
4.0 GHz and keeps one period of ck; the event decks replay that period at exactly 250 ps through a B-source (a
repeating PWL source of the same period set a breakpoint at every sample: four times the timepoints). The
sweep then costs about 5.5 CPU minutes at tt.

## bypass bench: two seeds' request phases interleaved into 10.3 ps gaps
What failed: seeds 1 and 2 each swept every other phase of a 26-phase grid (tt); the union of the ref -> pll
request phases had eleven gaps of 10 to 10.5 ps, and filling them took the bench to 11.1 CPU minutes. Cause: the
two seeds' muxes differ by 0.7 ps in their sel -> req_p delay, so the interleaved grid alternated steps of 8.9 and
10.3 ps; within one mux the delay also grows by about 4 ps where the PLL side's first flop samples. Fix: every seed
sweeps the whole grid on its one mux and gaps are judged per seed; the bisection runs fill the few gaps left at the
flop's sampling instant. Sign-off runs seed 1 within the budget; `make bypass` runs seeds 1-8.

## bypass bench: at ss seed 1's ring cannot reach 4.0 GHz inside the control window
What failed: at ss, seed 1's ring ran 3.9904 GHz at band 0, trim 7 and vctrl 0.55 V, so the bench stopped without a
figure. Cause: the VCO's trim range (design review R3). Fix in the bench: the ring only clocks the mux here, so when
band and trim are at their end vctrl goes beyond 0.15-0.55 V, up to the rail or down to 0 V, and the bench prints
this per seed (seedK_vctrl_beyond_window). The ring's reach stays with the bands rows.

## bypass bench: a fill aimed by the request gap missed it at ss
What failed: at ss (seed 1) a gap of 11.1 ps between pll -> ref request phases stayed after two fill rounds, so the
bench failed its 10 ps gate. Cause: the fill placed sel at the lower event's phase plus the request gap, but the
sel -> req_p delay grows from 26.9 to 31.7 ps between sel 120.2 and 126.4 ps, where the PLL side's first flop
samples, so each fill landed above the gap again. Fix: the gap is split in select phase, evenly between the two
events that bound it.

## divider bench: about 10 CPU minutes a corner against a budget of 8, and no CPU figure printed
What failed: the divider bench (seven runs, N = 10 to 16, and the P/S write run) took 7.5-10 CPU minutes a corner in
design runs against the plan's 8, and printed no CPU time. Cause: each run took its largest step from the
overspeed clock (2.8 ps at ff) in all three segments, so the 2.5 GHz segment, the longest, cost about 170 steps a
cycle; each run also skipped its first fb period and ran on for N cycles after its last judged edge. Tried on the ff
and tt decks (a37ee22's leaves):
- reltol 5e-3 (as in pleat_spice.OPTIONS): the prescaler's dynamic node xpresc.a1 lost the time step at 4.2 ns (ff).
- abstol 1e-8 and vntol 1e-3: 30 % fewer Newton iterations and a full pass at ff in 6.2 CPU minutes, but at tt
  three runs and the P/S write run lost the step at a1, and at ff so did 5 ps and 8 ps steps.
- one run for each frequency, each with its own largest step: the edges, not the step limit, then set about 120
  steps a cycle; 9 % fewer iterations at ff (N = 10), none at tt.
None of these was kept. Fix: the solver options stay as they were; the first fb period after reset is judged too;
the overspeed segment ends 4 cycles after its last judged edge; the runs keep only v(fb), v(pout) and i(vdd); each
segment judges two fb periods, which is what the bench required before (it ran three and passed on two). The bench
prints cpu_min. Runs under `signoff sim`: 6.7 CPU minutes at ff, 6.0 at tt, 4.8 at ss, divider_failures 0 at each.

## vco: read at the accept points, the bands leave gaps; the ring rests static after a fast supply ramp; trim range under mismatch
What failed: the bands bench (a37ee22 plus working tree, five corners) read at the accept points 0.20 and 0.50 V
(design review R2) gives no overlap between neighbouring bands: least overlap -9.8 % (tt), -3.9 % (ss), -20.5 % (ff)
over nominal and seeds 1-4, where the 0.15-0.55 V reading gave 40 %. Band spans over 0.20-0.50 V are 204-264 MHz at
tt against steps of 220-236 MHz. Cause: KVCO is 0.55-0.74 GHz/V at vmid over the bands and corners, and steep only
above 0.45 V, so a band's span between the accept points is about one step (the rectifying plate switches of R1).
- Under sigma(Vth) = 8 mV every seed at ss lands on trim code 111 (residue down to -10.1 %, band 0 at 0.50 V reaches
  3.675 GHz), and seed 1 at ff and ff_slowrc on 000 (+15.7 % and +15.2 %, band 7 at 0.20 V 2.651 GHz). Cause: the
  3-bit trim spans about 1.38 (R3).
- From a 1 ns supply ramp with no .ic the ring stays static in 5 bands at tt, 6 at ss and 7 at ss_fastrc, with every
  ring node at 0.129 V (tt, band 0). A 1 fC differential kick 2 ns after the ramp decays, so the state is stable
  (R5). Ramps of 2 and 5 ns start band 0 at tt, and every band starts at ff and ff_slowrc.
Fix: open, in the VCO repair (plate switches, trim range and a start device).

## cp: up/down balance in charge per pulse (design review R8), three attempts
The first cut missed the cp_pulse bench's balance by 21-39 %. We traced the nominal part first (tt, 0.4425 V, design
runs on a37ee22's leaves). The down switch's drivers let gdd fall 20 ps before gd rose, so the down source's drain
fell to 0 V at each edge and the next switch drew about 20 fC more from vcp for every down pulse. The replica loops
also moved vbp2 and vbn by 20-60 mV within a nanosecond, because they followed the ripple that each pulse leaves on
vcp. What was kept: make-before-break drivers (turn-on strong, turn-off weak) took the nominal balance from -21.3 %
to -11.5 %, the loops reading vcp through 10 kohm and 1 pF took it to +2.1 % with a static offset of 0.0 ps, and
repeated instances of the unit and replica sources took the worst seed at tt from 26.1 to 15.2 %.
- Attempt 1, a loop on the main currents: the down units' gate was set by an integrator that held the dump node at
  vcp, first alone and then behind a follower and a 5 kohm sense resistor. Nominal -17.8 % and -17.1 % (seed 1
  -3.2 %). Cause: the dump drifted 40-80 mV from vcp (the amplifiers' own offsets, and a loop too slow for the
  bench's runs of same-sign pulses), and the up side's output conductance (0.5 %/10 mV at 0.44 V, 3.4 % at 0.50 V at
  ss) turned that into a pulse current unlike the balanced idle one. Such a loop also rails in the DC states that
  the model and cp_sweep benches force (up or down alone). Not kept.
- Attempt 2, stiff bias lines: 10 pF on vbp2 and vbn, or 40 pF on the loops' dominant poles, with a follower of
  twice the current. Nominal +11.1 %, +9.9 % and +34.1 %. Cause: the slowed loops lag the steps of vcp, and their
  idle mismatch outgrows the follower, so the dump fell to 0.10-0.27 V and its switches left saturation. Not kept.
- Attempt 3, a gated trim: the follower's current through 5 kohm integrated only while up and dn are low, held on
  40 pF across the ten down units' gates, with a 100 Mohm bleed so that DC states read the replica current. Nominal
  -4.0 %, seeds +4.1, -20.8, -9.5 and +5.9 %, no better than without it. Cause: the idle currents it balances are not
  the pulse currents once mismatch moves Icp by -35 to +70 % (bias leaf) and the dump by tens of mV. Not kept.
The row stays missed. The balance spread is mismatch: over single devices at 8 mV (DC, both switches on, tt) the up/
down ratio moves 14.4 % for the replica down unit, 9.5 % for the ten down units, 9.1 % for the replica up unit and
5.7 % for the ten up units, because every source runs near 1 uA a fin (gm/Id about 20-25) to keep compliance at
0.665 V. With the repeated instances the sum is still sigma 11 % of Icp, and meeting 3 % on four seeds would take
about fifty times as many. At ss near 0.50 V the up side also lacks compliance, so a pulse's own ripple unbalances it
(nominal -23 %). Sign-off runs of the kept design (cp_pulse, a37ee22 plus working tree): cp_balance_pct tt 33.26,
ss 25.14, ff 40.67, ss_fastrc 19.51, ff_slowrc 43.29 (seed 3 worst at four corners); static offset 4.7-7.6 ps.

## cp: more repeated instances in the pump (attempt 4 on the balance row)
What failed: the replica units as 15 and 16 instances, their switches as 4 and the DAC's units one instance each
(185 transistors against 148) lowered the DC spread of the up/down ratio by analysis from sigma 11 % to about 6.4 %
of Icp, but the sign-off run at ss gave cp_balance_pct 49.66 % (seed 1; nominal -23.00 %) in 4.75 CPU minutes. Cause:
four seeds cannot resolve a spread that large, and a changed instance list redraws every device's offset, so the
worst seed moved, not the spread. Fix: not kept. The pump keeps 148 transistors (3.1-3.3 CPU minutes a corner).

## loop bench: whole deck slower than its fitted curve, and the CPU cut
- The whole-deck cycles ran up to 0.24 % slow against the fitted curve (tt: the error grew from 38 to 130 ps over
  the ten cycles in 64dc15e's CI run). Cause: two parts. The fit's tuning runs load the ring's buffer with 1 fF where
  the deck has the divider, the counter and the mux (0.065-0.08 % at tt, ss and ff with the deck's loads), and the
  lock voltage (0.4425 V at tt) lay on a straight line between fit points at 0.425 and 0.50 V, across the curve's
  bend (about 0.15 %). Fix: the curve is measured 30 mV below the band search's lock estimate, at it, and 30 and
  60 mV above it, and scaled by a run at the estimate with the deck's loads (benches/loop.py, fit_ring).
- A first cut placed the new levels only at and above the estimate. At ss the estimate then in use lay 10 mV above the
  lock, which was left on a 150 mV straight line (KVCO 1.22 GHz/V against 2.94 at the lock), and step_error_pct
  read 17.1 %. Fix: levels on both sides of the estimate (7.65 % at ss).
- A first cut of the whole deck's start re-phased once, taking the first fb period after the divider's release as
  one reference period. At ss that period is 29 ps long (the ring is still starting), so the start error was 48 ps
  against 20. Fix: the two pauses are kept.
- The bench stays over its 20 CPU minutes at ff: 25.31 (fit 4.54, settling run 5.98, whole-deck cycles 14.74), and tt
  takes 22.57, on the pump leaf then in the working tree (build/netlists/cp.spice md5 055f33dc), against 18.51 at ss.
  Open.

## vco: second repair of the bank (design review R1; attempt 2, not merged)
- What failed: with the plate truly at vctrl (attempt 1) no varactor tuned above about 0.45 V, because its gate
  swings rail to rail with the ring node and the average C saturates.
- Fix tried: each varactor gate is coupled from its node through an slvt MOS capacitor and biased at vdd through a
  large resistor, so it swings about ±0.3 V around vdd - vctrl; sram and slvt varactors in parallel spread the knee
  (*Challenges and Design Considerations for Integrated VCOs in Wireless Communications*, Issue #4). The ring_trim
  control leg of attempt 1 is removed. Branch vco-repair, not kept.
- Result (bands bench before seeds were added, shaped, nominal): coverage 2.308-2.465 / 4.023-4.533 GHz at 0.20 /
  0.50 V, overlap 33.9-35.6 %, flatness 1.9-7.7 % at all five corners; plate within 0.13 mV of vctrl at tt; bands 0
  and 7 start from a supply ramp at tt.
- Still missed: KVCO at the accept points 0.69 (ss) to 1.51 GHz/V (ff) against 0.85-1.20; the curve is bell-shaped
  (mid about 1.35 times the ends) and its level follows the MOS capacitance and vdd, on which the gate bias sits; the
  trim on its end codes at ss and ff; the bands bench costs 16-22 CPU minutes a corner with 32 branches of 15
  devices. Not merged, because the loop, model and bypass benches have not run on it.
- Next: bias the varactor gates from a threshold-tracking reference instead of vdd, add a low-knee part to flatten
  the bell, then the trim range (R3) and the bias start-up (R4).

## make loop: no lock flag from the whole transistor loop with the logic
- What failed: at tt and ss (a37ee22's leaves) the logic raised no lock flag by 80 and 90 reference cycles after
  close (still none at 100, when they were stopped), while the settling run of the loop bench completes its count at cycle 68-69. Both loops had settled in
  frequency within about 20 cycles.
- Cause: not traced; the runs were stopped before their waveforms were written. The pump's up/down imbalance
  (cp_balance) is the first suspect, then the lead-in, which closes with a 1.5-2 % frequency error as well as the
  phase error because the preset drains C1 while the bias starts.
- Fix: open. The next run saves inwin, side and the phase error every cycle through the pauses.

## bias and ring_trim: the start-up never turned off, and mismatch moved the ring by 9 % (design review R3, R4; attempt 1, branch bias-repair)
- What failed: a DC design run of the ring's drive chain (bias, ring_trim and one stage's header and footer, tt
  trim 100) showed the start-up's kick device Nsk still carrying 9.9 µA at ff and 12.4 µA at ff_slowrc once the core
  ran (st at 0.33 V), against 0.7 µA at tt. The footer current was then 334 µA at ff against 206 µA at tt, and band 4
  at vmid ran at 3.94 GHz at ff against 3.06 GHz at tt, which put ff and ff_slowrc on trim code 000. Under 8 mV
  threshold offsets (seeds 1-8, tt, band 4 at 0.35 V, every leaf seeded) the ring's frequency σ was 9.3 %: the bias
  leaf alone 7.7 %, ring_trim 3.6 %, the ring stages 2.5 %, the bank 0.1 %.
- Cause: Nsn (4 fins) could not pull st below Nsk's threshold against the always-on pull-up at the fast corners. The
  mismatch model gives every instance its own 8 mV σ whatever its fins, so one 45-fin diode (Nnd, gm/Id about 25)
  moves the ring as much as a 1-fin device would, and the core sets its current through a ΔVgs of only about 50 mV.
- Fix tried (branch bias-repair, not kept): Nsn at 16 fins holds st under 60 mV, and Nsk carries about 1 nA at all five corners. bias_startup still
  starts from all nodes at 0 and at vdd at every corner. The core and its mirrors are repeated as 1- and 2-fin
  instances (Nc1 8, Nc2 16, Npc1 12, Npc2 12, Nor 8), ring_trim's diodes as 15 instances of 3 fins and its legs as
  1-fin instances, each with the same total fins as before. The base leg is 7 units (was 5), so that tt lands on
  code 011 with four codes above it for ss and ff_slowrc. Design runs at tt, band 4, code 011: ring σ 4.3 % over
  seeds 1-8 (bias 3.3 %, ring_trim 3.1 %, stages 2.4 %); band 4 at vmid runs at 2.88 / 3.09 / 3.15 / 3.03 / 2.86 GHz
  at ss / tt / ff / ss_fastrc / ff_slowrc.
- Result (bands, five corners, 556ea1d plus this change, nominal and seeds 1-4): trim residue 2.02 / 0.51 / 2.53 /
  1.01 / 3.54 %, coverage 2.3256 / 2.3538 / 2.3242 / 2.3705 / 2.3059 GHz low and 4.0355 / 4.0793 / 4.0331 / 4.0618 /
  3.9865 GHz high (tt / ss / ff / ss_fastrc / ff_slowrc). ff_slowrc's seed 4 sits on code 111 at -3.54 %.
- Still open: σ 4.3 % against 3 %, with the core (Nc1, Npc1, Npc2) the largest share; raising the core's K from 4 to
  16 cut the bias leaf's DC share only from 9.4 to 7.8 %. The 97 added transistors cost about a quarter more CPU in
  every deck that holds the bias and the ring (bands 17.4 CPU minutes at tt against 13.8).
- Regressions, so the change stays on branch bias-repair: the model bench at tt gives jitter 7.99 ps (ring 7.99)
  against 4.60 ps before, and N = 11 no longer locks at tt (band 5 reaches 2.75 GHz only at 0.186 V, in a gap
  between bands now that tt trims to code 011). The jitter comes from the start-up fix alone: with Nsn back at 4
  fins the ring's noise current returns to its old level, and with Nsn at 16 it is 3.1 times the old power from
  1 to 100 MHz (.noise at one phase of the cycle, tt). The 0.7 µA the start-up leaked at tt had kept the core's
  noise down. A 10 pF capacitor on vgn brings the noise under the old level above 5 MHz (0.76 times at 10 MHz) but
  slows the bias beyond the sequencer's 64-cycle settle: 300 ns after a start from 0 V, ib_ring is 12.8 µA at ss
  against 22.1 µA from the other start (bias_startup). An RC on the mirror gate is worse, because
  its resistor's noise passes below the pole.
- Next: the decoupling on vgn with a longer bias settle in the sequencer and a start run that waits for the bias, the trim centre kept where N = 11 locks
  (or the bank repair's overlap), then the loop, model, cp_pulse and bypass benches at five corners.

## vco: the ring rests in a common-mode latch after a supply ramp (design review R5)
- What failed: the bands bench's start run (1 ns supply ramp, no .ic) leaves 3 to 5 bands static at every corner;
  at tt bands 0 to 4 stay static and 5 to 7 start.
- Cause: in the static state the two nodes of each stage sit together, at 0.129 V in stages 1 and 3 and 0.569 V in
  stages 2 and 4 (tt, band 0). The crossed wrap inverts the differential signal but not the common mode, so the
  common mode sees four inversions and latches. A supply ramp keeps p = n, so the differential mode is never
  excited, and the state is stable against a small differential kick (design review R5).
- Fix: open. It needs a start device that breaks the symmetry while the ring starts, or a stage whose common-mode
  gain stays under one in that state.

## vco_osc_port bench: stopped before its first run
What failed: benches/vco_osc_port.py at tt (working tree on 556ea1d) ended with an AttributeError before any
simulation. It called bands.bias_lines() and read bands.NODES, which the bands bench no longer has since it writes
its bias lines into its own deck and starts the ring with benches/lib/vco_tune.py.
Fix: the bench carries its own bias-leaf lines (the instance and 0.35 V stand-ins of the bands bench) and starts the
ring with vco_tune.start_ic. f is now computed from the two edge times it reads. Its first figures are from the run
after the fix (band 0 shaped at tt: 4.0547 GHz, 641.7 uA, 50.0 fF).

## vco: third repair of the bank (design review R1, R5; attempt 3, branch vco-repair3, not merged)
- What failed: attempt 2 cost about 2.4 times main's ring a cycle (MOS coupling capacitors with slow internal nodes,
  an operating point that needed gmin stepping), and its KVCO followed the MOS capacitance and vdd.
- Fix tried (branch vco-repair3, not kept): each node drives two slvt varactors through metal finger couplings
  (ideal C·{cspread}), a low-knee one biased at 0.46 vdd and a high-knee one at its branch enable, whose gain bells
  add to a curve flat within about 8 % at tt; one plate select for the whole bank (a new bank_bias leaf); 233 bank
  transistors against 578; trim legs 8 + 3/6/12 units.
- Result (bands, five corners, seeds 1-4, on that branch): the ring costs 0.7 times main's a cycle (10.2-16.5 CPU
  minutes a corner); KVCO 0.93-1.10 GHz/V at tt, overlap 30.5 / 40.1 / 15.0 / 34.6 / 23.3 % worst at tt / ss / ff /
  ss_fastrc / ff_slowrc, and the ring starts from the supply ramp in every band at every corner.
- Still missed: KVCO 0.79-0.81 GHz/V at ss and ss_fastrc and up to 1.24 at ff and ff_slowrc (every MOS capacitance
  follows the oxide, which moves the bank's share of the node), overlap at ff and ff_slowrc, and trim residue up to
  15 % at ff (seed 1 on 000, the start-up leak of the note above) and 5.9 % at tt (weakly inverted trim legs).
  The loop, model and bypass benches have not run on it.

## vco: bank attempt 3 with the bias repair (design runs, branch combo, not merged)
- What was run: branch combo (not kept) carries attempt 3's bank, the bias leaf of bias-repair (start-up held off,
  core and mirrors repeated) and attempt 3's wider trim legs repeated as 1- and 3-fin instances, with the ring
  started from 0.8/0.2 vdd. Bands bench at five corners, nominal and seeds 1-4.
- Result: trim residue 2.46 / 1.48 / 3.45 / 1.97 / 2.96 % worst at tt / ss / ff / ss_fastrc / ff_slowrc (met
  everywhere; attempt 3 alone read 14.3-18.7 % at ff_slowrc seeds 1 and 2, its trim legs in weak inversion); no band
  fails to start at any corner; coverage 2.4016-2.5090 GHz low and 3.9004-4.3257 GHz high; overlap 40.0 % at ss and
  34.5 % at ss_fastrc.
- Still missed: coverage_high at ss and ss_fastrc (3.90 GHz) and coverage_low at ss (2.5090 GHz), overlap 14.6 % at ff
  and 22.3 % at ff_slowrc, KVCO 0.78-1.06 GHz/V at ss and 0.99-1.28 at ff_slowrc (the bank's share of the node follows
  the oxide), and at tt seed 3's trim run failed at its first time point ('timestep too small' at the output
  buffer), so tt has no worst figure. The jitter of the bias repair (7.99 ps at tt) is not rerun on this bank, and the
  loop, model, cp_pulse and bypass benches have not run on it.

## make loop: no lock flag, because the lead-in drew C1 down
- What failed: the whole transistor loop with the logic raised no lock flag by cycle 100 at tt and ss (note above).
- Cause: the bench's lead-in, not the logic. In the 43 ns before close the preset holds vcp at vmid, and through R1
  it drew C1 from the 0.4587 V start to 0.403 V (tt). Nine cycles after close the phase error still stood at
  237-239 ps (up 282 ps, dn 39 ps a cycle) while R1*C1, 25 cycles, recharged C1 by about 1 mV a cycle. The logic's
  side was sound: with inwin held high in a logic-only deck the flag came 64 cycles after close, and in the runs
  below lockwin's inwin and side equal the logic's input bits at every edge.
- Fix: the bench holds C1 at the start voltage through a 1 ohm clamp that lets go as cp_en rises, so the loop closes
  from it as the model does. The runs (tt and ss, 556ea1d's leaves, bench of fbd860a) then flagged lock 70.0 and
  73.0 cycles after close, lock_error_ps 5.63 and 7.32, in 153 and 152 CPU minutes of simulation. The bench now
  writes window.csv (per edge: phase error, C1, lockwin's outputs, the logic's bits, the synchronised inwin, the
  count) and its waveforms at every pause. The model comparison had never run, since it called model_fit without
  the divider latency; it now passes fit_ring's.

## logic: the pump ran a period ahead of the divider on relock
- What failed: after a loss of the reference in lock, the pump came back one reference edge before the divider was
  released. HOLD kept the pump's enable set, so `cp_en` rose with the end of the loss flag while `div_rst` waited
  for the next edge, and the detector's up side, set by the first edges back, pumped for two periods before the
  first fb.
- Cause: HOLD turned the divider off but left the pump enable to the loss flag alone.
- Fix: HOLD clears the pump enable, and the return releases the pump and the divider on the same edge, the third
  one back. The logic bench now fails any moment with `cp_en` high while `div_rst` is, in every case, and checks the
  common release after a loss in LOCK and HOLD. Model bench at tt, before (f334707) and after (65cc3d2) on the same
  fit: relock 0.684 to 0.660 us at N = 10 and 0.564 to 0.556 us at N = 16, cold start unchanged (2.814 us worst).
  The pump's charge up to the first detector reset with fb (the model's relock run, same fit, ff59566's testbench)
  falls from 5.25 to 2.43 pC at N = 10 and from 8.10 to 3.89 pC at N = 16.
- What remains is one period at Icp, the same as at the first close: the detector is reset only by `ref_ok`, so its
  up side holds the first edges back until the first fb. Releasing the divider an edge ahead of the pump does not
  remove it (a scratch run read 0.0 pC to the first reset, but relock 0.664 and 0.564 us), because that first fb
  then comes before the pump is on and the next reference edge starts a nearly full period.

## logic: a pump write acted at once with the output on the PLL
- What failed: the pump code followed its override register every cycle, and no pump write restarted anything, so
  a write while locked stepped the loop gain by up to 16:10 and kicked the pump's bias with the output on the PLL.
- Fix: the pump code is loaded in PARK with N and the mode. A change of the override enable, or of the value while
  the override is on, restarts like the other overrides. The logic bench's analog side and the model's assertion on
  code changes now list the pump.

## logic: a mux that never switched was accepted after 16 cycles
- What failed: the mux tracker accepted `ack` high 16 cycles after a request even if it had never fallen, so a mux
  that ignored `bp_sel` looked switched and the codes could move with the output still on the PLL.
- Cause: the timer stood in for an ack low shorter than a cycle. The circuit's mux never makes one (each side
  stops and starts on two falling edges of its own clock, so ack stays low for at least 1.5 reference periods), but
  the model's mux stopped the reference side on one edge and its ack low passed between two reference edges.
- Fix: an ack that has not fallen 16 cycles after a request sets the error bit and holds the mux in reset, with the
  output on the reference, until `enable` is cleared. The model's mux stops each side on two falling edges, as the
  circuit does. Logic bench cases with a stuck ack at lock and after a restart.

## loop: the model misses the locked loop's answer to a 10 ps step
- What was run: benches/loop.py at tt and ss (commit 9b3a1ac, design runs). Once locked, the settling run's
  reference moves 10 ps earlier at comparison 141, after the 64 judged cycles, and the model fitted by the bench (the
  pump's DC currents at the lock voltage, 980 / 987 µA at tt) takes the same step at the same comparison.
- What failed: step_error_small_pct 49.23 % at tt and 38.73 % at ss against 20 %, while the 300 ps start agrees
  within 4.93 % and 7.65 %. At tt the run takes 2.78 ps off the error in the first cycle after the step and the
  model 1.22 ps (ss: 4.03 and 2.37 ps); the run overshoots from the fifth cycle and is back within 1 ps after 8,
  the model after 22. The worst cycle is the fifth (run -1.41 ps, model +3.51 ps).
- Cause: near zero skew the pump gives about twice the charge per ps of the mean over ±100 ps that the model takes
  (design review S2). The first cycle's ratio of run to model is 2.3 at tt and 1.7 at ss, against 1.9 to 2.2 for
  the pump's slope within ±5 ps over its slope at 40-100 ps in the settled charge sweep. A 300 ps step spends its
  first cycles at large skews and cannot see it.
- Fix: not made here. The model's pump must come from the small-signal slope at the lock's own offset, per side, and
  the extra charge near zero must be traced in the pump. model_agreement stays unmet until then.

## cp: extra charge near zero skew and a drifting dump (design review S1, S2)
What failed: the pump gave 2.1 fC/ps within 5 ps of zero skew against 1.0 beyond 20 ps (an extra ±10.5 fC), and its
dump sat up to 200 mV from vcp (seed 3, tt).
- Cause of the extra charge, traced in design decks (PFD, pump, bias and filter at tt nominal, each skew held three
  cycles, the last two within 0.5 fC, currents of the up and down switches probed apart): the PFD's 3-fin outputs
  drove the switch drivers' 32 to 67 fins of gate directly, so up and dn reached the drivers as 0.6 V triangles
  40 ps wide. The dump switches never turned fully off within the 40 ps base pulse (gud peaked at 0.47 to 0.62 V),
  so a base pulse delivered 19 to 22 fC instead of about 37, and the share of each pulse that reached vcp grew with
  its width over the first 10 to 20 ps. The PFD's own up-minus-dn width stays near linear through zero
  (1.05 ps/ps within 5 ps).
- Cause of the drift: the unity-gain follower on the dump had 20 uA tails and could carry neither the idle up/down
  difference nor Icp while one side was steered to vcp.
- Fix: two inverters on each of up, upb, dn and dnb inside cp (5 fins on the PFD), the up driver's pull-down cut to
  28 fins and the down driver's pull-up raised to 96, so both sides turn on together, and a dump buffer leaf,
  cp_dump: a rail-to-rail first stage with each input device in four fingers and long mirror loads, a sink on its
  output, a fixed 480 uA cascoded source and Miller compensation. Design runs at tt nominal: slope 1.25 fC/ps within
  5 ps against 0.95 beyond 20 ps, the extra charge near zero about ±1.5 fC; at ss 1.09 against 0.86. The dump holds
  within 4.3 mV of vcp for skews up to 5 ps at tt, and within 8 mV of it in DC over 0.30 to 0.47 V at tt for nominal
  and seeds 2, 3 and 5 to 8.
- Not met: the architecture's 10 % on the extra charge, and the dump's 5 mV at every seed and corner. Design decks
  on 54973ba's leaves, nominal, at each corner's lock voltage: slope within 5 ps against beyond 20 ps 1.25 / 1.09 /
  1.29 / 1.29 / 1.06 fC/ps against 0.95 / 0.86 / 1.04 / 1.06 / 0.87, an extra 32 / 27 / 25 / 22 / 22 % at tt / ss /
  ff / ss_fastrc / ff_slowrc. The dump in DC at the lock voltage, nominal and seeds 1-4: within 4.8 / 22.6 / 6.6 /
  5.1 / 10.8 mV of vcp (at 0.20 V up to 27 mV). The remaining extra charge
  sits in the up side's base pulse, which gains about 3 fC at zero skew while the down side's gains 0.7 fC. The
  buffer's spread is its own input offset (about 8 mV sigma with four fingers a device), and its gain falls at the
  window's ends at ss.
- cp_pulse with this pump (signoff sim of 54973ba, design runs), worst of nominal and seeds 1-4: balance 23.46 /
  26.90 / 32.39 / 8.69 / 36.94 % and static offset 3.59 / 10.40 / 7.72 / 6.20 / 8.97 ps at tt / ss / ff /
  ss_fastrc / ff_slowrc (24.87 / 31.92 / 34.69 / 17.38 / 38.78 % and 2.12 / 9.39 / 5.24 / 3.89 / 5.85 ps before).
  The offsets grow because a base pulse now delivers its whole charge, so the seeds' up/down current mismatch
  (seed 3: 20 % at ff) acts over a 40 ps pulse rather than a 20 ps runt. At tt and ss the bench stopped at seed 4:
  the PFD came out of its operating point with up held high through its resets for four cycles and vcp went to
  0.67 V. The PFD has no defined state at the operating point; with its rst held low for the first 0.5 ns the same
  deck reads seed 4 at 5.64 % and -0.28 ps (tt) and -23.19 % and 7.78 ps (ss).
- Loop bench at tt on the same leaves (signoff sim, 19.6 CPU minutes): lock_error_ps 0.83, step_error_pct 4.06,
  power_mw 1.885 (the buffer's 480 uA adds about 0.33 mW), spur_dbc -47.9, loop_counts 0, loop_sign 0.
- An lvt N pair in the buffer (DC only, not kept for want of a full rerun) brings the ss figure at its lock voltage
  from 22.6 to about 13 mV and tt's from 4.8 to about 6 mV.
- Tried and not kept: stretching each pulse by 20 ps in the first inverter with a 1-fin l=84n device (slope within
  5 ps 1.16 against 0.97, but the stretch's own mismatch moved seed 3's base charge by 20 fC and its offset to
  -16 ps); faster turn-off of the switches (base charges 6 fC apart); 5 pF on vbp2 and vbn (the replica loops no
  longer settled within a cycle); a 240 uA source in the buffer (after the PFD's start-up pulse in cp_pulse's
  seed 3 the dump fell 300 mV and was still 120 mV below vcp 7 ns later).

## cp_pulse: stale lock voltages, unsettled readings and a balance that mixed terms (design review S5)
- What failed: the bench judged the pump at lock voltages held from an old loop run (tt 0.4425 V against the loop
  bench's 0.460 V), read each skew on its second cycle without judging whether it had settled, and its one balance
  figure (net charge of +100 and -100 ps) read 2.65 % at tt while the two sides' slopes differed by 6.7 %.
- Cause: a figure copied between benches goes stale when the VCO changes, and the balance adds the static offset's
  charge to the slope difference, so the two can cancel.
- Fix: the sweep (benches/lib/pump_charge.py) runs nominal at 0.20, 0.35 and 0.50 V, and seeds 1-4 at the voltage
  where nominal comes nearest a limit, over -150 to +150 ps with 5 ps steps within 40 ps of zero. A reading must
  lie within 2 fC of the cycle before it at the same skew, and a run that misses is run again with that skew held
  longer. The slope ratio, the static offset, the extra charge near zero and the dump's distance from vcp are
  printed beside the balance for every sweep, each with its own row.
- Two faults of the sweep itself were met on the way. Started at -150 ps in one run, the first reading still moved
  2.04 fC on its third cycle (tt, 0.20 V), because the dump drifts from its idle level for several cycles, so each
  side is now its own run outwards from zero skew. Seed 3 came out of the operating point with dn on and took
  718 fC in its first cycle, so both inputs now rise together before the first cycle to clear the detector.
- The seven sweeps at the old 3 ps step took about 15 CPU minutes a corner on this machine. Trap with trtol 1 and a
  15 ps limit reads within 0.8 fC of a 1.5 ps run and ran the bench in 7.0 to 9.0 CPU minutes a corner. KLU's
  operating point failed for ff seed 1 at 0.20 V, where the default solver's converged, so such a run is repeated
  under the default solver.
- Result (cp_pulse, signoff sim, bench code of 94f6b9a at tt and ss, 3c8934c at ff, ss_fastrc and ff_slowrc), worst
  of nominal at three voltages and seeds 1-4, tt / ss / ff / ss_fastrc / ff_slowrc: balance 14.09 / 28.83 / 40.59 /
  28.50 / 42.70 %, static offset 1.46 / 6.65 / 4.97 / 5.70 / 5.01 ps, slope ratio off by 16.23 / 33.21 / 32.86 /
  37.17 / 37.66 %, extra charge near zero 164 / 166 / 178 / 162 / 148 %, dump 77.8 / 84.0 / 390.7 / 79.9 /
  288.0 mV from vcp. Only the static offset is met. Nominal alone already misses the extra charge (73-146 %) and
  the dump (27.7 to 57.6 mV at its worst voltage) at every corner, and at ss and ss_fastrc its up side is 28 and
  33 % weaker than its down side at 0.50 V (headroom, design review F9).

## model: the loop gain was the pump's mean charge of +-100 ps (design review S2)
- What failed: near lock the pump gives about 2.1 fC per ps of skew, twice its 1.0 beyond 20 ps, while the model
  scaled both sides to the mean charge of -100 and +100 ps. Its BW and PM rows were those of half the loop gain.
- Fix: the model's pump is fitted per side from the settled sweep at N = 16's lock voltage. Each side's DC shape is
  scaled to its own slope beyond 40 ps, and what the sweep gives beyond the two straight sides is a table of extra
  charge against skew, which the real-number model adds at the end of each PFD reset. The loop equations take the
  model's own slope at its own offset at every lock point, and seeds 1-4 enter through their slope at their offset
  against nominal's. The loop bench's model fit takes the same pump.
- Result (model bench, design runs of 2224840): at tt the nominal pump gives 2.08 fC/ps at its -0.28 ps offset, 2.13
  times its two sides' slopes, and N = 16 reads 19.15 MHz and 39.99 deg (an independent loop calculation in the
  review gave 19.3 MHz and 40 deg); over N and seeds 5.22 to 23.13 MHz and 32.31 deg, seed 2's pump at half of
  nominal's slope and seed 1's at 1.26 times. The model's 2 ps step agrees with the loop equations within 5.61 % at
  tt. At ss it reads 13.54 % at N = 13 (7.4 % with a 0.5 ps step), which is not traced yet.

## bias and ring_trim: the repair rebuilt on today's bank, and the ring reference it needed (design review R3, R4, S7, S8)
- What was run: the bias repair of the note above (Nsn at 16 fins, core and mirrors as 1- and 2-fin copies, base leg
  7 units) rebuilt on today's bank, with the stage's header and footer made lvt at l = 42n like ring_trim's diodes
  (S8). Design runs, band 4 at 0.35 V: codes 000 / 111 ran 2.31 / 3.71 GHz at tt, 2.78 / 3.71 at ss, 1.76 / 3.07
  at ff, and ff_slowrc at code 000 fell below 0.85 of its plan. A .noise of one footer copy's current fed by the
  chain (tt, code 100) gave 3.5 times main's relative noise from 10 to 100 MHz (3798 against 1073 ppm rms).
- Cause: with the mirrors matched, the ring's current follows the constant-gm core, which scales as 1/(mu R^2):
  16.98 / 21.08 / 14.56 / 27.03 / 11.26 uA at tt / ss / ff / ss_fastrc / ff_slowrc, so cold ff is the slowest
  corner. The slvt header over an lvt diode (S8) had been offsetting this slope, and overdid it. The noise is the
  core's: without the start-up's leak nothing damps its own loop.
- Fix: the ring's reference is no longer the core. A copy of Nvi (Nrr) with its own R_ref/2 sits at vr's level, so
  ib_ring = 2 vlo / R_ref = 2 I_u, which follows vdd and R only. The OTA that sets vr is built of four copies of each
  device, because its offset moves vr and with it the ring, and Co (2 pF) filters the taps' and the OTA's noise.
  ring_trim runs at twice the current (72 to 128 uA), so its diodes' noise is mirrored about 2:1 into the stages.
  Band 4 at 0.35 V and code 100 then runs 3.41 / 3.15 / 3.46 / 3.38 / 2.98 GHz at the five corners (bands
  bench, design runs), 1.16 to 1, where the note above gives 1.41 for the old chain.
- On the way: with Co at 5 pF the OTA slewed, and I_u from a start at 0 V was 1.06 % short of its final value
  250-300 ns after enable (ff_slowrc), past the sequencer's 64-cycle settle; at 2 pF it settles within 0.01 %. With
  ring_trim at 60 uA (design E3, Co 5 pF) the model bench at tt gave jitter 4.70 ps (ring 4.69), and a .noise at
  the cycle's bias points put about 60 % of the ring's noise current at 10 MHz in ring_trim's diodes (Nnd, Nnm,
  Npd2) and base leg; at twice the current the same bench gave 3.42 ps.
- A bands run at ss (seed 2, band 4, trim 100) stopped at its first time point ('timestep too small ...
  xvco.xb5p1.bp'): ngspice's dynamic gmin stepping had reported an operating point with 1.1e20 A in the supply.
  spice3 gmin stepping then source stepping (gminsteps=20) ran that deck but failed the operating point outright on
  three others at ss. Fix: a nodeset near the running bias in every ring deck; the failing deck then ran (3.133 GHz)
  and the three others as before. At tt, seed 3 (band 7, trim 010) then failed the same way at the output buffer
  (its node a at -6e16 V), and a nodeset on the buffer's latch that agrees with the forced ring state fixed it.
- Still open after the repair (bands and model benches at five corners, design runs on this branch):
  - Every band rests static in the bands bench's start run at every corner (8 of 8; 5 / 7 / 1 / 6 / 0 before). The
    ring's reference now waits for the OTA: from a start at 0 V, ib_ring reaches half its value 29 ns and 90 % 53 ns
    after enable (tt), while the start run ends about 4 ns after its 1 ns supply ramp, with under 2 % of the current
    flowing. Held for 250 cycles instead of 12, bands 0 and 7 at tt started (168 and 169 edges, 713 and 711 mV
    swing; band 7's run took 3.4 CPU minutes). The start run needs to last until the bias has settled, about 20 CPU
    minutes more a corner for the eight bands, before it can judge R5 on this ring.
  - At ff_slowrc the trim lands on code 101 (+2.02 %), and N = 13 (3.25 GHz) falls in the gap between band 4's top
    (3.2440 GHz at 0.50 V) and band 3's bottom (3.2705 GHz at 0.20 V), so the model bench finds no lock point there
    and gives no cold-start, relock or jitter figure at ff_slowrc. The gaps between bands are the bank's (design
    review R1); which N falls in one moves with each corner's trim residue.
  - At ss the model's fcount reads 202 and 194 counts at codes 100 and 011 against the target 198, a tie that the
    logic's rule settles on 011; band 0 then reaches 255 counts at 0.50 V against 256, and N = 16 ends in FAIL, as it
    did before the repair for another reason (band 0 at the accept point).
  - cp_pulse at ss (design run on this branch) stops at seed 4 with a negative down slope (up 0.626, down -3.89
    fC/ps at 0.4965 V), where the sign-off run of 2ef961d gave 31.92 % balance and 9.39 ps offset; nominal and seeds
    1-3 read 4.78 / 4.88 / 3.08 / 14.46 ps offset. The bias now holds more instances, and the seeded offsets are
    drawn in netlist order, so every pump device of a seed draws anew; not traced further. At tt the bench gives
    cp_balance 38.54 % and cp_static_offset 9.94 ps (24.87 % and 2.12 ps before).

## Ring decks: no operating point at ss with the output buffer's nodeset
- What failed: in the clean-clone CI run of 1bbcd6a the bands bench at ss stopped at its nominal fallback run of band
  0, trim 100 ('timestep too small; initial timepoint: trouble with node xvco.xb1p1.bp'), so no bands row had a
  figure at ss. The model bench stopped the same way in tuning runs at ss ('xbias.enb') and ss_fastrc
  ('xvco.xb2p1.bp').
- Cause: the nodeset on the output buffer's latch that tt, seed 3 (band 7) needs to find its operating point stops
  these decks from finding theirs. Each deck, cut to 0.1 ns, ran through once that nodeset was removed (and the model
  decks also with the bias nodeset added).
- Fix: pleat_spice.run runs a deck that fails at its first time point once more without the buffer's nodeset, and
  says so in the bench's output. A deck that fails both ways still fails the bench.

## cp_dump: the dump 22 to 32 mV from vcp (design review S1), and the balance read again
- What failed: cp_pulse read the dump 21.8 to 31.9 mV from vcp at the five corners (design runs of 2366358), and at
  tt on b80d429 100.3 mV (seed 4, which sat 42 to 57 mV above vcp over its up side's skews).
- Cause, read apart in DC decks of the pump and bias (inputs idle, vcp held at 0.20 to 0.50 V, nominal and seeds
  1-4, the seeds drawn in the bench's instance order) and in the bench's own cycles. Both parts are present:
  - Gain and headroom. Nominal alone sat -19.0 and -15.3 mV from vcp at 0.20 and 0.50 V at ss (-2.3 mV at 0.40 V).
    The sink's gate bo rested at 0.29 to 0.33 V, so at 0.50 V the N pair's output device had 0.08 V across it, and
    at 0.20 V the N pair's tail had 16 mV, which left the P pair alone. The loop's gain fell to about 3 there (8 mV
    on Nok's threshold moved dump 2.0 mV at 0.20 V and 2.7 mV at 0.50 V, ss).
  - Offset. A threshold step on each device group gives about 5.5 mV sigma at 0.35 V, shared nearly evenly by the
    two input pairs and their mirror loads (four instances each), so the seeds spread +-15 mV about nominal.
  - The fixed 480 uA source could not supply Icp during an up pulse: at 0.50 V (tt) the dump fell 47 and 67 mV in
    +100 and +150 ps pulses, which set nominal's -16.6 mV at +150 ps.
- Fix (blocks/cp_dump.sch, the same ports): every input and load device as eight instances (inputs 1 fin, loads
  l=126n), the sink halved against the source so bo rests near 0.39 V at ss, where both pairs' output devices stay
  saturated, a fixed source of 16 I_u (960 uA) so that the buffer carries Icp in an up pulse, Cc 0.25 pF and
  Cdump 8 pF. The leaf holds 69 transistors against 37, and the buffer draws 480 uA more (about 0.34 mW at tt).
  In the DC decks nominal now sits within 2.7 mV of vcp over 0.20 to 0.50 V at ss.
- Tried and not kept: a symmetric rail-to-rail amplifier with each pair folded through current mirrors and cascoded
  outputs (more gain, but three mirrors in the signal path at weak inversion gave +-20 to 60 mV over seeds), slvt
  or 252n mirror loads in it (the N pair's drain fell out of saturation), doubled tails (nominal +13 mV at tt), and
  Cdump 20 pF (no better than 8 pF at ss).
- Result (cp_pulse, design runs of b80d429 with this change), worst of nominal at three voltages and seeds 1-4 at
  0.50 V, tt / ss / ff / ss_fastrc / ff_slowrc: dump 7.39 / 9.69 / 7.28 / 15.86 / 9.91 mV (22.36 / 31.94 /
  21.80 / 24.49 / 25.13 before), balance 39.40 / 53.50 / 35.40 / 48.41 / 35.65 %, slope ratio off by
  12.77 / 32.42 / 17.38 / 35.32 / 22.35 %, extra charge 46.30 / 63.34 / 33.51 / 61.03 / 22.52 %,
  static offset 11.65 / 12.86 / 9.60 / 9.75 / 8.69 ps, CPU 14.56 / 12.48 / 17.62 / 12.95 /
  14.23 minutes. Nominal's dump reads -1.7 / 0.5 / 2.1 mV at 0.20 / 0.35 / 0.50 V at tt and 2.7 / 1.8 /
  4.5 mV at ss.
- Not met: the 5 mV. What is left is the buffer's own offset (eight instances a device still leave about 3.8 mV
  sigma at 0.35 V) and its gain at the window's ends: at ss_fastrc, where I_u and the sink's current are about 10 %
  higher, nominal sits 9.3 mV from vcp at 0.20 V and 10.7 mV at 0.50 V. Halving the offset again would take four
  times the instances (about 260 transistors in the leaf), and the bench is already over its 10 CPU minutes a
  corner.
- The balance read again: with the dump held within 7 to 16 mV, the balance rows hardly moved. Nominal balances
  within 1.6 % (tt) and 3.2 % (ss) at 0.20 and 0.35 V, but at 0.50 V the up side's slope is 25 % below the down
  side's at ss (0.667 against 0.885 fC/ps) and 6 % at tt. That is the up side's headroom at 0.665 V (design review
  F9): its source and switch share 0.165 V. The worst seed is seed 3 at every corner, whose up and down currents
  differ by mismatch in the pump itself. The dump was not the cause of either. The extra charge near zero (the up
  side's base pulse) and the slope ratio were not worked on.
- The CPU time rose from 11.55 to 14.56 minutes at tt (both runs beside one other of ours), more than the 32 added
  transistors explain, while each sweep kept the same number of time points. It was not traced further.
- On the way, tests/test_cp_pulse.py's doubled-slope case failed on b80d429 itself: its shares at 5 and 10 ps are
  both 100 %, and the larger skew won the tie. The extra charge now gives equal shares to the skew nearest zero.

## vco: bank attempt 3 rebuilt on main's drive chain (design review R1, R5, S7)
- What was built: the bank of attempt 3 on the repaired bias and ring_trim, as two new leaves. bank_cell couples a
  ring node through a metal finger capacitor Cc (8 times the cell's MOS capacitance) to a gate net g held at en
  through Rg (Rg·Cc = 0.5 ns); on g sit an slvt and an sram varactor with their plates on the bank's plate net bp and a
  fixed rvt capacitor with its plate on vss. A cell out has its gate at 0 V, so all three sit depleted, and nothing
  switches the node. bank_bias puts bp on vctrl (shaped) or vfix (fallback) through transmission gates. The bank has
  198 transistors against 384, the VCO 325 against 511. The sram varactor takes the low knee that attempt 3 got from
  a gate biased at 0.46 vdd (*Challenges and Design Considerations for Integrated VCOs in Wireless Communications*,
  Issue #4), and vbranch is removed. ring_trim is main's.
- On the way (scratch ring runs of the whole bank at tt, ss and ff, trim 100): with an ideal 11 fF on every node
  beside a test cell, the gain went 0.79 / 1 / 1.32 over ss / tt / ff, the share that follows the oxide of attempt 3.
  With the node loaded by MOS capacitance alone and Cc large against it, band 4 at 0.35 V ran 2.54 / 2.72 / 2.78 GHz
  at one code (1.09 from ss to ff against 1.48 for an ideal load), and the gain ratio fell to about 0.84 / 1 / 1.08.
  About one ring deck in twelve crawled at several times its usual CPU a step from its operating point (random band
  and corner). A retry of such a deck at reltol 4e-3 after 600 s of CPU was tried and then taken out again,
  because a limit in seconds makes the figures depend on the machine (see the next note).
- Start run (R5): it now holds 16 reference cycles (64 ns) after the 1 ns ramp, past the 53 ns the ring's reference
  needs to reach 90 %, and judges the last 4 cycles; it prints the reference's share of its final value at the
  judged window and the start run's share of the bench's CPU.
- Result (bands, design runs of b80d429 with this change, nominal, shaped, after the trim rule; tt / ss / ff /
  ss_fastrc / ff_slowrc): trim codes 010 / 011 / 011 / 001 / 101 with residue -1.52 / -0.51 / 3.03 / 1.01 / -2.53 %;
  coverage 2.2720 / 2.3614 / 2.3242 / 2.3704 / 2.2106 GHz at 0.20 V and 4.2788 / 4.0988 / 4.7176 / 4.2272 / 4.4511
  GHz at 0.50 V; least overlap 50.5 / 50.4 / 48.6 / 51.9 / 48.2 %; KVCO spread at vmid 11.5 / 5.9 / 17.2 / 5.9 /
  17.2 %. KVCO over the bands at 0.20 / 0.35 / 0.50 V: tt 0.98-1.20 / 1.49-1.84 / 1.39-1.55, ss 0.97-1.06 /
  1.41-1.55 / 0.94-1.25, ff 0.97-1.31 / 1.57-2.23 / 1.65-2.15, ss_fastrc 1.04-1.19 / 1.52-1.67 / 1.21-1.35,
  ff_slowrc 0.92-1.25 / 1.46-2.07 / 1.56-1.87 GHz/V.
- Still missed: KVCO is 1.3 to 1.9 times the 0.85-1.20 GHz/V budget at vmid, and the flatness row at ff and
  ff_slowrc (17.2 %). The last sizing step raised the tuning fins by a quarter because the scratch runs (levels of
  2.5 ns after a 2.5 ns lead-in) read the spans a fifth short; the bench (levels of six cycles) then read gains about
  1.6 times the scratch runs' at tt, so overlap came out near 50 % where 35 % was planned. The cause of that
  difference is not traced; the next step is a bank with about 0.65 of these tuning fins and the fixed fins raised
  to hold the steps, then the gain budget and the model bench. The curve is bell-shaped (vmid about 1.5 times 0.20 V).
  In fallback every plate sits on vfix, so the bands hardly tune (overlap -1655 to -338 %, stretch rows, gating
  nothing); the base cells on vctrl would keep a fallback span. The first run of the bench stopped on the fallback's
  KVCO spread (no positive mean), which the bench now reports without a figure. In the second run the ring started
  from the supply ramp in all 8 bands at ss and ss_fastrc (start_failures 0, start run 9.73 and 9.05 CPU minutes),
  and in every band run by then at tt, ff and ff_slowrc (bands 0-6); the reference stood at 90 % (tt), 91 % (ss),
  90 % (ff), 97 % (ss_fastrc) and 64 % (ff_slowrc) of its final value when the judged window began, so at ff_slowrc
  the run is still short of the bias's settling. The nominal part took 7.0-10.5 CPU minutes a corner. The seeds had
  not finished when this was written; the loop, model, cp_pulse and bypass benches have not run on this bank.

## vco: the rebuilt bank's gain 1.3 to 1.9 times the budget (design review R1)
- What failed: the rebuilt bank (note above) read KVCO 1.41-2.23 GHz/V at vmid against the budget's 0.85-1.20, with
  overlap near 50 % where 35 % was planned.
- Cause: its varactor pairs had been raised by a quarter on scratch runs that read the spans a fifth short.
- Fix: every cell keeps 0.8 of its pairs (base 43, branches 4 / 6 / 6 / 6 / 6 / 7 / 8), and the base's fixed fins
  go from 51 to 69 to hold the C at 0.50 V that the removed pairs carried (36.5 mfF a pair, 45 a fixed fin), so band
  tops and steps stay and every span shrinks by 0.8. The bands bench's retry of a slow deck after 600 s was removed
  with it, since a limit in seconds makes the figures depend on the machine; a slow deck now only costs time.
- Result (bands, design runs of b80d429 with the rebuilt bank and this change, nominal, tt / ss / ff): trim codes
  010 / 011 / 010; coverage 2.3475 / 2.4339 / 2.2557 GHz at 0.20 V and 4.2360 / 4.0737 / 4.3942 GHz at 0.50 V; least
  overlap 38.8 / 38.5 / 36.6 %; KVCO spread at vmid 10.7 / 5.4 / 16.4 %. KVCO over the bands at 0.20 / 0.35 /
  0.50 V: tt 0.84-0.99 / 1.22-1.48 / 1.11-1.22, ss 0.83-0.88 / 1.16-1.26 / 0.72-1.00, ff 0.79-1.06 / 1.23-1.71 /
  1.22-1.57 GHz/V. The start run took 9.7 (ss) and 9.3 (ff) CPU minutes.
- Still missed: the flatness row at ff (16.4 %), where the top bands' gain at vmid is 1.4 times band 7's, and KVCO at
  vmid above 1.20 GHz/V in every band at tt and ff: the curve stays a bell (vmid about 1.5 times 0.20 V). Coverage at
  ss keeps only 74 MHz above 4.0 GHz at nominal.

## model bench: the coarse step ran fast of the fine one on the rebuilt bank
- What failed: in the clean-clone run of 7e72430 the model bench stopped at ss and ss_fastrc before any tuning curve
  ("the coarse step runs -0.001 % fast of the fine one, not 0 to 1 % slow"; -0.061 % at ss_fastrc).
- Cause: the bench takes the trap's frequency error as c·(f h)², measured at one point run at 2 ps and at the coarse
  step, and that law needs the coarse run to be slow. On the rebuilt bank it was not at those two corners.
- Fix: where the coarse step runs fast by under 1 %, the corner runs every ring deck at the fine 2 ps step with no
  correction, and says so; a coarse run more than 1 % off either way still fails the bench.

## model bench: the VCO port deck ran for over half an hour on the rebuilt bank
- What failed: in the clean-clone run of 7e72430 and in the design runs of 345691b at ss and ss_fastrc, the model
  bench's port deck (ten copies of the bank, one a case, in one deck) ran 27 CPU minutes and more without an end.
- Cause: its operating point was not found by Newton, gmin or source stepping (singular matrix at the fixed
  capacitors' internal nodes and the bank's gate nets), so ngspice fell back to its transient op.
- Fix: one deck a case. A single bank finds its operating point at once, and the ten decks take 7 s in all at ss:
  61 to 71 fF on vctrl over the shaped bands, 0.17 fF in fallback.

## loop bench: the loaded ring lost its step at ff_slowrc on the rebuilt bank
- What failed: in the clean-clone run of 7e72430 the loop bench stopped at ff_slowrc in its loaded-ring run (band 0,
  trim 101, 0.25 V): 'timestep too small' at 1.65 ns, trouble with node xbias.enb.
- Cause: the deck started the ring from its forced state with the bank's gate nets at their operating point, which
  lies 0.35 V from their running level; the same deck with the gate nets started at that level (vco_tune.start_ic
  with the band) ran through, and one with the bias nodeset added instead failed the same way.
- Fix: the loaded-ring and whole-deck runs of the loop bench pass the band to start_ic.

## loop bench: the loaded ring lost its step at ff, with fb driving nothing
- What failed: in the clean-clone run of 914ea14 the loop bench stopped at ff in its loaded-ring run (band 0, trim
  010, 0.2639 V): 'timestep too small' at 1.547 ns, named at xbias.enb, the message that ff_slowrc had given in the
  clean-clone run of 7e72430. The same deck run by hand gave the same stop in 22 s.
- Cause: the node at fault was fb, not the bias. Saved with the divider's nodes, fb rose to 15 V and fbqb to 6.2 V at
  the last time point: the loaded deck left the divider's output with only its own drains on it, while the whole
  deck (blocks/levels/pleat_analog.spice) has the PFD's input inverter there. The start of the bank's gate nets
  (the fix of 7e72430's stop) had only moved the stop from ff_slowrc to ff.
- Fix: the loaded deck loads fb with a copy of the PFD's input inverter (NVp, NVn of blocks/pfd.sch, 2 fins each,
  with its wire); the same deck with that load ran through to 3.55 ns. fb's own net at the level above the leaves
  still has no wire load, which is for `make wires` to weigh.

## model bench: the -3 dB check stopped ss_fastrc at N = 12
- What failed: in the clean-clone run of 914ea14 (and the design runs of 95314bf) the model bench at ss_fastrc
  stopped on its own check: the model's -3 dB frequency at N = 12 read 18.690 MHz against the loop equations'
  16.842 MHz (11.0 %, against 10 %); the six other N agreed within 2.5 %.
- Cause: not the pump. Rerun by hand in Verilator from that run's parameter file, the model at N = 12 read 18.2-19.8
  MHz at steps of 0.5 to 4 ps and -2 ps, so the error did not depend on the step. The tuning curve took the quadratic
  through the three points centred nearest, which steps in value and slope half-way between measured levels
  (0.3125 V between 0.275 and 0.35 V). The model's 10 mV table held that step inside its cell 0.31-0.32 V, and
  N = 12 locked in band 4 at 0.3197 V, so the model's gain there was the step's chord, not the curve's slope.
- Fix: model/fit.py's Curve blends the two quadratics of the neighbouring inner points by distance (parabolic
  blending), so value and slope are continuous; the ends keep their single quadratic. Both the model's table and the
  loop equations' slope come from it.

## make loop: the edge count stopped on a fb edge just after the close
- What failed: `make loop` at tt (the loop_cosim.py of 536dac2 before its edge-count fix) simulated 165 reference
  cycles after the close and then stopped in its analysis: "the VCO edges do not cover the feedback periods".
- Cause: the bench kept only the VCO edges after the close, but fb is retimed from ck, and the first fb edge after
  the close (43.090 ns) followed the last ck edge before it (43.030 ns; close at 43.041 ns).
- Fix: the count takes every VCO edge. With `--analyse` on the same run: 165 fb periods, each of 16 edges.
- Still open: that run's start was 761 ps, not 300 ps, because the divider is released on the close edge (S4) and its
  first period after the release was 4.46 ns, while the bench places the reference edge one period after the first
  fb edge; its model comparison read 77.98 %.

## CI over its 360 CPU minutes: the sparse solver's factorisation on the ring decks
- What failed: the clean-clone run of 914ea14 took 488.6 CPU minutes in its benches (loop at ff stopped early), against
  the architecture's 360; bands 24.8-42.5 a corner against 14, model 15.9-20.5 against 10, loop 25.5-30.1 against 20,
  cp_pulse 11.7-15.6 against 10.
- Cause (one deck read with `rusage all`): the bands bench's start run of band 0 at tt (64 ns, 16229 timepoints, VCO
  and bias, 383 BSIM-CMG devices, each with its internal nodes) spent 95.5 s factoring the matrix and 80.6 s loading
  it, of 184.6 s. The default sparse solver's factorisation outweighed the device evaluation.
- Fix: every transient runs under KLU (benches/lib/pleat_spice.py; noise decks keep the default solver, which
  known-traps asks, and a deck that fails under KLU runs once more under the default solver). The same deck took
  68.6 s, with the same 61 edges and 711 mV of swing in its judged window. Design runs of 6666eba (signoff sim, one
  bench at one corner, up to seven at once):
  - bands at tt 17.75 CPU minutes (42.46 in the clean-clone run of 914ea14): nominal 4.06 (14.02), start 8.43
    (18.78), seeds 1.16-1.46 each (1.57-3.92). At ss the start run took 9.05 (9.50): there the sparse solver had
    factored cheaply, so KLU gains little, and the start run (64 ns a band, waiting for the bias) stays about 9
    CPU minutes a corner.
  - model at tt 10.67 (17.98), at ff_slowrc 11.21 (20.47); loop at tt 23.82 (27.42: fit 4.90, settling run 10.26,
    whole-deck cycles 8.60).
  - The loop's settling run at ff_slowrc, by hand: 822 s under KLU, 898 s without, the same 104.5 thousand timepoints
    (the bench's own run of it took 15.00 CPU minutes with five other runs on the machine, 12.32 in the clean-clone
    run of 914ea14: this machine's CPU time moves by a fifth with its load).
  - No gain on load-bound decks, so those figures stand as they were: divider 5.46 at tt (5.21), bypass 7.84 (7.23);
    by hand, a divider deck took 46.7 s under KLU and 45.0 s without, and a bypass deck 94.5 s and 92.4 s.
- The figures move only within the measurement's own scatter. Nominal band frequencies at tt are within 0.065 %
  of the clean-clone run of 914ea14 (median 0.01 %), and the trim code, coverage and overlap are the same. Gains read
  from 50 mV differences move by up to 3 %: kvco_spread 10.7 to 10.2 % at tt. Loop at tt: lock 1.97 ps (1.99),
  step_error 2.05 % (2.14), power 2.554 mW and spur -47.8 dBc as before. Model at ff_slowrc: bw 5.448-12.357 MHz
  (5.528-12.905 in the design run of d09644e), pm 49.740 deg (48.569).
- Tried and not kept (cp_pulse deck at 0.35 V, tt, up side):
  - chgtol 1e-17: 15 % fewer timepoints, but every cycle's charge moved by +0.04 to +0.48 fC, close to the extra
    charge row's 0.48 fC at a 5 ps skew.
  - A largest step of 30 or 60 ps: 23 % and 34 % fewer timepoints, but no CPU time saved (55.2 and 53.1 s against
    55.9 s), and charges moved by up to 0.36 fC.
  The loop's settling run is bound the same way: of the 311 timepoints of one cycle (400-404 ns, tt), 193 fall in
  the 250 ps from a rising reference edge and 78 in the 150 ps around a falling one, while the detector and the
  pump switch; chgtol 1e-17 cut its timepoints by a fifth, with the pump's charges moved as above.
- Clean-clone run of 4ed3ea0 (CI as run here, ten benches on eight cores): bands 21.17-21.87 CPU minutes a corner
  (24.83-42.46 in that of 914ea14), model 11.86-14.39 (15.88-20.47); 490.7 in all. The benches that KLU leaves alike
  took about a fifth more than in 914ea14's run: cp_pulse 14.36-19.60 (11.71-15.62) with unchanged decks and the
  same figures to the last digit, bypass 9.11-9.45 (7.07-7.35), divider 5.65-7.77 (4.61-6.99). So this machine's
  CPU time moves by a fifth with its load, and the total stays over 360.
- What sets the start run's 64 ns (bias alone by hand, tt, 1 ns supply ramp, ib_ring into 0.35 V): the core (vgn,
  vgp) settles within 2 ns, but the amplifier's output o slews at 8.5 mV/ns into Co (2 pF), about 17 uA, so the ring
  reference reaches 90 % at 51.7 ns. With the amplifier's tail Nt at 16 or 32 fins (8 now) it reached 90 % at 31.8 or
  21.2 ns, and the ring reference moved by +0.3 % or -2.0 % (t at 0.135 V: Nt near the edge of saturation). Not
  changed here: it touches every bench through the bias, and it would shorten only the start run, by about 2 to 4 CPU
  minutes a corner.
- Still open: the bands start run (bias settling), the loop's settling run and whole-deck cycles, and the pump sweeps
  are bound by device loading, so the benches stay over their budgets at some corners (signoff/pending).

## make wires: four rows lost at twice the wire load (first run, not mended yet)
- What failed (`make wires` on 95ca8cd, every bench at cwire = 0.30 fF and all five corners, doc/wires.md, beside
  the clean-clone run of 4ed3ea0 at 0.15 fF):
  - coverage_high: band 0's top at 0.50 V 3.9674 GHz at ss and 3.9584 at ss_fastrc (4.0316 and 4.0396 before);
  - the loop bench at ss: "no band reaches 4.000 GHz (band 0: 3.693-3.993 GHz)", so none of its rows there;
  - the model bench at tt and ss: seed 3's pump charge never changes sign over its sweep (-32.6 to -0.698 fC at tt),
    so no bandwidth or margin rows there, and at ss N = 16 has no lock point;
  - divider_counts 7 at ss and ss_fastrc: at the 5.5 GHz overspeed every N shows one fb period where two are judged.
- Cause: the doubled load slows the ring by about 1.6-2 % at the slow corners, where it had under 1 % of reach
  above 4.0 GHz; the pump's offset grows (cp_pulse static offset 12.99-18.02 ps against 8.69-12.86); the divider's
  lost period at overspeed is not traced.
- Fix: none yet. Each is a pending row (wires_coverage_high, wires_loop_ss, wires_model_pump, wires_divider_counts)
  with no recorded attempt. The gain rows moved the other way: kvco_flatness at ff reads 14.2 % against 17.6.

## divider bench: a power-up pulse on fb taken as the first fb edge at 0.30 fF (ss, ss_fastrc)
- What failed: `make wires` on 95ca8cd gave divider_failures 7 at ss and ss_fastrc with cwire = 0.30 fF (0 at
  0.15 fF). Every N showed two fb periods at 2.5 and 4.0 GHz and only one at the 5.5 GHz overspeed.
- Cause: the bench, not the divider. Reproduced at ss, N = 10 (benches/divider.py 10, CORNER=ss,
  SIGNOFF_CWIRE=0.30e-15, on e50cc7c). The divider counted every period. The fb waveform shows all six periods after
  rst falls, the overspeed's second one included (19.46 to 21.28 ns, 10 cycles at 5.5 GHz). The deck measured a fixed
  seven fb rises counted from t = 0, and with rst high fb follows the 50 ps supply ramp through its output inverter,
  whose input (fbqb) lags the rail. fb peaked at 0.350 V at 30 ps (vdd then 0.40 V) against the 0.3325 V threshold,
  and at 0.283 V with 0.15 fF, so only the doubled load made the pulse an edge. The bench skips rises under reset, so
  six rises were left after the fall of rst and the last period (the overspeed's second) was never measured.
- Fix: the deck counts fb rises from the fall of rst (td), as segment_counts already judged and as the model bench's
  latency run reads fb. A rise of fb under reset is judged on its own. fb's peak from the end of the ramp to the fall
  of rst must stay under vdd/2 (7 mV at ss, 0.30 fF). The presc23 and swallow circuits are unchanged. The prescaler
  did not need a fix, so none of the three attempts for it was used.
- Runs of 949ef89 (`signoff sim ... divider`, design runs): divider_failures 0 at ss and ss_fastrc with 0.30 fF
  (5.75 and 5.77 CPU minutes), and 0 at all five corners with 0.15 fF (tt / ss / ff / ss_fastrc / ff_slowrc
  7.68 / 6.37 / 7.34 / 5.58 / 7.09 CPU minutes on a loaded machine). fb's peak under reset after the ramp is 3-7 mV.
- Margin (design probe at ss, 0.30 fF, the bench's deck with a faster third segment): N = 11 and 15 count right at
  9 GHz. At 11 and 13 GHz the steady period still holds 11, and the period across the change of clock reads 12
  because fb's latency (about 94 ps after its clock edge) is then longer than a clock period.

## model: seed 3's pump sweep never changed sign at cwire 0.30 fF
- What failed: `make wires` on 95ca8cd found the model bench at tt and ss without bandwidth and margin rows, because
  seed 3's pump sweep read -32.6 to -0.70 fC over its +-15 ps. Reproduced at tt on e50cc7c (design run, 0.30 fF).
- Cause: the bench, not the pump. The seeds were swept over +-15 ps only, and seed 3's offset at N = 16's lock
  voltage lies just beyond it (15.73 ps at 0.3676 V at tt, 15.46 ps at ss). At 0.15 fF the lock voltage is 0.3339 V
  and seed 3's offset 11.10 ps, inside the sweep. The offset stays within cp_static_offset's 20 ps, but with little
  margin.
- Attempt 1 (not kept): only the new skews (20, 25 and 30 ps) were swept, in a run of their own started from the idle
  pump. They read 0.6 to 0.8 fC above the same skews swept up from -15 ps in one run, so the chord across the join
  gave seed 3 a gain ratio of 1.000 against 0.871 from one run. C1 holds a run's net charge, and the run from
  -15 ps reached 20 ps with vcp 2.2 mV lower.
- Fix: a seed whose charge keeps one sign over +-15 ps is swept again as one rising run, 15 ps wider on that side.
  This repeats while the sign is unchanged, up to +-40 ps, and the bench fails beyond that
  (pump_charge.widened, run_sweep_to_zero).
- Result (model bench, design runs of 2a450c4). At tt and 0.30 fF seed 3 reads 4.09 fC at 20 ps, with offset
  15.73 ps and gain ratio 0.871. The rows read bandwidth 6.885 to 11.966 MHz and margin 53.215 deg, jitter 2.6626 ps,
  cold start 2.862 us and relock 0.564 us, in 11.82 CPU minutes (the wider sweep costs about 1.1). At ss and
  0.30 fF seed 3 reads offset 15.46 ps and ratio 0.849, and N = 10 to 15 give 6.282 to 10.822 MHz and 52.848 deg.
  The bench still fails there, because N = 16 has no lock point. At tt and 0.15 fF no seed is widened, and every
  figure equals the clean-clone run of 4ed3ea0: 7.676 to 13.101 MHz, 51.258 deg, jitter 2.7442 ps, 10.52 CPU minutes.

## make crossings: the pump's dump at 0.50 V when the supply is low (first run, not mended)
- What failed (`make crossings` on d6b4e99, doc/crossings.md, cp_pulse at nominal only): the dump sits 20.3 mV from
  vcp at 0.50 V slow and cold (ss, 0.665 V, -40 C) and 24.8 mV fast and hot at low supply (ff, 0.665 V, 125 C),
  against 5 mV, where the same bench reads 4.5 mV at ss and 2.5 mV at ff. Slow and hot at high supply (ss, 0.735 V,
  125 C) reads 6.6 mV. At 0.20 and 0.35 V the dump stays within 4.9 mV at every crossing. The balance at 0.50 V
  follows it (11.6 / 33.8 / 13.1 % against 29.6 % at ss and 2.0 % at ff).
- Cause: not traced. The misses sit at the top of the window with 0.165 V left to the supply, so the dump buffer's
  output stage running out of headroom there is the first suspect.
- Fix: none yet. cp_dump and cp_balance already fail at every sign-off corner (signoff/pending), so no new row is
  judged by sign-off. Every other block met its limits at the three crossings (bypass, pfd with lockwin, divider at
  the process corner's overspeed, bands 0 and 7 after trim, refmon, bias start-up).

## vco: band 0's top under 4.0 GHz at ss with twice the wire load (wires_coverage_high; three attempts)
- What failed: `make wires` (95ca8cd) read coverage_high 3.9674 GHz at ss and 3.9584 at ss_fastrc at cwire =
  0.30 fF (note above). Short decks of the bands bench's nominal part (trim rule, then band 0 at 0.40-0.50 V and
  band 7 at 0.20-0.30 V) on e50cc7c at ss read band 0's top 4.0734 GHz at 0.15 fF and 3.9925 at 0.30 fF, band 7's
  bottom 2.434 and 2.473 GHz, so the reach f(band 0, 0.50 V) / f(band 7, 0.20 V) fell from 1.674 to 1.615. The
  trim moved from 011 to 101 with it: the ring at one code ran about 5 % slow.
- Cause: the C that every band carries. Every bank cell's gate net g carries the wire load, and a node has eight of
  them (the base and seven branches, in or out), so the doubled load adds about 1.2 fF a node to every band. Band 0
  also carries the seven out cells (about 5 fF, mostly the out state of 222 fixed fins at 16 mfF each) and the
  base's 69 fixed fins. C added to every band lowers the reach, and the bench's seeds and trim steps take about
  2.5 % more from it (4.0316 / 2.4706 = 1.632 worst at ss, 0.15 fF, against 1.674 nominal). At the top, band 0's
  varactors are nearly spent at ss (KVCO 0.6-0.7 GHz/V at 0.50 V against 1.24 at vmid): the slvt part depletes
  once vdd - vctrl nears its threshold, which is highest at ss. Band 7's bottom is set by the in state of every
  pair and fixed fin at 0.20 V. Moving 13 base pairs from slvt to sram (ns 30, nr 56) gained only 0.6 % of reach
  (1.624 at ss, 0.30 fF), with the top gain lower still, so the lever is the fixed C.
- Attempt 1 (base fixed fins 69 to 40, short decks): reach at ss, 0.30 fF 1.676 (band 0's top 4.105 GHz, band 7's
  bottom 2.450, trim 011), but at ff, 0.15 fF the gain spread at vmid rose from 16.5 to 21.8 % (band 0 2.00 GHz/V,
  band 7 1.32). A cut of the C common to all bands raises band 0's gain against band 7's by about the square of
  the reach. Not kept.
- Attempt 2 (the cut, with more pairs in the lower branches to hold the spread; sized in three short-deck steps):
  adding 1/1/1/1/2/2/0 pairs to branches 1-7 (base nf 33) gave a spread of 18.9 % at ff; 0/3/2/2/4/3/3 (nf 26)
  gave 16.0 % but overlap12 34.9 % at ff (36.8 before), since band 2's step grows where its pairs still add C at
  0.50 V; 0/1/2/2/4/3/3 (nf 28, the cut also covering the 37 mfF each added pair holds while out) was run in the
  bands bench (working tree of e50cc7c). ss at 0.30 fF: coverage 2.3973 / 4.0572 GHz, overlap 38.3 %, spread
  3.7 %, trim residue 1.01 %, start_failures 0. ff at 0.15 fF: coverage 2.3307 / 4.6886 GHz, overlap 36.1 %
  (35.3 before), spread 17.6 % (17.6), but trim_residue 6.06 % (2.02): the faster ring put ff's nominal on 001 and
  seed 4 on 000 at +6.06 %, with no lower code left. Not kept.
- Attempt 3 (attempt 2's bank, and ring_trim's vtn and vtp diodes and their mirror at eleven copies instead of
  nine, so that every code runs the ring about 18 % less current and the corners land on the codes they had):
  bands bench on the working tree of e50cc7c, ss at 0.30 fF: coverage 2.3841 / 4.0419 GHz, overlap 37.4 %,
  spread 3.7 %, trim residue 1.52 % (nominal on 101), start_failures 0. ff at 0.15 fF: coverage 2.1903 / 4.6129
  GHz, overlap 37.0 %, trim residue 2.53 % (codes 010 to 101), start_failures 0, but spread 17.9 % against 17.6:
  the less starved ring moves the bell, and band 0's gain at vmid stays the highest. Not merged: the spread at ff
  is worse, and tt, ss, ss_fastrc and ff_slowrc at 0.15 fF and ss_fastrc at 0.30 fF were not run. Its sizes were
  not kept (base nf 28, branches 1-7 at 4/7/8/8/10/10/11 pairs, ring_trim's diodes and mirror at eleven copies).
- Still open: wires_coverage_high. Next: the same cut with band 7's and band 6's pairs raised a step further
  against the spread at ff, then the bands bench at all five corners at 0.15 fF and ss_fastrc at 0.30 fF, and the
  model and loop benches (the added pairs put about 9 % more C on vctrl in band 7).

## flow: eleven clock leaf buffers over the SDC's fanout limit
The first routed layout of the logic (flow bench, design run on 9ee4ee2 with flow/ added) met both slacks but
reported 11 fanout violations, every one a leaf buffer of clk_ref driving 17 to 21 flip-flops against the SDC's
set_max_fanout of 16. Cause: the tree builder clusters sinks to its own default size and does not read the SDC's
fanout limit. Fix: CTS_CLUSTER_SIZE = 12 in flow/config.mk; the next run had no fanout violation and the same
slacks within 10 ps.

## flow bench: OpenROAD crashed in sta::max_fanout_violation_count
The bench's first timing session counted electrical violations with sta::max_slew_violation_count and its
fanout and capacitance companions, as ORFS's metrics script does. In a session that reads the final database, the
SDC and the SPEF, the fanout count ended openroad with a segmentation fault in CheckFanouts::check. Fix: the bench
counts the (VIOLATED) rows of report_check_types -violators instead, and reads the full report first to show that
each of the three checks ran.

## model bench: the filter came from constants, not from the lf leaf
- What failed: R1 in lf.sch typed 83 ohm instead of 830 could move no row of the model bench. benches/model.py wrote
  830 ohm, 120 pF, 4 pF, 1.1 kohm and 0.8 pF into the loop equations and the model's parameter file as constants,
  while the loop bench already read them from the leaf. The jitter, relock and margin rows judged a filter that
  the netlist might not hold.
- Cause: the bench, not the filter. The values were copied from the plan when the bench was written.
- Fix: `filter_values` (moved from benches/loop.py into benches/model.py, and used by both) reads R1, C1, C2, R3
  and C3 from the lf leaf at the corner, with the wire capacitor of each node. The loop equations now carry the
  wire load on C2 and C3 as the parameter file did; before, the vctrl wire was added to the port term and C2 had
  none.
- Result (model bench at tt, design runs of 7abe65f's tree): the clean leaf gives every row as before (bandwidth
  7.676 to 13.101 MHz, margin 51.258 deg, cold start 2.838 us, relock 0.544 us, jitter 2.7442 ps, 7.07 CPU
  minutes). With R1 at 83 ohm the bench completes with jitter 7.9182 ps, relock 1.712 us (N = 10), margin
  8.213 deg (11.00 at N = 16), bandwidth 3.565 to 4.871 MHz, cold start 3.946 us and f3db_error_pct 4.05, in
  7.42 CPU minutes. At ff_slowrc the same slip stopped the bench: f3db_error_pct 11.70 against its 10 %, with
  n16 margin 11.73 deg. A row fault needs the bench to complete at every corner, so R1 was not kept as the fault.
- The fault kept is C2 typed 40 pF instead of 4 pF (lf_c2_decade). It was screened with the model alone on the
  clean ff_slowrc parameter file (jitter 6.05 ps, worst f3db error 7.41 %), then run (model bench at ff_slowrc,
  design runs of 0ccec32's tree): clean jitter 3.2223 ps, n16 bandwidth 10.956 MHz and margin 52.70 deg; with
  the fault jitter 6.0431 ps, n16 6.196 MHz and 20.86 deg, f3db_error_pct 5.32, cold start 2.938 us, relock
  0.644 us, model_checks 0, in 7.60 CPU minutes. At tt with the fault: jitter 5.1562 ps (2.7442 clean), n16
  7.334 MHz and 20.42 deg, f3db_error_pct 4.22, cold start 2.846 us, relock 0.572 us, 8.58 CPU minutes. The other slips screened the same way at ff_slowrc: C1 at 12 pF
  (jitter 5.23 ps), C3 at 8 pF (5.02), R3 at 11 kohm (4.64) and R1 at 380 or 308 ohm (4.08, 4.47).
- Other slips weighed for that fault, by arithmetic and model runs alone (Verilator on the tt parameter file, no
  transistor run): the pump's gain scaled from 0.2 to 3 moves relock only between 0.38 and 0.84 us and cold start
  between 2.61 and 3.14 us (N = 10 and 16, start 0 ps), because both are mostly the sequencer's fixed counts. A
  close that takes over 512 reference cycles (2.048 us) parks and searches again, which leaves the bench without a
  cold-start figure, so a slow lock can add no more than that to the cold start. The pump's reference a decade off stops the bench at its DC check (pump current
  within 0.5 to 2 times I_u (10 + code)), which is an error. Jitter is the ring's (2.72 of 2.74 ps at tt) and
  needs the loop's bandwidth cut about four times to pass 5 ps (the pump's gain at 0.2 gives 3.09 MHz and 5.01 ps
  by the loop equations). Moving p1's base bank cell onto p2 (a transistor
  run of the model bench at tt) gave only 3.5419 ps.

## divider bench: a divider that stops was an error, not a count
- What failed: with the swallow counter's bit 2 loading p1 (the swallow_load_bit fault), P = 5 loads as 1 and the
  divider gives no fb period at N = 10 and 11. The deck measured a fixed number of fb rises with .meas lines, so
  the missing rises failed their measures, the bench took N = 10 and 11 as decks that did not run, and it exited
  1. signoff then read no divider_failures figure (design run at tt: "the command of bench divider exited with
  1"). The bench also exited 1 whenever divider_failures was above 0.
- Fix: fb's rises are read from its waveform (wrdata) and counted from the fall of rst, and segment_counts already
  counts a segment with too few periods as failures. The bench exits 1 only when a deck does not run or cannot be
  counted, and a wrong count is printed for the row to judge.
- Result (divider bench at tt, design runs of 7abe65f's tree): divider_failures 0 on the clean tree and 7 with the
  fault (3 at N = 10, 3 at N = 11, 1 in the P/S write run), each in 3.94 CPU minutes.

## bank_cell: out cells tune backwards above 0.45 V, and fallback has no cell that tunes (design review T2)
- Run: `make bank-cell` (benches/bank_cell_cv.py) on d1afc13, the cell of branch 7 (ns 8, nr 8, nf 40, from
  blocks/levels/vco.spice) at the five corners, and the base cell (43 / 43 / 69) with `BRANCH=0` on the same commit.
  The node is driven by a 4 GHz sine with the half swing and mean of ring node p1 in band 0 (285 mV about 348 mV at
  tt), read from the bands bench's band 0 deck of each corner run again with the ring nodes saved. The plate sits on
  an ideal source at each level. Each corner took 0.15 to 0.17 CPU minutes.
- What failed: above about 0.45 V an out cell's C rises with vctrl while an in cell's falls. Over 0.45-0.50 V the
  out cell's dC/dV is 11.2 to 23.7 % of the in cell's magnitude, and over 0.50-0.55 V 51.5 to 83.6 %, against the
  10 % required. Below 0.45 V it stays within 3.5 %. A switched-in cell in fallback is flat, as it should be
  (at most 0.02 aF/V). But bank_bias moves the one plate net bp, which carries the base cells too, to vfix, so in
  fallback no cell of the bank has its plate on vctrl. The base cell is flat there as well (7807 aF at every level at
  tt, against -4151 to -5925 aF/V in shaped), which is why the fallback bands do not tune.

| corner | out_to_in_dcdv_pct | fallback_dcdv_pct | in C at 0.20 / 0.35 / 0.50 V (aF) | out / in dC/dV, 0.50-0.55 V (aF/V) |
|---|---|---|---|---|
| tt | 59.0 | 0.0 | 3324.54 / 3177.07 / 3026.74 | +439.9 / -745.3 |
| ss | 83.6 | 0.0 | 2839.68 / 2716.21 / 2594.92 | +481.9 / -576.5 |
| ff | 51.5 | 0.0 | 3990.81 / 3815.84 / 3626.00 | +520.0 / -1010.0 |
| ss_fastrc | 65.3 | 0.0 | 2842.30 / 2722.58 / 2604.54 | +359.7 / -550.9 |
| ff_slowrc | 59.9 | 0.0 | 4064.31 / 3878.97 / 3681.37 | +641.9 / -1072.1 |

- Cause: the out cell's gate rests at 0 V through Rg and rides 432 to 616 mV peak to peak, while its varactors'
  plate follows vctrl on bp. Above about 0.45 V the gate-to-plate voltage's negative peaks pass -0.7 V, where the
  sram varactor enters accumulation. One sram fin reads 20 aF at -0.6 V, 81 aF at -0.8 V and 175 aF at -0.9 V
  (small signal, tt), while an slvt fin holds 22.6 aF down to -0.8 V. Scratch runs of the same deck at tt and ss put
  all of it in the sram varactor: an out cell of 8 sram fins and 1 slvt fin gives +438 / +481 aF/V over 0.50-0.55 V,
  one of 8 slvt fins and 1 sram fin +56 / +61 aF/V, the one sram fin's share.
- Band 0 holds seven out branches with 43 slvt and 43 sram fins in all, as many as the base. The base cell's own out
  state reads 56.9 % (tt) and 81.3 % (ss) of its in state's dC/dV over 0.50-0.55 V, so the out branches take
  roughly half of band 0's gain at its top at tt and four fifths at ss. This is an estimate, since the branches'
  coupling capacitors differ from the base's.
- Fix: a plate net for each branch (design review T2), not yet built. The base's plate stays on vctrl in every mode, and
  each branch's plate goes to vctrl, vfix or an off level. The bench's state table takes the new cell by editing it.

## vco: the bank's pairs were a uniform scaling, not the four-step procedure (design review T1)
- What failed: today's branches (pairs 4 / 6 / 6 / 6 / 6 / 7 / 8 with fixed fins 26 / 26 / 29 / 32 / 33 / 36 / 40,
  base 43 pairs and 69 fixed fins) do not follow the procedure's table. Run: bench bank_table (`make bank-table`),
  tt, commit da82a7c, trim 100, read by model/bank_procedure.py (table in model/README.md). At trim 100 the spans
  over 0.20-0.50 V taper from 429.5 MHz (band 0) to 365.4 MHz (band 7) where the target is 323.3 MHz in every band.
  Read in the step-0 table, each branch switches in with a near-constant dC_max/dC_min of 1.16 to 1.23, while equal
  gain asks for a ratio rising from 1.174 (branch 1) to 1.275 (branch 7). Branch 7 carries 0.321 fF of tuning C
  (dC_max - dC_min) against the 0.512 fF it needs, and branch 1 carries 0.152 fF against 0.156. Band 0's row asks for
  0.27 fF less C at 0.20 V than at 0.50 V, since the base cell alone tunes 372 MHz at band 0's load (7.161 fF in the
  table), so the base has too many pairs for an equal-gain band 0. The ring also runs about 10 % fast at trim 100
  (band 0 reaches 4.6257 GHz at 0.50 V against the target's 4.1961, and its C there is 5.430 fF against 6.987), which
  is why the trim rule leaves mid trim at tt.
- The 1.6 times disagreement of the first pass's units does not show here. Each branch's step, read in ring runs of
  the bands bench's length, is 1 to 8 % above the first pass's units (76 and 36 aF a pair at 0.20 and 0.50 V, 29 aF a
  fixed fin), and its tuning reads 37.8 to 42.3 aF a pair against the first pass's 40. The units at the accept points
  were therefore about right. T1's 1.6 times, between the scratch runs' gains and the bench's gains at vmid, is not in
  the unit capacitances read at 0.20 and 0.50 V and stays untraced. The bench's levels are settled: one point
  (7.161 fF) run with 24-cycle levels read within 0.07 % of the 6-cycle levels.
- Cause: the first pass was sized on a planned taper of spans (384 to 300 MHz), and its pairs were then scaled by
  1.25 and by 0.8 alike to chase gains read on runs of other lengths. No branch was re-derived from its own Cmin and
  Cmax.
- Fix: the bank rebuilt by the procedure (design review T1), not yet built. The base is re-sized first (its tuning held to 323 MHz at band 0's load), step
  0 is run again on that base, then each branch is sized from its own row, with fins from the one-cell figures.

## tests: known answers in seconds, farads and coulombs passed at any value
- What failed: pytest.approx allows 1e-12 absolute by default, so a known answer such as 30 aF, 84 ps or 2 pC
  passed whatever the function returned. It was found when a coupling test of the bank procedure kept passing after
  the cell's coupling had halved (design run on the unmerged branch bankplate).
- Fix: tests/conftest.py makes the default relative (1e-6, no absolute term) for every test, unless a test names its
  own abs. All 771 tests pass under it on 098f5aa, so none of the project's known answers was wrong.

## vco: a bank with branch plates, tried at the cell and in one bands run (design runs of the branch bankplate, not kept on main)
- Design: two gate nets a cell (slvt fins on gh at 0.66 V, sram fins on gl at 0.42 V, from an sram and slvt diode
  replica, each coupled at 4 times its MOS capacitance), the fixed fins' plate on vss when in and on vdd when out,
  the base's plates on vctrl in every mode, and bank_bias with a mode net on vctrl or vfix and a transmission gate a
  branch (44 transistors; the VCO 363). On one gate net the best of 36 mixes of slvt, lvt, rvt and sram stayed a
  bell, 24 % about its mean, because the four knees lie within 0.22 V of each other.
- At the cell (one-cell bench, branch 7's fins, five corners): an out cell's dC/dV 0.1 % of an in cell's, the in
  cell in fallback flat within 0.1-0.9 %, the in cell's dC/dV at 0.20 / 0.35 / 0.50 V within 3.1-12.4 % of its mean,
  plates within 0.15 mV of vctrl or vfix.
- What failed: with today's pairs kept, the bands bench at tt read coverage 2.5784-3.8119 GHz and overlap -2.1 %,
  since the cell tunes about half as much a pair (-471 against -921 aF/V); kvco_flatness 6 %, trim residue 2.53 %,
  start failures 0. Fallback tuned forward in every band (spans 90-185 MHz). The replica's vgh follows the supply at
  0.72-0.75 V/V, because it must sit 40 mV under vdd, and the base cells through the select did not settle in the
  one-cell bench (vgh drifts 0.5 mV).
- Fix: not done. Step 0 and the procedure on this cell, with model/bank_procedure.py taught the two gate nets (pairs
  about twice today's), a stiffer vgh, and a gate bias that does not follow the supply.
