"""Flat views of the loop's netlist, and small decks cut from it around a few nets at one instant."""

import re
from dataclasses import dataclass

# nets of each element kind that a flat netlist knows, in SPICE order
TERMINALS = {"N": 4, "C": 2, "R": 2, "V": 2}

GROUND = "0"


class FixtureError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    rest: str

    @property
    def kind(self):
        return self.name.split(".")[-1][0].upper()

    def line(self):
        """The element as a top-level SPICE line with a flat name."""
        flat = re.sub(r"[^A-Za-z0-9_]", "_", self.name)
        return f"{self.kind}_{flat} {' '.join(self.nets)} {self.rest}"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        body = raw.split(" $")[0].split("\t$")[0].rstrip()
        if body.startswith("+"):
            if not lines:
                raise FixtureError("a continuation line opens the netlist")
            lines[-1] += " " + body[1:].strip()
        elif body.strip() and not body.lstrip().startswith("*"):
            lines.append(body.strip())
    return lines


def subcircuits(text):
    """Every .subckt of `text` as name -> (ports, default parameters, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise FixtureError(f"subcircuit {current[0]} has no .ends")
            ports, defaults = [], {}
            for word in words[2:]:
                if word.lower() == "params:":
                    continue
                if "=" in word:
                    key, value = word.split("=", 1)
                    defaults[key.lower()] = value
                else:
                    ports.append(word)
            current = (words[1].lower(), ports, defaults, [])
        elif head == ".ends":
            if current is None:
                raise FixtureError(".ends without .subckt")
            found[current[0]] = tuple(current[1:])
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise FixtureError(f"subcircuit {current[0]} has no .ends")
    return found


def _instance(words):
    """Nets, subcircuit name and parameters of an X line."""
    parameters = {}
    plain = []
    for word in words[1:]:
        if word.lower() == "params:":
            continue
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            plain.append(word)
    if len(plain) < 2:
        raise FixtureError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1].lower(), parameters


def _substitute(text, parameters):
    """Subcircuit parameters replaced by their values inside brace expressions."""
    if not parameters:
        return text

    def inside(match):
        expression = match.group(0)
        for key, value in parameters.items():
            expression = re.sub(rf"\b{re.escape(key)}\b", f"({value})", expression, flags=re.I)
        return expression

    return re.sub(r"\{[^}]*\}", inside, text)


def flatten(text, instances):
    """Every element below the X lines in `instances`, with nets and names as ngspice prints them.

    A net inside an instance is named by its path (x1.xbbpd.fbca), a port takes the net of its
    caller, and ground stays 0. Elements other than N, C, R, V and X are refused.
    """
    library = subcircuits(text)
    elements = []

    def expand(words, path, mapping, parameters):
        nets, cell, given = _instance(words)
        if cell not in library:
            raise FixtureError(f"no subcircuit {cell} for {words[0]}")
        ports, defaults, body = library[cell]
        if len(nets) != len(ports):
            raise FixtureError(f"{words[0]} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
        values = {key: _substitute(value, parameters) for key, value in {**defaults, **given}.items()}
        local = dict(zip(ports, (mapping(net) for net in nets)))
        prefix = f"{path}.{words[0]}" if path else words[0]

        def inner(net):
            if net == GROUND:
                return GROUND
            return local.get(net, f"{prefix}.{net}")

        for line in body:
            parts = line.split()
            kind = parts[0][0].upper()
            if kind == "X":
                expand(parts, prefix, inner, values)
            elif kind in TERMINALS:
                count = TERMINALS[kind]
                if len(parts) < count + 2:
                    raise FixtureError(f"{prefix}.{parts[0]} is cut short")
                rest = _substitute(" ".join(parts[count + 1:]), values)
                elements.append(Element(f"{prefix}.{parts[0]}", tuple(inner(net) for net in parts[1:count + 1]), rest))
            else:
                raise FixtureError(f"{prefix}.{parts[0]}: element kind {kind} is not handled")

    for line in instances:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            raise FixtureError(f"not an instance line: {line!r}")
        expand(words, "", lambda net: net, {})
    return elements


def touching(elements, nets):
    """Elements with a terminal on any of `nets`."""
    nets = set(nets)
    return [element for element in elements if nets.intersection(element.nets)]


def gates_on(elements, net):
    """FinFETs whose gate is `net`."""
    return [element for element in elements if element.kind == "N" and element.nets[1] == net]


@dataclass
class Cut:
    """Elements on `free` nets, every other net held at a fixed voltage.

    `held` lists the nets that need a voltage, apart from the `driven` ones whose sources the
    deck writes itself.
    """
    elements: list
    free: tuple
    driven: tuple

    @property
    def held(self):
        nets = {net for element in self.elements for net in element.nets}
        return sorted(nets - set(self.free) - set(self.driven) - {GROUND})


def cut(elements, free, driven=()):
    """The elements on the free nets, refused if a free net touches nothing."""
    chosen = touching(elements, free)
    for net in free:
        if not any(net in element.nets for element in chosen):
            raise FixtureError(f"no element touches {net}")
    return Cut(chosen, tuple(free), tuple(driven))


def deck(title, header, part, voltages, sources, control):
    """A deck of `part` with its held nets at `voltages` and the lines `sources` for the driven nets."""
    missing = [net for net in part.held if net not in voltages]
    if missing:
        raise FixtureError(f"no voltage for {', '.join(missing)}")
    lines = [title, f'.include "{header}"']
    lines += [element.line() for element in part.elements]
    lines += [f"vheld{index} {net} 0 dc {voltages[net]:.9g}" for index, net in enumerate(part.held)]
    lines += list(sources)
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)
