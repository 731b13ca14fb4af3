import ast
import hashlib
import math
import operator
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from aspen_bounce import netlist
from aspen_bounce.cells import CELLS
from aspen_bounce.config import read_packages
from aspen_bounce.netlist import (DAMPED_SUFFIX, DAMPING_FLOOR, KIT_CDL, KIT_DIODES, KIT_LEF, SOURCE_PORT,
                                  NetlistError, convert, damped, damped_block, lef_macros, parse, uses_substrate)
from aspen_bounce.studies.damping.bench import DampedBench, DampingError
from aspen_bounce.studies.ssn.bench import read_settings
from tolerance import close

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "netlist"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
PAD = "sg13g2_IOPadOut30mA"
VARIANT = PAD + DAMPED_SUFFIX
GATE_DRIVE = "sg13g2_GateLevelUpInv"
KINDS = {"iovss": "nmos", "iovdd": "pmos"}


# Flattener

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
TAPS = ("ptap1", "ntap1")
LEAVES = (*MOS, *TAPS, "dantenna_tt0", "dpantenna_group", "rppd")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<symbol>[-+*/(),]))", re.I)
BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min}


class FlattenError(ValueError):
    pass


@dataclass
class Device:
    path: str
    kind: str
    nodes: tuple
    values: dict


def evaluate(value, scope):
    """A number with an optional SPICE suffix, or a brace expression over scope."""
    braced = value.startswith("{") and value.endswith("}")
    text = value[1:-1].strip() if braced else value
    tokens = []
    position = 0
    while position < len(text):
        token = TOKEN.match(text, position)
        if not token:
            raise FlattenError(f"can't read {value!r} from {text[position:]!r}")
        position = token.end()
        if token["number"]:
            suffix = token["suffix"].lower()
            if suffix and suffix not in SUFFIXES:
                raise FlattenError(f"unknown suffix {token['suffix']!r} in {value!r}")
            tokens.append(("number", repr(float(token["number"]) * SUFFIXES.get(suffix, 1))))
        elif token["name"]:
            tokens.append(("name", token["name"].lower()))
        else:
            tokens.append(("symbol", token["symbol"]))
    if not braced and [kind for kind, _ in tokens] != ["number"]:
        raise FlattenError(f"{value!r} is neither a number nor a brace expression")
    try:
        tree = ast.parse(" ".join(word for _, word in tokens), mode="eval")
        return reduce(tree.body, scope, value)
    except (SyntaxError, ZeroDivisionError) as error:
        raise FlattenError(f"can't evaluate {value!r}: {error}") from None


def reduce(node, scope, value):
    if isinstance(node, ast.Constant) and type(node.value) is float:
        return node.value
    if isinstance(node, ast.Name) and node.id in scope:
        return scope[node.id]
    if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
        return UNARY[type(node.op)](reduce(node.operand, scope, value))
    if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
        return BINARY[type(node.op)](reduce(node.left, scope, value), reduce(node.right, scope, value))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
            and len(node.args) == 2 and not node.keywords):
        return FUNCTIONS[node.func.id](*(reduce(argument, scope, value) for argument in node.args))
    raise FlattenError(f"can't evaluate {ast.unparse(node)!r} in {value!r}")


def read_subcircuits(text):
    """{name: (ports, defaults, body cards as words)} of a SPICE text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise FlattenError(f".subckt {words[1]} opens inside {current}")
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            if words[2:] != ports + [word for word in words[2:] if "=" in word]:
                raise FlattenError(f"a port follows a parameter: {line}")
            current = words[1]
            found[current] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("+"):
            found[current][2].append(words)
        else:
            raise FlattenError(f"no reading for {line!r}")
    return found


def flatten(text, top, **values):
    """{path: Device} of every leaf device under top, with the top's parameters set to values."""
    cells = read_subcircuits(text)
    ports, defaults, _ = cells[top]
    devices = {}
    expand(cells, top, settings(defaults, values, top), {port: port for port in ports}, "", devices)
    return devices


def settings(defaults, values, name):
    unknown = set(values) - set(defaults)
    if unknown:
        raise FlattenError(f"{name} has no parameter {', '.join(sorted(unknown))}")
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(values)
    return scope


def expand(cells, name, scope, nets, prefix, devices):
    def net(local):
        return nets.setdefault(local, local if local == "0" else prefix + local)

    for words in cells[name][2]:
        path = prefix + words[0]
        kind = words[0][0].upper()
        if kind == "R" and len(words) == 4:
            devices[path] = Device(path, "R", (net(words[1]), net(words[2])), {"r": evaluate(words[3], scope)})
            continue
        if kind != "X":
            raise FlattenError(f"{path}: no reading for {' '.join(words)}")

        assigned = [word for word in words[1:] if "=" in word]
        positional = [word for word in words[1:] if "=" not in word]
        if words[1:] != positional + assigned:
            raise FlattenError(f"{path}: a node follows a parameter")
        callee = positional[-1]
        nodes = tuple(net(each) for each in positional[:-1])
        values = {key.lower(): evaluate(value, scope) for key, value in (word.split("=", 1) for word in assigned)}
        if callee in LEAVES:
            devices[path] = Device(path, callee, nodes, values)
        elif callee in cells:
            ports, defaults, _ = cells[callee]
            if len(ports) != len(nodes):
                raise FlattenError(f"{path} gives {len(nodes)} nodes to {callee}, which has {len(ports)} ports")
            expand(cells, callee, settings(defaults, values, callee), dict(zip(ports, nodes)), path + ".", devices)
        else:
            raise FlattenError(f"{path} calls {callee}, which is neither defined nor a kit device")


def multiplied(device, factor):
    """The device with factor times its m and a tap's r divided by factor."""
    values = dict(device.values)
    if "m" in values:
        values["m"] *= factor
    if device.kind in TAPS:
        values["r"] /= factor
    return values


# Netlists

def kit_files():
    return ((PDK_ROOT / KIT_CDL).read_text(), lef_macros((PDK_ROOT / KIT_LEF).read_text()),
            (PDK_ROOT / KIT_DIODES).read_text())


def kit_conversion(group=True):
    cdl, tops, diodes = kit_files()
    return convert(cdl, tops, diodes, source=f"$PDK_ROOT/{KIT_CDL}",
                   digest=hashlib.sha256(cdl.encode()).hexdigest(), group=group)


@pytest.fixture(scope="module", params=["committed", "fresh"])
def group_text(request):
    if request.param == "committed":
        return (ROOT / "netlist/sg13g2_io_group.sp").read_text()
    return kit_conversion()


def without_variant(text):
    """(the text before the damped part, the damped part)."""
    start = text.index(f"\n* {VARIANT}:")
    return text[:start], text[start:]


# Variant text

def test_variant_header_and_cards(group_text):
    cells = read_subcircuits(group_text)
    ports, defaults, body = cells[VARIANT]
    assert ports == cells[PAD][0]
    assert defaults == {"mult": "1", "rd": "0", "scale": "1"}

    resistors = [words for words in body if words[0][0].upper() == "R"]
    assert sorted(words[0] for words in resistors) == ["Rdamp_iovdd", "Rdamp_iovss"]
    assert {words[3] for words in resistors} == {f"{{max(rd,{DAMPING_FLOOR})/mult}}"}

    scaled = [words for words in body if words[-2].endswith(DAMPED_SUFFIX) or words[-2] == GATE_DRIVE]
    assert sorted(words[-2] for words in scaled) == sorted(
        [GATE_DRIVE, "sg13g2_Clamp_N15N15D" + DAMPED_SUFFIX, "sg13g2_Clamp_P15N15D" + DAMPED_SUFFIX])
    assert {words[-1] for words in scaled} == {"mult={mult*scale}"}
    others = [words for words in body if words[0][0].upper() == "X" and words not in scaled]
    assert others and all(words[-1] == "mult={mult}" or words[-1].startswith("r={") for words in others)

    for words in scaled:
        if words[-2] != GATE_DRIVE:
            copy_ports, copy_defaults, _ = cells[words[-2]]
            assert copy_ports[-1] == SOURCE_PORT and copy_defaults == {"mult": "1"}
            assert copy_ports[:-1] == cells[words[-2].removesuffix(DAMPED_SUFFIX)][0]


def test_damping_legs_reach_the_output_devices(group_text):
    devices = flatten(group_text, VARIANT)
    resistors = [device for device in devices.values() if device.kind == "R"]
    assert len(resistors) == 2

    legs = {}
    for resistor in resistors:
        [rail] = [node for node in resistor.nodes if node in KINDS]
        [source] = [node for node in resistor.nodes if node != rail]
        touching = [device for device in devices.values() if source in device.nodes and device is not resistor]
        assert touching, f"{resistor.path}: nothing on {source}"
        for device in touching:
            assert device.kind in MOS and device.kind.endswith(KINDS[rail]), device
            drain, gate, channel_source, bulk = device.nodes
            assert source not in (gate, bulk) and {drain, channel_source} == {source, "pad"}, device
        legs[rail] = touching
    assert sorted(legs) == ["iovdd", "iovss"]

    # Bodies on their rails
    assert {device.nodes[3] for device in legs["iovdd"]} == {"iovdd"}
    assert {device.nodes[3] for device in legs["iovss"]} == {"sub"}
    assert "sub" not in read_subcircuits(group_text)[VARIANT][0]
    assert any(device.kind == "ptap1" and "." not in device.path and device.nodes == ("iovss", "sub")
               for device in devices.values())


# Flattened variant against the plain pad

def test_scale_multiplies_output_blocks_and_gate_drive(group_text):
    body = read_subcircuits(group_text)[VARIANT][2]
    scaled = {words[0] for words in body if words[-2].endswith(DAMPED_SUFFIX) or words[-2] == GATE_DRIVE}
    one = flatten(group_text, VARIANT, mult=1.0, scale=1.0)
    two = flatten(group_text, VARIANT, mult=1.0, scale=2.0)
    assert one.keys() == two.keys()

    tops = {path.split(".")[0] for path in one}
    assert len(scaled) == 3 and scaled < tops
    for path, device in one.items():
        factor = 2 if path.split(".")[0] in scaled else 1
        assert (two[path].kind, two[path].nodes) == (device.kind, device.nodes)
        assert two[path].values == close(multiplied(device, factor), rel=1e-12), path

    mos = [path for path, device in one.items() if device.kind in MOS]
    assert {path.split(".")[0] for path in mos} >= scaled


def test_mult_is_passed_down(group_text):
    plain = flatten(group_text, PAD, mult=1.0)
    triple = flatten(group_text, VARIANT, mult=3.0, rd=0.6, scale=1.0)
    resistors = {path for path, device in triple.items() if device.kind == "R"}
    assert len(resistors) == 2 and triple.keys() - resistors == plain.keys()
    for path, device in plain.items():
        assert triple[path].kind == device.kind
        assert triple[path].values == close(multiplied(device, 3), rel=1e-12), path
    for path in resistors:
        assert triple[path].values["r"] == close(0.2, rel=1e-12)


def test_zero_rd_is_the_plain_pad_and_the_floor(group_text):
    plain = flatten(group_text, PAD)
    variant = flatten(group_text, VARIANT)
    resistors = [device for device in variant.values() if device.kind == "R"]
    assert len(resistors) == 2
    assert [device.values["r"] for device in resistors] == [1e-3, 1e-3] == [float(DAMPING_FLOOR)] * 2

    # Each source node joined back to its rail
    joined = {}
    for resistor in resistors:
        [rail] = [node for node in resistor.nodes if node in KINDS]
        [source] = [node for node in resistor.nodes if node != rail]
        joined[source] = rail
    rest = {path: replace(device, nodes=tuple(joined.get(node, node) for node in device.nodes))
            for path, device in variant.items() if device.kind != "R"}
    assert rest == plain


# Plain subcircuits

def test_plain_subcircuits_unchanged(monkeypatch):
    texts = [kit_conversion(), (ROOT / "netlist/sg13g2_io_group.sp").read_text()]
    monkeypatch.setattr(netlist, "DAMPED_CELLS", ())
    reference = kit_conversion()
    assert "_damped" not in reference
    for text in texts:
        head, tail = without_variant(text)
        assert head == reference
        names = set(read_subcircuits(tail))
        assert VARIANT in names and all(name.endswith(DAMPED_SUFFIX) for name in names)


def test_plain_netlist_has_no_variant():
    for text in ((ROOT / "netlist/sg13g2_io.sp").read_text(), kit_conversion(group=False)):
        assert "_damped" not in text and "Rdamp" not in text


# Refusals

def test_pad_without_clamps_is_refused():
    cells = parse((CASES / "small.cdl").read_text())
    reach = uses_substrate(cells, ["pad_out", "pad_ground"])
    with pytest.raises(NetlistError, match="pad_out has no output device on each rail to damp"):
        damped(cells, reach, "pad_out")
    with pytest.raises(NetlistError, match="inverter: no output device to move onto a source port"):
        damped_block(cells, "inverter", "vss")


def damped_case(cell, monkeypatch):
    monkeypatch.setattr(netlist, "DAMPED_CELLS", (cell,))
    tops = ["pad_good", "pad_one_leg", "pad_no_drive", "pad_two_drives", "pad_one_gate"]
    return convert((CASES / "damped.cdl").read_text(), tops, kit_files()[2], group=True)


@pytest.mark.parametrize("cell, message", [
    ("pad_one_leg", "pad_one_leg has no output device on each rail to damp"),
    ("pad_no_drive", "pad_no_drive has 0 gate-drive stages, not one"),
    ("pad_two_drives", "pad_two_drives has 2 gate-drive stages, not one"),
    ("pad_one_gate", "railclamp joins the pad to both rails under one gate"),
])
def test_bad_output_stage_is_refused(monkeypatch, cell, message):
    with pytest.raises(NetlistError, match=message):
        damped_case(cell, monkeypatch)


def test_case_pad_converts(monkeypatch):
    devices = flatten(damped_case("pad_good", monkeypatch), "pad_good_damped", mult=2.0, rd=0.5, scale=3.0)
    assert {path: device.values["r"] for path, device in devices.items() if device.kind == "R"} == {
        "Rdamp_iovdd": 0.25, "Rdamp_iovss": 0.25}
    assert devices["XI2.XMN0"].nodes == ("pad", "net2", "source_iovss", "sub") and devices["XI2.XMN0"].values["m"] == 6
    assert devices["XI2.XR0"].values["r"] == close(11.438 / 6)
    assert devices["XR0"].values["r"] == close(0.214165 / 2)


# Flattener expressions

@pytest.mark.parametrize("value, expected", [
    ("{mult}", 3), ("{2*mult}", 6), ("{mult*scale}", 6), ("{9.826/mult}", 9.826 / 3),
    ("{max(rd,1e-3)/mult}", 1e-3 / 3), ("{214.165m/mult}", 0.214165 / 3), ("66.000u", 66e-6),
    ("600.0n", 600e-9), ("1meg", 1e6), ("15", 15),
])
def test_expression(value, expected):
    assert evaluate(value, {"mult": 3.0, "scale": 2.0, "rd": 0.0}) == close(expected, rel=1e-12)


@pytest.mark.parametrize("value", [
    "{mult*}", "{mult+gain}", "{2mult}", "{max(rd)}", "{mult**2}", "{(1,2)}", "{__import__('os')}", "{}",
    "{1/0}", "{mult", "1e", "12x", "mult", "{abs(rd)}", "{mult.real}",
])
def test_garbled_expression_fails(value):
    with pytest.raises(FlattenError):
        evaluate(value, {"mult": 3.0, "scale": 2.0, "rd": 0.0})


def test_flattener_refuses_what_it_cannot_read(group_text):
    with pytest.raises(FlattenError, match="has no parameter gain"):
        flatten(group_text, VARIANT, gain=2.0)
    with pytest.raises(FlattenError, match="no reading for D1"):
        flatten(group_text + ".subckt wrap a\nXD1 a 0 dantenna_tt0\nD1 a 0 darea\n.ends wrap\n", "wrap")


# Bench

@pytest.fixture(scope="module")
def bench_inputs():
    packages = read_packages(ROOT / "config/packages.toml")
    settings = read_settings(ROOT / "config/ssn.toml", packages, CELLS)[0]
    return packages["PGA2"], settings


@pytest.mark.parametrize("rd, scale", [(-0.001, 1.0), (0.0, 0.0), (0.0, -1.0), (math.nan, 1.0), (0.999e-3, 1.0)])
def test_bench_refuses(bench_inputs, rd, scale):
    package, settings = bench_inputs
    with pytest.raises(DampingError):
        DampedBench(PAD, package, 1, settings, rd=rd, scale=scale)


def test_bench_instance_and_parameters(bench_inputs):
    package, settings = bench_inputs
    bench = DampedBench(PAD, package, 1, settings, rd=0)
    assert bench.instance == VARIANT
    assert DampedBench(PAD, package, 1, settings, rd=1e-3).rd == 1e-3
    assert bench.parameters == " rd=0 scale=1"
    assert DampedBench(PAD, package, 1, settings, rd=0.25, scale=2).parameters == " rd=0.25 scale=2"

    # Every parameter the bench sets is one the variant takes
    defaults = read_subcircuits((ROOT / "netlist/sg13g2_io_group.sp").read_text())[VARIANT][1]
    assert {word.split("=")[0] for word in bench.parameters.split()} <= set(defaults)


def test_an_edit_that_misses_its_card_is_refused():
    assert netlist._swap("XI6 c2p iovdd net2 net1 vdd vss sub blk mult={mult}", " mult={mult}",
                         " mult={mult*scale}").endswith("blk mult={mult*scale}")
    with pytest.raises(NetlistError, match="can't find"):
        netlist._swap("XI6 c2p iovdd net2 net1 vdd vss sub blk m={mult}", " mult={mult}", " mult={mult*scale}")
    with pytest.raises(NetlistError, match="can't find"):
        netlist._swap("X1 a mult={mult} b mult={mult}", " mult={mult}", " mult={mult*scale}")
