import numpy
import pytest

from measure.table import read_wrdata


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_complex_vectors(tmp_path):
    path = tmp_path / "ac"
    write(path, [[1e9, 0.5, -0.25, 1e9, 2.0, 0.0], [2e9, 0.25, -0.5, 2e9, 1.0, 1.0]])
    data = read_wrdata(path, ["victim", "pins"], complex_values=True)
    assert data["scale"].tolist() == [1e9, 2e9]
    assert data["victim"].tolist() == [0.5 - 0.25j, 0.25 - 0.5j]
    assert data["pins"].tolist() == [2.0, 1.0 + 1.0j]


def test_real_vectors_keep_their_order(tmp_path):
    path = tmp_path / "tran"
    write(path, [[0.0, 1.0, 0.0, 3.0], [1e-12, 2.0, 1e-12, 4.0]])
    data = read_wrdata(path, ["first", "second"])
    assert data["first"].tolist() == [1.0, 2.0]
    assert data["second"].tolist() == [3.0, 4.0]


@pytest.mark.parametrize("rows, names", [
    ([[0.0, 1.0, 3.0], [1e-12, 2.0, 4.0]], ["only"]),
    ([[0.0, 1.0, 0.0, 3.0], [1e-12, 2.0, 2e-12, 4.0]], ["first", "second"]),
    ([[0.0, 1.0], [0.0, 2.0]], ["first"]),
    ([[0.0, 1.0]], ["first"]),
    ([[0.0, numpy.nan], [1e-12, 2.0]], ["first"]),
])
def test_garbled_tables_fail(tmp_path, rows, names):
    path = tmp_path / "bad"
    write(path, rows)
    with pytest.raises(ValueError):
        read_wrdata(path, names)


def test_text_and_missing_files_fail(tmp_path):
    path = tmp_path / "text"
    path.write_text("0.0 1.0\nError: no such vector\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["first"])
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent", ["first"])
