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


def fingers(qtrim, prefix, finger):
    """Instances named prefix + number, each one finger of the given size."""
    found = {name: device for name, device in qtrim.items()
             if re.fullmatch(rf"{prefix}\d+", name)}
    assert all((device["w"], device["l"], device["nf"]) == finger
               for device in found.values())
    return found


def nets(devices):
    return {(device["d"], device["g"], device["s"]) for device in devices.values()}


POOL_FINGER = (0.42, 8, 1)
CORE_FINGER = (0.87, 1, 1)


def test_qtrim_binary_pools(qtrim):
    for bit in range(4):
        for prefix, drain, gate, source in ((f"MSI{bit}_", "in", f"set{bit}", "xa"),
                                            (f"MSA{bit}_", "outpa", f"clear{bit}", "xa"),
                                            (f"MDI{bit}_", "in", f"clear{bit}", "xd"),
                                            (f"MDA{bit}_", "outpa", f"set{bit}", "xd")):
            devices = fingers(qtrim, prefix, POOL_FINGER)
            assert len(devices) == 2 ** bit
            assert nets(devices) == {(drain, gate, source)}


def test_qtrim_cascodes(qtrim):
    # one finger of each of M2A's and M2B's cascodes sits in the core
    main_a = fingers(qtrim, "MA", POOL_FINGER)
    assert len(main_a) + 1 + 15 == 172
    assert nets(main_a) == {("outpa", "vcasn", "xa")}
    main_b = fingers(qtrim, "MB", CORE_FINGER)
    diverted = fingers(qtrim, "MX", CORE_FINGER)
    assert len(main_b) + 2 + len(diverted) == 45
    assert len(diverted) == 1
    assert nets(main_b) == {("in", "vcasn", "xb")}
    assert nets(diverted) == {("outpa", "vcasn", "xb")}
    dc_main = fingers(qtrim, "MDM", POOL_FINGER)
    assert len(dc_main) + 15 == 172
    assert nets(dc_main) == {("vdd", "vcasn", "xd")}


@pytest.mark.parametrize("code", range(16))
def test_qtrim_in_draw_holds(qtrim, code):
    # pool fingers drawing from in, with set{bit} at vcasn for a high bit
    high = {f"set{bit}" if code >> bit & 1 else f"clear{bit}" for bit in range(4)}
    pool = {name: device for name, device in qtrim.items()
            if re.fullmatch(r"M[SD][IA]\d_\d+", name)}
    into_in = [name for name, device in pool.items()
               if device["d"] == "in" and device["g"] in high]
    assert len(into_in) == 15
    assert sum(name.startswith("MSI") for name in into_in) == code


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
