import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from keirow import measure
from keirow.spice import ROOT, SimulationError

PERIOD = 20e-9
EDGE = 150e-12
FIRST_EDGE = 10e-9
INPUT_DELAY = 1e-9
SAMPLE_BEFORE_EDGE = 0.2e-9
RAMP = 2e-9
WORDS = 16
BITS = 16


@dataclass
class Cycle:
    read: int | None = None
    write: int | None = None
    data: int = 0
    expected: int | None = None
    te: int | None = None
    read_arrival: float = INPUT_DELAY
    write_arrival: float = INPUT_DELAY
    te_arrival: float = INPUT_DELAY


@dataclass
class Stimulus:
    cycles: list
    saec: int
    wwc: int = 0
    te: int = 0
    initial: dict = field(default_factory=dict)
    period: float = PERIOD
    high: float | None = None
    stop_after: int | None = None
    stop_time: float = 0.0

    @property
    def high_phase(self):
        return self.period / 2 if self.high is None else self.high

    def edge(self, index):
        """The rising clock edge that starts a cycle. Edges after the stopped cycle come the stop's time later."""
        stopped = self.stop_after is not None and index > self.stop_after
        return FIRST_EDGE + index * self.period + (self.stop_time if stopped else 0.0)

    def fall(self, index):
        return self.edge(index) + self.high_phase

    @property
    def stop(self):
        return self.edge(len(self.cycles))

    def sample_times(self):
        return [self.edge(index + 1) - SAMPLE_BEFORE_EDGE for index in range(len(self.cycles))]


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def pwl(levels, vdd):
    """A PWL source text from (time, level) steps with the bench's input edge."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level == points[-1][1]:
            continue
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{time:.9e} {level * vdd:.4g}" for time, level in points) + ")"


def clock_source(stimulus, vdd):
    """A pulse, or where the clock stops, one rise and fall a cycle with the stop in the low phase."""
    high = stimulus.high_phase
    if not EDGE < high < stimulus.period - EDGE:
        raise SimulationError(f"a high phase of {high:g} s leaves no room for the clock's edges")
    if stimulus.stop_after is None:
        return (f"pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                f"{high - EDGE:.4e} {stimulus.period:.4e})")
    if not 0 <= stimulus.stop_after < len(stimulus.cycles) or stimulus.stop_time <= 0:
        raise SimulationError("the clock stops after a cycle outside the stimulus or for no time")
    points = [(0.0, 0)]
    for index in range(len(stimulus.cycles) + 1):
        points += [(stimulus.edge(index) - EDGE / 2, 0), (stimulus.edge(index) + EDGE / 2, 1),
                   (stimulus.fall(index) - EDGE / 2, 1), (stimulus.fall(index) + EDGE / 2, 0)]
    return "pwl(" + " ".join(f"{time:.9e} {level * vdd:.4g}" for time, level in points) + ")"


def input_levels(stimulus):
    """Logic level of every input pin against time. A cycle's values arrive an arrival time after the
    edge before the one that samples them, one input delay unless the cycle moves its group."""
    pins = {"RE": [], "WE": []}
    pins.update({f"RA{bit}": [] for bit in range(4)})
    pins.update({f"WA{bit}": [] for bit in range(4)})
    pins.update({f"DIN{bit}": [] for bit in range(BITS)})
    for index, cycle in enumerate(stimulus.cycles):
        before = stimulus.edge(index - 1)
        read_time = 0.0 if index == 0 else before + cycle.read_arrival
        write_time = 0.0 if index == 0 else before + cycle.write_arrival
        read = cycle.read if cycle.read is not None else 0
        write = cycle.write if cycle.write is not None else 0
        pins["RE"].append((read_time, int(cycle.read is not None)))
        pins["WE"].append((write_time, int(cycle.write is not None)))
        for bit in range(4):
            pins[f"RA{bit}"].append((read_time, (read >> bit) & 1))
            pins[f"WA{bit}"].append((write_time, (write >> bit) & 1))
        for bit in range(BITS):
            pins[f"DIN{bit}"].append((write_time, (cycle.data >> bit) & 1))
    return _in_order(pins)


def te_levels(stimulus):
    """TE against time where cycles set it, else None for the stimulus's static level."""
    if all(cycle.te is None for cycle in stimulus.cycles):
        return None
    levels = [(0.0, stimulus.te)]
    for index, cycle in enumerate(stimulus.cycles):
        if cycle.te is None:
            continue
        if index == 0:
            levels[0] = (0.0, cycle.te)
        else:
            levels.append((stimulus.edge(index - 1) + cycle.te_arrival, cycle.te))
    return _in_order({"TE": levels})["TE"]


def _in_order(pins):
    for pin, levels in pins.items():
        times = [time for time, _ in levels]
        if any(later <= earlier + EDGE for earlier, later in zip(times, times[1:])):
            raise SimulationError(f"{pin} changes again within one input edge")
    return pins


def array_is_flat(netlist):
    """True when the array subcircuit in a netlist file holds devices, as an extraction does, not bitcells."""
    path = Path(netlist) if netlist else None
    if path is None or not path.is_file():
        raise SimulationError(f"the netlist {netlist or '(unset)'} is missing")
    match = re.search(r"^\.subckt\s+array\b(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{path} has no array subcircuit")
    body = [line.split() for line in match.group(1).splitlines() if line[:1] in ("x", "X")]
    if not body:
        raise SimulationError(f"{path} has an empty array subcircuit")
    return not any(words[-1].lower() == "bitcell" for words in body)


def stored_node(word, bit, node, flat):
    """The name of a cell's storage node; extraction flattens x1/q into x1_q."""
    cell = f"xkeirow.xarray.x{word}_{bit}"
    return f"{cell}_{node}" if flat else f"{cell}.{node}"


def deck(stimulus, vdd, max_step=0.2e-9, probes=(), netlist=None, bypass=False, monitors=True, extra=()):
    """The whole-macro transient of a stimulus, saving DOUT, CLK and the probes, and with monitors VGND,
    the supply current and RWL. Extra lines of the bench go in before the analysis."""
    lines = [f".include {ROOT / 'cells' / 'keirow.spice'}",
             "",
             "* SUPPLIES",
             f"VVDD VDD 0 pwl(0 0 {RAMP:.3e} {vdd})",
             "VVSS VSS 0 0",
             "VVGND VGND_SOURCE 0 0",
             "RVGND VGND_SOURCE VGND 10",
             "",
             "* CLOCK",
             f"VCLK CLK_SOURCE 0 {clock_source(stimulus, vdd)}",
             "RCLK CLK_SOURCE CLK 200",
             "",
             "* INPUTS"]
    for pin, levels in input_levels(stimulus).items():
        lines.append(f"V{pin} {pin}_SOURCE 0 {pwl(levels, vdd)}")
        lines.append(f"R{pin} {pin}_SOURCE {pin} 1k")
    te = te_levels(stimulus)
    if te is not None:
        lines.append(f"VTE TE_SOURCE 0 {pwl(te, vdd)}")
        lines.append("RTE TE_SOURCE TE 1k")
    static = {} if te is not None else {"TE": stimulus.te}
    static.update({f"WWC{bit}": (stimulus.wwc >> bit) & 1 for bit in range(3)})
    static.update({f"SAEC{bit}": (stimulus.saec >> bit) & 1 for bit in range(3)})
    for pin, level in static.items():
        lines.append(f"V{pin} {pin}_SOURCE 0 {level * vdd}")
        lines.append(f"R{pin} {pin}_SOURCE {pin} 1k")
    lines += ["", "* LOADS"]
    lines += [f"CDOUT{bit} DOUT{bit} 0 20f" for bit in range(BITS)]
    lines += ["", "* MACRO",
              "XKEIROW VDD VSS VGND CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3",
              "+ " + " ".join(f"DIN{bit}" for bit in range(BITS)),
              "+ " + " ".join(f"DOUT{bit}" for bit in range(BITS)),
              "+ TE WWC0 WWC1 WWC2 SAEC0 SAEC1 SAEC2 keirow"]
    if stimulus.initial:
        # The array comes from signoff's netlist, drawn and extracted or, with --schematic, as bitcells
        flat = array_is_flat(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        lines += ["", "* STORED WORDS"]
        for word, value in stimulus.initial.items():
            for bit in range(BITS):
                one = (value >> bit) & 1
                lines.append(f".ic v({stored_node(word, bit, 'q', flat)})={one * vdd} "
                             f"v({stored_node(word, bit, 'qb', flat)})={(1 - one) * vdd}")
    saved = [f"v(dout{bit})" for bit in range(BITS)] + ["v(clk)"]
    if monitors:
        saved += ["v(vgnd)", "vvdd#branch"] + [f"v(xkeirow.rwl{word})" for word in range(WORDS)]
    saved += list(probes)
    lines += list(extra)
    lines += ["", "* ANALYSIS",
              ".options klu bypass=1" if bypass else ".options klu",
              f".tran 20p {stimulus.stop:.4e} 0 {max_step:.3e}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              "run",
              "wrdata macro.data " + " ".join(saved),
              ".endc"]
    return "\n".join(lines)


def waveforms(folder):
    """The saved waveforms of a macro run, by lower-case vector name."""
    return {name.lower(): values for name, values in measure.read_table(folder / "macro.data").items()}
