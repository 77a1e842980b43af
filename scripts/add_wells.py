# ------------------------------------------------------------------------------
# add_wells.py    Isolated p-wells added to the core's extraction
# ------------------------------------------------------------------------------
# usage: add_wells.py EXTRACTED SCHEMATIC OUTPUT
#
# Magic extracts no isolbox, so each one of the schematic is copied into the
# flat netlist on the nets that Magic names (x1/n becomes x1_n, ports keep
# their own names). LVS against the schematic without them still checks the
# bulk of every NMOS inside a well, but neither the size of a well nor the tie
# of its ring.

import re
import sys

extracted_path, schematic_path, output_path = sys.argv[1:4]


def subcircuits(path):
    circuits = {}
    name = None
    with open(path) as source:
        lines = source.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            circuits[name] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name:
            circuits[name]["lines"].append(words)
    return circuits


def wells(circuits, cell, prefix="", nets=None):
    # flat isolbox lines below cell, on the extraction's net names
    nets = nets or {port: port for port in circuits[cell]["ports"]}

    def flat(net):
        return nets.get(net, prefix + net)

    found = []
    for words in circuits[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        arguments = [word for word in words[1:] if "=" not in word]
        sizes = [word for word in words[1:] if "=" in word]
        model = arguments[-1]
        pins = [flat(net) for net in arguments[:-1]]
        if model == "isolbox":
            found.append((prefix + words[0], pins, sizes))
        elif model in circuits:
            inner = dict(zip(circuits[model]["ports"], pins))
            found += wells(circuits, model, prefix + words[0] + "_", inner)
    return found


circuits = subcircuits(schematic_path)
with open(extracted_path) as source:
    extracted = source.read()
match = re.search(r"^\.subckt\s+(\S+)", extracted, re.MULTILINE | re.IGNORECASE)
if not match:
    sys.exit(f"{extracted_path}: no .subckt line")
cell = match.group(1)
if cell not in circuits:
    sys.exit(f"{schematic_path}: no subcircuit {cell}")

added = wells(circuits, cell)
if not added:
    sys.exit(f"{schematic_path}: no isolbox below {cell}")

# every net must already exist in the extraction
names = set(re.findall(r"\S+", extracted))
for name, pins, _ in added:
    missing = [net for net in pins if net not in names]
    if missing:
        sys.exit(f"{name}: net {' '.join(missing)} not in {extracted_path}")

lines = [f"{name} {' '.join(pins)} isolbox {' '.join(sizes)}" for name, pins, sizes in added]
ends = re.search(r"^\.ends\b", extracted, re.MULTILINE | re.IGNORECASE)
if not ends:
    sys.exit(f"{extracted_path}: no .ends line")
text = (extracted[:ends.start()] + "* isolated p-wells from the schematic\n"
        + "\n".join(lines) + "\n" + extracted[ends.start():])
text = text.replace("extracted by Magic", "extracted by Magic, isolated p-wells added", 1)
with open(output_path, "w") as output:
    output.write(text)
print(f"wrote {output_path}: {len(lines)} isolbox")
