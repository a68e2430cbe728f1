"""Cut a loop at the transistor gates on a net, then run a loop-gain deck on the cut copy."""

import argparse
import pathlib
import re
import subprocess
import sys

import loopgain

TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"]+)|'[^']*'|"[^"]*"|\S+""")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
TWO_NODE = set("crldvi")


class CutError(Exception):
    pass


class Element:
    def __init__(self, words, origin):
        self.name = words[0].lower()
        self.origin = origin
        self.params = {}
        plain = []
        for word in words[1:]:
            if "=" in word and not word.startswith(("'", '"')):
                key, value = word.split("=", 1)
                self.params[key.strip().lower()] = value.strip()
            else:
                plain.append(word.lower())
        self.plain = plain

    def text(self, nodes):
        words = [self.name, *nodes, *([self.ref] if self.ref else []), *self.rest]
        return " ".join(words + [f"{key}={value}" for key, value in self.params.items()])


class Subckt:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.lines = []


def logical_lines(path, seen):
    """Lines of a file with continuations joined and includes followed, each with its origin."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise CutError(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise CutError(f"{path}:{number}: a continuation with no line before it")
            joined[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append([f"{path}:{number}", re.split(r"\s[;$]", stripped)[0]])
    for origin, line in joined:
        if line.lower().split()[0] in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not target:
                raise CutError(f"{origin}: an include with no file")
            target = pathlib.Path(target)
            yield from logical_lines(target if target.is_absolute() else path.parent / target, seen)
        else:
            yield origin, line


def read_netlist(path):
    """Every subcircuit of a netlist and its includes, by lower-case name."""
    subckts = {}
    current = None
    for origin, line in logical_lines(path, set()):
        if line.count("'") % 2 or line.count('"') % 2:
            raise CutError(f"{origin}: unbalanced quotes")
        words = TOKEN.findall(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise CutError(f"{origin}: .subckt inside {current.name}")
            if len(words) < 2:
                raise CutError(f"{origin}: .subckt with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = Subckt(words[1].lower(), ports, origin)
        elif keyword == ".ends":
            if not current:
                raise CutError(f"{origin}: .ends with no .subckt")
            known = subckts.get(current.name)
            if known and (known.ports, [words for _, words in known.lines]) != (current.ports, [words for _, words in current.lines]):
                raise CutError(f"{origin}: {current.name} is defined twice, differently (first at {known.origin})")
            subckts[current.name] = known or current
            current = None
        elif current and not keyword.startswith("."):
            current.lines.append((origin, words))
    if current:
        raise CutError(f"{current.origin}: {current.name} has no .ends")
    return subckts


def is_mosfet(reference):
    return "fet" in reference


def elements(subckts, subckt):
    """The elements of a subcircuit, each with its nodes and the device or subcircuit it names."""
    result = []
    for origin, words in subckt.lines:
        element = Element(words, origin)
        letter = element.name[0]
        element.ref, element.rest, element.kind = None, [], "other"
        if letter == "x":
            if len(element.plain) < 2:
                raise CutError(f"{origin}: {element.name} has no nodes")
            element.nodes, element.ref = element.plain[:-1], element.plain[-1]
            if element.ref in subckts:
                element.kind = "instance"
                child = subckts[element.ref]
                if len(child.ports) != len(element.nodes):
                    raise CutError(f"{origin}: {element.name} has {len(element.nodes)} nodes, {child.name} {len(child.ports)} ports")
            elif not element.ref.startswith("sky130_fd_pr__"):
                raise CutError(f"{origin}: {element.name} names {element.ref}, which is neither a subcircuit here nor a kit device")
            elif is_mosfet(element.ref):
                element.kind = "mosfet"
        elif letter == "m":
            if len(element.plain) < 5:
                raise CutError(f"{origin}: {element.name} needs drain, gate, source, body and a model")
            element.nodes, element.ref = element.plain[:4], element.plain[4]
            element.rest = element.plain[5:]
            element.kind = "mosfet"
        elif letter in TWO_NODE:
            if len(element.plain) < 3:
                raise CutError(f"{origin}: {element.name} needs two nodes and a value")
            element.nodes, element.rest = element.plain[:2], element.plain[2:]
        else:
            raise CutError(f"{origin}: {element.name} is an element this script does not read")
        if element.kind == "mosfet" and len(element.nodes) != 4:
            raise CutError(f"{origin}: {element.name} has {len(element.nodes)} nodes, a transistor has 4")
        result.append(element)
    return result


def number(text, origin, what):
    match = NUMBER.match(text.strip("'\"{} ").lower())
    if not match:
        raise CutError(f"{origin}: cannot read {what} {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def multiplier(element):
    return number(element.params.get("m", "1"), element.origin, "the multiplier")


def gate_reach(subckts, subckt, net, scale=1.0):
    """Gate width under a net, and the count of other terminals that it reaches."""
    width, others = 0.0, 0
    for element in elements(subckts, subckt):
        for index, node in enumerate(element.nodes):
            if node != net:
                continue
            if element.kind == "mosfet" and index == 1:
                width += scale * multiplier(element) * number(element.params.get("w", ""), element.origin, "the width")
            elif element.kind == "instance":
                child = subckts[element.ref]
                inner_width, inner_others = gate_reach(subckts, child, child.ports[index], scale * multiplier(element))
                width, others = width + inner_width, others + inner_others
            else:
                others += 1
    return width, others


def cut(subckts, top, nets):
    """A copy of top in which every gate on each net moves to NET_gate, both made ports, and the gate width moved."""
    if top not in subckts:
        raise CutError(f"no subcircuit {top}")
    subckt = subckts[top]
    parts = elements(subckts, subckt)
    every_net = set(subckt.ports) | {node for element in parts for node in element.nodes}
    widths = {}
    for net in nets:
        if net not in every_net:
            raise CutError(f"{top} has no net {net}")
        if net in subckt.ports or f"{net}_gate" in every_net:
            raise CutError(f"{net} or {net}_gate is a port or a net of {top} already")
        widths[net] = 0.0
    copy = Subckt(f"{top}_cut", subckt.ports + [name for net in nets for name in (net, f"{net}_gate")], "the cut copy")
    for element in parts:
        nodes = list(element.nodes)
        for index, node in enumerate(nodes):
            if node not in widths:
                continue
            if element.kind == "mosfet" and index == 1:
                widths[node] += multiplier(element) * number(element.params.get("w", ""), element.origin, "the width")
                nodes[index] = f"{node}_gate"
            elif element.kind == "instance":
                child = subckts[element.ref]
                width, others = gate_reach(subckts, child, child.ports[index], multiplier(element))
                if width and others:
                    raise CutError(f"{element.origin}: {element.name} takes {node} to gates and to other terminals")
                if width:
                    widths[node] += width
                    nodes[index] = f"{node}_gate"
        copy.lines.append((element.origin, TOKEN.findall(element.text(nodes))))
    return copy, widths


def write(subckt):
    lines = [" ".join(words) for _origin, words in subckt.lines]
    return "\n".join([f".subckt {subckt.name} {' '.join(subckt.ports)}", *lines, f".ends {subckt.name}", ""])


def transistors(subckts, subckt, nets, path):
    """Probe names and terminals of every transistor below subckt, with nets named as at the top."""
    for element in elements(subckts, subckt):
        resolved = [nets.get(node, ".".join(path + [node])) for node in element.nodes]
        if element.kind == "instance":
            child = subckts[element.ref]
            yield from transistors(subckts, child, dict(zip(child.ports, resolved)), path + [element.name])
        elif element.kind == "mosfet":
            device = path + [element.name] + ([f"m{element.ref}"] if element.name[0] == "x" else [])
            yield "@m." + ".".join(device), resolved


def amplifier_devices(subckts, copy, instance, gate_nets):
    """Probes of the transistors whose gates sit on the amplifier's input, bias and control nets, shorted dummies left out."""
    cut_subckts = dict(subckts, **{copy.name: copy})
    found = []
    for probe, (drain, gate, source, _body) in transistors(cut_subckts, copy, {port: port for port in copy.ports}, [instance]):
        if gate in gate_nets and drain != source:
            found.append(probe)
    return found


def assemble(deck, header, netlist, cut_file, devices):
    """The run deck: the bench's own with the corner, the cells and the cut copy included after its title."""
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise CutError(f"{deck}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".include", ".lib") and len(words) > 1 and not words[1].startswith("/"):
            line = f"{words[0]} {(deck.parent / words[1]).resolve()} {' '.join(words[2:])}".rstrip()
        body.append(line)
        if line.strip().lower() == ".control":
            body.append(f"set amplifier_devices = ( {' '.join(devices)} )")
    if not any(line.strip().lower() == ".control" for line in lines):
        raise CutError(f"{deck}: no .control section")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {cut_file}", *body, ""])


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def run(folder, deck_name, loops):
    """Run ngspice on the assembled deck, then print its figures and the phase margins."""
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status or errors:
        raise CutError(f"ngspice failed ({status}): {errors[0] if errors else 'see ' + str(log)}")
    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
    for line in figures:
        print(line)
    for name, files in loops.items():
        crossing, worst = loopgain.worst_margin([folder / path for path in files])
        print(f"{name}_deg = {worst:.2f}")
        print(f"{name}_ugf_mhz = {crossing / 1e6:.2f}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the cells, such as $SIGNOFF_NETLIST")
    parser.add_argument("top", help="subcircuit to cut, such as int1")
    parser.add_argument("--cut", action="append", default=[], metavar="NET:WIDTH",
                        help="net whose gates move to NET_gate, and their total width in um")
    parser.add_argument("--bias", default="", help="further gate nets of the amplifier, comma-separated")
    parser.add_argument("--output", required=True, help="file for the cut copy")
    parser.add_argument("--deck", type=pathlib.Path, help="loop-gain deck to run on the copy")
    parser.add_argument("--header", help="corner header, such as $SIGNOFF_HEADER")
    parser.add_argument("--instance", default="xdut", help="instance name of the copy in the deck")
    parser.add_argument("--loop", action="append", default=[], metavar="NAME:FILE,FILE",
                        help="figure name and the wrdata files of its held phases")
    options = parser.parse_args(arguments)
    try:
        expected = {}
        for item in options.cut:
            net, _, width = item.partition(":")
            expected[net.lower()] = number(width, "--cut", "the width")
        if not expected:
            raise CutError("no net to cut")
        subckts = read_netlist(options.netlist)
        copy, widths = cut(subckts, options.top.lower(), list(expected))
        for net, width in widths.items():
            if abs(width - expected[net]) > 0.01 * expected[net]:
                raise CutError(f"the gates on {net} are {width:g} um wide, not {expected[net]:g}")
        output = pathlib.Path(options.output)
        output.write_text(write(copy))
        gate_nets = {f"{net}_gate" for net in expected} | {net.lower() for net in options.bias.split(",") if net}
        devices = amplifier_devices(subckts, copy, options.instance, gate_nets)
        if not devices:
            raise CutError("no amplifier transistor found on the gate nets")
        print(f"amplifier_devices = {len(devices)}")
        if options.deck:
            if not options.header:
                raise CutError("a deck needs --header")
            run_deck = output.parent / options.deck.name
            run_deck.write_text(assemble(options.deck, options.header, options.netlist, output.name, devices))
            loops = {}
            for item in options.loop:
                name, _, files = item.partition(":")
                loops[name] = files.split(",")
            run(output.parent, run_deck.name, loops)
    except (CutError, loopgain.LoopError) as error:
        sys.exit(f"loopcut: {error}")


if __name__ == "__main__":
    main()
