import os
import re
from pathlib import Path

import pytest

from aspen_bounce.config import Corner
from aspen_bounce.netlist import (KIT_CDL, KIT_DIODES, KIT_LEF, NetlistError, convert, lef_macros, main,
                                  p_antenna_group)
from aspen_bounce.spice import Deck, Runner, subcircuits
from tolerance import close

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "netlist"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
PADS = ["pad_out", "pad_ground"]


def diodes_text():
    return (PDK_ROOT / KIT_DIODES).read_text()


def converted(case="small.cdl", tops=PADS, group=False):
    return convert((CASES / case).read_text(), tops, diodes_text(), source=case, digest="0", group=group)


def blocks(text):
    """{name: (.subckt line, body lines)} of a converted netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (line, [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def runner(tmp_path):
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)


@pytest.fixture(scope="module")
def small():
    return blocks(converted())


@pytest.fixture(scope="module")
def small_group():
    return blocks(converted(group=True))


@pytest.fixture(scope="module")
def kit_netlist():
    tops = lef_macros((PDK_ROOT / KIT_LEF).read_text())
    return convert((PDK_ROOT / KIT_CDL).read_text(), tops, diodes_text())


# Converted cards

@pytest.mark.parametrize("cell, line", [
    ("inverter", "XMN0_1 o i vss sub sg13_lv_nmos w=2.75u l=130.00n ng=1 m=1"),
    ("inverter", "XMP0 o i vdd vdd sg13_lv_pmos w=4.75u l=130.00n ng=1 m=2"),
    ("antenna_pair", "XDD0 sub gate dantenna_tt0 w=480n l=480n"),
    ("antenna_pair", "XDD1 gate iovdd dpantenna w=480n l=480n"),
    ("ballast", "XRR0 a net1 sub rppd w=1u l=20u ps=180n b=0 m=1"),
    ("ballast", "XRR1 net1 b sub rppd w=1u l=20u ps=180n b=0 m=1"),
    ("tie_leaf", "XR0 tie sub ptap1 r=60"),
    ("well_tie", "XR0 nwell iovdd ntap1 r=50"),
    ("tie_middle", "XI0 tie sub tie_leaf"),
    ("tie_outer", "XI0_1 tie sub tie_middle"),
    ("pad_out", "XI0 c2p net1 vdd vss sub inverter"),
    ("pad_out", "XI1 net1 pad sub ballast"),
    ("pad_out", "XI2 net1 iovdd sub antenna_pair"),
    ("pad_out", "XI3 iovdd net2 well_tie"),
    ("pad_out", "XR1 iovss sub ptap1 r=169.45m"),
    ("pad_ground", "XI0 iovss sub tie_outer"),
])
def test_card(small, cell, line):
    assert line in small[cell][1], f"{cell} body:\n" + "\n".join(small[cell][1])


@pytest.mark.parametrize("cell, ports", [
    ("inverter", "i o vdd vss sub"),
    ("antenna_pair", "gate iovdd sub"),
    ("ballast", "a b sub"),
    ("tie_leaf", "tie sub"),
    ("tie_middle", "tie sub"),
    ("tie_outer", "tie sub"),
    ("well_tie", "iovdd nwell"),
    ("pad_out", "c2p iovdd iovss pad vdd vss"),
    ("pad_ground", "iovdd iovss vdd vss"),
])
def test_ports(small, cell, ports):
    assert small[cell][0] == f".subckt {cell} {ports}"


def test_cells_and_card_counts(small):
    assert list(small) == ["dantenna_tt0", "inverter", "antenna_pair", "ballast", "tie_leaf", "tie_middle",
                           "tie_outer", "well_tie", "pad_out", "pad_ground"]
    assert [len(small[name][1]) for name in list(small)[1:]] == [2, 2, 2, 1, 1, 1, 1, 6, 4]


def test_cdl_syntax_is_gone(small):
    for name, (header, body) in small.items():
        if name == "dantenna_tt0":
            continue
        for line in [header, *body]:
            assert not re.search(r"\$|/|PININFO|sub!", line), line


def test_antenna_substitute(small):
    header, body = small["dantenna_tt0"]
    assert header == ".subckt dantenna_tt0 1 2 l=780n w=780n"
    models = {line.split()[1]: line for line in body if line.startswith(".model")}
    assert sorted(models) == ["darea_tt0", "dcorner_tt0", "dperim_tt0"]
    for line in models.values():
        assert re.findall(r"\btt=\S+", line) == ["tt=0)"]
    assert "nbv=48.9" in models["darea_tt0"] and "cj0=9.371E-016" in models["darea_tt0"]
    lines = [line for _, lines in small.values() for line in lines]
    assert not [line for line in lines if re.search(r"\sdantenna\s", line)]


# Substrate between pads

def test_pads_share_only_their_ports(tmp_path):
    # A 1 mA current into the vss of pad 1 returns through its own substrate ties (30 and
    # 60 Ohm in parallel) to the shared iovss. A global sub would read 10 mV on both pads.
    models = subcircuits(converted(), ["pad_ground"])
    text = "\n".join([
        "* two pad_ground instances joined only at their ports",
        ".lib cornerRES.lib res_typ",
        "",
        models,
        "Vvdd vdd 0 1.2",
        "Viovdd iovdd 0 3.3",
        "Viovss iovss 0 0",
        "Ivss 0 vss1 1m",
        "X1 iovdd iovss vdd vss1 pad_ground",
        "X2 iovdd iovss vdd vss2 pad_ground",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let sub1 = v(x1.sub)",
        "let sub2 = v(x2.sub)",
        "let vss1 = v(vss1)",
        "let vss2 = v(vss2)",
        *[f'echo "{name} = $&{name}"' for name in ("sub1", "sub2", "vss1", "vss2")],
        "quit",
        ".endc",
        ".end",
        "",
    ])
    [values] = runner(tmp_path).run([Deck("netlist/two_pads", text, ["sub1", "sub2", "vss1", "vss2"])])
    assert values["sub1"] == close(20e-3, rel=1e-6)
    assert values["vss1"] == close(40e-3, rel=1e-6)
    assert values["sub2"] == close(0, absolute=1e-9)
    assert values["vss2"] == close(0, absolute=1e-9)


@pytest.mark.parametrize("cell, has_sub", [
    ("sg13g2_IOPadIn", False),
    ("sg13g2_IOPadOut30mA", False),
    ("sg13g2_LevelDown", True),
    ("sg13g2_RCClampResistor", True),
])
def test_kit_substrate_ports(kit_netlist, cell, has_sub):
    header = re.search(rf"^\.subckt {cell} .*$", kit_netlist, re.M)[0]
    assert (header.split()[-1] == "sub") == has_sub, header


# Bad input

@pytest.mark.parametrize("case, message", [
    ("unknown_card.cdl", r"unsupported card C0 "),
    ("undefined_block.cdl", r"instantiates missing_block, which the CDL does not define"),
    ("node_count.cdl", r"gives 3 nodes to buffer, which has 2 ports"),
    ("node_count_short.cdl", r"gives 1 nodes to buffer, which has 2 ports"),
    ("no_ends.cdl", r"\.SUBCKT pad_a has no \.ENDS"),
    ("mos_no_w.cdl", r"MN0 .* has no w$"),
    ("diode_no_w.cdl", r"DD0 .* has no w$"),
    ("rppd_no_w.cdl", r"RR0 .* has no w$"),
])
@pytest.mark.parametrize("group", [False, True])
def test_bad_input(case, message, group):
    with pytest.raises(NetlistError, match=message):
        converted(case, ["pad_a"], group)


def test_bracketed_tie_name_is_cleaned():
    text = convert(".SUBCKT pad_a a\nXR0<1> a sub! / ptap1 r=20\n.ENDS\n", ["pad_a"], diodes_text())
    assert "XR0_1 a sub ptap1 r=20" in text


def test_top_not_in_cdl():
    with pytest.raises(NetlistError, match="top cells not in the CDL: pad_b"):
        converted("small.cdl", ["pad_out", "pad_b"])


# Antenna diode substitute against the kit model

def kit_antenna_nbv1():
    """The kit's dantenna and its three diode models, tt as the kit has it and nbv=1."""
    text = diodes_text()
    models = {}
    for name in ("darea", "dperim", "dcorner"):
        card = re.search(rf"^\.MODEL {name} D \((.*)\)\s*$", text, re.M | re.I)[1]
        card = re.sub(r"\bnbv\s*=\s*\S+", "", card, flags=re.I)
        models[name] = f".model {name}_nbv1 D ({' '.join(card.split())} nbv=1)"
    body = re.search(r"^\.subckt dantenna 1 2\n(.*?)^\.ends dantenna\b", text, re.M | re.S)[1]
    body = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    body = [re.sub(r"\b(darea|dperim|dcorner)\b", r"\1_nbv1", line) for line in body]
    assert len(body) == 4 and all(f"{name}_nbv1" in "\n".join(body) for name in models)
    return "\n".join([".subckt dantenna_nbv1 1 2", *models.values(), *body, ".ends dantenna_nbv1"])


def edge_deck(name, netlist_text):
    text = "\n".join([
        f"* sg13g2_IOPadOut30mA c2p to pad, {name}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerDIO.lib dio_tt",
        ".temp 25",
        "",
        subcircuits(netlist_text, ["sg13g2_IOPadOut30mA"]),
        "Vvdd vdd 0 1.2",
        "Vvss vss 0 0",
        "Viovdd iovdd 0 3.3",
        "Viovss iovss 0 0",
        "Vc2p c2p 0 PULSE(0 1.2 1n 125p 125p 18.875n 40n)",
        "Xdut c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA",
        "Cload pad 0 6p",
        "",
        ".control",
        "set num_threads=1",
        "tran 20p 40n",
        "meas tran cell_rise trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1",
        "meas tran cell_fall trig v(c2p) val=0.6 fall=1 targ v(pad) val=1.65 fall=1",
        'echo "cell_rise = $&cell_rise"',
        'echo "cell_fall = $&cell_fall"',
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return Deck(f"netlist/{name}", text, ["cell_rise", "cell_fall"])


def with_antenna(netlist_text, model, definition):
    """The netlist with every dantenna_tt0 instance using model, defined by definition."""
    start = netlist_text.index(".subckt dantenna_tt0 ")
    end = netlist_text.index(".ends dantenna_tt0\n") + len(".ends dantenna_tt0\n")
    rest = netlist_text[:start] + netlist_text[end:]
    rest = re.sub(r" dantenna_tt0 w=", f" {model} w=", rest)
    assert not re.search(r"^[^*].*dantenna_tt0", rest, re.M)
    return rest + definition + "\n"


def test_antenna_substitute_keeps_edge_delays(tmp_path, kit_netlist):
    reference = with_antenna(kit_netlist, "dantenna_nbv1", kit_antenna_nbv1())
    decks = [edge_deck("dantenna_tt0", kit_netlist), edge_deck("dantenna_nbv1", reference)]
    substitute, kit = runner(tmp_path).run(decks)

    report = ", ".join(f"{table}: dantenna_tt0 {substitute[table] * 1e12:.3f} ps, "
                       f"kit nbv=1 {kit[table] * 1e12:.3f} ps" for table in ("cell_rise", "cell_fall"))
    for table in ("cell_rise", "cell_fall"):
        assert substitute[table] > 0 and kit[table] > 0, report
        assert abs(substitute[table] - kit[table]) <= 1e-3 * kit[table], report


# Committed netlists

def test_committed_netlists_are_the_kit_conversion(tmp_path):
    main(["--out", str(tmp_path / "plain.sp"), "--group-out", str(tmp_path / "group.sp")])
    assert (tmp_path / "plain.sp").read_bytes() == (ROOT / "netlist/sg13g2_io.sp").read_bytes()
    assert (tmp_path / "group.sp").read_bytes() == (ROOT / "netlist/sg13g2_io_group.sp").read_bytes()


def test_no_output_is_refused():
    with pytest.raises(SystemExit):
        main([])


# Group form

@pytest.mark.parametrize("cell, line", [
    ("inverter", "XMN0_1 o i vss sub sg13_lv_nmos w=2.75u l=130.00n ng=1 m={mult}"),
    ("inverter", "XMP0 o i vdd vdd sg13_lv_pmos w=4.75u l=130.00n ng=1 m={2*mult}"),
    ("antenna_pair", "XDD0 sub gate dantenna_tt0 w=480n l=480n m={mult}"),
    ("antenna_pair", "XDD1 gate iovdd dpantenna_group w=480n l=480n m={mult}"),
    ("ballast", "XRR0 a net1 sub rppd w=1u l=20u ps=180n b=0 m={mult}"),
    ("tie_leaf", "XR0 tie sub ptap1 r={60/mult}"),
    ("well_tie", "XR0 nwell iovdd ntap1 r={50/mult}"),
    ("tie_middle", "XI0 tie sub tie_leaf mult={mult}"),
    ("tie_outer", "XI0_1 tie sub tie_middle mult={mult}"),
    ("pad_out", "XI0 c2p net1 vdd vss sub inverter mult={mult}"),
    ("pad_out", "XI3 iovdd net2 well_tie mult={mult}"),
    ("pad_out", "XR1 iovss sub ptap1 r={169.45m/mult}"),
    ("pad_ground", "XI0 iovss sub tie_outer mult={mult}"),
])
def test_group_card(small_group, cell, line):
    assert line in small_group[cell][1], f"{cell} body:\n" + "\n".join(small_group[cell][1])


def test_group_headers(small, small_group):
    assert list(small_group) == ["dantenna_tt0", "dpantenna_group", *list(small)[1:]]
    for name in list(small)[1:]:
        assert small_group[name][0] == small[name][0] + " mult=1"
        assert len(small_group[name][1]) == len(small[name][1])


@pytest.mark.parametrize("card, plain, group", [
    ("MN0 a b b b sg13_lv_nmos w=1u l=130n", "w=1u l=130n", "w=1u l=130n m={mult}"),
    ("MN0 a b b b sg13_lv_nmos m=3 w=1u l=130n", "w=1u l=130n m=3", "w=1u l=130n m={3*mult}"),
    ("RR0 a b 1K $SUB=sub! $[res_rppd] m=2 l=20u w=1u", "w=1u l=20u m=2", "w=1u l=20u m={2*mult}"),
])
def test_group_multiplier(card, plain, group):
    cdl = f".SUBCKT pad_a a b\n{card}\n.ENDS\n"
    plain_line = blocks(convert(cdl, ["pad_a"], diodes_text()))["pad_a"][1][0]
    group_line = blocks(convert(cdl, ["pad_a"], diodes_text(), group=True))["pad_a"][1][0]
    assert plain_line.endswith(" " + plain) and group_line.endswith(" " + group)
    assert plain_line.removesuffix(plain) == group_line.removesuffix(group)


def test_group_antennas(small_group):
    header, body = small_group["dantenna_tt0"]
    assert header == ".subckt dantenna_tt0 1 2 l=780n w=780n m=1"
    assert body[3:] == ["D1 1 2 darea_tt0 area={m*l*w/1p}", "D2 1 2 dperim_tt0 area={m*(l+w)/0.5u}",
                        "D3 1 2 dcorner_tt0 area={m*4}"]
    assert small_group["dpantenna_group"] == (".subckt dpantenna_group 1 2 l=780n w=780n m=1", [
        "D1 1 2 dparea area={m*((l*w)/1p)}",
        "D2 1 2 dpperim area={m*((l+w)/0.5u)}",
        "D3 1 2 dpcorner area={m*(4)}",
    ])


@pytest.mark.parametrize("text, message", [
    (".subckt dantenna 1 2\nD1 1 2 darea area=1\n.ends dantenna\n", "no complete subcircuit dpantenna"),
    (".subckt dpantenna 1 2\nD1 1 2 dparea area=1\n", "no complete subcircuit dpantenna"),
    (".subckt dpantenna 1 2\n.params l=1u\n.ends dpantenna\n", "dpantenna has no diode"),
    (".subckt dpantenna 1 2\nD1 1 2 dparea area=1\nR1 1 2 1k\n.ends dpantenna\n", "unexpected card .*R1 1 2 1k"),
    (".subckt dpantenna 1 2\nD1 1 2 dparea 1\n.ends dpantenna\n", "unexpected card .*D1 1 2 dparea 1"),
])
def test_group_antenna_bad_kit_text(text, message):
    with pytest.raises(NetlistError, match=message):
        p_antenna_group(text)


def test_group_subcircuits_paste_the_antennas():
    text = subcircuits((ROOT / "netlist/sg13g2_io_group.sp").read_text(), ["sg13g2_IOPadOut30mA"])
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert {"dantenna_tt0", "dpantenna_group", "sg13g2_IOPadOut30mA"} <= set(names)
    assert names[-1] == "sg13g2_IOPadOut30mA"
    assert not re.search(r"\sdpantenna\s", text)


def control(names, analysis):
    return ["", ".control", "set num_threads=1", *analysis, *[f'echo "{name} = $&{name}"' for name in names],
            "quit", ".endc", ".end", ""]


def test_group_ties_and_diodes_scale(tmp_path):
    # pad_ground with mult=2 halves every tie, the leaf two levels down included, so 1 mA into
    # its vss reads 10 mV on sub and 20 mV on vss, against 20 mV and 40 mV for one pad.
    netlist = converted(group=True)
    ties = "\n".join([
        "* pad_ground group form, mult=2",
        ".lib cornerRES.lib res_typ",
        "",
        subcircuits(netlist, ["pad_ground"]),
        "Vvdd vdd 0 1.2",
        "Viovdd iovdd 0 3.3",
        "Viovss iovss 0 0",
        "Ivss 0 vss 1m",
        "X1 iovdd iovss vdd vss pad_ground mult=2",
        *control(["sub", "vss"], ["op", "let sub = v(x1.sub)", "let vss = v(vss)"]),
    ])

    # Forward currents at 0.7 V, each diode on its own source
    diodes = "\n".join([
        "* antenna diodes of the group form against the kit",
        ".lib cornerDIO.lib dio_tt",
        "",
        subcircuits(netlist, ["dantenna_tt0", "dpantenna_group"]),
        *[f"V{index} a{index} 0 0.7" for index in range(1, 6)],
        "X1 a1 0 dantenna_tt0 w=1.26u l=27.78u",
        "X2 a2 0 dantenna_tt0 w=1.26u l=27.78u m=4",
        "X3 a3 0 dpantenna w=1.26u l=27.78u",
        "X4 a4 0 dpantenna_group w=1.26u l=27.78u",
        "X5 a5 0 dpantenna_group w=1.26u l=27.78u m=4",
        *control(["i1", "i3", "dantenna_ratio", "kit_ratio", "dpantenna_ratio"], [
            "op",
            *[f"let i{index} = -i(v{index})" for index in range(1, 6)],
            "let dantenna_ratio = i2 / i1",
            "let kit_ratio = i4 / i3",
            "let dpantenna_ratio = i5 / i3",
        ]),
    ])
    names = ["i1", "i3", "dantenna_ratio", "kit_ratio", "dpantenna_ratio"]
    tie, diode = runner(tmp_path).run([Deck("netlist/group_ties", ties, ["sub", "vss"]),
                                       Deck("netlist/group_diodes", diodes, names)])
    assert tie["sub"] == close(10e-3, rel=1e-6)
    assert tie["vss"] == close(20e-3, rel=1e-6)

    # echo prints six digits
    assert diode["i1"] > 1e-7 and diode["i3"] > 1e-7
    assert diode["dantenna_ratio"] == close(4, rel=1e-5)
    assert diode["kit_ratio"] == close(1, rel=1e-5)
    assert diode["dpantenna_ratio"] == close(4, rel=1e-5)


def out30ma_deck(name, netlist_text, instance, load):
    corner = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
    text = "\n".join([
        f"* sg13g2_IOPadOut30mA c2p to pad, {name}",
        *corner.model_lines(),
        f".temp {corner.temp}",
        "",
        subcircuits(netlist_text, ["sg13g2_IOPadOut30mA"]),
        "Vvdd vdd 0 1.2",
        "Vvss vss 0 0",
        "Viovdd iovdd 0 3.3",
        "Viovss iovss 0 0",
        "Vc2p c2p vss PULSE(0 1.2 0.5n 0.2n 0.2n 20n 40n)",
        instance,
        f"Cload pad 0 {load}",
        *control(["delay", "transition"], [
            "tran 5p 10n",
            "meas tran delay trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1",
            "meas tran low when v(pad)=0.33 rise=1",
            "meas tran high when v(pad)=2.97 rise=1",
            "let transition = high - low",
        ]),
    ])
    return Deck(f"netlist/{name}", text, ["delay", "transition"])


def test_group_of_four_matches_one_pad(tmp_path):
    plain = (ROOT / "netlist/sg13g2_io.sp").read_text()
    group = (ROOT / "netlist/sg13g2_io_group.sp").read_text()
    decks = [
        out30ma_deck("one_pad", plain, "Xdut c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA", "10p"),
        out30ma_deck("group_of_four", group, "Xdut c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA mult=4", "40p"),
    ]
    one, four = runner(tmp_path).run(decks)

    report = ", ".join(f"{name}: one pad {one[name] * 1e12:.3f} ps, mult=4 {four[name] * 1e12:.3f} ps"
                       for name in ("delay", "transition"))
    assert one["delay"] > 0 and one["transition"] > 0, report
    assert abs(four["delay"] - one["delay"]) <= 1e-3 * one["delay"], report
    assert abs(four["transition"] - one["transition"]) <= 5e-3 * one["transition"], report
