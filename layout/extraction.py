# ----------------------------------------------------------------------------
# extraction.py    Extracted biquad 1 prepared for the benches
# ----------------------------------------------------------------------------
# python3 layout/extraction.py EXTRACTED OUTPUT
#
# Magic writes every finger as a transistor of its own, which triples the
# devices that ngspice evaluates, so parallel fingers are merged back into
# one device with ng fingers and their summed width, areas and perimeters.
#
# Magic's netlist is flat and writes xs0/bps as xs0_bps. Benches preset and
# probe a slot's plates as xbq1.xs0.bps from inside their own subcircuits,
# where signoff does not rename them, so those nets are named xs0.bps here
# and ngspice calls them xdut.xbq1.xs0.bps, as in the schematic. The netlist
# stays flat: a version regrouped into slot subcircuits stopped at 0.64 us
# with 'timestep too small' where the flat one ran.

import re
import sys

SIZE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    return float(text[:-1]) * SIZE[text[-1]] if text[-1] in SIZE else float(text)


source, target = sys.argv[1:3]
text = re.sub(r"(?<![\w.])(xs[0-3])_(?=\w)", r"\1.", open(source).read())
lines = text.replace("\n+", " ").split("\n")

# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------

kept, merged = [], {}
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
    kept.append(line)

for (model, gate, body, first, second, length), entry in merged.items():
    area, perimeter = entry["area"], entry["perimeter"]
    kept[entry["line"]] = (f"{entry['name']} {first} {gate} {second} {body} {model} "
                           f"ad={area.get(first, 0) * 1e12:.6g}p pd={perimeter.get(first, 0) * 1e6:.6g}u "
                           f"as={area.get(second, 0) * 1e12:.6g}p ps={perimeter.get(second, 0) * 1e6:.6g}u "
                           f"w={entry['w'] * 1e6:.6g}u l={length} ng={entry['ng']} pre_layout=0")

kept[0] = "* biquad1, Magic's extraction with fingers merged and slot nets named as in the schematic"
open(target, "w").write("\n".join(kept))
devices = sum(entry["ng"] for entry in merged.values())
print(f"{target}: {devices} fingers in {len(merged)} devices")
