#!/usr/bin/env python3
"""Checks the deserialiser bench: bit order of line0..31 and mon, and the timing windows at every boundary.

python3 benches/deser_check.py --sources   prints the PWL sources of benches/deser.sp
python3 benches/deser_check.py [DIR]       reads DIR/deser_start0.txt and DIR/deser_start1.txt (ngspice wrdata)
"""
import os
import sys

import numpy as np

UI = 100e-12
CK5_FIRST_RISE = 100e-12
EDGE = 37.5e-12
START_FILES = ['deser_start0.txt', 'deser_start1.txt']
WORD = 32
WORD_PERIOD = 32 * UI
SETTLE_WORDS = 3
RESET = 1.5e-9
STOP = 24e-9


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# a word of PRBS7 and its complement, so that every line and mon change at every word and each boundary is
# timed at every clock edge of the few words that the bench can afford at a 1 ps step
FIRST_WORD = prbs7(WORD)
SEQUENCE = FIRST_WORD + [1 - b for b in FIRST_WORD]
PERIOD = len(SEQUENCE)


def sent_bit(n):
    return SEQUENCE[n % PERIOD]


def monitor_bit(n):
    return 1 - SEQUENCE[n % PERIOD]


def serial_pwl(bits):
    """PWL of bits at 10 Gb/s between -1 and 1, bit n centred on CK5_FIRST_RISE + n UI, repeated every len(bits)."""
    span = UI * len(bits)
    points = [(0.0, 2 * bits[-1] - 1)]
    for n in range(len(bits)):
        t = CK5_FIRST_RISE - UI / 2 + n * UI
        points.append((t - EDGE / 2, 2 * bits[n - 1] - 1))
        points.append((t + EDGE / 2, 2 * bits[n] - 1))
    points.append((span, 2 * bits[-1] - 1))
    pairs = ['%.2fp %d' % (t * 1e12, v) for t, v in points]
    return '\n+ '.join(' '.join(pairs[k:k + 12]) for k in range(0, len(pairs), 12))


def print_sources():
    # even bits on the rising crossings of ck5, odd bits on the falling ones
    print('vpat pat 0 pwl(%s\n+ ) r=0' % serial_pwl(SEQUENCE))


def read_wrdata(path, t_stop=None):
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError('%s holds no waveform' % path)
    # ngspice writes what it has after a transient stops early, so only the last time point shows the end
    if t_stop is not None and data[-1, 0] < t_stop * (1 - 1e-6):
        raise ValueError('%s ends at %.4e s, before %.4e s' % (path, data[-1, 0], t_stop))
    names = [h.lower() for h in header]
    names = [n[2:-1] if n.startswith('v(') and n.endswith(')') else n for n in names]
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, x, level, rising):
    above = x > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[idx], x[idx + 1]
    return t[idx] + (level - x0) / (x1 - x0) * (t[idx + 1] - t[idx])


def all_crossings(t, x, level):
    return np.sort(np.concatenate([crossings(t, x, level, True), crossings(t, x, level, False)]))


def check_bits(w, vdd, t_reset):
    t = w['time']
    edges = crossings(t, w['clk_word'], vdd / 2, True)
    edges = edges[edges > t_reset]
    words = []
    for e in edges[SETTLE_WORDS:]:
        ts = e + WORD_PERIOD / 2
        if ts > t[-1]:
            break
        i = np.searchsorted(t, ts)
        line = [int(w['line%d' % k][i] > vdd / 2) for k in range(WORD)]
        words.append((line, int(w['mon'][i] > vdd / 2)))
    if len(words) < 3:
        raise ValueError('only %d words after reset' % len(words))
    best = None
    for n0 in range(PERIOD):
        errors = 0
        mon_errors = 0
        for k, (line, mon) in enumerate(words):
            base = n0 + WORD * k
            errors += sum(line[i] != sent_bit(base + i) for i in range(WORD))
            mon_errors += mon != monitor_bit(base)
        if best is None or errors + mon_errors < best[0] + best[1]:
            best = (errors, mon_errors, n0)
    errors, mon_errors, n0 = best
    # bit 0 must be an even bit; an odd offset means the even and odd lines were swapped
    if n0 % 2:
        errors += WORD * len(words)
    return errors, mon_errors, len(words), n0, edges[SETTLE_WORDS - 1]


def cmos_latch(name, element, data, ck, ckn, period):
    """Boundaries of a CMOS latch open while ck is high.

    It closes on the falling edge of ck and the rising edge of ckn; both are timed, so a skew between them
    counts against the window.
    """
    return [(name, element, (data,), (ck,), period, False), (name, element, (data,), (ckn,), period, True)]


def boundaries():
    """(boundary, element, data nets, clock nets as connected (transparent while first > second), bit period)."""
    b = []
    cml = lambda name, el, d, ck, period: b.append((name, el, (d + 'p', d + 'n'), ck, period, False))
    cmos = lambda name, el, d, ck, period, rising=True: b.append((name, el, (d,), (ck,), period, rising))
    # the mux latch launches on the rising crossing of ck5; two latches open in its phase pass the bit on, and
    # xeven, open in the other, closes on that crossing
    ck5, ck5_low = ('ck5p', 'ck5n'), ('ck5n', 'ck5p')
    cml('b0', 'xeven_a', 'de', ck5, 2 * UI)
    cml('b0', 'xeven_b', 'xdeser.e5a', ck5, 2 * UI)
    cml('b0', 'xeven', 'xdeser.e5b', ck5_low, 2 * UI)
    cml('b0', 'xmon_mux', 'dm', ck5, 2 * UI)
    cml('b0', 'xmon_a', 'xdeser.m5a', ck5, 2 * UI)
    cml('b0', 'xmon_b', 'xdeser.m5b', ck5, 2 * UI)
    cml('b0', 'xmon_even', 'xdeser.m5c', ck5_low, 2 * UI)
    c2 = ('xdeser.c2p', 'xdeser.c2n')
    c2b = ('xdeser.c2bp', 'xdeser.c2bn')
    swap = lambda ck: (ck[1], ck[0])
    for tag, d, ck in (('s2e', 'xdeser.e5', c2), ('s2o', 'do', c2b), ('s2m', 'xdeser.m5', c2)):
        cml('b1', tag + '_e1', d, ck, 2 * UI)
        if tag != 's2m':
            cml('b1', tag + '_l1', d, swap(ck), 2 * UI)
    # added latch on the earlier line: opens as the latch before it closes, a race of one clock-to-output
    for tag, ck in (('s2e', c2), ('s2o', c2b), ('s2m', c2)):
        cml('r1', tag + '_e2', 'xdeser.%s_e1' % tag, swap(ck), 4 * UI)
    c1 = ('xdeser.c1p', 'xdeser.c1n')
    c1b = ('xdeser.c1bp', 'xdeser.c1bn')
    for r, ck in enumerate((c1, c1, c1b, c1b)):
        cml('b2', 's1_%d_e1' % r, 'xdeser.l%d' % r, ck, 4 * UI)
        cml('b2', 's1_%d_l1' % r, 'xdeser.l%d' % r, swap(ck), 4 * UI)
    cml('b2', 's1m_e1', 'xdeser.mq2', c1, 4 * UI)
    for r, ck in enumerate((c1, c1, c1b, c1b)):
        cml('r2', 's1_%d_e2' % r, 'xdeser.s1_%d_e1' % r, swap(ck), 8 * UI)
    cml('r2', 's1m_e2', 'xdeser.s1m_e1', swap(c1), 8 * UI)
    period = {'b3': 8 * UI, 'r3': 16 * UI, 'b4': 16 * UI, 'r4': 32 * UI}
    latch = lambda name, element, d, ck, ckn: b.extend(cmos_latch(name, element, d, ck, ckn, period[name]))
    for stage, tag, ins, ck, ckn in (('3', 't6', ['cn%d' % r for r in range(8)], 'k625', 'k625n'),
                                     ('4', 't3', ['p%d' % s for s in range(16)], 'k312', 'k312n')):
        ck, ckn = 'xdeser.' + ck, 'xdeser.' + ckn
        mon_in = 'cnm' if tag == 't6' else 'pm'
        for r, d in list(enumerate(ins)) + [('m', mon_in)]:
            unit = '%s_%s' % (tag, r) if r != 'm' else tag + 'm'
            latch('b' + stage, unit + '_e1', 'xdeser.' + d, ck, ckn)
            if r != 'm':
                latch('b' + stage, unit + '_l1', 'xdeser.' + d, ckn, ck)
            # the later latches open as the one before them closes, a race of one clock-to-output
            latch('r' + stage, unit + '_e2', 'xdeser.%s_e1' % unit, ckn, ck)
            latch('r' + stage, unit + '_e3', 'xdeser.%s_e2' % unit, ck, ckn)
            if r != 'm':
                latch('r' + stage, unit + '_l2', 'xdeser.%s_l1' % unit, ck, ckn)
    # the logic captures line and mon on the falling edge of clk_word
    for k in range(32):
        cmos('b5', 'line%d' % k, 'line%d' % k, 'clk_word', 32 * UI, False)
    cmos('b5', 'mon', 'mon', 'clk_word', 32 * UI, False)
    return b


def windows(w, vdd, t_from, bounds=None):
    """Smallest set-up and hold window of each boundary: closing clock edge to the nearest data edge."""
    t = w['time']
    result = {}
    for name, element, data, clock, period, rising in (boundaries() if bounds is None else bounds):
        if len(data) == 2:
            x = w[data[0]] - w[data[1]]
            d_edges = all_crossings(t, x, 0.0)
            # a CML latch closes when its transparent-phase input falls below the other
            c_edges = crossings(t, w[clock[0]] - w[clock[1]], 0.0, False)
        else:
            d_edges = all_crossings(t, w[data[0]], vdd / 2)
            c_edges = crossings(t, w[clock[0]], vdd / 2, rising)
        c_edges = c_edges[c_edges > t_from]
        setup = hold = None
        for c in c_edges:
            before = d_edges[d_edges <= c]
            after = d_edges[d_edges > c]
            if len(before) == 0 or len(after) == 0:
                continue
            s, h = c - before[-1], after[0] - c
            setup = s if setup is None else min(setup, s)
            hold = h if hold is None else min(hold, h)
        if setup is None:
            raise ValueError('no data edge around the clock of %s' % element)
        old = result.get(name)
        if old is None:
            result[name] = [setup, hold, period, element, element]
        else:
            if setup < old[0]:
                old[0], old[3] = setup, element
            if hold < old[1]:
                old[1], old[4] = hold, element
    return result


def launch_delays(w, vdd, t_from):
    """Shortest and longest delay from a rising clk_word edge to the next change of line[31:0], and of mon."""
    t = w['time']
    edges = crossings(t, w['clk_word'], vdd / 2, True)
    edges = edges[edges > t_from]
    if len(edges) < 2:
        raise ValueError('fewer than two clk_word edges to time the launch from')
    result = {}
    for group, nets in (('line', ['line%d' % k for k in range(WORD)]), ('mon', ['mon'])):
        delays = []
        for net in nets:
            changes = all_crossings(t, w[net], vdd / 2)
            changes = changes[changes > edges[0]]
            launch = edges[np.searchsorted(edges, changes) - 1]
            delays.extend(changes - launch)
        if not delays:
            raise ValueError('%s never changes after %.3e s' % (group, edges[0]))
        result[group] = (min(delays), max(delays))
    return result


def input_delays(w, t_from):
    """Shortest and longest delay from a ck5 crossing to the next crossing of dep, dop and dm.

    dep and dm are timed from the rising differential crossing of ck5, dop from the falling one.
    """
    t = w['time']
    result = {}
    for name, rising in (('de', True), ('do', False), ('dm', True)):
        clock = crossings(t, w['ck5p'] - w['ck5n'], 0.0, rising)
        clock = clock[clock > t_from]
        changes = all_crossings(t, w[name + 'p'] - w[name + 'n'], 0.0)
        changes = changes[changes > clock[0]] if len(clock) else changes[:0]
        if len(clock) < 2 or len(changes) < 2:
            raise ValueError('%s: too few ck5 or data crossings after %.3e s' % (name, t_from))
        delays = changes - clock[np.searchsorted(clock, changes) - 1]
        result[name] = (delays.min(), delays.max())
    return result


def main():
    if '--sources' in sys.argv:
        print_sources()
        return 0
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.2'))
    t_reset = float(os.environ.get('DESER_RESET', str(RESET)))
    t_stop = float(os.environ.get('DESER_STOP', str(STOP)))
    failed = False
    worst = {}
    total_errors = 0
    words = []
    for phase, name in enumerate(START_FILES):
        path = os.path.join(folder, name)
        try:
            w = read_wrdata(path, t_stop)
            errors, mon_errors, count, n0, t_from = check_bits(w, vdd, t_reset)
            # every boundary is timed from the launch of the word ahead of the first word checked
            win = windows(w, vdd, t_from)
            launch = launch_delays(w, vdd, t_from)
            inputs = input_delays(w, t_from)
        except (OSError, ValueError, KeyError) as e:
            print('deser_check: start %d: %s' % (phase, e), file=sys.stderr)
            failed = True
            continue
        total_errors += errors + mon_errors
        words.append(count)
        print('errors_start%d = %d' % (phase, errors))
        print('mon_errors_start%d = %d' % (phase, mon_errors))
        print('words_start%d = %d' % (phase, count))
        print('timed_from_ns_start%d = %.2f' % (phase, t_from * 1e9))
        print('bit_offset_start%d = %d' % (phase, n0 % PERIOD))
        for net, (shortest, longest) in inputs.items():
            print('%s_after_ck5_min_ps_start%d = %.1f' % (net, phase, shortest * 1e12))
            print('%s_after_ck5_max_ps_start%d = %.1f' % (net, phase, longest * 1e12))
        for group, (shortest, longest) in launch.items():
            print('%s_launch_min_ps_start%d = %.1f' % (group, phase, shortest * 1e12))
            print('%s_launch_max_ps_start%d = %.1f' % (group, phase, longest * 1e12))
        for b, (s, h, period, es, eh) in win.items():
            old = worst.get(b)
            if old is None:
                worst[b] = [s, h, period, es, eh]
            else:
                if s < old[0]:
                    old[0], old[3] = s, es
                if h < old[1]:
                    old[1], old[4] = h, eh
    if failed:
        return 1
    print('errors = %d' % total_errors)
    print('words = %d' % min(words))
    for b in sorted(worst):
        s, h, period, es, eh = worst[b]
        if b.startswith('r'):
            print('race_setup_ps_%s = %.1f' % (b, s * 1e12))
            print('race_hold_ps_%s = %.1f' % (b, h * 1e12))
        else:
            print('setup_ps_%s = %.1f' % (b, s * 1e12))
            print('hold_ps_%s = %.1f' % (b, h * 1e12))
            print('setup_pct_%s = %.1f' % (b, 100 * s / period))
            print('hold_pct_%s = %.1f' % (b, 100 * h / period))
        print('# %s worst set-up at %s, worst hold at %s' % (b, es, eh))
    return 0


if __name__ == '__main__':
    sys.exit(main())
