import pytest

from tools import crossed

SLOW = {'name': 'slow', 'process': 'ss', 'vdd': 1.14, 'temp': 85, 'res': 'wcs', 'cap': 'wcs', 'hbt': 'wcs',
        'params': {'vcc': 2.375}}

LOG = '''Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1574
tail_max            =  8.427998e-01 at=  1.175000e-10
vce_a_max           =  9.595129e-01 at=  1.480000e-10
clk_to_q_ps = 1.2634900000e+01
qend                =  2.499746e+00
'''


def judged(bench, lines):
    figures, reasons = crossed.parse_log('\n'.join(lines), crossed.MAY_FAIL.get(bench, ()))
    return crossed.judge(bench, figures, reasons)


# parsing

def test_parse_reads_meas_echo_and_print():
    figures, reasons = crossed.parse_log(LOG)
    assert reasons == []
    assert float(figures['tail_max'][0]) == pytest.approx(0.8427998)
    assert float(figures['clk_to_q_ps'][0]) == pytest.approx(12.6349)
    assert 'Doing' not in figures and 'TEMP' not in figures
    assert figures['soa_warnings'] == ['0']


def test_failed_measure_voids_unless_expected():
    failed = ' meas tran tq when qd=0 rise=1 failed!\nError: measure  tq  when(WHEN) : out of interval\n'
    assert crossed.parse_log(failed)[1] == ['failed measure tq']
    assert crossed.parse_log(failed, may_fail=('tq',))[1] == []


@pytest.mark.parametrize('line', ['Error: no such vector tq', 'Transient op failed', 'doAnalyses: TRAN:  Timestep too small',
                                  'setup search: no captured lead in range, setup_ps not measured'])
def test_error_lines_void_the_run(line):
    assert crossed.parse_log(LOG + line + '\n')[1]


def test_soa_warnings_are_counted_apart_for_bench_devices():
    block = 'Instance: q.xdut.xq1.qnpn13g2 Model: xdut.xq1:npn13g2 Time: 1e-10 |Vce|=1.6128 has exceeded Vce_max=1.6\n'
    bench = 'Instance: q.xqf.qnpn13g2 Model: xqf:npn13g2 Time: 9e-10 |Vce|=2.375 has exceeded Vce_max=1.6\n'
    figures, _ = crossed.parse_log(LOG + block * 3 + bench * 2)
    assert (figures['soa_warnings'], figures['soa_bench_warnings']) == (['3'], ['2'])


def test_soa_warning_without_instance_counts_against_the_block():
    figures, _ = crossed.parse_log(LOG + '|Vce|=1.6128 has exceeded Vce_max=1.6\n')
    assert (figures['soa_warnings'], figures['soa_bench_warnings']) == (['1'], ['0'])


# budgets

def test_lv_rating_miss_names_the_figure():
    status, why, worst = judged('bias', ['max_lv_v = 1.33'])
    assert status == 'miss'
    assert worst['max_lv_v'] == 1.33
    assert 'max_lv_v = 1.33' in why[0]
    assert judged('bias', ['max_lv_v = 1.31'])[0] == 'pass'


@pytest.mark.parametrize('rdiff, status', [(79.0, 'miss'), (80.5, 'pass'), (124.5, 'pass'), (126.0, 'miss')])
def test_termination_has_two_bounds(rdiff, status):
    assert judged('termination', ['rdiff_ohm = %g' % rdiff, 'cpad_ff = 237.6'])[0] == status


def test_pad_capacitance_is_a_floor():
    assert judged('termination', ['rdiff_ohm = 100', 'cpad_ff = 118.8'])[0] == 'miss'


@pytest.mark.parametrize('values, worst', [((1.2, 1.7), 1.7), ((1.7, 1.2), 1.7)])
def test_worst_of_a_max_in_both_orders(values, worst):
    lines = ['vce_max_v = %g' % v for v in values] + ['tail_max_v = 0.8', 'tail_min_v = 0.7', 'setup_ps = 11.2']
    status, _, picked = judged('cml_latch', lines)
    assert (status, picked['vce_max_v']) == ('miss', worst)


@pytest.mark.parametrize('values', [(210.0, 190.0), (190.0, 210.0)])
def test_worst_of_a_min_in_both_orders(values):
    lines = ['rdiff_ohm = 100'] + ['cpad_ff = %g' % v for v in values]
    status, _, picked = judged('termination', lines)
    assert (status, picked['cpad_ff']) == ('miss', 190.0)


@pytest.mark.parametrize('values', [(78.0, 126.0), (126.0, 78.0)])
def test_worst_of_a_range_is_the_furthest_out(values):
    lines = ['rdiff_ohm = %g' % v for v in values] + ['cpad_ff = 230']
    assert judged('termination', lines)[2]['rdiff_ohm'] == 78.0


def test_wildcard_budget_reaches_every_boundary():
    lines = ['errors = 0', 'words = 12', 'mon_errors_start0 = 0', 'setup_pct_a = 35.0', 'setup_pct_b = 19.5',
             'hold_pct_a = 40.0']
    status, why, _ = judged('deser', lines)
    assert status == 'miss'
    assert len(why) == 1 and 'setup_pct_b = 19.5' in why[0]


# input that can't be judged

def test_missing_figure_fails():
    status, why, _ = judged('termination', ['rdiff_ohm = 100'])
    assert status == 'fail' and 'no figure cpad_ff' in why


@pytest.mark.parametrize('text', ['', 'nan', '1.2.3', '$&z'])
def test_garbled_value_fails(text):
    assert judged('bias', ['max_lv_v = %s' % text])[0] == 'fail'


def test_empty_log_fails():
    assert judged('ctle', [])[0] == 'fail'


def test_void_run_fails_even_with_good_figures():
    assert judged('bias', ['max_lv_v = 0.84', 'Transient op failed'])[0] == 'fail'


# crossings and header

def test_header_sets_each_device_group():
    crossing = crossed.make_crossing('ss_rc_bcs', SLOW, {'res': 'bcs', 'cap': 'bcs'})
    header = crossed.kit_header(crossing, "warn=1")
    assert header.count(' mos_ss\n') == 2
    for section in ('res_bcs', 'cap_bcs', 'hbt_wcs', 'dio_ss'):
        assert ' %s\n' % section in header
    assert '.temp 85\n' in header and '.param vdd=1.14\n' in header and '.param vcc=2.375\n' in header
    assert '.option seed=1 warn=1\n' in header
    assert crossing.own_header()


def test_supply_crossing_goes_through_signoff():
    crossing = crossed.make_crossing('cold_high', dict(SLOW, temp=-20), {'vdd': 1.26, 'vcc': 2.625})
    assert not crossing.own_header()
    assert (crossing.vdd, crossing.params['vcc'], crossing.res) == (1.26, 2.625, 'wcs')


def test_unknown_kit_corner_is_refused():
    with pytest.raises(ValueError):
        crossed.make_crossing('bad', SLOW, {'res': 'nokit'})


def test_crossings_stay_inside_the_specified_ranges():
    found = crossed.crossings(crossed.load_config())
    assert len(found) == len(crossed.CROSSINGS)
    for c in found:
        assert 1.14 <= c.vdd <= 1.26 and 2.375 <= c.params['vcc'] <= 2.625 and -20 <= c.temp <= 85
    pairs = {(c.process, c.res, c.hbt) for c in found}
    assert ('ss', 'bcs', 'wcs') in pairs and ('ff', 'wcs', 'bcs') in pairs
    assert ('ss', 'wcs', 'bcs') in pairs and ('ff', 'bcs', 'wcs') in pairs


def test_own_deck_drops_the_title_and_places_root():
    deck = crossed.own_deck('my bench\n.include $ROOT/circuits/deser.sp\n.end\n', '* header\n', root='/project')
    assert deck.splitlines() == ['* header', '.include cells.spice', '.include /project/circuits/deser.sp', '.end']


def test_deck_supply_use():
    assert crossed.uses('vcc vcc 0 {vcc}\n', 'vcc')
    assert not crossed.uses('vcc vcc 0 {vcc}\n', 'vdd')
    assert crossed.uses('vd d 0 pwl(0 0 1n {vdd})', 'vdd')


# result tables

def test_collect_judges_again_and_marks_a_missing_run(tmp_path):
    found = crossed.crossings(crossed.load_config())[:1]
    folder = tmp_path / found[0].name / 'bias'
    folder.mkdir(parents=True)
    (folder / 'run.json').write_text('{"crossing": "%s", "bench": "bias", "command": "", "source": "abc", '
                                     '"not_set": [], "void": []}' % found[0].name)
    (folder / 'run.log').write_text('max_lv_v = 1.4\n')
    results = crossed.collect(tmp_path, found, ('bias', 'ctle'))
    assert [r['status'] for r in results] == ['miss', 'not run']
    assert results[0]['worst']['max_lv_v'] == 1.4


def test_collect_fails_a_run_whose_log_is_gone(tmp_path):
    found = crossed.crossings(crossed.load_config())[:1]
    folder = tmp_path / found[0].name / 'bias'
    folder.mkdir(parents=True)
    (folder / 'run.json').write_text('{"crossing": "%s", "bench": "bias", "command": "", "source": "abc", '
                                     '"not_set": [], "void": []}' % found[0].name)
    result = crossed.collect(tmp_path, found, ('bias',))[0]
    assert result['status'] == 'fail' and 'no run.log' in result['why']


def test_a_void_run_stays_failed(tmp_path):
    found = crossed.crossings(crossed.load_config())[:1]
    folder = tmp_path / found[0].name / 'bias'
    folder.mkdir(parents=True)
    (folder / 'run.json').write_text('{"crossing": "%s", "bench": "bias", "command": "", "source": "abc", '
                                     '"not_set": [], "void": ["time-out after 1800 s"]}' % found[0].name)
    (folder / 'run.log').write_text('max_lv_v = 0.9\n')
    result = crossed.collect(tmp_path, found, ('bias',))[0]
    assert result['status'] == 'fail' and 'time-out after 1800 s' in result['why']


def test_rst_lists_each_run_that_did_not_pass():
    results = [{'crossing': 'cold', 'bench': 'bias', 'status': 'pass', 'why': []},
               {'crossing': 'cold', 'bench': 'ctle', 'status': 'miss', 'why': ['hbt_vce_max_v = 1.7 (<= 1.6)']},
               {'crossing': 'cold', 'bench': 'deser', 'status': 'fail', 'why': ['no figure setup_pct_*']},
               {'crossing': 'cold', 'bench': 'slicer', 'status': 'pass', 'why': [],
                'notes': ['5 SOA warnings on devices of the bench']}]
    text = crossed.rst_tables(results, ['cold', 'cold_high'])
    assert '     - 5 SOA warnings on devices of the bench' in text
    assert '     - hbt_vce_max_v = 1.7 (<= 1.6)' in text
    assert 'no figure setup_pct_\\*' in text
    assert text.count('not run') == 4


def test_crossing_table_names_the_route():
    found = crossed.crossings(crossed.load_config())
    text = crossed.crossing_table(found)
    assert text.count('own header') == sum(c.own_header() for c in found) == 4
    assert text.count('signoff sim') == 3


def test_bench_files_follow_includes_and_post():
    files = crossed.bench_files('deser', crossed.load_config())
    assert files[0] == 'benches/deser.sp'
    assert 'circuits/deser.sp' in files and 'benches/deser_check.py' in files and 'circuits/ctle.sp' in files
    assert 'channel/channel.sp' in crossed.bench_files('ctle_pulse', crossed.load_config())


def test_figure_cell_takes_the_worst_of_judged_runs_only():
    results = [{'crossing': 'cold', 'bench': 'dfe_mux', 'status': 'pass', 'figures': {}, 'worst': {'vce_ck_max': 1.3}},
               {'crossing': 'cold', 'bench': 'ctle', 'status': 'miss', 'figures': {}, 'worst': {'hbt_vce_max_v': 1.7}},
               {'crossing': 'cold', 'bench': 'cml_latch', 'status': 'fail', 'figures': {}, 'worst': {'vce_max_v': 9.0}}]
    benches, patterns = ('dfe_mux', 'ctle', 'cml_latch'), ('vce_*', 'hbt_vce_max_v')
    assert crossed.figure_cell(results, 'cold', benches, patterns, max) == '1.7'
    assert crossed.figure_cell(results[::-1], 'cold', benches, patterns, max) == '1.7'
    assert crossed.figure_cell(results, 'cold', benches, patterns, min) == '1.3'
    assert crossed.figure_cell(results, 'cold_high', benches, patterns, max) == '..'


def test_patterns_match_inside_names():
    figures = {'rx_tail_min': 1, 'latch_tail_min': 2, 'tail_min_v': 3, 'tail_max': 4}
    assert crossed.matching(figures, '*tail*_min*') == ['latch_tail_min', 'rx_tail_min', 'tail_min_v']
    assert crossed.matching(figures, 'tail_max') == ['tail_max']
    assert crossed.matching(figures, 'tail') == []


def test_deser_with_no_words_compared_misses():
    lines = ['errors = 0', 'words = 0', 'mon_errors_start0 = 0', 'setup_pct_a = 35.0', 'hold_pct_a = 40.0']
    status, why, _ = judged('deser', lines)
    assert status == 'miss' and 'words = 0' in why[0]
