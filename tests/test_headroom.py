"""Headroom margins against hand-made schematics, voltages and tables"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "headroom.py")

# A pair device on a tail, a PMOS load and a gate capacitor that carries no current
SCHEMATIC = """* Small folder
.subckt folders VIN REF OUT VBN VDD VSS
xin OUT VIN tail VSS sg13_lv_nmos w=48u l=0.2u ng=4
xtail tail VBN VSS VSS sg13_lv_nmos
+ w=32u l=2u ng=4
xload OUT bias VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xcap VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xres VDD OUT VSS rppd w=8u l=18.3u
.ends folders
"""

TABLE = """# Generated for a test
process,temp_c,vdd_v,geometry,device,current_ua,vdsat_v
ss,85,1.08,sg13_lv_nmos w=48u l=0.2u ng=4,xin,88,0.140
ss,85,1.08,sg13_lv_nmos w=32u l=2u ng=4,xtail,88,0.230
ss,85,1.08,sg13_lv_pmos w=4u l=1u ng=1,xload,10,0.250
ss,85,1.08,sg13_lv_nmos w=10u l=10u ng=1,xcap,0,0.100
tt,27,1.2,sg13_lv_nmos w=48u l=0.2u ng=4,xin,88,0.120
tt,27,1.2,sg13_lv_nmos w=32u l=2u ng=4,xtail,88,0.190
tt,27,1.2,sg13_lv_pmos w=4u l=1u ng=1,xload,10,0.230
"""

# Two input levels as the deck writes them: the swept source first, inner nets in xfolders
VOLTAGES = """ v-sweep vin ref out vbn vdd xfolders.tail xfolders.bias v-sweep
 1.025 1.0246 1.05 0.84 0.50 1.08 0.60 0.70 1.025
 1.05 1.0496 1.05 0.82 0.50 1.08 0.62 0.70 1.05
"""


def write_case(folder, schematic=SCHEMATIC, table=TABLE, voltages=VOLTAGES):
    paths = {}
    for name, text in (("folders.spice", schematic), ("vdsat.csv", table), (headroom.VOLTAGE_FILE, voltages)):
        paths[name] = os.path.join(folder, name)
        with open(paths[name], "w") as handle:
            handle.write(text)
    return paths


def run_script(folder, process="ss", temp="85"):
    env = dict(os.environ)
    env.pop("SIGNOFF_PROCESS", None)
    env.pop("SIGNOFF_TEMP", None)
    if process is not None:
        env["SIGNOFF_PROCESS"] = process
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, SCRIPT, str(folder),
                             "--schematic", os.path.join(folder, "folders.spice"),
                             "--table", os.path.join(folder, "vdsat.csv")],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures


def test_known_margin(tmp_path):
    print("checking the least margin against a hand calculation")
    write_case(tmp_path)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    # By hand at ss, 85 C:
    #   xin   VIN 1.025: 0.84 - 0.60 - 0.140 = 100 mV;  VIN 1.05: 0.82 - 0.62 - 0.140 = 60 mV
    #   xtail VIN 1.025: 0.60 - 0     - 0.230 = 370 mV;  VIN 1.05: 0.62 - 0 - 0.230 = 390 mV
    #   xload (PMOS, source to drain): 1.08 - 0.84 - 0.250 = -10 mV; 1.08 - 0.82 - 0.250 = 10 mV
    # The gate capacitor carries no current and the resistor has no margin.
    assert figures["min_margin_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert "worst device xload at VIN 1.025 V" in result.stdout


def test_known_margin_of_nmos(tmp_path):
    print("checking an NMOS margin by hand, with the PMOS out of the way")
    voltages = VOLTAGES.replace(" 1.08 0.60 0.70", " 1.20 0.60 0.70").replace(" 1.08 0.62 0.70", " 1.20 0.62 0.70")
    write_case(tmp_path, voltages=voltages)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    # xin at VIN 1.05: 0.82 - 0.62 - 0.140 = 60 mV; xload now 1.20 - 0.84 - 0.250 = 110 mV
    assert figures["min_margin_mv"] == pytest.approx(60.0, abs=1e-6)
    assert "worst device xin at VIN 1.050 V" in result.stdout


def test_corner_selects_its_table(tmp_path):
    print("checking that the corner's process and temperature pick the table rows")
    write_case(tmp_path)
    result, figures = run_script(tmp_path, process="tt", temp="27")
    assert result.returncode == 0, result.stderr
    # xload at tt, 27 C: 1.08 - 0.84 - 0.230 = 10 mV is the least
    assert figures["min_margin_mv"] == pytest.approx(10.0, abs=1e-6)


def make_device(name, drain, source, model="sg13_lv_nmos"):
    return headroom.Device(name, model, drain, "g", source, "1u", "1u", "1")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_of_unequal_margins(order):
    print(f"checking the worst of unequal margins in {order} order")
    devices = [make_device("xa", "a", "vss"), make_device("xb", "b", "vss"), make_device("xc", "c", "vss")]
    if order == "reverse":
        devices.reverse()
    levels = [(1.0, {"a": 0.35, "b": 0.22, "c": 0.40})]
    table = {devices[0].geometry: 0.2}
    results = headroom.margins(devices, levels, table)
    margin, device, level, vds, vdsat = headroom.worst(results)
    assert device.name == "xb"
    assert margin == pytest.approx(0.02)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_over_levels(order):
    print(f"checking the worst of two input levels in {order} order")
    levels = [(1.025, {"a": 0.30}), (1.05, {"a": 0.25})]
    if order == "reverse":
        levels.reverse()
    device = make_device("xa", "a", "vss")
    results = headroom.margins([device], levels, {device.geometry: 0.2})
    assert headroom.worst(results)[2] == 1.05


def test_reads_the_folders_schematic():
    print("checking that every MOS of the folders schematic is read")
    devices = headroom.read_devices(os.path.join(ROOT, headroom.SCHEMATIC))
    names = {d.name for d in devices}
    assert {"xcasmirror", "xf0k0in", "xf0a2tb", "xf3b3ref", "xcasfilter"} <= names
    assert not any(name.startswith("xload") or name.startswith("xdivide") for name in names)
    pair = next(d for d in devices if d.name == "xf1a1in")
    assert (pair.drain, pair.gate, pair.source) == ("f1n", "a4", "f1a1s")


def test_table_covers_the_schematic():
    print("checking that the committed table covers every geometry at every process and temperature")
    devices = headroom.read_devices(os.path.join(ROOT, headroom.SCHEMATIC))
    geometries = {d.geometry for d in devices if d.drain != d.source}
    for process in ("tt", "ss", "ff"):
        for temp in ("0", "27", "85"):
            table = headroom.read_table(os.path.join(ROOT, headroom.TABLE), process, temp)
            assert geometries <= set(table), f"{process} {temp} C lacks {geometries - set(table)}"


def failing_case(tmp_path, **changes):
    write_case(tmp_path, **changes)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "min_margin_mv" not in figures
    return result


def test_missing_voltage_file_fails(tmp_path):
    print("checking that a missing voltage file fails")
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, headroom.VOLTAGE_FILE))
    result, figures = run_script(tmp_path)
    assert result.returncode != 0 and "min_margin_mv" not in figures
    assert "no such file" in result.stderr


def test_garbled_voltage_fails(tmp_path):
    print("checking that a garbled voltage fails")
    result = failing_case(tmp_path, voltages=VOLTAGES.replace("0.84", "0.8x4"))
    assert "garbled" in result.stderr


def test_short_voltage_row_fails(tmp_path):
    print("checking that a row with a field missing fails")
    result = failing_case(tmp_path, voltages=VOLTAGES.replace(" 0.70 1.05\n", " 1.05\n"))
    assert "garbled" in result.stderr


def test_missing_net_fails(tmp_path):
    print("checking that a net missing from the voltages fails")
    voltages = VOLTAGES.replace(" xfolders.tail", " xfolders.other")
    result = failing_case(tmp_path, voltages=voltages)
    assert "net tail of xin" in result.stderr


def test_missing_corner_fails(tmp_path):
    print("checking that a corner missing from the table fails")
    write_case(tmp_path)
    result, figures = run_script(tmp_path, process="ff", temp="0")
    assert result.returncode != 0 and "min_margin_mv" not in figures
    assert "no saturation voltages for process ff at 0 C" in result.stderr


def test_missing_geometry_fails(tmp_path):
    print("checking that a geometry missing from the table fails")
    table = "".join(line for line in TABLE.splitlines(keepends=True) if "w=32u" not in line)
    result = failing_case(tmp_path, table=table)
    assert "xtail" in result.stderr


def test_garbled_table_fails(tmp_path):
    print("checking that a garbled table value fails")
    result = failing_case(tmp_path, table=TABLE.replace("xin,88,0.140", "xin,88,abc"))
    assert "garbled table" in result.stderr


def test_unset_corner_fails(tmp_path):
    print("checking that an unset process fails")
    write_case(tmp_path)
    result, figures = run_script(tmp_path, process=None)
    assert result.returncode != 0 and "min_margin_mv" not in figures
    assert "SIGNOFF_PROCESS" in result.stderr
