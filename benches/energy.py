import re
import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import (BITS, Cycle, Stimulus, array_is_flat, checkerboard, deck, stored_node,  # noqa: E402
                          waveforms)
from keirow.spice import ROOT, Corner, SimulationError, bench, codes, load_bench, run  # noqa: E402

PATTERN = load_bench("pattern")
TOP = ROOT / "cells" / "keirow.spice"

# The tap string feeds every write driver's weak leg, so it is counted with them
BLOCKS = {"control": ["XCONTROL"],
          "decoder": ["XDECODER"],
          "readout": [f"XREAD{bit}" for bit in range(BITS)],
          "replica": ["XREPLICA"],
          "write": ["XTAPS"] + [f"XWRITE{bit}" for bit in range(BITS)],
          "array": ["XARRAY"]}

TOLERANCE_PCT = 0.5
BITLINES = ("v(xkeirow.rbl0)", "v(xkeirow.rblb0)")

# Words 6 and 7 are bitwise inverses, so every DOUT toggles between reads of them, and every write
# of word 3 stores the inverse of what it holds. Cycle 0 settles the state and is not counted.
# Reads of one word, which leave DOUT standing, separate the outputs' share of a read.
READ_WORDS = (6, 7, 6, 7)
WRITTEN = 3
INITIAL = {WRITTEN: checkerboard(1), 6: checkerboard(6), 7: checkerboard(7)}
OPERATIONS = {
    "read": [Cycle(read=word, expected=checkerboard(word)) for word in READ_WORDS],
    "read_same": [Cycle(read=READ_WORDS[0], expected=checkerboard(READ_WORDS[0])) for _ in READ_WORDS],
    "write": [Cycle(write=WRITTEN, data=checkerboard(index)) for index in range(len(READ_WORDS))],
    "both": [Cycle(read=word, expected=checkerboard(word), write=WRITTEN, data=checkerboard(index))
             for index, word in enumerate(READ_WORDS)],
    "clock": [Cycle() for _ in READ_WORDS],
}


# SPLIT SUPPLIES

def supply_node(block):
    return f"VDD_{block.upper()}"


def supply_branch(block):
    return f"v.xkeirow.vsupply_{block}#branch"


def split_supplies(text):
    """The top level with each block's VDD pin on a node of its own, fed from VDD through a 0 V source."""
    owner = {instance: block for block, instances in BLOCKS.items() for instance in instances}
    statements = re.split(r"\n(?!\+)", text)
    found = set()
    for index, statement in enumerate(statements):
        if not statement[:1] in ("x", "X"):
            continue
        instance = statement.split()[0].upper()
        if instance not in owner:
            raise SimulationError(f"{instance} of the top level belongs to no block")
        statements[index], count = re.subn(r"(?<!\S)VDD(?!\S)", supply_node(owner[instance]), statement,
                                           flags=re.I)
        if count != 1:
            raise SimulationError(f"{instance} has {count} VDD pins, not one")
        found.add(instance)
    missing = sorted(set(owner) - found)
    if missing:
        raise SimulationError("the top level has no " + ", ".join(missing))

    ends = [index for index, statement in enumerate(statements) if re.match(r"\.ends\b", statement, re.I)]
    if len(ends) != 1:
        raise SimulationError(f"the top level has {len(ends)} .ends lines, not one")
    sources = ["* SPLIT SUPPLIES"] + [f"VSUPPLY_{block.upper()} VDD {supply_node(block)} 0" for block in BLOCKS]
    statements[ends[0]:ends[0]] = sources + [""]
    return "\n".join(statements)


def split_run(corner, name, stimulus, probes=()):
    """A whole-macro run of a stimulus with split supplies, in a run folder of its own, and its waveforms."""
    own = corner.in_folder(name)
    top = own.folder / "keirow_split.spice"
    top.write_text(split_supplies(TOP.read_text()))
    saved = [supply_branch(block) for block in BLOCKS] + list(probes)
    text = deck(stimulus, corner.vdd, max_step=PATTERN.MAX_STEP, probes=saved,
                netlist=corner.netlist, bypass=PATTERN.BYPASS)
    include = f".include {TOP}"
    if text.count(include) != 1:
        raise SimulationError(f"the macro deck does not include {TOP} once")
    run(own, name, text.replace(include, f".include {top}"))
    return waveforms(own.folder)


# MEASUREMENT

def energies(table, vdd, edges):
    """Per cycle between the edges, each block's energy from VDD and the whole supply's."""
    time = table["time"]
    blocks = {block: [vdd * charge for charge in measure.window_integrals(time, table[supply_branch(block)], edges)]
              for block in BLOCKS}
    whole = [vdd * charge for charge in measure.window_integrals(time, -table["vvdd#branch"], edges)]
    return blocks, whole


def wrong_bits(stimulus, table, traces, vdd, expected):
    """Wrong bits of the words sampled from 16 traces at the end of some cycles, from {cycle index: word}."""
    if not expected:
        return 0
    times = stimulus.sample_times()
    words = measure.sampled_words(table["time"], traces, vdd, [times[index] for index in expected])
    return measure.wrong_bits(words, list(expected.values()))


def check(name, stimulus, table, vdd, flat):
    """Every read returns its word and every write of the written word is stored."""
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]
    reads = {index: cycle.expected for index, cycle in enumerate(stimulus.cycles) if cycle.expected is not None}
    wrong = wrong_bits(stimulus, table, douts, vdd, reads)
    if wrong:
        raise SimulationError(f"{name}: {wrong} wrong bits read")
    if flat is None:
        return
    cells = [table[f"v({stored_node(WRITTEN, bit, 'q', flat)})"] for bit in range(BITS)]
    writes = {index: cycle.data for index, cycle in enumerate(stimulus.cycles) if cycle.write is not None}
    wrong = wrong_bits(stimulus, table, cells, vdd, writes)
    if wrong:
        raise SimulationError(f"{name}: {wrong} wrong bits stored in word {WRITTEN}")


def block_shares(name, blocks, whole):
    """Each block's share in percent of a total over cycles, after checking the blocks add up to the supply."""
    shares, error = measure.shares_pct({block: sum(values) for block, values in blocks.items()}, sum(whole),
                                       TOLERANCE_PCT)
    print(f"{name}_block_sum_error_pct = {error:.3f}")
    return shares


# RUNS

def operation(corner, name, cycles, flat):
    """Energy per cycle of one operation, the mean over the cycles after the first."""
    stimulus = Stimulus(cycles, saec=codes(corner.name, "saec"), initial=INITIAL)
    probes = [f"v({stored_node(WRITTEN, bit, 'q', flat)})" for bit in range(BITS)] + list(BITLINES)
    table = split_run(corner, f"energy_{name}", stimulus, probes)
    check(name, stimulus, table, corner.vdd, flat)

    edges = [stimulus.edge(index) for index in range(1, len(cycles) + 1)]
    if any(cycle.read is not None for cycle in cycles):
        counted = table["time"] >= edges[0]
        lowest = min(float(table[bitline][counted].min()) for bitline in BITLINES)
        print(f"bitline_swing_{name}_mv = {(corner.vdd - lowest) * 1e3:.1f}")
    blocks, whole = energies(table, corner.vdd, edges)
    block_shares(name, blocks, whole)
    mean = sum(whole) / len(whole)
    print(f"energy_{name}_pj = {mean * 1e12:.3f}")
    print(f"idd_{name}_ua = {mean / (corner.vdd * stimulus.period) * 1e6:.2f}")
    for block, values in blocks.items():
        print(f"energy_{name}_{block}_pj = {sum(values) / len(values) * 1e12:.3f}")
    print(f"# {name}, cycles 1 to {len(whole)}: " + " ".join(f"{value * 1e12:.3f}" for value in whole) + " pJ")


def pattern(corner):
    """Each block's share of the supply's energy over the pattern bench's current window."""
    stimulus = Stimulus(PATTERN.cycles(), saec=codes(corner.name, "saec"))
    table = split_run(corner, "energy_pattern", stimulus)
    # The pattern bench checks its own writes by reading them back
    check("pattern", stimulus, table, corner.vdd, None)

    window = [stimulus.edge(PATTERN.CURRENT_FIRST), stimulus.edge(PATTERN.CURRENT_LAST)]
    blocks, whole = energies(table, corner.vdd, window)
    shares = block_shares("pattern", blocks, whole)
    cycles = PATTERN.CURRENT_LAST - PATTERN.CURRENT_FIRST
    print(f"idd_ua = {whole[0] / (corner.vdd * cycles * stimulus.period) * 1e6:.2f}")
    print(f"energy_pattern_pj = {whole[0] / cycles * 1e12:.3f}")
    for block, values in blocks.items():
        print(f"energy_pattern_{block}_pj = {values[0] / cycles * 1e12:.3f}")
        print(f"share_{block}_pct = {shares[block]:.2f}")


def main():
    corner = Corner()
    flat = array_is_flat(corner.netlist)
    for name, cycles in OPERATIONS.items():
        operation(corner, name, cycles, flat)
    pattern(corner)


if __name__ == "__main__":
    bench("energy", main)
