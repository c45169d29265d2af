# Tests of the merge of parallel fingers in an extracted netlist

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "merge")
SCRIPT = os.path.join(HERE, "..", "scripts", "merge_parallel.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import merge_parallel  # noqa: E402


def run_merge(name, tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), "--out", str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(path):
    found = {}
    for line in open(path).read().splitlines():
        if line.startswith("X"):
            name, nets, model, params = merge_parallel.parse_device(line, allow_multiplied=True)
            found[name] = (nets, model, params)
    return found


def test_fingers_merge_with_drain_and_source_either_way(tmp_path):
    result, out = run_merge("fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "7 devices read, 1 shorted dummies left out, 2 MOS groups written" in result.stdout
    found = devices(out)
    nets, model, params = found["X0"]
    assert nets == ["mid", "in", "out", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"
    # m times each value is the sum over the three fingers, the swapped one's source on mid
    assert float(params["ad"]) * 3 == pytest.approx(0.6 + 0.4 + 0.4)
    assert float(params["as"]) * 3 == pytest.approx(0.4 + 0.3 + 0.3)
    assert float(params["pd"]) * 3 == pytest.approx(4.2 + 2.8 + 2.8)
    assert float(params["ps"]) * 3 == pytest.approx(2.8 + 2.9 + 2.9)
    assert params["w"] == "2.5" and params["l"] == "0.15"


def test_other_nets_stay_apart_and_dummies_go(tmp_path):
    _, out = run_merge("fingers.spice", tmp_path)
    found = devices(out)
    assert "X3" in found and "m" not in found["X3"][2]
    assert found["X3"][0] == ["mid", "in", "vss", "vss"]
    assert "X4" not in found
    assert not any(name in found for name in ("X1", "X2"))


def test_resistors_and_capacitors_are_copied(tmp_path):
    _, out = run_merge("fingers.spice", tmp_path)
    text = open(out).read()
    assert "X5 vdd out vss sky130_fd_pr__res_high_po_1p41 l=3" in text
    assert "X6 vdd out vss sky130_fd_pr__res_high_po_1p41 l=3" in text
    assert "C0 out vss 1.5f" in text
    assert ".subckt cell in out vdd vss" in text and ".ends cell" in text


@pytest.mark.parametrize("name", ["multiplied.spice", "garbled.spice", "no_subckt.spice"])
def test_bad_netlists_fail(tmp_path, name):
    result, out = run_merge(name, tmp_path)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    result, out = run_merge("no_such_file.spice", tmp_path)
    assert result.returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the kit")
def test_merged_cell_draws_the_same_currents(tmp_path):
    """ngspice solves the cell and its merged netlist to the same supply and output currents."""
    _, out = run_merge("fingers.spice", tmp_path)
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lib = os.path.join(combined, "continuous", "sky130.lib.spice")
    rescap = os.path.join(combined, "rescap", "res_typical__cap_typical.spice")
    merged = open(out).read().replace(".subckt cell ", ".subckt merged ").replace(".ends cell", ".ends merged")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* cell against its merged netlist
.lib {lib} tt
.include {rescap}
.include {os.path.join(CASES, "fingers.spice")}
{merged}
vin in 0 0.9
va vdda 0 1.8
vb vddb 0 1.8
voa outa 0 1.2
vob outb 0 1.2
xa in outa vdda 0 cell
xb in outb vddb 0 merged
.control
op
print i(va) i(vb) i(voa) i(vob)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("i(") and "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    assert set(values) == {"i(va)", "i(vb)", "i(voa)", "i(vob)"}, result.stdout + result.stderr
    assert values["i(voa)"] != 0
    assert values["i(vb)"] == pytest.approx(values["i(va)"], rel=1e-6)
    assert values["i(vob)"] == pytest.approx(values["i(voa)"], rel=1e-6)
