#!/usr/bin/env python3
"""Read-back and access measurements of the whole-macro benches of sram16x16.

A bench deck writes its waveforms with ngspice's `wrdata` (wr_singlescale, wr_vecnames) to
`q.txt` in its run folder; this script reads them and prints the figures as `name = value`:

    readback.py SCHEDULE [FILE]      SCHEDULE: checker | words | shortclk | w1r0 | rettrip
    readback.py access [FILE]        read access from CLK rise, worst bit and edge

The schedule of each bench (which cycle reads which word) is written here once, as the deck's
sources make it; a Q column, a time or a sample that is missing or unreadable fails the run.
"""
import math
import os
import sys

NBITS = 16
NS = 1e-9


class MeasureError(Exception):
    """The waveform file cannot give the figure."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: first line is not a wrdata header with time")
        cols = {h.lower(): [] for h in header}
        names = [h.lower() for h in header]
        for lineno, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(names):
                raise MeasureError(f"{path}:{lineno}: {len(parts)} fields, header has {len(names)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: unreadable number") from None
            if any(math.isnan(v) for v in vals):
                raise MeasureError(f"{path}:{lineno}: nan")
            for n, v in zip(names, vals):
                cols[n].append(v)
    if len(cols["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return cols


def column(cols, name):
    key = name.lower()
    if key not in cols:
        raise MeasureError(f"no column {name}")
    return cols[key]


def value_at(t, y, when):
    """Linear interpolation of y at time `when`; outside the run it is an error."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"sample at {when:.4g} s lies outside the run ({t[0]:.4g}..{t[-1]:.4g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def crossing(t, y, level, rising, after, before=None):
    """First time after `after` at which y crosses `level` in the given direction, or None."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        if before is not None and t[k - 1] > before:
            break
        a, b = y[k - 1], y[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a)
    return None


# --- schedules: (sample time, expected word, label) for every checked read ------------------
# Each deck sets its first cycle's CLK rise t0 and its cycle tcyc (the cycle follows the
# corner's supply) and writes them as the columns v(t0_ns) and v(tcyc_ns) of its q.txt; the
# schedules below count in cycles, so the deck and this script share one definition of time.

EARLY = 0.2 * NS        # Q is sampled this long before the next CLK rise


def timebase(cols):
    """(t0, tcyc) in seconds from the deck's v(t0_ns) and v(tcyc_ns) columns."""
    t0 = column(cols, "v(t0_ns)")[0] * NS
    tcyc = column(cols, "v(tcyc_ns)")[0] * NS
    if not (t0 > 0 and tcyc > 0):
        raise MeasureError(f"bad time base t0 {t0:.4g} s, tcyc {tcyc:.4g} s")
    return t0, tcyc


def checker_word(a, inverse):
    w = 0xAAAA if a % 2 == 0 else 0x5555
    return w ^ 0xFFFF if inverse else w


def distinct_word(a, inverse):
    """Sixteen different words, each address bit in four data bits, true and complement."""
    nib = a & 0xF
    w = nib | ((~nib & 0xF) << 4) | (nib << 8) | ((~nib & 0xF) << 12)
    return w ^ 0xFFFF if inverse else w


def four_phase(word, t0, tcyc):
    """Cycles 2..17 write, 18..33 read, 34..49 write the inverse, 50..65 read it."""
    checks = []
    for n in range(18, 66):
        if 34 <= n < 50:
            continue
        inverse = n >= 50
        a = n - 18 - (32 if inverse else 0)
        checks.append((t0 + (n + 1) * tcyc - EARLY, word(a, inverse), f"cycle {n} addr {a}"))
    return checks


def access_reads(t0, tcyc):
    """The access bench: cycles 4..9 read addresses 15, 14, 15, ... holding 0x0000 / 0xFFFF.

    Returns the timed reads (clk rise, word, previous word), reads 2..6, and the hold checks:
    Q just before CLK falls and just before the next rise, every read."""
    words = [0x0000 if (n % 2 == 0) else 0xFFFF for n in range(4, 10)]
    timed, holds = [], []
    for k, n in enumerate(range(4, 10)):
        rise = t0 + n * tcyc
        if k > 0:
            timed.append((rise, words[k], words[k - 1]))
        holds.append((rise + tcyc / 2 - EARLY, words[k], f"cycle {n} before CLK fall"))
        holds.append((rise + tcyc - EARLY, words[k], f"cycle {n} before next rise"))
    return timed, holds


def reads_at(pairs, t0, tcyc):
    """Checks for reads in cycles n with expected words: [(n, word), ...]."""
    return [(t0 + (n + 1) * tcyc - EARLY, w, f"cycle {n}") for n, w in pairs]


# Retention round trip: writes in cycles 2..17, idle cycle 18, the clock stops; RET and 0.7 V;
# the clock resumes for two idle cycles, then reads addresses 0..15 from cycle rd0 on, which the
# deck chooses (the stopped clock spans whole cycles) and writes as the column v(rd0_cyc).


def first_read_cycle(cols):
    rd0 = column(cols, "v(rd0_cyc)")[0]
    if rd0 != round(rd0) or rd0 < 21 or (rd0 - 2) % 16:
        raise MeasureError(f"first read cycle {rd0} is not a cycle at address 0 after the excursion")
    return int(rd0)


SCHEDULES = {
    "checker": lambda t0, tc: four_phase(checker_word, t0, tc),
    "words": lambda t0, tc: four_phase(distinct_word, t0, tc),
    # F6: cycles 4..9 read 15, 14, ... (0x0000 / 0xFFFF) with a short CLK-high phase
    "shortclk": lambda t0, tc: reads_at([(n, 0x0000 if n % 2 == 0 else 0xFFFF) for n in range(4, 10)], t0, tc),
    # F7: row 5 written 1 -> 0 (cycle 3), read in cycle 4; 0 -> 1 (5), read (6); 1 -> 0 (7), read (8)
    "w1r0": lambda t0, tc: reads_at([(4, 0x0000), (6, 0xFFFF), (8, 0x0000)], t0, tc),
}


def rettrip_checks(cols, t0, tcyc):
    rd0 = first_read_cycle(cols)
    return reads_at([(rd0 + a, checker_word(a, False)) for a in range(16)], t0, tcyc)


def count_bits(cols, checks, vth=None):
    """Bits read back right, and the misses as (label, bit, wanted, got)."""
    t = column(cols, "time")
    if vth is None:
        vth = column(cols, "v(vdd)")[-1] / 2
    q = [column(cols, f"v(q{i})") for i in range(NBITS)]
    ok, misses = 0, []
    for when, word, label in checks:
        for i in range(NBITS):
            want = (word >> i) & 1
            got = 1 if value_at(t, q[i], when) > vth else 0
            if got == want:
                ok += 1
            else:
                misses.append((label, i, want, got))
    return ok, misses


def access(cols, reads, tcyc):
    """Worst CLK-rise-to-Q time over `reads` = [(clk rise time, expected word, previous word)].

    Only bits that change are timed (a bit that holds has no edge); each must cross VDD/2 in
    its own direction before the next CLK rise, or the read fails."""
    t = column(cols, "time")
    vdd = column(cols, "v(vdd)")[-1]
    clk = column(cols, "v(clk)")
    q = [column(cols, f"v(q{i})") for i in range(NBITS)]
    worst = (-1.0, None)
    for rise_guess, word, prev in reads:
        tclk = crossing(t, clk, vdd / 2, True, rise_guess - 1 * NS, rise_guess + 1 * NS)
        if tclk is None:
            raise MeasureError(f"no CLK rise near {rise_guess:.4g} s")
        for i in range(NBITS):
            want, was = (word >> i) & 1, (prev >> i) & 1
            if want == was:
                continue
            tq = crossing(t, q[i], vdd / 2, want == 1, tclk, tclk + tcyc)
            if tq is None:
                raise MeasureError(f"Q{i} never {'rose' if want else 'fell'} after CLK at {tclk:.4g} s")
            if tq - tclk > worst[0]:
                worst = (tq - tclk, (i, "rise" if want else "fall", tclk))
    if worst[1] is None:
        raise MeasureError("no bit changed in the timed reads")
    return worst


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    what = argv[1]
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "q.txt")
    try:
        cols = read_wrdata(path)
        t0, tcyc = timebase(cols)
        if what == "access":
            timed, holds = access_reads(t0, tcyc)
            tacc, (bit, edge, tclk) = access(cols, timed, tcyc)
            ok, misses = count_bits(cols, holds)
            print(f"t_access_ns = {tacc / NS:.4f}")
            print(f"# worst: Q{bit} {edge} after the CLK rise at {tclk / NS:.2f} ns")
            print(f"hold_bits_ok = {ok}")
            for label, b, want, got in misses[:8]:
                print(f"# miss: {label} bit {b} wanted {want} read {got}")
        elif what in SCHEDULES or what == "rettrip":
            checks = rettrip_checks(cols, t0, tcyc) if what == "rettrip" else SCHEDULES[what](t0, tcyc)
            ok, misses = count_bits(cols, checks)
            print(f"bits_ok = {ok}")
            if what == "shortclk":
                timed, _ = access_reads(t0, tcyc)
                tacc, _ = access(cols, timed, tcyc)
                print(f"t_access_ns = {tacc / NS:.4f}")
            print(f"bits_missed = {len(misses)}")
            for label, bit, want, got in misses[:8]:
                print(f"# miss: {label} bit {bit} wanted {want} read {got}")
        else:
            raise MeasureError(f"unknown schedule {what}")
    except MeasureError as e:
        print(f"readback: {e}", file=sys.stderr)
        if what == "access":
            print("t_access_ns = 1e9")
            print("hold_bits_ok = -1")
        else:
            print("bits_ok = -1")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
