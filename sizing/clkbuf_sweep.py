#!/usr/bin/env python3
"""Clock buffer sizing sweep"""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build/sizing/clkbuf"

CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss_cold": ("mos_ss", 0, 1.08),
}

# Comparator pins (19 x 8 fF), their wire (19 x 2 fF) and the 50 fF trunk
LOAD_FF = 19 * 8 + 19 * 2 + 50

# Candidates: input NMOS width, output NMOS width, PMOS to NMOS ratio
CANDIDATES = [(2.5, 10, 2.0), (3, 12, 2.0), (4, 16, 2.0), (5, 20, 2.0), (5, 20, 2.5), (6, 24, 2.5)]

FINGER_UM = 2.5


def inverter(name, node_in, node_out, width_n, ratio):
    width_p = width_n * ratio
    fingers_n = max(1, round(width_n / FINGER_UM))
    fingers_p = max(1, round(width_p / FINGER_UM))
    return (f"x{name}n {node_out} {node_in} 0 0 sg13_lv_nmos w={width_n}u l=0.13u ng={fingers_n}\n"
            f"x{name}p {node_out} {node_in} vdd vdd sg13_lv_pmos w={width_p:g}u l=0.13u ng={fingers_p}\n")


def simulate(deck, names):
    (RUN_DIR / "sweep.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=RUN_DIR, env=environment,
                            capture_output=True, text=True, check=True)
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        if match is None:
            raise RuntimeError(f"ngspice printed no {name}\n{result.stdout[-2000:]}")
        values[name] = float(match.group(1))
    return values


def input_capacitance(corner, width_n, ratio, load_ff):
    """Return the charge an inverter's gate takes on a rising input, over VDD, in fF."""
    library, temperature, vdd = CORNERS[corner]
    deck = (f"* Inverter input capacitance\n.lib cornerMOSlv.lib {library}\n.temp {temperature}\n"
            f"vdd vdd 0 {vdd}\nvin in 0 PULSE(0 {vdd} 1n 50p 50p 5n 10n)\n"
            + inverter("dut", "in", "out", width_n, ratio)
            + f"cload out 0 {load_ff}f\n.tran 1p 6n\n"
            ".control\nset num_threads=1\nrun\nmeas tran charge integ i(vin) from=0.9n to=5.9n\n"
            f"let cin_ff = -charge / {vdd} * 1e15\necho cin_ff = $&cin_ff\n.endc\n.end\n")
    return simulate(deck, ["cin_ff"])["cin_ff"]


def chain(corner, input_n, output_n, ratio):
    """Return edges, delays and power of a two-stage chain on the full load."""
    library, temperature, vdd = CORNERS[corner]
    deck = (f"* Clock chain\n.lib cornerMOSlv.lib {library}\n.temp {temperature}\n"
            f"vdd vdd 0 {vdd}\nvsource source 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)\n"
            "rsource source clkin 50\n"
            + inverter("input", "clkin", "mid", input_n, ratio)
            + inverter("output", "mid", "clk", output_n, ratio)
            + f"cload clk 0 {LOAD_FF}f\n.tran 1p 32n\n.control\nset num_threads=1\nrun\n"
            f"meas tran rise trig v(clk) val={0.1 * vdd} rise=2 targ v(clk) val={0.9 * vdd} rise=2\n"
            f"meas tran fall trig v(clk) val={0.9 * vdd} fall=2 targ v(clk) val={0.1 * vdd} fall=2\n"
            f"meas tran delay trig v(clkin) val={0.5 * vdd} fall=2 targ v(clk) val={0.5 * vdd} fall=2\n"
            "meas tran current avg i(vdd) from=12n to=32n\n"
            f"let rise_ps = rise * 1e12\nlet fall_ps = fall * 1e12\nlet delay_ps = delay * 1e12\n"
            f"let power_uw = -current * {vdd} * 1e6\n"
            "echo rise_ps = $&rise_ps\necho fall_ps = $&fall_ps\necho delay_ps = $&delay_ps\n"
            "echo power_uw = $&power_uw\n.endc\n.end\n")
    return simulate(deck, ["rise_ps", "fall_ps", "delay_ps", "power_uw"])


def main():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", RUN_DIR)
    print(f"load {LOAD_FF} fF, runs in {RUN_DIR}", flush=True)

    for corner in CORNERS:
        print(f"corner {corner}", flush=True)
        print("  input_n output_n ratio  cin_input_ff cin_output_ff fanout_1 fanout_2"
              "  rise_ps fall_ps delay_ps power_uw", flush=True)
        for input_n, output_n, ratio in CANDIDATES:
            cin_output = input_capacitance(corner, output_n, ratio, LOAD_FF)
            cin_input = input_capacitance(corner, input_n, ratio, cin_output)
            figures = chain(corner, input_n, output_n, ratio)
            print(f"  {input_n:7g} {output_n:8g} {ratio:5g}  {cin_input:12.1f} {cin_output:13.1f}"
                  f" {cin_output / cin_input:8.2f} {LOAD_FF / cin_output:8.2f}"
                  f"  {figures['rise_ps']:7.1f} {figures['fall_ps']:7.1f} {figures['delay_ps']:8.1f}"
                  f" {figures['power_uw']:8.1f}", flush=True)


if __name__ == "__main__":
    main()
