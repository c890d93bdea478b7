#!/usr/bin/env python3
"""Ring cell variants for the sizing sweep"""

import argparse

parser = argparse.ArgumentParser()
parser.add_argument("output")
parser.add_argument("--inv", type=int, default=96)
parser.add_argument("--keep", type=int, default=24)
parser.add_argument("--fix", type=int, default=112)
parser.add_argument("--ctl", type=int, default=128)
parser.add_argument("--bleed", type=int, default=0)
parser.add_argument("--bleed-stack", type=int, default=2)
parser.add_argument("--ctl-stack", type=int, default=2)
parser.add_argument("--cvsn", type=float, default=800)
parser.add_argument("--bank", type=float, default=8.0)
parser.add_argument("--buffer", type=int, default=4)
args = parser.parse_args()

caps = [0.45, 0.88, 1.54, 2.81, 5.35, 10.6]
switch = [1, 1, 2, 4, 8, 16]


def stack(name, kind, drain, gate, source, bulk, fins, count):
    lines = []
    nodes = [drain] + [f"{name}_{i}" for i in range(1, count)] + [source]
    for i in range(count):
        lines.append(f"N{name}{i} {nodes[i]} {gate} {nodes[i+1]} {bulk} {kind} nfin={fins}")
    for node in nodes[1:-1]:
        lines.append(f"Cw{node} {node} vss {{wire}}")
    return lines


cell = ["* ring variant", ".subckt ring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7",
        "Xstage0 vdd vss vsn b3 a3 a0 b0 ring_stage",
        "Xstage1 vdd vss vsn a0 b0 a1 b1 ring_stage",
        "Xstage2 vdd vss vsn a1 b1 a2 b2 ring_stage",
        "Xstage3 vdd vss vsn a2 b2 a3 b3 ring_stage"]
if args.fix:
    cell += stack("fix", "nmos_lvt", "vsn", "vdd", "vss", "vss", args.fix, 2)
cell += stack("ctl", "nmos_lvt", "vsn", "vctrl", "vss", "vss", args.ctl, args.ctl_stack)
if args.bleed:
    cell += stack("bleed", "pmos_lvt", "vsn", "vctrl", "vdd", "vdd", args.bleed, args.bleed_stack)
cell.append(f"Cvsn vsn vss {{{args.cvsn}f*cscale}}")
nodes = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
for i, node in enumerate(nodes):
    cell.append(f"Xbank{i} vdd vss {node} band0 band1 band2 band3 band4 band5 ring_bank")
for i, node in enumerate(["b0", "a1", "b2", "a3", "a0", "b1", "a2", "b3"]):
    cell.append(f"Xbuffer{i} vdd vss {node} p{i} ring_buffer")
for node in nodes + ["vsn"] + [f"p{i}" for i in range(8)]:
    cell.append(f"Cw{node} {node} vss {{wire}}")
cell.append(".ends ring")
n = args.inv
cell += [".subckt ring_stage vdd vss vsn ina inb outa outb",
         f"Npa1 vdd ina pa vdd pmos_lvt nfin={n}", f"Npa2 pa ina outa vdd pmos_lvt nfin={n}",
         f"Nna1 outa ina na vsn nmos_lvt nfin={n}", f"Nna2 na ina vsn vsn nmos_lvt nfin={n}",
         f"Npb1 vdd inb pb vdd pmos_lvt nfin={n}", f"Npb2 pb inb outb vdd pmos_lvt nfin={n}",
         f"Nnb1 outb inb nb vsn nmos_lvt nfin={n}", f"Nnb2 nb inb vsn vsn nmos_lvt nfin={n}",
         f"Nka1 outa outb vdd vdd pmos_lvt nfin={args.keep}", f"Nka2 outa outb vsn vsn nmos_lvt nfin={args.keep}",
         f"Nkb1 outb outa vdd vdd pmos_lvt nfin={args.keep}", f"Nkb2 outb outa vsn vsn nmos_lvt nfin={args.keep}",
         "Cwpa pa vss {wire}", "Cwna na vss {wire}", "Cwpb pb vss {wire}", "Cwnb nb vss {wire}", ".ends ring_stage",
         ".subckt ring_bank vdd vss node band0 band1 band2 band3 band4 band5"]
for bit in range(6):
    cell += [f"C{bit} node s{bit} {{{caps[bit]*args.bank:.4g}f*cscale}}",
             f"N{bit} vdd band{bit} s{bit} vdd pmos_lvt nfin={max(1, round(switch[bit]*args.bank))}",
             f"Cws{bit} s{bit} vss {{wire}}"]
cell += [".ends ring_bank", ".subckt ring_buffer vdd vss in out",
         f"Np out in vdd vdd pmos_lvt nfin={args.buffer}", f"Nn out in vss vss nmos_lvt nfin={args.buffer}", ".ends ring_buffer"]
open(args.output, "w").write("\n".join(cell) + "\n")
