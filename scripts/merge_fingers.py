"""Joins the fingers of each transistor in a flat Magic netlist into one device.

Magic extracts every gate finger as a device of its own, so that a 24-finger switch costs the
simulator 24 model evaluations at each step. Fingers in parallel (same model, gate, bulk, drain
and source pair, finger width and length) become one device of the kit's multi-finger form:
w the fingers' sum, ng their count, and ad, as, pd, ps each the sum of the junction areas and
perimeters that the fingers have at that node (the kit's models take these as given when as is
set). Every other device is kept as extracted, and the ports are put in the schematic's
order; labelled internal nets, which Magic lists as ports, stay inside.

Magic also gives each resistor's body a node of its own, which only capacitors reach, so that
the netlist would have no dc path to it; its .ext file names that node in the resistor's device
line. Each capacitance of a body is split half to each end of its resistor (the lumped form of
a distributed line), capacitances between the same two nodes are summed, and a capacitor whose
two ends become one node is dropped. A node that only capacitors reach after that is an error.

    python3 scripts/merge_fingers.py EXTRACTED.spice CELL.ext SCHEMATIC.spice OUT.spice
"""
import collections
import shlex
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter: 0.95p, 5u, 2e-6."""
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r}") from None


def joined_lines(lines):
    """Lines with their '+' continuations joined, comments and blank lines dropped."""
    out = []
    for line in lines:
        # Magic's inline remarks ("$ **FLOATING" on a node that no transistor reaches) are
        # dropped; floating nodes are found after the folding below
        text = line.split(" $", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any element")
            out[-1] += " " + text[1:].strip()
        else:
            out.append(text)
    return out


def resistor_bodies(ext_lines):
    """{body node: (end, end)} from the resistor device lines of a Magic .ext file."""
    bodies = {}
    for line in ext_lines:
        if not line.startswith("device rsubckt"):
            continue
        try:
            names = [t for t in shlex.split(line, posix=False) if t.startswith('"')]
        except ValueError:
            raise NetlistError(f"unreadable device line: {line.strip()}") from None
        # substrate, the body, then the two ends
        if len(names) != 4:
            raise NetlistError(f"a resistor with {len(names) - 2} ends: {line.strip()}")
        body, first, second = (n.strip('"') for n in names[1:])
        bodies[body] = (first, second)
    return bodies


def fold_capacitors(capacitors, bodies):
    """Capacitors with each body's share moved to its resistor's ends, one for each pair."""
    total = collections.defaultdict(float)
    for a, b, farad in capacitors:
        for node_a, share_a in ([(e, 0.5) for e in bodies[a]] if a in bodies else [(a, 1.0)]):
            for node_b, share_b in ([(e, 0.5) for e in bodies[b]] if b in bodies else [(b, 1.0)]):
                if node_a != node_b:
                    total[tuple(sorted((node_a, node_b)))] += farad * share_a * share_b
    return [f"C{i} {a} {b} {farad:.6g}" for i, ((a, b), farad) in enumerate(total.items())]


def merge(lines, ports, bodies=None):
    """The merged subcircuit's lines; ports is the schematic's port order, bodies the
    resistor bodies that resistor_bodies read."""
    bodies = bodies or {}
    head, ends, kept, capacitors, reached = None, False, [], [], set()
    groups = collections.OrderedDict()
    for text in joined_lines(lines):
        fields = text.split()
        word = fields[0].lower()
        if word == ".subckt":
            if head is not None:
                raise NetlistError("more than one .subckt: the netlist is not flat")
            head = fields
        elif word == ".ends":
            ends = True
        elif head is None or ends:
            raise NetlistError(f"element outside the subcircuit: {text}")
        elif word[0] == "c":
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor: {text}")
            capacitors.append((fields[1], fields[2], value(fields[3])))
        elif word[0] == "x" and len(fields) > 5 and fields[5] in MOS:
            drain, gate, source, bulk, model = fields[1:6]
            reached.update(fields[1:5])
            try:
                params = dict(p.split("=", 1) for p in fields[6:])
            except ValueError:
                raise NetlistError(f"unreadable parameters: {text}") from None
            missing = {"w", "l", "ad", "as", "pd", "ps"} - params.keys()
            if missing:
                raise NetlistError(f"{fields[0]} has no {', '.join(sorted(missing))}")
            if value(params.get("m", "1")) != 1 or value(params.get("ng", "1")) != 1:
                raise NetlistError(f"{fields[0]} is not a single finger")
            key = (model, gate, bulk, tuple(sorted((drain, source))), value(params["w"]), value(params["l"]))
            group = groups.setdefault(key, collections.Counter())
            group["n"] += 1
            if drain == source:
                # a shorted dummy: both junctions on one node, printed as ad and as alike,
                # so each of the two takes half of their sum
                for kind, pair in (("area", ("ad", "as")), ("perimeter", ("pd", "ps"))):
                    group[kind, drain] += 0.5 * sum(value(params[p]) for p in pair)
            else:
                for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    group["area", node] += value(params[area])
                    group["perimeter", node] += value(params[perimeter])
        else:
            reached.update(f for f in fields[1:] if "=" not in f)
            kept.append(text)
    if head is None or not ends:
        raise NetlistError("no complete .subckt ... .ends")
    # Magic reads every label of a GDS as a port; those of internal nets stay inside
    missing = [p for p in ports if p not in head[2:]]
    if missing or len(set(ports)) != len(ports):
        raise NetlistError(f"the schematic's ports {ports} are not all among the extracted {head[2:]}")
    out = [".subckt " + " ".join([head[1]] + list(ports))]
    for index, (key, group) in enumerate(groups.items()):
        model, gate, bulk, (first, second), width, length = key
        count = group["n"]
        out.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} w={width * count:.6g} l={length:.6g} ng={count} "
            f"ad={group['area', first]:.6g} as={group['area', second]:.6g} "
            f"pd={group['perimeter', first]:.6g} ps={group['perimeter', second]:.6g} pre_layout=0"
        )
    out += kept
    folded = fold_capacitors(capacitors, bodies)
    floating = {n for c in folded for n in c.split()[1:3]} - reached - set(head[2:])
    if floating:
        raise NetlistError(f"nodes that only capacitors reach: {' '.join(sorted(floating))}")
    out += folded
    out.append(".ends " + head[1])
    return out


def schematic_ports(lines, name):
    for text in joined_lines(lines):
        fields = text.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            return fields[2:]
    raise NetlistError(f"no .subckt {name} in the schematic")


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    extracted, ext, schematic, out = argv[1:]
    with open(extracted) as f:
        lines = f.readlines()
    name = next((t.split()[1] for t in joined_lines(lines) if t.lower().startswith(".subckt")), None)
    if name is None:
        raise SystemExit(f"{extracted}: no .subckt")
    try:
        with open(schematic) as f:
            ports = schematic_ports(f.readlines(), name)
        with open(ext) as f:
            bodies = resistor_bodies(f.readlines())
        merged = merge(lines, ports, bodies)
    except NetlistError as error:
        raise SystemExit(f"{extracted}: {error}")
    with open(out, "w") as f:
        f.write(f"* generated by scripts/merge_fingers.py from Magic's extraction of {name}; do not edit\n")
        f.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
