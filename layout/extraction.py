# ----------------------------------------------------------------------------
# extraction.py    Extracted biquad 1 prepared for the benches
# ----------------------------------------------------------------------------
# python3 layout/extraction.py EXTRACTED SCHEMATIC OUTPUT
#
# Magic writes every finger as a transistor of its own, which triples the
# devices that ngspice evaluates, so parallel fingers are merged back into
# one device with ng fingers and their summed width, areas and perimeters.
#
# Benches preset, probe and guess biquad 1's inner nodes by their schematic
# names from inside their own subcircuits, where signoff does not rename
# them. Magic's netlist is flat and writes xcore/xbota/foldp as
# xcore_xbota_foldp, so every net below an instance is named
# xcore.xbota.foldp here, and ngspice calls it xdut.xbq1.xcore.xbota.foldp
# as in the schematic. Each capacitor of the schematic also gives its name
# to one drawn unit on the same nets, so that its inner node (xs0.xbp1.1)
# exists too. The netlist stays flat: a version regrouped into slot
# subcircuits stopped at 0.64 us with 'timestep too small' where the flat
# one ran.

import re
import sys
from collections import defaultdict

SIZE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    return float(text[:-1]) * SIZE[text[-1]] if text[-1] in SIZE else float(text)


# xcore_xbota_foldp to xcore.xbota.foldp: every leading instance name
def hierarchical(match):
    parts = match[0].split("_")
    depth = 0
    while depth < len(parts) - 1 and parts[depth].startswith("x"):
        depth += 1
    return ".".join(parts[:depth]) + "." + "_".join(parts[depth:]) if depth else match[0]


# ----------------------------------------------------------------------------
# Schematic capacitors
# ----------------------------------------------------------------------------

def subcircuits(path):
    found, current = {}, None
    for line in open(path).read().replace("\n+", " ").lower().split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            current["lines"].append(words)
    return found


def capacitors(circuits, name, path="", nets=None):
    """{frozenset of two nets: [instance names]} below name, in the benches' form"""
    nets = nets or {}
    found = defaultdict(list)
    for instance, *nodes, model in circuits[name]["lines"]:
        local = [nets.get(node, path + node) for node in nodes]
        if model == "cap_cmim":
            found[frozenset(local)].append(path + instance)
        elif model in circuits:
            inner = capacitors(circuits, model, path + instance + ".", dict(zip(circuits[model]["ports"], local)))
            for pair, names in inner.items():
                found[pair] += names
    return found


source, schematic, target = sys.argv[1:4]
text = re.sub(r"(?<![\w.])x[a-z0-9]*_\w+", hierarchical, open(source).read())
lines = text.replace("\n+", " ").split("\n")
names = capacitors(subcircuits(schematic), "biquad1")

# ----------------------------------------------------------------------------
# Parallel fingers and capacitor names
# ----------------------------------------------------------------------------

kept, merged, named = [], {}, 0
for line in lines:
    words = line.split()
    if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_"):
        name, drain, gate, source_net, body, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, body, *sorted((drain, source_net)), params["l"])
        entry = merged.get(key)
        if entry is None:
            entry = merged[key] = {"name": name, "line": len(kept), "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            kept.append(None)
        entry["w"] += value(params["w"])
        entry["ng"] += int(params.get("ng", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source_net, "as", "ps")):
            entry["area"][net] = entry["area"].get(net, 0.0) + value(params[area])
            entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + value(params[perimeter])
        continue
    if len(words) > 3 and words[0][0] in "Xx" and words[3] == "cap_cmim" and names.get(frozenset(words[1:3])):
        line = " ".join([names[frozenset(words[1:3])].pop(0), *words[1:]])
        named += 1
    kept.append(line)

for (model, gate, body, first, second, length), entry in merged.items():
    area, perimeter = entry["area"], entry["perimeter"]
    kept[entry["line"]] = (f"{entry['name']} {first} {gate} {second} {body} {model} "
                           f"ad={area.get(first, 0) * 1e12:.6g}p pd={perimeter.get(first, 0) * 1e6:.6g}u "
                           f"as={area.get(second, 0) * 1e12:.6g}p ps={perimeter.get(second, 0) * 1e6:.6g}u "
                           f"w={entry['w'] * 1e6:.6g}u l={length} ng={entry['ng']} pre_layout=0")

# every schematic capacitor must have found a drawn unit
if unnamed := [name for group in names.values() for name in group]:
    sys.exit(f"{source}: no drawn capacitor on the nets of {len(unnamed)} schematic ones, such as {unnamed[0]}")

kept[0] = "* biquad1, Magic's extraction with fingers merged and nets named as in the schematic"
open(target, "w").write("\n".join(kept))
devices = sum(entry["ng"] for entry in merged.values())
print(f"{target}: {devices} fingers in {len(merged)} devices, {named} capacitors named as in the schematic")
