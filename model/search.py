import math
from dataclasses import dataclass, field

F_REF = 250e6
BITS = 5
WINDOWS = (32, 32, 32, 64, 64)
CHECK_WINDOW = 64
SETTLE_CYCLES = 5
PRESET_CYCLES = 25
HOLD_BAND = 16

# Above the largest half band step near the targets (6.6 % at ss_hot) and inside the fine
# excursion from vmid of the bands kept, from the ring tables of the three corners.
REACH_Q8 = 18


@dataclass
class Trial:
    band: int
    cycles: int
    count: int
    target: int


@dataclass
class SearchResult:
    band: int
    cal_err: bool
    trials: list = field(default_factory=list)
    count: int = 0

    @property
    def cycles(self):
        """Reference cycles spent, band settling included, preset not."""
        return sum(SETTLE_CYCLES + trial.cycles for trial in self.trials)


def target_count(n, cycles):
    return n * cycles // 4


def reach_counts(n, reach_q8=REACH_Q8):
    """Accepted distance of the check window's count from its target, rounded up."""
    return -(-target_count(n, CHECK_WINDOW) * reach_q8 // 256)


def search(count, target, reach_q8=REACH_Q8):
    """Band search of the logic, with target the division ratio N.

    count(band, cycles) gives the fvco/4 rising edges counted in that many
    reference cycles with vctrl at vmid.
    """
    n = int(target)
    trials = []

    def measure(band, cycles):
        value = int(count(band, cycles))
        trials.append(Trial(band, cycles, value, target_count(n, cycles)))
        return value

    # successive approximation, MSB first
    band = 0
    last = None
    for bit, cycles in zip(range(BITS - 1, -1, -1), WINDOWS):
        trial = band | (1 << bit)
        last = measure(trial, cycles)
        if last >= target_count(n, cycles):
            band = trial

    # neighbour check
    counts = {}
    if band & 1:
        counts[band] = last
        if band < 2 ** BITS - 1:
            counts[band + 1] = measure(band + 1, CHECK_WINDOW)
    else:
        counts[band + 1] = last
        counts[band] = measure(band, CHECK_WINDOW)
    goal = target_count(n, CHECK_WINDOW)
    kept = min(counts, key=lambda b: (abs(counts[b] - goal), -b))

    # reach
    if abs(counts[kept] - goal) > reach_counts(n, reach_q8):
        return SearchResult(HOLD_BAND, True, trials, counts[kept])
    return SearchResult(kept, False, trials, counts[kept])


def ideal_count(tuning, band, cycles, vmid, f_ref=F_REF, phase=0.0):
    """fvco/4 rising edges in a window of cycles reference periods.

    phase is the fraction of an fvco/4 period already gone since its last
    rising edge when the window opens, in [0, 1).
    """
    edges = tuning.frequency(band, vmid) / 4 * cycles / f_ref
    return int(math.floor(edges + phase))


def reach_q8(tunings, vmid, low=None, high=None, n_min=10):
    """Least fine excursion from vmid over every band of every table, in Q8.

    low and high bound the vctrl range the search may rely on (the measured
    range of each band when None). One count of the 64-cycle window at the
    lowest N is taken off, because the count is truncated.
    """
    least = math.inf
    for tuning in tunings:
        for band in tuning.bands:
            start, stop = tuning.window(band)
            start = start if low is None else max(start, low)
            stop = stop if high is None else min(stop, high)
            centre = tuning.frequency(band, vmid)
            top = tuning.frequency(band, stop)
            bottom = tuning.frequency(band, start)

            # the logic compares against the target, not the vmid count
            least = min(least, (top - centre) / top, (centre - bottom) / centre)
    least -= 1 / target_count(n_min, CHECK_WINDOW)
    if not math.isfinite(least) or least <= 0:
        raise ValueError("no band reaches either side of vmid")
    return int(math.floor(least * 256))
