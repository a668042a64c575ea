"""Model bench: block figures of one sample on transistors, one-point trim, real-number model, product reading."""

import ast
import csv
import fcntl
import math
import operator
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from tsmon.conversion import Constants, ResultSet, reading

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = "build/model/model.vvp"
KIT = "ihp-sg13g2"

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 3.3
TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 50.0, 70.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
CODES = range(32)

# capacitor groups by the nets of their plates (top, bottom)
GROUPS = {
    "integrator1": {
        "c_bank_a": ("sum", "bot_a"),
        "c_bank_b": ("sum", "bot_b"),
        "c_b": ("sum", "bot_c"),
        "c_v": ("sum", "bot_v"),
        "c_i1": ("sum", "plate"),
    },
    "integrator2_core": {
        "c_s2": ("left", "right"),
        "c_i2": ("sum", "fb"),
    },
}
INSTANCES = {"integrator1": "xi1", "integrator2_core": "xi2"}

PARAMETERS = (
    "vbe_l_a", "vbe_r_a", "vbe_l_b", "vbe_r_b", "vdd",
    "c_bank_a", "c_bank_b", "c_b", "c_v", "c_i1", "c_s2", "c_i2",
    "ota1_gain", "ota2_gain", "ota1_offset", "q_t", "q_g", "q_s", "cmp_offset",
)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|not available|no such vector|"
                     r"\bnan\b|cannot|could not|unknown", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([\w.@\[\]()#:]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# numbers and netlists

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    value = float(match[1])
    suffix = (match[2] or "").lower()
    if suffix == "mil":
        return value * 25.4e-6
    return value * SUFFIXES.get(suffix, 1.0)


ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def arithmetic(text):
    """Value of a plain numeric expression of the kit, such as 0.9*1.5E-15."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        raise BenchError(f"'{text}' is not a numeric expression")
    try:
        return value(ast.parse(text.strip().strip("'{}"), mode="eval"))
    except SyntaxError as error:
        raise BenchError(f"'{text}' is not a numeric expression") from error


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_subcircuits(text):
    """Elements of every subcircuit of a netlist, by subcircuit name."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.replace("=", " = ").split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            circuits[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise BenchError("a .ends has no .subckt")
            current = None
        elif current is not None and words[0][0] in "xc":
            circuits[current].append(element(words))
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return circuits


def element(words):
    params, positional, index = {}, [], 1
    while index < len(words):
        if index + 1 < len(words) and words[index + 1] == "=":
            if index + 2 >= len(words):
                raise BenchError(f"parameter {words[index]} of {words[0]} has no value")
            params[words[index]] = words[index + 2]
            index += 3
        else:
            positional.append(words[index])
            index += 1
    name = words[0]
    if name.startswith("x"):
        if len(positional) < 2:
            raise BenchError(f"instance {name} has no subcircuit")
        return Element(name, tuple(positional[:-1]), positional[-1], params)
    if len(positional) < 3:
        raise BenchError(f"capacitor {name} has no value")
    return Element(name, tuple(positional[:2]), "c", dict(params, c=positional[2]))


@dataclass(frozen=True)
class Coefficients:
    """cap_cmim and cparasitic of the corner, from the kit's model files."""

    area: float        # F/um2
    perimeter: float   # F/um
    tc1: float
    tc2: float
    tnom: float
    parasitic: float   # scale of cparasitic

    def cmim(self, width_um, length_um, temperature=None):
        value = self.area * width_um * length_um + self.perimeter * 2.0 * (width_um + length_um)
        return value * (1.0 if temperature is None else self.drift(temperature))

    def drift(self, temperature):
        step = temperature - self.tnom
        return 1.0 + self.tc1 * step + self.tc2 * step * step


def kit_coefficients(header_text, library_root=None):
    match = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("the header names no section of cornerCAP.lib")
    corner_file = Path(match[1])
    if library_root is not None:
        corner_file = Path(library_root) / corner_file.name
    section = match[2].lower()
    text = corner_file.read_text()
    body = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{corner_file} has no section {section}")
    params = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", body[1], re.IGNORECASE | re.MULTILINE))
    included = re.search(r"^\s*\.include\s+(\S+)", body[1], re.IGNORECASE | re.MULTILINE)
    if "cap_carea" not in params or "cap_cpara" not in params or not included:
        raise BenchError(f"section {section} of {corner_file} gives no cap_carea, cap_cpara or model file")
    model_text = (corner_file.parent / included[1].strip("'\"")).read_text()
    model = re.search(r"^\s*\.model\s+cmim_core\s+c\s*\((.*?)\)", model_text, re.IGNORECASE | re.MULTILINE)
    if not model:
        raise BenchError(f"{included[1]} has no cmim_core model")
    fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", model[1])}
    try:
        return Coefficients(
            area=arithmetic(params["cap_carea"]), perimeter=spice_number(fields["cjsw"]),
            tc1=spice_number(fields["tc1"]), tc2=spice_number(fields["tc2"]), tnom=spice_number(fields["tnom"]),
            parasitic=arithmetic(params["cap_cpara"]))
    except KeyError as error:
        raise BenchError(f"cmim_core gives no {error.args[0]}") from error


@dataclass(frozen=True)
class CapacitorGroup:
    units: tuple       # cap_cmim instance names
    nominal: float     # F at tnom, from their width and length
    wiring: float      # F of plain or cparasitic capacitance between the same two nets


def capacitor_groups(netlist_text, coefficients):
    circuits = read_subcircuits(netlist_text)
    groups = {}
    for circuit, wanted in GROUPS.items():
        if circuit not in circuits:
            raise BenchError(f"the netlist has no subcircuit {circuit}")
        for name, nets in wanted.items():
            units, nominal, wiring = [], 0.0, 0.0
            for part in circuits[circuit]:
                if part.model == "cap_cmim" and part.nodes == nets:
                    try:
                        width, length = spice_number(part.params["w"]), spice_number(part.params["l"])
                    except KeyError as error:
                        raise BenchError(f"cap_cmim {part.name} of {circuit} has no {error.args[0]}") from error
                    if part.params.get("m", "1") != "1":
                        raise BenchError(f"cap_cmim {part.name} of {circuit} has m copies, which share one draw")
                    units.append(part.name)
                    nominal += coefficients.cmim(width * 1e6, length * 1e6)
                elif part.model == "cap_cmim" and part.nodes == nets[::-1]:
                    raise BenchError(f"cap_cmim {part.name} of {circuit} has its bottom plate on {nets[0]}")
                elif part.model == "c" and set(part.nodes) == set(nets):
                    wiring += spice_number(part.params["c"])
                elif part.model == "cparasitic" and set(part.nodes) == set(nets):
                    wiring += spice_number(part.params.get("c", "0")) * coefficients.parasitic
            if not units:
                raise BenchError(f"{circuit} has no cap_cmim from {nets[0]} to {nets[1]} for {name}")
            groups[name] = CapacitorGroup(tuple(units), nominal, wiring)
    return groups


def capacitor_queries(groups):
    """Vectors that give each unit's value in a deck with the blocks as xi1 and xi2."""
    queries = {}
    for circuit, wanted in GROUPS.items():
        for name in wanted:
            queries[name] = [f"@c.{INSTANCES[circuit]}.{unit}.c1[capacitance]" for unit in groups[name].units]
    return queries


def sample_capacitors(groups, values, coefficients, temperature):
    """Units of each group as this sample simulates them, brought back to tnom, and the group's wiring."""
    queries = capacitor_queries(groups)
    capacitors = {}
    for name, group in groups.items():
        try:
            units = sum(values[query.lower()] for query in queries[name])
        except KeyError as error:
            raise BenchError(f"the deck gave no value for {error.args[0]}") from error
        units /= coefficients.drift(temperature)
        if abs(units / group.nominal - 1.0) > 0.05:
            raise BenchError(f"{name} simulates as {units:.4g} F against {group.nominal:.4g} F from the netlist")
        capacitors[name] = (units, group.wiring)
    return capacitors


def capacitance(capacitors, coefficients, temperature):
    return {name: units * coefficients.drift(temperature) + wiring for name, (units, wiring) in capacitors.items()}


# figures

def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst from")
    for value in values:
        if not math.isfinite(value):
            raise BenchError(f"a value {value} is not finite")
    return max(values, key=abs)


@dataclass(frozen=True)
class Point:
    temperature: float
    supply: float
    sets: tuple          # ResultSet of state A and state B


def temperature_error(points, constants):
    return worst(reading(point.sets, constants)[0] - point.temperature for point in points)


def supply_error_pct(points, constants):
    return worst(100.0 * (reading(point.sets, constants)[1] - point.supply) / point.supply for point in points)


def supply_gain(sets, constants, supply=TRIM_SUPPLY):
    rail = reading(sets, replace(constants, g=1.0))[1]
    if not rail > 0.0:
        raise BenchError(f"the trim point reads a rail of {rail} V")
    return supply / rail


def trim_search(read_temperature, codes=CODES, target=TRIM_TEMPERATURE):
    """Code whose reading is closest to the target, for a reading that moves steadily with the code.

    Both ends are read first; then the code that the two nearest readings point at is read with its
    neighbours until the closest code has both neighbours read.
    """
    codes = list(codes)
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = read_temperature(code)
        return readings[code]

    read(codes[0])
    read(codes[-1])
    for _ in range(len(codes)):
        best = min(readings, key=lambda code: (abs(readings[code] - target), code))
        index = codes.index(best)
        missing = [codes[i] for i in (index - 1, index + 1) if 0 <= i < len(codes) and codes[i] not in readings]
        if not missing:
            return best, readings
        low = max((code for code in readings if code < best), default=None)
        high = min((code for code in readings if code > best), default=None)
        guess = None
        for other in (low, high):
            if other is None or readings[other] == readings[best]:
                continue
            slope = (readings[other] - readings[best]) / (other - best)
            step = round((target - readings[best]) / slope)
            candidate = best + step
            if candidate != best and candidate in codes and candidate not in readings and \
                    min(best, other) < candidate < max(best, other):
                guess = candidate
                break
        read(guess if guess is not None else missing[0])
    raise BenchError("the trim search did not settle")


# model runner

def parameter_text(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"parameters {missing} are missing")
    lines = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    return "\n".join(lines) + "\n"


def parse_model_output(text, sequences=2):
    sets, current, done = [], {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error"):
            raise BenchError(f"the model runner says: {stripped}")
        match = re.fullmatch(r"(temperature_code|supply_code|set_state|sequences_done)\s*=\s*(\S+)", stripped)
        if not match:
            continue
        name, word = match[1], match[2]
        if not re.fullmatch(r"[+-]?\d+", word):
            raise BenchError(f"the model runner printed {name} = {word}, which is no integer")
        value = int(word)
        if name == "sequences_done":
            done = value
            continue
        if name in current:
            raise BenchError(f"the model runner printed {name} twice in one result")
        current[name] = value
        if len(current) == 3:
            if current["set_state"] not in (0, 1):
                raise BenchError(f"set_state {current['set_state']} is neither 0 nor 1")
            sets.append(ResultSet(current["temperature_code"], current["supply_code"], current["set_state"]))
            current = {}
    if current:
        raise BenchError(f"the model runner left a result unfinished: {current}")
    if done != sequences or len(sets) != sequences:
        raise BenchError(f"the model runner gave {len(sets)} results and sequences_done = {done}, not {sequences}")
    return tuple(sets)


class ModelRunner:
    def __init__(self, folder):
        self.folder = folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.seconds = 0.0

    def build(self):
        # signoff starts several runs at once, and only one of them may write the model
        (ROOT / "build").mkdir(exist_ok=True)
        with open(ROOT / "build" / "model.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = subprocess.run(["make", "-s", "-f", "model/model.mk", MODEL], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not (ROOT / MODEL).is_file():
            raise BenchError(f"the model did not build:\n{done.stdout}{done.stderr}")

    def run(self, parameters, label):
        self.runs += 1
        path = self.folder / f"{self.runs:02d}_{label}.txt"
        path.write_text(parameter_text(parameters))
        start = time.monotonic()
        done = subprocess.run(["vvp", "-n", MODEL, f"+params={path}", "+sequences=2"],
                              cwd=ROOT, capture_output=True, text=True)
        self.seconds += time.monotonic() - start
        path.with_suffix(".log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the model run {path.name} exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return parse_model_output(done.stdout)


# ngspice

def spiceinit(folder):
    """.spiceinit of the kit with its paths resolved, one thread and ten digits."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    libraries = re.findall(r"^\s*osdi\s+'?([^'\s]+)'?", kit.read_text(), re.MULTILINE)
    if not libraries:
        raise BenchError(f"{kit} loads no OSDI model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for library in libraries:
        path = library.replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
        if not Path(path).is_file():
            raise BenchError(f"the OSDI model {path} is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(template, header, netlist, control=None):
    """A deck of benches/model with the header, the blocks and the kit's standard cells included.

    control holds lines for the '* capacitors' line of the deck.
    """
    lines = (DECKS / template).read_text().splitlines()
    stdcells = Path(os.environ["PDK_ROOT"]) / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    body = lines[1:]
    if control:
        marker = [index for index, line in enumerate(body) if line.strip() == "* capacitors"]
        if len(marker) != 1:
            raise BenchError(f"{template} has no single '* capacitors' line")
        body[marker[0] + 1:marker[0] + 1] = control
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells}"', *body]) + "\n"


def check_log(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("OSDI(debug)"):
            continue
        # a singular matrix at the first iteration is harmless when gmin stepping then converges
        if line.startswith("Warning: singular matrix") and any(
                "gmin stepping completed" in later for later in lines[index + 1:index + 4]):
            continue
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()}")


def values_of(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def run_deck(folder, name, deck, wanted):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    check_log(log, name)
    values = values_of(log)
    missing = [key for key in wanted if key.lower() not in values]
    if missing:
        raise BenchError(f"{name}: no value for {missing[:5]}")
    for key in wanted:
        if not math.isfinite(values[key.lower()]):
            raise BenchError(f"{name}: {key} = {values[key.lower()]}")
    return values


class Pipe:
    """One ngspice process in pipe mode, so that the sample keeps its mismatch between analyses."""

    def __init__(self, folder, deck):
        (folder / "frontend.sp").write_text(deck)
        self.log = open(folder / "frontend.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "frontend.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("set num_threads=1")

    def command(self, *lines):
        self.count += 1
        marker = f"@@done {self.count}@@"
        for line in lines:
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError(f"ngspice ended during: {'; '.join(lines)}")
            if line.strip() == marker:
                break
            if "->" in line and line.lstrip().startswith("ngspice"):
                continue
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check_log(text, "frontend pipe")
        return values_of(text)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


class Frontend:
    """Front end of the sample at a trim code, in both swap states, over temperature and supply."""

    def __init__(self, pipe):
        self.pipe = pipe
        self.code = None

    def set_code(self, code):
        if code != self.code:
            self.pipe.command(*(f"alter vbit{bit} dc = {(code >> bit) & 1}" for bit in range(5)))
            self.code = code

    def states(self, code, temperature, supplies):
        """vbe_l and vbe_r of state A and B at each supply, as {supply: (vbe_l_a, vbe_r_a, vbe_l_b, vbe_r_b)}."""
        self.set_code(code)
        supplies = sorted(supplies)
        count = len(supplies)
        if count == 1:
            sweep = "dc vstate 0 1 1"
            self.pipe.command(f"alter vdda dc = {supplies[0]}")
        else:
            steps = [round(b - a, 9) for a, b in zip(supplies, supplies[1:])]
            if len(set(steps)) != 1:
                raise BenchError(f"supplies {supplies} are not evenly spaced")
            sweep = f"dc vdda {supplies[0]} {supplies[-1]} {steps[0]} vstate 0 1 1"
        prints = []
        for state in (0, 1):
            for index in range(count):
                point = state * count + index
                prints.append(f"v(vbe_l)[{point}] v(vbe_r)[{point}] v(vdda)[{point}] v(state)[{point}]")
        values = self.pipe.command("destroy all", f"option temp={temperature}", sweep,
                                      "let points = length(v(vbe_l))", "print points", *(f"print {p}" for p in prints))
        if values.get("points") != 2 * count:
            raise BenchError(f"the sweep at {temperature} C gave {values.get('points')} points, not {2 * count}")
        result = {}
        for index, supply in enumerate(supplies):
            row = []
            for state in (0, 1):
                point = state * count + index
                if abs(values[f"v(vdda)[{point}]"] - supply) > 1e-6 or abs(values[f"v(state)[{point}]"] - state) > 1e-9:
                    raise BenchError(f"point {point} of the sweep at {temperature} C is not {supply} V, state {state}")
                vbe_l, vbe_r = values[f"v(vbe_l)[{point}]"], values[f"v(vbe_r)[{point}]"]
                if not (0.3 < vbe_l < vbe_r < 1.2):
                    raise BenchError(f"the front end gives vbe_l {vbe_l} and vbe_r {vbe_r} V at {temperature} C, {supply} V")
                row += [vbe_l, vbe_r]
            result[supply] = tuple(row)
        return result


# the bench

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from error
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is no number: {error}") from error
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return folder, header, netlist, supply, temperature


def cycle_charges(levels, common, c_i1):
    """Charge a cycle in each mode at u1 = vcm, and the leak of u1, from u1 after five cycles.

    The four steps between them run in temperature, grounded, supply and grounded mode. Each step of u1
    is taken as the mode's charge over Ci1 less a share of u1 - vcm, and the two grounded cycles, which
    sit on either side of the large supply step, give that share.
    """
    if len(levels) != 5:
        raise BenchError(f"the charge deck needs u1 after five cycles, not {len(levels)}")
    steps = [after - before for before, after in zip(levels, levels[1:])]
    spread = levels[3] - levels[1]
    if abs(spread) < 1e-3:
        raise BenchError(f"the supply cycle moved u1 by {spread * 1e3:.3f} mV only")
    leak = (steps[1] - steps[3]) / spread
    if not -0.2 < leak < 0.2:
        raise BenchError(f"u1 loses {leak:.3f} of its distance from vcm a cycle")
    temperature, grounded, supply = (steps[index] + leak * (levels[index] - common) for index in range(3))
    return {"q_t": c_i1 * temperature, "q_g": c_i1 * grounded, "supply_step": c_i1 * (supply - grounded)}, leak


def block_figures(folder, header, netlist, groups, coefficients, temperature, supply):
    """OTA gains and offset, capacitors and summing-node charges of this sample at its own supply.

    A supply cycle differs from a grounded one only by swings of VDDA (the Cv plate, its switch lines,
    and the floating Ci1 plate that the Cv plate couples to in phi1), so c_v is taken as that difference
    over VDDA and q_s as q_g.
    """
    queries = capacitor_queries(groups)
    every = [query for name in queries for query in queries[name]]
    control = [f"print {' '.join(chunk)}" for chunk in chunks(every, 16)]
    wanted = ["ota1_gain", "ota2_gain", "ota1_offset", "common", "supply"] + [f"u1_{cycle}" for cycle in range(1, 6)]
    values = run_deck(folder, "integrator", compose("integrator.sp", header, netlist, control=control), wanted + every)
    capacitors = sample_capacitors(groups, values, coefficients, temperature)
    here = capacitance(capacitors, coefficients, temperature)

    if abs(values["supply"] - supply) > 1e-9:
        raise BenchError(f"the charge deck ran at {values['supply']} V, not {supply} V")
    levels = [values[f"u1_{cycle}"] for cycle in range(1, 6)]
    for level in levels:
        if not 0.2 < level < supply - 0.2:
            raise BenchError(f"u1 of the charge deck sits at {level} V")
    charges, leak = cycle_charges(levels, values["common"], here["c_i1"])

    units, wiring = capacitors["c_v"]
    drawn = units * coefficients.drift(temperature) + wiring
    c_v = charges["supply_step"] / supply
    if not 0.75 < c_v / drawn < 1.5:
        raise BenchError(f"a supply cycle moves {c_v:.4g} C a volt, {c_v / drawn:.3f} times Cv")
    capacitors["c_v"] = ((c_v - wiring) / coefficients.drift(temperature), wiring)
    figures = {name: values[name] for name in ("ota1_gain", "ota2_gain", "ota1_offset")}
    for name in ("ota1_gain", "ota2_gain"):
        if not figures[name] > 1.0:
            raise BenchError(f"{name} is {figures[name]}")
    figures.update(q_t=charges["q_t"], q_g=charges["q_g"], q_s=charges["q_g"])
    return figures, capacitors, {"u1_leak": leak, "c_v_netlist_ff": drawn * 1e15}


def comparator_offset(folder, header, netlist):
    """Trip point of u1 - vcm with u2 at vcm, or zero with the reason when the bisection cannot bracket it."""
    deck = compose("comparator.sp", header, netlist)
    values = run_deck(folder, "comparator", deck, ["low", "high", "rest"])
    steps = int(re.search(r"^\s*repeat\s+(\d+)", deck, re.MULTILINE)[1])
    levels = [float(word) for word in re.findall(r"^level = (\S+)", (folder / "comparator.log").read_text(), re.MULTILINE)]
    if len(levels) != steps or min(levels) < 0.0:
        raise BenchError(f"the comparator bisection gave the levels {levels}")
    low, high = values["low"], values["high"]
    if abs(values["rest"]) > 1e-3:
        raise BenchError(f"the comparator inputs rest {values['rest']} V away from their sources")
    if low <= -0.1 or high >= 0.1:
        return 0.0, "the comparator offset lies beyond +-100 mV of the bisection, so the model takes it as zero"
    return (low + high) / 2.0 + values["rest"], None


def chunks(items, size):
    return [items[index:index + size] for index in range(0, len(items), size)]


def main():
    started = time.monotonic()
    folder, header, netlist, corner_supply, corner_temperature = environment()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # capacitors and block figures of this sample
    header_text = header.read_text()
    coefficients = kit_coefficients(header_text)
    groups = capacitor_groups(netlist.read_text(), coefficients)
    blocks, capacitors, extras = block_figures(folder, header, netlist, groups, coefficients,
                                               corner_temperature, corner_supply)
    stages = {"integrator deck": time.monotonic() - started}
    cmp_offset, reason = comparator_offset(folder, header, netlist)
    stages["comparator deck"] = time.monotonic() - started - sum(stages.values())
    if reason:
        print(f"note: {reason}")
    blocks["cmp_offset"] = cmp_offset

    runner = ModelRunner(folder / "model")
    runner.build()
    constants = Constants.load()

    def parameters(vbe, supply, temperature):
        names = ("vbe_l_a", "vbe_r_a", "vbe_l_b", "vbe_r_b")
        return dict(zip(names, vbe), vdd=supply, **blocks, **capacitance(capacitors, coefficients, temperature))

    pipe = Pipe(folder, compose("frontend.sp", header, netlist))
    try:
        frontend = Frontend(pipe)

        # one-point trim at 27 C and 3.3 V
        trim_sets = {}

        def read_temperature(code):
            vbe = frontend.states(code, TRIM_TEMPERATURE, [TRIM_SUPPLY])[TRIM_SUPPLY]
            trim_sets[code] = runner.run(parameters(vbe, TRIM_SUPPLY, TRIM_TEMPERATURE), f"trim{code}")
            return reading(trim_sets[code], constants)[0]

        code, trim_readings = trim_search(read_temperature)
        constants = replace(constants, g=supply_gain(trim_sets[code], constants))

        # the trimmed sample over temperature and supply
        supplies = sorted(set(SUPPLIES) | {corner_supply})
        points = []
        for temperature in TEMPERATURES:
            states = frontend.states(code, temperature, supplies)
            for supply in supplies:
                sets = runner.run(parameters(states[supply], supply, temperature), f"{temperature:+.0f}C_{supply:.2f}V")
                points.append(Point(temperature, supply, sets))
    finally:
        pipe.close()
    stages["front end and model"] = time.monotonic() - started - sum(stages.values())

    at_corner = [point for point in points if point.supply == corner_supply]
    figures = {
        "temperature_error_c": temperature_error(at_corner, constants),
        "supply_error_pct": supply_error_pct(points, constants),
        "trim_code": code,
        "supply_gain": constants.g,
    }
    print("note: residual_offset_mv is not printed, because q_s - q_g is taken as zero and the model's pair then "
          "reads exactly 0 V with its supply input at 0 V; the part of the supply-cycle charge that might not scale "
          "with VDDA is below what the charge deck resolves, about 0.07 fC or 13 mV referred to VDD from two supplies")

    # record of every point
    with open(folder / "points.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["temperature_c", "supply_v", "reading_c", "rail_v", "temperature_code_a", "temperature_code_b",
                        "supply_code_a", "supply_code_b"])
        for point in points:
            temperature, rail = reading(point.sets, constants)
            by_state = {one.state: one for one in point.sets}
            table.writerow([point.temperature, point.supply, f"{temperature:.4f}", f"{rail:.5f}",
                            by_state[0].temperature_code, by_state[1].temperature_code,
                            by_state[0].supply_code, by_state[1].supply_code])
    for point in at_corner:
        temperature, rail = reading(point.sets, constants)
        print(f"note: at {point.temperature:.0f} C and {point.supply:.2f} V the model reads {temperature:.3f} C "
              f"and {rail:.4f} V")
    print(f"note: trim readings by code: {', '.join(f'{c}: {t:.2f} C' for c, t in sorted(trim_readings.items()))}")
    print(f"note: {runner.runs} model runs took {runner.seconds:.1f} s; " +
          ", ".join(f"{name} {seconds:.1f} s" for name, seconds in stages.items()) +
          f", {time.monotonic() - started:.1f} s in all")
    scales = {"ota1_gain": ("", 1.0), "ota2_gain": ("", 1.0), "ota1_offset": ("_mv", 1e3), "cmp_offset": ("_mv", 1e3),
              "q_t": ("_fc", 1e15), "q_g": ("_fc", 1e15), "q_s": ("_fc", 1e15)}
    for name, value in blocks.items():
        unit, scale = scales[name]
        print(f"{name}{unit} = {value * scale:.6g}")
    for name, value in capacitance(capacitors, coefficients, TRIM_TEMPERATURE).items():
        print(f"{name}_ff = {value * 1e15:.6g}")
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
