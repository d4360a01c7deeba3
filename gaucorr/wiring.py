# ----------------------------------------------------------------------
# wiring.py  wire loads between the drawn blocks
# ----------------------------------------------------------------------
"""The benches of the models configuration simulate each drawn block from
its own extraction, so the wiring between the blocks is added to them
from the extraction of the whole drawn channel, less what the blocks'
own extractions hold on the ports that each net joins.

A coupling between two nets that the benches drive, every net below but
the code lines, is kept as a capacitor between them. Its value is the
channel's coupling of the pair less the coupling of the two ports inside
each block that holds both. The rest of each net's capacitance goes to
ground, its channel total less its ports' totals and its kept couplings.

A pair is kept only if its remainder is at least 0.01 fF. A smaller
remainder, or a negative one where the blocks hold more than the channel,
is not written and stays in the ground loads, since the totals count it
on both nets. A negative ground remainder is written as 0, and a
capacitor with both ends on one net loads nothing and is skipped."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
BLOCKS = ("gaucorr_array", "gaucorr_bias", "gaucorr_ota", "gaucorr_cmfb", "gaucorr_cds")

# channel net: the block ports on it
NETS = {
    "bus_p":   [("gaucorr_array", "bus_p"), ("gaucorr_cds", "sum_p"), ("gaucorr_ota", "in_n")],
    "bus_n":   [("gaucorr_array", "bus_n"), ("gaucorr_cds", "sum_n"), ("gaucorr_ota", "in_p")],
    "ctia_p":  [("gaucorr_cds", "ctia_p"), ("gaucorr_ota", "out_p"), ("gaucorr_cmfb", "out_p")],
    "ctia_n":  [("gaucorr_cds", "ctia_n"), ("gaucorr_ota", "out_n"), ("gaucorr_cmfb", "out_n")],
    "vbn":     [("gaucorr_bias", "vbn"), ("gaucorr_ota", "vbn"), ("gaucorr_cmfb", "vbn")],
    "vbp":     [("gaucorr_bias", "vbp"), ("gaucorr_ota", "vbp"), ("gaucorr_cmfb", "vbp")],
    "vcm":     [("gaucorr_bias", "vcm"), ("gaucorr_cmfb", "vcm")],
    "cm_ctrl": [("gaucorr_ota", "cm_ctrl"), ("gaucorr_cmfb", "cm_ctrl")],
    "rst_t":   [("gaucorr_cds", "ctia_rst")],
    "rst_b":   [("gaucorr_cds", "ctia_rst_b")],
    "shr_t":   [("gaucorr_cds", "shr")],
    "shr_b":   [("gaucorr_cds", "shr_b")],
    "shs_t":   [("gaucorr_cds", "shs")],
    "shs_b":   [("gaucorr_cds", "shs_b")],
    **{held: [("gaucorr_cds", held)] for held in ("vr_p", "vr_n", "vs_p", "vs_n")},
    **{f"code_{side}{j}": [("gaucorr_array", f"code_{side}{j}")] for side in "tb" for j in range(16)},
}

# names of the nets in the channel's flat extraction, where not the same
FLAT = {"cm_ctrl": "xctia_cm_ctrl"}

# ports of the channel, which the benches reach by their own node names
PORTS = ("ctia_p", "ctia_n", "vr_p", "vr_n", "vs_p", "vs_n")

# the CTIA fixture's names of the same nets
FIXTURE = {"bus_p": "sum_p", "bus_n": "sum_n"}

# Keep the couplings between all nets but the code lines. Inverters drive
# the code lines, which change only during reset, so a coupling to one
# acts as a load to ground.
COUPLED = tuple(net for net in NETS if not net.startswith("code_"))

# Couplings under this go to ground. The includes print them to 0.01 fF,
# and a line for each negligible pair would only crowd the benches.
SMALLEST = 0.01e-15


class WiringError(ValueError):
    pass


UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def capacitors(text):
    """Each capacitor of an extracted netlist as its two nets and value, F."""
    found = []
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"capacitor line without a value: {line!r}")
        match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)F?", words[3])
        if not match:
            raise WiringError(f"capacitor value not a number: {line!r}")
        found.append((words[1], words[2], float(match.group(1)) * UNITS[match.group(2)]))
    if not found:
        raise WiringError("no capacitor in the extracted netlist")
    return [(first, second, value) for first, second, value in found if first != second]


def capacitance(text):
    """Total capacitance of each net of an extracted netlist, F."""
    totals = {}
    for first, second, value in capacitors(text):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def couplings(text):
    """Coupling of each pair of nets of an extracted netlist, F, keyed by the sorted pair."""
    pairs = {}
    for first, second, value in capacitors(text):
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + value
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def kept_couplings(channel, blocks):
    """Coupling kept between each pair of COUPLED nets, F, from the pairs of the channel and of each block."""
    kept = {}
    for index, first in enumerate(COUPLED):
        for second in COUPLED[index + 1:]:
            remainder = coupling(channel, FLAT.get(first, first), FLAT.get(second, second))
            for first_block, first_port in NETS[first]:
                for second_block, second_port in NETS[second]:
                    if first_block == second_block:
                        remainder -= coupling(blocks[first_block], first_port, second_port)
            if remainder >= SMALLEST:
                kept[first, second] = remainder
    return kept


def wire_loads(channel, blocks, kept):
    """Ground load of each channel net, F, from the totals of the channel and of each block and the kept couplings."""
    loads = {}
    for net, ports in NETS.items():
        flat = FLAT.get(net, net)
        if flat not in channel:
            raise WiringError(f"net {flat} is not in the channel's extraction")
        held = 0.0
        for block, port in ports:
            if port not in blocks[block]:
                raise WiringError(f"port {port} of {block} has no capacitance in its extraction")
            held += blocks[block][port]
        coupled = sum(value for pair, value in kept.items() if net in pair)
        loads[net] = channel[flat] - held - coupled
    return loads


def lines(loads, name_of):
    return [f"cw_{net:<8s} {name_of(net):<16s} 0  {max(load, 0.0) * 1e15:.1f}f" for net, load in loads.items()]


def coupling_lines(kept, name_of):
    return [f"cc_{first}_{second}  {name_of(first)}  {name_of(second)}  {value * 1e15:.2f}f"
            for (first, second), value in kept.items()]


def channel_node(net):
    """A net's node in a bench whose channel instance is xdut."""
    if net in PORTS:
        return net
    return f"xdut.xctia.{net}" if net == "cm_ctrl" else f"xdut.{net}"


def write(loads, kept, label):
    files = (("channel_wiring.inc", "wire loads between the blocks of xdut", channel_node),
             ("fixture_wiring.inc", "the same loads on the CTIA fixture's nets", lambda net: FIXTURE.get(net, net)))
    written = []
    for name, title, node in files:
        header = ["* " + "-" * 70, f"* {name}  {title}", "* " + "-" * 70,
                  f"* Generated by python3 -m gaucorr.wiring from the extractions of {label}. Do not edit.",
                  "* A negative ground remainder, where the blocks hold more than the channel, is 0.",
                  "* A coupling between driven nets under 0.01 fF stays in the ground loads.", ""]
        body = (["* loads to ground"] + lines(loads, node) + ["", "* couplings between driven nets"]
                + coupling_lines(kept, node))
        path = ROOT / "benches" / name
        path.write_text("\n".join(header + body) + "\n")
        written.append(path)
    return written


def main(arguments):
    if not arguments:
        raise WiringError("usage: python3 -m gaucorr.wiring LABEL (the commit or run of the extractions)")
    paths = {name: EXTRACTED / f"{name}.spice" for name in ("gaucorr_channel", *BLOCKS)}
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise WiringError(f"extractions missing (make wiring makes them): {', '.join(missing)}")
    channel = paths["gaucorr_channel"].read_text()
    blocks = {name: paths[name].read_text() for name in BLOCKS}
    kept = kept_couplings(couplings(channel), {name: couplings(text) for name, text in blocks.items()})
    loads = wire_loads(capacitance(channel), {name: capacitance(text) for name, text in blocks.items()}, kept)
    for net, load in loads.items():
        print(f"* {net:<8s} {load * 1e15:8.2f} fF")
    for (first, second), value in kept.items():
        print(f"* {first:<8s} {second:<8s} {value * 1e15:8.2f} fF")
    for path in write(loads, kept, " ".join(arguments)):
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
