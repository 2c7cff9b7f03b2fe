import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class MonostableError(MeasureError):
    pass


class UnresolvedError(MeasureError):
    pass


# INPUT CHECKS

def _trace(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} has a non-finite value at index {bad[0]}")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _time_axis(t, minimum=2):
    t = _trace("time", t, minimum)
    if np.any(np.diff(t) < 0):
        index = int(np.flatnonzero(np.diff(t) < 0)[0])
        raise MeasureError(f"time is not sorted: {t[index + 1]:g} follows {t[index]:g}")
    return t


def _waveform(t, v, name="waveform"):
    t = _time_axis(t)
    v = _trace(name, v, 2)
    _same_length("time", t, name, v)
    return t, v


# TABLES

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header of vector names (write with wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_line}: repeated vector name in header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# BUTTERFLY

def butterfly_snm(q, qb_of_q, qb, q_of_qb):
    q = _trace("q", q, 3)
    qb_of_q = _trace("qb_of_q", qb_of_q, 3)
    qb = _trace("qb", qb, 3)
    q_of_qb = _trace("q_of_qb", q_of_qb, 3)
    _same_length("q", q, "qb_of_q", qb_of_q)
    _same_length("qb", qb, "q_of_qb", q_of_qb)
    for name, sweep in (("q", q), ("qb", qb)):
        if np.any(np.diff(sweep) <= 0):
            raise MeasureError(f"swept {name} is not strictly increasing")

    # Both curves are extended flat past the sweep ends, so the two stable crossings
    # near the rails always lie inside the common range rather than on its edge.
    first = _extend(q, qb_of_q)
    second = _extend(qb, q_of_qb)
    first_u, first_v = _rotate(first[0], first[1], "QB against Q")
    second_u, second_v = _rotate(second[1], second[0], "Q against QB")

    low = max(first_u[0], second_u[0])
    high = min(first_u[-1], second_u[-1])
    if low >= high:
        raise MeasureError("the two butterfly curves do not overlap")
    u = np.union1d(first_u, second_u)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, first_u, first_v) - np.interp(u, second_u, second_v)

    # LOBES
    signs = np.sign(gap)
    nonzero = np.flatnonzero(signs)
    changes = nonzero[1:][signs[nonzero[1:]] != signs[nonzero[:-1]]]
    if changes.size == 1:
        raise MonostableError("butterfly curves cross once, so the cell is monostable")
    if changes.size != 3:
        raise MeasureError(f"butterfly curves cross {changes.size} times, not 3")

    lobes = [np.abs(gap[changes[0]:changes[1]]).max(), np.abs(gap[changes[1]:changes[2]]).max()]
    return float(min(lobes) / math.sqrt(2.0))


def _extend(sweep, response):
    span = sweep[-1] - sweep[0]
    return (np.concatenate(([sweep[0] - span], sweep, [sweep[-1] + span])),
            np.concatenate(([response[0]], response, [response[-1]])))


def _rotate(x, y, name):
    u = (y - x) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    step = np.diff(u)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if np.all(step > 0):
        return u, v
    raise MeasureError(f"the {name} curve is not a falling transfer curve")


# TIMING

def crossing(t, v, level, edge, after=0.0):
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    after = _scalar("after", after)
    found = _first_crossing(t, v, level, edge, after)
    if found is None:
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")
    return found


def _first_crossing(t, v, level, edge, after):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    for i in index:
        if v[i + 1] == v[i]:
            moment = t[i + 1]
        else:
            moment = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if moment >= after:
            return float(moment)
    return None


def access_time(t, clk, douts, vdd, after):
    t, clk = _waveform(t, clk, "clk")
    vdd = _positive("vdd", vdd)
    edge = crossing(t, clk, vdd / 2, "rise", after)
    if len(douts) == 0:
        raise MeasureError("no DOUT waveforms")

    last = edge
    for bit, dout in enumerate(douts):
        t, dout = _waveform(t, dout, f"DOUT{bit}")
        moments = [m for m in (_first_crossing(t, dout, vdd / 2, "rise", edge),
                               _first_crossing(t, dout, vdd / 2, "fall", edge)) if m is not None]
        if not moments:
            raise MeasureError(f"DOUT{bit} does not cross {vdd / 2:g} V "
                               f"after the clock edge at {edge:g} s")
        last = max(last, min(moments))
    return last - edge


def resolve_time(t, se, high, low, vdd, fraction=0.8, after=0.0):
    """Time from sense enable rising through VDD/2 until high exceeds low by fraction of VDD."""
    t, se = _waveform(t, se, "se")
    _, high = _waveform(t, high, "high")
    _, low = _waveform(t, low, "low")
    vdd = _positive("vdd", vdd)
    fraction = _scalar("fraction", fraction)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction:g}")

    start = crossing(t, se, vdd / 2, "rise", after)
    split = high - low
    if split[-1] <= -fraction * vdd:
        raise UnresolvedError(f"the latch split the wrong way, by {split[-1]:.3f} V")
    found = _first_crossing(t, split, fraction * vdd, "rise", start)
    if found is None:
        raise UnresolvedError(f"the latch outputs split by only {split[-1]:.3f} V by the end, "
                              f"{fraction * vdd:.3f} V needed")
    return found - start


def slower_resolution(one, zero):
    one = _positive("one", one)
    zero = _positive("zero", zero)
    return max(one, zero)


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


# WORDS

def sampled_words(t, douts, vdd, times, unknown=False):
    t = _time_axis(t)
    vdd = _positive("vdd", vdd)
    if len(douts) != 16:
        raise MeasureError(f"{len(douts)} DOUT waveforms given, a word has 16")
    traces = []
    for bit, dout in enumerate(douts):
        trace = _trace(f"DOUT{bit}", dout, 2)
        _same_length("time", t, f"DOUT{bit}", trace)
        traces.append(trace)
    moments = _trace("times", times, 1)

    words = []
    for moment in moments:
        if not t[0] <= moment <= t[-1]:
            raise MeasureError(f"sample time {moment:g} s lies outside the waveform")
        word = 0
        for bit, trace in enumerate(traces):
            level = float(np.interp(moment, t, trace))
            if level >= 0.8 * vdd:
                word |= 1 << bit
            elif level > 0.2 * vdd:
                # A timing search reads a bit caught between levels as a wrong word
                if unknown:
                    word = None
                    break
                raise MeasureError(f"DOUT{bit} is unknown at {moment:g} s ({level:.3f} V)")
        words.append(word)
    return words


def least_passing(results):
    """The least value of a timing search at which it and every larger value passed, from
    {value: passed}, or None when the largest value failed. A larger value always means more slack."""
    if not results:
        raise MeasureError("no timing results")
    bound = None
    for value in sorted(results, reverse=True):
        passed = results[value]
        if not isinstance(passed, (bool, np.bool_)):
            raise MeasureError(f"the result at {value:g} is not a pass or a fail: {passed!r}")
        if not passed:
            break
        bound = value
    return bound


def wrong_bits(read, expected):
    read = _words("read", read)
    expected = _words("expected", expected)
    if len(read) != len(expected):
        raise MeasureError(f"{len(read)} words read but {len(expected)} expected")
    return sum(bin(a ^ b).count("1") for a, b in zip(read, expected))


def _words(name, words):
    words = list(words)
    if not words:
        raise MeasureError(f"no {name} words")
    for index, word in enumerate(words):
        if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
            raise MeasureError(f"{name} word {index} is not an integer: {word!r}")
        if not 0 <= word <= 0xFFFF:
            raise MeasureError(f"{name} word {index} is not a 16-bit word: {word}")
    return [int(word) for word in words]


# CURRENT

def mean_current(t, i, start, stop):
    t, i = _waveform(t, i, "current")
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] s lies outside "
                           f"the waveform [{t[0]:g}, {t[-1]:g}]")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    area = float(np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2)
    return area / (stop - start)


# ENERGY

def integral(t, y, start, stop):
    """The integral of a waveform over a window, a charge from a current or an energy from a power."""
    return mean_current(t, y, start, stop) * (_scalar("stop", stop) - _scalar("start", start))


def window_integrals(t, y, edges):
    """The integral of a waveform between each pair of neighbouring edges, one a cycle."""
    edges = _trace("edges", edges, 2)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not rise")
    return [integral(t, y, start, stop) for start, stop in zip(edges, edges[1:])]


def shares_pct(parts, whole, tolerance_pct):
    """Each part's share of the whole in percent, and how far the parts' sum lies from the whole in percent.
    Parts that do not add up to the whole within the tolerance mean a supply path left out."""
    if not parts:
        raise MeasureError("no parts")
    values = {name: _scalar(f"part {name}", value) for name, value in parts.items()}
    whole = _positive("whole", whole)
    tolerance_pct = _positive("tolerance_pct", tolerance_pct)
    error = 100.0 * (sum(values.values()) - whole) / whole
    if abs(error) > tolerance_pct:
        raise MeasureError(f"the parts add up to {error:+.2f}% of the whole, beyond {tolerance_pct:g}%")
    return {name: 100.0 * value / whole for name, value in values.items()}, error


# READ MARGIN

def sense_margin(diff_one, diff_zero, trip):
    diff_one = _scalar("diff_one", diff_one)
    diff_zero = _scalar("diff_zero", diff_zero)
    trip = _scalar("trip", trip)

    # The worse polarity is picked by its differential before the offset is applied.
    # Taking the smaller of both margins instead would fold the offset and read easy.
    if diff_one <= diff_zero:
        return diff_one - trip
    return diff_zero + trip


# WEAK-WRITE SCREEN

def weak_write_misses(good_flipped, open_flipped):
    for name, value in (("good_flipped", good_flipped), ("open_flipped", open_flipped)):
        if not isinstance(value, (bool, np.bool_)):
            raise MeasureError(f"{name} must be a bool, got {value!r}")
    return int(bool(good_flipped)) + int(not open_flipped)


# WRITE MARGIN

def write_margin(t, wwl, q, qb, vdd, writes):
    """Smallest time from a cell's flip to the fall of its write wordline, over the writes.

    Each write is (after, value), with the wordline rising after that moment and value the data
    written to Q. The flip is the crossing of Q and QB.
    """
    t, wwl = _waveform(t, wwl, "wwl")
    _, q = _waveform(t, q, "q")
    _, qb = _waveform(t, qb, "qb")
    vdd = _positive("vdd", vdd)
    if len(writes) == 0:
        raise MeasureError("no writes given")

    difference = q - qb
    margins = []
    for after, value in writes:
        if value not in (0, 1):
            raise MeasureError(f"written data must be 0 or 1, not {value!r}")
        rise = crossing(t, wwl, vdd / 2, "rise", after)
        fall = crossing(t, wwl, vdd / 2, "fall", rise)
        before = float(np.interp(rise, t, difference))
        if (before > 0) == bool(value):
            raise MeasureError(f"the cell already holds {value} when the wordline rises at {rise:g} s")
        flip = _first_crossing(t, difference, 0.0, "rise" if value else "fall", rise)
        if flip is None:
            raise MeasureError(f"the write of {value} at {rise:g} s does not flip the cell")
        margins.append(fall - flip)
    return float(min(margins))


def bitline_timing(t, wwl, wbl, wblb, vdd, writes):
    """Least lead of the low-going write bitline over its wordline, and least release after it.

    Each write is (after, value) as for write_margin; a 1 pulls WBLB low and a 0 pulls WBL low.
    The lead runs from that bitline's fall through VDD/2 to the wordline's rise, the release from
    the wordline's fall to the bitline's rise back through VDD/2. A negative release means the
    bitline let go while its wordline was still open.
    """
    t, wwl = _waveform(t, wwl, "wwl")
    pair = [_waveform(t, line, name)[1] for line, name in ((wbl, "wbl"), (wblb, "wblb"))]
    vdd = _positive("vdd", vdd)
    if not len(writes):
        raise MeasureError("no writes given")

    leads, releases = [], []
    for after, value in writes:
        if value not in (0, 1):
            raise MeasureError(f"written data must be 0 or 1, not {value!r}")
        bitline = pair[value]
        rise = crossing(t, wwl, vdd / 2, "rise", after)
        fall = crossing(t, wwl, vdd / 2, "fall", rise)
        low = crossing(t, bitline, vdd / 2, "fall", after)
        if low > fall:
            raise MeasureError(f"the write bitline of the write at {rise:g} s falls after its wordline")
        back = crossing(t, bitline, vdd / 2, "rise", low)
        leads.append(rise - low)
        releases.append(back - fall)
    return float(min(leads)), float(min(releases))

# WEAK-WRITE CODES

def holding_code(codes, flipped):
    """The last code of a rising staircase of weak writes before the cell flips.

    A cell that flips at the first code gives that code less one.
    """
    if len(codes) == 0 or len(codes) != len(flipped):
        raise MeasureError(f"{len(codes)} codes for {len(flipped)} outcomes")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError(f"codes do not rise: {list(codes)}")
    for name, value in enumerate(flipped):
        if not isinstance(value, (bool, np.bool_)):
            raise MeasureError(f"outcome {name} must be a bool, got {value!r}")
    first = next((index for index, value in enumerate(flipped) if value), None)
    if first is None:
        return int(codes[-1])
    if not all(flipped[first:]):
        raise MeasureError("the cell flips back to its data during the staircase")
    return int(codes[first - 1]) if first > 0 else int(codes[0]) - 1


def chosen_code(reach, hold_codes, open_first_codes):
    """The code that reaches furthest while every good sample holds one code above it.

    reach is the pull-up drain resistance that just flips at each code, so the smallest
    reaches furthest, and None where even a nearly open pull-up holds. Every open-pull-up
    sample must flip at the chosen code.
    """
    reach = list(reach)
    if len(reach) < 2:
        raise MeasureError(f"reach has {len(reach)} codes, at least 2 needed")
    for code, value in enumerate(reach):
        if value is not None and _scalar(f"reach at code {code}", value) <= 0:
            raise MeasureError(f"reach at code {code} is not positive")
    holds = _codes("hold code", hold_codes, -1, len(reach) - 1)
    opens = _codes("open-pull-up first code", open_first_codes, 0, len(reach))
    if len(holds) != len(opens):
        raise MeasureError(f"{len(holds)} hold codes for {len(opens)} open-pull-up codes")

    weakest, latest = min(holds), max(opens)
    allowed = [code for code in range(len(reach))
               if code + 1 <= weakest and code >= latest and reach[code] is not None]
    if not allowed:
        raise MeasureError(f"no code has a step to spare: the weakest good sample holds up to "
                           f"{weakest} and an open-pull-up sample first flips at {latest}")
    return min(allowed, key=lambda code: (float(reach[code]), -code))


def widest_reach(reaches):
    """The reach at each code that holds at every temperature, the largest of those given.

    Each entry is one temperature's reach by code, None where even a nearly open pull-up holds,
    and None at one temperature leaves the code without a reach.
    """
    reaches = [list(reach) for reach in reaches]
    if not reaches:
        raise MeasureError("no reach given")
    if len({len(reach) for reach in reaches}) != 1:
        raise MeasureError(f"reaches of {sorted({len(reach) for reach in reaches})} codes")
    widest = []
    for code, values in enumerate(zip(*reaches)):
        for value in values:
            if value is not None and _scalar(f"reach at code {code}", value) <= 0:
                raise MeasureError(f"reach at code {code} is not positive")
        widest.append(None if None in values else max(float(value) for value in values))
    return widest


def _codes(name, codes, low, high):
    codes = list(codes)
    if not codes:
        raise MeasureError(f"no {name}s")
    for index, code in enumerate(codes):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"{name} {index} is not an integer: {code!r}")
        if not low <= code <= high:
            raise MeasureError(f"{name} {index} is {code}, outside {low} to {high}")
    return [int(code) for code in codes]


# READ WHILE WRITING

def differential_at_rise(t, trigger, high, low, level, after, before):
    """high less low where trigger first rises through level after a moment, which must come before another."""
    t, trigger = _waveform(t, trigger, "trigger")
    _, high = _waveform(t, high, "high")
    _, low = _waveform(t, low, "low")
    before = _scalar("before", before)
    moment = crossing(t, trigger, level, "rise", after)
    if moment > before:
        raise MeasureError(f"the trigger rises at {moment:g} s, after {before:g} s")
    return float(np.interp(moment, t, high - low))


def least_differential(differentials):
    """The smallest of the columns' differentials."""
    return float(np.min(_trace("differentials", differentials)))


def largest_loss(reference, case):
    """The largest fall of one column's differential from a reference to a case, negative where every column gains."""
    reference = _trace("reference", reference)
    case = _trace("case", case)
    _same_length("reference", reference, "case", case)
    return float(np.max(reference - case))


def largest_change(first, second):
    """The largest change of one column's differential between two cases."""
    first = _trace("first", first)
    second = _trace("second", second)
    _same_length("first", first, "second", second)
    return float(np.max(np.abs(first - second)))


# MODEL AGREEMENT

def error_pct(model, transistor):
    """Distance of the model's figure from the transistors' in percent of the latter."""
    model = _scalar("model", model)
    transistor = _positive("transistor", transistor)
    return 100.0 * abs(model - transistor) / transistor


def rise_time(t, v, vdd, after=0.0):
    """Time of a rising edge from half the supply to 90% of it, from the first half crossing after a moment."""
    vdd = _positive("vdd", vdd)
    start = crossing(t, v, vdd / 2, "rise", after)
    return crossing(t, v, 0.9 * vdd, "rise", start) - start


def ramp_capacitance(t, v, current, high, low, after=0.0):
    """Capacitance in farads of a node that a constant current pulls down, from its fall from high to low."""
    t, v = _waveform(t, v, "node")
    current = _positive("current", current)
    high = _scalar("high", high)
    low = _scalar("low", low)
    if low >= high:
        raise MeasureError(f"the window from {high:g} down to {low:g} V is empty")
    start = crossing(t, v, high, "fall", after)
    stop = crossing(t, v, low, "fall", start)
    return current * (stop - start) / (high - low)


def ramp_charge(current, elapsed, rise):
    """Charge that the model's stack draws by a time after its wordline's half crossing, its current growing
    linearly from zero there to its full value after the rise."""
    current = _positive("current", current)
    elapsed = _scalar("elapsed", elapsed)
    rise = _positive("rise", rise)
    if elapsed <= 0:
        raise MeasureError(f"the moment lies {elapsed:g} s after the wordline's half crossing")
    if elapsed >= rise:
        return current * (elapsed - rise / 2)
    return current * elapsed**2 / (2 * rise)


def charge_capacitance(t, i, v, start, stop):
    """Capacitance of a node from the charge that a probe's current takes off it over a window, against the
    node's fall over the same window."""
    t, i = _waveform(t, i, "current")
    _, v = _waveform(t, v, "node")
    fall = float(np.interp(_scalar("start", start), t, v) - np.interp(_scalar("stop", stop), t, v))
    charge = integral(t, i, start, stop)
    if fall <= 0 or charge <= 0:
        raise MeasureError(f"a charge of {charge:g} C against a fall of {fall:g} V gives no capacitance")
    return charge / fall


def current_at(drain, current, level):
    """A static current at one drain level, interpolated along a slow drain ramp."""
    drain = _trace("drain", drain, 2)
    current = _trace("current", current, 2)
    _same_length("drain", drain, "current", current)
    level = _scalar("level", level)
    order = np.argsort(drain, kind="stable")
    swept = drain[order]
    if np.any(np.diff(swept) <= 0):
        raise MeasureError("the drain ramp repeats a level, so it is not one slow sweep")
    if not swept[0] <= level <= swept[-1]:
        raise MeasureError(f"the level {level:g} V lies outside the ramp from {swept[0]:g} to {swept[-1]:g} V")
    return float(np.interp(level, swept, current[order]))


def flip_level(levels, flipped):
    """Bitline level below which a cell flips, halfway from the highest level that flipped it to the lowest
    that it held at. Where it held at every level, the lowest of them, an upper bound."""
    levels = _trace("levels", levels, 1)
    if len(flipped) != levels.size:
        raise MeasureError(f"{levels.size} levels for {len(flipped)} outcomes")
    for index, value in enumerate(flipped):
        if not isinstance(value, (bool, np.bool_)):
            raise MeasureError(f"outcome {index} must be a bool, got {value!r}")
    held = [float(level) for level, value in zip(levels, flipped) if not value]
    flips = [float(level) for level, value in zip(levels, flipped) if value]
    if not held:
        raise MeasureError(f"the cell flips at every level, up to {max(flips):g} V")
    if not flips:
        return min(held)
    if max(flips) > min(held):
        raise MeasureError(f"the cell holds at {min(held):g} V but flips at {max(flips):g} V")
    return (max(flips) + min(held)) / 2


def peak_above(t, v, level, start, stop):
    """Highest excursion of a node above a level inside a window, in volts, negative where it stays below."""
    t, v = _waveform(t, v, "node")
    level = _scalar("level", level)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no point of the waveform lies from {start:g} to {stop:g} s")
    return float(v[inside].max()) - level


def lowest_level(t, v, start, stop):
    """Lowest level of a node inside a window, in volts."""
    t, v = _waveform(t, v, "node")
    return float(v[_window(t, start, stop)].min())


def level_at(t, v, moment):
    """A node's level at one moment inside the waveform, in volts."""
    t, v = _waveform(t, v, "node")
    moment = _scalar("moment", moment)
    if not t[0] <= moment <= t[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform from {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(moment, t, v))


def lost_ones(levels, vdd):
    """How many storage nodes that held a 1 sit below half the supply."""
    levels = _trace("storage levels", levels, 1)
    vdd = _positive("vdd", vdd)
    return int(np.count_nonzero(levels < vdd / 2))


def largest_excursion(t, v, level, start, stop):
    """Largest distance of a node from a level it should hold inside a window, in volts, either way."""
    t, v = _waveform(t, v, "node")
    level = _scalar("level", level)
    return float(np.abs(v[_window(t, start, stop)] - level).max())


def _window(t, start, stop):
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no point of the waveform lies from {start:g} to {stop:g} s")
    return inside


def later_readout(readouts):
    """The (latch, DOUT) delays of the readout whose DOUT comes last, as the access time takes the last bit."""
    readouts = list(readouts)
    if not readouts:
        raise MeasureError("no readout delays")
    checked = []
    for index, pair in enumerate(readouts):
        if len(pair) != 2:
            raise MeasureError(f"readout {index} gives {len(pair)} delays, not a latch and a DOUT delay")
        checked.append((_positive(f"latch delay {index}", pair[0]), _positive(f"DOUT delay {index}", pair[1])))
    return max(checked, key=lambda pair: pair[0] + pair[1])
