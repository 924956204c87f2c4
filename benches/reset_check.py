#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.crossings import crossings as edge_times  # noqa: E402
from measure.device_voltage import GROUND, flatten, parse_subckts  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

K1_PERIOD = 0.8e-9
CASES = ('high', 'low', 'run0', 'run1', 'run2', 'run3')
HELD = {'high': True, 'low': False}
# nets of deser_clock that must switch cleanly once released, by their name inside it or on its ports
NETS = ('sync1', 'sync2', 'rst_sync', 'div625', 'k625', 'k625n', 'div312', 'k312', 'k312n', 'clk_word')
PORTS = ('k1', 'rst_n', 'k625', 'k625n', 'k312', 'k312n', 'clk_word', 'vdd', 'vss')
PORT_NETS = {'k1': 'k1', 'rst_n': 'rst', 'k625': 'k625', 'k625n': 'k625n', 'k312': 'k312', 'k312n': 'k312n',
             'clk_word': 'clk_word'}
CELLS = ('deser', 'cmos_latch', 'cmos_latch_r', 'cmos_dff')
LV_DEVICES = {'sg13_lv_nmos', 'sg13_lv_pmos'}
# a level that does not come within this share of vdd of its rail is not a full swing
FULL_SWING = 0.1
# the slowest clean edge of these nets spends 141.5 ps between 20 % and 80 % at slow (div312 into the k312
# pre-driver); a longer stay in that band is a mid-level
EDGE_LIMIT = 200e-12
# the runs end at least this long after the last crossing that is judged, so that its level is complete
END_GUARD = 1e-9


def crossings(t, x, level):
    """Times at which x crosses level, either way, as (times, rising)."""
    rising = edge_times(t, x, level, "rising")
    falling = edge_times(t, x, level, "falling")
    times = np.concatenate([rising, falling])
    order = np.argsort(times, kind="stable")
    return times[order], np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])[order]


def partial_swings(t, x, vdd, t_from, t_to):
    """Count of crossings of vdd/2 in (t_from, t_to] after which x does not reach the far rail before it
    crosses again (within FULL_SWING of vdd), and the count of crossings judged."""
    if len(t) < 2 or len(t) != len(x):
        raise ValueError('garbled waveform')
    times, rising = crossings(t, x, vdd / 2)
    partial = judged = 0
    for k, (c, up) in enumerate(zip(times, rising)):
        if c <= t_from or c > t_to:
            continue
        stop = times[k + 1] if k + 1 < len(times) else t[-1]
        part = x[(t >= c) & (t <= stop)]
        reached = part.max() >= (1 - FULL_SWING) * vdd if up else part.min() <= FULL_SWING * vdd
        partial += not reached
        judged += 1
    return partial, judged


def longest_stay(t, x, vdd, t_from, t_to):
    """Longest single stay of x between 20 % and 80 % of vdd that starts in (t_from, t_to], and the count of
    stays longer than EDGE_LIMIT. A stay still open at the end of the data lasts to its end."""
    if len(t) < 2 or len(t) != len(x):
        raise ValueError('garbled waveform')
    inside = (x > 0.2 * vdd) & (x < 0.8 * vdd)
    longest, count = 0.0, 0
    k = 0
    n = len(t)
    while k < n:
        if not inside[k]:
            k += 1
            continue
        start = k
        while k < n and inside[k]:
            k += 1
        t0 = t[start - 1] if start > 0 else t[0]
        t1 = t[k] if k < n else t[-1]
        if t_from < t[start] <= t_to:
            longest = max(longest, t1 - t0)
            count += (t1 - t0) > EDGE_LIMIT
    return longest, count


def device_peaks(devices, waves):
    """{device path: (peak volts across any two terminals over the run, (net, net))}."""
    peaks = {}
    for path, _, nets in devices:
        levels = []
        for net in nets:
            if net in GROUND:
                levels.append(None)
            elif net in waves:
                levels.append(np.asarray(waves[net], dtype=float))
            else:
                raise KeyError('%s: no waveform for net %s' % (path, net))
        length = max(len(v) for v in levels if v is not None)
        stack = np.vstack([np.zeros(length) if v is None else v for v in levels])
        if not np.all(np.isfinite(stack)):
            raise ValueError('%s: waveform is not finite' % path)
        spread = stack.max(axis=0) - stack.min(axis=0)
        at = int(np.argmax(spread))
        high, low = int(np.argmax(stack[:, at])), int(np.argmin(stack[:, at]))
        peaks[path] = (float(spread[at]), (nets[high], nets[low]))
    return peaks


def block_of(path):
    """Group of a device inside deser_clock: sync, div625, div312 or drivers."""
    inner = path.split('.')[1] if '.' in path else path
    if inner.startswith(('xmk1', 'xsync', 'xmrs')):
        return 'sync'
    if inner.startswith('xdiv625'):
        return 'div625'
    if inner.startswith('xdiv312'):
        return 'div312'
    return 'drivers'


def worst_by_block(peaks):
    """{block: (volts, device, nets)} for the highest peak of each block, the first device on a tie."""
    worst = {}
    for path in sorted(peaks):
        volts, nets = peaks[path]
        block = block_of(path)
        if block not in worst or volts > worst[block][0]:
            worst[block] = (volts, path, nets)
    return worst


def clock_devices(case):
    texts = [(ROOT / 'circuits' / ('%s.sp' % cell)).read_text() for cell in CELLS]
    nets = ['vdd' if port == 'vdd' else '0' if port == 'vss' else '%s_%s' % (PORT_NETS[port], case)
            for port in PORTS]
    return flatten(parse_subckts(texts), 'deser_clock', nets, 'xclock_%s' % case, LV_DEVICES)


def node_waves(raw):
    """{net: volts} from raw names v(net); vdd as a net too."""
    waves = {}
    for name, values in raw.items():
        if name.startswith('v(') and name.endswith(')'):
            waves[name[2:-1]] = values
    return waves


def net_wave(waves, case, net):
    if net in PORT_NETS.values() or net in ('k625', 'k625n', 'k312', 'k312n', 'clk_word'):
        return waves['%s_%s' % (net, case)]
    return waves['xclock_%s.%s' % (case, net)]


def release_time(t, rst, vdd):
    times, rising = crossings(t, rst, vdd / 2)
    times = times[rising]
    if len(times) != 1:
        raise ValueError('rst_n rises %d times' % len(times))
    return float(times[0])


def check_case(t, waves, vdd, case):
    """Figures of one case: release phase or held level, runts, stays and toggles while reset."""
    rst = net_wave(waves, case, 'rst')
    k1 = net_wave(waves, case, 'k1')
    release = release_time(t, rst, vdd)
    figures = {}
    rises, rising = crossings(t, k1, vdd / 2)
    rises = rises[rising]
    if case in HELD:
        near = (t > release - 0.5e-9) & (t < release + 0.5e-9)
        ok = k1[near].min() > 0.9 * vdd if HELD[case] else k1[near].max() < 0.1 * vdd
        if not ok:
            raise ValueError('k1 is not held %s through the release of case %s' % (
                'high' if HELD[case] else 'low', case))
        start = rises[rises > release]
        if len(start) == 0:
            raise ValueError('k1 never runs again in case %s' % case)
        t_from = release
    else:
        before = rises[rises <= release]
        if len(before) == 0 or release - before[-1] > 1.5 * K1_PERIOD:
            raise ValueError('k1 is not running at the release of case %s' % case)
        figures['release_phase_%s' % case] = (release - before[-1]) / K1_PERIOD
        t_from = release
    sync = net_wave(waves, case, 'rst_sync')
    up, up_rising = crossings(t, sync, vdd / 2)
    up = up[up_rising & (up > release)]
    if len(up) == 0:
        raise ValueError('the synchroniser never releases the dividers in case %s' % case)
    after = rises[rises < up[0]]
    if len(after) == 0:
        raise ValueError('no k1 edge ahead of the dividers\' release in case %s' % case)
    figures['release_to_dividers_ns_%s' % case] = (up[0] - release) * 1e9
    figures['k1_edge_to_dividers_ps_%s' % case] = (up[0] - after[-1]) * 1e12
    div625 = net_wave(waves, case, 'div625')
    reset = (t > 1e-9) & (t < up[0])
    figures['divider_toggles_in_reset_%s' % case] = len(crossings(t[reset], div625[reset], vdd / 2)[0])
    t_to = t[-1] - END_GUARD
    runts = stays = 0
    longest = 0.0
    for net in NETS:
        x = net_wave(waves, case, net)
        partial, judged = partial_swings(t, x, vdd, t_from, t_to)
        if net not in ('sync1', 'sync2', 'rst_sync') and judged < 2:
            raise ValueError('%s does not switch after the release of case %s' % (net, case))
        stay, count = longest_stay(t, x, vdd, t_from, t_to)
        runts += partial
        stays += count
        longest = max(longest, stay)
        figures['# %s %s' % (case, net)] = '%d partial swings, longest stay %.1f ps, %d over %.0f ps' % (
            partial, stay * 1e12, count, EDGE_LIMIT * 1e12)
    figures['partial_swings_%s' % case] = runts
    figures['mid_level_stays_%s' % case] = stays
    figures['longest_stay_ps_%s' % case] = longest * 1e12
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.2'))
    try:
        raw = read_raw(os.path.join(folder, 'reset_release.raw'))
        t = raw['time']
        waves = node_waves(raw)
        results = {}
        worst = {}
        for case in CASES:
            results.update(check_case(t, waves, vdd, case))
            for block, (volts, path, nets) in worst_by_block(device_peaks(clock_devices(case), waves)).items():
                results['peak_v_%s_%s' % (block, case)] = volts
                if block not in worst or volts > worst[block][0]:
                    worst[block] = (volts, path, nets)
    except (OSError, ValueError, KeyError) as problem:
        print('reset_check: %s' % problem, file=sys.stderr)
        return 1
    for name, value in results.items():
        if name.startswith('#'):
            print('%s: %s' % (name, value))
        elif name.startswith(('partial_swings_', 'mid_level_stays_', 'divider_toggles')):
            print('%s = %d' % (name, value))
        elif name.startswith('peak_v_'):
            print('%s = %.3f' % (name, value))
        elif name.startswith('release_phase'):
            print('%s = %.3f' % (name, value))
        else:
            print('%s = %.1f' % (name, value))
    print('partial_swings = %d' % sum(results['partial_swings_%s' % case] for case in CASES))
    print('mid_level_stays = %d' % sum(results['mid_level_stays_%s' % case] for case in CASES))
    print('divider_toggles_in_reset = %d' % sum(results['divider_toggles_in_reset_%s' % case] for case in CASES))
    for block in ('sync', 'div625', 'div312', 'drivers'):
        volts, path, nets = worst[block]
        print('peak_v_%s = %.3f' % (block, volts))
        print('# %s: %.3f V on %s between %s and %s' % (block, volts, path, nets[0], nets[1]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
