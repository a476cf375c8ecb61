"""Known-answer tests of tools/readback.py (the read-back and access measurements)."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import readback as rb  # noqa: E402

NS = 1e-9
T0, TCYC = 300 * NS, 20 * NS     # the time base written into each wave, as a deck writes it


def write_wave(path, t, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for k, tk in enumerate(t):
            f.write(f"{tk:.6e} " + " ".join(f"{cols[n][k]:.6e}" for n in names) + "\n")


def macro_wave(checks, vdd=1.2, flip=None, late=None, tcyc=TCYC, t0=T0):
    """Q waveforms that show each expected word from 5 ns after its cycle's rise.

    flip = (check index, bit) reads that bit wrong; late = (check index, bit) makes that bit
    settle 0.1 ns after its sample point (an edge on the wrong side of the sample)."""
    t = [0.0]
    q = [[0.0] for _ in range(16)]

    def step(when, levels):
        t.extend([when, when + 0.05 * NS])
        for bit in range(16):
            q[bit].extend([q[bit][-1], levels[bit]])

    for idx, (when, word, _) in enumerate(checks):
        levels = [((word >> bit) & 1) * vdd for bit in range(16)]
        if flip is not None and flip[0] == idx:
            levels[flip[1]] = vdd - levels[flip[1]]
        right = list(levels)
        if late is not None and late[0] == idx:
            levels[late[1]] = q[late[1]][-1]
        step(when + rb.EARLY - tcyc + 5 * NS, levels)
        if late is not None and late[0] == idx:
            step(when + 0.1 * NS, right)
    t.append(checks[-1][0] + 10 * NS)
    for bit in range(16):
        q[bit].append(q[bit][-1])
    cols = {"v(vdd)": [vdd] * len(t), "v(t0_ns)": [t0 / NS] * len(t), "v(tcyc_ns)": [tcyc / NS] * len(t)}
    cols.update({f"v(q{i})": q[i] for i in range(16)})
    return t, cols


class ReadbackTest(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.path = os.path.join(self.dir, "q.txt")

    def run_checker(self, **kw):
        checks = rb.SCHEDULES["checker"](T0, TCYC)
        t, cols = macro_wave(checks, **kw)
        write_wave(self.path, t, cols)
        return rb.count_bits(rb.read_wrdata(self.path), checks)

    def test_all_right_is_512(self):
        ok, misses = self.run_checker()
        self.assertEqual(ok, 512)
        self.assertEqual(misses, [])

    def test_one_wrong_bit_is_511(self):
        ok, misses = self.run_checker(flip=(20, 7))
        self.assertEqual(ok, 511)
        self.assertEqual(misses[0][1], 7)

    def test_bit_settling_after_the_sample_is_a_miss(self):
        ok, _ = self.run_checker(late=(3, 0))
        self.assertEqual(ok, 511)

    def test_schedules_differ_and_cover_both_values(self):
        words = [w for _, w, _ in rb.SCHEDULES["words"](T0, TCYC)[:16]]
        self.assertEqual(len(set(words)), 16)
        checker = [w for _, w, _ in rb.SCHEDULES["checker"](T0, TCYC)]
        self.assertEqual(checker[0], 0xAAAA)
        self.assertEqual(checker[1], 0x5555)
        self.assertEqual(checker[16], 0x5555)   # first read of the inverse, address 0

    def test_missing_file_fails(self):
        with self.assertRaises(rb.MeasureError):
            rb.read_wrdata(os.path.join(self.dir, "none.txt"))
        self.assertEqual(rb.main(["readback.py", "checker", os.path.join(self.dir, "none.txt")]), 1)

    def test_garbled_and_short_rows_fail(self):
        for name in ("garbled_q.txt", "short_row_q.txt"):
            with self.assertRaises(rb.MeasureError):
                rb.read_wrdata(os.path.join(HERE, "cases", name))

    def test_time_base_from_the_file(self):
        # a 10 ns deck read with the schedule of its own time base reads 512; read on a 20 ns
        # schedule (a factor of 2 in the cycle) the same wave loses bits
        checks10 = rb.SCHEDULES["checker"](T0, 10 * NS)
        t, cols = macro_wave(checks10, tcyc=10 * NS)
        write_wave(self.path, t, cols)
        got = rb.read_wrdata(self.path)
        self.assertEqual(rb.timebase(got), (T0, 10 * NS))
        self.assertEqual(rb.count_bits(got, rb.SCHEDULES["checker"](*rb.timebase(got)))[0], 512)
        with self.assertRaises(rb.MeasureError):   # the 20 ns schedule runs past the 10 ns wave
            rb.count_bits(got, rb.SCHEDULES["checker"](T0, TCYC))

    def test_missing_time_base_fails(self):
        write_wave(self.path, [0, 1e-9], {"v(vdd)": [1.2, 1.2], "v(q0)": [0, 0]})
        with self.assertRaises(rb.MeasureError):
            rb.timebase(rb.read_wrdata(self.path))
        self.assertEqual(rb.main(["readback.py", "checker", self.path]), 1)

    def test_retention_first_read_cycle(self):
        # the deck's rd0 column sets the reads: cycle 45 (45 - 2 = 43 is no multiple of 16) is
        # refused, 50 (48) gives reads at 50..65, a whole cycle later than 49 would
        for rd0, ok in ((50, True), (45, False), (18, False)):
            cols = {"time": [0.0, 1e-6], "v(rd0_cyc)": [rd0, rd0]}
            if ok:
                checks = rb.rettrip_checks(cols, T0, TCYC)
                self.assertEqual(len(checks), 16)
                self.assertAlmostEqual(checks[0][0], T0 + 51 * TCYC - rb.EARLY)
                self.assertEqual(checks[0][1], 0xAAAA)
                self.assertEqual(checks[1][1], 0x5555)
            else:
                with self.assertRaises(rb.MeasureError):
                    rb.rettrip_checks(cols, T0, TCYC)
        with self.assertRaises(rb.MeasureError):
            rb.rettrip_checks({"time": [0.0, 1e-6]}, T0, TCYC)

    def test_run_that_stopped_short_fails(self):
        checks = rb.SCHEDULES["checker"](T0, TCYC)
        t, cols = macro_wave(checks)
        cut = len(t) // 2
        write_wave(self.path, t[:cut], {k: v[:cut] for k, v in cols.items()})
        with self.assertRaises(rb.MeasureError):
            rb.count_bits(rb.read_wrdata(self.path), checks)

    def test_missing_q_column_fails(self):
        write_wave(self.path, [0, 1e-9], {"v(vdd)": [1.2, 1.2], "v(q0)": [0, 0]})
        with self.assertRaises(rb.MeasureError):
            rb.count_bits(rb.read_wrdata(self.path), rb.SCHEDULES["checker"](T0, TCYC))


class AccessTest(unittest.TestCase):
    def wave(self, delays):
        """CLK rises at 10 ns (0.1 ns edge); bit i moves delays[i] ns after CLK's 50 % point."""
        vdd = 1.0
        t = [0, 10e-9, 10.1e-9]
        clk = [0, 0, vdd]
        q = {i: [0.0, 0.0, 0.0] for i in range(16)}
        events = sorted(set(10.05e-9 + d * NS for d in delays.values()))
        for e in events:
            t += [e - 0.05e-9, e + 0.05e-9]
            clk += [vdd, vdd]
            for i in range(16):
                hit = i in delays and abs(10.05e-9 + delays[i] * NS - e) < 1e-15
                before = q[i][-1]
                after = vdd if hit else before
                q[i] += [before, after]
        t.append(40e-9)
        clk.append(vdd)
        for i in range(16):
            q[i].append(q[i][-1])
        cols = {"time": t, "v(vdd)": [vdd] * len(t), "v(clk)": clk}
        cols.update({f"v(q{i})": q[i] for i in range(16)})
        return cols

    def test_known_access(self):
        cols = self.wave({i: 2.0 for i in range(16)})
        tacc, (bit, edge, _) = rb.access(cols, [(10.05e-9, 0xFFFF, 0x0000)], TCYC)
        self.assertAlmostEqual(tacc / NS, 2.0, places=2)
        self.assertEqual(edge, "rise")

    def test_worst_bit_in_both_orders(self):
        for slow in (0, 15):
            delays = {i: 2.0 for i in range(16)}
            delays[slow] = 3.5
            tacc, (bit, _, _) = rb.access(self.wave(delays), [(10.05e-9, 0xFFFF, 0x0000)], TCYC)
            self.assertAlmostEqual(tacc / NS, 3.5, places=2)
            self.assertEqual(bit, slow)

    def test_wrong_edge_direction_fails(self):
        cols = self.wave({i: 2.0 for i in range(16)})
        with self.assertRaises(rb.MeasureError):
            rb.access(cols, [(10.05e-9, 0x0000, 0xFFFF)], TCYC)   # expects falls; the bits rose


if __name__ == "__main__":
    unittest.main()
