import pytest

from hamstack.netlist import NetlistError, read_devices, read_mos_devices

EXPECTED = [
    ("xdut.xqf", "vcc", "inp", "xdut.swp", "0", "4"),
    ("xdut.xqf2", "vcc", "inn", "xdut.swn", "0", "4"),
    ("xdut.xtail.xqm", "xdut.tail", "isw", "xdut.xtail.em", "0", "8"),
    ("xdut.xout.xq3p_a", "outp", "xdut.xout.b3p", "xdut.xout.x2p", "0", "10"),
    ("xdut.xout.xq3p_b", "outp", "xdut.xout.b3p", "xdut.xout.x2p", "0", "10"),
    ("xdut.xout.xq2p_a", "xdut.xout.x2p", "xdut.xout.b2p", "xdut.xout.x1p", "0", "10"),
    ("xdut.xout.xq1p_a", "xdut.xout.x1p", "xdut.swn", "xdut.tail", "0", "10"),
    ("xdut.xout.xq3n_a", "outn", "xdut.xout.b3n", "xdut.xout.x2n", "0", "10"),
    ("xdut.xout.xq2n_a", "xdut.xout.x2n", "xdut.xout.b2n", "xdut.xout.x1n", "0", "10"),
    ("xdut.xout.xq1n_a", "xdut.xout.x1n", "xdut.swp", "xdut.tail", "0", "10"),
]


def test_devices_of_two_level_hierarchy(stack_case):
    devices = read_devices(stack_case / "run.sp")
    found = [(device.name, device.collector, device.base, device.emitter, device.substrate, device.nx)
             for device in devices]
    assert found == EXPECTED


def deck(folder, body, cells=""):
    (folder / "cells.spice").write_text(cells)
    path = folder / "run.sp"
    path.write_text("* title\n.include cells.spice\n" + body + ".end\n")
    return path


def test_title_line_is_not_read(generated):
    path = generated / "run.sp"
    path.write_text("xq1 c b e 0 npn13G2 nx=1\nxq2 c2 b e 0 npn13G2 nx=2\n.end\n")
    assert [device.name for device in read_devices(path)] == ["xq2"]


def test_comments_and_continuations(generated):
    body = ("XA c b  ; e 0 npn13G2\n"
            "+ e 0 $ trailing\n"
            "* xq9 c b e 0 npn13G2\n"
            "+ npn13G2 NX = 3\n")
    devices = read_devices(deck(generated, body))
    assert [(device.name, device.emitter, device.nx) for device in devices] == [("xa", "e", "3")]


def test_ports_map_to_parent_nodes(generated):
    cells = (".subckt inner c e\nxq c b e gnd npn13g2\n.ends\n"
             ".subckt outer top bottom params: gain=1\nxi top mid inner\nxj mid bottom inner\n.ends\n")
    devices = read_devices(deck(generated, "x1 vcc 0 outer gain=2\n", cells))
    assert [(device.name, device.collector, device.emitter, device.base, device.substrate) for device in devices] == [
        ("x1.xi.xq", "vcc", "x1.mid", "x1.xi.b", "gnd"),
        ("x1.xj.xq", "x1.mid", "0", "x1.xj.b", "gnd"),
    ]


BROKEN = {
    "port_count": ("x1 a b c outer\n", ".subckt outer a b\nxq a b b 0 npn13g2\n.ends\n", "has 3 nodes"),
    "npn_pins": ("xq a b c npn13g2\n", "", "takes C B E S"),
    "unknown_model": ("x1 a b missing\n", "", "neither defined nor a kit device"),
    "no_ends": ("x1 a b outer\n", ".subckt outer a b\n", "has no .ends"),
    "stray_ends": ("", ".ends\n", "without .subckt"),
    "self_instance": ("x1 a b loop\n", ".subckt loop a b\nx2 a b loop\n.ends\n", "nest deeper"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_netlist_raises(generated, case):
    body, cells, message = BROKEN[case]
    with pytest.raises(NetlistError, match=message):
        read_devices(deck(generated, body, cells))


def test_missing_include(generated):
    path = generated / "run.sp"
    path.write_text("* title\n.include nothing.spice\n.end\n")
    with pytest.raises(NetlistError, match="not found"):
        read_devices(path)


def test_missing_deck(generated):
    with pytest.raises(NetlistError, match="no such file"):
        read_devices(generated / "run.sp")


# MOS DEVICES
def test_mos_devices_of_two_level_hierarchy(stack_case):
    devices = read_mos_devices(stack_case / "run.sp")
    assert [(device.name, device.model, device.drain, device.gate, device.source, device.bulk)
            for device in devices] == [
        ("xdut.xout.xmkap", "sg13_hv_nmos", "xdut.xout.x1p", "xdut.xout.vka", "0", "0"),
    ]


def test_mos_devices_through_ports_in_netlist_order(generated):
    cells = (".subckt mirror in out vdd\n"
             "xp1 in in vdd vdd sg13_hv_pmos w=10u l=1u\n"
             "xp2 out in vdd vdd sg13_hv_pmos w=10u l=1u\n"
             "xq out b e 0 npn13g2\n"
             ".ends\n"
             ".subckt top vdd\n"
             "xm ref ref 0 0 sg13_lv_nmos w=1u l=0.13u\n"
             "xa ref node vdd mirror\n"
             ".ends\n")
    devices = read_mos_devices(deck(generated, "x1 vcc top\n", cells))
    assert [(device.name, device.model, device.drain, device.gate, device.source, device.bulk)
            for device in devices] == [
        ("x1.xm", "sg13_lv_nmos", "x1.ref", "x1.ref", "0", "0"),
        ("x1.xa.xp1", "sg13_hv_pmos", "x1.ref", "x1.ref", "vcc", "vcc"),
        ("x1.xa.xp2", "sg13_hv_pmos", "x1.node", "x1.ref", "vcc", "vcc"),
    ]
    assert [device.name for device in read_devices(generated / "run.sp")] == ["x1.xa.xq"]


def test_mos_with_three_pins_fails(generated):
    with pytest.raises(NetlistError, match="sg13_lv_nmos takes D G S B"):
        read_mos_devices(deck(generated, "xm d g s sg13_lv_nmos w=1u l=0.13u\n"))
