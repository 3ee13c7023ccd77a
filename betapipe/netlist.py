"""Gate and capacitor loads on the nets of a hierarchical SPICE netlist, counted from the netlists."""

import math
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# cap_mim_m3_1 at the typical corner: area and edge terms
MIM_AREA_F = 2.0e-15
MIM_EDGE_F = 0.19e-15


# functions that ngspice's parameter expressions share with Python
FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate(text, scope):
    """A value written plainly or as {expression} of the parameters in scope."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        if text.lower() in scope:
            return scope[text.lower()]
        return number(text)
    expression = text[1:-1]
    if not re.fullmatch(r"[\w\s.,+\-*/()]*", expression):
        raise NetlistError(f"cannot evaluate {text}")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"e"} - set(FUNCTIONS)
    if missing := names - set(scope):
        raise NetlistError(f"{text} uses {sorted(missing)}, which are not set")
    return float(eval(expression, {"__builtins__": {}, **FUNCTIONS}, dict(scope)))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def split_parameters(words):
    """Node or port words, then the name=value pairs, with 'params:' dropped."""
    words = [word for word in words if word.lower() != "params:"]
    plain = [word for word in words if "=" not in word]
    pairs = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            pairs[name.lower()] = value
    return plain, pairs


def read_subcircuits(paths):
    """{name: (ports, default parameters, element lines)} from SPICE files."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports, defaults = split_parameters(words[2:])
                current = words[1].lower()
                subcircuits[current] = ([port.lower() for port in ports], defaults, [])
            elif head == ".ends":
                current = None
            elif current is not None and not head.startswith("."):
                subcircuits[current][2].append(line)
    return subcircuits


def read_deck(path, name):
    """A plain deck's elements, after its title line, as one subcircuit with no ports."""
    text = Path(path).read_text().split("\n", 1)[1]
    elements = [line for line in logical_lines(text) if not line.startswith(".")]
    return {name.lower(): ([], {}, elements)}


def gate_loads(subcircuits, top, nets, skip=()):
    """Per net of top: {(model, l): total gate width, um} and capacitance to any other node, F.

    Instances of the subcircuits named in skip are left out, for a bench that holds them itself.
    """
    widths = {net: defaultdict(float) for net in nets}
    capacitance = defaultdict(float)

    def walk(name, mapping, scope, path):
        if path.count(".") > 20:
            raise NetlistError(f"{name} nests too deep")
        ports, defaults, elements = subcircuits[name]
        local = dict(scope)
        for key, value in defaults.items():
            local.setdefault(key, evaluate(value, scope))

        def net(node):
            node = node.lower()
            return mapping.get(node, f"{path}.{node}" if path else node)

        for line in elements:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c":
                for node in words[1:3]:
                    if net(node) in nets:
                        capacitance[net(node)] += evaluate(words[3], local)
                continue
            if kind != "x":
                continue
            nodes, pairs = split_parameters(words[1:])
            model = nodes[-1].lower()
            nodes = nodes[:-1]
            if "fet" in model:
                if net(nodes[1]) in nets:
                    length = round(evaluate(pairs["l"], local), 4)
                    widths[net(nodes[1])][(model.removeprefix("sky130_fd_pr__"), length)] += evaluate(pairs["w"], local)
            elif "cap_mim" in model:
                w, l = evaluate(pairs["w"], local), evaluate(pairs["l"], local)
                for node in nodes[:2]:
                    if net(node) in nets:
                        capacitance[net(node)] += MIM_AREA_F * w * l + MIM_EDGE_F * 2 * (w + l)
            elif model in skip:
                continue
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {model}, which has {len(child_ports)}")
                values = {key: evaluate(value, local) for key, value in pairs.items()}
                walk(model, {port: net(node) for port, node in zip(child_ports, nodes)}, values,
                     f"{path}.{words[0].lower()}" if path else words[0].lower())
            elif "res_" not in model:
                raise NetlistError(f"{words[0]} instantiates {model}, which is not defined")

    if top not in subcircuits:
        raise NetlistError(f"{top} is not defined")
    ports = subcircuits[top][0]
    walk(top, {port: port for port in ports}, {}, "")
    return {net: dict(widths[net]) for net in nets}, {net: capacitance[net] for net in nets}


def project_subcircuits():
    return read_subcircuits(sorted((ROOT / "cells").glob("*.sp")) + [ROOT / "top" / "betapipe.sp"])
