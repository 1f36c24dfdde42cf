# ---------------------------------------------------------------------------
# test_generators.py  array, R1 and crossing generators
# ---------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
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

def devices(text):
    """Devices of a generated sheet: name -> (symbol, W, L, top, bottom, gate)."""
    found = {}
    pattern = re.compile(r"C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\w+)\n"
                         r"W=([\d.]+)\nL=([\d.]+)\n.*?\}\n"
                         r"((?:C \{devices/lab_pin\.sym\}[^\n]*\n){3,4})", re.S)
    for symbol, name, width, length, labels in pattern.findall(text):
        nets = re.findall(r"lab=(\w+)", labels)
        if symbol == "res_high_po":
            found[name] = (symbol, float(width), float(length), nets[0], nets[1], None)
        else:
            top, gate, bottom = nets[:3]
            found[name] = (symbol, float(width), float(length), top, bottom, gate)
    return found


def string_resistance(resistors, plus, minus):
    """Units between plus and minus of a string of unit resistors, from
    node voltages with plus at 1 and minus at 0."""
    edges = [(top, bottom) for _, _, _, top, bottom, _ in resistors]
    inner = sorted({net for edge in edges for net in edge} - {plus, minus})
    index = {net: number for number, net in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    drive = np.zeros(len(inner))
    for one, other in edges + [(b, a) for a, b in edges]:
        if one in index:
            matrix[index[one], index[one]] += 1
            if other in index:
                matrix[index[one], index[other]] -= 1
            elif other == plus:
                drive[index[one]] += 1
    voltage = dict(zip(inner, np.linalg.solve(matrix, drive))) if inner else {}
    voltage.update({plus: 1.0, minus: 0.0})
    current = sum(voltage[a] - voltage[b] for a, b in edges if a == plus) \
        + sum(voltage[b] - voltage[a] for a, b in edges if b == plus)
    return 1 / current


@pytest.fixture(scope="module")
def r1(tmp_path_factory):
    path = tmp_path_factory.mktemp("r1") / "r1.sch"
    generate("gen_r1.py", "--units", "37", "--out", str(path))
    return devices(path.read_text())


def test_r1_fixed_string(r1):
    resistors = [device for name, device in r1.items() if name.startswith("RF")]
    assert len(resistors) == 37
    assert all(device[:3] == ("res_high_po", 0.69, 4.7) for device in resistors)
    assert string_resistance(resistors, "p", "word0") == pytest.approx(37)


@pytest.mark.parametrize("bit", range(5))
def test_r1_word_groups(r1, bit):
    top = f"word{bit}"
    bottom = "m" if bit == 4 else f"word{bit + 1}"
    resistors = [device for name, device in r1.items()
                 if re.fullmatch(rf"RW{bit}\w*", name)]
    assert string_resistance(resistors, top, bottom) == pytest.approx(1.5 * 2 ** bit)

    # the switch shorts the group while its bit is low, through the inverter
    switch = r1[f"MS{bit}"]
    assert switch[0] == "nfet_01v8_lvt" and {switch[3], switch[4]} == {top, bottom}
    assert switch[5] == f"short{bit}"
    assert r1[f"MIN{bit}"][0] == "nfet_01v8" and r1[f"MIP{bit}"][0] == "pfet_01v8"
    for inverter in (r1[f"MIN{bit}"], r1[f"MIP{bit}"]):
        assert inverter[5] == f"qtrim{bit}" and f"short{bit}" in inverter[3:5]


def test_r1_rejects_no_units(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_r1.py"),
                             "--units", "0", "--out", str(tmp_path / "r1.sch")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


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
