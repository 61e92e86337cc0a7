import os
import re
import subprocess
from pathlib import Path

from brisktank.waves import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = "vco"
LEVELS = ("vco", "vco_macro")  # levels above the blocks, inlined by flat_top
PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "ibias": "ibias", "vctrl": "vctrl",
         "b2": "b2", "b1": "b1", "b0": "b0", "outp": "outp", "outn": "outn"}
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|ic on non-existent node|could not find", re.I | re.M)


REFERENCE_GUESS = 0.4  # V, the reference diode's Vgs at 45 to 55 uA
CASCODE_GUESS = 0.75  # V, the cascode bias
VBIAS_SHARE = 0.68  # section B's divider
MIRROR = 68  # tail current over ibias
OUTSIDE = 1.0  # V beyond either rail that no node of this circuit reaches at its operating point
ANALYSES = re.compile(r"^\s*(op|ac|noise|dc|tran)\b", re.I | re.M)
START_BEGINS, START_ENDS = "start point begins", "start point ends"


class SimulationError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set: run this bench through signoff")
    return value


def corner():
    return {"name": setting("corner"), "vdd": float(setting("vdd")), "temp": float(setting("temp")),
            "ibias": float(setting("ibias"))}


def folder():
    path = Path(setting("dir"))
    if not path.is_dir():
        raise SimulationError(f"{path} is not a folder")
    return path


def work_folder(argv):
    """The folder named on the command line, made if need be, or signoff's run folder."""
    if len(argv) > 1:
        path = Path(argv[1])
        path.mkdir(parents=True, exist_ok=True)
        return path
    return folder()


def _read(path):
    """A netlist's text with its continuation lines joined."""
    try:
        return Path(path).read_text().replace("\n+", " ")
    except OSError as error:
        raise SimulationError(f"cannot read {path} ({error})") from None


def _netlist():
    return _read(setting("netlist"))


def _level(cell):
    """Ports and instance lines of one netlist level in ip/, comments dropped."""
    path = ROOT / "ip" / f"{cell}.sp"
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", _read(path))
    if not body:
        raise SimulationError(f"{path} has no .subckt {cell}")
    lines = [re.sub(r"\s\$.*", "", line).split() for line in body[2].split("\n")]
    return body[1].split(), [words for words in lines if words and not words[0].startswith("*")]


def _inline(cell, nodes, depth=0):
    """Instance lines of a level with its ports on the given nodes, the levels below it inlined in turn.

    Nets inside a level keep their names, so an inner net of a lower level must not meet a net of the levels above.
    """
    if depth > len(LEVELS):
        raise SimulationError(f"{cell} nests too deep")
    ports, lines = _level(cell)
    if len(ports) != len(nodes):
        raise SimulationError(f"{cell} has {len(ports)} ports, its instance {len(nodes)} nodes")
    mapping = dict(zip(ports, nodes))
    taken = {mapping.get(pin, pin) for words in lines for pin in _pins(words)}
    found = []
    for words in lines:
        pins, model = [mapping.get(pin, pin) for pin in _pins(words)], _model(words)
        if model.lower() not in LEVELS:
            found.append(" ".join([words[0], *pins, model, *[word for word in words[1:] if "=" in word]]))
            continue
        inner = _inline(model.lower(), pins, depth + 1)
        own = {net for line in inner for net in _pins(line.split())} - set(pins)
        if own & taken:
            raise SimulationError(f"{model} holds a net {sorted(own & taken)[0]} that is also a net of {cell}")
        taken |= own
        found += inner
    return found


def _pins(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def _model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def flat_top():
    """The top cell with its levels inlined and its ports on bench nodes, so that every block is placed at the top.

    The blocks keep their instance names, so that xbias.gate names the same net in the schematic and in this form.
    """
    ports, _ = _level(TOP_CELL)
    if ports != list(PORTS):
        raise SimulationError(f"{TOP_CELL} ports are {ports}, the benches expect {list(PORTS)}")
    lines = _inline(TOP_CELL, list(PORTS.values()))
    names = [line.split()[0].lower() for line in lines]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SimulationError(f"the inlined levels hold the instance name {twice[0]} more than once")
    return "\n".join(lines)


# INNER NETS OF THE BLOCKS
# A block is simulated as its schematic or as its flat extraction, in which x1/n becomes x1_n and devices are
# renumbered, so a bench asks which form is in use and names no device of a block.
def inner_net(text, net, instance="xcore", cell="vco_core"):
    """The top-level name of net (xtank.gbp) inside cell, for a netlist text that holds cell in either form."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise SimulationError(f"the netlist has no .subckt {cell}")
    parts = net.lower().split(".")
    lines = [line.split() for line in body[1].lower().split("\n")]
    instances = {words[0] for words in lines if words and words[0].startswith("x")}
    if len(parts) > 1 and parts[0] in instances:
        return ".".join([instance.lower(), *parts])
    flat = "_".join(parts)
    words = {word for line in lines if line and not line[0].startswith("*") for word in line[1:]}
    if flat in words:
        return f"{instance.lower()}.{flat}"
    raise SimulationError(f"{cell} holds neither an instance {parts[0]} nor a net {flat}")


def placed(cell):
    """The instance name and nodes of the one instance of cell in the inlined top."""
    found = [words for words in map(str.split, flat_top().split("\n")) if _model(words).lower() == cell]
    if len(found) != 1:
        raise SimulationError(f"the top holds {len(found)} instances of {cell}, the benches expect one")
    return found[0][0], _pins(found[0])


def block_net(cell, net):
    """The bench's name of a port or inner net of a block, in the netlist that signoff gave this run."""
    text = _netlist()
    name, nodes = placed(cell)
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b([^\n]*)", text)
    ports = [word.lower() for word in header[1].split() if "=" not in word] if header else []
    if net.lower() in ports:
        if len(ports) != len(nodes):
            raise SimulationError(f"{cell} has {len(ports)} ports, its instance {len(nodes)} nodes")
        return nodes[ports.index(net.lower())].lower()
    return inner_net(text, net, name, cell)


def instance(cell, name):
    """The words of one device line of a block's schematic, for a replica of its model and sizes.

    The run's netlist comes first, because signoff copies the cells as the run starts and ip/ can change under a run.
    A block that the run holds extracted has renumbered devices, so its device is read from ip/.
    """
    pattern = rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends"
    for read in (_netlist, lambda: _read(ROOT / "ip" / f"{cell}.sp")):
        body = re.search(pattern, read())
        for line in body[1].split("\n") if body else []:
            words = re.sub(r"\s\$.*", "", line).split()
            if words and words[0].lower() == name.lower():
                return words
    raise SimulationError(f"{cell} has no instance {name} in the run's netlist or ip/{cell}.sp")


def tail_current():
    """The probe of the tail current, in the inductor between the tail filter and the pair's common node."""
    name, _ = placed("ind_tail")
    return f"i(l.{name.lower()}.lt)"


def _cells(text):
    cells = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[ \t]*([^\n]*)\n(.*?)^\.ends", text.lower()):
        lines = [line.split() for line in body.split("\n") if line.strip() and not line.lstrip().startswith("*")]
        cells[name] = (ports.split(), [[word for word in words if "=" not in word] for words in lines])
    return cells


def bank_plates(text, instance="xcore", nodes=None):
    """Every bank plate inside vco_core with the bit that drives its switch gate, as top-level names.

    A plate is the drain or source of a thin-oxide NMOS whose gate is one of the bit ports and whose
    other end is not vss, which holds for the schematic's units and for the extracted, renumbered fingers.
    """
    cells = _cells(text)
    if "vco_core" not in cells:
        raise SimulationError("the netlist has no .subckt vco_core")
    ports = cells["vco_core"][0]
    nodes = [node.lower() for node in (nodes or ports)]
    if len(nodes) != len(ports):
        raise SimulationError(f"vco_core has {len(ports)} ports, the instance {len(nodes)} nodes")
    top = dict(zip(ports, nodes))
    bits, vss = {top[bit] for bit in ("b0", "b1", "b2") if bit in top}, top.get("vss")
    found = set()

    def walk(cell, prefix, nets, depth):
        if depth > 8:
            raise SimulationError(f"{cell} nests too deep")
        for words in cells[cell][1]:
            model, pins = words[-1], [nets.get(pin, f"{prefix}.{pin}") for pin in words[1:-1]]
            if model in cells:
                walk(model, f"{prefix}.{words[0]}", dict(zip(cells[model][0], pins)), depth + 1)
            elif model == "sg13_lv_nmos" and len(pins) == 4 and pins[1] in bits:
                found.update((plate, pins[1]) for plate in (pins[0], pins[2]) if plate != vss)

    walk("vco_core", instance.lower(), top, 0)
    if not found:
        raise SimulationError("vco_core holds no bank switch on b0, b1 or b2")
    return sorted(found)


def core_plates():
    """The bank plates of vco_core, with their bits, in the netlist that signoff gave this run."""
    name, nodes = placed("vco_core")
    return bank_plates(_netlist(), name, nodes)


# BENCH SOURCES
# Every bench drives the pins through real source impedances with real edges.
def sources(vdd, ibias, code, vctrl, en_at=None, vctrl_ohms=10e3):
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    if en_at is None:
        enable = f"ven en_drive 0 {vdd}"
    else:
        enable = f"ven en_drive 0 pwl(0 0 {en_at:.6g} 0 {en_at + 100e-12:.6g} {vdd})"
    lines = [f"vsupply vdd 0 {vdd}", enable, "ren en_drive en 1k"]
    for name, bit in zip(("b2", "b1", "b0"), bits):
        lines += [f"v{name} {name}_drive 0 {bit * vdd}", f"r{name} {name}_drive {name} 1k"]
    lines += [f"vtune vctrl_drive 0 {vctrl}", f"rtune vctrl_drive vctrl {vctrl_ohms:.6g}", "ctune vctrl 0 10p",
              f"ireference vdd ibias {ibias:.6g}", "rreference vdd ibias 1meg",
              "cloadp outp 0 30f", "cloadn outn 0 30f", nodesets(vdd)]
    return "\n".join(lines)


# The tail's gate filter, the cascode's gate filter and section B's gate feeds carry no DC current, and the kit's
# poly resistors then admit an operating point at any huge voltage on them. A guess near the right voltage keeps
# the solver off it.
def nodesets(vdd):
    guesses = [("vco_bias", "gate", REFERENCE_GUESS), ("vco_bias", "casgate", CASCODE_GUESS),
               *[("vco_core", f"xtank.{net}", VBIAS_SHARE * vdd) for net in ("gbp", "gbn")]]
    return f".nodeset v(ibias)={REFERENCE_GUESS} " + " ".join(
        f"v({block_net(cell, net)})={volts:.4g}" for cell, net, volts in guesses)


# START POINT
# A run whose operating point went astray crawls for half an hour, so the point is checked as ngspice prints it and
# the run is stopped there. A transient prints its initial solution; any other run gets an op printed in full first.
def start_point_lines(body):
    """The deck's body with an op printed in full before its first analysis, unless that analysis is a transient."""
    first = ANALYSES.search(body)
    if not first or first[1].lower() == "tran":
        return body
    lines = ["op", f"echo {START_BEGINS}", "print all", f"echo {START_ENDS}"]
    return body[:first.start()] + "\n".join(lines) + "\n" + body[first.start():]


class StartPoint:
    """Reads ngspice's output line by line and collects the node voltages of the run's start point."""

    def __init__(self):
        self.state, self.values, self.done = "before", {}, False

    def feed(self, line):
        text = line.strip()
        if self.done:
            return
        if self.state == "before":
            if text == "Initial Transient Solution":
                self.state = "table"
            elif text == START_BEGINS:
                self.state = "printed"
            return
        if self.state == "table":
            if text.startswith(("Node", "----", "Initial", "-----")) or (not text and not self.values):
                return
            if not text:
                self.done = True
                return
            words = text.split()
            if len(words) != 2:
                raise SimulationError(f"unparsed line in the initial solution: {text!r}")
            self._add(*words)
            return
        if text == START_ENDS:
            self.done = True
            return
        if not text:
            return
        name, equals, value = text.partition("=")
        if not equals:
            raise SimulationError(f"unparsed line in the printed operating point: {text!r}")
        self._add(name.strip(), value.strip())

    def _add(self, name, value):
        if "#" in name:
            return
        try:
            self.values[name] = float(value)
        except ValueError:
            raise SimulationError(f"node {name} has the value {value!r} at the start point") from None


def outside_supply(values, vdd, margin=OUTSIDE):
    """Nodes whose start lies more than margin beyond 0 V or vdd, farthest first."""
    found = [(name, value) for name, value in values.items()
             if not (-margin <= value <= vdd + margin)]
    return sorted(found, key=lambda item: -abs(item[1]))


def expects_start(body):
    """Whether ngspice will print a start point for this deck: a transient without uic, or an inserted op."""
    first = ANALYSES.search(body)
    if not first:
        return False
    if first[1].lower() != "tran":
        return True
    line = body[first.start():].split("\n", 1)[0]
    return not re.search(r"\buic\b", line, re.I)


def run(name, body):
    """Run one deck in the bench's folder with the corner's header and the cells' netlist; return its log.

    The run is stopped as soon as a node of its start point lies far outside the supply range, naming the node.
    """
    where = folder()
    vdd = float(setting("vdd"))
    body = start_point_lines(body)
    deck = where / f"{name}.sp"
    deck.write_text("\n".join([f"* brisktank {name}", f".include {setting('header')}",
                               f".include {setting('netlist')}", body, ".end", ""]))
    start, lines, stray = StartPoint(), [], None

    # ngspice's output is line-buffered, so the start point is read as it is printed and not when the run ends
    errors = where / f"{name}.stderr"
    with open(errors, "w") as stderr, subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=where, stdout=subprocess.PIPE, stderr=stderr,
            text=True, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"}) as process:
        for line in process.stdout:
            lines.append(line)
            if start.done or stray:
                continue
            try:
                start.feed(line)
            except SimulationError as error:
                stray = str(error)
            if start.done and outside_supply(start.values, vdd):
                node, value = outside_supply(start.values, vdd)[0]
                stray = f"node {node} starts at {value:.4g} V, outside 0 to {vdd:.4g} V by more than {OUTSIDE:g} V"
            if stray:
                process.kill()
        code = process.wait()
    log = "".join(lines) + errors.read_text()
    errors.unlink()
    (where / f"{name}.log").write_text(log)
    if stray:
        raise SimulationError(f"{name}: {stray}; see {where / name}.log")
    if code != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else f'exit {code}'}); see {where / name}.log")
    if expects_start(body) and not start.done:
        raise SimulationError(f"{name}: ngspice printed no start point to check; see {where / name}.log")
    return log


def table(name):
    return read_table(folder() / f"{name}.txt")


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"the log has no line '{name} = number'")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
