# PLEAT control logic

The logic runs on one clock, the 250 MHz reference `clk_ref`, with an asynchronous active-low reset. It brings the
PLL up from reset, trims the ring, finds its band by counting, closes the loop, watches lock and the reference, and
holds the register block. Every input from the analog side passes a two-flop synchroniser. `ref_ok` also clears
its own synchroniser asynchronously, so `ref_lost`, `lock` and `cp_en` follow a lost reference without a clock edge.

| file | contents |
|---|---|
| `pleat_ctrl.sv` | top: sequencer, count engine, lock and loss-of-lock detection, reference-loss hold, mux tracking |
| `pleat_regs.sv` | the four 8-bit registers |
| `pleat_sync.sv` | two-flop synchroniser |
| `pleat_ctrl_cosim.sv` | wrapper for ngspice d_cosim: one input vector, one output vector, with a timescale |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref, rst_n | in | 1 | reference clock; asynchronous active-low reset |
| cfg_we | in | 1 | register write strobe, sampled on the rising edge of clk_ref |
| cfg_addr | in | 2 | 0 ctrl, 1 ndiv, 2 band/trim, 3 pump/status |
| cfg_wdata, cfg_rdata | in, out | 8 | register data (read is combinational from cfg_addr) |
| fc_q | in | 9 | fcount: VCO/2 counted over the 32-cycle gate, read after the gate closes |
| inwin, side | in | 1 | lockwin: phase error inside the window; side 1 when the reference leads |
| ref_ok | in | 1 | refmon: low 1.3 Tref after the last reference edge |
| ack | in | 1 | bypass_mux: high when the switch asked for by bp_sel is done, low for at least 1.5 reference periods on a switch |
| bias_en, cp_en, preset_en | out | 1 | bias on; pump on (loop closed); preset holds vcp |
| preset_sel | out | 2 | 00 vmid, 01 vlo (0.20 V), 10 vhi (0.50 V) |
| band_en | out | 7 | en7..en1, thermometer: branch k is in when band >= k (band 0 fastest) |
| shaped | out | 1 | 1 shaped mode, 0 fallback |
| trim | out | 3 | ring bias trim, a higher code runs faster |
| pump | out | 3 | Icp = I_u (10 + pump), pump = N - 10 unless overridden |
| p, s | out | 4, 1 | divider N = 2P + S |
| div_rst | out | 1 | divider held in reset (the prescaler then feeds fcount) |
| fc_gate, fc_clr | out | 1 | fcount gate and clear |
| bp_sel, bp_rst_n | out | 1 | output mux: 1 PLL, 0 reference; mux reset (also held low after a switch that was not acknowledged) |
| lock, ref_lost, fail | out | 1 | status pins |

The cosim wrapper packs the inputs MSB first as `clk_ref rst_n cfg_we cfg_addr cfg_wdata fc_q inwin side ref_ok ack`
(26 bits) and the outputs as `bias_en cp_en preset_en preset_sel band_en shaped trim pump p s div_rst fc_gate fc_clr
bp_sel bp_rst_n lock ref_lost fail` (32 bits). The register read-back is left out of it because ngspice's Verilator
shim tests each output bit with an int mask, which reads the wrong bits above bit 31 of a wider port. Note also that
`ngspice vlnggen` names its library after an argument ending in `.v`, so with these `.sv` sources it writes `.so`,
which must be renamed.

## Registers

| addr | name | bit | write | read | reset |
|---|---|---|---|---|---|
| 0 | ctrl | 0 | enable | enable | 1 |
| | | 1 | shaped (1) or fallback (0) | shaped | 1 |
| | | 2 | bypass: output held on the reference | bypass | 0 |
| | | 3 | restart (self-clearing) | 0 | 0 |
| | | 4 | pump override enable | pump override enable | 0 |
| | | 5 | reserved, must be 0 | 0 | |
| | | 6 | reserved, must be 0 | side (synchronised) | |
| | | 7 | reserved, must be 0 | inwin (synchronised) | |
| 1 | ndiv | 4:0 | N, 10 to 16 | N | 16 |
| | | 7:5 | part of N (the whole byte must be 10 to 16) | pump code in use | |
| 2 | band/trim | 2:0 | band override value | band in use | 0 |
| | | 5:3 | trim override value | trim in use | 0 |
| | | 6 | trim override enable | trim override enable | 0 |
| | | 7 | band override enable | band override enable | 0 |
| 3 | pump/status | 2:0 | pump override value | lock, fail, ref_lost | 0 |
| | | 3 | reserved, must be 0 | error (refused write, or a mux switch not acknowledged) | 0 |
| | | 6:4 | reserved, must be 0 | state (bits 2:0) | |
| | | 7 | 1 clears the error bit | state (bit 3) | |

A refused write leaves the register as it was and sets the error bit. Writes are refused when ndiv is outside 10 to
16, or when a reserved bit of ctrl or pump/status is set. A write that changes N, the mode, an override enable or an
override value in use restarts the search, as does the restart bit. This holds for the pump too, although the pump
current moves no frequency: a new pump code changes the loop gain by up to 16:10 and its switches kick the pump's
bias lines, so it is loaded in PARK with the other codes while the output is on the reference. A pump value written
while the override is off is only stored.

## Sequencer

| state | code | what happens |
|---|---|---|
| IDLE | 0 | enable low: bias off, mux in reset, divider in reset |
| BIAS | 1 | bias settles for 64 cycles |
| PARK | 2 | output moved to the reference, waiting for the mux; N, mode and the pump code are loaded on leaving |
| TRIM | 3 | band 4 at vmid, binary search over the 3 trim bits against 198 counts, then the nearer of the last two codes |
| BAND | 4 | binary search at vmid against N x 16 counts, then the nearer of the two bracketing bands |
| ACCEPT | 5 | counts at 0.20 and 0.50 V must bracket the target, else one band is stepped |
| CHARGE | 6 | preset back at vmid for 76 cycles so that C1 is charged there (three R1 C1 time constants) |
| CLOSE | 7 | preset off, pump on, divider released; waits for 64 consecutive in-window cycles |
| LOCK | 8 | lock high, output on the PLL |
| HOLD | 9 | reference lost after a lock: codes kept, pump off and divider held |
| WAIT | 10 | reference lost before the first lock: pump off, divider held; the search restarts at trim on its return |
| FAIL | 11 | flagged failure: no lock, output on the reference, preset at vmid |

Each count takes 44 cycles: fcount is cleared in the first 4 of 8 settling cycles, the gate is open for 32, and the
count is read 4 cycles after the gate closes, behind the synchroniser. A count target of N x 16 is the prescaler's
VCO/2 over 32 reference cycles at the exact frequency. Counts already taken are kept in an eight-entry table, so the
trim search needs 3 or 4 counts and the band search 3 or 4 more before the two accept counts. A cold start takes
640 to 740 cycles (2.6 to 3.0 us) in the testbench.

The output is moved to the reference before any change of band, trim, pump code, preset, P/S or mode. The codes move
only in PARK, after the mux has acknowledged, and during the searches that follow it, while the output stays on the
reference. The output returns to the PLL at lock. The mux tracker never moves `bp_sel` while a switch is pending.
A switch is done when `ack` has been seen low and then high again. The mux stops the old side and starts the new one
on two falling edges of each clock, so `ack` stays low for at least 1.5 reference periods and the synchroniser always
sees it. Out of the mux reset no switch is pending, and `ack` high is enough.

A switch whose `ack` has not fallen 16 cycles after the request means a mux that did not switch. The tracker then
holds the mux in reset (`bp_rst_n` low), which puts the output on the reference, and keeps the error bit set. The
sequencer goes on as it would in bypass: the searches run, and lock is flagged when the loop locks, with the output
left on the reference. The fault holds until `enable` is cleared. An `ack` that falls and never rises again is a
slow mux, and the tracker waits for it.

Band search ends in FAIL only on reach: when band 7 at 0.20 V is still above the target, when band 0 at 0.50 V is
still below it, or when the accept step would turn back on itself (a gap between two bands).

### Lock and its loss
- Lock is 64 consecutive in-window cycles in CLOSE.
- In LOCK, 4 out-of-window cycles within any 16 clear lock and return to CLOSE. The output stays on the PLL there,
  since no code changes.
- 512 cycles in CLOSE without lock re-run the search from trim (or from the band search when trim is overridden).
  A second time-out before a lock ends in FAIL.
- `side` is only read back. A run of same-side cycles never starts a search, because a healthy pull-in from 0.1 V
  off holds 40 to 60 of them.

### Loss of the reference
- `ref_lost` rises, and `lock` and `cp_en` fall, as `ref_ok` falls. The divider is held in reset at the same time.
- After a lock, the codes are kept and the output stays on the PLL. The pump is turned off and the divider is held
  for the whole loss. On the return both are released on the third reference edge, together, so the pump is never on
  while the divider is held, and the 64-count runs again. Note that the detector's up side is set by the first
  edges back and held until the first fb, so the first cycle after the release still pumps for about a period, as
  at the first close.
- Before the first lock the search restarts at trim on the return, and any count that the loss interrupted is
  discarded. A loss during the bias settle restarts the settle.
- Note that `ref_lost` reads 1 during reset and for two reference edges after it, until the reference has been seen.

Disabling (`enable` low) puts the mux in reset at once, without parking it first.

## Verification

`python3 benches/logic.py` lints the RTL with `verilator --lint-only -Wall` (pleat_ctrl and the cosim wrapper as
tops), synthesises it with Yosys (`read_slang`, `synth -top pleat_ctrl`, no latch allowed), and runs the
self-checking testbench `benches/logic/tb_logic.sv` in Icarus. The testbench closes its loops around
`benches/logic/pleat_analog_beh.sv`, a behavioural analog side with the same ports as the logic's analog side. That
model runs the ring from a band map (`tests/cases/logic_band_map.csv`, today's VCO at tt), counts it with a random
gate phase, settles the loop after close, and models refmon and the mux. It also flags every code change made while
the output is not parked. The bench prints `failures` (every failed check, and any tool that cannot run) and
`cpu_min`. It also builds the cosim wrapper with `ngspice vlnggen`, runs it in d_cosim for 100 ns
(`benches/logic/cosim_smoke.cir`) and compares every output bit with Icarus (`benches/logic/tb_cosim.sv`).

The testbench cases:
- cold start at every N (10 to 16) on the nominal map;
- band maps shifted -4 % to +4 % in 0.5 % steps at every N, with the trim held at 100 (the shift is then the trim
  residue), with the trim searched, and on the plan's straight bands (1.05 GHz/V, 215 MHz apart); each must lock
  with its lock voltage inside 0.23 to 0.47 V;
- a map whose band 7 starts at 2.64 GHz, where N = 10 must end in a flagged FAIL, and N = 11 must lock;
- the ring 25 % slower after the first lock (N = 12 relocks with the codes of a cold start on the slower ring,
  N = 16 ends in FAIL);
- a loss of the reference in every sequencer state, each ending with the codes of an uninterrupted run;
- ndiv, mode, override, restart and bypass writes while locked;
- pump writes while locked: the value alone with the override off (no restart), the override on, a new value with
  the override on, the same value again (no restart), and the override off, each relocking with the pump code
  expected;
- a mux whose `ack` never falls, on the switch to the PLL at lock and on the switch to the reference after a
  restart: the error bit is set and held, the output stays on the reference, and a cold start after `enable` is
  cleared puts it on the PLL;
- a lock whose first in-window cycle comes 430 or 470 cycles after close, and the re-search at exactly 512;
- 3 and 4 out-of-window cycles in 16 while locked, and refused register writes;
- a reset test that fails on any unknown output from 1 ns after time zero, through a reset while locked.

In every case the bench fails a moment at which `cp_en` is high while `div_rst` is, and after a loss of the
reference in LOCK or HOLD it checks that the pump and the divider were released at the same instant.

`tests/test_logic.py` runs the lint, the behaviour cases, and five planted bugs (patches in `tests/cases/`, applied to
a copy of `rtl/`), which the bench must catch: codes moved before the mux parks, lock left high with the reference
gone, the pump left on through HOLD, the pump code loaded at once, and a switch accepted on a timer without its ack.
