CTRL, TRIM, DZ, STATUS, COUNT, RUN = range(6)
IDLE, BIAS, SEARCH, TRIM_STEP, ACQUIRE, TRACK, STOPPED = range(7)
DZ_ACQUIRE = 0b00
DZ_HOLD = 0b10
TRIM_BASE = 8


def ctrl_word(n, enable=1, start=1, auto_recal=0):
    return enable | start << 1 | auto_recal << 2 | (n & 0x1F) << 8


def trim_word(base=TRIM_BASE, slope=0, cp_override=0, band=16, band_override=0):
    return base | (slope & 0xF) << 4 | cp_override << 8 | band << 9 | band_override << 14


def dz_word(acquire=DZ_ACQUIRE, hold=DZ_HOLD):
    return acquire | hold << 2


def status_fields(word):
    return {"lock": word & 1, "lol": word >> 1 & 1, "cal_done": word >> 2 & 1,
            "cal_err": word >> 3 & 1, "bad_n": word >> 4 & 1, "band": word >> 5 & 0x1F,
            "cp_trim": word >> 10 & 0xF}


def run_fields(word):
    return {"n": word & 0x1F, "recals": word >> 5 & 0b11, "state": word >> 8 & 0b111}
