"""Complete magic's extraction of the vco core with its varactors.

Magic does not extract the kit's svaricap, so each one is added back on the nets that magic's
getnode found at its drawn terminals, and a terminal on no labelled net stops the build.
"""
import re
import sys
from collections import defaultdict


def points(gds, out):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    pin = layout.layer(8, 2)
    lines = []
    for n, instance in enumerate(sorted(layout.cell("vco").each_inst(), key=lambda one: (-one.dbbox().center().y, one.dbbox().center().x))):
        if instance.cell.name != "svaricap":
            continue
        boxes = sorted((shape.bbox() for shape in instance.cell.shapes(pin).each()), key=lambda box: box.width())
        well, bars = boxes[0], sorted(boxes[1:], key=lambda box: box.center().y)
        for name, box in (("g1", bars[0]), ("g2", bars[1]), ("w", well)):
            place = (instance.dcplx_trans * box.to_dtype(layout.dbu)).center()
            lines.append(f"CV{len(lines) // 3} {name} {place.x:.3f} {place.y:.3f}")
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"{len(lines) // 3} varactors in {gds}")


def joined(path):
    return re.sub(r"\n\+", " ", open(path).read())


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def number(text):
    value, unit = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)[a-z]*", text.lower()).groups()
    return float(value) * SCALE[unit]


def clean(node):
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


def merge(magic, nodes, params, schematic, out):
    ports = re.search(r"^\.subckt vco (.*)$", joined(schematic), re.M | re.I)[1].split()
    size = re.search(r"^# params (.*)$", open(params).read(), re.M)[1]
    lines = [line for line in joined(magic).splitlines() if line[:1] and line[0] in "XCRN"]
    devices = [line.split() for line in lines if line[0] == "X"]
    wires = [line.split() for line in lines if line[0] == "C"]
    bodies = {words[4] for words in devices if words[5] == "sg13_lv_nmos"}
    if len(bodies) != 1:
        sys.exit(f"netlist.py: the nmos bodies lie on {len(bodies)} nets, so the substrate is not one net")
    substrate = bodies.pop()

    found = defaultdict(dict)
    for line in open(nodes):
        name, pin, node = line.split(maxsplit=2)
        found[name][pin] = sorted({word for word in node.split() if word != "{}"})
    problems = []
    varactors = []
    for name, pins in found.items():
        nets = []
        for pin in ("g1", "w", "g2"):
            node = pins.get(pin, ["none"])
            if len(node) != 1 or node[0] == "none" or not re.fullmatch(r"[A-Za-z]\w*", node[0]):
                problems.append(f"{name} {pin} is on {' '.join(node)}")
            nets.append(node[0])
        varactors.append(f"X{name} {' '.join(map(clean, nets))} {clean(substrate)} sg13_hv_svaricap {size}")
    if problems:
        sys.exit("netlist.py: varactor terminals on no labelled net: " + "; ".join(problems))

    # parallel fingers become one device with m, which simulates alike and runs faster
    groups, text = defaultdict(list), []
    for words in devices:
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not re.fullmatch(r"sg13_.._.mos", model):
            text.append(f"{words[0]} {' '.join(map(clean, nets))} {model} {' '.join(f'{a}={b}' for a, b in values.items())}")
            continue
        drain, gate, source, body = nets
        groups[model, gate, body, *sorted((drain, source)), values.get("w"), values.get("l")].append((drain, source, values))
    for n, ((model, gate, body, *_), members) in enumerate(groups.items()):
        drain, source, values = members[0]
        for name in ("ad", "as", "pd", "ps"):
            if all(name in each[2] for each in members):
                values[name] = f"{sum(number(each[2][name]) for each in members) / len(members):.6g}"
        if len(members) > 1:
            values["m"] = str(len(members))
        # the junctions and fringes are drawn and extracted, so the model adds none of its own
        values["pre_layout"] = "0"
        text.append(f"XM{n} {' '.join(map(clean, (drain, gate, source, body)))} {model} {' '.join(f'{a}={b}' for a, b in values.items())}")
    text += varactors
    # magic's order varies from run to run
    wires = sorted((*sorted((clean(words[1]), clean(words[2]))), number(words[3])) for words in wires)
    text += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate((one for one in wires if one[2] > 0 and one[0] != one[1]))]

    named = {clean(word) for line in text for word in line.split()[1:]}
    missing = [port for port in ports if port not in named]
    if missing:
        sys.exit(f"netlist.py: no net carries the ports {' '.join(missing)}")
    with open(out, "w") as file:
        file.write(f"* vco, extracted by magic with its varactors added from the drawn terminals\n")
        file.write(f"* generated by layout/netlist.py from {magic} and {nodes}\n")
        file.write(f".subckt vco {' '.join(ports)}\n" + "\n".join(text) + "\n.ends vco\n")
    print(f"wrote {out}: {len(devices)} devices in {len(groups)} lines, {len(varactors)} varactors, {len(wires)} wire capacitors")


if __name__ == "__main__":
    {"points": points, "merge": merge}[sys.argv[1]](*sys.argv[2:])
