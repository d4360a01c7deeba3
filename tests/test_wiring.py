# ----------------------------------------------------------------------
# test_wiring.py  wire loads between the blocks on known netlists
# ----------------------------------------------------------------------
import pytest

from gaucorr import wiring

CHANNEL = """* a channel
C0 bus_p vss 30f
C1 bus_p bus_n 2e-15
C2 bus_n vss 31f
X1 bus_p vss nfet
"""


def test_capacitance_adds_both_ends_and_units():
    totals = wiring.capacitance(CHANNEL)
    assert totals["bus_p"] == pytest.approx(32e-15)
    assert totals["bus_n"] == pytest.approx(33e-15)
    assert totals["vss"] == pytest.approx(61e-15)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.capacitance("C0 a b lots\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.capacitance("X1 a b nfet\n")


def blocks(value):
    totals = {port: value for block, ports in ((b, [p for net in wiring.NETS.values() for bb, p in net if bb == b])
                                               for b in wiring.BLOCKS) for port in ports}
    return {block: dict(totals) for block in wiring.BLOCKS}


def test_load_is_the_channel_less_the_blocks():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS}
    loads = wiring.wire_loads(channel, blocks(10e-15))
    assert loads["bus_p"] == pytest.approx(70e-15)      # three ports on it
    assert loads["vcm"] == pytest.approx(80e-15)        # two
    assert loads["rst_t"] == pytest.approx(90e-15)      # one


def test_net_missing_from_the_channel_fails():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS if net != "vbn"}
    with pytest.raises(wiring.WiringError, match="vbn"):
        wiring.wire_loads(channel, blocks(10e-15))


def test_port_missing_from_a_block_fails():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS}
    held = blocks(10e-15)
    del held["gaucorr_cds"]["sum_p"]
    with pytest.raises(wiring.WiringError, match="sum_p of gaucorr_cds"):
        wiring.wire_loads(channel, held)


def test_negative_remainder_is_written_as_zero():
    assert wiring.lines({"bus_p": -1e-15}, lambda net: net) == ["cw_bus_p    bus_p            0  0.0f"]
