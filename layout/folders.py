# Folding amplifiers layout
#
# Places and wires the device cells that layout/devices.py writes from the IHP PCells.
#   python3 layout/folders.py --devices build/layout/devices.json   list the device cells
#   python3 layout/folders.py --out build/layout/folders.gds         draw the core
#
# The device table below is the whole input: it matches spice/folders.spice line for
# line. Placement and wiring follow from its nets alone (see "Roles"), so a reworked
# folder topology needs only a new table and, for new taps, a new port list.

# Ports in the schematic's order
PORTS = """
VIN T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64
B4 B8 B12 B16 B20 B24 B28 B32 B36 B40 B44 F0P F0N F1P F1N F2P F2N F3P F3N VBN VDD VSS
"""

# Devices: kind nmos or pmos (sg13_lv_*) or rppd. For rppd, drain and source are its two
# terminals and gate is "-". Bulks are VSS for nmos and rppd, VDD for pmos.
DEVICES = """
# name           kind      w       l ng  drain    gate  source
xcasref          nmos      4u      2u  1  pref     VBN   VSS
xcasmirror       pmos      4u      1u  1  pref     pref  VDD
xcassource       pmos      4u      1u  1  VBC      pref  VDD
xcasdiode        nmos      1u    2.8u  1  VBC      VBC   VSS
xcasfilter       nmos     10u     10u  1  VSS      VBC   VSS
xdivide4         rppd      2u   3.70u  -  VIN      -     A4
xdivide8         rppd      2u   5.26u  -  A4       -     A8
xdivide12        rppd      2u   3.89u  -  A8       -     A12
xdivide16        rppd      2u   4.22u  -  A12      -     A16
xdivide20        rppd      2u   1.60u  -  A16      -     A20
xdivide24        rppd      2u   4.67u  -  A20      -     A24
xdivide28        rppd      2u   4.06u  -  A24      -     A28
xdivide32        rppd      2u   2.90u  -  A28      -     A32
xdivide_bottom0  rppd      2u  14.36u  -  A32      -     divide0
xdivide_bottom1  rppd      2u  14.36u  -  divide0  -     divide1
xdivide_bottom2  rppd      2u  14.36u  -  divide1  -     divide2
xdivide_bottom3  rppd      2u  14.36u  -  divide2  -     divide3
xdivide_bottom4  rppd      2u  14.36u  -  divide3  -     divide4
xdivide_bottom5  rppd      2u  14.36u  -  divide4  -     divide5
xdivide_bottom6  rppd      2u  14.36u  -  divide5  -     divide6
xdivide_bottom7  rppd      2u  14.36u  -  divide6  -     divide7
xdivide_bottom8  rppd      2u  14.36u  -  divide7  -     divide8
xdivide_bottom9  rppd      2u  14.36u  -  divide8  -     divide9
xdivide_bottom10 rppd      2u  14.36u  -  divide9  -     VSS
xload0p          rppd      8u   15.0u  -  VDD      -     F0P
xload0n          rppd      8u   15.0u  -  VDD      -     F0N
xf0b2in          nmos     60u    0.2u  4  F0N      VIN   f0b2s
xf0b2ref         nmos     60u    0.2u  4  F0P      B32   f0b2s
xf0b2tc          nmos     16u    0.3u  2  f0b2s    VBC   f0b2tx
xf0b2tb          nmos     32u      2u  4  f0b2tx   VBN   VSS
xf0b1in          nmos     60u    0.2u  4  F0P      VIN   f0b1s
xf0b1ref         nmos     60u    0.2u  4  F0N      B16   f0b1s
xf0b1tc          nmos     16u    0.3u  2  f0b1s    VBC   f0b1tx
xf0b1tb          nmos     32u      2u  4  f0b1tx   VBN   VSS
xf0k0in          nmos     60u    0.2u  4  F0N      VIN   f0k0s
xf0k0ref         nmos     60u    0.2u  4  F0P      T0    f0k0s
xf0k0tc          nmos     16u    0.3u  2  f0k0s    VBC   f0k0tx
xf0k0tb          nmos     32u      2u  4  f0k0tx   VBN   VSS
xf0k1in          nmos     60u    0.2u  4  F0P      VIN   f0k1s
xf0k1ref         nmos     60u    0.2u  4  F0N      T16   f0k1s
xf0k1tc          nmos     16u    0.3u  2  f0k1s    VBC   f0k1tx
xf0k1tb          nmos     32u      2u  4  f0k1tx   VBN   VSS
xf0k2in          nmos     60u    0.2u  4  F0N      VIN   f0k2s
xf0k2ref         nmos     60u    0.2u  4  F0P      T32   f0k2s
xf0k2tc          nmos     16u    0.3u  2  f0k2s    VBC   f0k2tx
xf0k2tb          nmos     32u      2u  4  f0k2tx   VBN   VSS
xf0k3in          nmos     60u    0.2u  4  F0P      VIN   f0k3s
xf0k3ref         nmos     60u    0.2u  4  F0N      T48   f0k3s
xf0k3tc          nmos     16u    0.3u  2  f0k3s    VBC   f0k3tx
xf0k3tb          nmos     32u      2u  4  f0k3tx   VBN   VSS
xf0k4in          nmos     60u    0.2u  4  F0N      VIN   f0k4s
xf0k4ref         nmos     60u    0.2u  4  F0P      T64   f0k4s
xf0k4tc          nmos     16u    0.3u  2  f0k4s    VBC   f0k4tx
xf0k4tb          nmos     32u      2u  4  f0k4tx   VBN   VSS
xf0a1in          nmos     60u    0.2u  4  F0P      A16   f0a1s
xf0a1ref         nmos     60u    0.2u  4  F0N      T64   f0a1s
xf0a1tc          nmos     16u    0.3u  2  f0a1s    VBC   f0a1tx
xf0a1tb          nmos     32u      2u  4  f0a1tx   VBN   VSS
xf0a2in          nmos     60u    0.2u  4  F0N      A32   f0a2s
xf0a2ref         nmos     60u    0.2u  4  F0P      T64   f0a2s
xf0a2tc          nmos     16u    0.3u  2  f0a2s    VBC   f0a2tx
xf0a2tb          nmos     32u      2u  4  f0a2tx   VBN   VSS
xload1p          rppd      8u   15.0u  -  VDD      -     F1P
xload1n          rppd      8u   15.0u  -  VDD      -     F1N
xf1b3in          nmos     60u    0.2u  4  F1P      VIN   f1b3s
xf1b3ref         nmos     60u    0.2u  4  F1N      B44   f1b3s
xf1b3tc          nmos     16u    0.3u  2  f1b3s    VBC   f1b3tx
xf1b3tb          nmos     32u      2u  4  f1b3tx   VBN   VSS
xf1b2in          nmos     60u    0.2u  4  F1N      VIN   f1b2s
xf1b2ref         nmos     60u    0.2u  4  F1P      B28   f1b2s
xf1b2tc          nmos     16u    0.3u  2  f1b2s    VBC   f1b2tx
xf1b2tb          nmos     32u      2u  4  f1b2tx   VBN   VSS
xf1b1in          nmos     60u    0.2u  4  F1P      VIN   f1b1s
xf1b1ref         nmos     60u    0.2u  4  F1N      B12   f1b1s
xf1b1tc          nmos     16u    0.3u  2  f1b1s    VBC   f1b1tx
xf1b1tb          nmos     32u      2u  4  f1b1tx   VBN   VSS
xf1k0in          nmos     60u    0.2u  4  F1N      VIN   f1k0s
xf1k0ref         nmos     60u    0.2u  4  F1P      T4    f1k0s
xf1k0tc          nmos     16u    0.3u  2  f1k0s    VBC   f1k0tx
xf1k0tb          nmos     32u      2u  4  f1k0tx   VBN   VSS
xf1k1in          nmos     60u    0.2u  4  F1P      VIN   f1k1s
xf1k1ref         nmos     60u    0.2u  4  F1N      T20   f1k1s
xf1k1tc          nmos     16u    0.3u  2  f1k1s    VBC   f1k1tx
xf1k1tb          nmos     32u      2u  4  f1k1tx   VBN   VSS
xf1k2in          nmos     60u    0.2u  4  F1N      VIN   f1k2s
xf1k2ref         nmos     60u    0.2u  4  F1P      T36   f1k2s
xf1k2tc          nmos     16u    0.3u  2  f1k2s    VBC   f1k2tx
xf1k2tb          nmos     32u      2u  4  f1k2tx   VBN   VSS
xf1k3in          nmos     60u    0.2u  4  F1P      VIN   f1k3s
xf1k3ref         nmos     60u    0.2u  4  F1N      T52   f1k3s
xf1k3tc          nmos     16u    0.3u  2  f1k3s    VBC   f1k3tx
xf1k3tb          nmos     32u      2u  4  f1k3tx   VBN   VSS
xf1a1in          nmos     60u    0.2u  4  F1N      A4    f1a1s
xf1a1ref         nmos     60u    0.2u  4  F1P      T64   f1a1s
xf1a1tc          nmos     16u    0.3u  2  f1a1s    VBC   f1a1tx
xf1a1tb          nmos     32u      2u  4  f1a1tx   VBN   VSS
xf1a2in          nmos     60u    0.2u  4  F1P      A20   f1a2s
xf1a2ref         nmos     60u    0.2u  4  F1N      T64   f1a2s
xf1a2tc          nmos     16u    0.3u  2  f1a2s    VBC   f1a2tx
xf1a2tb          nmos     32u      2u  4  f1a2tx   VBN   VSS
xload2p          rppd      8u   15.0u  -  VDD      -     F2P
xload2n          rppd      8u   15.0u  -  VDD      -     F2N
xf2b3in          nmos     60u    0.2u  4  F2P      VIN   f2b3s
xf2b3ref         nmos     60u    0.2u  4  F2N      B40   f2b3s
xf2b3tc          nmos     16u    0.3u  2  f2b3s    VBC   f2b3tx
xf2b3tb          nmos     32u      2u  4  f2b3tx   VBN   VSS
xf2b2in          nmos     60u    0.2u  4  F2N      VIN   f2b2s
xf2b2ref         nmos     60u    0.2u  4  F2P      B24   f2b2s
xf2b2tc          nmos     16u    0.3u  2  f2b2s    VBC   f2b2tx
xf2b2tb          nmos     32u      2u  4  f2b2tx   VBN   VSS
xf2b1in          nmos     60u    0.2u  4  F2P      VIN   f2b1s
xf2b1ref         nmos     60u    0.2u  4  F2N      B8    f2b1s
xf2b1tc          nmos     16u    0.3u  2  f2b1s    VBC   f2b1tx
xf2b1tb          nmos     32u      2u  4  f2b1tx   VBN   VSS
xf2k0in          nmos     60u    0.2u  4  F2N      VIN   f2k0s
xf2k0ref         nmos     60u    0.2u  4  F2P      T8    f2k0s
xf2k0tc          nmos     16u    0.3u  2  f2k0s    VBC   f2k0tx
xf2k0tb          nmos     32u      2u  4  f2k0tx   VBN   VSS
xf2k1in          nmos     60u    0.2u  4  F2P      VIN   f2k1s
xf2k1ref         nmos     60u    0.2u  4  F2N      T24   f2k1s
xf2k1tc          nmos     16u    0.3u  2  f2k1s    VBC   f2k1tx
xf2k1tb          nmos     32u      2u  4  f2k1tx   VBN   VSS
xf2k2in          nmos     60u    0.2u  4  F2N      VIN   f2k2s
xf2k2ref         nmos     60u    0.2u  4  F2P      T40   f2k2s
xf2k2tc          nmos     16u    0.3u  2  f2k2s    VBC   f2k2tx
xf2k2tb          nmos     32u      2u  4  f2k2tx   VBN   VSS
xf2k3in          nmos     60u    0.2u  4  F2P      VIN   f2k3s
xf2k3ref         nmos     60u    0.2u  4  F2N      T56   f2k3s
xf2k3tc          nmos     16u    0.3u  2  f2k3s    VBC   f2k3tx
xf2k3tb          nmos     32u      2u  4  f2k3tx   VBN   VSS
xf2a1in          nmos     60u    0.2u  4  F2N      A8    f2a1s
xf2a1ref         nmos     60u    0.2u  4  F2P      T64   f2a1s
xf2a1tc          nmos     16u    0.3u  2  f2a1s    VBC   f2a1tx
xf2a1tb          nmos     32u      2u  4  f2a1tx   VBN   VSS
xf2a2in          nmos     60u    0.2u  4  F2P      A24   f2a2s
xf2a2ref         nmos     60u    0.2u  4  F2N      T64   f2a2s
xf2a2tc          nmos     16u    0.3u  2  f2a2s    VBC   f2a2tx
xf2a2tb          nmos     32u      2u  4  f2a2tx   VBN   VSS
xload3p          rppd      8u   15.0u  -  VDD      -     F3P
xload3n          rppd      8u   15.0u  -  VDD      -     F3N
xf3b3in          nmos     60u    0.2u  4  F3P      VIN   f3b3s
xf3b3ref         nmos     60u    0.2u  4  F3N      B36   f3b3s
xf3b3tc          nmos     16u    0.3u  2  f3b3s    VBC   f3b3tx
xf3b3tb          nmos     32u      2u  4  f3b3tx   VBN   VSS
xf3b2in          nmos     60u    0.2u  4  F3N      VIN   f3b2s
xf3b2ref         nmos     60u    0.2u  4  F3P      B20   f3b2s
xf3b2tc          nmos     16u    0.3u  2  f3b2s    VBC   f3b2tx
xf3b2tb          nmos     32u      2u  4  f3b2tx   VBN   VSS
xf3b1in          nmos     60u    0.2u  4  F3P      VIN   f3b1s
xf3b1ref         nmos     60u    0.2u  4  F3N      B4    f3b1s
xf3b1tc          nmos     16u    0.3u  2  f3b1s    VBC   f3b1tx
xf3b1tb          nmos     32u      2u  4  f3b1tx   VBN   VSS
xf3k0in          nmos     60u    0.2u  4  F3N      VIN   f3k0s
xf3k0ref         nmos     60u    0.2u  4  F3P      T12   f3k0s
xf3k0tc          nmos     16u    0.3u  2  f3k0s    VBC   f3k0tx
xf3k0tb          nmos     32u      2u  4  f3k0tx   VBN   VSS
xf3k1in          nmos     60u    0.2u  4  F3P      VIN   f3k1s
xf3k1ref         nmos     60u    0.2u  4  F3N      T28   f3k1s
xf3k1tc          nmos     16u    0.3u  2  f3k1s    VBC   f3k1tx
xf3k1tb          nmos     32u      2u  4  f3k1tx   VBN   VSS
xf3k2in          nmos     60u    0.2u  4  F3N      VIN   f3k2s
xf3k2ref         nmos     60u    0.2u  4  F3P      T44   f3k2s
xf3k2tc          nmos     16u    0.3u  2  f3k2s    VBC   f3k2tx
xf3k2tb          nmos     32u      2u  4  f3k2tx   VBN   VSS
xf3k3in          nmos     60u    0.2u  4  F3P      VIN   f3k3s
xf3k3ref         nmos     60u    0.2u  4  F3N      T60   f3k3s
xf3k3tc          nmos     16u    0.3u  2  f3k3s    VBC   f3k3tx
xf3k3tb          nmos     32u      2u  4  f3k3tx   VBN   VSS
xf3a1in          nmos     60u    0.2u  4  F3N      A12   f3a1s
xf3a1ref         nmos     60u    0.2u  4  F3P      T64   f3a1s
xf3a1tc          nmos     16u    0.3u  2  f3a1s    VBC   f3a1tx
xf3a1tb          nmos     32u      2u  4  f3a1tx   VBN   VSS
xf3a2in          nmos     60u    0.2u  4  F3P      A28   f3a2s
xf3a2ref         nmos     60u    0.2u  4  F3N      T64   f3a2s
xf3a2tc          nmos     16u    0.3u  2  f3a2s    VBC   f3a2tx
xf3a2tb          nmos     32u      2u  4  f3a2tx   VBN   VSS
"""

import argparse
import json
import math
import os

import gdstk

# Nets with a role of their own
SUPPLY = "VDD"
GROUND = "VSS"
TREE_NET = "VIN"
POWER_NETS = (SUPPLY, GROUND)

# Layers as (layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN_TYPE = 2
TEXT_TYPE = 25

# Dimensions in nm
GRID = 5
UNIT_GAP = 500        # between the cells of a row
BLOCK_GAP = 1000      # between folder blocks
WIRE = 300            # Metal2 tracks, Metal3 trunks, tree wires
POWER_WIRE = 1200     # VDD and VSS tracks and trunks
SPACE = 300           # between wires on Metal2 to Metal5
OUTPUT_SPACE = 1500   # around the tracks of folder outputs
VIA_SIZE = 190
VIA_PITCH = 410
RISER = 160           # Metal1 from a terminal into its channel
ATTENUATOR_GAP = 420  # between attenuator bodies: 0.42 um of SalBlock between them
LOAD_RISER = 300      # Metal1 from an rppd head
CHANNEL_GAP = 600     # between a row's cells and its first track, and between channels
TREE_STEP = 1000      # between the levels of the tree


def snap(value, step=GRID):
    return int(round(value / step)) * step


def to_nm(text):
    if not text.endswith("u"):
        raise SystemExit(f"folders: size {text} is not in um")
    return snap(float(text[:-1]) * 1000)


# Table

class Device:
    def __init__(self, fields):
        self.name, self.kind = fields[0], fields[1]
        self.w, self.l = to_nm(fields[2]), to_nm(fields[3])
        self.ng = 1 if fields[4] == "-" else int(fields[4])
        self.drain, self.gate, self.source = fields[5], fields[6], fields[7]
        if self.kind not in ("nmos", "pmos", "rppd"):
            raise SystemExit(f"folders: {self.name} has unknown kind {self.kind}")


def read_table():
    devices = []
    for line in DEVICES.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            devices.append(Device(fields))
    return devices, PORTS.split()


# Roles
#
# A load is an rppd with one terminal on VDD; its other net is a folder output. The other
# rppd form the attenuator: one series string from VIN to VSS, whose inner nets are its
# taps. A MOS whose drain is an output is a pair device, and pair devices that share a
# source form one group (its common-source node); the device gated by VIN or a tap is its
# input. Below each group, the tail is the chain of devices whose drain is the node above,
# down to ground. Outputs joined by groups make one folder. Every other device is bias.

def series_string(resistors):
    """Order the attenuator's resistors from the tree net down to ground"""
    string, net, left = [], TREE_NET, list(resistors)
    while left:
        nexts = [d for d in left if net in (d.drain, d.source)]
        if len(nexts) != 1:
            raise SystemExit(f"folders: the attenuator branches or breaks at {net}")
        device = nexts[0]
        left.remove(device)
        net = device.source if device.drain == net else device.drain
        string.append((device, net))
    if string and net != GROUND:
        raise SystemExit(f"folders: the attenuator ends on {net}, not on {GROUND}")
    return [device for device, _ in string]


def string_nets(string):
    """Nets of the string in order, from the tree net to ground"""
    nets = [TREE_NET]
    for device in string:
        nets.append(device.source if device.drain == nets[-1] else device.drain)
    return nets


def roles(devices):
    resistors = [d for d in devices if d.kind == "rppd"]
    loads = [d for d in resistors if SUPPLY in (d.drain, d.source)]
    string = series_string([d for d in resistors if d not in loads])
    taps = set(string_nets(string)[1:-1])
    inputs = {TREE_NET} | taps
    mos = [d for d in devices if d.kind != "rppd"]
    output = {}
    for load in loads:
        nets = [n for n in (load.drain, load.source) if n not in POWER_NETS]
        if len(nets) != 1:
            raise SystemExit(f"folders: load {load.name} needs one output net")
        output[load.name] = nets[0]
    outputs = set(output.values())

    # Group pair devices by their common source
    groups = {}
    for device in mos:
        if device.drain in outputs:
            groups.setdefault(device.source, []).append(device)
    used = {d.name for members in groups.values() for d in members}

    # Follow each common source down to ground
    by_drain = {}
    for device in mos:
        if device.name not in used:
            by_drain.setdefault(device.drain, []).append(device)
    tails = {}
    for node in groups:
        chain, net = [], node
        while net != GROUND:
            below = [d for d in by_drain.get(net, []) if d.name not in used]
            if len(below) != 1:
                raise SystemExit(f"folders: node {net} needs one tail device below it, has {len(below)}")
            chain.append(below[0])
            used.add(below[0].name)
            net = below[0].source
        tails[node] = chain
    bias = [d for d in mos if d.name not in used]

    # Join outputs into folders
    parent = {net: net for net in outputs}

    def find(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for members in groups.values():
        for device in members[1:]:
            parent[find(device.drain)] = find(members[0].drain)
    folders = []
    for load in loads:
        root = find(output[load.name])
        folder = next((f for f in folders if f["root"] == root), None)
        if folder is None:
            folder = {"root": root, "loads": [], "groups": []}
            folders.append(folder)
        folder["loads"].append(load)
    for node, members in groups.items():
        folder = next(f for f in folders if f["root"] == find(members[0].drain))
        # Put the input device first: it takes the outer places of ABBA
        inputs_first = sorted(members, key=lambda d: d.gate not in inputs)
        if inputs_first[0].gate not in inputs:
            raise SystemExit(f"folders: pair {node} has no device on {TREE_NET} or an attenuator tap")
        folder["groups"].append((node, inputs_first))

    # Put the pairs on attenuator taps nearest the attenuator, in the middle of the core
    def beyond(group):
        return any(d.gate in taps for d in group[1])

    for index, folder in enumerate(folders):
        left_half = index < len(folders) / 2
        folder["groups"].sort(key=lambda group: beyond(group) if left_half else not beyond(group))
    return folders, tails, bias, string


# Instances

class Instance:
    """One drawn device: a PCell with its parameters and nets"""

    def __init__(self, pcell, w, l=0, ng=1, nets=None, dummy=False, flip=False, key=None):
        self.pcell, self.w, self.l, self.ng = pcell, w, l, ng
        self.nets = nets or {}
        self.dummy, self.flip, self.key = dummy, flip, key

    @property
    def finger(self):
        return self.w // self.ng

    @property
    def cell(self):
        if self.pcell in ("ptap1", "ntap1"):
            return f"{self.pcell}_w{self.w}_l{self.l}"
        if self.pcell == "rppd":
            return f"rppd_w{self.w}_l{self.l}"
        return f"{self.pcell}_w{self.w}_l{self.l}_ng{self.ng}"

    def entry(self):
        params = {"w": f"{self.w / 1000:g}u", "l": f"{self.l / 1000:g}u"}
        if self.pcell in ("nmos", "pmos"):
            params["ng"] = self.ng
        return {"cell": self.cell, "pcell": self.pcell, "params": params}


def mos_nets(device):
    return {"d": device.drain, "g": device.gate, "s": device.source}


def halves(device, key=None):
    """Two equal instances whose widths add up to the device's"""
    if device.kind == "rppd":
        up = SUPPLY if SUPPLY in (device.drain, device.source) else device.drain
        down = device.source if up == device.drain else device.drain
        nets = {"up": up, "down": down}
        return [Instance("rppd", snap(device.w / 2), device.l, nets=nets) for _ in range(2)]
    ng = max(1, (device.ng + 1) // 2)
    finger = device.w / (2 * ng)
    # Fingers under 0.3 um must sit on the 10 nm grid, or the PCell draws no contacts
    finger = snap(finger, 10 if finger < 300 else GRID)
    return [Instance(device.kind, finger * ng, device.l, ng, mos_nets(device), key=key) for _ in range(2)]


def whole(device):
    return Instance(device.kind, device.w, device.l, device.ng, mos_nets(device))


def dummy_like(instance):
    """A one-finger dummy with every terminal on the bulk"""
    if instance.pcell == "rppd":
        return Instance("rppd", instance.w, instance.l, nets={"up": SUPPLY}, dummy=True)
    bulk = SUPPLY if instance.pcell == "pmos" else GROUND
    nets = {"d": bulk, "g": bulk, "s": bulk}
    return Instance(instance.pcell, instance.finger, instance.l, 1, nets, dummy=True)


def tap(pcell, height):
    if pcell == "ptap1":
        return Instance("ptap1", 300, height, nets={"tap": GROUND})
    return Instance("ntap1", 1000, height, nets={"tap": SUPPLY})


def instances(devices):
    """Every instance of the core, arranged in blocks and rows (no positions yet)"""
    folders, tails, bias, string = roles(devices)
    stages = max(len(chain) for chain in tails.values())
    tail_rows = [f"tail{k + 1}a" for k in range(stages)] + [f"tail{k + 1}b" for k in range(stages)]
    slots = max(len(f["groups"]) for f in folders)
    blocks = []
    for index, folder in enumerate(folders):
        block = {"name": f"folder{index}", "kind": "folder", "slots": [], "tails": {}}

        # Interdigitate the loads, dummies at the ends
        strips = [halves(load) for load in folder["loads"]]
        order = [pair[0] for pair in strips] + [pair[1] for pair in reversed(strips)]
        block["loads"] = [dummy_like(order[0])] + order + [dummy_like(order[-1])]

        # Split pairs ABBA, one to a slot, right half mirrored
        for node, members in folder["groups"]:
            split = [halves(d, key=(index, node)) for d in members]
            left = [pair[0] for pair in split]
            right = [pair[1] for pair in reversed(split)]
            for instance in right:
                instance.flip = True
            block["slots"].append(left + right)

        # Cross the tails: column i holds pair i above and pair n-1-i below
        count = len(folder["groups"])
        for stage in range(stages):
            for half, row in ((0, tail_rows[stage]), (1, tail_rows[stages + stage])):
                columns = []
                for column in range(count):
                    node = folder["groups"][column if half == 0 else count - 1 - column][0]
                    chain = tails[node]
                    columns.append(halves(chain[stage])[half] if stage < len(chain) else None)
                block["tails"][row] = columns
        blocks.append(block)

    # Put the bias PMOS beside the loads, its NMOS after the last tail row
    pmos = [whole(d) for d in bias if d.kind == "pmos"]
    nmos = [whole(d) for d in bias if d.kind == "nmos"]
    block = {"name": "bias", "kind": "bias", "rows": {}}
    if pmos:
        height = max(i.finger for i in pmos)
        block["rows"]["loads"] = [tap("ntap1", height), dummy_like(pmos[0])] + pmos + [dummy_like(pmos[-1])]
    if nmos:
        height = max(i.finger for i in nmos)
        row = [tap("ptap1", height), dummy_like(nmos[0])]
        for position, instance in enumerate(nmos):
            if position:
                row.append(tap("ptap1", height))
            row.append(instance)
        row += [dummy_like(nmos[-1]), tap("ptap1", height)]
        block["rows"][tail_rows[-1]] = row
    blocks.append(block)

    # String the attenuator in its order, a dummy like the end segment at each end
    if string:
        nets = string_nets(string)
        segments = [Instance("rppd", d.w, d.l, nets={"a": a, "b": b}) for d, a, b in zip(string, nets, nets[1:])]
        ends = [Instance("rppd", s.w, s.l, nets={"a": GROUND, "b": GROUND}, dummy=True)
                for s in (segments[0], segments[-1])]
        blocks.append({"name": "attenuator", "kind": "attenuator", "segments": segments, "dummies": ends})

    # Add taps and end dummies to the folder rows
    for block in blocks:
        if block["kind"] != "folder":
            continue
        pairs = [i for group in block["slots"] for i in group]
        block["pair_tap"] = tap("ptap1", max(i.finger for i in pairs))
        block["pair_dummies"] = (dummy_like(block["slots"][0][0]), dummy_like(block["slots"][-1][-1]))
        block["tail_taps"], block["tail_dummies"] = {}, {}
        for row, columns in block["tails"].items():
            present = [i for i in columns if i is not None]
            block["tail_taps"][row] = tap("ptap1", max(i.finger for i in present))
            block["tail_dummies"][row] = (dummy_like(present[0]), dummy_like(present[-1]))
    rows = ["loads", "pairs"] + tail_rows
    return blocks, rows, slots


def all_instances(blocks):
    for block in blocks:
        if block["kind"] == "folder":
            yield from block["loads"]
            for group in block["slots"]:
                yield from group
            yield block["pair_tap"]
            yield from block["pair_dummies"]
            for row, columns in block["tails"].items():
                yield from (i for i in columns if i is not None)
                yield block["tail_taps"][row]
                yield from block["tail_dummies"][row]
        elif block["kind"] == "attenuator":
            yield from block["segments"]
            yield from block["dummies"]
        else:
            for row in block["rows"].values():
                yield from row


def write_device_list(blocks, path):
    entries = {}
    for instance in all_instances(blocks):
        entries.setdefault(instance.cell, instance.entry())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        json.dump(list(entries.values()), handle, indent=1)
    print(f"folders: {len(entries)} device cells listed in {path}")


# Units: a device cell with its terminal risers, gate strap and place in a row

def rect_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return snap(x0 * 1000, 1), snap(y0 * 1000, 1), snap(x1 * 1000, 1), snap(y1 * 1000, 1)


def on(polygon, layer):
    return (polygon.layer, polygon.datatype) == layer


class Unit:
    """A placed instance: local shapes and pins, mirrored about x = 0 when flipped"""

    def __init__(self, instance, cell):
        self.instance, self.cell = instance, cell
        self.shapes, self.pins = [], []
        polygons = cell.polygons
        box = [rect_of(p) for p in polygons]
        metal1 = [rect_of(p) for p in polygons if on(p, METAL[1])]
        nets = instance.nets
        if instance.pcell in ("nmos", "pmos"):
            height = instance.finger
            stripes = sorted({(x0 + x1) // 2 for x0, y0, x1, y1 in metal1 if y0 <= 0 and y1 >= height})
            fingers = sorted(rect_of(p) for p in polygons if on(p, GATPOLY))
            if len(stripes) != instance.ng + 1 or len(fingers) < instance.ng:
                raise SystemExit(f"folders: {instance.cell} has {len(stripes)} stripes, expected {instance.ng + 1}")
            # Join the gate fingers below the channel and contact the strap at its left end
            self.shapes.append((GATPOLY, (-650, -480, fingers[-1][2], -150)))
            self.shapes.append((CONT, (-580, -410, -420, -250)))
            self.shapes.append((METAL[1], (-580, -460, -420, -200)))
            self.pins.append((nets["g"], -500, -300, "down", RISER))
            for index, x in enumerate(stripes):
                if instance.dummy or index % 2 == 0:
                    self.pins.append((nets["s"], x, 200, "down", RISER))
                else:
                    self.pins.append((nets["d"], x, height - 200, "up", RISER))
            box.append((-650, -480, 0, 0))
        elif instance.pcell == "rppd":
            heads = sorted(metal1, key=lambda r: r[1])
            bottom, top = heads[0], heads[-1]
            middle = (bottom[0] + bottom[2]) // 2
            self.pins.append((nets["up"], middle, top[3] - 100, "up", LOAD_RISER))
            if instance.dummy:
                # Tie the lower head to the upper one beside the body
                right = max(r[2] for r in box) + 300
                self.shapes.append((METAL[1], (right, bottom[1], right + 300, top[3])))
                self.shapes.append((METAL[1], (bottom[2] - 100, bottom[1], right + 300, bottom[3])))
                self.shapes.append((METAL[1], (top[2] - 100, top[1], right + 300, top[3])))
                box.append((right, bottom[1], right + 300, top[3]))
            else:
                self.pins.append((nets["down"], middle, bottom[1] + 100, "down", LOAD_RISER))
        else:
            strip = max(metal1, key=lambda r: r[3] - r[1])
            self.pins.append((nets["tap"], (strip[0] + strip[2]) // 2, strip[1] + 100, "down", RISER))
        self.box = (min(r[0] for r in box), min(r[1] for r in box), max(r[2] for r in box), max(r[3] for r in box))
        self.origin = 0

    @property
    def width(self):
        return self.box[2] - self.box[0]

    def left(self):
        return self.origin - self.box[2] if self.instance.flip else self.origin + self.box[0]

    def place_left(self, x):
        """Put the left edge of the unit at x"""
        self.origin = x + self.box[2] if self.instance.flip else x - self.box[0]
        return self

    def place_right(self, x):
        return self.place_left(x - self.width)

    def x(self, local):
        return self.origin - local if self.instance.flip else self.origin + local

    def span(self, local_box):
        x0, y0, x1, y1 = local_box
        a, b = self.x(x0), self.x(x1)
        return min(a, b), y0, max(a, b), y1

    def references(self):
        """Device cells as (cell, x, y, rotation, mirrored) about the row's baseline"""
        flip = self.instance.flip
        return [(self.cell, self.origin, 0, math.pi if flip else 0, flip)]


def moved(rect, x, y):
    """A cell's rectangle moved by (x, y)"""
    x0, y0, x1, y1 = rect
    return x0 + x, y0 + y, x1 + x, y1 + y


class Attenuator(Unit):
    """The attenuator: equal-width rppd bodies standing side by side in the row, joined end to end

    Every body is centred on y = 0, so the segments share one centroid axis. Segment s runs
    from its first net to its second, top to bottom when s is odd, so neighbours meet below
    and above the row's axis in turn (a serpentine). A dummy like the end segment stands at
    the left and the right end, both heads on VSS through a strip beyond it. A tap drops in
    Metal1 from its joint down the gap between the two bodies it joins: below a joint the
    gap is free, since the joints on that side lie one gap to either side.
    """

    def __init__(self, block, cells, exported):
        self.instance = Instance("attenuator", 0)
        self.parts, self.shapes, self.pins, self.labels = [], [], [], []
        bodies = [block["dummies"][0]] + block["segments"] + [block["dummies"][1]]
        widths = [cells[b.cell].bounding_box()[1][0] - cells[b.cell].bounding_box()[0][0] for b in bodies]
        pitch = snap(max(widths) * 1000) + ATTENUATOR_GAP
        heads, outlines = [], []
        for index, body in enumerate(bodies):
            cell = cells[body.cell]
            metal1 = sorted((rect_of(p) for p in cell.polygons if on(p, METAL[1])), key=lambda r: r[1])
            (x0, y0), (x1, y1) = cell.bounding_box()
            x = snap(index * pitch - (x0 + x1) * 500)
            y = snap(-(y0 + y1) * 500)
            self.parts.append((cell, x, y, 0))
            heads.append({"bottom": moved(metal1[0], x, y), "top": moved(metal1[-1], x, y)})
            outline = (snap(x0 * 1000, 1), snap(y0 * 1000, 1), snap(x1 * 1000, 1), snap(y1 * 1000, 1))
            outlines.append(moved(outline, x, y))
        metal1 = [h for pair in heads for h in pair.values()]

        # Tie each dummy's heads by a strip beyond it, with a VSS riser from its foot
        for index, outward in ((0, -1), (len(bodies) - 1, 1)):
            outline, pair = outlines[index], heads[index]
            edge = outline[0] - SPACE if outward < 0 else outline[2] + SPACE
            x0, x1 = (edge - WIRE, edge) if outward < 0 else (edge, edge + WIRE)
            strip = (x0, pair["bottom"][1], x1, pair["top"][3])
            metal1.append(strip)
            for head in pair.values():
                metal1.append((min(head[0], x0), head[1], max(head[2], x1), head[3]))
            self.pins.append((GROUND, (x0 + x1) // 2, strip[1], "down", WIRE))

        # Join neighbours below and above in turn, the last segment to the right dummy
        joints = []
        for joint, segment in enumerate(block["segments"], start=1):
            side = "bottom" if joint % 2 else "top"
            left, right = heads[joint][side], heads[joint + 1][side]
            # Reach from each head's inner end, one wire wide, to a bar across the gap
            inner = [(left[2] - WIRE, left[2]), (right[0], right[0] + WIRE)]
            if side == "bottom":
                level = min(left[1], right[1])
                bar = (left[2] - WIRE, level - WIRE, right[0] + WIRE, level)
                reach = [(x0, bar[1], x1, h[3]) for (x0, x1), h in zip(inner, (left, right))]
            else:
                level = max(left[3], right[3])
                bar = (left[2] - WIRE, level, right[0] + WIRE, level + WIRE)
                reach = [(x0, h[1], x1, bar[3]) for (x0, x1), h in zip(inner, (left, right))]
            metal1 += [bar] + reach
            joints.append((segment.nets["b"], bar))

        # Drop every tap down the gap at its joint, which no other shape crosses; label inner nets
        for net, bar in joints:
            if net == GROUND:
                continue
            if net in exported:
                self.pins.append((net, (bar[0] + bar[2]) // 2, bar[3], "down", WIRE))
            else:
                self.labels.append((net, (bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2))

        # Keep the first segment's free head for the feed from the tree root
        self.feed = (block["segments"][0].nets["a"], heads[1]["top"])
        self.shapes = [(METAL[1], r) for r in metal1]
        every = metal1 + outlines
        self.box = (min(r[0] for r in every), min(r[1] for r in every),
                    max(r[2] for r in every), max(r[3] for r in every))
        self.origin = 0

    def lift(self, dy):
        """Move the whole attenuator up by dy"""
        up = lambda r: (r[0], r[1] + dy, r[2], r[3] + dy)
        self.parts = [(cell, x, y + dy, rotation) for cell, x, y, rotation in self.parts]
        self.shapes = [(layer, up(r)) for layer, r in self.shapes]
        self.pins = [(net, x, attach + dy, side, riser) for net, x, attach, side, riser in self.pins]
        self.labels = [(net, x, y + dy) for net, x, y in self.labels]
        self.feed = (self.feed[0], up(self.feed[1]))
        self.box = up(self.box)

    def references(self):
        return [(cell, self.origin + x, y, rotation, False) for cell, x, y, rotation in self.parts]


def pack(units, x):
    """Place units left to right from x; return the right edge"""
    for unit in units:
        unit.place_left(x)
        x += unit.width + UNIT_GAP
    return x - UNIT_GAP


# Block placement

def place_folder(block, make, least_width=0):
    """Place a folder's rows from the block's left edge; returns rows, width, margin, slot pitch"""
    rows = {}
    pair_tap = make(block["pair_tap"])
    groups = [[make(i) for i in group] for group in block["slots"]]
    dummies = [make(i) for i in block["pair_dummies"]]
    half_widths = [sum(u.width for u in g[:len(g) // 2]) + UNIT_GAP * (len(g) // 2 - 1) for g in groups]
    group_width = 2 * max(half_widths) + UNIT_GAP
    dummy_width = max(u.width for u in dummies)
    pitch = snap(group_width + pair_tap.width + 2 * UNIT_GAP, 10)
    margin = snap(BLOCK_GAP / 2 + dummy_width + pair_tap.width / 2 + UNIT_GAP, 10)

    # Size tail columns: tap, dummy, column 0, tap, column 1 ... dummy, tap
    tail_rows = list(block["tails"])
    count = len(block["tails"][tail_rows[0]])
    sequence = ["tap", "dummy_left"] + [x for c in range(count) for x in ((["tap"] if c else []) + [c])] + ["dummy_right", "tap"]
    tail_units = {}
    for row in tail_rows:
        left, right = block["tail_dummies"][row]
        units = []
        for item in sequence:
            if item == "tap":
                units.append(make(block["tail_taps"][row]))
            elif item == "dummy_left":
                units.append(make(left))
            elif item == "dummy_right":
                units.append(make(right))
            else:
                instance = block["tails"][row][item]
                units.append(make(instance) if instance is not None else None)
        tail_units[row] = units
    widths = [max(tail_units[r][k].width for r in tail_rows if tail_units[r][k] is not None)
              for k in range(len(sequence))]
    tail_width = sum(widths) + UNIT_GAP * (len(widths) - 1)

    loads = [make(i) for i in block["loads"]]
    load_width = pack(loads, 0)

    # Fit a whole number of slots around the tails and loads
    slots = block["slot_count"]
    width = max(2 * margin + slots * pitch, tail_width + BLOCK_GAP, load_width + BLOCK_GAP, least_width)
    pitch = -(-(width - 2 * margin) // (10 * slots)) * 10
    width = 2 * margin + slots * pitch

    # Centre each pair in its slot, taps on slot edges, dummies beyond the end taps
    placed = []
    for slot, group in enumerate(groups):
        centre = margin + slot * pitch + pitch // 2
        half = len(group) // 2
        x = centre - UNIT_GAP // 2
        for unit in reversed(group[:half]):
            unit.place_right(x)
            x = unit.left() - UNIT_GAP
        x = centre + UNIT_GAP // 2
        for unit in group[half:]:
            unit.place_left(x)
            x += unit.width + UNIT_GAP
        placed += group
    taps = []
    for edge in range(len(groups) + 1):
        unit = make(block["pair_tap"])
        unit.place_left(margin + edge * pitch - unit.width // 2)
        taps.append(unit)
    dummies[0].place_right(taps[0].left() - UNIT_GAP)
    dummies[1].place_left(taps[-1].left() + taps[-1].width + UNIT_GAP)
    rows["pairs"] = placed + dummies + taps

    # Centre the tails, aligned by column
    x = snap((width - tail_width) / 2)
    for k, item in enumerate(sequence):
        for row in tail_rows:
            unit = tail_units[row][k]
            if unit is None:
                continue
            if item == "dummy_left":
                unit.place_right(x + widths[k])
            else:
                unit.place_left(x)
        x += widths[k] + UNIT_GAP
    for row in tail_rows:
        rows[row] = [u for u in tail_units[row] if u is not None]

    # Centre the loads
    shift = snap((width - load_width) / 2)
    for unit in loads:
        unit.origin += shift
    rows["loads"] = loads
    return rows, width, margin, pitch


def place_bias(block, make):
    rows, width = {}, 0
    for row, items in block["rows"].items():
        units = [make(i) for i in items]
        width = max(width, pack(units, BLOCK_GAP // 2))
        rows[row] = units
    return rows, width + BLOCK_GAP // 2


# Channels and tracks

class Track:
    def __init__(self, width, space=SPACE):
        self.width, self.space, self.spans, self.y = width, space, [], 0


def left_edge(intervals, width, space):
    """Pack intervals onto as few tracks as the left-edge rule gives"""
    tracks = []
    for key, x0, x1 in sorted(intervals, key=lambda item: item[1]):
        for track in tracks:
            if track.spans[-1][2] + SPACE <= x0:
                track.spans.append((key, x0, x1))
                break
        else:
            track = Track(width, space)
            track.spans.append((key, x0, x1))
            tracks.append(track)
    return tracks


def pack_tracks(intervals, outputs):
    """Tracks of a channel, nearest the row first: tree net, signals, outputs, supplies"""
    classes = {"tree": [], "signal": [], "output": [], "power": []}
    for key, (x0, x1) in intervals.items():
        net = key[0]
        kind = ("tree" if net == TREE_NET else "power" if net in POWER_NETS
                else "output" if net in outputs else "signal")
        classes[kind].append((key, x0, x1))
    tracks = left_edge(classes["tree"], WIRE, SPACE)
    tracks += left_edge(classes["signal"], WIRE, SPACE)
    # Keep folder outputs apart: their coupling counts twice for a differential signal
    tracks += left_edge(classes["output"], WIRE, OUTPUT_SPACE)
    for key, x0, x1 in classes["power"]:
        track = Track(POWER_WIRE)
        track.spans.append((key, x0, x1))
        tracks.append(track)
    return tracks


def stack(tracks, y):
    """Set the centres of tracks upward from y; return the top of the last"""
    previous = None
    for track in tracks:
        if previous is not None:
            y += max(previous.space, track.space)
        track.y = y + track.width // 2
        y += track.width
        previous = track
    return y


def via_array(cell, level, x0, y0, x1, y1):
    """Fill a rectangle with vias, 50 nm of it left to the metals around them"""
    room_x, room_y = x1 - x0 - 100, y1 - y0 - 100
    nx = max(1, (room_x - VIA_SIZE) // VIA_PITCH + 1)
    ny = max(1, (room_y - VIA_SIZE) // VIA_PITCH + 1)
    start_x = (x0 + x1) / 2 - ((nx - 1) * VIA_PITCH + VIA_SIZE) / 2
    start_y = (y0 + y1) / 2 - ((ny - 1) * VIA_PITCH + VIA_SIZE) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(start_x + i * VIA_PITCH), snap(start_y + j * VIA_PITCH)
            cell.add(gdstk.rectangle((x / 1000, y / 1000), ((x + VIA_SIZE) / 1000, (y + VIA_SIZE) / 1000),
                                     layer=VIA[level][0], datatype=VIA[level][1]))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000), (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=layer[0], datatype=layer[1]))


# Tree
#
# A zero-skew tree: each node sits on its two children's span where the wire from it to
# every leaf below is equally long, the vertical steps included. Leaves need no grid.

class Node:
    def __init__(self, x, y, length=0, children=()):
        self.x, self.y, self.length, self.children = x, y, length, children

    def leaf_lengths(self, above=0):
        if not self.children:
            return [above]
        return [length for child in self.children
                for length in child.leaf_lengths(above + abs(self.x - child.x) + self.y - child.y)]


def merge(left, right):
    y = max(left.y, right.y) + TREE_STEP
    via_left = left.length + y - left.y
    via_right = right.length + y - right.y
    span = right.x - left.x
    reach = (span + via_right - via_left) / 2
    if not 0 <= reach <= span:
        raise SystemExit(f"folders: the tree cannot balance subtrees at {left.x} and {right.x} nm without a detour")
    return Node(snap(left.x + reach), y, via_left + reach, (left, right))


def balanced(nodes):
    if len(nodes) == 1:
        return nodes[0]
    half = len(nodes) // 2
    return merge(balanced(nodes[:half]), balanced(nodes[half:]))


def draw_tree(cell, node):
    """Metal5 up from each child, Metal4 across to the node"""
    if not node.children:
        return
    ends = [node.x]
    for child in node.children:
        draw_tree(cell, child)
        box(cell, METAL[5], child.x - WIRE // 2, child.y - WIRE // 2, child.x + WIRE // 2, node.y + WIRE // 2)
        via_array(cell, 4, child.x - 150, node.y - 150, child.x + 150, node.y + 150)
        ends.append(child.x)
    box(cell, METAL[4], min(ends) - WIRE // 2, node.y - WIRE // 2, max(ends) + WIRE // 2, node.y + WIRE // 2)
    via_array(cell, 4, node.x - 150, node.y - 150, node.x + 150, node.y + 150)
    box(cell, METAL[5], node.x - WIRE // 2, node.y - WIRE // 2, node.x + WIRE // 2, node.y + WIRE // 2)


# Core

def place_core(blocks, rows, slots, make, make_attenuator):
    """Place the folders at one pitch, then the bias and the attenuator; returns units by row,
    block edges and the attenuator"""
    folders = [b for b in blocks if b["kind"] == "folder"]
    for block in folders:
        block["slot_count"] = slots
    width = max(place_folder(b, make)[1] for b in folders)
    placed = {row: [] for row in rows}
    x, edges = 0, []
    for block in blocks:
        if block["kind"] == "folder":
            rows_of, block_width, _, pitch = place_folder(block, make, width)
        elif block["kind"] == "bias":
            rows_of, block_width = place_bias(block, make)
        else:
            continue
        for row, units in rows_of.items():
            for unit in units:
                unit.origin += x
            placed[row] += units
        edges.append(x)
        x += block_width
    print(f"folders: folder pitch {width / 1000:.2f} um, slot pitch {pitch / 1000:.2f} um")

    # Put the attenuator in the loads row between the middle folders, beside the pairs it feeds
    attenuator = None
    for block in blocks:
        if block["kind"] == "attenuator":
            attenuator = make_attenuator(block)
            attenuator.place_left(edges[len(folders) // 2] - attenuator.width // 2)
            # Stand it on the loads' floor, so that it adds no height to the row
            attenuator.lift(min(u.box[1] for u in placed["loads"]) - attenuator.box[1])
            x0, x1 = attenuator.left(), attenuator.left() + attenuator.width
            for unit in placed["loads"]:
                if unit.left() < x1 + UNIT_GAP and x0 < unit.left() + unit.width + UNIT_GAP:
                    raise SystemExit(f"folders: the attenuator overlaps {unit.instance.cell} in the loads row")
            placed["loads"].append(attenuator)
            print(f"folders: attenuator of {len(block['segments'])} segments, "
                  f"{attenuator.width / 1000:.2f} x {(attenuator.box[3] - attenuator.box[1]) / 1000:.2f} um")
    return placed, edges + [x], attenuator


def collect_pins(placed, rows):
    """Terminals by channel (2r above row r, 2r+1 below it) and each net's span in a channel"""
    pins, intervals = [], {}
    for r, row in enumerate(rows):
        for unit in placed[row]:
            for net, local_x, attach, side, riser in unit.pins:
                # Each pair's tree-net gates keep a track piece of their own: a leaf
                key = unit.instance.key if net == TREE_NET else None
                pins.append({"net": net, "key": key, "x": unit.x(local_x), "attach": attach, "row": r,
                             "channel": 2 * r + (0 if side == "up" else 1), "riser": riser})
    for pin in pins:
        span = intervals.setdefault(pin["channel"], {}).setdefault((pin["net"], pin["key"]), [pin["x"], pin["x"]])
        span[0], span[1] = min(span[0], pin["x"]), max(span[1], pin["x"])
    return pins, intervals


def choose_trunks(pins, intervals, leaf_channel, edges, reserved=()):
    """Metal3 lanes that join each net's tracks across channels"""
    trunks = list(reserved)
    # Reserve the tree's leaf stacks
    for (net, key), (x0, x1) in intervals.get(leaf_channel, {}).items():
        if net == TREE_NET:
            trunks.append((None, (x0 + x1) // 2, WIRE, leaf_channel, leaf_channel))

    def free(x, wire, low, high):
        return all(not (low2 <= high and low <= high2 and abs(x - x2) < (wire + wire2) / 2 + SPACE)
                   for _, x2, wire2, low2, high2 in trunks)

    def add(net, preferred, low, high):
        wire = POWER_WIRE if net in POWER_NETS else WIRE
        for step in range(100000):
            for x in (snap(preferred) + 100 * step, snap(preferred) - 100 * step):
                if free(x, wire, low, high):
                    trunks.append((net, x, wire, low, high))
                    return
        raise SystemExit(f"folders: no lane for {net}")

    # Join every channel of a net where its tracks need the least stretching
    channels_of = {}
    for channel, spans in intervals.items():
        for net, key in spans:
            if key is None:
                channels_of.setdefault(net, set()).add(channel)
    for net, channels in sorted(channels_of.items()):
        if len(channels) > 1:
            spans = [intervals[c][(net, None)] for c in channels]
            xs = sorted(p["x"] for p in pins if p["net"] == net)
            stretch = lambda x: (sum(max(0, s[0] - x, x - s[1]) for s in spans), abs(x - xs[len(xs) // 2]))
            add(net, min({v for s in spans for v in s}, key=stretch), min(channels), max(channels))

    # Give the supplies one more trunk in each block where they reach two channels
    for net in POWER_NETS:
        for left, right in zip(edges, edges[1:]):
            local = [p for p in pins if p["net"] == net and left <= p["x"] < right]
            channels = sorted({p["channel"] for p in local})
            if len(channels) > 1:
                add(net, sorted(p["x"] for p in local)[len(local) // 2], channels[0], channels[-1])
    return trunks


def lay_tracks(intervals, trunks, outputs, channel_count):
    """Stretch each net's span to its trunks and pack the spans onto tracks"""
    for net, x, wire, low, high in trunks:
        for channel in range(low, high + 1):
            span = intervals.get(channel, {}).get((net, None))
            if span is not None:
                reach = (wire - WIRE) // 2
                span[0], span[1] = min(span[0], x - reach), max(span[1], x + reach)
    tracks, track_of = {}, {}
    for channel in range(channel_count):
        edges = {}
        for key, (x0, x1) in intervals.get(channel, {}).items():
            x0, x1 = x0 - WIRE // 2, x1 + WIRE // 2
            # Keep Metal2 above its least area
            if x1 - x0 < 600:
                x0, x1 = (x0 + x1) // 2 - 300, (x0 + x1) // 2 + 300
            edges[key] = (x0, x1)
        tracks[channel] = pack_tracks(edges, outputs)
        for track in tracks[channel]:
            for key, x0, x1 in track.spans:
                track_of[(channel,) + key] = (track, x0, x1)
    return tracks, track_of


def stack_rows(placed, rows, tracks):
    """Set each row's baseline and each track's centre from the bottom up"""
    baseline, y = {}, 0
    for r in reversed(range(len(rows))):
        units = placed[rows[r]]
        y = stack(reversed(tracks[2 * r + 1]), y)
        baseline[r] = y + CHANNEL_GAP - min(u.box[1] for u in units)
        y = stack(tracks[2 * r], baseline[r] + max(u.box[3] for u in units) + CHANNEL_GAP)
        y += CHANNEL_GAP
    return baseline, y


def draw(devices, blocks, rows, slots, ports, cell_dir, out_path):
    # Read the device cells
    cells = {}
    for instance in all_instances(blocks):
        if instance.cell not in cells:
            cells[instance.cell] = gdstk.read_gds(os.path.join(cell_dir, instance.cell + ".gds")).top_level()[0]

    # Place, then plan the wiring
    outside = {net for d in devices if d.kind != "rppd" for net in (d.drain, d.gate, d.source)} | {GROUND}
    placed, edges, attenuator = place_core(blocks, rows, slots, lambda instance: Unit(instance, cells[instance.cell]),
                                           lambda block: Attenuator(block, cells, outside))
    pins, intervals = collect_pins(placed, rows)
    leaf_channel = 2 * rows.index("pairs") + 1
    if any(p["net"] == TREE_NET and p["channel"] != leaf_channel for p in pins):
        raise SystemExit(f"folders: {TREE_NET} reaches a gate outside the pair row, which the tree does not serve")
    # Keep Metal3 trunks off the attenuator's feed, which drops from Metal5 through the loads row
    reserved = []
    if attenuator is not None:
        feed_net, head = attenuator.feed
        if feed_net != TREE_NET:
            raise SystemExit(f"folders: the attenuator starts on {feed_net}, not on {TREE_NET}")
        reserved.append((None, attenuator.x((head[0] + head[2]) // 2), 3 * WIRE, 0, 2 * rows.index("loads") + 1))
    trunks = choose_trunks(pins, intervals, leaf_channel, edges, reserved)
    outputs = {d.drain if d.source == SUPPLY else d.source for d in devices
               if d.kind == "rppd" and SUPPLY in (d.drain, d.source)}
    tracks, track_of = lay_tracks(intervals, trunks, outputs, 2 * len(rows))
    baseline, height = stack_rows(placed, rows, tracks)
    top = gdstk.Cell("folders")

    # Draw devices and gate straps
    for r, row in enumerate(rows):
        for unit in placed[row]:
            for cell, x, y, rotation, flip in unit.references():
                top.add(gdstk.Reference(cell, (x / 1000, (baseline[r] + y) / 1000),
                                        rotation=rotation, x_reflection=flip))
            for layer, local in unit.shapes:
                x0, y0, x1, y1 = unit.span(local)
                box(top, layer, x0, baseline[r] + y0, x1, baseline[r] + y1)

    # Run a riser from every terminal to its track
    for pin in pins:
        track = track_of[(pin["channel"], pin["net"], pin["key"])][0]
        x, half = pin["x"], pin["riser"] // 2
        box(top, METAL[1], x - half, baseline[pin["row"]] + pin["attach"], x + half, track.y)
        pad = (x - 145, track.y - track.width // 2, x + 145, track.y + track.width // 2)
        box(top, METAL[1], *pad)
        via_array(top, 1, *pad)

    # Draw tracks and trunks
    for channel_tracks in tracks.values():
        for track in channel_tracks:
            for key, x0, x1 in track.spans:
                box(top, METAL[2], x0, track.y - track.width // 2, x1, track.y + track.width // 2)
    for net, x, wire, low, high in trunks:
        reach = [track_of[(c, net, None)][0] for c in range(low, high + 1) if (c, net, None) in track_of]
        if net is None:
            continue
        box(top, METAL[3], x - wire // 2, min(t.y for t in reach) - wire // 2,
            x + wire // 2, max(t.y for t in reach) + wire // 2)
        for track in reach:
            via_array(top, 2, x - wire // 2, track.y - track.width // 2, x + wire // 2, track.y + track.width // 2)

    # Feed the pairs' VIN gates by a balanced tree, one subtree a folder
    leaves = {}
    for (net, key), (x0, x1) in intervals.get(leaf_channel, {}).items():
        if net == TREE_NET:
            x, y = (x0 + x1) // 2, track_of[(leaf_channel, TREE_NET, key)][0].y
            leaves.setdefault(key[0], []).append(Node(x, y))
            for level in (2, 3, 4):
                via_array(top, level, x - 150, y - 150, x + 150, y + 150)
            box(top, METAL[3], x - 150, y - 300, x + 150, y + 300)
            box(top, METAL[4], x - 150, y - 300, x + 150, y + 300)
    root = balanced([balanced(sorted(leaves[f], key=lambda n: n.x)) for f in sorted(leaves)])
    draw_tree(top, root)
    lengths = root.leaf_lengths()
    print(f"folders: tree of {len(lengths)} leaves, {min(lengths) / 1000:.3f} to {max(lengths) / 1000:.3f} um "
          f"from the root")

    # Feed the attenuator from the root: Metal5 up and across, then vias down to its first head
    # It hangs at the root, so it loads every leaf alike.
    if attenuator is not None:
        row = baseline[rows.index("loads")]
        x0, y0, x1, y1 = attenuator.span(attenuator.feed[1])
        x, y = (x0 + x1) // 2, row + (y0 + y1) // 2
        box(top, METAL[5], root.x - WIRE // 2, root.y - WIRE // 2, root.x + WIRE // 2, y + WIRE // 2)
        box(top, METAL[5], min(x, root.x) - WIRE // 2, y - WIRE // 2, max(x, root.x) + WIRE // 2, y + WIRE // 2)
        box(top, METAL[5], x - 300, y - 300, x + 300, y + 300)
        for level in (2, 3, 4):
            box(top, METAL[level], x - 250, y - 250, x + 250, y + 250)
        for level in (1, 2, 3, 4):
            via_array(top, level, x - 150, y - 150, x + 150, y + 150)
        print(f"folders: attenuator fed {(abs(x - root.x) + abs(y - root.y)) / 1000:.2f} um from the root")

    # Cover the bias PMOS with one well
    for r, row in enumerate(rows):
        spans = [u.span(u.box) for u in placed[row] if u.instance.pcell in ("pmos", "ntap1")]
        if spans:
            box(top, NWELL, min(s[0] for s in spans) - 200, baseline[r] + min(s[1] for s in spans) - 200,
                max(s[2] for s in spans) + 200, baseline[r] + max(s[3] for s in spans) + 200)

    # Label ports as pins and every other net of the table as text, so extraction keeps the names
    names = sorted({p["net"] for p in pins})
    missing = [p for p in ports if p not in names]
    if missing:
        raise SystemExit(f"folders: ports {missing} reach no device")
    # Label the attenuator's inner nets on Metal1 at their joints
    inner = []
    if attenuator is not None:
        row = baseline[rows.index("loads")]
        inner = [(net, attenuator.x(x), row + y) for net, x, y in attenuator.labels]
    for net, x, y in inner:
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=METAL[1][0], texttype=TEXT_TYPE))
    for net in names:
        if net == TREE_NET:
            x, y, layer, half = root.x, root.y, METAL[5], 300
            box(top, layer, x - half, y - half, x + half, y + half)
        else:
            channel = min(c for c in range(2 * len(rows)) if (c, net, None) in track_of)
            track, x0, x1 = track_of[(channel, net, None)]
            x, y, layer, half = (x0 + x1) // 2, track.y, METAL[2], track.width // 2
        if net in ports:
            box(top, (layer[0], PIN_TYPE), x - 300, y - half, x + 300, y + half)
        texttype = PIN_TYPE if net in ports else TEXT_TYPE
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer[0], texttype=texttype))

    # Write the core with its device cells
    library = gdstk.Library("folders", unit=1e-6, precision=1e-9)
    library.add(top, *cells.values())
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    library.write_gds(out_path)

    # List the attenuator's place for the detail picture, 3 um around it
    if attenuator is not None:
        row = baseline[rows.index("loads")]
        x0, y0, x1, y1 = attenuator.span(attenuator.box)
        regions = os.path.splitext(out_path)[0] + "_regions.txt"
        with open(regions, "w") as handle:
            handle.write(f"attenuator {(x0 - 3000) / 1000:g},{(row + y0 - 3000) / 1000:g},"
                         f"{(x1 + 3000) / 1000:g},{(row + y1 + 3000) / 1000:g}\n")
    print(f"folders: {sum(len(u) for u in placed.values())} cells, {len(pins)} risers, "
          f"{sum(1 for t in trunks if t[0])} trunks")
    print(f"folders: core {edges[-1] / 1000:.2f} x {height / 1000:.2f} um, wrote {out_path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the folding amplifiers")
    parser.add_argument("--devices", help="write the list of device cells to this JSON file and stop")
    parser.add_argument("--cells", default="build/layout/devices", help="folder of the device cells")
    parser.add_argument("--out", default="build/layout/folders.gds")
    args = parser.parse_args()
    devices, ports = read_table()
    blocks, rows, slots = instances(devices)
    print(f"folders: {len(devices)} devices, {sum(b['kind'] == 'folder' for b in blocks)} folders, "
          f"{slots} slots a folder, rows {' '.join(rows)}")
    if args.devices:
        write_device_list(blocks, args.devices)
        return
    draw(devices, blocks, rows, slots, ports, args.cells, args.out)


if __name__ == "__main__":
    main()
