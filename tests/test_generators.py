# ---------------------------------------------------------------------------
# test_generators.py  array, R1 and crossing generators
# ---------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generate(script, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script),
                             *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result


def instances(text, pattern):
    return [line for line in text.splitlines() if re.match(pattern, line)]


# ---------------------------------------------------------------------------
# gen_arrays.py
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    generate("gen_arrays.py", "--out", str(folder), "--compensation", "5")
    return {name: (folder / f"pisplit_{name}.spice").read_text()
            for name in ("c1", "c2")}


@pytest.mark.parametrize("name, per_lsb", [("c1", 4), ("c2", 7)])
def test_segment_units(arrays, name, per_lsb):
    text = arrays[name]
    assert len(instances(text, r"XCF\d")) == 24 * per_lsb
    for bit in range(5):
        units = instances(text, rf"XCS{bit}_\d")
        switches = instances(text, rf"XMS{bit}_\d")
        assert len(units) == per_lsb * 2 ** bit
        assert len(switches) == 2 ** bit
        assert all(line.split()[1] == f"segment{bit}" for line in units)
        assert all(line.split()[1:4] == ["in", f"trim{bit}", f"segment{bit}"]
                   for line in switches)


def test_compensation_in_c2_only(arrays):
    assert len(instances(arrays["c2"], r"XCK\d")) == 5
    assert not instances(arrays["c1"], r"XCK\d")
    assert all(line.split()[1:3] == ["in", "amp"]
               for line in instances(arrays["c2"], r"XCK\d"))


def test_plates(arrays):
    assert all(line.split()[2] == "vss" for line in instances(arrays["c1"], r"XC"))
    assert all(line.split()[2] == "amp" for line in instances(arrays["c2"], r"XC"))
    assert instances(arrays["c2"], r"CSHEET amp vss ")
    assert not instances(arrays["c1"], r"CSHEET")


def test_switch_width_follows_units(arrays):
    widths = {name: {re.search(r"W=([\d.]+)", line).group(1)
                     for line in instances(text, r"XMS")}
              for name, text in arrays.items()}
    c1, = widths["c1"]
    c2, = widths["c2"]
    assert float(c2) / float(c1) == pytest.approx(7 / 4, rel=1e-3)


def test_arrays_reject_small_side(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_arrays.py"),
                             "--side", "0.5", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


# ---------------------------------------------------------------------------
# gen_r1.py
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("units", [1, 37])
def test_r1_units(tmp_path, units):
    path = tmp_path / "r1.sch"
    generate("gen_r1.py", "--units", str(units), "--out", str(path))
    text = path.read_text()
    assert text.count("res_high_po.sym") == units
    assert f"lab=node{units - 1}" in text or units == 1
    assert f"lab=node{units}}}" not in text


# ---------------------------------------------------------------------------
# gen_crossings.py
# ---------------------------------------------------------------------------

def test_crossings(tmp_path):
    path = tmp_path / "crossings.toml"
    generate("gen_crossings.py", "--out", str(path))
    corners = tomllib.loads(path.read_text())["corner"]
    assert len(corners) == 60
    assert len({corner["name"] for corner in corners}) == 60
    combinations = {(corner["process"], corner.get("res", "typical"),
                     corner.get("cap", "typical"), corner["temp"], corner["vdd"])
                    for corner in corners}
    assert len(combinations) == 60
    assert all(res == cap for _, res, cap, _, _ in combinations)
    assert {vdd for *_, vdd in combinations} == {1.62, 1.98}
    assert {temp for _, _, _, temp, _ in combinations} == {-40, 85}


# ---------------------------------------------------------------------------
# gen_qtrim.py
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def qtrim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("qtrim")
    generate("gen_qtrim.py", "--out", str(folder))
    text = (folder / "pisplit_qtrim.sch").read_text()

    # each device is followed by its top, gate, bottom and body labels
    devices = {}
    pattern = re.compile(r"C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\w+)\n"
                         r"W=([\d.]+)\nL=([\d.]+)\nnf=(\d+)\n.*?\}\n"
                         r"((?:C \{devices/lab_pin\.sym\}[^\n]*\n){4})", re.S)
    for model, name, width, length, fingers, labels in pattern.findall(text):
        top, gate, bottom, _ = re.findall(r"lab=(\w+)", labels)
        drain, source = (bottom, top) if model.startswith("pfet") else (top, bottom)
        devices[name] = {"model": model, "w": float(width), "l": float(length),
                         "nf": int(fingers), "d": drain, "g": gate, "s": source}
    return devices


def units(device):
    assert device["w"] / device["nf"] == pytest.approx(0.5)
    assert device["l"] == 6
    return device["nf"]


def test_qtrim_binary_pools(qtrim):
    for bit in range(4):
        for name, drain, gate, source in ((f"MSI{bit}", "in", f"set{bit}", "xa"),
                                          (f"MSA{bit}", "outpa", f"clear{bit}", "xa"),
                                          (f"MDI{bit}", "in", f"clear{bit}", "xd"),
                                          (f"MDA{bit}", "outpa", f"set{bit}", "xd")):
            device = qtrim[name]
            assert (device["d"], device["g"], device["s"]) == (drain, gate, source)
            assert units(device) == 2 ** bit


def test_qtrim_fixed_and_main(qtrim):
    diverted = qtrim["MXB"]
    assert (diverted["d"], diverted["g"], diverted["s"]) == ("outpa", "vcasn", "xb")
    assert (diverted["w"], diverted["l"], diverted["nf"]) == (1.2, 1, 1)
    assert (qtrim["MDM"]["d"], qtrim["MDM"]["s"]) == ("vdd", "xd")
    assert units(qtrim["MDM"]) + 15 == 172


@pytest.mark.parametrize("code", range(16))
def test_qtrim_in_draw_holds(qtrim, code):
    # units drawing from in, with set{bit} at vcasn for a high bit
    high = {f"set{bit}" if code >> bit & 1 else f"clear{bit}" for bit in range(4)}
    into_in = sum(units(device) for device in qtrim.values()
                  if device["d"] == "in" and device["g"] in high)
    signal_into_in = sum(units(qtrim[f"MSI{bit}"]) for bit in range(4) if code >> bit & 1)
    assert into_in == 15
    assert signal_into_in == code


def test_qtrim_switches(qtrim):
    for bit in range(4):
        pin, inverse = f"qtrim{bit}", f"qtrim{bit}_n"
        gates = {name: (device["d"], device["g"], device["s"])
                 for name, device in qtrim.items() if name.endswith(str(bit))
                 and name.startswith(("MI", "MT", "MP"))}
        assert gates == {
            f"MIN{bit}": (inverse, pin, "vss"), f"MIP{bit}": (inverse, pin, "vdd"),
            f"MTSN{bit}": (f"set{bit}", pin, "vcasn"),
            f"MTSP{bit}": (f"set{bit}", inverse, "vcasn"),
            f"MPS{bit}": (f"set{bit}", inverse, "vss"),
            f"MTCN{bit}": (f"clear{bit}", inverse, "vcasn"),
            f"MTCP{bit}": (f"clear{bit}", pin, "vcasn"),
            f"MPC{bit}": (f"clear{bit}", pin, "vss")}
