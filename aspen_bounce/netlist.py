"""Conversion of the kit's sg13g2_io CDL into one ngspice netlist."""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
KIT_DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"

SUBSTRATE = "sub"
ANTENNA = "dantenna_tt0"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_PARAMETERS = ("w", "l", "ng", "m")
RPPD_PARAMETERS = ("w", "l", "ps", "b", "m")


class NetlistError(ValueError):
    pass


def cards(text):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse(text):
    """{name: (ports, [card words])} of every .SUBCKT, in file order."""
    cells = {}
    current = None
    for line in cards(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f".SUBCKT {words[1]} opens inside {current}")
            current = words[1]
            if current in cells:
                raise NetlistError(f"subcircuit {current} is defined twice")
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ENDS with no open .SUBCKT")
            current = None
        elif keyword in (".param", ".global", ".pin"):
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"unknown control card {words[0]}")
        elif current is None:
            raise NetlistError(f"card outside a subcircuit: {line!r}")
        else:
            cells[current][1].append(words)
    if current:
        raise NetlistError(f".SUBCKT {current} has no .ENDS")
    return cells


def parameters(words, card):
    found = {}
    for word in words:
        if word.startswith("$"):
            continue
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {' '.join(card)}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def require(values, names, card):
    missing = [name for name in names if name not in values]
    if missing:
        raise NetlistError(f"{' '.join(card)} has no {', '.join(missing)}")


def clean(name):
    return re.sub(r"[<>\[\]]", "_", name).rstrip("_")


def instance_name(name):
    return name if name[0] in "xX" else "X" + clean(name)


def node(name):
    return SUBSTRATE if name == "sub!" else clean(name)


def uses_substrate(cells, tops):
    """Building blocks that reach sub!, directly or through the blocks below them."""
    reach = {name for name, (_, body) in cells.items() if any(reaches(words) for words in body)}
    changed = True
    while changed:
        changed = False
        for name, (_, body) in cells.items():
            if name in reach:
                continue
            for words in body:
                if words[0][0].upper() == "X" and callee(words) in reach and callee(words) not in tops:
                    reach.add(name)
                    changed = True
                    break
    return reach - set(tops)


def reaches(words):
    """A card on sub!, as a node or as the bulk of an rppd resistor ($SUB=sub!)."""
    return any(word == "sub!" or word.lower() == "$sub=sub!" for word in words)


def callee(words):
    if "/" in words:
        return words[words.index("/") + 1]
    return next(word for word in reversed(words) if "=" not in word and not word.startswith("$"))


def convert_card(words, cells, reach):
    card = " ".join(words)
    kind = words[0][0].upper()
    if kind == "M":
        drain, gate, source, bulk, model = words[1:6]
        if model not in MOS_MODELS:
            raise NetlistError(f"unknown MOS model {model} in {card}")
        values = parameters(words[6:], words)
        require(values, ("w", "l"), words)
        text = " ".join(f"{name}={values[name]}" for name in MOS_PARAMETERS if name in values)
        return f"{instance_name(clean(words[0]))} {node(drain)} {node(gate)} {node(source)} {node(bulk)} {model} {text}"
    if kind == "D":
        anode, cathode, model = words[1:4]
        values = parameters(words[4:], words)
        if model not in ("dantenna", "dpantenna"):
            raise NetlistError(f"unknown diode model {model} in {card}")
        if values.get("m", "1") != "1":
            raise NetlistError(f"{card}: a diode multiplier other than 1 is not supported")
        require(values, ("w", "l"), words)
        model = ANTENNA if model == "dantenna" else model
        return f"{instance_name(clean(words[0]))} {node(anode)} {node(cathode)} {model} w={values['w']} l={values['l']}"
    if kind == "R":
        first, second = words[1:3]
        values = parameters([word for word in words[4:] if not word.startswith("$")], words)
        bulk = next((word.split("=", 1)[1] for word in words if word.upper().startswith("$SUB=")), None)
        if "$[res_rppd]" not in words or bulk is None:
            raise NetlistError(f"only rppd resistors with a $SUB terminal are supported: {card}")
        require(values, ("w", "l"), words)
        text = " ".join(f"{name}={values[name]}" for name in RPPD_PARAMETERS if name in values)
        return f"{instance_name(clean(words[0]))} {node(first)} {node(second)} {node(bulk)} rppd {text}"
    if kind == "X":
        name = callee(words)
        if "/" in words:
            nodes = words[1:words.index("/")]
            values = parameters(words[words.index("/") + 2:], words)
        else:
            nodes = words[1:words.index(name)]
            values = parameters(words[words.index(name) + 1:], words)
        if name in ("ptap1", "ntap1"):
            require(values, ("r",), words)
            return f"{instance_name(clean(words[0]))} {' '.join(map(node, nodes))} {name} r={values['r']}"
        if name not in cells:
            raise NetlistError(f"{card} instantiates {name}, which the CDL does not define")
        ports = cells[name][0]
        if len(nodes) != len(ports):
            raise NetlistError(f"{card} gives {len(nodes)} nodes to {name}, which has {len(ports)} ports")
        nodes = [node(each) for each in nodes] + ([SUBSTRATE] if name in reach else [])
        return f"{instance_name(clean(words[0]))} {' '.join(nodes)} {name}"
    raise NetlistError(f"unsupported card {card}")


def antenna_substitute(diodes_text):
    """The kit's dantenna with tt = 0 on its area and perimeter diodes."""
    models = {}
    for line in cards(diodes_text):
        found = re.match(r"\.model\s+(\w+)\s+D\s*\((.*)\)\s*$", line, re.I)
        if found:
            models[found.group(1).lower()] = found.group(2)
    lines = [f".subckt {ANTENNA} 1 2 l=780n w=780n"]
    for name in ("darea", "dperim", "dcorner"):
        if name not in models:
            raise NetlistError(f"the kit's diodes.lib has no model {name}")
        body = re.sub(r"\btt\s*=\s*\S+", "", models[name], flags=re.I)
        body = re.sub(r"\s*=\s*", "=", " ".join(body.split()))
        lines.append(f".model {name}_tt0 D ({body} tt=0)")
    lines += [
        "D1 1 2 darea_tt0 area={l*w/1p}",
        "D2 1 2 dperim_tt0 area={(l+w)/0.5u}",
        "D3 1 2 dcorner_tt0 area=4",
        f".ends {ANTENNA}",
    ]
    return lines


def convert(cdl_text, tops, diodes_text, source="", digest=""):
    cells = parse(cdl_text)
    unknown = [name for name in tops if name not in cells]
    if unknown:
        raise NetlistError(f"top cells not in the CDL: {', '.join(unknown)}")
    reach = uses_substrate(cells, tops)
    for name, (ports, body) in cells.items():
        inner = {word for words in body for word in words[1:]}
        if SUBSTRATE in ports or SUBSTRATE in inner:
            raise NetlistError(f"{name} already has a net named {SUBSTRATE}")

    out = [
        "* sg13g2_io pads for ngspice",
        "* Generated by aspen_bounce/netlist.py (make netlist); do not edit.",
        f"* Source: {source}",
        f"* Source SHA-256: {digest}",
        "* MOS, antenna diodes and rppd are X instances of the kit's device subcircuits.",
        f"* sub! is a local node '{SUBSTRATE}' in each pad cell and a last port of the blocks below it.",
        f"* dantenna is replaced by {ANTENNA}, the kit's model with tt = 0, because the kit's",
        "* 0.7 us transit time stops ngspice 45 with 'Timestep too small' in output-pad transients.",
        "",
    ]
    out += antenna_substitute(diodes_text)
    for name, (ports, body) in cells.items():
        out.append("")
        out.append(f".subckt {name} {' '.join(ports + ([SUBSTRATE] if name in reach else []))}")
        out += [convert_card(words, cells, reach) for words in body]
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def lef_macros(lef_text):
    return re.findall(r"^\s*MACRO\s+(\S+)", lef_text, re.M)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="convert the kit's sg13g2_io CDL for ngspice")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    root = kit_root()
    paths = [root / KIT_CDL, root / KIT_LEF, root / KIT_DIODES]
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"netlist: kit file missing: {path}")
    cdl = paths[0].read_text()
    tops = lef_macros(paths[1].read_text())
    text = convert(cdl, tops, paths[2].read_text(), source=f"$PDK_ROOT/{KIT_CDL}",
                   digest=hashlib.sha256(cdl.encode()).hexdigest())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"netlist: wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
