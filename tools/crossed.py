#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = 'signoff/lane.toml'
KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.tech' / 'ngspice'
KIT_CORNERS = {'process': ('tt', 'ss', 'ff', 'sf', 'fs'), 'res': ('typ', 'wcs', 'bcs'),
               'cap': ('typ', 'wcs', 'bcs'), 'hbt': ('typ', 'wcs', 'bcs')}
OSDI = ('mosvar.osdi', 'psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi')

# shortest first, so a stopped run leaves the long benches out, not the short ones
BENCHES = ('termination', 'bias', 'cml_latch', 'ctle', 'dfe_mux', 'cml2cmos', 'ctle_pulse', 'cmos_dff',
           'slicer', 'deser')
POST = {'deser': 'python3 benches/deser_check.py'}
MINUTES = {'deser': 90, 'slicer': 60}
DEFAULT_MINUTES = 30

LV_MAX = 1.32
NPN_VCE_MAX = 1.6
TAIL_MIN = 0.25
DFE_LOOP_MAX = 60


@dataclass(frozen=True)
class Budget:
    figure: str
    low: float = None
    high: float = None
    source: str = ''

    def excess(self, value):
        over = [value - self.high] if self.high is not None else []
        under = [self.low - value] if self.low is not None else []
        return max(over + under) if over or under else 0.0

    def misses(self, value):
        return self.excess(value) > 0

    def limit(self):
        if self.low is not None and self.high is not None:
            return '%g to %g' % (self.low, self.high)
        return ('>= %g' % self.low) if self.low is not None else ('<= %g' % self.high)


def lv(*names):
    return [Budget(n, high=LV_MAX, source='sg13_lv rating') for n in names]


def npn(*names):
    return [Budget(n, high=NPN_VCE_MAX, source='npn13G2 rating') for n in names]


def tail(*names):
    return [Budget(n, low=TAIL_MIN, source='sg13_lv tail headroom') for n in names]


# figures held to a budget; a name may hold * as in a file pattern
BUDGETS = {
    'bias': lv('max_lv_v'),
    'clk_path': npn('vce_rx1_max', 'vce_rx2_max', 'vce_buf_max', 'vce_ef_max')
    + lv('rx_tail_max', 'rx_tail2_max', 'buf_tail_max', 'buf_sink_max', 'div_sink_max', 'div_tail_max')
    + tail('rx_tail_min', 'rx_tail2_min', 'buf_tail_min', 'latch_tail_min'),
    'cml2cmos': lv('gate_max_v', 'gate_max_n_v')
    + [Budget('duty_pct', 45, 55, 'duty cycle at 1.25 GHz'),
       Budget('fmax_over_1g25', low=1, source='full swing at 1.25 GHz')],
    'cml_latch': npn('vce_max_v') + lv('tail_max_v') + tail('tail_min_v') + [Budget('setup_ps', source='measured')],
    'ctle': npn('hbt_vce_max_v') + lv('lv_vmax_v'),
    'ctle_pulse': lv('tail_v') + [Budget('boost_merit_mv', source='measured')],
    'deser': [Budget('errors', high=0, source='bit order'), Budget('words', low=1, source='words compared'),
              Budget('mon_errors_start*', high=0, source='bit order'),
              Budget('setup_pct_*', low=20, source='20 % of the incoming bit'),
              Budget('hold_pct_*', low=20, source='20 % of the incoming bit')],
    'dfe_mux': npn('vce_a_max', 'vce_b_max', 'vce_sel_max', 'vce_ck_max', 'vce_ef_max')
    + lv('tail_max', 'tail_latch_max', 'sink_max') + tail('tail_sel_min', 'tail_latch_min')
    + [Budget('loop_ps', high=DFE_LOOP_MAX, source='DFE loop')],
    'slicer': npn('npn_vce_max_v') + lv('lv_node_max_v')
    + [Budget('sensitivity_mv', high=999, source='search found a level')],
    'termination': [Budget('rdiff_ohm', 80, 125, 'termination row'),
                    Budget('cpad_ff', low=200, source='pad_capacitance row')],
    'cmos_dff': [Budget('div_fmax_over_1g25', low=1, source='toggles at 1.25 GHz'),
             Budget('flop_setup_ps', source='measured'), Budget('flop_hold_ps', source='measured')],
}
EVERY_BENCH = [Budget('soa_warnings', high=0, source='npn13G2 rating, warn=1')]

# measures that a bench's own search expects to fail now and then
MAY_FAIL = {
    'cml2cmos': ('u1', 'u2', 'u3', 'vlow', 'vhigh'),
    'cml_latch': ('qend',),
    'dfe_mux': ('qend', 'qendn'),
    'cmos_dff': ('p', 'vlow', 'vhigh', 'tq', 'td', 'vq'),
}

FIGURE = re.compile(r'^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)')
NUMBER = re.compile(r'^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$')
FAILED_MEASURE = re.compile(r'^\s*meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!')
ERRORS = (
    re.compile(r'^\s*Error\b', re.IGNORECASE),
    re.compile(r'Transient op failed'),
    re.compile(r'[Tt]imestep too small'),
    re.compile(r'simulation\(s\) aborted'),
    re.compile(r'not measured'),
    re.compile(r'Traceback'),
)
MEASURE_ERROR = re.compile(r'^\s*Error: measure\s+(\w+)\b')
SOA_WARNING = re.compile(r'^.*has exceeded Vce_max.*$', re.MULTILINE)
INSTANCE = re.compile(r'Instance:\s*(\S+)')


@dataclass
class Crossing:
    name: str
    base: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: dict = field(default_factory=dict)
    moved: tuple = ()

    def own_header(self):
        return any(k in self.moved for k in ('process', 'res', 'cap', 'hbt'))

    def label(self):
        return '%s MOS, res %s, cap %s, hbt %s, %g C, vdd %g V, vcc %g V' % (
            self.process, self.res, self.cap, self.hbt, self.temp, self.vdd, self.params.get('vcc', 0))


# each crossing is a locked corner with some of its keys moved
CROSSINGS = (
    ('cold', 'cold', {}),
    ('cold_high', 'cold', {'vdd': 1.26, 'vcc': 2.625}),
    ('fast_hot_low', 'fast', {'temp': 85, 'vdd': 1.14, 'vcc': 2.375}),
    ('ss_rc_bcs', 'slow', {'res': 'bcs', 'cap': 'bcs'}),
    ('ff_rc_wcs', 'fast', {'res': 'wcs', 'cap': 'wcs'}),
    ('ss_hbt_bcs', 'slow', {'hbt': 'bcs'}),
    ('ff_hbt_wcs', 'fast', {'hbt': 'wcs'}),
)


def load_config(path=CONFIG):
    config = {}
    queue = [ROOT / path]
    while queue:
        with open(queue.pop(0), 'rb') as f:
            part = tomllib.load(f)
        if 'include' in part:
            includes = part.pop('include')
            queue += [ROOT / p for p in ([includes] if isinstance(includes, str) else includes)]
        for key, value in part.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def make_crossing(name, corner, moved):
    params = dict(corner.get('params', {}))
    keys = {k: corner.get(k, 'typ') for k in ('res', 'cap', 'hbt')}
    keys.update(process=corner['process'], vdd=corner['vdd'], temp=corner['temp'])
    for key, value in moved.items():
        if key in keys:
            keys[key] = value
        else:
            params[key] = value
    for group, allowed in KIT_CORNERS.items():
        if keys[group] not in allowed:
            raise ValueError('crossing %s: %s corner %r is not in the kit' % (name, group, keys[group]))
    return Crossing(name, corner['name'], keys['process'], keys['vdd'], keys['temp'], keys['res'],
                    keys['cap'], keys['hbt'], params, tuple(moved))


def crossings(config):
    corners = {c['name']: c for c in config.get('corner', [])}
    result = []
    for name, base, moved in CROSSINGS:
        if base not in corners:
            raise ValueError('crossing %s: no locked corner %s' % (name, base))
        result.append(make_crossing(name, corners[base], moved))
    return result


def kit_header(crossing, options='', kit=KIT):
    models = kit / 'models'
    lines = ['* run at %s, tools/crossed.py' % crossing.label(),
             '.lib %s mos_%s' % (models / 'cornerMOSlv.lib', crossing.process),
             '.lib %s mos_%s' % (models / 'cornerMOShv.lib', crossing.process),
             '.lib %s res_%s' % (models / 'cornerRES.lib', crossing.res),
             '.lib %s cap_%s' % (models / 'cornerCAP.lib', crossing.cap),
             '.lib %s hbt_%s' % (models / 'cornerHBT.lib', crossing.hbt),
             '.lib %s dio_%s' % (models / 'cornerDIO.lib', crossing.process),
             '.include %s' % (models / 'sg13g2_bondpad.lib'),
             ('.option seed=1 ' + options).strip(),
             '.temp %g' % crossing.temp,
             '.param vdd=%g' % crossing.vdd]
    lines += ['.param %s=%g' % (k, v) for k, v in crossing.params.items()]
    return '\n'.join(lines) + '\n'


def spiceinit(kit=KIT):
    lines = ['set num_threads=1', 'set ng_nomodcheck', 'set norefvalue', 'set numdgt=10']
    lines += ['osdi %s' % (kit / 'osdi' / name) for name in OSDI]
    return '\n'.join(lines) + '\n'


def own_deck(bench_text, header, root=ROOT):
    body = bench_text.split('\n', 1)[1] if '\n' in bench_text else ''
    body = body.replace('$ROOT', str(root))
    return header + '.include cells.spice\n' + body


def parse_log(text, may_fail=()):
    """Figures (every value printed under each name) and the reasons the run is void."""
    figures = {}
    reasons = []
    failed = set()
    for line in text.splitlines():
        m = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if m:
            failed.add(m.group(1))
            continue
        if any(e.search(line) for e in ERRORS):
            reasons.append(line.strip()[:120])
            continue
        m = FIGURE.match(line)
        if m:
            figures.setdefault(m.group(1), []).append(m.group(2))
    for name in sorted(failed - set(may_fail)):
        reasons.append('failed measure %s' % name)
    # a device placed by the bench itself (q.xname.qnpn13g2) is no part of the block under test
    block = bench = 0
    for line in SOA_WARNING.findall(text):
        m = INSTANCE.search(line)
        if m and m.group(1).count('.') <= 2:
            bench += 1
        else:
            block += 1
    figures['soa_warnings'] = [str(block)]
    figures['soa_bench_warnings'] = [str(bench)]
    return figures, reasons


def matching(figures, pattern):
    return sorted(n for n in figures if fnmatch.fnmatchcase(n, pattern))


def judge(bench, figures, reasons):
    """pass, miss or fail, with the reasons and the worst value of each budget figure."""
    reasons = list(reasons)
    misses = []
    worst = {}
    for budget in BUDGETS.get(bench, []) + EVERY_BENCH:
        names = matching(figures, budget.figure)
        if not names:
            reasons.append('no figure %s' % budget.figure)
            continue
        for name in names:
            values = []
            for text in figures[name]:
                if NUMBER.match(text):
                    values.append(float(text))
                else:
                    reasons.append('%s = %r is no number' % (name, text))
            if not values:
                continue
            value = max(values, key=budget.excess)
            worst[name] = value
            if budget.misses(value):
                misses.append('%s = %.4g (%s, %s)' % (name, value, budget.limit(), budget.source))
    if reasons:
        return 'fail', reasons, worst
    if misses:
        return 'miss', misses, worst
    return 'pass', [], worst


def uses(deck_text, name):
    return re.search(r'\{[^}]*\b%s\b[^}]*\}' % re.escape(name), deck_text) is not None


def bench_files(bench, config):
    deck = 'benches/%s.sp' % bench
    paths = [deck] + [config['library']['schematic'].format(cell=c) for c in config['library']['cells']]
    paths += re.findall(r'^\s*\.include\s+\$ROOT/(\S+)', (ROOT / deck).read_text(), re.MULTILINE)
    if bench in POST:
        paths.append(POST[bench].split()[-1])
    return paths


def source_state(bench, config):
    """The last commit of the files a bench reads, and those of them changed since."""
    paths = bench_files(bench, config)
    commit = subprocess.run(['git', 'log', '-1', '--format=%h', '--'] + paths, cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(['git', 'status', '--porcelain', '--'] + paths, cwd=ROOT,
                           capture_output=True, text=True).stdout.split()[1::2]
    return commit + (' with %s changed' % ', '.join(dirty) if dirty else '')


def write_config(out, config):
    lines = ['include = "signoff/lane.limits.toml"', '', '[library]']
    lines.append('cells = [%s]' % ', '.join('"%s"' % c for c in config['library']['cells']))
    lines.append('schematic = "%s"' % config['library']['schematic'])
    lines += ['', '[spice]']
    lines += ['%s = %s' % (k, json.dumps(v)) for k, v in config.get('spice', {}).items()]
    for bench in BENCHES:
        lines += ['', '[[bench]]', 'name = "%s"' % bench, 'deck = "benches/%s.sp"' % bench]
        if bench in POST:
            lines.append('post = "%s"' % POST[bench])
        if bench in MAY_FAIL:
            lines.append('may_fail = [%s]' % ', '.join('"%s"' % n for n in MAY_FAIL[bench]))
        lines.append('minutes = %d' % MINUTES.get(bench, DEFAULT_MINUTES))
    path = out / 'crossed.toml'
    path.write_text('\n'.join(lines) + '\n')
    return path


def run_signoff(crossing, bench, out, toml, timeout):
    folder = out / crossing.name / bench
    deck_text = (ROOT / 'benches' / ('%s.sp' % bench)).read_text()
    command = ['signoff', 'sim', str(toml.relative_to(ROOT)), bench, '--corner', crossing.base, '-j', '1',
               '--out', str(folder.relative_to(ROOT))]
    skipped = []
    for key in crossing.moved:
        value = crossing.vdd if key == 'vdd' else crossing.temp if key == 'temp' else crossing.params[key]
        if key in ('vdd', 'vcc') and not uses(deck_text, key):
            skipped.append(key)
            continue
        command += ['--at', '%s=%g' % (key, value)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return ['time-out after %d s' % timeout], ' '.join(command), skipped
    (folder / 'signoff.out').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return ['signoff sim exit %d' % done.returncode], ' '.join(command), skipped
    return [], ' '.join(command), skipped


def run_own(crossing, bench, out, options, timeout):
    folder = out / crossing.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    config = load_config()
    cells = ''.join((ROOT / config['library']['schematic'].format(cell=c)).read_text()
                    for c in config['library']['cells'])
    (folder / 'cells.spice').write_text(cells)
    (folder / '.spiceinit').write_text(spiceinit())
    deck = own_deck((ROOT / 'benches' / ('%s.sp' % bench)).read_text(), kit_header(crossing, options))
    (folder / 'run.sp').write_text(deck)
    command = ['ngspice', '-b', 'run.sp']
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing.name,
               SIGNOFF_PROCESS=crossing.process, SIGNOFF_VDD='%g' % crossing.vdd,
               SIGNOFF_TEMP='%g' % crossing.temp, SIGNOFF_SEED='1', ROOT=str(ROOT),
               **{'SIGNOFF_%s' % k.upper(): '%g' % v for k, v in crossing.params.items()})
    where = 'ngspice -b run.sp in %s' % folder.relative_to(ROOT)
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return ['time-out after %d s' % timeout], where, []
    (folder / 'run.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return ['ngspice exit %d' % done.returncode], where, []
    if bench in POST:
        post = subprocess.run(POST[bench].split() + [str(folder)], cwd=ROOT, env=env, capture_output=True,
                              text=True, timeout=timeout)
        (folder / 'post.log').write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            return ['%s exit %d' % (POST[bench], post.returncode)], where, []
    return [], where, []


def run_one(crossing, bench, out, toml, options):
    timeout = 60 * MINUTES.get(bench, DEFAULT_MINUTES)
    state = source_state(bench, load_config())
    if crossing.own_header():
        void, command, skipped = run_own(crossing, bench, out, options, timeout)
    else:
        void, command, skipped = run_signoff(crossing, bench, out, toml, timeout)
    record = {'crossing': crossing.name, 'bench': bench, 'command': command, 'source': state,
              'not_set': skipped, 'void': void}
    (out / crossing.name / bench / 'run.json').write_text(json.dumps(record, indent=1))
    result = judged(record, out)
    print('%-13s %-12s %-5s %s' % (crossing.name, bench, result['status'], '; '.join(result['why'])[:160]),
          flush=True)
    return result


def judged(record, out):
    """The record of a run, judged again from its logs with the budgets as they stand."""
    folder = out / record['crossing'] / record['bench']
    logs = sorted(folder.rglob('run.log')) + sorted(folder.rglob('post.log'))
    void = list(record['void']) + ([] if logs else ['no run.log'])
    text = '\n'.join(p.read_text(errors='replace') for p in logs)
    figures, log_void = parse_log(text, MAY_FAIL.get(record['bench'], ()))
    status, why, worst = judge(record['bench'], figures, void + log_void)
    bench_warnings = figures['soa_bench_warnings'][0]
    notes = [] if bench_warnings == '0' else ['%s SOA warnings on devices of the bench' % bench_warnings]
    return dict(record, status=status, why=why, worst=worst, notes=notes,
                figures={k: v[-1] for k, v in figures.items()})


def collect(out, chosen, benches):
    results = []
    for crossing in chosen:
        for bench in benches:
            path = out / crossing.name / bench / 'run.json'
            if path.exists():
                results.append(judged(json.loads(path.read_text()), out))
            else:
                results.append({'crossing': crossing.name, 'bench': bench, 'status': 'not run', 'why': [],
                                'source': ''})
    return results


def crossing_table(chosen):
    lines = ['.. list-table::', '   :header-rows: 1', '', '   * - Crossing', '     - From', '     - MOS',
             '     - Resistors', '     - Capacitors', '     - HBT', '     - Temperature', '     - vdd',
             '     - vcc', '     - Run by']
    for c in chosen:
        lines += ['   * - %s' % c.name, '     - %s' % c.base, '     - %s' % c.process, '     - %s' % c.res,
                  '     - %s' % c.cap, '     - %s' % c.hbt, '     - %g C' % c.temp, '     - %g V' % c.vdd,
                  '     - %g V' % c.params.get('vcc', 0),
                  '     - %s' % ('own header' if c.own_header() else 'signoff sim')]
    return '\n'.join(lines) + '\n'


# rows of the figure table: label, benches, figure names (patterns as in BUDGETS), worst is max or min
FIGURE_ROWS = (
    ('highest npn13G2 Vce, V', ('clk_path', 'cml_latch', 'ctle', 'dfe_mux', 'slicer'),
     ('vce_*', 'hbt_vce_max_v', 'npn_vce_max_v'), max),
    ('highest sg13_lv voltage, V', ('bias', 'clk_path', 'cml2cmos', 'ctle_pulse', 'dfe_mux', 'slicer'),
     ('max_lv_v', '*_tail_max', 'tail_max', 'tail_latch_max', '*sink_max', 'gate_max*', 'tail_v',
      'lv_node_max_v'), max),
    ('lowest CML tail voltage, V', ('clk_path', 'cml_latch', 'dfe_mux'), ('*tail*_min*',), min),
    ('termination, ohm (worst)', ('termination',), ('rdiff_ohm',), None),
    ('pad capacitance, fF (least)', ('termination',), ('cpad_ff',), min),
    ('DFE loop, ps', ('dfe_mux',), ('loop_ps',), max),
    ('CML latch set-up, ps', ('cml_latch',), ('setup_ps',), max),
    ('cml2cmos duty cycle, %', ('cml2cmos',), ('duty_pct',), None),
    ('cml2cmos top rate over 1.25 GHz', ('cml2cmos',), ('fmax_over_1g25',), min),
    ('Divider flop top rate over 1.25 GHz', ('cmos_dff',), ('div_fmax_over_1g25',), min),
    ('Divider flop set-up and hold, ps', ('cmos_dff',), ('flop_setup_ps', 'flop_hold_ps'), 'pair'),
    ('CTLE pulse boost code, main cursor and h1 (mV)', ('ctle_pulse',), ('boost', 'boost_main_mv', 'boost_h1_mv'),
     'pair'),
    ('slicer sensitivity, mV', ('slicer',), ('sensitivity_mv',), max),
)


def figure_cell(results, crossing, benches, patterns, worst):
    values = []
    for r in results:
        if r['crossing'] != crossing or r['bench'] not in benches or r['status'] in ('fail', 'not run'):
            continue
        pool = dict(r['figures'], **{k: v for k, v in r['worst'].items()})
        for pattern in patterns:
            for name in matching(pool, pattern):
                if NUMBER.match(str(pool[name])):
                    values.append(float(pool[name]))
    if not values:
        return '..'
    if worst == 'pair' or worst is None:
        return ' / '.join('%.4g' % v for v in values)
    return '%.4g' % worst(values)


def figure_table(results, names):
    lines = ['.. list-table::', '   :header-rows: 1', '', '   * - Figure']
    lines += ['     - %s' % n for n in names]
    for label, benches, patterns, worst in FIGURE_ROWS:
        lines.append('   * - %s' % label)
        lines += ['     - %s' % figure_cell(results, n, benches, patterns, worst) for n in names]
    return '\n'.join(lines) + '\n'


def rst_tables(results, names):
    """The status matrix, benches against crossings, and a table of every run that did not pass."""
    lines = ['.. list-table::', '   :header-rows: 1', '', '   * - Bench']
    lines += ['     - %s' % n for n in names]
    for bench in BENCHES:
        row = {r['crossing']: r['status'] for r in results if r['bench'] == bench}
        if not row:
            continue
        lines.append('   * - %s' % bench)
        lines += ['     - %s' % row.get(n, 'not run') for n in names]
    lines += ['', '.. list-table::', '   :header-rows: 1', '   :widths: 14 12 8 66', '',
              '   * - Crossing', '     - Bench', '     - Result', '     - Figure or reason']
    for r in results:
        if r['status'] == 'not run' or not (r['why'] or r.get('notes')):
            continue
        why = sorted(set(r['why']), key=r['why'].index) + r.get('notes', [])
        text = '; '.join(why[:4]) + ('; and %d more' % (len(why) - 4) if len(why) > 4 else '')
        lines += ['   * - %s' % r['crossing'], '     - %s' % r['bench'], '     - %s' % r['status'],
                  '     - %s' % text.replace('*', '\\*')]
    return '\n'.join(lines) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description='block benches at the crossed corners')
    parser.add_argument('--out', default='build/crossed')
    parser.add_argument('--crossing', action='append', help='this crossing only (repeatable)')
    parser.add_argument('--bench', action='append', help='this bench only (repeatable)')
    parser.add_argument('-j', '--jobs', type=int, default=1, help='simultaneous simulations')
    parser.add_argument('--collect', action='store_true', help='run nothing, gather the results in OUT')
    parser.add_argument('--rst', help='also write the result tables in reStructuredText to this file')
    args = parser.parse_args(argv)

    config = load_config()
    every = crossings(config)
    chosen = [c for c in every if not args.crossing or c.name in args.crossing]
    benches = [b for b in BENCHES if not args.bench or b in args.bench]
    unknown = set(args.crossing or []) - {c.name for c in chosen} | set(args.bench or []) - set(benches)
    if unknown or not chosen or not benches:
        parser.error('unknown or empty selection: %s' % ', '.join(sorted(unknown)))
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()

    if not args.collect:
        toml = write_config(out, config)
        options = config.get('spice', {}).get('options', '')
        print('commit %s, %d crossings, %d benches' % (head, len(chosen), len(benches)), flush=True)
        jobs = [(c, b) for b in benches for c in chosen]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(lambda job: run_one(job[0], job[1], out, toml, options), jobs))

    results = collect(out, every, BENCHES)
    record = {'commit': head, 'crossings': {c.name: c.label() for c in every}, 'results': results}
    (out / 'results.json').write_text(json.dumps(record, indent=1))
    with open(out / 'results.csv', 'w', newline='') as f:
        writer = csv.writer(f)
        writer.writerow(['crossing', 'bench', 'status', 'why', 'source'])
        for r in results:
            writer.writerow([r['crossing'], r['bench'], r['status'], '; '.join(r['why']), r['source']])
    if args.rst:
        names = [c.name for c in every]
        Path(args.rst).write_text(crossing_table(every) + '\n' + rst_tables(results, names) + '\n'
                                  + figure_table(results, names))
    counts = {s: sum(r['status'] == s for r in results) for s in ('pass', 'miss', 'fail', 'not run')}
    print('%d pass, %d miss, %d fail, %d not run' % tuple(counts.values()))
    return 0 if counts['pass'] == len(results) else 1


if __name__ == '__main__':
    sys.exit(main())
