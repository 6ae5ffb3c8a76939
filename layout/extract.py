# Extraction of a cell with its spirals as model instances

import hashlib
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

GROUND = "vss"
IND = (27, 0)
PINS = {(126, 2): (126, 0), (134, 2): (134, 0)}
SPIRAL_KEYS = ("w_um", "s_um", "d_um", "nr_r", "c_end_fF", "c_tap_fF")
JUNCTIONS = ("ad", "as", "pd", "ps")
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")

# probe capacitor under each spiral pin, removed again after the resistance run
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
PATCH = 20.0

USAGE = ("usage: extract.py LAYOUT.gds DESCRIPTION.json OUTPUT.spice [--keep FOLDER | --reuse FOLDER]\n"
         "       extract.py LAYOUT.gds DESCRIPTION.json --cut CUT.gds")


class Spiral(NamedTuple):
    name: str
    a: str
    tap: str
    b: str
    sizes: dict


class Cell(NamedTuple):
    name: str
    ports: list
    devices: int
    spirals: list
    middles: dict
    resistive: list
    devices_on_resistive: list


def say(text):
    print(f"extract: {text}", flush=True)


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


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


def describe(path):
    """The cell as its description gives it: name, ports in order, spirals, device count, quad_filter middles and the
    nets that get wire resistance (None for every net)."""
    def refuse(text):
        raise SystemExit(f"extract: the description {path} {text}")

    def word(item):
        return isinstance(item, str) and re.fullmatch(r"\w+", item) is not None

    try:
        data = json.loads(path.read_text())
        name, ports, devices = data["cell"], list(data["ports"]), data["devices"]
        spirals = [Spiral(entry["name"], entry["a"], entry["tap"], entry["b"],
                          {key: entry[key] for key in SPIRAL_KEYS}) for entry in data["spirals"]]
        middles = data.get("quad_filter_middles")
        if middles is not None:
            middles = {"outputs": dict(middles["outputs"]), "inputs": list(middles["inputs"])}
        resistive = data.get("resistive_nets")
        whole = [(entry["gate"], entry["net"], entry["fingers"]) for entry in data.get("multi_finger", [])]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"extract: cannot read the description {path}: {error!r}")

    # check every field before Magic runs
    if not word(name):
        refuse(f"names the cell '{name}'")
    # Magic's nets are matched to the ports in lower case
    if not all(word(port) and port == port.lower() for port in ports) or len(set(ports)) != len(ports):
        refuse(f"lists the ports {ports}")
    if GROUND not in ports:
        refuse(f"has no port {GROUND}")
    if type(devices) is not int or devices < 1:
        refuse(f"asks for {devices!r} devices")
    if len({spiral.name for spiral in spirals}) != len(spirals):
        refuse("names a spiral twice")
    for spiral in spirals:
        if not word(spiral.name) or not spiral.name.upper().startswith("X"):
            refuse(f"names a spiral '{spiral.name}', which is no X instance")
        outside = [net for net in spiral[1:4] if net not in ports]
        if outside:
            refuse(f"puts spiral {spiral.name} on {' '.join(map(str, outside))}, which no port is")
        sizes = spiral.sizes
        if type(sizes["nr_r"]) is not int or sizes["nr_r"] < 1:
            refuse(f"gives spiral {spiral.name} nr_r {sizes['nr_r']!r}")
        for key in SPIRAL_KEYS[:3]:
            if type(sizes[key]) not in (int, float) or sizes[key] <= 0:
                refuse(f"gives spiral {spiral.name} {key} {sizes[key]!r}")
        for key in SPIRAL_KEYS[4:]:
            if type(sizes[key]) not in (int, float) or sizes[key] < 0:
                refuse(f"gives spiral {spiral.name} {key} {sizes[key]!r}")
    if middles is not None:
        named = list(middles["outputs"]) + middles["inputs"]
        if not all(port in ports for port in named) or not all(word(middle) for middle in middles["outputs"].values()):
            refuse(f"gives quad_filter_middles on {' '.join(map(str, named))}")
    if resistive is not None:
        # internal nets are named by their labels, which Magic keeps as they are drawn
        if not isinstance(resistive, list) or not resistive \
                or not all(word(net) and net == net.lower() for net in resistive) \
                or len(set(resistive)) != len(resistive):
            refuse(f"lists the resistive_nets {resistive}")
        if GROUND in resistive:
            refuse(f"asks for wire resistance on {GROUND}, which the extraction leaves out")
    for gate, net, fingers in whole:
        if not word(gate) or not word(net) or type(fingers) is not int or fingers < 2 or net not in (resistive or ()):
            refuse(f"lists a multi_finger device with gate {gate!r}, net {net!r} and {fingers!r} fingers")
    if len({entry[:2] for entry in whole}) != len(whole):
        refuse("lists a multi_finger device twice")
    return Cell(name, ports, devices, spirals, middles, resistive, whole)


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


def cut_spirals(cell, source, target, probes=False):
    """Copy the layout with each spiral cell replaced by metal pads over its pins, flattened."""
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(cell.name):
        raise SystemExit(f"extract: {source} has no cell {cell.name}")
    top = layout.cell(cell.name)
    if cell.resistive is not None:
        labels = {shape.text_string for layer in layout.layer_indexes()
                  for shape in top.shapes(layer).each(db.Shapes.STexts)}
        unlabelled = [net for net in cell.resistive if net not in labels]
        if unlabelled:
            raise SystemExit(f"extract: no label of {cell.name} in {source} names {' '.join(unlabelled)}, "
                             f"which resistive_nets asks for")
    marker = layout.find_layer(*IND)
    coils = {index for index in top.called_cells() if marker is not None and not layout.cell(index).shapes(marker).is_empty()}
    instances = [instance for instance in top.each_inst() if instance.cell_index in coils]
    if len(instances) != len(cell.spirals):
        raise SystemExit(f"extract: {cell.name} holds {len(instances)} spirals, not {len(cell.spirals)}")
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


def magic_script(cell, gds, deck, resistance):
    steps = ["extract all"]
    if resistance:
        # a net whose only device is a probe's top plate is skipped unless its label is a port
        ports = " ".join(port for port in cell.ports if port != GROUND)
        # Magic takes one net to each include
        chosen = [f"extresist include {net}" for net in cell.resistive or ()]
        steps = [f"foreach name {{{ports}}} {{ if {{[catch {{findlabel $name; port make}}]}} {{ puts \"no label $name\" }} }}",
                 "extract do resistance", "extract all", "extresist tolerance 1",
                 # the substrate is no wiring, and Magic models it as a sheet of 3 kohm/sq
                 f"extresist ignore {GROUND}", *chosen, "extresist all", "ext2spice extresist on"]
    return "\n".join(["crashbackups stop", "drc off", f"gds read {gds}",
                      f'if {{[cellname list exists {cell.name}] eq 0}} {{ puts "Error: no cell {cell.name}"; quit -noprompt }}',
                      f"load {cell.name}", "select top cell", "expand", *steps,
                      "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
                      "ext2spice rthresh 0", f"ext2spice -o {deck}", 'puts "EXTRACTION FINISHED"', "quit -noprompt", ""])


def run_magic(cell, source, folder, kept):
    """Magic twice on the cut copy: capacitance alone, then resistance with the spiral pins probed."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not rcfile.exists():
        raise SystemExit(f"extract: no Magic start-up file at {rcfile}")
    if shutil.which("magic") is None:
        raise SystemExit("extract: magic is not installed")
    # Magic's resistance networks follow its memory addresses: with address randomisation on, the same GDS gave six
    # different decks in seven runs, and one of them stopped the banks bench's operating point at tt
    if shutil.which("setarch") is None:
        raise SystemExit("extract: setarch is not installed, and Magic is run under it without address randomisation")
    # Tcl copies the environment onto the heap, so the environment's strings move the addresses too: Magic gets one
    # of its own, the same on every machine
    magic = Path(shutil.which("magic"))
    environment = {"PATH": f"{magic.parent}:/usr/bin:/bin", "HOME": "/nonexistent", "LC_ALL": "C",
                   "PDK_ROOT": os.environ["PDK_ROOT"], "PDK": "ihp-sg13g2"}
    command = ["setarch", platform.machine(), "--addr-no-randomize", str(magic), "-dnull", "-noconsole", "-rcfile",
               str(rcfile), "extract.tcl"]
    for name, resistance in (("capacitance", False), ("resistance", True)):
        run = folder / name
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        log = f"see {run / 'magic.log'}" if kept else "run again with --keep FOLDER to keep its log"
        start = time.monotonic()
        # Magic works in a folder of its own in /tmp, whose path is as long in every run, and its files are copied
        # into the run folder afterwards
        with tempfile.TemporaryDirectory(prefix="magic_", dir="/tmp") as scratch:
            work = Path(scratch)
            count = cut_spirals(cell, source, work / "cut.gds", probes=resistance)
            (work / "extract.tcl").write_text(magic_script(cell, "cut.gds", f"{name}.spice", resistance))
            say(f"running Magic for {name} on the layout without its {counted(count, 'spiral')}")
            try:
                done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                      timeout=1800)
            except subprocess.TimeoutExpired:
                raise SystemExit(f"extract: Magic's {name} run did not finish in 1800 s; {log}")
            finally:
                shutil.copytree(work, run, dirs_exist_ok=True)
        (run / "magic.log").write_text(done.stdout + done.stderr)
        if "EXTRACTION FINISHED" not in done.stdout or not (run / f"{name}.spice").exists():
            raise SystemExit(f"extract: Magic's {name} run stopped early; {log}")
        say(f"Magic's {name} run took {time.monotonic() - start:.1f} s")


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


def elements(cell, text, what):
    """The devices, resistors and capacitors of the cell's .subckt in one of Magic's decks."""
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt") and line.split()[1:2] == [cell.name]]
    if len(starts) != 1:
        raise SystemExit(f"extract: Magic's {what} deck holds no single .subckt {cell.name}")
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


def geometry(parameters):
    """A device's parameters without the junction areas and perimeters, which Magic's two runs share out otherwise."""
    return tuple(sorted(word for word in parameters if word.split("=")[0].lower() not in JUNCTIONS))


def signature(device, nets):
    name, nodes, model, parameters = device
    return model, tuple(nets(node) for node in nodes), geometry(parameters)


def colours(cell, devices):
    """{net: a colour that a renaming of the unlabelled nets leaves alone}, refined over the devices on each net."""
    touching = {}
    for name, nodes, model, parameters in devices:
        for position, node in enumerate(nodes):
            touching.setdefault(net_of(node), []).append((model, geometry(parameters), position, [net_of(node) for node in nodes]))
    colour = {net: net.lower() if net.lower() in cell.ports else "" for net in touching}
    for _ in range(len(touching)):
        refined = {}
        for net, places in touching.items():
            seen = sorted(repr((model, parameters, position, [colour[other] for other in others]))
                          for model, parameters, position, others in places)
            refined[net] = colour[net] if colour[net] in cell.ports else hashlib.sha1(repr((colour[net], seen)).encode()).hexdigest()
        if len(set(refined.values())) == len(set(colour.values())):
            break
        colour = refined
    return colour


def match_nets(cell, ours, theirs):
    """{net of the capacitance run: the same net in the resistance run}. Magic may give an unlabelled net another name
    in each run, so the nets are paired by the devices around them, and by name where that leaves a choice."""
    mine, other = colours(cell, ours), colours(cell, theirs)
    groups = {}
    for net, colour in mine.items():
        groups.setdefault(colour, ([], []))[0].append(net)
    for net, colour in other.items():
        groups.setdefault(colour, ([], []))[1].append(net)
    pairs = {}
    for left, right in groups.values():
        if len(left) != len(right):
            raise SystemExit("extract: Magic's capacitance and resistance runs disagree on the devices")
        common = set(left) & set(right)
        pairs.update((net, net) for net in common)
        left = [net for net in left if net not in common]
        right = [net for net in right if net not in common]
        if len(left) > 1:
            raise SystemExit(f"extract: the nets {' '.join(sorted(left))} of Magic's capacitance run cannot be told apart")
        pairs.update(zip(left, right))
    return pairs


def quad_filter_middles(middles, kept, names):
    """quad_filter only: name each middle net as its schematic does, by the R2 that joins it to its output, and
    its R1 head a_k. Returns the node names of the R1 heads."""
    outputs, inputs = middles["outputs"], middles["inputs"]
    middle, exact = {}, {}
    for name, terminals, model, parameters in kept:
        if model == "rppd":
            for near, far in ((terminals[0], terminals[1]), (terminals[1], terminals[0])):
                if names.get(net_of(near)) in outputs and net_of(far) not in names:
                    middle.setdefault(net_of(far), set()).add(outputs[names[net_of(near)]])
    if len(middle) == len(outputs) and sorted(min(phases) for phases in middle.values() if len(phases) == 1) == sorted(outputs.values()):
        names.update({net: next(iter(phases)) for net, phases in middle.items()})
        for name, terminals, model, parameters in kept:
            if model == "rppd":
                for near, far in ((terminals[0], terminals[1]), (terminals[1], terminals[0])):
                    if names.get(net_of(near)) in inputs and net_of(far) in middle and far != net_of(far):
                        exact[far] = names[net_of(far)]
    else:
        say("the middle nodes keep Magic's names, since the R2 resistors do not single them out")
    return exact


def sizes_of(name, parameters):
    """{parameter: value} of a device, with ng 1 where Magic gives none."""
    found = {}
    for word in parameters:
        key, equals, text = word.partition("=")
        if not equals or key.lower() in found:
            raise SystemExit(f"extract: cannot read the parameters of Magic's device {name}")
        found[key.lower()] = value(text)
    count = found.get("ng", 1)
    if count != int(count) or count < 1:
        raise SystemExit(f"extract: Magic's device {name} has ng={count:g}")
    found["ng"] = int(count)
    return found


def parallel_key(model, sizes, terminals):
    """Fingers with equal keys lie in parallel: one model, length and finger width, the same gate and bulk node, and
    the same pair of source and drain nodes in either order."""
    drain, gate, source, bulk = terminals
    return model, round(sizes["l"] * 1e12), round(sizes["w"] / sizes["ng"] * 1e12), gate, bulk, frozenset((drain, source))


def merge(devices, grounded, net=lambda node: node):
    """Parallel MOS fingers as one instance each, with w, ng and the junctions summed, and without the dummies, whose
    every terminal is grounded or whose drain, gate and source lie on one net. Returns the devices, the fingers and
    other devices kept, and the dummy fingers."""
    slots, groups, count, dummies = [], {}, 0, 0
    for name, terminals, model, parameters in devices:
        if not MOS.fullmatch(model):
            slots.append((None, (name, terminals, model, parameters)))
            count += 1
            continue
        if len(terminals) != 4:
            raise SystemExit(f"extract: Magic's device {name} has {len(terminals)} terminals, not 4")
        sizes = sizes_of(name, parameters)
        if all(grounded(node) for node in terminals) or len({net(node) for node in terminals[:3]}) == 1:
            dummies += sizes["ng"]
            continue
        count += sizes["ng"]

        # The kit's model puts its own junctions on a device with as=0, and Magic writes as=0 where source and drain
        # share a node. Such a device gets half of ad and pd on each side instead, so that fingers merge unchanged.
        if terminals[0] == terminals[2] and set(JUNCTIONS) <= set(sizes) and sizes["as"] == 0 and sizes["ad"] > 0:
            area, perimeter = sizes["ad"] / 2, sizes["pd"] / 2
            sizes.update({"ad": area, "as": area, "pd": perimeter, "ps": perimeter})
            parameters = [rewritten(word, sizes) for word in parameters]

        # a device with other parameters, or with junctions that the kit computes, stays alone
        if set(sizes) - {"w", "l", "ng", *JUNCTIONS} or not {"w", "l", *JUNCTIONS} <= set(sizes) or sizes["as"] <= 0:
            slots.append((None, (name, terminals, model, parameters)))
            continue
        key = parallel_key(model, sizes, terminals)
        if key not in groups:
            groups[key] = []
            slots.append((key, None))
        groups[key].append((name, terminals, model, parameters, sizes))

    merged = []
    for key, alone in slots:
        if key is None:
            merged.append(alone)
            continue
        name, terminals, model, parameters, _ = groups[key][0]
        if len(groups[key]) == 1:
            merged.append((name, terminals, model, parameters))
            continue

        # sum the fingers, each turned round to the first one's drain
        total = dict.fromkeys(("w", "ng", *JUNCTIONS), 0)
        for _, (drain, *_), _, _, sizes in groups[key]:
            for part in total:
                total[part] += sizes[TURNED.get(part, part) if drain != terminals[0] else part]
        written = [rewritten(word, total) for word in parameters]
        if "ng" not in {word.split("=")[0].lower() for word in parameters}:
            written.append(f"ng={total['ng']}")
        merged.append((name, terminals, model, written))
    return merged, count, dummies


def shares(devices, net, whole):
    """The instances of each device of whole (gate net, one of its drain and source nets, its finger count) as
    shares of the one device: its w and ng, each instance's junctions scaled up to the whole, and m the instance's
    part. Fingers on several nodes of a resistive net stay apart, and the kit's model would give each of them the
    outer fringe capacitance of a whole device."""
    result = list(devices)
    for gate, side, fingers in whole:
        found = []
        for index, (name, terminals, model, parameters) in enumerate(result):
            if MOS.fullmatch(model) and net(terminals[1]) == gate and side in (net(terminals[0]), net(terminals[2])):
                found.append((index, sizes_of(name, parameters)))
        if not found:
            raise SystemExit(f"extract: no device of Magic's has its gate on {gate} and a terminal on {side}")
        counted_fingers = sum(sizes["ng"] for _, sizes in found)
        if counted_fingers != fingers:
            raise SystemExit(f"extract: the device with its gate on {gate} and a terminal on {side} has "
                             f"{counted(counted_fingers, 'finger')} in Magic's deck, not {fingers}")
        shapes = {(round(sizes["l"] * 1e12), round(sizes["w"] / sizes["ng"] * 1e12)) for _, sizes in found}
        if len(shapes) != 1 or any(not {"w", "l", *JUNCTIONS} <= set(sizes) for _, sizes in found):
            raise SystemExit(f"extract: the fingers of the device with its gate on {gate} differ in length, width "
                             f"or junctions")
        if len(found) == 1:
            continue
        width = sum(sizes["w"] for _, sizes in found)
        for index, sizes in found:
            name, terminals, model, parameters = result[index]
            scale = fingers / sizes["ng"]
            device = {"w": width, "ng": fingers, **{part: sizes[part] * scale for part in JUNCTIONS}}
            written = [rewritten(word, device) for word in parameters]
            if "ng" not in {word.split("=")[0].lower() for word in parameters}:
                written.append(f"ng={fingers}")
            written.append(f"m={sizes['ng'] / fingers:.12g}")
            result[index] = (name, terminals, model, written)
    return result


def rewritten(word, sizes):
    """A MOS parameter with its value from sizes, in Magic's units: lengths in um, junction areas in pm^2."""
    key = word.split("=")[0]
    part = key.lower()
    if part not in sizes or part == "l":
        return word
    if part == "ng":
        return f"{key}={int(sizes[part])}"
    if part in ("ad", "as"):
        return f"{key}={sizes[part] * 1e12:.9g}p"
    return f"{key}={sizes[part] * 1e6:.9g}u"


def netlist(cell, folder):
    """The cell's .subckt: Magic's devices and wire resistors, the capacitance run's capacitors spread over the
    resistor nodes, and the spirals with their capacitance added."""
    capacitance, resistance = folder / "capacitance", folder / "resistance"
    devices, stray, capacitors = elements(cell, read(capacitance / "capacitance.spice"), "capacitance")
    probed, resistors, _ = elements(cell, read(resistance / "resistance.spice"), "resistance")
    network = rnodes(read(resistance / f"{cell.name}.res.ext"))
    heads = bodies(read(capacitance / f"{cell.name}.ext"))
    resistance_heads = bodies(read(resistance / f"{cell.name}.res.ext"))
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
    wanted = {net for spiral in cell.spirals for net in spiral[1:4]}
    if set(pins) != wanted:
        raise SystemExit(f"extract: the spiral pins lie on {' '.join(sorted(pins)) or 'no net'}, not on {' '.join(sorted(wanted))}")

    # both runs must see the same devices between the same nets
    pairs = match_nets(cell, devices, kept)

    def same(node):
        return pairs.get(net_of(node), net_of(node))

    if sorted(signature(device, net_of) for device in kept) != sorted(signature(device, same) for device in devices):
        raise SystemExit("extract: Magic's capacitance and resistance runs disagree on the devices")

    # take each device's junction areas and perimeters from the capacitance run, because the resistance run drops
    # the source area of a net that is both source and drain (as=0 on every such device)
    junctions = {}
    for device in devices:
        junctions.setdefault(signature(device, same), []).append(dict(word.split("=", 1) for word in device[3] if "=" in word))
    for number, device in enumerate(kept):
        name, terminals, model, parameters = device
        taken = junctions[signature(device, net_of)].pop(0)
        merged = []
        for word in parameters:
            key = word.split("=")[0]
            merged.append(f"{key}={taken[key]}" if key.lower() in JUNCTIONS and key in taken else word)
        kept[number] = (name, terminals, model, merged)

    capacitors = [(same(first), same(second), farads) for first, second, farads in capacitors]
    heads = {body: tuple(map(same, ends)) for body, ends in heads.items()}
    heads.update(resistance_heads)
    nodes = {node for device in kept for node in device[1]} | {node for line in resistors for node in line[:2]}
    nets = {net_of(node) for node in nodes} | {net for first, second, _ in capacitors for net in (net_of(first), net_of(second))}
    found = {net.lower(): net for net in nets if net.lower() in cell.ports}
    missing = [port for port in cell.ports if port not in found]
    if missing:
        raise SystemExit(f"extract: no net of Magic's is named {' '.join(missing)}")
    for port, net in found.items():
        if net in network and net not in network[net]:
            raise SystemExit(f"extract: port {port} has no node of its own in Magic's resistance network")

    # wire resistance on the chosen nets only, each of them with its network
    if cell.resistive is not None:
        chosen = {found.get(net, net) for net in cell.resistive}
        absent = [net for net in cell.resistive if found.get(net, net) not in nets]
        if absent:
            raise SystemExit(f"extract: no net of Magic's is named {' '.join(absent)}, which resistive_nets asks for")
        bare = [net for net in cell.resistive if found.get(net, net) not in network]
        if bare:
            raise SystemExit(f"extract: Magic's resistance run gives {' '.join(bare)} no resistor network")
        other = sorted({net_of(line[0]) for line in resistors} - chosen)
        if other:
            raise SystemExit(f"extract: Magic's resistance run puts wire resistors on {' '.join(other[:5])}, which "
                             f"resistive_nets leaves out")

    # ports by their labels, every other net by Magic's name
    names = {net: port for port, net in found.items()}
    exact = quad_filter_middles(cell.middles, kept, names) if cell.middles is not None else {}

    def rename(node):
        if node in exact:
            return exact[node]
        net = net_of(node)
        base = names.get(net, re.sub(r"[^\w]", "_", net))
        return base if node.rstrip("#") == net else f"{base}_{node[len(net) + 1:]}"

    # spread each capacitor of the capacitance run over the resistor nodes of its nets: the part to ground in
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
        grounded = GROUND in (names.get(net_of(first)), names.get(net_of(second)))
        for one, a in spread(first, grounded):
            for other, b in spread(second, grounded):
                # a body's coupling to its own head's wiring stays inside the device
                if net_of(one) != net_of(other) and farads > 0:
                    key = tuple(sorted((rename(one), rename(other))))
                    spread_caps[key] = spread_caps.get(key, 0.0) + farads * a * b

    instances, count, dummies = merge(kept, lambda node: names.get(net_of(node)) == GROUND, net_of)
    instances = shares(instances, lambda node: names.get(net_of(node), net_of(node)), cell.devices_on_resistive)
    body = []
    for name, terminals, model, parameters in instances:
        # the extraction carries the heads' contacts, so the model leaves them out
        extra = ["postsim=1"] if model == "rppd" else []
        body.append(" ".join([name, *map(rename, terminals), model, *parameters, *extra]))
    for number, (first, second, ohms) in enumerate(resistors):
        body.append(f"R{number} {rename(first)} {rename(second)} {ohms:.6g}")
    for number, ((first, second), farads) in enumerate(sorted(spread_caps.items())):
        body.append(f"C{number} {first} {second} {farads * 1e15:.6g}f")

    # each spiral once: the model without its capacitance, and that capacitance here
    for spiral in cell.spirals:
        sizes = spiral.sizes
        model = f"w={um(sizes['w_um'])} s={um(sizes['s_um'])} d={um(sizes['d_um'])} nr_r={sizes['nr_r']}"
        ends = [rename(pins[found[net]]) for net in (spiral.a, spiral.tap, spiral.b)]
        suffix = spiral.name[1:]
        body.append(f"{spiral.name} {ends[0]} {ends[1]} {ends[2]} {GROUND} inductor3 {model} cpar=0")
        body.append(f"C{suffix}A {ends[0]} {GROUND} {sizes['c_end_fF']:g}f")
        body.append(f"C{suffix}B {ends[2]} {GROUND} {sizes['c_end_fF']:g}f")
        body.append(f"C{suffix}C {ends[1]} {GROUND} {sizes['c_tap_fF']:g}f")

    header = [f"* {cell.name}: Magic's extraction of the layout without its spirals, each spiral added as inductor3",
              "* Generated by layout/extract.py. Do not edit.",
              f"* wire resistors from Magic's resistance run, capacitors from its capacitance run "
              f"({sum(capacitor[2] for capacitor in capacitors) * 1e15:.4g} fF)"]
    if cell.resistive is not None:
        header.append(f"* wire resistance on {' '.join(cell.resistive)} only")
    if any(MOS.fullmatch(device[2]) for device in kept):
        fingers = count - sum(1 for device in kept if not MOS.fullmatch(device[2]))
        merged = sum(1 for device in instances if MOS.fullmatch(device[2]))
        header.append(f"* {counted(fingers, 'MOS finger')} in {counted(merged, 'instance')}, parallel fingers merged with "
                      f"w, ng, ad, as, pd and ps summed, fingers of one device on several nodes of a resistive net written as its "
                      f"shares (its w and ng, m the finger's part), and {counted(dummies, 'dummy finger')} left out "
                      f"(every terminal on {GROUND}, or drain, gate and source on one net)")
    header.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    deck = "\n".join(header + body + [f".ends {cell.name}", ""])
    return deck, count, dummies, len(instances), len(resistors), len(spread_caps)


def main(argv):
    arguments = argv[1:]
    keep = reuse = None

    # the layout as Magic gets it, for an extraction of the same geometry by another tool
    if len(arguments) == 4 and arguments[2] == "--cut":
        gds, description, target = Path(arguments[0]), Path(arguments[1]), Path(arguments[3])
        cell = describe(description)
        if not gds.exists():
            raise SystemExit(f"extract: no layout {gds}")
        target.parent.mkdir(parents=True, exist_ok=True)
        count = cut_spirals(cell, gds.resolve(), target)
        say(f"wrote {target}: {cell.name} without its {counted(count, 'spiral')}")
        return
    if len(arguments) == 5 and arguments[3] in ("--keep", "--reuse"):
        keep, reuse = (Path(arguments[4]), None) if arguments[3] == "--keep" else (None, Path(arguments[4]))
        arguments = arguments[:3]
    if len(arguments) != 3:
        raise SystemExit(USAGE)
    gds, description, output = (Path(arg) for arg in arguments)
    cell = describe(description)

    with tempfile.TemporaryDirectory(prefix=f"{cell.name}_") as scratch:
        folder = reuse or Path(keep or scratch)
        if reuse is None:
            if not gds.exists():
                raise SystemExit(f"extract: no layout {gds}")
            say(f"cutting the spirals out of {gds}")
            run_magic(cell, gds.resolve(), folder, keep is not None)
        else:
            say(f"reading Magic's runs from {reuse}")
        deck, devices, dummies, instances, resistors, capacitors = netlist(cell, folder)

    # fingers count one each, as the description counts them
    say(f"Magic found {devices} devices and fingers besides {counted(dummies, 'dummy finger')}; "
        f"the description holds {cell.devices}")
    if devices != cell.devices:
        raise SystemExit(f"extract: Magic found {devices} devices in {cell.name}, not {cell.devices}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck)
    say(f"wrote {output}: {instances} devices, {resistors} wire resistors, {capacitors} wiring capacitors and "
        f"{counted(len(cell.spirals), 'spiral')}")


if __name__ == "__main__":
    main(sys.argv)
