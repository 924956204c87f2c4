import subprocess

import numpy
import pytest

from measure.rawfile import read_raw

DECK = """rc step
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set filetype=binary
tran 1p 5n
write file.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "file.raw"


def test_rc_step(raw_path):
    data = read_raw(raw_path)
    assert set(data) == {"time", "v(a)", "v(b)"}
    # step at 0.5 ps, tau = 1 ns
    at_tau = numpy.interp(1e-9 + 0.5e-12, data["time"], data["v(b)"])
    assert at_tau == pytest.approx(1 - numpy.exp(-1), rel=0.01)
    assert data["v(a)"][-1] == pytest.approx(1.0)
    assert data["time"][-1] == pytest.approx(5e-9)


def test_truncated_raises(raw_path, tmp_path):
    content = raw_path.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(content[:-100])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(short)


def test_missing_field_raises(raw_path, tmp_path):
    content = raw_path.read_bytes()
    start = content.index(b"No. Points")
    end = content.index(b"\n", start) + 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content[:start] + content[end:])
    with pytest.raises(ValueError, match="No. Points"):
        read_raw(garbled)
