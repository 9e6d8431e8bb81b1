"""Magic's flat extraction with its MOS fingers merged: reduction.py EXTRACTED.spice REDUCED.spice"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SMALLEST_CAP = 0.1e-15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"([a-z_][a-z0-9_]*)=(\S+)", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z0-9_.:#\[\]<>/$-]+")


class ReductionError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def microns(value):
    return f"{value / 1e-6:.9g}u"


def square_microns(value):
    return f"{value / 1e-12:.9g}p"


def logical_lines(text, path):
    """(line number, text) with '+' continuations joined and comments left out."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReductionError(f"{path}:{line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def parse_instance(words, where):
    """Name, nodes, model and ordered parameters of an X line."""
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 3:
        raise ReductionError(f"{where}: an instance needs nodes and a model")
    name, *nodes, model = words[:first_parameter]
    parameters = {}
    for word in words[first_parameter:]:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise ReductionError(f"{where}: cannot read parameter {word!r}")
        key = match.group(1).lower()
        if key in parameters:
            raise ReductionError(f"{where}: parameter {key} given twice")
        parameters[key] = match.group(2)
    for node in nodes + [model]:
        if not NAME.fullmatch(node):
            raise ReductionError(f"{where}: cannot read {node!r}")
    return name, nodes, model, parameters


class Finger:
    def __init__(self, name, nodes, model, parameters, where):
        if len(nodes) != 4:
            raise ReductionError(f"{where}: a MOS needs d g s b, got {len(nodes)} nodes")
        self.name, self.nodes, self.model = name, nodes, model
        self.fingers = 1
        if "w" not in parameters:
            raise ReductionError(f"{where}: MOS without w")
        try:
            self.values = {key: number(parameters.get(key, "0")) for key in SUMMED}
            self.length = number(parameters["l"])
            if "ng" in parameters:
                self.fingers = int(number(parameters["ng"]))
        except KeyError as missing:
            raise ReductionError(f"{where}: MOS without {missing.args[0]}")
        except ValueError as error:
            raise ReductionError(f"{where}: {error}")
        if self.fingers < 1 or self.values["w"] <= 0 or self.length <= 0:
            raise ReductionError(f"{where}: MOS of no size")
        self.others = tuple(sorted((key, value.lower()) for key, value in parameters.items()
                                   if key not in SUMMED + ("l", "ng")))

    def key(self):
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        return (self.model.lower(), gate, bulk, frozenset((drain, source)),
                round(self.length * 1e12), self.others)

    def absorb(self, other):
        """Add a parallel finger, with its drain and source areas on the matching side."""
        if other.nodes[0].lower() == self.nodes[0].lower():
            sides = {"as": "as", "ad": "ad", "ps": "ps", "pd": "pd"}
        else:
            sides = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        self.values["w"] += other.values["w"]
        for mine, theirs in sides.items():
            self.values[mine] += other.values[theirs]
        self.fingers += other.fingers

    def line(self):
        values = self.values
        parameters = [f"w={microns(values['w'])}", f"l={microns(self.length)}", f"ng={self.fingers}",
                      f"as={square_microns(values['as'])}", f"ad={square_microns(values['ad'])}",
                      f"ps={microns(values['ps'])}", f"pd={microns(values['pd'])}"]
        parameters += [f"{key}={value}" for key, value in self.others]
        return " ".join([self.name, *self.nodes, self.model, *parameters])


def reduce_netlist(text, path="netlist"):
    """Return the reduced netlist text and its counts."""
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "mos_dummies": 0, "caps_in": 0, "caps_out": 0,
              "cap_in": 0.0, "cap_out": 0.0}
    output = []
    groups = {}
    subckt = None
    ended = False

    for line_number, line in logical_lines(text, path):
        where = f"{path}:{line_number}: {line[:60]!r}"
        words = line.split()
        head = words[0].lower()
        if ended and head == ".end" and len(words) == 1:
            break
        if ended:
            raise ReductionError(f"{where}: line after .ends")

        if head == ".subckt":
            if subckt is not None or len(words) < 2:
                raise ReductionError(f"{where}: one .subckt with a name expected")
            subckt = words[1]
            output.append(line)
            continue
        if subckt is None:
            raise ReductionError(f"{where}: line outside .subckt")
        if head == ".ends":
            ended = True
            continue

        if head.startswith("c"):
            if len(words) != 4 or not all(NAME.fullmatch(node) for node in words[1:3]):
                raise ReductionError(f"{where}: expected 'Cname n1 n2 value'")
            try:
                value = number(words[3])
            except ValueError as error:
                raise ReductionError(f"{where}: {error}")
            if value < 0:
                raise ReductionError(f"{where}: negative capacitance")
            counts["caps_in"] += 1
            counts["cap_in"] += value
            if value >= SMALLEST_CAP:
                counts["caps_out"] += 1
                counts["cap_out"] += value
                output.append(line)
            continue

        if head.startswith("r"):
            if len(words) != 4 or not all(NAME.fullmatch(node) for node in words[1:3]):
                raise ReductionError(f"{where}: expected 'Rname n1 n2 value'")
            try:
                number(words[3])
            except ValueError as error:
                raise ReductionError(f"{where}: {error}")
            output.append(line)
            continue

        if head.startswith("x"):
            name, nodes, model, parameters = parse_instance(words, where)
            mos = model.lower() in MOS_MODELS
            counts["mos_in"] += mos
            # a device with every terminal on one net carries nothing
            if len({node.lower() for node in nodes}) == 1:
                counts["dummies"] += 1
                counts["mos_dummies"] += mos
                continue
            if not mos:
                output.append(line)
                continue
            finger = Finger(name, nodes, model, parameters, where)
            key = finger.key()
            if key in groups:
                groups[key].absorb(finger)
            else:
                groups[key] = finger
                output.append(finger)
            continue

        raise ReductionError(f"{where}: cannot parse this line")

    if subckt is None or not ended:
        raise ReductionError(f"{path}: no complete .subckt")
    counts["mos_out"] = len(groups)
    lines = [item.line() if isinstance(item, Finger) else item for item in output]
    return "\n".join(lines + [f".ends {subckt}"]) + "\n", counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/reduction.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = source.read_text()
        reduced, counts = reduce_netlist(text, source)
    except OSError as error:
        print(f"reduction: {source}: {error.strerror}", file=sys.stderr)
        return 1
    except ReductionError as error:
        print(f"reduction: {error}", file=sys.stderr)
        return 1
    if counts["cap_in"] <= 0:
        print(f"reduction: {source}: no wiring capacitance", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} reduced by layout/reduction.py, do not edit\n" + reduced)
    share = 100 * counts["cap_out"] / counts["cap_in"]
    print(f"{target}: MOS {counts['mos_in']} -> {counts['mos_out']}, "
          f"{counts['dummies']} shorted dummies dropped ({counts['mos_dummies']} MOS), "
          f"capacitors {counts['caps_in']} -> {counts['caps_out']}, "
          f"{share:.1f} % of the capacitance kept "
          f"({counts['cap_out'] * 1e15:.1f} of {counts['cap_in'] * 1e15:.1f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
