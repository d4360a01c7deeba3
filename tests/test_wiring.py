# ----------------------------------------------------------------------
# test_wiring.py  wire loads between the blocks on known netlists
# ----------------------------------------------------------------------
import pytest

from gaucorr import wiring


def femtofarads(value):
    """Match a capacitance in F to a part in 1e9, without pytest's 1e-12 absolute slack."""
    return pytest.approx(value * 1e-15, rel=1e-9, abs=0)


CHANNEL = """* a channel
C0 bus_p vss 30f
C1 bus_p bus_n 2e-15
C2 bus_n vss 31f
X1 bus_p vss nfet
"""


def test_capacitance_adds_both_ends_and_units():
    totals = wiring.capacitance(CHANNEL)
    assert totals["bus_p"] == femtofarads(32)
    assert totals["bus_n"] == femtofarads(33)
    assert totals["vss"] == femtofarads(61)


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
    loads = wiring.wire_loads(channel, blocks(10e-15), {})
    assert loads["bus_p"] == femtofarads(70)      # three ports on it
    assert loads["vcm"] == femtofarads(80)        # two
    assert loads["rst_t"] == femtofarads(90)      # one


def test_net_missing_from_the_channel_fails():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS if net != "vbn"}
    with pytest.raises(wiring.WiringError, match="vbn"):
        wiring.wire_loads(channel, blocks(10e-15), {})


def test_port_missing_from_a_block_fails():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS}
    held = blocks(10e-15)
    del held["gaucorr_cds"]["sum_p"]
    with pytest.raises(wiring.WiringError, match="sum_p of gaucorr_cds"):
        wiring.wire_loads(channel, held, {})


def test_negative_remainder_is_written_as_zero():
    assert wiring.lines({"bus_p": -1e-15}, lambda net: net) == ["cw_bus_p    bus_p            0  0.0f"]


def test_garbled_coupling_line_fails():
    with pytest.raises(wiring.WiringError, match="without a value"):
        wiring.couplings("C12 vr_n vs_n\n")
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.couplings("C12 vr_n vs_n 8.2x\n")


def test_couplings_add_repeated_pairs_in_either_order():
    pairs = wiring.couplings("C1 vr_n vs_n 5f\nC2 vs_n vr_n 3.25e-15\nC3 vr_n vss 40f\n")
    assert pairs == {("vr_n", "vs_n"): femtofarads(8.25), ("vr_n", "vss"): femtofarads(40)}


def test_capacitor_on_one_net_loads_nothing():
    text = "C1 vs_p vs_p 4f\nC2 vs_p vss 10f\n"
    assert wiring.capacitance(text) == {"vs_p": femtofarads(10), "vss": femtofarads(10)}
    assert wiring.couplings(text) == {("vs_p", "vss"): femtofarads(10)}


# known netlists: 100 fF from each channel net and 10 fF from each block port to vss
def extracted(channel_lines=(), block_lines=None):
    grounds = [f"C{index} {wiring.FLAT.get(net, net)} vss 100f" for index, net in enumerate(wiring.NETS)]
    channel = "\n".join(grounds + list(channel_lines)) + "\n"
    blocks = {}
    for block in wiring.BLOCKS:
        ports = [port for net in wiring.NETS.values() for owner, port in net if owner == block]
        grounds = [f"C{index} {port} vss 10f" for index, port in enumerate(ports)]
        blocks[block] = "\n".join(grounds + list((block_lines or {}).get(block, ()))) + "\n"
    kept = wiring.kept_couplings(wiring.couplings(channel),
                                 {name: wiring.couplings(text) for name, text in blocks.items()})
    loads = wiring.wire_loads(wiring.capacitance(channel),
                              {name: wiring.capacitance(text) for name, text in blocks.items()}, kept)
    return kept, loads


@pytest.mark.parametrize("channel_pair, block_pair", [("vr_n vs_n", "vr_n vs_n"), ("vs_n vr_n", "vs_n vr_n"),
                                                      ("vr_n vs_n", "vs_n vr_n"), ("vs_n vr_n", "vr_n vs_n")])
def test_held_coupling_is_kept_less_the_blocks_own(channel_pair, block_pair):
    kept, loads = extracted([f"C90 {channel_pair} 8.26732e-15"], {"gaucorr_cds": [f"C90 {block_pair} 1.5f"]})
    assert kept == {("vr_n", "vs_n"): femtofarads(6.76732)}
    assert loads["vr_n"] == femtofarads(90)       # 108.26732 - 11.5 - 6.76732
    assert loads["vs_n"] == femtofarads(90)
    assert loads["vr_p"] == femtofarads(90)


def test_every_block_holding_both_ports_is_subtracted():
    kept, loads = extracted(["C90 ctia_p ctia_n 5f"], {"gaucorr_ota": ["C90 out_p out_n 1f"],
                                                      "gaucorr_cmfb": ["C90 out_n out_p 0.5f"],
                                                      "gaucorr_cds": ["C90 ctia_p ctia_n 0.25f"]})
    assert kept == {("ctia_p", "ctia_n"): femtofarads(3.25)}
    assert loads["ctia_p"] == femtofarads(70)     # 105 - 31.75 - 3.25
    assert loads["ctia_n"] == femtofarads(70)


def test_flat_name_is_used_in_the_channel():
    kept, loads = extracted(["C90 xctia_cm_ctrl vcm 2f"])
    assert kept == {("vcm", "cm_ctrl"): femtofarads(2)}
    assert loads["cm_ctrl"] == femtofarads(80)
    assert loads["vcm"] == femtofarads(80)


def test_ground_load_is_reduced_by_exactly_the_kept_coupling():
    channel = {wiring.FLAT.get(net, net): 100e-15 for net in wiring.NETS}
    loads = wiring.wire_loads(channel, blocks(10e-15), {("vr_n", "vs_n"): 3e-15, ("vr_p", "vr_n"): 1e-15})
    assert loads["vr_n"] == femtofarads(86)
    assert loads["vs_n"] == femtofarads(87)
    assert loads["vr_p"] == femtofarads(89)
    assert loads["vs_p"] == femtofarads(90)


def test_coupling_to_a_code_line_goes_to_ground():
    kept, loads = extracted(["C90 bus_p code_t3 2f", "C91 code_t3 code_b3 1f"])
    assert kept == {}
    assert loads["bus_p"] == femtofarads(72)      # 102 - 30
    assert loads["code_t3"] == femtofarads(93)    # 103 - 10


def test_coupling_below_the_threshold_goes_to_ground():
    kept, loads = extracted(["C90 vr_p vs_p 0.009f", "C91 vr_n vs_n 0.02f"])
    assert kept == {("vr_n", "vs_n"): femtofarads(0.02)}
    assert loads["vr_p"] == femtofarads(90.009)
    assert loads["vr_n"] == femtofarads(90)


def test_negative_coupling_is_not_written_nor_taken_off():
    kept, loads = extracted(["C90 vr_p vs_p 1f"], {"gaucorr_cds": ["C90 vr_p vs_p 3f"]})
    assert kept == {}
    assert loads["vr_p"] == femtofarads(88)       # 101 - 13


def test_coupling_lines_name_the_nodes():
    kept = {("vr_n", "vs_n"): 8.26732e-15, ("bus_p", "cm_ctrl"): 0.5e-15}
    assert wiring.coupling_lines(kept, wiring.channel_node) == [
        "cc_vr_n_vs_n  vr_n  vs_n  8.27f", "cc_bus_p_cm_ctrl  xdut.bus_p  xdut.xctia.cm_ctrl  0.50f"]
    fixture = wiring.coupling_lines(kept, lambda net: wiring.FIXTURE.get(net, net))
    assert fixture[1] == "cc_bus_p_cm_ctrl  sum_p  cm_ctrl  0.50f"


def test_both_includes_carry_the_couplings_after_the_loads(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    written = wiring.write({"bus_p": 46e-15, "vr_n": 18e-15}, {("bus_p", "vr_n"): 1.234e-15}, "a test layout")
    assert [path.name for path in written] == ["channel_wiring.inc", "fixture_wiring.inc"]
    for path, coupled in zip(written, ("cc_bus_p_vr_n  xdut.bus_p  vr_n  1.23f", "cc_bus_p_vr_n  sum_p  vr_n  1.23f")):
        text = path.read_text().splitlines()
        assert any("Generated" in line and "a test layout" in line for line in text)
        assert text[-1] == coupled
        assert text.index(coupled) > max(index for index, line in enumerate(text) if line.startswith("cw_"))
