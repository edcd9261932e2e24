# Device limits

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMITS = {"vce": 1.6, "vbc": 0.3, "vds": 1.6, "vgs": 1.6, "vgd": 1.6, "vdb": 1.6}
QUANTITIES = {
    "npn13G2": ("vce", "vbc"),
    "sg13_lv_nmos": ("vds", "vgs", "vgd", "vdb"),
    "sg13_lv_pmos": ("vds", "vgs", "vgd", "vdb"),
}
KINDS = {kind.lower(): kind for kind in QUANTITIES}

# Kit devices that carry none of these limits. Any other subcircuit that the deck does not define stops the
# flattening, so a standard cell whose definition was left out cannot hide its transistors.
OTHER_DEVICES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "diodevdd_2kv", "diodevss_2kv",
                 "diodevdd_4kv", "diodevss_4kv", "sg13_hv_nmos", "sg13_hv_pmos", "dantenna", "dpantenna",
                 "ptap1", "ntap1", "bondpad"}

GROUND = {"0", "gnd"}


class LimitError(ValueError):
    """A netlist or a voltage record that the measurement cannot use."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple
    chain: tuple = ()


@dataclass(frozen=True)
class Worst:
    kind: str
    quantity: str
    value: float
    device: str
    time: float

    @property
    def limit(self):
        return LIMITS[self.quantity]


@dataclass
class Record:
    time: np.ndarray
    voltages: dict

    def voltage(self, node):
        if node == "0":
            return np.zeros_like(self.time)
        if node not in self.voltages:
            raise LimitError(f"node {node} is not in the voltage record")
        return self.voltages[node]


# Netlist text

def _logical_lines(text, title):
    """Cards with continuations joined, comments and control blocks dropped, all in lower case."""
    cards = []
    lines = text.splitlines()
    if title and lines:
        lines = lines[1:]
    in_control = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue

        # drop inline comments
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if line.startswith("+"):
            if not cards:
                raise LimitError(f"continuation with no card before it: {raw.strip()}")
            cards[-1] += " " + line[1:].strip()
        elif line:
            cards.append(line)
    return [card.lower() for card in cards]


def _tokens(card):
    # keep expressions whole and parameters as one token
    card = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), card)
    card = re.sub(r"\s*=\s*", "=", card)
    return [token for token in card.split() if token != "params:"]


def _positional(tokens):
    return [token for token in tokens if "=" not in token]


def parse(text, title=True):
    """Top-level instances, subcircuit definitions and global nodes of a netlist."""
    top, subcircuits, globals_ = [], {}, set()
    current = None
    for card in _logical_lines(text, title):
        tokens = _tokens(card)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise LimitError(f"nested .subckt {tokens[1]} inside {current}")
            if len(tokens) < 2:
                raise LimitError("a .subckt card without a name")
            current = tokens[1]
            subcircuits[current] = {"ports": _positional(tokens[2:]), "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise LimitError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("x"):
            arguments = _positional(tokens[1:])
            if not arguments:
                raise LimitError(f"instance {keyword} names no subcircuit")
            instance = (keyword, arguments[:-1], arguments[-1])
            (subcircuits[current]["instances"] if current else top).append(instance)
    if current is not None:
        raise LimitError(f".subckt {current} has no .ends")
    return top, subcircuits, globals_


def read_deck(path, search=(), title=True):
    """A deck's text with every .include resolved, relative to its own folder or to the search folders."""
    path = Path(path)
    if not path.exists():
        raise LimitError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    parts = lines[:1] if title else []
    for line in lines[1:] if title else lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            candidates = [path.parent / name] + [Path(folder) / name for folder in search]
            found = next((candidate for candidate in candidates if candidate.exists()), None)
            if found is None:
                raise LimitError(f"{path.name} includes {name}, which is not found")
            parts.append(read_deck(found, search, title=False))
        else:
            parts.append(line)
    return "\n".join(parts)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(word):
    """A SPICE number with its scale suffix (4n, 1.5meg), and any unit letters after it."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise LimitError(f"{word} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def start_time(text):
    """The time from which a deck's record is checked (.param limits_start), or None for the whole record."""
    found = re.findall(r"^\s*\.param\s+limits_start\s*=\s*(\S+)", text, re.I | re.M)
    if len(found) > 1:
        raise LimitError("limits_start is set more than once")
    return number(found[0]) if found else None


def devices(text, libraries=(), title=True):
    """Every npn13G2 and sg13_lv device of a deck, named and connected as ngspice flattens them.

    Subcircuits that the deck does not define are taken from the library texts (standard cells, for example).
    """
    top, subcircuits, globals_ = parse(text, title)
    for library in libraries:
        _, defined, _ = parse(library, title=False)
        for name, body in defined.items():
            subcircuits.setdefault(name, body)

    found = []

    def expand(instances, prefix, mapping, stack):
        for instance, nodes, model in instances:
            def node(name):
                if name in GROUND:
                    return "0"
                if name in mapping:
                    return mapping[name]
                if name in globals_:
                    return name
                return prefix + name
            connected = tuple(node(name) for name in nodes)
            path = prefix + instance

            # keep the limited devices
            if model in KINDS:
                count = 3 if model == "npn13g2" else 4
                if len(connected) < count:
                    raise LimitError(f"{path}: {model} needs {count} nodes, has {len(connected)}")
                found.append(Device(path, KINDS[model], connected[:count], stack))
                continue
            if model in OTHER_DEVICES:
                continue

            # descend into subcircuits
            if model not in subcircuits:
                raise LimitError(f"{path}: subcircuit {model} is not defined")
            if model in stack:
                raise LimitError(f"{path}: subcircuit {model} instantiates itself")
            ports = subcircuits[model]["ports"]
            if len(ports) != len(connected):
                raise LimitError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(connected)}")
            expand(subcircuits[model]["instances"], path + ".", dict(zip(ports, connected)), stack + (model,))

    expand(top, "", {}, ())
    return found


# Voltage records

def _vector_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def _finish(names, data, source):
    if data.ndim != 2 or data.shape[0] < 1:
        raise LimitError(f"{source}: no data")
    if not np.all(np.isfinite(data)):
        raise LimitError(f"{source}: values that are not finite")
    if names[0] == "time":
        time = data[:, 0]
        if data.shape[0] > 1 and np.any(np.diff(time) < 0):
            raise LimitError(f"{source}: time runs backwards")
        columns = range(1, len(names))
    else:
        time = np.zeros(data.shape[0])
        columns = range(len(names))
    return Record(time, {names[index]: data[:, index] for index in columns})


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: the time, then one column a node."""
    path = Path(path)
    if not path.exists():
        raise LimitError(f"{path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise LimitError(f"{path.name}: no header or no rows")
    names = [_vector_name(name) for name in lines[0]]
    if names.count("time") > 1:
        raise LimitError(f"{path.name}: more than one time column, write it with wr_singlescale")
    if re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", lines[0][0], re.I):
        raise LimitError(f"{path.name}: the first line is not a header, write it with wr_vecnames")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise LimitError(f"{path.name}: line {number} has {len(words)} columns, the header {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise LimitError(f"{path.name}: line {number}: {error}") from error
    return _finish(names, np.array(rows), path.name)


def read_raw(path):
    """The first plot of an ngspice raw file, binary or ASCII, real values only."""
    path = Path(path)
    if not path.exists():
        raise LimitError(f"{path} was not written")
    content = path.read_bytes()
    fields, names, offset = {}, [], 0
    while True:
        end = content.find(b"\n", offset)
        if end < 0:
            raise LimitError(f"{path.name}: header ends before its data")
        line = content[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = content.find(b"\n", offset)
                words = content[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise LimitError(f"{path.name}: garbled variable line")
                names.append(_vector_name(words[1]))
            continue
        if ":" in line:
            fields[key] = line.split(":", 1)[1].strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise LimitError(f"{path.name}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", "").lower():
        raise LimitError(f"{path.name}: complex data is not a voltage record")
    if len(names) != count or points < 1:
        raise LimitError(f"{path.name}: {len(names)} variables listed of {count}, {points} points")

    if key == "binary":
        size = count * points * 8
        if len(content) - offset < size:
            raise LimitError(f"{path.name}: {len(content) - offset} bytes of data, {size} expected")
        data = np.frombuffer(content, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
    else:
        words = content[offset:].decode("latin-1").split()
        try:
            values = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        except ValueError as error:
            raise LimitError(f"{path.name}: {error}") from error
        if len(values) < count * points:
            raise LimitError(f"{path.name}: {len(values)} values, {count * points} expected")
        data = np.array(values[:count * points]).reshape(points, count)
    return _finish(names, np.array(data), path.name)


# Worst stress

def stresses(device, record):
    """Each quantity of one device as a function of time."""
    if device.kind == "npn13G2":
        collector, base, emitter = (record.voltage(node) for node in device.nodes)
        return {"vce": collector - emitter, "vbc": base - collector}
    drain, gate, source, bulk = (record.voltage(node) for node in device.nodes)
    return {"vds": np.abs(drain - source), "vgs": np.abs(gate - source), "vgd": np.abs(gate - drain),
            "vdb": np.abs(drain - bulk)}


def worst(device_list, record, start=None):
    """The worst value of every quantity of every device kind, with its device and time."""
    if not device_list:
        raise LimitError("no npn13G2 or sg13_lv device to check")
    selected = np.ones(record.time.shape, dtype=bool) if start is None else record.time >= start
    if not np.any(selected):
        raise LimitError(f"the record ends before {start:g} s")
    times = record.time[selected]
    result = {}
    for device in device_list:
        for quantity, series in stresses(device, record).items():
            series = series[selected]
            index = int(np.argmax(series))
            key = (device.kind, quantity)
            if key not in result or series[index] > result[key].value:
                result[key] = Worst(device.kind, quantity, float(series[index]), device.name, float(times[index]))
    return result


def violations(results, margin=0.0):
    """The worst values that come within margin of their limit or pass it."""
    return [item for item in results.values() if item.value > item.limit - margin]


def range_warnings(log):
    """ngspice's range-check lines of a log (VBIC's checks, and PSP's where they are compiled in)."""
    return [line.strip() for line in log.splitlines() if "has exceeded" in line]
