import math
import re

from keirow.measure import MeasureError

PARAMETERS = ["P_VDD_V", "P_T_ENABLE_NS", "P_T_WORDLINE_NS", "P_T_LEAD_NS", "P_T_RISE_NS", "P_T_ROW_RISE_NS",
              "P_T_RELEASE_NS", "P_V_RELEASE_V", "P_C_REPLICA_FF", "P_V_DETECTOR_V", "P_I_REPLICA_UA", "P_N_REPLICA_ON", "P_T_SAEC0_NS",
              "P_T_STEP_NS", "P_T_LATCH_NS", "P_T_DOUT_NS", "P_I_STACK_UA", "P_I_LEAK_UA", "P_N_ROWS",
              "P_C_BITLINE_FF", "P_Q_RISE_FC", "P_Q_ROW_RISE_FC", *[f"P_LEVEL{code}_MV" for code in range(8)],
              "P_FLIP_OPEN_MV", "P_FLIP_GOOD_MV"]

# The stimulus writes both words, then reads them back to back as the transistor access run does
FIRST_WORD = 6
SECOND_WORD = 7
MEASURED_EDGE = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# PARAMETER FILE

def params_text(values, generator):
    """The include file of the model, one localparam real a line in the interface's order."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise MeasureError("not a parameter of the model: " + ", ".join(unknown))
    if "\n" in generator:
        raise MeasureError("the generator line must be one line")
    lines = [f"// {generator}"]
    for name in PARAMETERS:
        try:
            value = float(values[name])
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not a number: {values[name]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {values[name]!r}")
        lines.append(f"localparam real {name} = {value:.6g};")
    return "\n".join(lines) + "\n"


def read_params(text):
    """The values of an include file written by params_text, refused when a parameter is missing or garbled."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("//"):
            continue
        match = re.fullmatch(rf"localparam real (P_\w+) = ({NUMBER});", line.strip())
        if not match:
            raise MeasureError(f"line {number} is not a localparam real: {line!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    return found


# STIMULUS

def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def stimulus(saec):
    """The Icarus top level: two writes, then the two reads of the access run, inputs 1 ns after each edge."""
    first, second = checkerboard(FIRST_WORD), checkerboard(SECOND_WORD)
    return f"""`timescale 1ns/1ps
module model_bench;
  logic CLK = 1'b0;
  logic RE = 1'b0;
  logic WE = 1'b0;
  logic TE = 1'b0;
  logic [3:0] RA = 4'd0;
  logic [3:0] WA = 4'd0;
  logic [15:0] DIN = 16'h0000;
  logic [2:0] WWC = 3'd0;
  logic [2:0] SAEC = 3'd{saec};
  wire [15:0] DOUT;

  keirow dut (.CLK(CLK), .RE(RE), .RA(RA), .WE(WE), .WA(WA), .DIN(DIN), .DOUT(DOUT),
              .TE(TE), .WWC(WWC), .SAEC(SAEC));

  // CLOCK
  always #10 CLK = ~CLK;
  always @(posedge CLK) $display("edge %.4f", $realtime);
  always @(DOUT) $display("dout %.4f %h", $realtime, DOUT);

  // CYCLES
  initial begin
    WE = 1'b1; WA = 4'd{FIRST_WORD}; DIN = 16'h{first:04x};
    @(posedge CLK) #1;
    WA = 4'd{SECOND_WORD}; DIN = 16'h{second:04x};
    @(posedge CLK) #1;
    WE = 1'b0; RE = 1'b1; RA = 4'd{FIRST_WORD};
    @(posedge CLK) #1;
    RA = 4'd{SECOND_WORD};
    @(posedge CLK) #1;
    RE = 1'b0;
    @(posedge CLK) #1;
    $display("function_access_ns = %.6f", dut.access_ns({saec}));
    $display("differential_mv = %.6f", dut.differential_mv({saec}));
    $display("replica_ns = %.6f", dut.t_replica());
    for (int code = 0; code < 8; code++)
      $display("weak_level_mv_%0d = %.6f", code, dut.weak_level_mv(code));
    $finish;
  end
endmodule
"""


def model_access(text, edge_index=MEASURED_EDGE,
                 expected=(checkerboard(FIRST_WORD), checkerboard(SECOND_WORD))):
    """Access in ns from the Icarus log: the measured rising edge to the last DOUT change before the next
    edge, after checking the word of each read."""
    edges, changes = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("edge", "dout"):
            continue
        try:
            moment = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"line {number} has no time: {line!r}") from None
        if words[0] == "edge":
            if len(words) != 2:
                raise MeasureError(f"line {number} is garbled: {line!r}")
            edges.append(moment)
        else:
            if len(words) != 3 or not re.fullmatch(r"[0-9a-fA-FxXzZ]{4}", words[2]):
                raise MeasureError(f"line {number} is garbled: {line!r}")
            changes.append((moment, words[2].lower()))
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the clock edges are not in order")
    reads = len(expected)
    first_read = edge_index - reads + 1
    if first_read < 0 or len(edges) < edge_index + 2:
        raise MeasureError(f"{len(edges)} clock edges, the reads need {edge_index + 2}")

    def word_before(moment):
        held = [value for time, value in changes if time < moment]
        return held[-1] if held else None

    for offset, word in enumerate(expected):
        edge = first_read + offset
        value = word_before(edges[edge + 1])
        if value is None or "x" in value or "z" in value:
            raise MeasureError(f"DOUT is {value or 'never set'} before edge {edge + 1}, a read of {word:04x}")
        if int(value, 16) != word:
            raise MeasureError(f"DOUT reads {value}, expected {word:04x}")

    start, stop = edges[edge_index], edges[edge_index + 1]
    inside = [time for time, _ in changes if start < time < stop]
    if not inside:
        raise MeasureError(f"DOUT does not change after the edge at {start:g} ns")
    return max(inside) - start


def printed(text, name):
    """The last number that a log prints as 'name = number'."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not matches:
        raise MeasureError(f"{name} was not printed")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value
