"""Matched arrays and transistors as the schematic netlist (xschem SPICE) declares them."""

import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from hadtick.check import CheckError
from hadtick.check.arrays import Unit
from hadtick.check.pairs import Transistor

# Dot cards we read, the rest are skipped
skipped_cards = {
    ".global", ".include", ".inc", ".lib", ".endl", ".option", ".options", ".temp",
    ".model", ".save", ".probe", ".print", ".op", ".tran", ".dc", ".ac", ".ic",
    ".nodeset", ".func", ".csparam", ".meas", ".measure",
}


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict
    line: int
    # The word after the two nodes of a device card without the X prefix
    device: str = ""


@dataclass
class Subckt:
    name: str
    pins: list
    params: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict
    top: Subckt
    params: dict
    globals: set = field(default_factory=set)


@dataclass
class DeclaredArray:
    path: str
    subckt: str
    pins: list
    units: list


def read(path):
    """Parse a SPICE netlist into its subcircuits and the flat top level."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"schematic netlist {path} does not exist")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"schematic netlist {path} is not text: {error}") from None

    cards = join_continuations(text, path)
    subckts = {}
    top = Subckt("", [])
    params = {}
    global_nets = set()
    current = None
    in_control = False
    ended = False
    for number, card in cards:
        lower = card.lower()

        # xschem states the ports of a flat top cell in comments
        if lower.startswith("**.subckt"):
            top.pins = card.split()[2:]
            continue
        if lower.startswith(("*.iopin", "*.ipin", "*.opin")):
            words = card.split()
            if len(words) > 1 and words[1] not in top.pins:
                top.pins.append(words[1])
            continue
        if card.startswith("*"):
            continue

        if in_control:
            in_control = lower.split()[0] != ".endc"
            continue
        if ended:
            raise CheckError(f"{path}:{number}: text after .end")

        try:
            words = split_card(card)
        except CheckError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None:
                raise CheckError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = parse_params(words[2:], path, number)
            current = Subckt(words[1], pins, defaults)
            if current.name.lower() in {name.lower() for name in subckts}:
                raise CheckError(f"{path}:{number}: .subckt {current.name} defined twice")
            subckts[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            ended = True
        elif keyword == ".param":
            (current.params if current else params).update(parse_params(words[1:], path, number))
        elif keyword == ".global":
            global_nets.update(words[1:])
        elif keyword.startswith("."):
            if keyword not in skipped_cards:
                raise CheckError(f"{path}:{number}: unknown card {words[0]}")
        elif words[0][0].isalpha() and words[0].isprintable():
            instance = parse_instance(words, path, number)
            (current or top).instances.append(instance)
        else:
            raise CheckError(f"{path}:{number}: cannot read {card[:40]!r}")

    if current is not None:
        raise CheckError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts and not top.instances:
        raise CheckError(f"{path}: the netlist holds no devices")
    return Netlist(subckts, top, params, global_nets)


def join_continuations(text, path):
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not cards or cards[-1][1].startswith("*"):
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((number, line))
    return cards


def split_card(card):
    """Words of a card, keeping a quoted or braced expression whole."""
    card = re.sub(r"\s*=\s*", "=", card.split(";", 1)[0])
    words = []
    word = ""
    closing = ""
    for character in card:
        if closing:
            if character == closing:
                closing = ""
            if not character.isspace():
                word += character
            continue
        if character.isspace():
            if word:
                words.append(word)
            word = ""
            continue
        if character in "'\"{":
            closing = "}" if character == "{" else character
        word += character
    if closing:
        raise CheckError(f"unclosed {closing!r} in {card[:60]!r}")
    if word:
        words.append(word)
    return words


def parse_params(words, path, number):
    params = {}
    for word in words:
        if "=" not in word:
            continue
        name, value = word.split("=", 1)
        if not name or not value:
            raise CheckError(f"{path}:{number}: cannot read parameter {word!r}")
        params[name.lower()] = value
    return params


def parse_instance(words, path, number):
    name = words[0]
    if name[0] in "xX":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise CheckError(f"{path}:{number}: instance {name} has no model")
        if any("=" not in word for word in words[1 + len(positional):]):
            raise CheckError(f"{path}:{number}: instance {name} mixes nets and parameters")
        return Instance(name, positional[:-1], positional[-1], parse_params(words, path, number), number)
    # A MOS card has four nodes before its model, every other device two
    nodes = 4 if name[0] in "mM" else 2
    if len(words) < nodes + 1:
        raise CheckError(f"{path}:{number}: device {name} has too few nodes")
    device = words[nodes + 1] if len(words) > nodes + 1 and "=" not in words[nodes + 1] else ""
    return Instance(name, words[1:nodes + 1], "", {}, number, device)


# Parameter expressions
operators = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


# SPICE scale suffixes, taken only where a kit's netlists give sizes in metres
suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
suffixed = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])(?![\w.])", re.IGNORECASE)


def expression_of(text, scaled):
    expression = text.strip().strip("'\"{}")
    if scaled:
        expression = suffixed.sub(lambda match: f"({match[1]}*{suffixes[match[2].lower()]!r})", expression)
    return ast.parse(expression, mode="eval")


def evaluate(text, scope, where, scaled=False):
    """The value of a parameter, a number or an arithmetic expression of parameters, with SPICE
    suffixes (1.5u) when scaled."""
    try:
        tree = expression_of(text, scaled)
    except SyntaxError:
        raise CheckError(f"{where}: cannot read the value {text!r}") from None

    def value(node, depth=0):
        if depth > 50:
            raise CheckError(f"{where}: parameter {text!r} refers to itself")
        if isinstance(node, ast.Expression):
            return value(node.body, depth)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left, depth), value(node.right, depth))
        if isinstance(node, ast.UnaryOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.operand, depth))
        if isinstance(node, ast.Name) and node.id.lower() in scope:
            inner = scope[node.id.lower()]
            if isinstance(inner, float):
                return inner
            return value(expression_of(str(inner), scaled), depth + 1)
        raise CheckError(f"{where}: cannot evaluate {text!r}")

    try:
        return value(tree)
    except (ZeroDivisionError, OverflowError, SyntaxError):
        raise CheckError(f"{where}: cannot evaluate {text!r}") from None


def resistor_models(kit):
    """Model name to (kind, width) for the fixed-width resistors, and the names whose width is
    the instance's w: the generic names of the fixed-width ones, and the models of a kit whose
    resistors take the width as a parameter."""
    fixed = {}
    generic = {}
    for kind, info in kit.resistors.items():
        if "widths" not in info:
            generic[kit.resistor_device(kind, info["wmin"]).lower()] = kind
            continue
        for width in info["widths"]:
            name = kit.resistor_device(kind, width)
            fixed[name.lower()] = (kind, width)
            generic[name.rsplit("_", 1)[0].lower()] = kind
    return fixed, generic


def lengths(kit):
    """The factor from the schematic's w and l to um, and whether SPICE suffixes are read.

    SKY130's models take um, SG13G2's take metres (w=1e-6 or w=1u)."""
    scale = getattr(kit, "schematic_scale", 1.0)
    return scale, scale != 1.0


def unreadable_model(kit, model, pattern_name):
    pattern = getattr(kit, pattern_name, None)
    return bool(pattern and re.fullmatch(pattern, model, re.IGNORECASE))


def declared_arrays(netlist, cell, kit, path="schematic"):
    """Every subcircuit instance holding two or more poly resistors or two or more MIM
    capacitors, from the top cell down. A subcircuit holding both declares two arrays."""
    fixed, generic = resistor_models(kit)
    capacitor = kit.mim["device"].lower()
    scale = lengths(kit)
    subckts, top = top_subckt(netlist, cell, path)
    found = []

    def visit(subckt, overrides, where, stack):
        scope = {**netlist.params, **subckt.params, **overrides}
        units = []
        for instance in subckt.instances:
            model = instance.model.lower()
            local = f"{path}:{instance.line}"

            # The kit's resistors and MIMs are subcircuits, so a bare R or C card naming one
            # would drop out of the array unseen
            device = instance.device.lower()
            if device in fixed or device in generic or device == capacitor:
                raise CheckError(f"{local}: {instance.name} names {instance.device} without an X prefix")
            if model in fixed or model in generic:
                units.extend(resistor_units(instance, model, fixed, generic, scope, local, scale))
            elif model == capacitor:
                units.extend(capacitor_units(instance, kit.mim["device"], subckt.pins, scope, local, scale))
            elif unreadable_model(kit, model, "resistor_pattern"):
                raise CheckError(f"{local}: {instance.name} is a {instance.model}, which the check cannot read")
            elif model in subckts:
                child = subckts[model]
                if model in stack:
                    raise CheckError(f"{local}: {child.name} instantiates itself")
                if len(instance.nets) != len(child.pins):
                    raise CheckError(
                        f"{local}: {instance.name} has {len(instance.nets)} nets, "
                        f"{child.name} has {len(child.pins)} pins"
                    )
                values = {name: evaluate(text, scope, local) for name, text in instance.params.items()}
                visit(child, values, f"{where}{instance.name}/", stack | {model})
        for kind in (False, True):
            members = [unit for unit in units if unit.capacitor == kind]
            if len(members) >= 2:
                found.append(DeclaredArray(where or "/", subckt.name or cell, list(subckt.pins), members))

    visit(top, {}, "", {top.name.lower()})
    return found


def top_subckt(netlist, cell, path):
    subckts = {name.lower(): subckt for name, subckt in netlist.subckts.items()}
    top = subckts.get(cell.lower())
    if top is None:
        if not netlist.top.instances:
            raise CheckError(f"{path}: no .subckt {cell} and no devices at the top level")
        top = netlist.top
    return subckts, top


def ports(netlist, cell, path="schematic"):
    """Nets that leave the top cell: its pins and the global nets."""
    _, top = top_subckt(netlist, cell, path)
    return set(top.pins) | set(netlist.globals)


def declared_transistors(netlist, cell, kit, path="schematic"):
    """Every MOS transistor of the kit from the top cell down, one for each finger and each
    multiple, on net names as the top cell sees them (x1/n for an inner net of instance x1)."""
    models = {name.lower(): name for name in getattr(kit, "transistors", {})}
    pattern = getattr(kit, "transistor_pattern", None)
    scale = lengths(kit)
    finger = getattr(kit, "finger_parameter", "nf")
    subckts, top = top_subckt(netlist, cell, path)
    global_nets = {name.lower() for name in netlist.globals}
    found = []

    def visit(subckt, overrides, where, stack, outside):
        scope = {**netlist.params, **subckt.params, **overrides}

        def net(name):
            if name in outside:
                return outside[name]
            if name.lower() in global_nets:
                return name
            return f"{where}{name}"

        for instance in subckt.instances:
            model = instance.model.lower()
            device = instance.device.lower()
            local = f"{path}:{instance.line}"
            if device in models or (pattern and re.match(pattern, device, re.IGNORECASE)):
                raise CheckError(f"{local}: {instance.name} names {instance.device} without an X prefix")
            if model in models:
                place = f"{subckt.name or cell} ({where or '/'})"
                for unit in transistor_units(instance, models[model], scope, local, net, place, scale, finger):
                    unit.name = f"{where}{instance.name}"
                    found.append(unit)
            elif pattern and re.match(pattern, model, re.IGNORECASE):
                raise CheckError(f"{local}: {instance.name} is a {instance.model}, which the check cannot read")
            elif model in subckts:
                child = subckts[model]
                if model in stack:
                    raise CheckError(f"{local}: {child.name} instantiates itself")
                if len(instance.nets) != len(child.pins):
                    raise CheckError(
                        f"{local}: {instance.name} has {len(instance.nets)} nets, "
                        f"{child.name} has {len(child.pins)} pins"
                    )
                values = {name: evaluate(text, scope, local) for name, text in instance.params.items()}
                pins = {pin: net(outer) for pin, outer in zip(child.pins, instance.nets)}
                visit(child, values, f"{where}{instance.name}/", stack | {model}, pins)

    visit(top, {}, "", {top.name.lower()}, {})
    return found


def transistor_units(instance, model, scope, where, net, place, scale=(1.0, False), finger="nf"):
    if len(instance.nets) != 4:
        raise CheckError(f"{where}: transistor {instance.name} has {len(instance.nets)} nets, expected 4")
    params = instance.params
    for name in ("w", "l"):
        if name not in params:
            raise CheckError(f"{where}: transistor {instance.name} has no {name.upper()}")
    width, length = (size(params[name], scope, where, scale) for name in ("w", "l"))
    if length <= 0 or width <= 0:
        raise CheckError(f"{where}: transistor {instance.name} has a size of {width:g} by {length:g}")
    fingers = evaluate(params.get(finger, "1"), scope, where)
    if fingers < 1 or fingers != int(fingers):
        raise CheckError(f"{where}: transistor {instance.name} has {finger} = {fingers:g}")
    count = multiplier(instance, "transistor", scope, where)

    # W is the total over the fingers, and each finger is drawn as a gate of its own
    drain, gate, source, body = (net(name) for name in instance.nets)
    return [
        Transistor(model, width / fingers, length, gate, (source, drain), body, name=instance.name, where=place,
                   fingers=int(fingers))
        for _ in range(count * int(fingers))
    ]


def size(text, scope, where, scale):
    """A w or l in um."""
    factor, scaled = scale
    value = evaluate(text, scope, where, scaled) * factor
    return round(value, 9) if scaled else value


def resistor_units(instance, model, fixed, generic, scope, where, scale=(1.0, False)):
    if len(instance.nets) != 3:
        raise CheckError(f"{where}: resistor {instance.name} has {len(instance.nets)} pins, expected 3")
    params = instance.params
    if "l" not in params:
        raise CheckError(f"{where}: resistor {instance.name} has no L")
    length = size(params["l"], scope, where, scale)
    if model in fixed:
        kind, width = fixed[model]
    else:
        if "w" not in params:
            raise CheckError(f"{where}: resistor {instance.name} has no W")
        kind, width = generic[model], size(params["w"], scope, where, scale)

    # A bent resistor (b above 0) is drawn as several bars, which the layout check does not join
    if "b" in params and evaluate(params["b"], scope, where) != 0:
        raise CheckError(f"{where}: resistor {instance.name} has {params['b']} bends, and only straight "
                         "units are read")

    count = multiplier(instance, "resistor", scope, where)
    if length <= 0 or width <= 0:
        raise CheckError(f"{where}: resistor {instance.name} has a size of {width:g} by {length:g}")

    # A multiplier is that many units in parallel. A dummy has both ends on its body pin.
    terminals = tuple(instance.nets[:2])
    tied = instance.nets[0] == instance.nets[1] == instance.nets[2]
    return [Unit(kind, width, length, terminals, name=instance.name, tied=tied) for _ in range(int(count))]


def capacitor_units(instance, kind, pins, scope, where, scale=(1.0, False)):
    if len(instance.nets) != 2:
        raise CheckError(f"{where}: capacitor {instance.name} has {len(instance.nets)} pins, expected 2")
    params = instance.params
    for name in ("w", "l"):
        if name not in params:
            raise CheckError(f"{where}: capacitor {instance.name} has no {name.upper()}")
    width, length = (size(params[name], scope, where, scale) for name in ("w", "l"))
    if length <= 0 or width <= 0:
        raise CheckError(f"{where}: capacitor {instance.name} has a size of {width:g} by {length:g}")

    count = multiplier(instance, "capacitor", scope, where)

    # The top plate comes first. A MIM has no body pin, so a dummy is one with both plates on
    # a pin of its subcircuit, which the level above ties to the ring. Both plates on an
    # inner net make a shorted unit that is no dummy.
    terminals = tuple(instance.nets)
    tied = terminals[0] == terminals[1] and terminals[0] in pins
    return [
        Unit(kind, width, length, terminals, name=instance.name, tied=tied, capacitor=True)
        for _ in range(int(count))
    ]


def multiplier(instance, word, scope, where):
    """How many units one instance stands for.

    xschem writes the same value to mult, MF and m, and ngspice multiplies by m. A line that
    gives two different values is refused rather than guessed at.
    """
    counts = {name: evaluate(instance.params[name], scope, where)
              for name in ("mult", "mf", "m") if name in instance.params}
    if len(set(counts.values())) > 1:
        raise CheckError(f"{where}: {word} {instance.name} has the multipliers {counts}, which differ")
    count = next(iter(counts.values()), 1.0)
    if count < 1 or count != int(count):
        raise CheckError(f"{where}: {word} {instance.name} has a multiplier of {count:g}")
    return int(count)
