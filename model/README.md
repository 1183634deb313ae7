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
