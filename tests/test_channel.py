import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# 2048 points of 5 ps, 97.66 MHz bins up to 100 GHz
STEP = 5e-12
POINTS = 2048
WINDOW = STEP * POINTS
DF = 1 / WINDOW
UI = 100e-12

# 1 V open-circuit differential, 100 ps at half height, 10 ps edges
DELAY = 100e-12
EDGE = 10e-12
FLAT = 90e-12

LOADS = """rap ap_in 0 50
ran an_in 0 50
rlp vp_out 0 50
rln vn_out 0 50
rlap ap_out 0 50
rlan an_out 0 50
"""

DECK = """channel pulse
.include {channel}
vsp sp 0 dc 0 ac 0.5 pulse(0 0.5 {delay} {edge} {edge} {flat} 1)
vsn sn 0 dc 0 ac 0.5 180 pulse(0 -0.5 {delay} {edge} {edge} {flat} 1)
rsp sp vp_in 50
rsn sn vn_in 50
xch vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out 0 channel
""" + LOADS + """.control
set num_threads=1
set wr_singlescale
ac lin {bins} {df} {fmax}
let h = v(vp_out)-v(vn_out)
wrdata ac.txt real(h) imag(h)
ac lin 1 1k 1k
let h0 = v(vp_out)-v(vn_out)
wrdata dc.txt real(h0) imag(h0)
tran 0.5p {window} 0 0.5p
let y = v(vp_out)-v(vn_out)
linearize y
wrdata tran.txt y
echo "pulse deck done"
.endc
.end
"""


def run_deck(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = DECK.format(
        channel=ROOT / "channel" / "channel.sp", delay=DELAY, edge=EDGE, flat=FLAT,
        bins=POINTS // 2, df=DF, fmax=DF * POINTS // 2, window=WINDOW)
    (folder / "pulse.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    if done.returncode != 0 or not done.stdout.strip():
        pytest.fail(f"ngspice failed or printed nothing:\n{done.stdout}\n{done.stderr}")
    if "pulse deck done" not in done.stdout:
        pytest.fail(f"ngspice stopped early:\n{done.stdout[-2000:]}")
    for name in ("ac.txt", "dc.txt", "tran.txt"):
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            pytest.fail(f"ngspice wrote no {name}")
    ac = np.loadtxt(folder / "ac.txt")
    dc = np.loadtxt(folder / "dc.txt", ndmin=2)
    tran = np.loadtxt(folder / "tran.txt")
    return ac, dc, tran


def pulse_spectrum(f):
    # trapezoid: rectangle of the half-height width convolved with the edge
    width = FLAT + EDGE
    centre = DELAY + EDGE + FLAT / 2
    return width * np.sinc(f * width) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def features(t, y):
    """peak, its time (parabolic), and the first post-cursor one UI later"""
    i = int(np.argmax(y))
    a, b, c = y[i - 1], y[i], y[i + 1]
    shift = 0.5 * (a - c) / (a - 2 * b + c)
    t_peak = t[i] + shift * (t[1] - t[0])
    peak = b - 0.25 * (a - c) * shift
    post = np.interp(t_peak + UI, t, y)
    return peak, t_peak, post


def test_pulse_matches_s21(tmp_path):
    ac, dc, tran = run_deck(tmp_path)
    f = np.concatenate(([0.0], ac[:, 0]))
    h = np.concatenate(([dc[0, 1] + 1j * dc[0, 2]], ac[:, 1] + 1j * ac[:, 2]))
    assert len(f) == POINTS // 2 + 1
    assert np.allclose(np.diff(f), DF, rtol=1e-6)
    # h is the output per 1 V open-circuit source, so Sdd21 = 2h
    y_fft = np.fft.irfft(h * pulse_spectrum(f), n=POINTS) / STEP
    t = np.arange(POINTS) * STEP
    y_tran = np.interp(t, tran[:, 0], tran[:, 1])

    peak_fft, time_fft, post_fft = features(t, y_fft)
    peak_tran, time_tran, post_tran = features(t, y_tran)
    print(f"peak {peak_tran * 1e3:.2f} mV transient, {peak_fft * 1e3:.2f} mV fft")
    print(f"post-cursor {post_tran * 1e3:.2f} mV transient, {post_fft * 1e3:.2f} mV fft")
    print(f"delay {time_tran * 1e12:.1f} ps transient, {time_fft * 1e12:.1f} ps fft")

    assert peak_tran > 0.05, "the pulse did not arrive"
    assert 0.8e-9 < time_tran - DELAY < 1.3e-9, "channel delay is not about 1 ns"
    assert abs(peak_tran - peak_fft) <= 0.03 * peak_fft
    assert abs(post_tran - post_fft) <= 0.03 * peak_fft
    assert abs(post_tran - post_fft) <= 0.05 * abs(post_fft)
    assert abs(time_tran - time_fft) <= 5e-12


LENGTH_DECK = """channel at length {length}
.include {channel}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp vp_in 50
rsn sn vn_in 50
xch vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out 0 channel{parameter}
""" + LOADS + """.control
set num_threads=1
set wr_singlescale
ac lin 10 1g 10g
let h = v(vp_out)-v(vn_out)
wrdata high.txt real(h) imag(h)
ac lin 3 50meg 100meg
let h = v(vp_out)-v(vn_out)
wrdata low.txt real(h) imag(h)
echo "length deck done"
.endc
.end
"""

# output per 1 V open-circuit source at 1, 5 and 10 GHz, from the channel before it took a length
UNSCALED = {1e9: 2.77837716e-01 - 1.26901956e-01j, 5e9: 9.23003464e-02 - 9.74841584e-03j,
            10e9: 1.30242722e-02 + 2.45233620e-02j}


def channel_at(folder, length):
    """Output per 1 V source on 1 to 10 GHz, and the group delay from 50 to 100 MHz, at a length or none."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    folder.mkdir()
    parameter = "" if length is None else f" length={length}"
    (folder / "length.sp").write_text(LENGTH_DECK.format(length=length, channel=ROOT / "channel" / "channel.sp",
                                                         parameter=parameter))
    done = subprocess.run(["ngspice", "-b", "length.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or "length deck done" not in done.stdout:
        pytest.fail(f"ngspice stopped early:\n{done.stdout[-2000:]}\n{done.stderr}")
    high = np.loadtxt(folder / "high.txt")
    low = np.loadtxt(folder / "low.txt")
    assert high.shape == (10, 3) and low.shape == (3, 3)
    response = dict(zip(np.round(high[:, 0]), high[:, 1] + 1j * high[:, 2]))
    phase = np.unwrap(np.angle(low[:, 1] + 1j * low[:, 2]))
    delay = -(phase[-1] - phase[0]) / (2 * np.pi * (low[-1, 0] - low[0, 0]))
    return response, delay


def test_length_one_keeps_the_channel(tmp_path):
    for length in (None, 1):
        response, delay = channel_at(tmp_path / str(length), length)
        for frequency, expected in UNSCALED.items():
            assert response[frequency] == pytest.approx(expected, rel=1e-6)
        assert delay == pytest.approx(1.165e-9, rel=2e-3)


def test_length_scales_delay_and_loss(tmp_path):
    response, delay = channel_at(tmp_path / "whole", 1)
    loss = -20 * np.log10(abs(2 * response[5e9]))
    assert loss == pytest.approx(14.63, abs=0.01)
    for length in (0.8, 1.2):
        scaled, scaled_delay = channel_at(tmp_path / str(length), length)
        assert scaled_delay / delay == pytest.approx(length, rel=5e-3)
        assert -20 * np.log10(abs(2 * scaled[5e9])) / loss == pytest.approx(length, rel=0.05)
