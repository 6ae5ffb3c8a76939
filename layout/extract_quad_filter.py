# Extraction of quad_filter with its spirals as model instances

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

CELL = "quad_filter"
PORTS = ["inp", "inn", "ip", "qp", "in", "qn", "bias_i", "bias_q", "vss"]
SPIRALS = [("XLI", "ip", "bias_i", "in"), ("XLQ", "qp", "bias_q", "qn")]
OUTPUTS = {"ip": "a0", "qp": "a1", "in": "a2", "qn": "a3"}
INPUTS = ("inp", "inn")
IND = (27, 0)
PINS = {(126, 2): (126, 0), (134, 2): (134, 0)}

# probe capacitor under each spiral pin, removed again after the resistance run
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
PATCH = 20.0

USAGE = "usage: extract_quad_filter.py LAYOUT.gds SIZING.json OUTPUT.spice [--keep FOLDER | --reuse FOLDER]"


def say(text):
    print(f"extract: {text}", flush=True)


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        text = text.lower()
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise SystemExit(f"extract: cannot read the value '{text}' in Magic's deck")


def um(number):
    return f"{round(number, 4):g}u"


def add_probes(layout, top, pads):
    """Draw a small cmim under each spiral pin, so that Magic's resistance network has a node there.

    A pin on TopMetal2 first gets a patch of TopMetal2 over TopMetal1 run into the emptied coil, joined by one
    large TopVia2 that Magic counts as some twenty cuts, so that the probe adds well under 0.1 ohm."""
    dbu = layout.dbu
    for pad, patch, metal in pads:
        centre = pad.center()
        cut = db.DBox(centre.x - 0.21, centre.y - 0.21, centre.x + 0.21, centre.y + 0.21)
        plate = cut.enlarged(0.4, 0.4)
        shapes = [(METAL5, plate.enlarged(0.6, 0.6), plate.enlarged(0.6, 0.6)), (MIM, plate, None), (VMIM, cut, None)]
        if metal != TOPMETAL1:
            shapes += [(metal, patch, None), (TOPMETAL1, patch, patch), (TOPVIA2, patch.enlarged(-0.5, -0.5), None)]
        for layer, shape, alone in shapes:
            index = layout.layer(*layer)
            if alone is not None and db.Region(top.begin_shapes_rec(index)).interacting(db.Region(alone.to_itype(dbu))).count():
                raise SystemExit(f"extract: the probe under the spiral pin at {centre} would touch layer {layer[0]}/{layer[1]}")
        for layer, shape, alone in shapes:
            top.shapes(layout.layer(*layer)).insert(shape)


def cut_spirals(source, target, probes=False):
    """Copy the layout with each spiral cell replaced by metal pads over its pins, flattened."""
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(CELL):
        raise SystemExit(f"extract: {source} has no cell {CELL}")
    top = layout.cell(CELL)
    marker = layout.find_layer(*IND)
    coils = {index for index in top.called_cells() if marker is not None and not layout.cell(index).shapes(marker).is_empty()}
    instances = [instance for instance in top.each_inst() if instance.cell_index in coils]
    if len(instances) != len(SPIRALS):
        raise SystemExit(f"extract: {CELL} holds {len(instances)} spirals, not {len(SPIRALS)}")
    pads = []
    for instance in instances:
        coil = layout.cell(instance.cell_index)
        inside = db.Region(coil.begin_shapes_rec(marker)).bbox().to_dtype(layout.dbu).center()
        for pin, metal in PINS.items():
            index = layout.find_layer(*pin)
            if index is None:
                continue
            shapes = db.Region(coil.begin_shapes_rec(index))
            top.shapes(layout.layer(*metal)).insert(shapes.transformed(instance.cplx_trans))
            # run each probe patch from its pin towards the coil's centre
            for shape in shapes.merged().each():
                box = shape.bbox().to_dtype(layout.dbu)
                reach = PATCH if inside.y > box.center().y else -PATCH
                patch = db.DBox(box.left, min(box.bottom, box.top + reach), box.right, max(box.top, box.bottom + reach))
                pads.append((instance.dcplx_trans * box, instance.dcplx_trans * patch, metal))
        instance.delete()

    # only the top cell's labels name nets; the ties' own 'sub!' would rename vss
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    if probes:
        add_probes(layout, top, pads)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    top.write(str(target), options)
    return len(instances)


def magic_script(gds, deck, resistance):
    steps = ["extract all"]
    if resistance:
        # a net whose only device is a probe's top plate is skipped unless its label is a port
        ports = " ".join(port for port in PORTS if port != "vss")
        steps = [f"foreach name {{{ports}}} {{ if {{[catch {{findlabel $name; port make}}]}} {{ puts \"no label $name\" }} }}",
                 "extract do resistance", "extract all", "extresist tolerance 1",
                 # the substrate is no wiring, and Magic models it as a sheet of 3 kohm/sq
                 "extresist ignore vss", "extresist all", "ext2spice extresist on"]
    return "\n".join(["crashbackups stop", "drc off", f"gds read {gds}",
                      f'if {{[cellname list exists {CELL}] eq 0}} {{ puts "Error: no cell {CELL}"; quit -noprompt }}',
                      f"load {CELL}", "select top cell", "expand", *steps,
                      "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
                      "ext2spice rthresh 0", f"ext2spice -o {deck}", 'puts "EXTRACTION FINISHED"', "quit -noprompt", ""])


def run_magic(source, folder, kept):
    """Magic twice on the cut copy: capacitance alone, then resistance with the spiral pins probed."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not rcfile.exists():
        raise SystemExit(f"extract: no Magic start-up file at {rcfile}")
    if shutil.which("magic") is None:
        raise SystemExit("extract: magic is not installed")
    for name, resistance in (("capacitance", False), ("resistance", True)):
        run = folder / name
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        count = cut_spirals(source, run / "cut.gds", probes=resistance)
        (run / "extract.tcl").write_text(magic_script("cut.gds", f"{name}.spice", resistance))
        say(f"running Magic for {name} on the layout without its {count} spirals")
        log = f"see {run / 'magic.log'}" if kept else "run again with --keep FOLDER to keep its log"
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=run,
                                  capture_output=True, text=True, timeout=1800)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"extract: Magic's {name} run did not finish in 1800 s; {log}")
        (run / "magic.log").write_text(done.stdout + done.stderr)
        if "EXTRACTION FINISHED" not in done.stdout or not (run / f"{name}.spice").exists():
            raise SystemExit(f"extract: Magic's {name} run stopped early; {log}")


def read(path):
    if not path.exists():
        raise SystemExit(f"extract: Magic left no {path}")
    return path.read_text()


def net_of(node):
    """The net of a node of Magic's resistance network: ip.t1 and ip.n0 are both on ip."""
    node = node.rstrip("#")
    found = re.fullmatch(r"(.+)\.[tn]\d+", node)
    return found.group(1) if found else node


def bodies(ext):
    """{resistor body node: its two heads}, from a Magic .ext or .res.ext file."""
    found = {}
    for line in ext.splitlines():
        if line.startswith("device rsubckt"):
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 4:
                raise SystemExit(f"extract: cannot read Magic's resistor '{line[:80]}'")
            found[names[1].rstrip("#")] = (names[2].rstrip("#"), names[3].rstrip("#"))
    return found


def rnodes(text):
    """{net: {node: capacitance}} of Magic's resistance network, from the .res.ext file."""
    found = {}
    for line in text.splitlines():
        if line.startswith("rnode"):
            words = line.split()
            try:
                name, capacitance = words[1].strip('"'), float(words[3])
            except (IndexError, ValueError):
                raise SystemExit(f"extract: cannot read Magic's node '{line[:80]}'")
            found.setdefault(net_of(name), {})[name] = capacitance
        elif line.split()[:1] and line.split()[0] not in ("scale", "resist", "device", "killnode"):
            raise SystemExit(f"extract: cannot read Magic's line '{line[:80]}'")
    return found


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$\s.*", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def elements(text, what):
    """The devices, resistors and capacitors of the cell's .subckt in one of Magic's decks."""
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt") and line.split()[1:2] == [CELL]]
    if len(starts) != 1:
        raise SystemExit(f"extract: Magic's {what} deck holds no single .subckt {CELL}")
    start = starts[0]
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"extract: Magic's {what} deck ends inside the cell")
    devices, resistors, capacitors = [], [], []
    for line in lines[start + 1:end]:
        if line.startswith("*"):
            continue
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise SystemExit(f"extract: cannot read Magic's device '{line[:80]}'")
            parameters = [word for word in words[1:] if "=" in word]
            devices.append((words[0], [node.rstrip("#") for node in nodes[:-1]], nodes[-1], parameters))
        elif letter in "RC" and len(words) >= 4:
            kept = resistors if letter == "R" else capacitors
            kept.append((words[1].rstrip("#"), words[2].rstrip("#"), value(words[3])))
        else:
            raise SystemExit(f"extract: cannot read Magic's line '{line[:80]}'")
    return devices, resistors, capacitors


def signature(device, nets):
    name, nodes, model, parameters = device
    return model, tuple(nets(node) for node in nodes), tuple(sorted(parameters))


def netlist(folder, sizing):
    """The cell's .subckt: Magic's devices and wire resistors, the capacitance run's capacitors spread over the
    resistor nodes, and the spirals with their capacitance added."""
    capacitance, resistance = folder / "capacitance", folder / "resistance"
    devices, stray, capacitors = elements(read(capacitance / "capacitance.spice"), "capacitance")
    probed, resistors, _ = elements(read(resistance / "resistance.spice"), "resistance")
    network = rnodes(read(resistance / f"{CELL}.res.ext"))
    heads = bodies(read(capacitance / f"{CELL}.ext"))
    heads.update(bodies(read(resistance / f"{CELL}.res.ext")))
    if stray:
        raise SystemExit(f"extract: Magic's capacitance deck holds {len(stray)} resistors")
    if not resistors:
        raise SystemExit("extract: Magic's resistance run gives no resistor")

    # take the probes out: each sits alone on its bottom plate and marks one spiral pin
    used = {}
    for device in probed:
        for node in device[1]:
            used[net_of(node)] = used.get(net_of(node), 0) + 1
    pins, plates, kept = {}, set(), []
    for device in probed:
        name, nodes, model, parameters = device
        if model == "cap_cmim" and used[net_of(nodes[1])] == 1:
            if net_of(nodes[0]) in pins:
                raise SystemExit(f"extract: two spiral pins lie on net {net_of(nodes[0])}")
            pins[net_of(nodes[0])] = nodes[0]
            plates.add(net_of(nodes[1]))
        else:
            kept.append(device)
    resistors = [line for line in resistors if net_of(line[0]) not in plates]
    wanted = {net for spiral in SPIRALS for net in spiral[1:]}
    if set(pins) != wanted:
        raise SystemExit(f"extract: the spiral pins lie on {' '.join(sorted(pins)) or 'no net'}, not on {' '.join(sorted(wanted))}")

    # both runs must see the same devices between the same nets
    if sorted(signature(device, net_of) for device in kept) != sorted(signature(device, net_of) for device in devices):
        raise SystemExit("extract: Magic's capacitance and resistance runs disagree on the devices")
    nodes = {node for device in kept for node in device[1]} | {node for line in resistors for node in line[:2]}
    nets = {net_of(node) for node in nodes} | {net for first, second, _ in capacitors for net in (net_of(first), net_of(second))}
    found = {net.lower(): net for net in nets if net.lower() in PORTS}
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise SystemExit(f"extract: no net of Magic's is named {' '.join(missing)}")
    for port, net in found.items():
        if net in network and net not in network[net]:
            raise SystemExit(f"extract: port {port} has no node of its own in Magic's resistance network")

    # name each middle net as the schematic does, by the R2 that joins it to its output, and its R1 head a_k
    names = {net: port for port, net in found.items()}
    middle, exact = {}, {}
    for name, terminals, model, parameters in kept:
        if model == "rppd":
            for near, far in ((terminals[0], terminals[1]), (terminals[1], terminals[0])):
                if names.get(net_of(near)) in OUTPUTS and net_of(far) not in names:
                    middle.setdefault(net_of(far), set()).add(OUTPUTS[names[net_of(near)]])
    if len(middle) == 4 and sorted(min(phases) for phases in middle.values() if len(phases) == 1) == sorted(OUTPUTS.values()):
        names.update({net: next(iter(phases)) for net, phases in middle.items()})
        for name, terminals, model, parameters in kept:
            if model == "rppd":
                for near, far in ((terminals[0], terminals[1]), (terminals[1], terminals[0])):
                    if names.get(net_of(near)) in INPUTS and net_of(far) in middle and far != net_of(far):
                        exact[far] = names[net_of(far)]
    else:
        say("the middle nodes keep Magic's names, since the R2 resistors do not single them out")

    def rename(node):
        if node in exact:
            return exact[node]
        net = net_of(node)
        base = names.get(net, re.sub(r"[^\w]", "_", net))
        return base if node.rstrip("#") == net else f"{base}_{node[len(net) + 1:]}"

    # spread each capacitor of the capacitance run over the resistor nodes of its nets: the part to vss in
    # proportion to the capacitance Magic's resistance run gives each node, a coupling at the node with the most
    def spread(node, alone):
        net = node.rstrip("#")
        if net in heads:
            return [(part, share / 2) for head in heads[net] for part, share in spread(head, alone)]
        weights = network.get(net, {}) if net == net_of(net) else {}
        total = sum(weights.values())
        if not weights:
            return [(net, 1.0)]
        if not alone:
            return [(max(weights, key=weights.get), 1.0)]
        if total <= 0:
            return [(part, 1 / len(weights)) for part in weights]
        return [(part, weight / total) for part, weight in weights.items()]

    spread_caps = {}
    for first, second, farads in capacitors:
        grounded = "vss" in (names.get(net_of(first)), names.get(net_of(second)))
        for one, a in spread(first, grounded):
            for other, b in spread(second, grounded):
                # a body's coupling to its own head's wiring stays inside the device
                if net_of(one) != net_of(other) and farads > 0:
                    key = tuple(sorted((rename(one), rename(other))))
                    spread_caps[key] = spread_caps.get(key, 0.0) + farads * a * b

    body = []
    for name, terminals, model, parameters in kept:
        # the extraction carries the heads' contacts, so the model leaves them out
        extra = ["postsim=1"] if model == "rppd" else []
        body.append(" ".join([name, *map(rename, terminals), model, *parameters, *extra]))
    for number, (first, second, ohms) in enumerate(resistors):
        body.append(f"R{number} {rename(first)} {rename(second)} {ohms:.6g}")
    for number, ((first, second), farads) in enumerate(sorted(spread_caps.items())):
        body.append(f"C{number} {first} {second} {farads * 1e15:.6g}f")

    # each spiral once: the model without its capacitance, and that capacitance here
    spiral = sizing["spiral"]
    sizes = f"w={um(spiral['w_um'])} s={um(spiral['s_um'])} d={um(spiral['d_um'])} nr_r={spiral['nr_r']}"
    for name, a, tap, b in SPIRALS:
        ends = [rename(pins[found[net]]) for net in (a, tap, b)]
        body.append(f"{name} {ends[0]} {ends[1]} {ends[2]} vss inductor3 {sizes} cpar=0")
        body.append(f"C{name[1:]}A {ends[0]} vss {spiral['c_end_fF']:g}f")
        body.append(f"C{name[1:]}B {ends[2]} vss {spiral['c_end_fF']:g}f")
        body.append(f"C{name[1:]}C {ends[1]} vss {spiral['c_tap_fF']:g}f")

    header = [f"* {CELL}: Magic's extraction of the layout without its spirals, each spiral added as inductor3",
              "* Generated by layout/extract_quad_filter.py. Do not edit.",
              f"* wire resistors from Magic's resistance run, capacitors from its capacitance run "
              f"({sum(capacitor[2] for capacitor in capacitors) * 1e15:.4g} fF)",
              f".subckt {CELL} {' '.join(PORTS)}"]
    return "\n".join(header + body + [f".ends {CELL}", ""]), len(kept), len(resistors), len(spread_caps)


def main(argv):
    arguments = argv[1:]
    keep = reuse = None
    if len(arguments) == 5 and arguments[3] in ("--keep", "--reuse"):
        keep, reuse = (Path(arguments[4]), None) if arguments[3] == "--keep" else (None, Path(arguments[4]))
        arguments = arguments[:3]
    if len(arguments) != 3:
        raise SystemExit(USAGE)
    gds, sizing_path, output = (Path(arg) for arg in arguments)
    try:
        sizing = json.loads(sizing_path.read_text())
        for key in ("w_um", "s_um", "d_um", "nr_r", "c_end_fF", "c_tap_fF"):
            float(sizing["spiral"][key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"extract: cannot read the sizing {sizing_path}: {error!r}")

    with tempfile.TemporaryDirectory(prefix="quad_filter_") as scratch:
        folder = reuse or Path(keep or scratch)
        if reuse is None:
            if not gds.exists():
                raise SystemExit(f"extract: no layout {gds}")
            say(f"cutting the spirals out of {gds}")
            run_magic(gds.resolve(), folder, keep is not None)
        else:
            say(f"reading Magic's runs from {reuse}")
        deck, devices, resistors, capacitors = netlist(folder, sizing)
    if devices != 16:
        raise SystemExit(f"extract: Magic found {devices} devices, not the 16 resistors and capacitors")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck)
    say(f"wrote {output}: {devices} devices, {resistors} wire resistors, {capacitors} wiring capacitors and 2 spirals")


if __name__ == "__main__":
    main(sys.argv)
