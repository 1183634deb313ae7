# PLEAT design failures

Each design failure met on the way, with its cause, its fix and the run that showed it. Newest last.

## presc23: the first TSPC draft divided by 1 at 2 GHz (tt)
Cause: charge sharing on the dynamic nodes (a1 rose to 0.26 V, q1b fell from 0.70 to 0.57 V). Fix: the clock device
next to the dynamic node in stages 1 and 3, after which it divides by 2 and 3 from 2 to 12 GHz at tt.

## bypass_mux: PLL-side flops came out of reset holding a 1
The master's clear (a NOR, mb low) stored D = 1, so one PLL pulse reached the output at reset-to-ref. Fix: the master
clears through a NAND with rst_n (mb high), and the slave keeps its NOR with rst.

## bypass bench: the phase sweep aborted with 'timestep too small'
The sweep deck aborted a few ps after clock edges (179 ns, 6e-24 s, on xmux.rst), as did four inverters on an ideal
clock at 4-5 ps steps, and itl4=50, damped trap and rshunt did not help. Cause: the default chgtol (1e-14 C) is far
above a 7 nm node's charge. Fix: chgtol 1e-18 C in pleat_spice.OPTIONS, used with the 2 ps step (TMAX) by every bench.

## vco: the first bank ran 50 % fast (tt)
Band 0 ran 5.09-6.49 GHz against 3.84-4.26 (bands run_one, trim 100), because vbranch's fixed plate switches left the
plate RC a large part of a period. That bank was replaced (R1).

## ring_trim: trim range 6 % instead of ±25 %
Bands at tt moved band 4 only 2.95-3.13 GHz over the codes, with the diodes in weak inversion. Fix: 45-fin diodes and
a DAC of 5 to 12 units of 5 uA, a range of about 1.38, the most a linear 3-bit DAC gives in 8 % steps.

## vbranch: KVCO at vmid 0.62 GHz/V, not 1.05
Bands at tt read 0.62 GHz/V at 0.35 V and 2.2-2.3 at 0.50 V, since the plate's nmos switches lost their drive above
0.45 V. This bank of switched plates was replaced by bank_cell and bank_bias (R1).

## ring_trim: ss residue -4.6 % with the bank planned at mid trim
Bands chose code 111 at ss with -4.55 %, because the corner spread at one code (1.41) equals the trim's range (1.38).
Fix: the bank re-planned on the ring table taken 3.7 % slow instead of 2 %.

## cp: pump current not held over 0.23-0.47 V at ss (F9)
cp_sweep at ss and ss_fastrc: up current 13 % low and mismatch 9 % (tt met), since the steering switch, the up side's
cascode, leaves saturation at 0.47 V and 125 C. Fix (partial): l = 42n, one steering pair a DAC cell, cascoded
reference diodes and a second replica loop on the PMOS gate. ss stayed at 10 % error and 9.6 % mismatch.

## vpreset: offset after the steps at ss
vpreset_settle at ss: vcp 19 mV off 32 ns after the vlo step (limit 5 mV), because the OTA's output rest left the PMOS
pair's output device 57 mV. Fix: mirror diodes set to that rest and both pairs lvt, for 5.3 mV at ss and 3.3 mV at tt.
Open: 5.7 mV at ss and 8.7 mV at ss_fastrc at the vhi step, where 0.665 V leaves the output PMOS 0.195 V.

## lockwin: window edge at ss too close to the 104 ps limit
Edges at 85 / 99 / 79 ps at tt / ss / ff (pfd_lockwin), the delay set at tt. Fix: loads at l = 105n, 77 / 91 / 69 ps.

## refmon: timeout below the half period at ff
An ideal timer capacitor timed out at 1.9 ns at ff. Fix: a large rvt MOS capacitor, whose charge falls with the
current (3.3 / 3.6 / 3.4 ns at tt / ss / ff). A 12 ps precharge pulse tried before never charged it.

## pfd_lockwin bench: transient aborted at steps above about 1.5 ps
Cause not found. Fix: trap at 1 ps from uic. An aborted run once exited 0, so pleat_spice.run reads aborts from the
log.

## bypass bench: the sel-phase sweep left 12.8 ps gaps at the PLL side's request
The sel -> req_p delay grows by about 4 ps where the first flop samples (tt). Fix: refine runs fill the request-phase
gaps in 1.5 ps steps there, and a gap over 10 ps in either phase fails the bench.

## bypass bench: the shared-VCO sweep of 14 mux copies aborted
At tt 28 source breakpoints in one VCO period stopped it at 6.45 ns, even at 1 ps. Fix: one copy a run.

## vco_port bench: operating point of the bank not found at ff
Out branches left plates floating. Fix: a 1e10 ohm rshunt on every node and the .ac at 100 MHz.

## bias: I_u 10 % low, then 15 % high at ss, then 4 uA
bias_startup: the OTA could not drive the NMOS over R_ref high enough (54 uA against 60 at tt), a PMOS driver's mirror
copy read +15 % at ss, and the en pull-up on enb held the driver off. Fix: Nvi sinks iref through R_ref, the OTA
compares vlo with vr lifted by PMOS followers, and the pull-down is on enb. I_u = vlo / R_ref within 0.2 % at tt.

## loop bench: ngspice 45 crashed on an .ic in a subcircuit and on an .ic with a floating pin
Fix: the stand-in VCO starts from a 10 ps kick, and the stand-in bias's unloaded sinks fade out near vss.

## loop bench: the transistor ring lost its time step above 2 ps
Cause: the floating plates and the default chgtol. Fix: pleat_spice.OPTIONS (rshunt 1 Gohm, chgtol 1e-18, reltol 5e-3,
abstol 10 nA, vntol 1 mV) and a 2 ps step in every deck, 6.3 ms a step at tt against 39.

## bypass bench: the seeds' sel edges missed their phases by up to 6 ps
The period still drifts for nanoseconds after the start (tt, seed 1). The replayed period below removed the drift.

## bypass bench: under sigma(Vth) = 8 mV the ring ran 3.55-4.68 GHz at the nominal vctrl
Offsets in the bias leaf and ring_trim mirrors (seeds 1-7, tt). Fix: the ring deck tunes each seed's ring to 4.0 GHz.

## swap ladder: steps 10-11 found no operating point, and step 12 closed with a frequency step
benches/swap.py at tt on e3c0ceb's leaves held lock in steps 0-9. Steps 10 and 11 failed their operating point with
the stand-in VCO's clock at mid-rail, and were left so. In step 12 the loaded ring ran 0.39 % slow and the error grew
to 96 ps. Fix: the loop bench corrects vctrl to the whole deck's frequency before the close.

## loop bench: 'timestep too small' in the first ring-tuning run at ff and ff_slowrc
Clean-clone CI run of 13fa847. Cause: the buffer's output ckb was a bare node, and Newton took it to 14.6 V at ff.
Fix: ckb carries a 1.2 fF dummy load like ck in the whole deck, and the tuning deck loads both outputs with 1 fF.

## loop bench: the whole transistor loop cost 66-81 CPU minutes a corner
Design review F11 planned about 600 transistors at 5 ps steps, and the leaves came to 1394 at 2 ps, 85 % of the time
in device loading. The clean-clone CI run of 70a63ab timed out at ff and ff_slowrc after 90.1 minutes (1aae9b1 had
finished them in 79.2 and 79.0). Keeping only the written vectors (.save) cut a run's memory from 3.4 GB to tens of MB
and was kept, while KLU and 3 ps steps were not. Fix: the specification's two runs, a settling run with the VCO and
divider as XSPICE models fitted at the corner, then ten cycles of the whole deck started in lock.

## loop bench: the settling run's detector paired each fb edge with the next reference edge
The reference started low and its first edge was lost in the detector's reset (tt, lock at cycle 140). Fix: its first
edge is a falling one, and the count completes at cycle 69.

## loop bench: 'timestep too small' at loop close in the settling run
The pump enable's 20 ps edge switched every pump cell at once (tt). Fix: a 200 ps ramp while the detector is idle.

## pleat_ctrl_cosim: a 40-bit output word read wrong bits in d_cosim
ngspice's Verilator shim masks output bits with an int. Fix: a 32-bit output vector, checked bit by bit against
Icarus.

## logic bench: lock points outside 0.23-0.47 V (F1 test)
38 shifted-map cases missed on the bank of switched plates (0.60 GHz/V at vmid). The fix belongs to the bank (R1).

## loop model: preset, KVCO fit, lock solve and a figure after a failure
Fixes: the preset a 50 ohm source (2 kohm never settled), the KVCO fit on the three points centred nearest, the lock
solve over 0.15-0.55 V, and no figures for an N whose checks failed.

## cp_pulse: lost time step at ref
At 6-20 ps steps (tt) and 4 ps (ff), cause not found. Fix: 3 ps, later trap with trtol 1 at 15 ps.

## bypass bench: band swinging and the 8-seed run
A guessed 0.6 GHz/V slope swung the band at ff, so vctrl goes to the end of its range before the codes change. The
8-seed run at tt stopped at refining, so refining runs hold 8 copies at most.

## vco: transmission-gate plate switches left no overlap at ss (R1, attempt 1, a branch not kept)
Bands at the accept points: overlap 22.7 / 0 / 29.0 % at tt / ss / ff and coverage_high 3.664 GHz at ss, since no
varactor tunes above about 0.45 V with its plate truly at vctrl.

## loop_cosim: the logic never left reset, its outputs came 1 ns late, and trtol fell to 1
At tt the library's relative path loaded no logic, and Verilator's flops started at 0 with rst_n released before a
clock edge. Fix: an absolute path with a stop at ngspice's first error, rst_n low over three clock edges, d_cosim
delay 15 ps, and `set xtrtol=7` (preamble 10.8 against 16.1 CPU minutes at tt).

## model bench: CPU time, pump scaling, divider deck at ff, N = 10 at the accept point
Tuning at 2 ps cost 16.5 of 21 CPU minutes a corner, so it runs at up to 5 ps with a correction from one run at both
steps. Pump sides scaled apart put the -3 dB frequency 11-16 % low (superseded by S2). The divider deck takes the
divider bench's options at ff. N = 10 at tt had no lock point (R1, R2).

## bypass bench: over its CPU budget with the ring beside the mux
With the ring's 447 transistors at 2 ps the sweep was estimated at 40 CPU minutes. Fix: each seed's ring is tuned to
4.0 GHz once and one period of ck is replayed through a B-source at exactly 250 ps, about 5.5 CPU minutes at tt.

## bypass bench: two seeds' interleaved request phases left 10.3 ps gaps
Their sel -> req_p delays differ by 0.7 ps (tt). Fix: every seed sweeps the whole grid and gaps are judged per seed;
sign-off runs seed 1 and `make bypass` seeds 1-8.

## bypass bench: at ss seed 1's ring could not reach 4.0 GHz in the control window
3.9904 GHz at band 0, trim 7 and 0.55 V. Fix: at the end codes vctrl may leave 0.15-0.55 V, since the ring only clocks
the mux, and the bench prints seedK_vctrl_beyond_window.

## bypass bench: a fill aimed by the request gap missed it at ss
Fix: the gap is split evenly in select phase between its two events (seed 1, 11.1 ps left).

## divider bench: 7.5-10 CPU minutes a corner against 8
Each run took its step from the overspeed clock in every segment and ran past its last judged edge (a37ee22's leaves).
Fix: the first period after reset is judged, the overspeed ends 4 cycles after its last judged edge, three vectors are
kept, and cpu_min is printed (6.7 / 6.0 / 4.8 at ff / tt / ss).

## vco: the bank of switched plates left gaps at the accept points, static starts and a short trim
Bands on a37ee22: overlap -9.8 / -3.9 / -20.5 % at tt / ss / ff (R2), every seed at ss on code 111 (R3), 5-7 bands
static (R5).

## cp: up/down balance in charge per pulse (R8)
Kept: make-before-break drivers, replica loops that read vcp through 10 kohm and 1 pF, and repeated source instances
(worst seed at tt 26.1 to 15.2 %). Not kept: a loop on the main currents (-17.8 %), stiff bias lines (up to +34.1 %)
and a gated trim (seeds -20.8 to +5.9 %). What is left is mismatch, sigma 11 % of Icp with every source near 1 uA a
fin, and the up side's headroom at ss. cp_pulse on a37ee22: 33.26 / 25.14 / 40.67 / 19.51 / 43.29 %.

## cp: more repeated instances left the balance at 49.66 % at ss (attempt 4)
185 transistors against 148: ss read 49.66 % (seed 1), since a new instance list redraws every offset. Not kept.

## loop bench: the whole deck ran slower than its fitted curve
In 64dc15e's CI run the error grew from 38 to 130 ps over the ten cycles at tt, since the fit's ring had a 1 fF load
and the lock sat on a chord across the curve's bend. Fix: four levels from 30 mV below the lock estimate to 60 mV
above it, scaled by a run with the deck's loads (fit_ring); step error at ss 17.1 to 7.65 %.

## vco: varactor gates coupled through MOS capacitors kept KVCO off budget (R1, attempt 2, a branch not kept)
Overlap 33.9-35.6 % at five corners, but KVCO 0.69-1.51 GHz/V and bands at 16-22 CPU minutes a corner.

## bias and ring_trim: the start-up never turned off, and mismatch moved the ring by 9 % (R3, R4; first repair, a branch not kept)
Nsk leaked 9.9 and 12.4 uA at ff and ff_slowrc, and the ring's sigma was 9.3 % at tt. Nsn at 16 fins and the core and
mirrors as 1- and 2-fin copies cut sigma to 4.3 %, but the model bench at tt gave jitter 7.99 ps against 4.60, since
the leak had damped the core's noise, and N = 11 lost its lock point.

## vco: the ring rests in a common-mode latch after a supply ramp (R5)
Bands 0 to 4 stayed static at tt, each stage's two nodes together, since the crossed wrap inverts the differential
mode only and a ramp keeps p = n. The rebuilt bank below starts in every band (start_failures 0).

## vco_osc_port bench: stopped before its first run
It called bands.bias_lines(), gone from the bands bench (556ea1d). Fix: its own bias lines (band 0 at tt 4.0547 GHz).

## vco: varactors behind metal finger couplings followed the oxide (R1, R5, attempt 3, a branch not kept)
A low-knee slvt varactor at 0.46 vdd and a high-knee one at its branch enable behind metal finger couplings, one plate
select (233 bank transistors against 578). Every band starts and KVCO is 0.93-1.10 GHz/V at tt, but 0.79-0.81 at ss
and overlap 15.0 % at ff, since every MOS capacitance follows the oxide.

## vco: attempt 3 with the bias repair fell short of 4.0 GHz at ss (branch combo, not kept)
Trim met (worst 3.45 %), but coverage_high 3.90 GHz at ss and ss_fastrc and overlap 14.6 % at ff.

## make loop: no lock flag, because the lead-in drew C1 down
No lock flag by cycle 100 at tt and ss on a37ee22's leaves. The preset held vcp at vmid for 43 ns before the close and
drew C1 from 0.4587 to 0.403 V through R1. Fix: a 1 ohm clamp holds C1 until cp_en rises. On 556ea1d's leaves (bench
of fbd860a) lock came 70.0 and 73.0 cycles after the close, lock_error_ps 5.63 and 7.32.

## logic: the pump ran a period ahead of the divider on relock
HOLD kept the pump enabled, so `cp_en` rose an edge before `div_rst` fell. Fix: the pump and divider are released on
the same edge, and the logic bench fails `cp_en` high while `div_rst` is. Model bench at tt, f334707 against 65cc3d2:
relock 0.684 to 0.660 us (N = 10); charge to the first reset 5.25 to 2.43 pC (ff59566's testbench). One period at Icp
remains, as at the first close.

## logic: a pump write acted at once with the output on the PLL
Fix: the pump code is loaded in PARK, and a change of its override restarts like the others.

## logic: a mux that never switched was accepted after 16 cycles
Fix: an ack that has not fallen 16 cycles after a request sets the error bit and holds the output on the reference
until `enable` is cleared. The model's mux stops each side on two falling edges, as the circuit does.

## loop: the model missed the locked loop's answer to a 10 ps step
benches/loop.py on 9b3a1ac: 49.23 % at tt and 38.73 % at ss against 20, since near zero skew the pump gives about
twice its mean charge per ps over ±100 ps (S2, fixed below).

## cp: extra charge near zero skew and a drifting dump (S1, S2)
2.1 fC/ps within 5 ps of zero against 1.0 beyond 20 ps, and the dump up to 200 mV from vcp (seed 3, tt). Cause: the
PFD's 3-fin outputs drove 32-67 fins of driver gate, so the dump switches never turned off in a 40 ps pulse, and the
dump follower had 20 uA tails. Fix: two inverters on each of up, upb, dn and dnb inside cp, and the buffer leaf
cp_dump. Design decks on 54973ba's leaves: an extra 22-32 % over the corners against 10 %.

## cp_pulse: stale lock voltages, unsettled readings and a balance that mixed terms (S5)
The lock voltage was copied from an old loop run, each skew was read on its second cycle, and one balance figure
(2.65 % at tt) hid a 6.7 % slope difference. Fix (benches/lib/pump_charge.py): three levels at nominal and seeds at
the worst, each side its own run from zero, each reading settled within 2 fC, and a row each for slope ratio, static
offset, extra charge and dump. cp_pulse on 94f6b9a and 3c8934c met only the static offset.

## model: the loop gain was the pump's mean charge of ±100 ps (S2)
Fix: the pump fitted per side from the settled sweep at N = 16's lock, with the extra charge near zero as a table and
the slope at the lock's own offset. Model bench on 2224840 at tt: 2.08 fC/ps, N = 16 at 19.15 MHz, 39.99 deg.

## bias and ring_trim: the rebuilt repair's ring current followed the constant-gm core (R3, R4, S7, S8)
Rebuilt on main with lvt header and footer (S8), the ring's current followed the constant-gm core as 1/(mu R^2), from
11.26 uA at ff_slowrc to 27.03 at ss_fastrc, and its noise was 3.5 times main's. Fix: Nrr, a copy of Nvi on R_ref/2,
makes ib_ring = 2 I_u, which follows vdd and R only. The OTA is four copies of each device, Co is 2 pF (5 pF slewed),
and ring_trim runs at twice the current. Band 4 then spans 1.16 over the corners against 1.41, and jitter at tt is
3.42 ps. A ring deck at ss found an operating point with 1.1e20 A in the supply, so ring decks carry a nodeset near
the running bias. cp_pulse at ss then stopped at seed 4 (31.92 % in the sign-off run of 2ef961d), since the added
instances redraw every seeded offset.

## ring decks: no operating point at ss with the output buffer's nodeset
Clean-clone CI run of 1bbcd6a, bands and model at ss and ss_fastrc. Fix: pleat_spice.run runs a deck that fails at its
first time point once more without that nodeset, and says so.

## cp_dump: the dump 22 to 32 mV from vcp (S1)
cp_pulse on 2366358, and 100.3 mV at tt seed 4 on b80d429. Cause: the buffer's gain fell to about 3 at the window's
ends at ss, its offset was 5.5 mV sigma, and its 480 uA source could not carry Icp. Fix (blocks/cp_dump.sch): eight
instances of every input and load device, the sink halved, a 960 uA source, Cdump 8 pF (69 transistors against 37).
cp_pulse on b80d429: dump 7.39 / 9.69 / 7.28 / 15.86 / 9.91 mV. Open: 5 mV, against 3.8 mV sigma of the buffer's own,
and the balance, which the dump did not cause (the up side's slope at 0.50 V is 25 % under the down side's at ss, F9).

## vco: bank attempt 3 rebuilt on main, its gain 1.3 to 1.9 times the budget (R1, R5, S7)
bank_cell couples a ring node through a metal finger capacitor to a gate net held at en through Rg, with an slvt and
an sram varactor on the plate net bp and a fixed rvt capacitor on vss, and bank_bias puts bp on vctrl or vfix (198
transistors against 384). The start run holds 16 reference cycles, past the 53 ns the ring's reference needs. Bands on
b80d429 read overlap 48.2-51.9 % and KVCO 1.3 to 1.9 times the budget at vmid, because the pairs had been raised a
quarter on scratch runs that read the spans a fifth short. Fix: every cell keeps 0.8 of its pairs (base 43, branches 4
/ 6 / 6 / 6 / 6 / 7 / 8), and the base's fixed fins go from 51 to 69. Bands on b80d429 with it, tt / ss / ff: overlap
38.8 / 38.5 / 36.6 %, KVCO at 0.35 V 1.22-1.48 / 1.16-1.26 / 1.23-1.71 GHz/V. Open: the curve stays a bell (vmid about
1.5 times 0.20 V), so flatness misses at ff (16.4 %). A slow-deck retry after 600 s of CPU was removed, since a limit
in seconds makes figures depend on the machine.

## model bench: the coarse step ran fast of the fine one on the rebuilt bank
Clean-clone run of 7e72430, ss and ss_fastrc. Fix: such a corner runs every ring deck at 2 ps, uncorrected.

## model bench: the VCO port deck ran over half an hour on the rebuilt bank
Ten banks in one deck found no operating point (7e72430, and 345691b at ss). Fix: one deck a case, 7 s in all at ss.

## loop bench: the loaded ring lost its step at ff_slowrc and then at ff
Clean-clone runs of 7e72430 and 914ea14. Cause: fb had only the divider's drains on it and rose to 15 V, where the
whole deck has the PFD's input inverter. Fix (ae589df): the loaded deck loads fb with a copy of that inverter.

## model bench: the -3 dB check stopped ss_fastrc at N = 12
Clean-clone run of 914ea14 and design runs of 95314bf: 18.690 MHz against the loop equations' 16.842. Cause: the
nearest quadratic stepped in value and slope half-way between levels, beside N = 12's lock. Fix (d09644e):
model/fit.py blends the neighbouring quadratics.

## make loop: the edge count stopped on a fb edge just after the close
At tt on 536dac2 the first fb edge after the close came from the ck edge before it. Fix: the count takes every VCO
edge (165 fb periods of 16 with `--analyse`). Open: the start was 761 ps, since the divider is released on the close
edge (S4), and the model comparison read 77.98 %.

## CI: over its 360 CPU minutes, from the sparse solver's factorisation on the ring decks
The clean-clone run of 914ea14 took 488.6 CPU minutes in its benches, and the bands start deck of band 0 at tt spent
95.5 of 184.6 s factoring. Fix: every transient runs under KLU (benches/lib/pleat_spice.py), noise decks and any deck
that fails under KLU under the default solver. That deck took 68.6 s, and bands at tt 17.75 CPU minutes against 42.46
(design runs of 6666eba). Figures moved within the measurement's scatter: frequencies within 0.07 %, kvco_flatness at
ff 16.4 to 17.6 %, the margin at ff_slowrc 48.569 to 49.740 deg.
- The clean-clone run of 4ed3ea0 against 914ea14's, five corners: bands 153.8 to 107.9 and model 89.5 to 63.4 CPU
  minutes, while cp_pulse (68.2 to 83.9), bypass and divider, bound by device loading, took about a fifth more with
  the same figures. The same decks took 490.7 CPU minutes there, 413.7 in the run of cbb27c0 and 411.5 in that of
  03d40d5 with the faults, every figure the same to the last digit (the flow rows are new in 03d40d5's), so the
  machine's load moves the total by up to a half.
- In the settling run, 193 of the 311 timepoints of one cycle (tt) fall in the 250 ps after a rising reference edge
  and 78 around a falling one. chgtol 1e-17 cut them by a fifth but moved each pulse's charge by up to 0.48 fC, and
  was not kept.
- The bands start run lasts 64 ns because the bias amplifier slews at 8.5 mV/ns into Co (2 pF), so the ring reference
  reaches 90 % at 51.7 ns (tt). A tail of 16 or 32 fins gave 31.8 or 21.2 ns but moved the reference by +0.3 or
  -2.0 %, and was not changed.

## make wires: four rows lost at twice the wire load
`make wires` on 95ca8cd (0.30 fF, doc/wires.md): coverage_high 3.9674 GHz at ss and 3.9584 at ss_fastrc, no band at
4.0 GHz in the loop bench at ss, no bandwidth or margin in the model bench at tt and ss, divider_counts 7 at ss and
ss_fastrc. The load slows the ring 1.6-2 % at the slow corners. Each is a wires_ pending row.

## divider bench: a power-up pulse on fb taken as the first fb edge at 0.30 fF
The bench, not the divider: at ss on e50cc7c fb followed the supply ramp to 0.350 V under reset and the deck counted
seven rises from t = 0. Fix: rises are counted from the fall of rst, and fb under reset is judged on its own. Runs of
949ef89: 0 at ss and ss_fastrc at 0.30 fF and at five corners at 0.15 fF.

## model: seed 3's pump sweep never changed sign at 0.30 fF
The bench, not the pump: seed 3's offset (15.73 ps at tt, 15.46 at ss) lay beyond the ±15 ps sweep. Fix: such a seed
is swept again as one rising run 15 ps wider, up to ±40 ps. Runs of 2a450c4 at tt: 6.885-11.966 MHz and 53.215 deg.

## make crossings: the pump's dump at 0.50 V when the supply is low
`make crossings` on d6b4e99, cp_pulse nominal: 20.3 mV from vcp at ss, 0.665 V, -40 C and 24.8 mV at ff, 0.665 V,
125 C against 5. Cause not traced (the buffer's headroom is the first suspect).

## vco: band 0's top under 4.0 GHz at ss with twice the wire load (wires_coverage_high; three attempts)
Short bands decks on e50cc7c at ss: band 0's top 4.0734 GHz at 0.15 fF and 3.9925 at 0.30 fF, the reach f(band 0,
0.50 V) / f(band 7, 0.20 V) 1.674 to 1.615. Cause: the eight gate nets on each node add about 1.2 fF to every band,
and band 0's varactors are nearly spent at the top at ss, so the lever is the fixed C. Three attempts on working trees
of e50cc7c, none kept:
- Attempt 1: base fixed fins 69 to 40. Reach 1.676 at ss, but the gain spread at ff rose from 16.5 to 21.8 %.
- Attempt 2: the cut (nf 28) with pairs added to the lower branches. ss at 0.30 fF 4.0572 GHz, but ff's trim_residue
  6.06 %.
- Attempt 3: attempt 2 with ring_trim's diodes and mirror at eleven copies instead of nine (branches 4/7/8/8/10/10/11
  pairs). ss at 0.30 fF 4.0419 GHz, but kvco_flatness at ff, 0.15 fF 17.9 % against 17.6.

## flow: eleven clock leaf buffers over the SDC's fanout limit
Design run on 9ee4ee2: 17-21 flops a leaf buffer against 16, as CTS ignores the SDC. Fix: CTS_CLUSTER_SIZE = 12.

## flow bench: OpenROAD crashed in sta::max_fanout_violation_count
Fix: the bench counts the (VIOLATED) rows of report_check_types -violators.

## model bench: the filter came from constants, not from the lf leaf
R1 typed 83 ohm in lf.sch moved no row. Fix: `filter_values` reads the filter from the leaf for the model and loop
benches. On 7abe65f's tree R1 at 83 ohm stopped the bench at ff_slowrc, so the planted fault is C2 at 40 pF
(lf_c2_decade): jitter 6.0431 ps at ff_slowrc and 5.1562 at tt on 0ccec32's tree.

## divider bench: a divider that stops was an error, not a count
With swallow_load_bit there was no fb period at N = 10 and 11, the .meas lines failed and the bench exited 1. Fix:
rises read from the waveform from the fall of rst. On 7abe65f's tree 0 clean and 7 with the fault.

## signoff --release: SIGNOFF FAIL on the open rows
On a clean clone of 20403ee (25 Dec 2026 01:37 UTC) spec failed on the nine open rows (23 of 32 items passed) and the
faults passed 4 of 4, every figure equal to that of 03d40d5. Under --release an open item fails, so the verdict stays
FAIL until every binding row is met or marked out of reach in the locked limits.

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

## vco: a bank with branch plates, sized by its procedure (design runs of the branch bankplate, not kept on main)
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
- Then, on the same branch: model/bank_procedure.py taught the two gate nets and each branch sized on its own ring
  reading (the first pass's 1.6 times did not show: ring over model 1.04 to 1.18), the replica stack at five times
  its fins so vgh settles under the base cell. Equal gain at tt met every bands row at tt (kvco_flatness 1.1 %), but
  the out cells' fixed C pushed band 0 under 4.0 GHz, and each way of giving the ring its speed back cost a corner:
  trim legs doubled left the trim no range at ss, ss_fastrc and ff; a stage 1.5 times wider left ss at code 111.
- Latest state (bands bench, five corners, on the branch with the ring pair and latch on slvt and the bank sized for
  42 % overlap at tt): kvco_flatness 1.4 / 4.6 / 6.9 / 4.5 / 7.5 % and overlap 37.3 / 43.7 / 30.0 / 43.4 / 30.7 %
  at tt / ss / ff / ss_fastrc / ff_slowrc, all met, but band 0's top 3.9109 GHz at ss and 3.8923 at ss_fastrc against
  4.0, and the trim residue 6.57 % at ff against 4. The Table I figures of nominal read +-1.1 / 4.3 / 6.3 / 4.5 /
  7.3 % in KVCO and +-1.6 / 4.1 / 6.3 / 4.5 / 7.3 % in the steps. The bench took 18.6 to 20.5 CPU minutes a corner.
  Within a band the gain lost its straightness on this resize: at tt each band's KVCO rises from about 0.90 to 1.50
  GHz/V over 0.20-0.50 V, against 12 to 14 % about its mean on the earlier sizes and the +-15 % asked.
- Fix: open. On this cell coverage at ss and overlap at ff pull the band plan against each other: the ss tuning ratio
  is too short for the range that ff's overlap leaves. The gate bias still follows the supply (0.74 V/V on vgh).

## model bench: every seed judged at the nominal VCO's lock points (design review T4; a branch not kept on main)
- Run: the model bench at the five corners on the branch modelseed, made from 13f7fa4 (design runs).
- What failed: with each seed drawn once for ring and pump (a draw fixed by seed and instance path), re-trimmed and
  judged at its own lock points, the least bandwidth read 6.768 / 5.973 / 6.986 / 6.914 MHz at tt / ss / ff /
  ss_fastrc against 7.676 / 8.105 / 6.700 / 8.543 on main, and at ff_slowrc the bench stopped: seed 3's ring trims
  to code 111 and its band 0 reaches only 3.970 GHz at 0.50 V, so N = 16 has no lock point. Its log there read a
  least margin of 45.70 deg (seed 1, N = 15).
- Cause: seed 3's ring runs about 13 % slow, and at ff_slowrc nominal already trims to code 101, so two steps of
  about 4.9 % are left above it. The earlier bench judged no seed's ring at all.
- Fix: not landed. It moves the rows with the bank, whose ring and trim are being rebuilt (T1, T2), and the loop is
  re-set on the landed bank. The bench also prints the I_u that centres nominal at tt on 8 MHz: 38.59 µA on main's
  bank (tt, 7.19 to 8.76 MHz over N, least margin 58.16 deg), against today's 60 µA.

## bias: the pump's reference followed the supply (design review T4; a branch not kept on main)
- Run: a DC bench of bias and pump at the five corners (`make pump-ref` on the branch pumpref, made from 13f7fa4).
- What failed: I_u·R1 read -4.48 / +5.10 / -5.74 / +5.37 % about tt at ss / ff / ss_fastrc / ff_slowrc.
- Cause: V_ref was vlo, 2/7 of vdd, so I_u·R1 took the whole supply step of the corner; and the pump's reference
  mirror, at 0.10 V across its devices, gained 5.7 to 7.8 % at ss and ss_fastrc.
- Fix, on the branch: V_ref from the gate difference of an sram diode and an slvt follower on an amplifier of its
  own, R_ref re-set for tt's I_u, the ring's amplifier unchanged in level. I_u·R1 then reads -1.99 / +1.92 / -3.63
  / +2.44 %. The model bench's slope reading still puts ss_fastrc 7.2 % low, since the pump loses current at its
  headroom during a pulse. Not landed: the leaf's new devices redraw the seeded offsets of every later instance (at
  tt cp_dump 27.10 mV against 7.39 on the new draws, 25.41 on the old design with the same draws), and the ring ran
  1.0 % faster at ss_fastrc in the model's ring decks (not traced).

## ring_trim: the start-up codes lost lock when the temperature moved (drift bench; three attempts, none kept)
- Run: benches/drift.py at tt, ss and ff (design runs, one a corner, on the bench as first written, on a commit not kept on main): the logic's counting rules
  find the trim and band at -40 and at 125 C, at 0.665 and 0.735 V, and the codes are held at the other temperature.
- What failed: on 6578f41's leaves 26 / 7 / 28 of the 28 held lock points at tt / ss / ff left 0.15-0.55 V. At ff
  and 0.735 V, N = 16 found cold locked at 0.261 V on trim 2, band 0, and the same codes ran 4.318-4.838 GHz hot.
- Cause: the ring's reference is vlo / R_rr, flat with temperature, while the ring on fixed current runs up to 19 %
  faster at 125 C than at -40 C. Two parts were seen at ff, trim 0, band 0: the trim legs' mirror gains about 8 %
  hot (the stage's header and footer run in triode against saturated diodes; 14 fF ideal nodes in place of the
  bank: +7.6 %), and the bank's charge a cycle falls about 7 % more (+14.4 % in all). The rise is largest where the
  ring is most starved (low codes, the fast corner) and under 3 % at ss on high codes. One band spans about 12 % of
  its frequency over the control range, and the search may leave the lock point anywhere in 0.20-0.50 V.
- Attempt 1: a Vgs/R cell in ring_trim sinking beside the bias's current from the legs' diode (Vgs of sixteen slvt
  fins at 1 uA a fin, 60 % of the reference). The drift fell to -5 to +6 % over codes 0-4 and bands 0, 4 and 7, but
  the cell's follower sat under the diode with 17-30 mV across it at ss, 0.665 V, -40 C, so the current followed
  the supply there.
- Attempt 2: a loop sets the legs' gate so that a reference leg drives Vgs(Ngr) across Rg (eight slvt fins at 4 uA
  a fin, Rg 2.45 kohm); the bias's current only starts it. The drift bench met temp_drift at tt / ss / ff with the
  nearest held lock point 63.6 / 31.1 / 69.5 mV inside the range, and the supply moves too. But Ngr's Vgs runs
  about 16 % less current at ff than at ss at equal R, so with R's spread the crossed corners became the trim's
  ends: bands at ss_fastrc on code 000 at +4.04 % (trim_residue's limit is 4) and ff_slowrc on 111 at -2.53 %.
- Attempt 3: a MOS resistor (sram, gate on vdd) in series with Rg, a fifth to a third of the loop's resistance:
  larger at the slow corner, it brings the corners' codes together, but it adds a temperature share that is the
  same at every corner (-10.8 to -12.4 % of current over the range), while the ring asks about -13 % at ff and less
  at ss. Each variant missed a row that holds on main (drift and bands design runs, the bands bench with seeds 1-4
  at ss_fastrc and ff_slowrc): Rg 2.42 kohm with a 12 uA start, temp_drift 0 / 1 / 0 at tt / ss / ff, but the ring
  stayed static after a supply ramp in all eight bands at ff_slowrc (start_failures 8), since the loop waited on
  the bias's own slow rise; with a 50 uA start, 0 / 1 / 2 and trim_residue 4.04 % at ff_slowrc; Rg 2.35 kohm with a
  50 uA start, 0 / 0 / 1 and trim_residue 4.04 % at ss_fastrc; Ngr at 5.75 uA a fin, 0 / 1 / 0 (its bands run
  with seeds did not finish).
- Fix: none on main. In the three attempts, a reference that cancelled the ring's drift at every corner moved the
  trim's centre across corners by more than the 3-bit trim's spare range; a fix needs the trim's range and the
  reference's temperature share set together (design review C3). The drift bench stays, as the row temp_drift at ff
  and `make drift` at tt, ss and ff, which also runs each lost lock again in steps to find how far the temperature may
  move: every N keeps its lock for a move of 40 / 60 / 40 C from the search at tt / ss / ff, and of 35 / 17.5 / 35 mV
  of supply (`make drift` on f0a9982, doc/drift.md). The datasheet gives that limit. Kept from this work: the bench
  and its record; the circuits are 6578f41's.

## model bench: phase_margin taken off the list after runs that gave the other set of figures
- Run: the clean-clone run of f0a9982 ended SIGNOFF FAIL. phase_margin read 49.740 deg at ff_slowrc (seed 2, N = 14,
  12.357 MHz) and was not on the pending list.
- Cause: the model bench gives one of two sets of figures from run to run with the same files. Two clean-clone runs
  on 25 and 26 Dec 2026, of commits not kept on main, gave the set in which the margin is met (50.119 deg), and the
  row was taken off the list after them. Every other bench gave equal figures in both sets. The runs of 4ed3ea0,
  09211e2, f0a9982 and fe3bacc gave the set with 49.740 deg. A design run of the model bench at ff_slowrc on this
  machine, which ran at the lowest priority beside CI and was stopped by its 110 minutes, printed its first 55 lines
  (trim, tuning curves, pump currents, the pump sweeps of nominal and seeds 1-4, port) as in the run of f0a9982.
- Fix: the row is back on the list (fe3bacc), and the run of fe3bacc ended SIGNOFF OPEN. The cause of the two sets is
  not traced. A list that fits one set fails CI on a machine that gives the other, since a pending row under which
  nothing fails is itself a failure.
