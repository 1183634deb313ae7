"""Known answers for the divider bench's counting (benches/divider.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/lib"))
import divider as dv  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 0.7


def ideal_divider(mids, t_rst, ratios, lag=47e-12, first=2):
    """fb rises of a divider that works: the first on clock edge `first` after rst falls, then one every N edges,
    N taken in turn from ratios (a list, or one int for all)."""
    after = [m for m in mids if m > t_rst]
    out, k, i = [], first - 1, 0
    while k < len(after):
        out.append(after[k] + lag)
        n = ratios if isinstance(ratios, int) else ratios[min(i, len(ratios) - 1)]
        k += n
        i += 1
    return out


# ---- CLOCK ----
def test_clock_cycles_and_segments():
    pts, mids, seg_of, tend = dv.clock([(2.5e9, 3), (5e9, 2)], VDD)
    assert len(mids) == 5 and seg_of == [0, 0, 0, 1, 1]
    assert [b - a for a, b in zip(mids, mids[1:])] == pytest.approx([400e-12, 400e-12, 400e-12, 200e-12, 200e-12][:4])
    assert mids[0] == pytest.approx(dv.T_START + dv.TR / 2)
    assert tend == pytest.approx(dv.T_START + 3 * 400e-12 + 2 * 200e-12)
    assert max(v for _, v in pts) == VDD and all(b >= a for (a, _), (b, _) in zip(pts, pts[1:]))


def test_clock_refuses_a_bad_segment():
    with pytest.raises(dv.CountError):
        dv.clock([(0.0, 4)], VDD)
    with pytest.raises(dv.CountError):
        dv.clock([(4e9, -1)], VDD)


# ---- EDGES IN A PERIOD ----
def test_period_counts_of_a_divide_by_16():
    _, mids, _, _ = dv.clock([(4e9, 70)], VDD)
    fb = [mids[k] + 47e-12 for k in (2, 18, 34, 50)]
    assert [c for c, _, _ in dv.period_counts(mids, fb)] == [16, 16, 16]


def test_period_counts_see_a_missing_and_a_doubled_clock():
    _, mids, _, _ = dv.clock([(4e9, 70)], VDD)
    fb = [mids[k] + 47e-12 for k in (2, 18, 34, 50)]
    missing = mids[:20] + mids[21:]
    assert [c for c, _, _ in dv.period_counts(missing, fb)] == [16, 15, 16]
    _, double, _, _ = dv.clock([(8e9, 140)], VDD)
    assert [c for c, _, _ in dv.period_counts(double, fb)] == [32, 32, 32]


def test_period_counts_refuse_garbled_edges():
    _, mids, _, _ = dv.clock([(4e9, 40)], VDD)
    with pytest.raises(dv.CountError):
        dv.period_counts(mids, [mids[20], mids[4]])
    with pytest.raises(dv.CountError):
        dv.period_counts(mids, [mids[4], float("nan")])
    with pytest.raises(dv.CountError):
        dv.period_counts(mids, [mids[4], mids[-1] + 1e-9])
    with pytest.raises(dv.CountError):
        dv.period_counts(list(reversed(mids)), [mids[4], mids[20]])


# ---- RESET ----
def test_reset_counts_divide_by_two():
    _, mids, _, _ = dv.clock([(2.5e9, 12)], VDD)
    t_rst = dv.T_START + 9.5 / 2.5e9
    pout = [mids[k] + 30e-12 for k in (1, 3, 5, 7)]
    assert dv.reset_counts(mids, pout, t_rst) == ([2, 2], 0)


def test_reset_counts_catch_divide_by_three_and_too_few_periods():
    _, mids, _, _ = dv.clock([(2.5e9, 12)], VDD)
    t_rst = dv.T_START + 9.5 / 2.5e9
    counts, bad = dv.reset_counts(mids, [mids[k] for k in (0, 3, 6, 9)], t_rst)
    assert counts == [3, 3] and bad == 2
    counts, bad = dv.reset_counts(mids, [mids[k] for k in (1, 3, 5)], t_rst)
    assert counts == [2] and bad == 1


# ---- SEGMENTS ----
def three_segments(n):
    return [(2.5e9, dv.RST_CYCLES + dv.PERIODS * n + 2), (4.0e9, dv.PERIODS * n), (6.5e9, dv.PERIODS * n + 4)]


@pytest.mark.parametrize("n", range(10, 17))
@pytest.mark.parametrize("corner", sorted(dv.F_OVER))
def test_every_segment_gets_its_periods(n, corner):
    segments = dv.segments_for(n, dv.F_OVER[corner])
    assert [f for f, _ in segments] == [2.5e9, 4.0e9, dv.F_OVER[corner]]
    _, mids, seg_of, _ = dv.clock(segments, VDD)
    t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / 2.5e9
    for lag in (10e-12, 0.9 / dv.F_OVER[corner]):
        by, bad = dv.segment_counts(mids, seg_of, ideal_divider(mids, t_rst, n, lag), t_rst, n)
        assert bad == 0 and [len(by[s]) for s in (0, 1, 2)] == [dv.PERIODS] * 3


def test_segment_counts_with_a_clock_in_three_segments():
    n = 12
    segments = three_segments(n)
    _, mids, seg_of, _ = dv.clock(segments, VDD)
    t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / 2.5e9
    by, bad = dv.segment_counts(mids, seg_of, ideal_divider(mids, t_rst, n), t_rst, n)
    assert bad == 0 and by == {0: [n] * dv.PERIODS, 1: [n] * dv.PERIODS, 2: [n] * dv.PERIODS}


def test_segment_counts_place_a_wrong_period_in_its_segment():
    n = 12
    _, mids, seg_of, _ = dv.clock(three_segments(n), VDD)
    t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / 2.5e9
    ratios = [n] * 2 + [n + 1] + [n] * 10   # the third period, in the 4.0 GHz segment, holds 13
    by, bad = dv.segment_counts(mids, seg_of, ideal_divider(mids, t_rst, ratios), t_rst, n)
    assert by[0] == [12, 12] and by[1][0] == 13 and bad >= 1


def test_segment_counts_catch_twice_the_ratio_and_a_short_segment():
    n = 10
    _, mids, seg_of, _ = dv.clock(three_segments(n), VDD)
    t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / 2.5e9
    _, bad = dv.segment_counts(mids, seg_of, ideal_divider(mids, t_rst, 2 * n), t_rst, n)
    assert bad >= 3
    fb = ideal_divider(mids, t_rst, n)
    by, bad = dv.segment_counts(mids, seg_of, fb[:-1], t_rst, n)
    assert len(by[2]) == dv.PERIODS - 1 and bad == 1


def test_segment_counts_ignore_edges_under_reset():
    n = 10
    _, mids, seg_of, _ = dv.clock(three_segments(n), VDD)
    t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / 2.5e9
    fb = [mids[2], mids[5]] + ideal_divider(mids, t_rst, n)
    assert dv.segment_counts(mids, seg_of, fb, t_rst, n)[1] == 0


# ---- P/S WRITES ----
def switch_case(ratios, seq=(13, 16, 10, 11), f=4e9):
    period = 1 / f
    _, mids, _, _ = dv.clock([(f, 200)], VDD)
    t_rst = dv.T_START + 4 * period
    t_changes = [mids[k] for k in (50, 100, 140)]
    if ratios is None:                          # a divider that loads each write at its terminal count
        fb = ideal_divider(mids, t_rst, 1)[:1]
        n = seq[0]
        while True:
            written = sum(1 for t in t_changes if t < fb[-1])
            n = seq[written]
            k = mids.index(max(m for m in mids if m <= fb[-1])) + n
            if k >= len(mids):
                break
            fb.append(mids[k] + 47e-12)
    else:
        fb = ideal_divider(mids, t_rst, ratios)
    return mids, fb, t_rst, seq, t_changes, period


def test_switch_counts_of_a_divider_that_loads_at_terminal_count():
    counts, bad = dv.switch_counts(*switch_case(None))
    assert bad == 0
    assert counts[0] == 13 and counts[-1] == 11 and set(counts) == {13, 16, 10, 11}


def test_switch_counts_catch_a_mixed_period():
    mids, fb, t_rst, seq, t_changes, period = switch_case(None)
    fb = fb[:4] + [fb[4] - period] + fb[5:]      # one period holds 14, between 13 and 16
    assert dv.switch_counts(mids, fb, t_rst, seq, t_changes, period)[1] >= 1


def test_switch_counts_catch_a_late_write_and_a_wrong_order():
    late = [13] * 6 + [16] * 3 + [10] * 4 + [11] * 20    # 13 held on past the period the write was due
    assert dv.switch_counts(*switch_case(late[1:]))[1] == 0
    assert dv.switch_counts(*switch_case(late))[1] >= 1
    swapped = [16] * 4 + [13] * 3 + [10] * 4 + [11] * 20
    assert dv.switch_counts(*switch_case(swapped))[1] >= 1
    back = [13] * 4 + [16] * 3 + [13] * 3 + [10] * 4 + [11] * 20
    assert dv.switch_counts(*switch_case(back))[1] >= 1


def test_switch_counts_catch_a_write_never_taken():
    assert dv.switch_counts(*switch_case([13] * 4 + [16] * 3 + [10] * 40))[1] >= 1


def test_switch_counts_need_a_time_for_each_write():
    mids, fb, t_rst, seq, t_changes, period = switch_case(None)
    with pytest.raises(dv.CountError):
        dv.switch_counts(mids, fb, t_rst, seq, t_changes[:2], period)


# ---- WAVEFORM FILE ----
def test_rises_of_a_known_waveform():
    assert dv.rises(CASES / "divider_fb_ok.dat", VDD / 2) == pytest.approx([1.1e-10, 5.1e-10], abs=1e-16)


@pytest.mark.parametrize("name", ["divider_fb_garbled.dat", "divider_fb_short_line.dat",
                                  "divider_fb_time_back.dat"])
def test_rises_refuse_a_garbled_file(name):
    with pytest.raises(dv.CountError):
        dv.rises(CASES / name, VDD / 2)


def test_rises_refuse_an_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(dv.CountError):
        dv.rises(tmp_path / "empty.dat", VDD / 2)


# ---- POWER ----
def test_supply_power_sign_and_size():
    assert dv.supply_power(-28.8e-6, 0.7) == pytest.approx(20.16e-6)
    assert dv.supply_power(28.8e-6, 0.7) == pytest.approx(-20.16e-6)
    with pytest.raises(dv.CountError):
        dv.supply_power(None, 0.7)
    with pytest.raises(dv.CountError):
        dv.supply_power(float("nan"), 0.7)


def test_reset_hold_fails_fb_at_half_the_supply():
    assert dv.reset_hold(0.007, 0.665) == 0
    assert dv.reset_hold(0.3325, 0.665) == 1
    with pytest.raises(dv.CountError):
        dv.reset_hold(None, 0.665)


# ---- BENCH EXIT ----
def fake_deck(stalled=(), broken=()):
    """run_deck's results for a divider that works, except at the N in stalled (one fb rise after rst falls) and
    the N in broken (the deck does not run)."""
    def run_deck(n, segments, d, name):
        if n in broken:
            raise dv.ps.SimError(f"{name}: ngspice stopped")
        pts, mids, seg_of, _ = dv.clock(segments, VDD)
        t_rst = dv.T_START + (dv.RST_CYCLES - 0.5) / segments[0][0]
        pout = [m + 20e-12 for m in mids[::2]]
        fb = ideal_divider(mids, t_rst, n)
        return pout, fb[:1] if n in stalled else fb, mids, seg_of, t_rst, 0.01, -28.8e-6
    return run_deck


@pytest.fixture
def bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(sys, "argv", ["divider.py"])
    monkeypatch.setattr(dv.ps, "workdir", lambda name: tmp_path)
    monkeypatch.setattr(dv, "run_switch", lambda d: ([13, 16, 10, 11], 0))

    def run(**kw):
        monkeypatch.setattr(dv, "run_deck", fake_deck(**kw))
        code = dv.main()
        figures = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if not ln.startswith("#"))
        return code, figures
    return run


def test_bench_completes_on_a_working_divider(bench):
    code, figures = bench()
    assert code == 0 and figures["divider_failures"] == "0"


def test_bench_counts_a_stalled_divider_and_completes(bench):
    code, figures = bench(stalled=(10, 11))
    assert code == 0
    assert figures["div_n10_bad"] == "3" and figures["div_n12_bad"] == "0"
    assert figures["divider_failures"] == "6"


def test_bench_fails_when_a_deck_does_not_run(bench):
    code, figures = bench(broken=(12,))
    assert code == 1 and figures["div_n12_bad"] == "1"
