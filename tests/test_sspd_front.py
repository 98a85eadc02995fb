import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import front  # noqa: E402


def ring_record(period=200e-12, phase=30e-12, stop=1e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    vp = 0.35 + 0.3 * np.sin(2 * np.pi * (time - phase) / period)
    return {"time": time, "v(vp)": vp, "v(vn)": 0.7 - vp, "v(xa.mid)": 0.1 + 0 * time,
            "v(n.xa.n1#t)": 0 * time, "i(vdd)": 0 * time}


# lock point search

def test_predicted_band_linear_in_period():
    # band 0 at 100 ps, band 31 at 410 ps: 200 ps lies 100/310 of the way
    assert front.predicted_band(10e9, 1 / 410e-12, 5e9) == 10
    assert front.predicted_band(10e9, 1 / 410e-12, 20e9) == 0
    assert front.predicted_band(10e9, 1 / 410e-12, 1e9) == 31


def test_predicted_band_needs_a_slower_last_band():
    with pytest.raises(ValueError):
        front.predicted_band(1e9, 10e9, 5e9)


def test_secant_vctrl_known_line():
    # 4 GHz/V through 5.0 GHz at 0.30 V
    levels = [0.26, 0.34, 0.5]
    frequencies = [5e9 + 4e9 * (level - 0.30) for level in levels]
    assert front.secant_vctrl(levels, frequencies, 5.04e9) == pytest.approx(0.31, abs=1e-9)
    assert front.secant_vctrl(levels[::-1], frequencies[::-1], 5.04e9) == pytest.approx(0.31, abs=1e-9)


def test_secant_vctrl_refuses_a_falling_ring_and_one_run():
    with pytest.raises(ValueError, match="speed up"):
        front.secant_vctrl([0.2, 0.3], [5.1e9, 5.0e9], 5.05e9)
    with pytest.raises(ValueError):
        front.secant_vctrl([0.2], [5.0e9], 5.05e9)


def test_lock_point_walks_to_the_nearest_band(monkeypatch):
    # period 100 ps + 10 ps a band at vmid, and 2 GHz/V
    vmid = 0.43 * 0.7

    def frequency(point):
        return 1 / (100e-12 + 10e-12 * point.band) + 2e9 * (point.vctrl - vmid)

    calls = []

    def ring_points(setup, name, points):
        calls.append(name)
        return [frequency(point) for point in points]

    monkeypatch.setattr(front, "ring_points", ring_points)
    point = front.lock_point({"vdd": 0.7}, 5.1e9, "probe")
    assert point.band == 10
    assert point.frequency == pytest.approx(5.1e9, rel=front.FREQUENCY_TOLERANCE)
    assert point.vctrl == pytest.approx(vmid + (5.1e9 - 5e9) / 2e9, abs=1e-4)
    given = front.lock_point({"vdd": 0.7}, 5.1e9, "given", band=10, vctrl=0.3)
    assert given.band == 10 and given.vctrl == pytest.approx(point.vctrl, abs=1e-4)


def test_lock_point_keeps_an_end_band_that_misses_at_vmid(monkeypatch):
    vmid = 0.43 * 0.7

    def ring_points(setup, name, points):
        # band 0 runs at 4.9 GHz at vmid, every band slower, 2 GHz/V
        return [1 / (1 / 4.9e9 + 10e-12 * point.band) + 2e9 * (point.vctrl - vmid)
                for point in points]

    monkeypatch.setattr(front, "ring_points", ring_points)
    point = front.lock_point({"vdd": 0.7}, 5.0e9, "slow")
    assert point.band == 0
    assert point.vctrl == pytest.approx(vmid + 0.1e9 / 2e9, abs=1e-4)

    def fast_points(setup, name, points):
        # band 31 still runs at 2.6 GHz at vmid against a 2.5 GHz target
        return [1 / (1 / 2.6e9 - 10e-12 * (31 - point.band)) + 2e9 * (point.vctrl - vmid)
                for point in points]

    monkeypatch.setattr(front, "ring_points", fast_points)
    assert front.lock_point({"vdd": 0.7}, 2.5e9, "fast").band == 31


def test_lock_point_fails_when_vctrl_cannot_reach(monkeypatch):
    monkeypatch.setattr(front, "ring_points", lambda setup, name, points: [4e9 for _ in points])
    with pytest.raises(ValueError):
        front.lock_point({"vdd": 0.7}, 5e9, "flat", band=3, vctrl=0.3)


# snapshots

def write_raw(path, names, rows):
    lines = ["Title: t", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_and_state_at(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(xa.mid)", "v(n.xa.n1#t)", "i(vdd)"],
              [(0.0, 0.1, 5.0, 1.0), (1e-9, 0.3, 5.0, 1.0)])
    vectors = front.read_raw(raw)
    state = front.state_at(vectors, 0.5e-9)
    assert state == {"xa.mid": pytest.approx(0.2)}
    assert front.ic_lines(state) == [".ic v(xa.mid)=0.20000"]
    assert front.ic_lines(state, ".nodeset", skip=("XA.MID",)) == []


def test_read_raw_fails_on_truncated_and_missing_files(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(a)"], [(0.0, 0.1), (1e-9, 0.3)])
    raw.write_text(raw.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError, match="words"):
        front.read_raw(raw)
    with pytest.raises(ValueError):
        front.read_raw(tmp_path / "none.raw")
    (tmp_path / "b.raw").write_text("Title: t\nNo. Variables: 1\n")
    with pytest.raises(ValueError, match="Values"):
        front.read_raw(tmp_path / "b.raw")


def test_state_at_refuses_an_instant_outside_the_record():
    with pytest.raises(ValueError):
        front.state_at(ring_record(), 2e-9)


def test_ic_lines_split_long_lists():
    state = {f"n{index}": 0.1 * index for index in range(8)}
    lines = front.ic_lines(state, per_line=3)
    assert len(lines) == 3 and lines[0].startswith(".ic v(n0)=0.00000")


def test_ring_state_keeps_the_ring_and_named_nets():
    state = {"front_p1": 0.1, "xfront_ring.xstage1.foot_p": 0.2, "hp": 0.3, "vp": 0.4,
             "xbias.vbp": 0.5}
    assert set(front.ring_state(state, ("VP",), ("xbias.",))) == {
        "front_p1", "xfront_ring.xstage1.foot_p", "vp", "xbias.vbp"}


# timing

def test_ring_timing_gives_the_next_crossing_and_the_period():
    record = ring_record(period=200e-12, phase=30e-12)
    crossing, period = front.ring_timing(record, 0.9e-9)
    assert period == pytest.approx(200e-12, rel=1e-4)
    # rising crossings at 30 ps + k 200 ps; the next after 0.9 ns is 1.03 ns
    assert crossing == pytest.approx(130e-12, abs=0.2e-12)


def test_ring_timing_swapped_taps_move_half_a_period():
    record = ring_record(period=200e-12, phase=30e-12)
    crossing, _ = front.ring_timing(record, 0.9e-9, vp="vn", vn="vp")
    assert crossing == pytest.approx(30e-12, abs=0.2e-12)


def test_ring_timing_needs_two_crossings():
    record = ring_record(stop=0.15e-9)
    with pytest.raises(ValueError):
        front.ring_timing(record, 0.14e-9)


def test_tap_at_repeats_the_last_period():
    record = ring_record(period=200e-12, phase=30e-12)
    vp, vn = front.tap_at(record, 0.9e-9, 200e-12, [130e-12, 180e-12, 530e-12])
    assert vp == pytest.approx([0.35, 0.65, 0.35], abs=2e-3)
    assert vn == pytest.approx([0.35, 0.05, 0.35], abs=2e-3)


def test_placed_delay_puts_the_sample_after_the_crossing():
    delay = front.placed_delay(130e-12, 160e-12, 5e-12, 200e-12, 0.12e-9)
    # sample at 135 ps + k 200 ps, reference 160 ps earlier, first at or after 0.12 ns
    assert delay == pytest.approx(175e-12)
    assert front.placed_delay(130e-12, 160e-12, -5e-12, 200e-12, 0.12e-9) == pytest.approx(165e-12)
    assert front.placed_delay(130e-12, 160e-12, 5e-12, 200e-12, 1.0e-9) == pytest.approx(1.175e-9)


def test_placed_delay_refuses_bad_input():
    with pytest.raises(ValueError):
        front.placed_delay(130e-12, 160e-12, np.nan, 200e-12, 0.1e-9)
    with pytest.raises(ValueError):
        front.placed_delay(130e-12, 160e-12, 0.0, 0.0, 0.1e-9)


def test_reference_period_is_whole_ring_periods():
    assert front.reference_period(200.01e-12) == pytest.approx(20 * 200.01e-12)
    assert front.reference_period(399e-12) == pytest.approx(10 * 399e-12)
    with pytest.raises(ValueError):
        front.reference_period(-1.0)


# deck lines

def test_ring_lines_name_the_taps_and_the_stated_loads():
    lines = front.ring_lines("tap_p", "tap_n", supply="vdd_ring")
    text = "\n".join(lines)
    assert "xfront_tap_sample vdd_ring 0 front_p1 front_n1 tap_p tap_n tapbuf" in text
    assert "xfront_tap_dummy vdd_ring 0 front_p4 front_n4 front_tap4_p front_tap4_n tapbuf" in text
    assert text.count("tapfull") == 2
    assert text.count("{2f*wscale}") == 8
    assert "Rfront_tune front_tune front_vctrl {10k*rspread}" in text


def test_parameters_of_a_lock_point():
    values = front.parameters(front.LockPoint(band=5, vctrl=0.31, frequency=5e9))
    assert values["front_vctrl"] == pytest.approx(0.31)
    assert [values[f"front_bit{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        front.parameters(front.LockPoint(band=32, vctrl=0.31, frequency=5e9))
