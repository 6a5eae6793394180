import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from pllmeas import measure, raw

CASES = Path(__file__).parent / "cases"


def written_by_ngspice():
    """sine.cir and noise_names.cir run through ngspice into a fresh folder; waveforms are never committed."""
    folder = Path(tempfile.mkdtemp(prefix="embrix-raw-"))
    done = subprocess.run(["bash", str(CASES / "make_raw.sh"), str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"make_raw.sh failed:\n{done.stdout}{done.stderr}")
    return folder / "sine_binary.raw", folder / "sine_ascii.raw", folder / "noise_names.raw"


BINARY, ASCII, NOISE = written_by_ngspice()

# sine.cir sources
F_TANK = 6.4e9
VDD = 1.2
R_LOAD = 600.0


def tank(t):
    return 0.6 + 0.35 * np.sin(2 * np.pi * F_TANK * t)


def copy_with(tmp_path, source, old, new, name="edited.raw"):
    blob = source.read_bytes()
    assert old in blob
    target = tmp_path / name
    target.write_bytes(blob.replace(old, new, 1))
    return target


# values read back

@pytest.mark.parametrize("path, plot", [(BINARY, "tran"), (ASCII, None)])
def test_transient_values(path, plot):
    data = raw.read(path, plot=plot)
    t = data["time"]

    assert t.size == 208
    assert t[0] == 0 and t[-1] == pytest.approx(1e-9, rel=1e-12)
    assert np.all(np.diff(t) > 0)
    assert np.allclose(data["v(tank_b)"], tank(t), rtol=0, atol=1e-12)
    assert np.allclose(data["i(vdd)"], -VDD / R_LOAD, rtol=1e-12, atol=0)
    assert all(vector.dtype == float for vector in data.values())


def test_binary_vectors_and_order():
    data = raw.read(BINARY, plot=0)

    assert list(data) == ["time", "v(tank_b)", "v(vdd)", "i(vdd)"]
    assert np.allclose(data["v(vdd)"], VDD, rtol=1e-12, atol=0)


def test_dc_plot():
    data = raw.read(BINARY, plot="dc")

    assert np.allclose(data["v(v-sweep)"], [0, 0.4, 0.8, 1.2], rtol=0, atol=1e-12)
    assert np.allclose(data["i(vdd)"], -data["v(vdd)"] / R_LOAD, rtol=0, atol=1e-15)
    assert raw.read(BINARY, plot=-1).keys() == data.keys()


def test_frequency_of_read_back_sine():
    data = raw.read(ASCII)
    f = measure.frequency(data["time"], data["v(tank_b)"], 0.6, 0, 1e-9)

    assert f == pytest.approx(F_TANK, rel=1e-4)


# vector names

def test_vector_aliases():
    data = raw.read(ASCII)

    for name in ("v(tank_b)", "tank_b", "V(TANK_B)", " tank_b "):
        assert raw.vector(data, name) is data["v(tank_b)"]
    for name in ("i(vdd)", "vdd#branch", "VDD#branch"):
        assert raw.vector(data, name) is data["i(vdd)"]
    assert raw.vector(data, "time") is data["time"]


def test_plain_names_are_normalised(tmp_path):
    # Older ngspice writes node voltages and source currents under their bare names.
    path = copy_with(tmp_path, ASCII, b"\t1\tv(tank_b)\tvoltage", b"\t1\ttank_b\tvoltage")
    path = copy_with(tmp_path, path, b"\t2\ti(vdd)\tcurrent", b"\t2\tvdd#branch\tcurrent")
    data = raw.read(path)

    assert list(data) == ["time", "v(tank_b)", "i(vdd)"]
    assert np.allclose(raw.vector(data, "tank_b"), tank(data["time"]), rtol=0, atol=1e-12)
    assert raw.vector(data, "i(vdd)")[0] == pytest.approx(-VDD / R_LOAD)


def test_missing_vector_lists_the_rest():
    data = raw.read(ASCII)

    with pytest.raises(raw.RawError, match=r"no vector 'v\(tank_a\)'.*i\(vdd\), time, v\(tank_b\)"):
        raw.vector(data, "v(tank_a)")
    with pytest.raises(raw.RawError, match=r"no vector 'vdd'"):
        raw.vector(data, "vdd")


# plot choice

def test_several_plots_need_a_choice():
    with pytest.raises(raw.RawError, match=r"holds 2 plots.*'Transient Analysis'.*'DC transfer characteristic'"):
        raw.read(BINARY)
    with pytest.raises(raw.RawError, match=r"no plot named 'ac'"):
        raw.read(BINARY, plot="ac")
    with pytest.raises(raw.RawError, match=r"no plot 2, the file holds 2"):
        raw.read(BINARY, plot=2)


# broken files

def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match=r"nothere\.raw: no such raw file"):
        raw.read(tmp_path / "nothere.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError, match=r"empty"):
        raw.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "sine.cir").read_bytes())
    with pytest.raises(raw.RawError, match=r"not an ngspice raw file, it starts with '\* raw reader case"):
        raw.read(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_truncated_data(tmp_path, source):
    path = tmp_path / "cut.raw"
    path.write_bytes(source.read_bytes()[:3000])
    with pytest.raises(raw.RawError, match=r"'Transient Analysis': truncated, 208 points declared but only \d+ complete"):
        raw.read(path, plot=0)


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_truncated_header(tmp_path, source):
    path = tmp_path / "cut.raw"
    path.write_bytes(source.read_bytes()[:200])
    with pytest.raises(raw.RawError, match=r"truncated in the header"):
        raw.read(path)


def test_truncated_second_plot(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(BINARY.read_bytes()[:-10])
    with pytest.raises(raw.RawError, match=r"'DC transfer characteristic': truncated, 4 points declared but only 3"):
        raw.read(path, plot=0)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 3", b"No. Variables: three", r"'No. Variables' is 'three'"),
    (b"No. Points: 208", b"No. Points: 2O8", r"'No. Points' is '2O8'"),
    (b"\t1\tv(tank_b)\tvoltage", b"\t7\tv(tank_b)\tvoltage", r"variable 1 reads '7\s+v\(tank_b\)"),
    (b"Plotname:", b"Plotnom:", r"no 'Plotname:' line"),
    (b"Flags: real", b"Flags: fuzzy", r"flags 'fuzzy' say neither real nor complex"),
    (b"Flags: real", b"Flags real", r"garbled header line 'Flags real'"),
    (b"\ti(vdd)\tcurrent", b"\tv(tank_b)\tcurrent", r"vector 'v\(tank_b\)' appears twice"),
    (b"6.000000000000001e-01", b"6.0000000000x0001e-01", r"value '6.0000000000x0001e-01' of 'v\(tank_b\)' at point 0"),
    (b"\n 3\t2.0", b"\n 4\t2.0", r"point 3 is labelled '4'"),
])
def test_garbled_ascii(tmp_path, old, new, message):
    path = copy_with(tmp_path, ASCII, old, new)
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_garbled_between_plots(tmp_path):
    blob = BINARY.read_bytes()
    second = blob.index(b"Title:", 10)
    path = tmp_path / "shifted.raw"
    path.write_bytes(blob[:second] + b"\x00\x01" + blob[second:])
    with pytest.raises(raw.RawError, match=r"plot 1: garbled data, expected the next plot's 'Title:' line"):
        raw.read(path, plot=0)


def test_complex_data(tmp_path):
    path = copy_with(tmp_path, ASCII, b"Flags: real", b"Flags: complex")
    with pytest.raises(raw.RawError, match=r"complex data \(flags 'complex'\) is not supported"):
        raw.read(path)


def test_complex_binary_data(tmp_path):
    # Half the points of the real plot fill exactly the bytes of a complex one.
    blob = BINARY.read_bytes()
    first = blob[:blob.index(b"Title:", 10)]
    path = tmp_path / "complex.raw"
    path.write_bytes(first.replace(b"Flags: real", b"Flags: complex").replace(b"No. Points: 208", b"No. Points: 104"))
    with pytest.raises(raw.RawError, match=r"complex data \(flags 'complex'\) is not supported"):
        raw.read(path)


def test_plot_with_no_points(tmp_path):
    blob = ASCII.read_bytes()
    header = blob[:blob.index(b"Values:\n") + len(b"Values:\n")]
    path = tmp_path / "nopoints.raw"
    path.write_bytes(header.replace(b"No. Points: 208", b"No. Points: 0"))
    with pytest.raises(raw.RawError, match=r"'Transient Analysis': the plot has no points"):
        raw.read(path)


# noise plots with repeated names, from the kit's PSP device and rppd in noise_names.cir

FLICKER = "onoise_n.xm1.nsg13_lv_nmos_flicker"


def test_noise_table_keeps_a_repeated_generator():
    table = raw.table(NOISE, "noise spectral")

    assert table.plotname == "Noise Spectral Density Curves - (V^2 or A^2)/Hz"
    assert table.values.shape == (30, 3)
    assert table.values[0] == pytest.approx([1e4, 1e5, 1e6], rel=1e-12)
    rows = [row for name, row in zip(table.names, table.values) if name == FLICKER]
    assert len(rows) == 2
    assert rows[0] == pytest.approx([0, 0, 0], abs=0)
    assert rows[1] == pytest.approx([1.99640371e-13, 1.99640371e-14, 1.99640370e-15], rel=1e-8)


def test_noise_names_with_spaces_are_whole():
    table = raw.table(NOISE, "noise spectral")
    row = table.values[table.names.index("onoise_n.xr1.nr1_body thermal noise")]

    assert "onoise_n.xr1.nr1_end 2 resistance thermal noise" in table.names
    assert row == pytest.approx([6.26562260e-17, 6.26562260e-17, 6.26562257e-17], rel=1e-8)


def test_noise_device_is_the_sum_of_its_generators():
    table = raw.table(NOISE, "noise spectral")
    device = table.values[table.names.index("onoise_n.xm1.nsg13_lv_nmos")]
    generators = sum(row for name, row in zip(table.names, table.values)
                     if name.startswith("onoise_n.xm1.nsg13_lv_nmos_"))

    assert generators == pytest.approx(device, rel=1e-6)


def test_integrated_noise_plot():
    table = raw.table(NOISE, "integrated")

    assert table.values.shape == (56, 1)
    assert table.names.count("onoise_total_n.xm1.nsg13_lv_nmos_flicker") == 2
    assert table.values[table.names.index("onoise_total")][0] == pytest.approx(9.404122181519184e-09, rel=1e-9)


def test_read_refuses_a_repeated_name():
    with pytest.raises(raw.RawError, match=r"vector 'onoise_n.xm1.nsg13_lv_nmos_flicker' appears twice"):
        raw.read(NOISE, plot="noise spectral")


def test_table_needs_a_plot_choice():
    with pytest.raises(raw.RawError, match=r"holds 2 plots"):
        raw.table(NOISE)


@pytest.mark.parametrize("old, new, message", [
    (b"\t3\tonoise_n.xm1.nsg13_lv_nmos_flicker\t", b"\t3\t\t", r"variable 3 reads"),
    (b"\t21\tonoise_n.xr1.nr1_body thermal noise\tvoltage^2-density", b"\t21\tonoise_n.xr1.nr1_body thermal noise",
     r"variable 21 reads"),
    (b"No. Points: 3", b"No. Points: 4", r"truncated, 4 points declared but only 3"),
])
def test_garbled_noise_plot(tmp_path, old, new, message):
    path = copy_with(tmp_path, NOISE, old, new)
    with pytest.raises(raw.RawError, match=message):
        raw.table(path, "noise spectral")
