import numpy as np
import pytest

from meas.raw import RawError, read_raw


def damaged(tmp_path, source, change, name="damaged.raw"):
    path = tmp_path / name
    path.write_bytes(change(source.read_bytes()))
    return path


def edit_header(old, new):
    def change(blob):
        for marker in (b"Binary:\n", b"Values:\n"):
            if marker in blob:
                head, _, body = blob.partition(marker)
                assert old in head, f"{old!r} not in header"
                return head.replace(old, new) + marker + body
        raise AssertionError("no data marker")
    return change


# reading

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_vectors(raw_dir, kind):
    raw = read_raw(raw_dir / f"edges_{kind}.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(a)", "v(b)", "v(c)", "v(half)", "i(va)"]
    assert raw.scale[0] == 0.0
    assert raw.scale[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(raw.scale) >= 0)
    assert raw["v(a)"].max() == pytest.approx(1.8)
    assert np.allclose(raw["half"], raw["a"] / 2, atol=1e-9)

    # 1 mA through 2 kOhm at 1.8 V, drawn out of the source
    assert raw["i(va)"].min() == pytest.approx(-0.9e-3, rel=1e-6)


def test_binary_and_ascii_agree(raw_dir):
    binary = read_raw(raw_dir / "edges_binary.raw")
    ascii_ = read_raw(raw_dir / "edges_ascii.raw")
    assert binary.names == ascii_.names
    assert len(binary) == len(ascii_) > 100
    for name in binary.names:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


def test_name_forms(raw_dir):
    raw = read_raw(raw_dir / "edges_binary.raw")
    assert np.array_equal(raw["V(A)"], raw["a"])
    assert np.array_equal(raw["v(half)"], raw["HALF"])
    assert np.array_equal(raw["va#branch"], raw["i(va)"])
    assert np.array_equal(raw["time"], raw.scale)
    assert "v(b)" in raw and "B" in raw and "i(va)" in raw
    assert "v(nope)" not in raw and "i(vb)" not in raw


def test_missing_vector_lists_names(raw_dir):
    raw = read_raw(raw_dir / "edges_binary.raw")
    with pytest.raises(RawError, match=r"v\(half\)") as caught:
        raw["v(nope)"]
    assert isinstance(caught.value, KeyError)
    assert "edges_binary.raw" in str(caught.value)


@pytest.mark.parametrize("name", ["edges_two_plots", "edges_two_plots_ascii"])
def test_last_plot_is_returned(raw_dir, name):
    raw = read_raw(raw_dir / f"{name}.raw")
    assert raw.plotname == "DC transfer characteristic"
    assert raw.names == ["v(v-sweep)", "v(half)"]
    assert np.allclose(raw.scale, [0.0, 0.6, 1.2, 1.8])
    assert np.allclose(raw["half"], [0.0, 0.3, 0.6, 0.9])


def test_batch_raw_file(raw_dir):
    raw = read_raw(raw_dir / "ramp_batch.raw")
    assert raw.names == ["time", "v(a)", "i(va)"]
    assert np.interp(5e-9, raw.scale, raw["a"]) == pytest.approx(0.9, rel=1e-6)


# broken files

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="not found") as caught:
        read_raw(tmp_path / "absent.raw")
    assert "absent.raw" in str(caught.value)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw: raw file is empty"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_data(raw_dir, tmp_path, kind):
    source = raw_dir / f"edges_{kind}.raw"
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"

    def cut(blob):
        start = blob.index(marker) + len(marker)
        return blob[:start + (len(blob) - start) // 2]

    with pytest.raises(RawError, match=r"damaged.raw: truncated data, \d+ of 1038 points"):
        read_raw(damaged(tmp_path, source, cut))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_fewer_points_than_declared(raw_dir, tmp_path, kind):
    source = raw_dir / f"edges_{kind}.raw"
    change = edit_header(b"No. Points: 1038", b"No. Points: 1039")
    with pytest.raises(RawError, match="truncated data, 1038 of 1039 points"):
        read_raw(damaged(tmp_path, source, change))


def test_zero_points(raw_dir, tmp_path):
    change = edit_header(b"No. Points: 1038", b"No. Points: 0")
    with pytest.raises(RawError, match="has no points"):
        read_raw(damaged(tmp_path, raw_dir / "edges_binary.raw", change))


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 6", b"No. Variables: six", "not a number"),
    (b"No. Variables: 6\n", b"", "no 'No. Variables' line"),
    (b"No. Points: 1038", b"No. Pts: 1038", "no 'No. Points' line"),
    (b"\t3\tv(c)\tvoltage\n", b"", "garbled variables block"),
    (b"Variables:\n", b"Vectors\n", "garbled header line"),
    (b"Flags: real", b"Flags: complex", "complex"),
])
def test_garbled_header(raw_dir, tmp_path, old, new, message):
    change = edit_header(old, new)
    with pytest.raises(RawError, match=message) as caught:
        read_raw(damaged(tmp_path, raw_dir / "edges_binary.raw", change))
    assert "damaged.raw" in str(caught.value)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_no_data_marker(raw_dir, tmp_path, kind):
    source = raw_dir / f"edges_{kind}.raw"
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"

    def header_only(blob):
        return blob[:blob.index(marker)]

    with pytest.raises(RawError, match="no 'Binary:' or 'Values:' line"):
        read_raw(damaged(tmp_path, source, header_only))


def test_non_numeric_ascii_value(raw_dir, tmp_path):
    def spoil(blob):
        head, marker, body = blob.partition(b"Values:\n")
        return head + marker + body.replace(b"0.000000000000000e+00", b"zero", 1)

    with pytest.raises(RawError, match="non-numeric value 'zero'"):
        read_raw(damaged(tmp_path, raw_dir / "edges_ascii.raw", spoil))
