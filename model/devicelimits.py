"""Device voltage limits over a transient.

The kit's limits are checked on the netlist that a bench simulates:

| Class | Devices | Figure | Voltage |
|---|---|---|---|
| vce | npn13G2, npn13G2l and their 5-terminal forms | vce_max_v | collector to emitter |
| vcev | npn13G2v and its 5-terminal form | vcev_max_v | collector to emitter |
| lv | sg13_lv_nmos, sg13_lv_pmos, every kit cell's devices | lv_max_v | any pair of the four terminals, either sign |

The reverse base-emitter voltage of every HBT is printed beside them as vbe_reverse_max_v.

Use it in two steps. First, with the deck written:

    python -m model.devicelimits script DECK --out FILE [--save SAVEFILE]

reads DECK with every file that it includes (the kit's .lib files only for the names of their
subcircuits), flattens it to the devices above with the hierarchical names of their terminals,
and writes FILE, an ngspice file whose control block prints one line for each node pair and
transient plot. Run it as the last command of the deck's control block, after every transient:

    set devicelimits_plots = ( tran1 tran2 )
    source FILE > LOG

The plots named there must hold every terminal node, and `$curplot` just after a transient
names its plot. Without `> LOG` the lines go into the ngspice log itself. A deck that saves
everything needs nothing more. A deck with its own save list must also take the lines of
SAVEFILE (save commands for every terminal node) beside its own save command, before the
transient. Note that source loads FILE as a circuit of its own, so no analysis may follow it in
the same control block. A deck that cannot run Python itself gets FILE from its driver, which
writes the deck, runs script on it and then runs ngspice.

Second, once ngspice has finished:

    python -m model.devicelimits read LOG [--deck DECK] [--runs N]

reads the lines that FILE printed and prints vce_max_v, vcev_max_v,
lv_max_v and vbe_reverse_max_v, the largest over every plot, with the worst devices named.
With --deck the device list is taken from the deck again and must agree with the log's, and
--runs N requires exactly N plots. A class with no device in the netlist prints no figure, so a
row that needs it fails. A netlist line that cannot be read, a subcircuit that cannot be
resolved, a device whose terminals cannot be found, a node pair with no value in a plot, or a
log that lacks the lines exits with status 1.
"""

import argparse
import hashlib
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = {"vce": 1.6, "vcev": 2.2, "lv": 1.6, "vber": 1.6}
FIGURES = {"vce": "vce_max_v", "vcev": "vcev_max_v", "lv": "lv_max_v", "vber": "vbe_reverse_max_v"}
DEVICE_CLASSES = {
    "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
    "npn13g2": "vce", "npn13g2l": "vce", "npn13g2_5t": "vce", "npn13g2l_5t": "vce",
    "npn13g2v": "vcev", "npn13g2v_5t": "vcev",
}
DEVICE_PORTS = {"lv": 4, "vce": 4, "vcev": 4}
GROUND = {"0", "gnd"}
MARK = "devicelimits"
SAVES_PER_LINE = 40

# least tokens of an element line before its parameters
ELEMENT_TOKENS = {"r": 3, "c": 3, "l": 3, "v": 3, "i": 3, "d": 4, "q": 5, "m": 6, "e": 3, "g": 3,
                  "f": 4, "h": 4, "b": 3, "k": 3, "s": 5, "w": 4, "t": 5, "j": 5, "n": 3}


class LimitError(Exception):
    pass


@dataclass
class Line:
    text: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    kind: str
    nodes: list

    def pairs(self):
        # node pairs of the device, each with the figure that it feeds and its sign
        if self.kind == "lv":
            return [(self.nodes[i], self.nodes[j], "lv") for i in range(4) for j in range(i + 1, 4)]
        collector, base, emitter = self.nodes[:3]
        return [(collector, emitter, self.kind), (emitter, base, "vber")]


def pair_key(a, b):
    return (a, b) if a <= b else (b, a)


def balanced(text):
    depth = {"{": 0, "(": 0, "[": 0}
    closing = {"}": "{", ")": "(", "]": "["}
    quote = ""
    for char in text:
        if quote:
            if char == quote:
                quote = ""
        elif char in "'\"":
            quote = char
        elif char in depth:
            depth[char] += 1
        elif char in closing:
            depth[closing[char]] -= 1
            if depth[closing[char]] < 0:
                return False
    return not quote and not any(depth.values())


def tokens(text):
    # split on blanks outside braces, parentheses and quotes, with key = value joined
    words, current, depth, quote = [], "", 0, ""
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def split_parameters(words):
    # the words before the first parameter, without a params: keyword
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


def kit_subcircuits(path, seen):
    # names and port counts of the subcircuits in a model library and the files it includes
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LimitError(f"cannot read model library {path}: {error}") from error
    found = {}
    for name, ports in re.findall(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)", text):
        found[name.lower()] = len(split_parameters(ports.split()))
    for other in re.findall(r"(?im)^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", text):
        other_path = path.parent / os.path.expandvars(other)
        if other_path.exists():
            found.update(kit_subcircuits(other_path, seen))
    return found


def read_lines(path, is_deck, seen, kit, stack=()):
    # the element and dot lines of a file and of the project files it includes
    path = Path(path).resolve()
    if path in stack:
        raise LimitError(f"{path} includes itself")
    try:
        raw = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise LimitError(f"cannot read {path}: {error}") from error
    lines = []
    control = False
    for number, text in enumerate(raw, start=1):
        if is_deck and number == 1:
            continue
        where = f"{path.name}:{number}"
        text = re.sub(r"\s+(\$\s|\$$|;).*", "", text).strip()
        if not text or text.startswith("*"):
            continue
        lower = text.lower()
        if control:
            control = not lower.startswith(".endc")
            continue
        if lower.startswith(".control"):
            control = True
            continue
        if text.startswith("+"):
            if not lines:
                raise LimitError(f"{where}: a continuation line with no line before it")
            lines[-1].text += " " + text[1:].strip()
            continue
        lines.append(Line(text, where))
    if control:
        raise LimitError(f"{path}: .control has no .endc")

    # follow the includes
    result = []
    for line in lines:
        match = re.match(r"""\.(include|inc|lib)\s+['"]?([^'"\s]+)['"]?\s*(\S*)""", line.text, re.I)
        if not match:
            result.append(line)
            continue
        target = Path(os.path.expandvars(match[2]))
        if not target.is_absolute():
            target = path.parent / target if (path.parent / target).exists() else Path.cwd() / target
        if match[1].lower() == "lib":
            kit.update(kit_subcircuits(target, seen))
        elif re.search(r"/libs\.tech/ngspice/", str(target)):
            kit.update(kit_subcircuits(target, seen))
        else:
            result.extend(read_lines(target, False, seen, kit, (*stack, path)))
    return result


def parse(deck):
    """Subcircuits, top-level elements and global nodes of a deck."""
    kit = {}
    lines = read_lines(deck, True, set(), kit)
    subcircuits, top, nodes_global = {}, [], set(GROUND)
    current = None
    for line in lines:
        if not balanced(line.text):
            raise LimitError(f"{line.where}: unbalanced brackets or quotes: {line.text}")
        words = tokens(line.text.lower())
        first = words[0]
        if first == ".subckt":
            if current is not None:
                raise LimitError(f"{line.where}: .subckt inside .subckt {current.name}")
            head = split_parameters(words)
            if len(head) < 2:
                raise LimitError(f"{line.where}: .subckt without a name")
            current = Subcircuit(head[1], head[2:])
            if current.name in subcircuits:
                # ngspice keeps the first definition
                current = Subcircuit(head[1], head[2:], [])
                current.elements = None
            continue
        if first == ".ends":
            if current is None:
                raise LimitError(f"{line.where}: .ends without .subckt")
            if current.elements is not None:
                subcircuits[current.name] = current
            current = None
            continue
        if first == ".global":
            nodes_global.update(words[1:])
            continue
        if first.startswith("."):
            continue
        kind = first[0]
        if not kind.isalpha():
            raise LimitError(f"{line.where}: not an element line: {line.text}")
        if kind == "a":
            continue
        head = split_parameters(words)
        least = 3 if kind == "x" else ELEMENT_TOKENS.get(kind, 2)
        if len(head) < least:
            raise LimitError(f"{line.where}: too few nodes for {first}: {line.text}")
        if current is None:
            top.append((head, line))
        elif current.elements is not None:
            current.elements.append((head, line))
    if current is not None:
        raise LimitError(f"{deck}: .subckt {current.name} has no .ends")
    return subcircuits, top, nodes_global, kit


def devices(deck):
    """Every device of the limit classes in a deck, with the flattened names of its terminals."""
    subcircuits, top, nodes_global, kit = parse(deck)
    found = []

    def node_name(node, prefix, mapping):
        if node in mapping:
            return mapping[node]
        if node in nodes_global:
            return "0" if node in GROUND else node
        return f"{prefix}{node}"

    def walk(elements, prefix, mapping, stack):
        for head, line in elements:
            name = head[0]
            if name[0] == "m" and len(head) >= 6 and DEVICE_CLASSES.get(head[5]) == "lv":
                nodes = [node_name(node, prefix, mapping) for node in head[1:5]]
                found.append(Device(prefix + name, "lv", nodes))
                continue
            if name[0] != "x":
                continue
            model, nodes = head[-1], head[1:-1]
            if model in DEVICE_CLASSES:
                kind = DEVICE_CLASSES[model]
                needed = kit.get(model, DEVICE_PORTS[kind])
                if model not in kit and model not in subcircuits:
                    raise LimitError(f"{line.where}: {model} is in no model library of the deck")
                if len(nodes) != needed:
                    raise LimitError(f"{line.where}: {name} has {len(nodes)} terminals, {model} takes {needed}")
                found.append(Device(prefix + name, kind, [node_name(node, prefix, mapping) for node in nodes]))
            elif model in subcircuits:
                inner = subcircuits[model]
                if model in stack:
                    raise LimitError(f"{line.where}: {model} holds itself")
                if len(nodes) != len(inner.ports):
                    raise LimitError(f"{line.where}: {name} gives {len(nodes)} nodes, {model} has {len(inner.ports)} ports")
                below = {port: node_name(node, prefix, mapping) for port, node in zip(inner.ports, nodes)}
                walk(inner.elements, f"{prefix}{name}.", below, (*stack, model))
            elif model in kit:
                if len(nodes) != kit[model]:
                    raise LimitError(f"{line.where}: {name} gives {len(nodes)} nodes, {model} has {kit[model]} ports")
            else:
                raise LimitError(f"{line.where}: subcircuit {model} of {name} is not defined")

    walk(top, "", {}, ())
    return found


def node_pairs(device_list):
    # distinct node pairs in a fixed order, without a node against itself
    pairs = {}
    for device in device_list:
        for a, b, _ in device.pairs():
            if a != b:
                pairs.setdefault(pair_key(a, b), None)
    return sorted(pairs)


def digest(device_list):
    text = "\n".join(f"{d.name} {d.kind} {' '.join(d.nodes)}" for d in device_list)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def vector(node):
    return "0" if node == "0" else f"v({node})"


def script_text(deck, device_list):
    pairs = node_pairs(device_list)
    out = [f"* device limits of {Path(deck).name}", ".control",
           f"echo {MARK} begin {len(device_list)} {len(pairs)} {digest(device_list)}"]
    for device in device_list:
        out.append(f"echo {MARK} device {device.name} {device.kind} {' '.join(device.nodes)}")
    out.append("foreach devicelimits_plot $devicelimits_plots")
    out.append("setplot $devicelimits_plot")
    out.append(f"echo {MARK} run $devicelimits_plot")
    for a, b in pairs:
        out.append(f"let devicelimits_ab = vecmax({vector(a)}-{vector(b)})")
        out.append(f"let devicelimits_ba = vecmax({vector(b)}-{vector(a)})")
        out.append(f"echo {MARK} pair {a} {b} $&devicelimits_ab $&devicelimits_ba")
        # a failed let must leave no value behind for the next pair
        out.append("unlet devicelimits_ab devicelimits_ba")
    out.append(f"echo {MARK} end $devicelimits_plot")
    out.append("end")
    out.append(".endc")
    return "\n".join(out) + "\n"


def save_text(device_list):
    nodes = sorted({node for device in device_list for node in device.nodes if node != "0"})
    lines = []
    for start in range(0, len(nodes), SAVES_PER_LINE):
        lines.append("save " + " ".join(vector(node) for node in nodes[start:start + SAVES_PER_LINE]))
    return "\n".join(lines) + "\n"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LimitError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise LimitError(f"{where}: {text} is not finite")
    return value


def read_log(path):
    """The device list and each plot's pair values printed by a script."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LimitError(f"cannot read {path}: {error}") from error
    header, device_list, runs, current = None, [], [], None
    for number_, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0] != MARK:
            continue
        where = f"{Path(path).name}:{number_}"
        tag = words[1] if len(words) > 1 else ""
        if tag == "begin":
            if header is not None or len(words) != 5:
                raise LimitError(f"{where}: a second or garbled begin line")
            header = (int(words[2]), int(words[3]), words[4])
        elif tag == "device":
            if len(words) < 5 or words[3] not in DEVICE_PORTS:
                raise LimitError(f"{where}: garbled device line: {line.strip()}")
            device_list.append(Device(words[2], words[3], words[4:]))
        elif tag == "run":
            if current is not None or len(words) != 3:
                raise LimitError(f"{where}: a run line inside a run, or garbled")
            current = (words[2], {})
        elif tag == "pair":
            if current is None:
                raise LimitError(f"{where}: a pair line outside a run")
            if len(words) != 6:
                raise LimitError(f"{where}: no value for the pair {' '.join(words[2:4])} (a missing vector?)")
            current[1][(words[2], words[3])] = (number(words[4], where), number(words[5], where))
        elif tag == "end":
            if current is None or len(words) != 3 or words[2] != current[0]:
                raise LimitError(f"{where}: an end line that closes no run")
            runs.append(current)
            current = None
        else:
            raise LimitError(f"{where}: garbled line: {line.strip()}")
    if header is None:
        raise LimitError(f"{path}: no {MARK} lines, so the script did not run")
    if current is not None:
        raise LimitError(f"{path}: the run {current[0]} has no end")
    if len(device_list) != header[0]:
        raise LimitError(f"{path}: {len(device_list)} devices listed, the script named {header[0]}")
    if digest(device_list) != header[2]:
        raise LimitError(f"{path}: the device list differs from the one the script was written for")
    if not runs:
        raise LimitError(f"{path}: no plot was measured")
    return device_list, runs


def worst(device_list, runs):
    """For each class, every device's largest voltage and where it occurred, largest first."""
    table = {kind: [] for kind in FIGURES}
    for device in device_list:
        best = {}
        for plot, values in runs:
            for a, b, kind in device.pairs():
                if a == b:
                    value = 0.0
                else:
                    key = pair_key(a, b)
                    if key not in values:
                        raise LimitError(f"{device.name}: no value for {a} and {b} in {plot}")
                    forward, backward = values[key]
                    if key != (a, b):
                        forward, backward = backward, forward
                    value = max(forward, backward) if kind == "lv" else forward
                if kind not in best or value > best[kind][0]:
                    across = f"between {a} and {b}" if kind == "lv" else f"{a} to {b}"
                    best[kind] = (value, across, plot)
        for kind, (value, across, plot) in best.items():
            table[kind].append((value, device.name, across, plot))
    for rows in table.values():
        rows.sort(key=lambda row: -row[0])
    return table


def report(table, top):
    out = []
    for kind, figure in FIGURES.items():
        rows = table[kind]
        if not rows:
            out.append(f"devicelimits: no {kind} device in the netlist, {figure} not printed")
            continue
        out.append(f"{figure} = {rows[0][0]:.4f}")
        over = [row for row in rows if row[0] > LIMITS[kind]]
        out.append(f"devicelimits: {kind} worst {rows[0][1]} {rows[0][0]:.4f} V {rows[0][2]} in {rows[0][3]}, "
                   f"{len(over)} of {len(rows)} devices above {LIMITS[kind]} V")
        for value, name, across, plot in over[:top]:
            out.append(f"devicelimits: {kind} over {name} {value:.4f} V {across} in {plot}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.devicelimits", description="device voltage limits over a transient")
    commands = parser.add_subparsers(dest="command", required=True)
    script = commands.add_parser("script", help="write the measuring control block of a deck")
    script.add_argument("deck")
    script.add_argument("--out", required=True)
    script.add_argument("--save")
    read = commands.add_parser("read", help="print the figures from an ngspice log")
    read.add_argument("log")
    read.add_argument("--deck")
    read.add_argument("--runs", type=int)
    read.add_argument("--top", type=int, default=5)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "script":
            device_list = devices(arguments.deck)
            if not device_list:
                raise LimitError(f"{arguments.deck}: no device of the limit classes")
            Path(arguments.out).write_text(script_text(arguments.deck, device_list))
            if arguments.save:
                Path(arguments.save).write_text(save_text(device_list))
            counts = {kind: sum(d.kind == kind for d in device_list) for kind in DEVICE_PORTS}
            print(f"devicelimits: {counts['vce']} npn13G2, {counts['vcev']} npn13G2v and {counts['lv']} thin-oxide MOS, "
                  f"{len(node_pairs(device_list))} node pairs, written to {arguments.out}")
            return 0
        device_list, runs = read_log(arguments.log)
        if arguments.deck:
            expected = devices(arguments.deck)
            if digest(expected) != digest(device_list):
                missing = {d.name for d in expected} - {d.name for d in device_list}
                raise LimitError(f"the log's device list differs from {arguments.deck}'s"
                                 + (f", which also has {sorted(missing)[:5]}" if missing else ""))
        if arguments.runs is not None and len(runs) != arguments.runs:
            raise LimitError(f"{arguments.log}: {len(runs)} plots measured, expected {arguments.runs}")
        print(report(worst(device_list, runs), arguments.top))
        return 0
    except LimitError as error:
        print(f"devicelimits: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
