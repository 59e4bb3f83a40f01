"""The drawn core's extraction with its parallel fingers merged and its shorted dummies left out.

Magic writes each finger as a device of its own. Fingers with the same model, length, width, gate, bulk
and unordered drain and source pair become one device of the summed width with nf fingers, as the
schematic writes them, with their junction areas and perimeters summed. Parasitic capacitors,
resistors and MIM units pass unchanged.

The kit's mismatch scales with 1/sqrt(l*w*mult) of an instance, with w the total width and nf not in
it, so one device of the summed width keeps the mismatch of the whole gate. Copies made with m= would
share the draw of a single finger, so m= is never written.

Given the cell's schematic, a merged transistor takes the name of the one schematic device with its
model, length, total width and nets, so that a testbench's device probes (@m.xb.xmp1...) read the
same device on the schematic and on the extraction, and takes that device's drain and source, since
Magic may write any finger either way round and a probe of vds would change sign. Where no such
device or more than one exists, Magic's name and the first finger's orientation stay.
"""

import sys
from collections import OrderedDict

MOS_PREFIXES = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
RESISTOR_PREFIXES = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po")
MIM_PREFIXES = ("sky130_fd_pr__cap_mim_m3_",)
MOS_KEYS = ("ad", "pd", "as", "ps", "w", "l")
JUNCTION_KEYS = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def logical_lines(text, name):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{name}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parameters(words, name, number):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{name}:{number}: '{word}' is not a parameter")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"{name}:{number}: '{word}' is not a number") from None
    return values


def device(words, name, number):
    """A kit device line split into its kind, nets, model and parameters."""
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"{name}:{number}: no kit model in '{' '.join(words)}'")
    index = models[0]
    model = words[index]
    nets = words[1:index]
    values = parameters(words[index + 1:], name, number)
    if model.startswith(MOS_PREFIXES):
        kind, terminals, needed = "mos", 4, MOS_KEYS
    elif model.startswith(RESISTOR_PREFIXES):
        kind, terminals, needed = "resistor", 3, ("l",)
    elif model.startswith(MIM_PREFIXES):
        kind, terminals, needed = "mim", 2, ("w", "l")
    else:
        raise MergeError(f"{name}:{number}: unknown device kind {model}")
    if len(nets) != terminals:
        raise MergeError(f"{name}:{number}: {model} with {len(nets)} terminals, not {terminals}")
    missing = [key for key in needed if key not in values]
    if missing:
        raise MergeError(f"{name}:{number}: {model} without {', '.join(missing)}")
    if "m" in values or "mult" in values or "nf" in values:
        raise MergeError(f"{name}:{number}: {model} already carries m, mult or nf")
    return {"kind": kind, "name": words[0], "nets": nets, "model": model, "values": values, "line": " ".join(words)}


def number_text(value):
    return f"{value:.10g}"


def parse(text, name):
    """The .subckt line, the kit devices and the other element lines, in file order."""
    header = None
    devices = []
    others = []
    ended = False
    for number, line in logical_lines(text, name):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        first = words[0].lower()
        if ended:
            raise MergeError(f"{name}:{number}: '{line}' after .ends")
        if first == ".subckt":
            if header is not None:
                raise MergeError(f"{name}:{number}: a second .subckt")
            header = line
        elif header is None:
            raise MergeError(f"{name}:{number}: '{line}' before .subckt")
        elif first == ".ends":
            ended = True
        elif first[0] == "x":
            devices.append(device(words, name, number))
        elif first[0] in "cr" and len(words) == 4:
            try:
                float(words[3])
            except ValueError:
                raise MergeError(f"{name}:{number}: '{line}' has no plain value") from None
            others.append(line)
        else:
            raise MergeError(f"{name}:{number}: cannot read '{line}'")
    if header is None or not ended:
        raise MergeError(f"{name}: no complete .subckt")
    return header, devices, others


def shorted(item):
    nets = item["nets"]
    if item["kind"] == "mos":
        drain, gate, source, _ = nets
        return len(set(nets)) == 1 or drain == source == gate
    if item["kind"] == "mim":
        return nets[0] == nets[1]
    return False


def merge(devices):
    """Groups of parallel fingers as single devices, shorted dummies left out, other devices as read."""
    groups = OrderedDict()
    kept = []
    dropped = 0
    for item in devices:
        if shorted(item):
            dropped += 1
            continue
        if item["kind"] != "mos":
            kept.append(("device", item))
            continue
        drain, gate, source, bulk = item["nets"]
        values = item["values"]
        key = (item["model"], values["l"], values["w"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": item["name"], "nets": list(item["nets"]), "model": item["model"],
                           "l": values["l"], "w": 0.0, "nf": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            kept.append(("group", key))
        group = groups[key]
        same = drain == group["nets"][0]
        group["w"] += values["w"]
        group["nf"] += 1
        group["ad"] += values["ad"] if same else values["as"]
        group["pd"] += values["pd"] if same else values["ps"]
        group["as"] += values["as"] if same else values["ad"]
        group["ps"] += values["ps"] if same else values["pd"]
    return [groups[entry] if kind == "group" else entry for kind, entry in kept], dropped


def device_line(entry):
    if "nf" in entry:
        sizes = " ".join(f"{key}={number_text(entry[key])}" for key in ("w", "l"))
        junctions = " ".join(f"{key}={number_text(entry[key])}" for key in JUNCTION_KEYS)
        return f"{entry['name']} {' '.join(entry['nets'])} {entry['model']} {sizes} nf={entry['nf']} {junctions}"
    return entry["line"]


def merged_netlist(text, name="extraction", schematic=None):
    header, devices, others = parse(text, name)
    entries, dropped = merge(devices)
    if not any("nf" in entry for entry in entries):
        raise MergeError(f"{name}: no transistor left to write")
    if schematic is not None:
        name_after_schematic(entries, schematic)
    cell = header.split()[1]
    lines = [f"* {cell}, Magic's extraction with parallel fingers merged and shorted dummies left out",
             f"* {len(devices)} devices read, {dropped} shorted dummies left out, {len(entries)} devices written",
             header]
    lines += [device_line(entry) for entry in entries]
    lines += others
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", len(devices), dropped, len(entries)


def size_key(value):
    return round(value, 6)


def schematic_devices(text, cell, name="schematic"):
    """Top-level transistors of the cell's .subckt in xschem's netlist, by model, size and nets."""
    found = {}
    inside = False
    seen = False
    for number, line in logical_lines(text, name):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
            continue
        if first == ".ends":
            inside = False
            continue
        if not inside or first[0] != "x":
            continue
        models = [index for index, word in enumerate(words) if word.startswith(MOS_PREFIXES)]
        if not models:
            continue
        index = models[0]
        if index != 5:
            raise MergeError(f"{name}:{number}: {words[0]} has {index - 1} terminals, not 4")
        sizes = {}
        for word in words[index + 1:]:
            key, equals, value = word.partition("=")
            if equals and key.lower() in ("w", "l"):
                try:
                    sizes[key.lower()] = float(value)
                except ValueError:
                    raise MergeError(f"{name}:{number}: '{word}' is not a number") from None
        if set(sizes) != {"w", "l"}:
            raise MergeError(f"{name}:{number}: {words[0]} without W or L")
        drain, gate, source, bulk = (net.lower() for net in words[1:5])
        key = (words[index], size_key(sizes["l"]), size_key(sizes["w"]), gate, bulk, frozenset((drain, source)))
        found.setdefault(key, []).append((words[0], drain))
    if not seen:
        raise MergeError(f"{name}: no .subckt {cell}")
    return found


def name_after_schematic(entries, schematic):
    """Merged transistors renamed after their one matching schematic device and turned to its drain;
    the number renamed."""
    keys = {}
    for entry in entries:
        if "nf" in entry:
            drain, gate, source, bulk = (net.lower() for net in entry["nets"])
            key = (entry["model"], size_key(entry["l"]), size_key(entry["w"]), gate, bulk,
                   frozenset((drain, source)))
            keys.setdefault(key, []).append(entry)
    used = {entry["name"].lower() for entry in entries}
    renamed = 0
    for key, group in keys.items():
        matches = schematic.get(key, [])
        if len(group) == 1 and len(matches) == 1 and matches[0][0].lower() not in used:
            name, drain = matches[0]
            entry = group[0]
            used.add(name.lower())
            entry["name"] = name
            if entry["nets"][0].lower() != drain:
                nets = entry["nets"]
                nets[0], nets[2] = nets[2], nets[0]
                entry["ad"], entry["as"] = entry["as"], entry["ad"]
                entry["pd"], entry["ps"] = entry["ps"], entry["pd"]
            renamed += 1
    return renamed


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: paisa_merge.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        schematic = None
        if len(argv) == 4:
            with open(argv[3]) as handle:
                schematic_text = handle.read()
            cell = parse(text, source)[0].split()[1]
            schematic = schematic_devices(schematic_text, cell, argv[3])
        netlist, read, dropped, written = merged_netlist(text, source, schematic)
        with open(target, "w") as handle:
            handle.write(netlist)
    except OSError as error:
        print(f"paisa_merge: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except MergeError as error:
        print(f"paisa_merge: {error}", file=sys.stderr)
        return 1
    print(f"paisa_merge: {read} devices read, {dropped} shorted dummies left out, {written} written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
