"""Known answers for the measurements and the stimulus of the whole-loop d_cosim bench."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_cosim as lc  # noqa: E402
import loop_measure as lm  # noqa: E402

T = 4e-9


# REGISTER WRITES

def test_register_writes_set_both_overrides_and_the_pump():
    assert lc.register_writes(5, 2, 6) == [(0, 0x13), (3, 6), (2, 0xC0 | 5 << 3 | 2)]
    assert lc.register_writes(2, 5, 6)[2] == (2, 0xC0 | 2 << 3 | 5)
    assert lc.register_writes(0, 0, 1, shaped=False)[0] == (0, 0x11)


def test_register_writes_refuse_a_code_out_of_range():
    with pytest.raises(lc.CosimError):
        lc.register_writes(8, 0, 6)
    with pytest.raises(lc.CosimError):
        lc.register_writes(0, -1, 6)


def test_write_sources_hold_each_word_across_its_edge():
    vdd = 0.7
    lines = lc.write_sources([(2, 0xA5)], vdd)

    def level(name, t):
        line = next(x for x in lines if x.startswith(f"V{name} "))
        pts = [float(v) for v in re.search(r"PWL\((.*)\)", line).group(1).split()]
        return np.interp(t, pts[0::2], pts[1::2])

    at = lc.T_FAST + lc.WRITE_EDGES[0] * lc.FAST
    assert level("cfg_we", at) == pytest.approx(vdd)
    assert level("cfg_addr1", at) == pytest.approx(vdd) and level("cfg_addr0", at) == 0
    word = sum(int(level(f"cfg_wdata{k}", at) > vdd / 2) << k for k in range(8))
    assert word == 0xA5
    assert level("cfg_we", at + lc.FAST) == 0 and level("cfg_we", at - lc.FAST) == 0


# WRAPPER PORTS

def test_wrapper_ports_of_the_product_wrapper():
    din, dout = lc.wrapper_ports(lc.WRAPPER.read_text())
    assert len(din) == 26 and len(dout) == 32
    assert din[:3] == ["clk_ref", "rst_n", "cfg_we"] and din[-4:] == ["inwin", "side", "ref_ok", "ack"]
    assert din[13] == "fc_q8" and din[21] == "fc_q0"
    assert dout[0] == "bias_en" and dout[-3:] == ["lock", "ref_lost", "fail"]
    assert dout[5:12] == [f"band_en{k}" for k in range(6, -1, -1)]
    assert dout[13:16] == ["trim2", "trim1", "trim0"]


SMALL = """module w (input logic [2:0] din, output logic [1:0] dout);
  c u (.a (din[2]), .b (din[1:0]), .y (dout[1]), .z (dout[0]));
endmodule"""


def test_wrapper_ports_of_a_small_wrapper():
    assert lc.wrapper_ports(SMALL) == (["a", "b1", "b0"], ["y", "z"])


def test_wrapper_ports_refuse_a_garbled_wrapper():
    with pytest.raises(lc.CosimError):
        lc.wrapper_ports(SMALL.replace(".z (dout[0])", ".z ()"))
    with pytest.raises(lc.CosimError):
        lc.wrapper_ports(SMALL.replace(".z (dout[0])", ".z (dout[1])"))
    with pytest.raises(lc.CosimError):
        lc.wrapper_ports(SMALL.replace(".a (din[2])", ".a (din[3])"))
    with pytest.raises(lc.CosimError):
        lc.wrapper_ports("module w; endmodule")


def test_analog_pins():
    assert lc.analog_pin("band_en0") == "en1" and lc.analog_pin("band_en6") == "en7"
    assert lc.analog_pin("fc_q8") == "q8" and lc.analog_pin("fc_q0") == "q0"
    assert lc.analog_pin("cp_en") == "cp_en"


# TIMELINE

def test_clock_hand_over_falls_with_both_clocks_low():
    td, t_switch = lc.timeline()
    last_fall = lc.T_FAST + (lc.FAST_EDGES - 1) * lc.FAST + lc.FAST / 2
    assert t_switch > last_fall
    phase = (t_switch - td) % T
    assert lc.EDGE < phase < T / 2 - lc.EDGE    # the reference source starts high and falls at td


# MEASUREMENTS

def test_first_rise_known_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 4e-9), 0.7, 0.0) + np.where(t > 6e-9, 0.7, 0.0)
    assert lc.first_rise(t, v, 0.35, 0.0) == pytest.approx(2e-9, abs=11e-12)
    assert lc.first_rise(t, v, 0.35, 3e-9) == pytest.approx(6e-9, abs=11e-12)
    with pytest.raises(lm.MeasureError):
        lc.first_rise(t, v, 0.35, 7e-9)


def _lock_case(tail_values):
    ref = 10e-9 + T * np.arange(12)
    err = np.array([300, 200, 100, 50, 20, 10] + tail_values + [90]) * 1e-12
    return ref, err


def test_lock_figures_known_answer():
    ref, err = _lock_case([-3, 7, 2, -5, 1])
    t_close, t_flag = 9e-9, ref[5] + 1e-9
    lock_time, lock_error, first = lc.lock_figures(ref, err, t_close, t_flag, 5)
    assert lock_time == pytest.approx(t_flag - t_close)
    assert first == 6
    assert lock_error == pytest.approx(7e-12)


def test_lock_figures_worst_in_both_orders():
    for tail, worst in (([-9, 4, 1, 2, 3], 9), ([3, 2, 1, 4, -9], 9), ([1, 8, 2, -3, 0], 8)):
        ref, err = _lock_case(tail)
        assert lc.lock_figures(ref, err, 9e-9, ref[5] + 1e-9, 5)[1] == pytest.approx(worst * 1e-12)


def test_lock_figures_refuse_short_or_garbled_input():
    ref, err = _lock_case([1, 2, 3, 4, 5])
    with pytest.raises(lm.MeasureError):
        lc.lock_figures(ref, err, 9e-9, ref[5] + 1e-9, 7)          # too few cycles after the flag
    with pytest.raises(lm.MeasureError):
        lc.lock_figures(ref, err[:-1], 9e-9, ref[5] + 1e-9, 5)     # errors and edges do not pair
    with pytest.raises(lm.MeasureError):
        lc.lock_figures(ref, err, 20e-9, 15e-9, 5)                 # flag before the close
    with pytest.raises(lm.MeasureError):
        lc.lock_figures(ref[::-1], err, 9e-9, ref[5] + 1e-9, 5)    # edges out of order


def test_progress_lines():
    line = "PROGRESS t 4.9e-08 vctrl 4.41e-01 lock 0.0e+00 fail 0.0e+00"
    msg = lc.progress_line(line, 9e-9)
    assert msg.startswith("cycle   10.0 after close") and "0.4410 V" in msg and "not yet" in msg
    assert "seen" in lc.progress_line(line.replace("lock 0.0e+00", "lock 7.0e-01"), 9e-9)
    assert "FAIL" in lc.progress_line(line.replace("fail 0.0e+00", "fail 7.0e-01"), 9e-9)
    assert lc.progress_line("PROGRESS t x vctrl", 9e-9) is None
    assert lc.progress_line("Reference value :  1.0e-08", 9e-9) is None


# LOCK WINDOW TRACE

def test_sampled_bits_take_the_level_before_each_edge():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where((t % 4e-9) < 2e-9, 0.7, 0.0)              # high in the first half of each 4 ns
    edges = np.array([1e-9, 2e-9, 4e-9, 7e-9])
    assert list(lc.sampled_bits(t, v, edges, 0.7)) == [1, 1, 0, 0]
    assert list(lc.sampled_bits(t, 0.7 - v, edges, 0.7)) == [0, 0, 1, 1]
    with pytest.raises(lm.MeasureError):
        lc.sampled_bits(t, np.full_like(t, 0.35), edges, 0.7)  # undecided level
    with pytest.raises(lm.MeasureError):
        lc.sampled_bits(t, v, edges[::-1], 0.7)                # edges out of order


def test_synchronised_delays_by_two_edges_from_reset():
    assert list(lc.synchronised([1, 0, 1, 1, 0])) == [0, 0, 1, 0, 1]
    assert list(lc.synchronised([1, 0, 1, 1, 0], stages=1)) == [0, 1, 0, 1, 1]
    assert list(lc.synchronised([1])) == [0]


def test_in_window_runs_count_and_restart():
    assert list(lc.in_window_runs([1, 1, 0, 1, 1, 1])) == [1, 2, 0, 1, 2, 3]
    runs = lc.in_window_runs([1] * 70)
    assert int(np.argmax(runs >= lc.LOCK_COUNT)) == lc.LOCK_COUNT - 1
    with pytest.raises(lm.MeasureError):
        lc.in_window_runs([1, 2, 1])


VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! d_inwin $end
$var wire 1 " q_lock $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000
1!
#2500
1"
0!
#4000
x!
"""


def test_vcd_signals_known_changes():
    sig = lc.vcd_signals(VCD)
    times, levels = sig["d_inwin"]
    assert list(times) == pytest.approx([0, 1e-9, 2.5e-9, 4e-9])
    assert list(levels) == [0, 1, 0, -1]
    assert list(lc.vcd_levels(sig["d_inwin"], [0.5e-9, 1e-9, 1.1e-9, 3e-9, 5e-9])) == [0, 0, 1, 0, -1]
    assert list(lc.vcd_levels(sig["q_lock"], [2.4e-9, 2.6e-9])) == [0, 1]
    ns = lc.vcd_signals(VCD.replace("1 ps", "1 ns"))
    assert ns["d_inwin"][0][1] == pytest.approx(1e-6)


def test_vcd_signals_refuse_garbled_text():
    with pytest.raises(lm.MeasureError):
        lc.vcd_signals(VCD.replace("$timescale 1 ps $end\n", ""))
    with pytest.raises(lm.MeasureError):
        lc.vcd_signals(VCD.replace("#2500\n", "#2500\n7!\n"))
    with pytest.raises(lm.MeasureError):
        lc.vcd_signals(VCD.split("$enddefinitions")[0])
