# PLEAT loop model

The loop model is fitted at each corner by the `model` bench (`benches/model.py`), which measures the blocks on
transistors through the corner's header and the leaf netlists:

- the ring trim by the sequencer's counting rule, then every band's tuning curve after trim (shaped at 0.20, 0.275,
  0.35, 0.425 and 0.50 V; fallback at 0.20, 0.35 and 0.50 V);
- the pump's up and down currents at every code against the pump-node voltage (cp and bias, DC sweep), each side
  scaled to its own charge per ps of skew beyond 40 ps in a settled charge-per-cycle sweep of PFD, pump and bias at
  N = 16's lock voltage (the cp_pulse sweep: -150 to +150 ps, 5 ps steps within 40 ps of zero); what the sweep gives
  beyond the two straight sides is kept as the pump's extra charge against skew;
- the same sweep within 15 ps of zero for seeds 1 to 4, for each seed's slope at its own offset;
- the bank's capacitance on vctrl at 0.35 V for every band in shaped mode and bands 0 and 7 in fallback,
  averaged over the ring's swing;
- the transistor divider's latency, from the clock edge before each fb edge to it (N = 16 at 4.0 GHz);
- the filter's R1, C1, C2, R3 and C3 as the lf leaf gives them at the corner, wiring included;
- the pump's output noise with both sides on (cp and bias, `.noise`), and the ring's impulse sensitivity and
  device noise at N = 16's lock point, for the jitter estimate.

From these it takes the lock point of every N = 10 to 16 (the band the search rule chooses, and the vctrl where
f = N × 250 MHz) and prints the bandwidth and phase margin there, in both modes, with the pump's small-signal slope
at its own offset as the loop gain: nominal, and each seed with its slope against nominal's. The rows take the worst
of nominal and seeds. It then runs the fitted model alone with a 2 ps reference step at every N, inside the pump's
steep region near zero, and holds its closed-loop -3 dB frequency to within 10 % of the loop equations'. Last, it closes the logic (`rtl/pleat_ctrl.sv`) around the model in Verilator: a cold start at every
N with the divider's first release held back by 0, 1, 2 and 3 ns (four phases across a reference period),
and a relock after a 2 us loss of reference at N = 10 and 16. The cold-start figure is the worst of these runs;
any run that ends without a lock flag, fails a check or starts a second search leaves the bench without it.

## Tuning runs

Each band is one transient with vctrl stepped through its levels. A level is held for one cycle to settle and
three to measure, and the first level for three more after the start from the latched state, all counted at 0.88
of the band's expected frequency. The runs take 50 trap steps a cycle (5 ps at most). At that step the ring runs
about 0.1 % slow of the project's 2 ps step, an error that goes with (f·h)², so the bench runs band 4 at vmid on
trim code 4 at both steps and takes every coarse run to the 2 ps step by that one constant. The trim rule then
runs on those corrected counts.

## Files

| file | contents |
|---|---|
| `loop_equations.py` | filter impedance, open-loop gain with the PFD's sampling delay exp(-s Tref/2) and the divider's latency, unity-gain bandwidth, phase margin, closed-loop -3 dB frequency |
| `fit.py` | tuning-curve fit (quadratic through the nearest three points), lock voltage, trim step, the parameter file |
| `pleat_analog_model.sv` | real-number model of the analog side on exactly the logic's analog ports |
| `pleat_model_top.sv` | `pleat_ctrl` closed around the model, and the checks that need both |
| `tb/tb_loop.sv` | loop close with a start phase error, and an optional reference phase step |
| `tb/tb_cold.sv` | cold start from reset at one N (`+start_ps` holds the divider's first release back), then relock after a 2 us loss of reference unless `+relock=0`, with the logic |
| `sim.py`, `step.py` | builds and runs the testbench in Icarus or Verilator; `step.py PARAMS N START_PS` prints the error at every reference cycle and the cycle at which 64 consecutive in-window cycles completed |
| `jitter.py` | jitter estimate from the noise sources shaped by the loop |
| `params_tt.svh` | the parameter file written by the model bench at tt, used by the `modelsim` bench |
| `bank_procedure.py` | the band bank's target table by the four-step procedure, from the step-0 table of `benches/bank_table.py` |

## The real-number model

The model is event driven with a 5 ps filter step (`timescale 1ps/1fs`):

- The VCO toggles every half period, taken from the band's table at the vctrl of that moment and scaled by the trim
  step for codes other than the fitted one.
- The tri-state PFD sets up on a reference edge and down on a fb edge, and resets both a fixed time after both are
  set. The pump's charge is counted between these events as the fitted up or down current at the pump node's
  voltage times the time each side is on. At the end of each reset the extra charge at that comparison's skew is
  added (a table against skew, held as an equivalent time at the mean of the two sides' currents). The charge
  enters the filter as its mean current over the step.
- The filter's three node equations (C1, the pump node and vctrl with the port) are stepped by Heun's method. The
  preset drives the pump node through a fixed resistance.
- The divider counts N = 2P + S VCO cycles a fb period, loads P and S at its terminal count and gives its fb edge
  the measured latency after the VCO edge. While it is held in reset the prescaler output runs at VCO/2 into the
  frequency counter.
- lockwin latches `inwin` (|error| below 80 ps) and `side` at the end of each reset. refmon drops `ref_ok` 1.3 Tref
  after the last reference edge and holds the PFD reset. The bypass mux stops the active side low and starts the
  other after two of its own falling edges; `ack` is the enable of the side `bp_sel` asks for.

The model's own assertion flags any change of band, trim, mode, preset or P/S while the output is on the PLL.
`pleat_checks` in `pleat_model_top.sv` adds the checks that need the logic: no lock flag over out-of-window cycles,
vctrl inside 0.20 to 0.50 V while locked, and clk_out never faster than the requested frequency after an ndiv write.

## Parameter file

The bench writes `pleat_model_params.svh` into its run folder: SystemVerilog assignment statements, included inside
the model's initial block at compile time. Tables are on a 41-point grid from 0.10 to 0.60 V. Values not measured by
the bench are stated in it: the PFD reset time (60 ps), the window (80 ps) and the preset driver (a 50 ohm source).

## Known approximations

- The -3 dB frequency the model's phase step is held to is that of the loop equations without the sampling delay
  (with the divider's latency).
  The model delivers its charge at the PFD's edges and R1-C2 (3.3 ns) spreads it over about a reference period, so
  the sampled loop's closed-loop gain follows G(s) itself. The phase margin rows keep exp(-s Tref/2) as margin.
- The port capacitance is taken at 0.35 V for every lock voltage.
- The pump is fitted at one code and voltage (code 6 at N = 16's lock point). Other codes and voltages follow the
  DC sweep's shape for each side, and the extra charge follows the mean of the two sides' currents. The loop
  equations take the model's own slope at its own offset at each lock point, so the two agree near lock.
- Seeds enter only the bandwidth and margin rows, through their slope at their own offset; the SystemVerilog model
  runs the nominal fit.
- The jitter estimate holds the ring (its sensitivity to charge at one node from kicks in one transient, and the
  node's noise current from `.noise` at eight bias points of the cycle, counted for all eight nodes), the pump and
  bias, the filter resistors and the stated reference floor (-150 dBc/Hz at 250 MHz). The divider and the PFD are
  not in it.

## Band bank sizing

The bank is sized by the four-step procedure of *A 90nm, Low Power VCO with Reduced KVCO and Sub-band Spacing
Variation*, section IV-A, in its ring form (`bank_procedure.py`). A ring has no L, so the C(f) of the paper's
equations (4) and (7) is read from the ring itself. Step 0 (`make bank-table`, `benches/bank_table.py`) runs the four
ring_stage leaves with ring_trim at trim 100, ring_buf and its 3 fF clock loads, and the base cell on every node with
its plate on vctrl, and adds an ideal C from every node to vss. C runs from 0 to the value that brings the ring under
2.3 GHz at 0.50 V in ten steps. Each run steps vctrl through 0.20, 0.35 and 0.50 V with the bands bench's cycle
counts. Between table points the period is taken as straight in C, which is exact for f = k / (C0 + C).

We hold every band to the same gain at tt. The plan's design centre puts band 0's top at 4.25 GHz at 0.55 V and band
7's bottom at 2.325 GHz at 0.15 V. With one gain K in every band, straight over the control range, the accept points
see

- f_max,0 = 4.25 GHz - K · 0.05 V and f_min,7 = 2.325 GHz + K · 0.05 V,
- span = K · 0.30 V, with 7 f_res + span = f_max,0 - f_min,7 and f_res = span · (1 - overlap),

so span = 1.925 GHz / (7 (1 - overlap) + 4/3). The overlap is the one free choice. At 34 % (the row asks 30 %) the
span is 323.3 MHz, K is 1.078 GHz/V and f_res is 213.4 MHz. Band 0 then tops out at 4.1961 GHz at 0.50 V and band 7
bottoms out at 2.3789 GHz at 0.20 V, 4.9 % above 4.0 GHz and 4.8 % below 2.5 GHz, which leaves room for the ±4 % trim
residue.

From band 0's top, for n = 1 to 7:

- f_max,n = f_max,n-1 - f_res and C_min,n = C(f_max,n) at 0.50 V,
- f_min,n = f_max,n - span and C_max,n = C(f_min,n) at 0.20 V,
- branch n adds dC_min,n = C_min,n - C_min,n-1 at 0.50 V and dC_max,n = C_max,n - C_max,n-1 at 0.20 V.

Band 0's own row is the C that the ring must carry beyond the base cell in band 0, that is the seven out cells and
any fixed C on the base. A branch's dC is what switching it in adds, in less out. Given one-cell figures (per-fin C
on the gate net at 0.20 and 0.50 V, from `build/bank_cell/<corner>/cell_cv.json` or `--per-fin`), each dC pair is
solved for varactor pairs (slvt and sram fins alike) and fixed fins through Cc in series with the gate net, with Cc
taken from bank_cell.sch. Where the file has no out figures, an out cell is taken as adding nothing.

The target assumes that trim 100 is the design centre. A bank built to it puts band 4 at about 3.181 GHz at vmid,
against the 3.099 GHz that the trim rule aims at today (`benches/lib/vco_tune.py`), so the trim target moves with the
rebuilt bank.

<!-- begin: model/bank_procedure.py -->
Generated by model/bank_procedure.py from the step-0 table of bench bank_table, corner tt, commit da82a7c, trim 100.

Target: span 323.3 MHz (KVCO 1.078 GHz/V over 0.2-0.5 V), f_res 213.4 MHz, overlap 34.0 %, band 0 top 4.1961 GHz at 0.5 V, band 7 bottom 2.3789 GHz at 0.2 V.

| band | f_max GHz | f_min GHz | C_min fF | C_max fF | dC_min fF | dC_max fF | dC_max/dC_min |
|---|---|---|---|---|---|---|---|
| 0 | 4.1961 | 3.8728 | 6.987 | 6.722 | 6.987 | 6.722 | 0.962 |
| 1 | 3.9827 | 3.6594 | 7.882 | 7.773 | 0.895 | 1.051 | 1.174 |
| 2 | 3.7693 | 3.4459 | 8.877 | 8.952 | 0.995 | 1.180 | 1.185 |
| 3 | 3.5559 | 3.2325 | 9.991 | 10.284 | 1.114 | 1.332 | 1.196 |
| 4 | 3.3425 | 3.0191 | 11.246 | 11.802 | 1.256 | 1.517 | 1.209 |
| 5 | 3.1291 | 2.8057 | 12.671 | 13.556 | 1.425 | 1.754 | 1.231 |
| 6 | 2.9156 | 2.5923 | 14.302 | 15.584 | 1.631 | 2.028 | 1.244 |
| 7 | 2.7022 | 2.3789 | 16.166 | 17.960 | 1.864 | 2.376 | 1.275 |

Today's bank at the same trim and run lengths, read in the step-0 table, beside the target and the first pass's units (a / b: today / target):

| band | pairs | fixed | f 0.20-0.50 V GHz | span MHz | dC_min fF | dC_max fF | dC_max/dC_min | tuning a pair aF | first pass dC_min / dC_max fF |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 43 | 69 | 4.1962-4.6257 | 429.5 | 5.430 / 6.987 | 5.332 / 6.722 | 0.982 / 0.962 | - | - |
| 1 | 4 | 26 | 3.9351-4.3529 | 417.8 | 0.953 / 0.895 | 1.105 / 1.051 | 1.159 / 1.174 | 37.9 | 0.898 / 1.058 |
| 2 | 6 | 26 | 3.6817-4.1004 | 418.7 | 0.994 / 0.995 | 1.220 / 1.180 | 1.228 / 1.185 | 37.8 | 0.970 / 1.210 |
| 3 | 6 | 29 | 3.4395-3.8525 | 413.0 | 1.099 / 1.114 | 1.333 / 1.332 | 1.213 / 1.196 | 39.1 | 1.057 / 1.297 |
| 4 | 6 | 32 | 3.2090-3.6113 | 402.3 | 1.213 / 1.256 | 1.452 / 1.517 | 1.196 / 1.209 | 39.7 | 1.144 / 1.384 |
| 5 | 6 | 33 | 3.0009-3.3901 | 389.2 | 1.263 / 1.425 | 1.500 / 1.754 | 1.187 / 1.231 | 39.4 | 1.173 / 1.413 |
| 6 | 7 | 36 | 2.7975-3.1758 | 378.3 | 1.391 / 1.631 | 1.687 / 2.028 | 1.213 / 1.244 | 42.3 | 1.296 / 1.576 |
| 7 | 8 | 40 | 2.5993-2.9647 | 365.4 | 1.563 / 1.864 | 1.884 / 2.376 | 1.205 / 1.275 | 40.1 | 1.448 / 1.768 |

Fins not derived: no per-fin file (build/bank_cell/tt/cell_cv.json).
<!-- end: model/bank_procedure.py -->

Today's bank does not follow this table. Its spans taper from 430 to 365 MHz and every branch switches in with
about the same dC_max/dC_min (1.16 to 1.23), where equal gain asks for a ratio that rises from 1.17 to 1.28 and for
0.51 fF of tuning C in branch 7 against today's 0.32. Band 0's row asks for less C at 0.20 V than at 0.50 V, which
means the base cell alone tunes more than 323 MHz at band 0's load. The base must therefore be re-sized first and
step 0 run again on it before the branches are sized (doc/failures.md).
