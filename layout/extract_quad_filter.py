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
IND = (27, 0)
PINS = {(126, 2): (126, 0), (134, 2): (134, 0)}


def say(text):
    print(f"extract: {text}", flush=True)


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def um(value):
    return f"{round(value, 4):g}u"


def cut_spirals(source, target):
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
    for instance in instances:
        for pin, metal in PINS.items():
            index = layout.find_layer(*pin)
            if index is None:
                continue
            shapes = db.Region(layout.cell(instance.cell_index).begin_shapes_rec(index)).transformed(instance.cplx_trans)
            top.shapes(layout.layer(*metal)).insert(shapes)
        instance.delete()

    # only the top cell's labels name nets; the ties' own 'sub!' would rename vss
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    top.write(str(target), options)
    return len(instances)


def run_magic(gds, folder):
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not rcfile.exists():
        raise SystemExit(f"extract: no Magic start-up file at {rcfile}")
    script = folder / "extract.tcl"
    script.write_text(f"""crashbackups stop
drc off
gds read {gds.name}
if {{[cellname list exists {CELL}] eq 0}} {{ puts "Error: no cell {CELL}"; quit -noprompt }}
load {CELL}
select top cell
expand
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
puts "EXTRACTION FINISHED"
quit -noprompt
""")
    if shutil.which("magic") is None:
        raise SystemExit("extract: magic is not installed")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if "EXTRACTION FINISHED" not in done.stdout or not (folder / "magic.spice").exists():
        raise SystemExit(f"extract: Magic stopped early; see {folder / 'magic.log'}")
    return (folder / "magic.spice").read_text(), (folder / f"{CELL}.ext").read_text()


def bodies(ext):
    """{resistor body node: its two heads}, from Magic's .ext file."""
    found = {}
    for line in ext.splitlines():
        if line.startswith("device rsubckt"):
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 4:
                raise SystemExit(f"extract: cannot read Magic's resistor '{line[:80]}'")
            found[names[1]] = (names[2], names[3])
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


def netlist(text, sizing, heads):
    """The cell's .subckt from Magic's deck, with the spirals and their capacitance added."""
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt") and line.split()[1] == CELL]
    if len(starts) != 1:
        raise SystemExit(f"extract: Magic's deck holds no single .subckt {CELL}")
    start = starts[0]
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit("extract: Magic's deck ends inside the cell")
    nodes = {word for line in lines[start + 1:end] if line[0] in "CcRrXx" for word in line.split()[1:] if "=" not in word}
    found = {name.lower(): name for name in nodes if name.lower() in PORTS}
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise SystemExit(f"extract: no net of Magic's is named {' '.join(missing)}")

    # one name a net, written as the schematic writes ports
    def rename(node):
        if node.lower() in found:
            return node.lower()
        return re.sub(r"[^\w]", "_", node)

    body, devices, capacitors = [], 0, 0
    for line in lines[start + 1:end]:
        if line.startswith("*"):
            continue
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            parameters = [word for word in words[1:] if "=" in word]
            body.append(" ".join([words[0], *map(rename, nodes), model, *parameters]))
            devices += 1
        elif letter == "C":
            ends = [words[1], words[2]]
            # Magic gives a resistor's body a node of its own; half its capacitance goes to each head
            if any(end in heads for end in ends):
                sides = [heads.get(end, (end, end)) for end in ends]
                for part, (first, second) in enumerate(zip(*sides)):
                    if first not in sides[1] and second not in sides[0]:
                        body.append(f"{words[0]}{'ab'[part]} {rename(first)} {rename(second)} {value(words[3]) / 2:.6g}")
                        capacitors += 1
                continue
            body.append(" ".join([words[0], rename(words[1]), rename(words[2]), *words[3:]]))
            capacitors += 1
        elif letter == "R":
            body.append(" ".join([words[0], rename(words[1]), rename(words[2]), *words[3:]]))
        else:
            raise SystemExit(f"extract: cannot read Magic's line '{line[:80]}'")

    # name each middle node as the schematic does, by the R2 that joins it to its output
    middle = {}
    for line in body:
        words = line.split()
        if words[0][0] == "X" and "rppd" in words:
            for near, far in ((words[1], words[2]), (words[2], words[1])):
                if near in OUTPUTS and far not in found:
                    middle.setdefault(far, set()).add(OUTPUTS[near])
    if sorted(min(names) for names in middle.values() if len(names) == 1) == sorted(OUTPUTS.values()) and len(middle) == 4:
        names = {node: next(iter(phases)) for node, phases in middle.items()}
        body = [" ".join(names.get(word, word) for word in line.split()) for line in body]
    else:
        say("the middle nodes keep Magic's names, since the R2 resistors do not single them out")

    # each spiral once: the model without its capacitance, and that capacitance here
    spiral = sizing["spiral"]
    sizes = f"w={um(spiral['w_um'])} s={um(spiral['s_um'])} d={um(spiral['d_um'])} nr_r={spiral['nr_r']}"
    for name, a, tap, b in SPIRALS:
        body.append(f"{name} {a} {tap} {b} vss inductor3 {sizes} cpar=0")
        body.append(f"C{name[1:]}A {a} vss {spiral['c_end_fF']:g}f")
        body.append(f"C{name[1:]}B {b} vss {spiral['c_end_fF']:g}f")
        body.append(f"C{name[1:]}C {tap} vss {spiral['c_tap_fF']:g}f")
    header = [f"* {CELL}: Magic's extraction of the layout without its spirals, each spiral added as inductor3",
              f".subckt {CELL} {' '.join(PORTS)}"]
    return "\n".join(header + body + [f".ends {CELL}", ""]), devices, capacitors


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: extract_quad_filter.py LAYOUT.gds SIZING.json OUTPUT.spice")
    gds, sizing_path, output = (Path(arg) for arg in argv[1:])
    sizing = json.loads(sizing_path.read_text())
    with tempfile.TemporaryDirectory(prefix="quad_filter_") as scratch:
        folder = Path(scratch)
        say(f"cutting the spirals out of {gds}")
        count = cut_spirals(gds.resolve(), folder / "cut.gds")
        say(f"running Magic on the layout without its {count} spirals")
        text, ext = run_magic(folder / "cut.gds", folder)
        deck, devices, capacitors = netlist(text, sizing, bodies(ext))
        if devices != 16:
            keep = output.with_suffix(".magic.log")
            shutil.copy(folder / "magic.log", keep)
            raise SystemExit(f"extract: Magic found {devices} devices, not the 16 resistors and capacitors; see {keep}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck)
    say(f"wrote {output}: {devices} devices, {capacitors} wiring capacitors and 2 spirals")


if __name__ == "__main__":
    main(sys.argv)
