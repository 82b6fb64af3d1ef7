# ----------------------------------------------------------------------------
# regroup.py    Biquad 1 extraction regrouped into its slot arrays
# ----------------------------------------------------------------------------
# python3 layout/regroup.py EXTRACTED OUTPUT
#
# Magic's netlist is flat, with xs0/bps written xs0_bps. Benches and presets
# reach a slot's plates as xbq1.xs0.bps from inside other subcircuits, which
# a flat netlist cannot serve, so each slot's devices and wiring are put back
# into a subcircuit of their own. Nothing is added or dropped.

import re
import sys

source, target = sys.argv[1:3]
lines = open(source).read().replace("\n+", " ").split("\n")
header = next(line for line in lines if line.lower().startswith(".subckt"))
ports = header.split()[2:]

# ----------------------------------------------------------------------------
# Elements by slot
# ----------------------------------------------------------------------------

top, slots = [], {}
for line in lines:
    words = line.split()
    if not words or words[0][0] not in "XxCcRr":
        continue
    if words[0][0] in "Xx":
        nets = [w for w in words[1:] if "=" not in w][:-1]
    else:
        nets = words[1:3]
    owners = {match[1] for match in (re.match(r"(xs\d)_", net) for net in nets) if match}
    if len(owners) > 1:
        sys.exit(f"{words[0]} joins the slots {' '.join(sorted(owners))}, which no slot subcircuit can hold")
    (slots.setdefault(owners.pop(), []) if owners else top).append(words)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

out = ["* biquad1, Magic's extraction with each slot array in a subcircuit", ""]
instances = []
for slot, elements in sorted(slots.items()):
    prefix = slot + "_"
    outer = []
    for words in elements:
        count = len([w for w in words[1:] if "=" not in w]) - 1 if words[0][0] in "Xx" else 2
        for net in words[1:1 + count]:
            if not net.startswith(prefix) and net not in outer:
                outer.append(net)
    out.append(f".subckt biquad1_{slot} {' '.join(outer)}")
    for words in elements:
        count = len([w for w in words[1:] if "=" not in w]) - 1 if words[0][0] in "Xx" else 2
        nets = [net[len(prefix):] if net.startswith(prefix) else net for net in words[1:1 + count]]
        out.append(" ".join([words[0], *nets, *words[1 + count:]]))
    out += [".ends", ""]
    instances.append(f"{slot} {' '.join(outer)} biquad1_{slot}")

out.append(header)
out += instances
out += [" ".join(words) for words in top]
out += [".ends biquad1", ""]
open(target, "w").write("\n".join(out))
print(f"{target}: {len(slots)} slot subcircuits, {sum(map(len, slots.values()))} elements in them, {len(top)} at the top")
