import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


def test_landing_bands_known_answer():
    # band b spans 6 - 0.5 b to 6.6 - 0.5 b GHz: 5.0 GHz sits in bands 2 and 3, 2.5 GHz in 7 and 8
    rows = []
    for band in range(32):
        rows += [(band, 0.15, (6.0 - 0.5 * band) * 1e9), (band, 0.55, (6.6 - 0.5 * band) * 1e9)]
    found = characterise.landing_bands([row for row in rows if row[2] > 0])
    assert found == set(range(1, 10))


def test_landing_bands_empty_when_nothing_reaches():
    rows = [(0, 0.15, 8e9), (0, 0.55, 9e9)]
    assert characterise.landing_bands(rows) == set()


def test_needed_names_the_missing_function():
    with pytest.raises(RuntimeError, match="benches/ring.py has no tuning_table"):
        characterise.needed(types.SimpleNamespace(__name__="ring"), "tuning_table")


def ladder(band, vctrl, step=0.95):
    # bands 5 % apart, 20 % of fine tuning over the window
    return 7e9 * step ** band * (1 + 0.5 * (vctrl - 0.301))


def ladder_rows(bands=range(32), levels=np.linspace(0.15, 0.55, 3)):
    return [(band, float(vctrl), float(ladder(band, vctrl))) for band in bands for vctrl in levels]


def test_model_bands_match_the_model_on_a_whole_table():
    from model import startup
    rows = ladder_rows()
    corner = types.SimpleNamespace(tuning=characterise.Tuning(rows), vmid=0.301, window=(0.15, 0.55))
    visited = set()
    for n in startup.N_RANGE:
        for shift in startup.TARGET_SHIFTS:
            for phase in startup.COUNT_PHASES:
                result = characterise.search.search(startup.counter(corner, 1 + shift, phase), n)
                visited |= {trial.band for trial in result.trials}
                visited |= {band for band in range(32)
                            if startup.reachable(corner, band, n * 250e6, 1 + shift)}
    kept = set()
    for n in startup.N_RANGE:
        kept |= set(startup.chosen_bands(corner, n))
    read, found = characterise.model_bands(rows, 0.301)
    assert read == visited
    assert found == kept
    # the slow and fast bands far from every target are not read
    assert 0 not in read and 31 not in read


def test_model_bands_read_the_bands_missing_from_a_partial_table():
    rows = ladder_rows()
    whole, kept = characterise.model_bands(rows, 0.301)
    middle = min(kept)
    partial = [row for row in rows if row[0] != middle]
    read, found = characterise.model_bands(partial, 0.301)
    assert middle in read and middle not in found

    # a missing band beyond a band wholly below every target is not read, and one inside is
    far = max(whole) + 3
    gap = [row for row in rows if row[0] not in (far, max(whole))]
    read, _ = characterise.model_bands(gap, 0.301)
    assert far not in read and max(whole) in read


def test_interpolated_rows_lie_between_the_end_bands_in_period():
    rows = ladder_rows(bands=(0, 31))
    guessed = characterise.interpolated_rows(rows)
    assert len(guessed) == 30 * 3
    band, vctrl, frequency = guessed[14 * 3 + 1]
    assert band == 15 and vctrl == approx(0.35)
    share = 15 / 31
    assert frequency == approx(1 / ((1 - share) / ladder(0, 0.35) + share / ladder(31, 0.35)))
    with pytest.raises(ValueError, match="fewer than two levels"):
        characterise.interpolated_rows([(0, 0.15, 7e9), (31, 0.55, 2e9)])


def ring_waves(period, times, jumps, stop, step=0.5e-12):
    # p1 - n1 as a sine; each kick moves the phase by its jump (rad) from the kick on
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * t / period
    for time, jump in zip(times, jumps):
        phase = phase + np.where(t >= time, jump, 0.0)
    half = 0.3 * np.sin(phase)
    return {"time": t, "v(p1)": half, "v(n1)": -half}


def test_isf_known_answer():
    period = 200e-12
    times = [4 * period + k * 3 * period + (k / 8 + 0.01) * period for k in range(8)]
    sensitivity = 1e14 * np.cos(2 * np.pi * (np.arange(8) / 8 + 0.01))
    charge = 0.5e-15
    stop = times[-1] + 3 * period
    free = ring_waves(period, times, np.zeros(8), stop)
    kicked = ring_waves(period, times, sensitivity * charge, stop)
    phases, measured = characterise.isf_from_runs(free, kicked, times, charge)
    assert phases == approx(np.arange(8) / 8 + 0.01, abs=2e-3)
    assert measured == approx(sensitivity, rel=0.02, abs=1e12)
    # a delayed crossing is a negative phase step
    _, flipped = characterise.isf_from_runs(free, ring_waves(period, times, -sensitivity * charge,
                                                             stop), times, charge)
    assert flipped == approx(-sensitivity, rel=0.02, abs=1e12)


def test_isf_needs_matching_runs():
    period = 200e-12
    times = [4 * period + k * 3 * period for k in range(4)]
    free = ring_waves(period, times, np.zeros(4), times[-1] + 3 * period)
    late = ring_waves(period, [0.0], [0.3], times[-1] + 3 * period)
    with pytest.raises(ValueError):
        characterise.isf_from_runs(free, late, times, 1e-15)
    short = ring_waves(period, times, np.zeros(4), 3 * period)
    with pytest.raises(ValueError):
        characterise.isf_from_runs(short, short, times, 1e-15)


def test_printed_values():
    text = "low0 = 1.0e-12\nhigh0 = 2e-12\nlow1 = 3e-12\nhigh1 = 4e-12\nother = 5\n"
    assert list(characterise.printed(text, "low", 2)) == [1e-12, 3e-12]
    with pytest.raises(ValueError):
        characterise.printed(text, "low", 3)
    with pytest.raises(ValueError):
        characterise.printed("low0 = 1\nlow2 = 1\n", "low", 2)


def test_sweep_column():
    text = ("Index   v-sweep         i(vnode)\n"
            "---------------------------------\n"
            "0\t1.500000e-01\t-6.3e-11\n1\t3.500000e-01\t2.0e-11\n2\t5.500000e-01\t4.0e-11\n")
    assert list(characterise.sweep_column(text, 3)) == [-6.3e-11, 2.0e-11, 4.0e-11]
    with pytest.raises(ValueError):
        characterise.sweep_column(text, 4)


def test_filter_values_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gmpump a b\nR1 a b {99k*rspread}\n.ends gmpump\n"
                       ".subckt lpf vss out vctrl pre vpre\nR1 out zero {20k*rspread}\n"
                       "C1 zero vss {3.7p*cspread}\nC2 out vss {70f*cspread}\n"
                       "R3 out vctrl {10k*rspread}\nC3 vctrl vss {8f*cspread} $ 8 fF\n.ends lpf\n")
    env = types.SimpleNamespace(netlist=str(netlist))
    values = characterise.filter_values(env)
    assert values == approx({"r1": 20e3, "c1": 3.7e-12, "c2": 70e-15, "r3": 10e3,
                                    "c3": 8e-15})
    netlist.write_text(".subckt lpf vss out vctrl pre vpre\nR1 out zero 20k\n.ends lpf\n")
    with pytest.raises(ValueError):
        characterise.filter_values(env)


def test_detector_table_sorts_and_checks():
    period = 200e-12
    errors, currents = characterise.detector_table([20e-12, -20e-12, 0.0, 40e-12, -40e-12,
                                                    150e-12, 20.05e-12],
                                                   [-1e-9, 1e-9, 0.0, -2e-9, 2e-9, 5e-9, -1e-9],
                                                   period)
    assert list(errors) == [-40e-12, -20e-12, 0.0, 20e-12, 40e-12]
    assert list(currents) == [2e-9, 1e-9, 0.0, -1e-9, -2e-9]
    with pytest.raises(ValueError):
        characterise.detector_table([-5e-12, 1e-12, 20e-12, 30e-12, 40e-12], [0.0] * 5, period)
    with pytest.raises(ValueError):
        characterise.detector_table([0.0, np.nan], [0.0, 1.0], period)


# detector points

PERIOD = 200e-12
BALANCE = 5.4e-12


def knee_current(error):
    # steep within a few ps of balance and flattening towards the tails
    offset = np.asarray(error) - BALANCE
    return -60e-9 * np.tanh(offset / 12e-12) - 10e-9 * np.tanh(offset / 3e-12)


def knee_slope():
    return -(knee_current(BALANCE + 2e-12) - knee_current(BALANCE - 2e-12)) / 4e-12


class FakeDetector:
    """sspd's ring-driven calls, with the sampler's move as a shift from requested to measured error."""

    __name__ = "sspd"

    def __init__(self, shift=-9e-12):
        self.shift = shift
        self.calls = []

    def drive(self, setup, name, target, vout, code, point):
        self.calls.append(("drive", target, vout, code, point.band))
        return types.SimpleNamespace(stops=(0.7e-9, 0.85e-9), tref=4e-9, point=point)

    def hold_offsets(self, setup, name, drive):
        return 0.4, (-0.1, 0.09)

    def point_runs(self, setup, drive, errors, stop_after):
        return [{"hold_p": 0.3, "hold_n": 0.4, "stop": stop_after} for _ in errors]

    def read_run(self, setup, name, index):
        raise AssertionError("read only when the memory is refused")

    held_at_sample = read_run

    def steady_points(self, setup, name, drive, errors, stop_after, memory, starts=None):
        self.calls.append(("points", len(errors), stop_after, memory, starts))
        runs = [{"hold_p": 0.0, "hold_n": 0.0} for _ in errors]
        return runs, [error + self.shift for error in errors]

    @staticmethod
    def balance_point(errors, currents):
        from sspd import balance_point
        return balance_point(errors, currents)

    def charge_point(self, error, vdd, period):
        return {"error_ps": error * 1e12, "current_na": float(knee_current(error)) * 1e9}


def real_balance_point(errors, currents):
    order = np.argsort(errors)
    errors, currents = np.asarray(errors)[order], np.asarray(currents)[order]
    falls = np.flatnonzero((currents[:-1] > 0) & (currents[1:] <= 0))
    if falls.size == 0:
        raise ValueError("never falls through zero")
    e0, e1, i0, i1 = errors[falls], errors[falls + 1], currents[falls], currents[falls + 1]
    crossings = e0 + (e1 - e0) * i0 / (i0 - i1)
    return float(crossings[np.argmin(np.abs(crossings))])


FakeDetector.balance_point = staticmethod(real_balance_point)


class FakeFront:
    __name__ = "front"

    @staticmethod
    def lock_point(setup, target, name, band=None, vctrl=None):
        return types.SimpleNamespace(band=band, vctrl=vctrl + 0.004, frequency=target)


def measured_runs(monkeypatch, fake, frequency=1 / PERIOD, guess=None, tails=True):
    monkeypatch.setitem(sys.modules, "sspd", fake)
    monkeypatch.setitem(sys.modules, "front", FakeFront)
    env = types.SimpleNamespace(folder=".", header="h", netlist="n", vdd=0.7)
    return characterise.measure_detector(env, frequency, 0.3, band=4, guess=guess, tails=tails)


def measured_points(monkeypatch, fake, frequency=1 / PERIOD):
    monkeypatch.setitem(sys.modules, "sspd", fake)
    monkeypatch.setitem(sys.modules, "front", FakeFront)
    env = types.SimpleNamespace(folder=".", header="h", netlist="n", vdd=0.7)
    return characterise.detector_points(env, frequency, 0.3, code=6, band=4)


def test_detector_points_at_the_lock_point_and_trim_code(monkeypatch):
    fake = FakeDetector()
    errors, currents = measured_points(monkeypatch, fake)
    # out held at the vctrl the ring needs in the detector's deck, with the trim code asked for
    assert fake.calls[0] == ("drive", 1 / PERIOD, approx(0.304), 6, 4)
    # probes from the tap plus the steady offset, tails from a first run, both to the charge stop
    assert fake.calls[1][:4] == ("points", 3, 0.7e-9, 0.4)
    assert fake.calls[1][4] == [approx((0.2, 0.49))] * 3
    assert fake.calls[2][:2] == ("points", 2) and fake.calls[2][4] is None
    from model import transient
    characteristic = transient.Characteristic(errors, currents, PERIOD)
    assert characteristic.balance() == approx(BALANCE, abs=0.05e-12)
    assert characteristic.slope() == approx(knee_slope(), rel=0.02)
    assert errors.min() < -0.25 * PERIOD and errors.max() > 0.25 * PERIOD
    # Kd from points 1 ps apart within 2 ps of balance, and no more runs than the readings need
    offsets = np.sort(errors - BALANCE) * 1e12
    for wanted in (-2, -1, 1, 2):
        assert np.min(np.abs(offsets - wanted)) < 0.5
    assert sum(call[1] for call in fake.calls[1:]) <= 14


def test_detector_points_near_balance_from_a_guess(monkeypatch):
    fake = FakeDetector(shift=-7e-12)
    # a guess 1 ps off the balance and 2 ps off the sampler's move still lands every point
    runs = measured_runs(monkeypatch, fake, guess=(BALANCE + 1e-12, 9e-12), tails=False)
    errors, currents = runs.table()
    assert 4 <= errors.size <= 7 and runs.runs == errors.size
    from model import transient
    characteristic = transient.Characteristic(errors, currents, PERIOD)
    assert characteristic.balance() == approx(BALANCE, abs=0.05e-12)
    assert characteristic.slope() == approx(knee_slope(), rel=0.02)
    assert runs.shift() == approx(7e-12, rel=1e-6)


def test_detector_points_fail_when_the_points_cannot_be_placed(monkeypatch):
    fake = FakeDetector()
    # measured error stuck at one value whatever is requested
    fake.steady_points = lambda setup, name, drive, errors, stop, memory, starts=None: (
        [{}] * len(errors), [BALANCE + 3e-12] * len(errors))
    with pytest.raises(ValueError):
        measured_points(monkeypatch, fake)


def test_detector_points_fail_without_the_ring_driven_calls(monkeypatch):
    fake = FakeDetector()
    fake.hold_offsets = None
    with pytest.raises(RuntimeError, match="hold_offsets"):
        measured_points(monkeypatch, fake)


def lock_rows(vmid=0.301):
    """Bands 20 ps of period apart at vmid, 3 GHz/V."""
    rows = []
    for band in range(32):
        for vctrl in (0.15, vmid, 0.55):
            rows.append((band, vctrl, 1 / (100e-12 + band * 20e-12) + 3e9 * (vctrl - vmid)))
    return rows


@pytest.mark.parametrize("frequency, band", [(5.0e9, 5), (2.5e9, 15)])
def test_lock_point_of_the_model_search(frequency, band):
    found, vctrl = characterise.lock_point(lock_rows(), 0.301, frequency, (0.15, 0.55))
    assert found == band
    tuning = characterise.Tuning(lock_rows())
    assert tuning.frequency(found, vctrl) == approx(frequency, rel=1e-6)


def test_lock_point_fails_outside_the_window():
    rows = [(band, vctrl, frequency * 100) for band, vctrl, frequency in lock_rows()]
    with pytest.raises(ValueError, match="no band"):
        characterise.lock_point(rows, 0.301, 5e9, (0.15, 0.55))


# ring table

class FakeRing:
    """ring.staged_table on the ladder, with the seven-point bands shifted by shift_fine."""

    __name__ = "ring"

    def __init__(self, shift_fine=0.0, passes=6):
        self.asked = []
        self.shift_fine = shift_fine
        self.passes = passes

    def staged_table(self, folder, header, netlist, vdd, plan, coarse=3, points=7, passes=6,
                     processes=2):
        found = {0: points, 31: points}

        def rows():
            table = []
            for band, count in sorted(found.items()):
                shift = 1 + (self.shift_fine if count == points else 0.0)
                table += [(band, vctrl, frequency * shift) for band, vctrl, frequency
                          in ladder_rows([band], np.linspace(0.15, vdd - 0.15, count))]
            return table

        for _ in range(min(passes, self.passes)):
            sparse, every = plan(rows())
            more = {band: points for band in every if found.get(band) != points}
            more.update({band: coarse for band in sparse if band not in found and band not in more})
            self.asked.append(more)
            if not more:
                return rows()
            found.update(more)
        raise ValueError("passes ran out")


def ring_env():
    return types.SimpleNamespace(folder=".", header="h", netlist="n", vdd=0.7, vmid=0.301)


def test_tuning_rows_hold_the_bands_read_and_every_level_of_those_kept(monkeypatch):
    fake = FakeRing()
    monkeypatch.setitem(sys.modules, "ring", fake)
    rows = characterise.tuning_rows(ring_env())
    read, kept = characterise.model_bands(rows, 0.301)
    counts = {band: sum(1 for row in rows if row[0] == band) for band in range(32)}
    assert read <= {band for band, count in counts.items() if count}
    assert all(counts[band] == 7 for band in kept)
    assert all(counts[band] == 3 for band in read - kept - {0, 31})
    # the slowest bands reach no target and are not run
    assert sum(1 for count in counts.values() if count) < 32
    # the coarse bands come first, then those kept at every level
    counts = [set(asked.values()) for asked in fake.asked]
    assert counts == [{3}, {3}, {7}, set()]
    assert set(fake.asked[2]) == kept


def test_tuning_rows_follow_the_bands_that_the_merged_table_keeps(monkeypatch):
    # the seven-point bands run 2.6 % fast, so the merged table keeps other bands
    fake = FakeRing(shift_fine=0.026)
    monkeypatch.setitem(sys.modules, "ring", fake)
    rows = characterise.tuning_rows(ring_env())
    fine = [set(band for band, count in asked.items() if count == 7) for asked in fake.asked]
    fine = [bands for bands in fine if bands]
    assert len(fine) == 2 and not fine[0] & fine[1]
    _, kept = characterise.model_bands(rows, 0.301)
    assert kept <= fine[0] | fine[1]


def test_tuning_rows_fail_when_the_passes_run_out(monkeypatch):
    monkeypatch.setitem(sys.modules, "ring", FakeRing(passes=1))
    with pytest.raises(ValueError, match="passes ran out"):
        characterise.tuning_rows(ring_env())


def test_ledger_counts_each_step():
    ledger = characterise.Ledger()
    assert ledger.call("step", lambda value: value * 2, 4) == 8
    ledger.call("step", sum, range(10))
    with pytest.raises(ZeroDivisionError):
        ledger.call("broken", lambda: 1 / 0)
    assert set(ledger.spent) == {"step", "broken"}
    assert all(value >= 0 for value in ledger.spent.values())
    assert ledger.summary().startswith("step ")


def report_entry(gated, reports):
    return {"beyond": [5e-12, 10e-12, 15e-12], "gated": gated, "reports": reports}


def test_helper_gates_from_the_report_run():
    nan = np.nan
    reports = {"up_00": report_entry([nan, 9e-12, 14e-12], [nan, nan, 80e-12]),
               "dn_00": report_entry([nan, 7e-12, 16e-12], [nan, 81e-12, 82e-12])}
    gates = characterise.helper_gates(reports)
    assert set(gates) == {"acquisition"}
    assert gates["acquisition"]["up"] == [[5e-12, 10e-12, 15e-12], [0.0, 9e-12, 14e-12],
                                          [False, False, True]]
    assert gates["acquisition"]["dn"][1:] == [[0.0, 7e-12, 16e-12], [False, True, True]]
    del reports["up_00"]
    with pytest.raises(ValueError):
        characterise.helper_gates(reports)
