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
P_ANTENNA = "dpantenna"
P_ANTENNA_GROUP = "dpantenna_group"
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


def scaled(value):
    """A device multiplier times the group's mult, as an ngspice expression."""
    return "{mult}" if value in (None, "1") else f"{{{value}*mult}}"


def listed(values, names, group):
    if group:
        values = dict(values, m=scaled(values.get("m")))
    return " ".join(f"{name}={values[name]}" for name in names if name in values)


def convert_card(words, cells, reach, group=False):
    card = " ".join(words)
    kind = words[0][0].upper()
    if kind == "M":
        drain, gate, source, bulk, model = words[1:6]
        if model not in MOS_MODELS:
            raise NetlistError(f"unknown MOS model {model} in {card}")
        values = parameters(words[6:], words)
        require(values, ("w", "l"), words)
        text = listed(values, MOS_PARAMETERS, group)
        return f"{instance_name(clean(words[0]))} {node(drain)} {node(gate)} {node(source)} {node(bulk)} {model} {text}"
    if kind == "D":
        anode, cathode, model = words[1:4]
        values = parameters(words[4:], words)
        if model not in ("dantenna", "dpantenna"):
            raise NetlistError(f"unknown diode model {model} in {card}")
        if values.get("m", "1") != "1":
            raise NetlistError(f"{card}: a diode multiplier other than 1 is not supported")
        require(values, ("w", "l"), words)
        if model == "dantenna":
            model = ANTENNA
        elif group:
            model = P_ANTENNA_GROUP
        text = f"{instance_name(clean(words[0]))} {node(anode)} {node(cathode)} {model} w={values['w']} l={values['l']}"
        return text + " m={mult}" if group else text
    if kind == "R":
        first, second = words[1:3]
        values = parameters([word for word in words[4:] if not word.startswith("$")], words)
        bulk = next((word.split("=", 1)[1] for word in words if word.upper().startswith("$SUB=")), None)
        if "$[res_rppd]" not in words or bulk is None:
            raise NetlistError(f"only rppd resistors with a $SUB terminal are supported: {card}")
        require(values, ("w", "l"), words)
        text = listed(values, RPPD_PARAMETERS, group)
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
            value = f"{{{values['r']}/mult}}" if group else values["r"]
            return f"{instance_name(clean(words[0]))} {' '.join(map(node, nodes))} {name} r={value}"
        if name not in cells:
            raise NetlistError(f"{card} instantiates {name}, which the CDL does not define")
        ports = cells[name][0]
        if len(nodes) != len(ports):
            raise NetlistError(f"{card} gives {len(nodes)} nodes to {name}, which has {len(ports)} ports")
        nodes = [node(each) for each in nodes] + ([SUBSTRATE] if name in reach else [])
        text = f"{instance_name(clean(words[0]))} {' '.join(nodes)} {name}"
        return text + " mult={mult}" if group else text
    raise NetlistError(f"unsupported card {card}")


def antenna_substitute(diodes_text, group=False):
    """The kit's dantenna with tt = 0 on its area and perimeter diodes."""
    models = {}
    for line in cards(diodes_text):
        found = re.match(r"\.model\s+(\w+)\s+D\s*\((.*)\)\s*$", line, re.I)
        if found:
            models[found.group(1).lower()] = found.group(2)
    lines = [f".subckt {ANTENNA} 1 2 l=780n w=780n" + (" m=1" if group else "")]
    for name in ("darea", "dperim", "dcorner"):
        if name not in models:
            raise NetlistError(f"the kit's diodes.lib has no model {name}")
        body = re.sub(r"\btt\s*=\s*\S+", "", models[name], flags=re.I)
        body = re.sub(r"\s*=\s*", "=", " ".join(body.split()))
        lines.append(f".model {name}_tt0 D ({body} tt=0)")
    if group:
        lines += [
            "D1 1 2 darea_tt0 area={m*l*w/1p}",
            "D2 1 2 dperim_tt0 area={m*(l+w)/0.5u}",
            "D3 1 2 dcorner_tt0 area={m*4}",
        ]
    else:
        lines += [
            "D1 1 2 darea_tt0 area={l*w/1p}",
            "D2 1 2 dperim_tt0 area={(l+w)/0.5u}",
            "D3 1 2 dcorner_tt0 area=4",
        ]
    lines.append(f".ends {ANTENNA}")
    return lines


def p_antenna_group(diodes_text):
    """The kit's dpantenna with an m that scales the area of each of its diodes."""
    body = None
    for line in cards(diodes_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [P_ANTENNA]:
            body = []
            ports = words[2:]
        elif body is not None and keyword == ".ends":
            break
        elif body is not None:
            body.append(line)
    else:
        raise NetlistError(f"the kit's diodes.lib has no complete subcircuit {P_ANTENNA}")

    settings = {}
    diodes = []
    for line in body:
        words = line.split()
        if words[0].lower() in (".param", ".params"):
            settings.update(re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]))
        elif words[0][0].upper() == "D" and len(words) == 5 and words[4].lower().startswith("area="):
            diodes.append(words)
        else:
            raise NetlistError(f"unexpected card in the kit's {P_ANTENNA}: {line!r}")
    if not diodes:
        raise NetlistError(f"the kit's {P_ANTENNA} has no diode")

    # Derived settings (DEV_A and the like) go into the areas, the rest stay as formals
    lines = []
    derived = set()
    for name, anode, cathode, model, area in diodes:
        value = area.split("=", 1)[1]
        if value in settings:
            derived.add(value)
            value = settings[value]
        lines.append(f"{name} {anode} {cathode} {model} area={{m*({value})}}")
    formals = " ".join(f"{name}={value}" for name, value in settings.items() if name not in derived)
    return [f".subckt {P_ANTENNA_GROUP} {' '.join(ports)} {formals} m=1", *lines, f".ends {P_ANTENNA_GROUP}"]


def convert(cdl_text, tops, diodes_text, source="", digest="", group=False):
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
        "* sg13g2_io pads for ngspice" + (", group form" if group else ""),
        "* Generated by aspen_bounce/netlist.py (make netlist); do not edit.",
        f"* Source: {source}",
        f"* Source SHA-256: {digest}",
        "* MOS, antenna diodes and rppd are X instances of the kit's device subcircuits.",
        f"* sub! is a local node '{SUBSTRATE}' in each pad cell and a last port of the blocks below it.",
        f"* dantenna is replaced by {ANTENNA}, the kit's model with tt = 0, because the kit's",
        "* 0.7 us transit time stops ngspice 45 with 'Timestep too small' in output-pad transients.",
    ]
    if group:
        out += [
            "* An instance with mult=N stands for N identical copies in parallel. Each subcircuit passes",
            "* mult down, multiplies the m of every device and antenna diode by it and divides every",
            "* ptap1 and ntap1 r by it, because ngspice 45 refuses m= on these subcircuits.",
            f"* dpantenna is replaced by {P_ANTENNA_GROUP}, the kit's subcircuit with an m on its areas.",
        ]
    out.append("")
    out += antenna_substitute(diodes_text, group)
    if group:
        out.append("")
        out += p_antenna_group(diodes_text)
    for name, (ports, body) in cells.items():
        out.append("")
        out.append(f".subckt {name} {' '.join(ports + ([SUBSTRATE] if name in reach else []))}"
                   + (" mult=1" if group else ""))
        out += [convert_card(words, cells, reach, group) for words in body]
        out.append(f".ends {name}")
    if group:
        for name in DAMPED_CELLS:
            if name in cells:
                out += ["", f"* {name}{DAMPED_SUFFIX}: each output device's source reaches its rail through rd "
                        f"(at least {DAMPING_FLOOR} Ohm),", "* and the output blocks and the gate drive are scale "
                        "times the pad's. Bodies stay on their rails."]
                out += damped(cells, reach, name)[1:]
    return "\n".join(out) + "\n"


# Damped variants (thesis section 3.3): the output devices' sources reach their rails through rd
DAMPED_CELLS = ("sg13g2_IOPadOut30mA",)
DAMPED_SUFFIX = "_damped"
GATE_DRIVES = ("sg13g2_GateLevelUpInv", "sg13g2_GateDecode")
RAILS = {"nmos": "iovss", "pmos": "iovdd"}
SOURCE_PORT = "source"
# ngspice takes a 0 Ohm resistor as 1e-12 Ohm, which made an Out30mA run at N = 2 thirty times slower
# and moved its droop by 60%, so rd stops at 1 mOhm; against the plain pad in PGA2 at N = 1, 2 and 32
# no figure then moved by more than 0.002%
DAMPING_FLOOR = "1e-3"


def _instance_parts(words):
    """(nodes, callee, parameters) of an X card of the CDL."""
    name = callee(words)
    if "/" in words:
        return words[1:words.index("/")], name, words[words.index("/") + 2:]
    return words[1:words.index(name)], name, words[words.index(name) + 1:]


def output_legs(cells, name):
    """{instance: (block, rail)} of a pad's output devices: the blocks holding a MOS whose gate is the
    block's gate port and whose channel joins the pad port to the rail of its kind."""
    legs = {}
    for words in cells[name][1]:
        if words[0][0].upper() != "X":
            continue
        _, block, _ = _instance_parts(words)
        if block not in cells:
            continue
        ports, body = cells[block]
        rails = set()
        for card in body:
            if card[0][0].upper() != "M" or card[2] != "gate":
                continue
            kind = next((kind for kind in RAILS if card[5].endswith(kind)), None)
            if kind and RAILS[kind] in ports and "pad" in card[1:4:2] and RAILS[kind] in card[1:4:2]:
                rails.add(RAILS[kind])
        if len(rails) > 1:
            raise NetlistError(f"{block} joins the pad to both rails under one gate")
        if rails:
            legs[words[0]] = (block, rails.pop())
    return legs


def damped_block(cells, block, rail):
    """The output block with each output device's rail terminal moved to a new last port."""
    ports, body = cells[block]
    moved = []
    for card in body:
        card = list(card)
        if card[0][0].upper() == "M" and card[2] == "gate" and "pad" in card[1:4:2]:
            for position in (1, 3):
                if card[position] == rail:
                    card[position] = SOURCE_PORT
        moved.append(card)
    if SOURCE_PORT in ports or all(card == list(words) for card, words in zip(moved, body)):
        raise NetlistError(f"{block}: no output device to move onto a {SOURCE_PORT} port")
    return ports + [SOURCE_PORT], moved


def _swap(card, old, new):
    """The card with its one occurrence of old replaced, so that an instance the edit misses is an error."""
    if card.count(old) != 1:
        raise NetlistError(f"can't find {old.strip()!r} once in {card!r}")
    return card.replace(old, new)


def damped(cells, reach, name):
    """Lines of NAME_damped and its damped output blocks, in the group form, with parameters rd (each
    leg's resistor, divided by mult) and scale (multiplying the output blocks and the gate drive)."""
    legs = output_legs(cells, name)
    if sorted(rail for _, rail in legs.values()) != ["iovdd", "iovss"]:
        raise NetlistError(f"{name} has no output device on each rail to damp")
    drives = [words[0] for words in cells[name][1]
              if words[0][0].upper() == "X" and _instance_parts(words)[1] in GATE_DRIVES]
    if len(drives) != 1:
        raise NetlistError(f"{name} has {len(drives)} gate-drive stages, not one")

    lines = []
    for block, rail in sorted(set(legs.values())):
        ports, body = damped_block(cells, block, rail)
        subports = ports[:-1] + ([SUBSTRATE] if block in reach else []) + [SOURCE_PORT]
        lines += ["", f".subckt {block}{DAMPED_SUFFIX} {' '.join(subports)} mult=1"]
        lines += [convert_card(words, cells, reach, group=True) for words in body]
        lines.append(f".ends {block}{DAMPED_SUFFIX}")

    lines += ["", f".subckt {name}{DAMPED_SUFFIX} {' '.join(cells[name][0])} mult=1 rd=0 scale=1"]
    for words in cells[name][1]:
        card = convert_card(words, cells, reach, group=True)
        if words[0] in legs:
            block, rail = legs[words[0]]
            source = f"{SOURCE_PORT}_{rail}"
            card = _swap(card, f" {block} mult={{mult}}", f" {source} {block}{DAMPED_SUFFIX} mult={{mult*scale}}")
            ends = (rail, source) if rail == "iovdd" else (source, rail)
            card += f"\nRdamp_{rail} {ends[0]} {ends[1]} {{max(rd,{DAMPING_FLOOR})/mult}}"
        elif words[0] in drives:
            card = _swap(card, " mult={mult}", " mult={mult*scale}")
        lines += card.split("\n")
    lines.append(f".ends {name}{DAMPED_SUFFIX}")
    return lines


def lef_macros(lef_text):
    return re.findall(r"^\s*MACRO\s+(\S+)", lef_text, re.M)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="convert the kit's sg13g2_io CDL for ngspice")
    parser.add_argument("--out", type=Path, help="the plain netlist")
    parser.add_argument("--group-out", type=Path, help="the group form, in which every subcircuit takes mult")
    args = parser.parse_args(argv)
    if not args.out and not args.group_out:
        parser.error("give --out, --group-out or both")
    root = kit_root()
    paths = [root / KIT_CDL, root / KIT_LEF, root / KIT_DIODES]
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"netlist: kit file missing: {path}")
    cdl = paths[0].read_text()
    tops = lef_macros(paths[1].read_text())
    for out, group in ((args.out, False), (args.group_out, True)):
        if not out:
            continue
        text = convert(cdl, tops, paths[2].read_text(), source=f"$PDK_ROOT/{KIT_CDL}",
                       digest=hashlib.sha256(cdl.encode()).hexdigest(), group=group)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"netlist: wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
