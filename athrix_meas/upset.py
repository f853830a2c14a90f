import sys
from dataclasses import dataclass

import numpy as np

from .errors import FormatError, MeasureError
from .plans import cell_node
from .measure import FALL, RISE, cell_rails, crossing, integrate, recovery, sample_words
from .wrdata import read_wrdata

NS = 1e-9
WINDOW = 10 * NS
SINGLE = 20e-15
STRETCH = 40e-15

# peak of Q/(ta - tb) (exp(-t/ta) - exp(-t/tb)) for ta = 200 ps and tb = 50 ps
PEAK_DELAY = 200e-12 * 50e-12 / 150e-12 * np.log(4)
PEAK_TOLERANCE = 25e-12
READ_TO_STRIKE = 100e-12

# the struck cell's value is read this long after its strike, well after the recovery window. A node
# within 0.05 VDD of mid-rail holds neither value, while a low Q or QB still a PMOS threshold up after a
# cold strike (0.28 V at ss_cold) is on its own side
HOLD_CHECK = 30 * NS
UNDECIDED = (0.45, 0.55)


@dataclass(frozen=True)
class Strike:
    tag: str
    figure: str
    cell: int
    stored: int
    struck: tuple
    charge: float = SINGLE
    read: bool = False

    @property
    def group(self):
        return self.figure.split("_")[0]

    def current(self, node):
        return f"i(vam_{self.tag})" if len(self.struck) == 1 else f"i(vam_{self.tag}_{node.lower()})"


# in the order of benches/upset.sp, which also sets the strike starts
STRIKES = (
    Strike("q0", "snu_q0", 0, 0, ("Q",)),
    Strike("qb0", "snu_qb0", 1, 0, ("QB",)),
    Strike("s00", "snu_s00", 2, 0, ("S0",)),
    Strike("s10", "snu_s10", 3, 0, ("S1",)),
    Strike("q1", "snu_q1", 4, 1, ("Q",)),
    Strike("qb1", "snu_qb1", 5, 1, ("QB",)),
    Strike("s01", "snu_s01", 6, 1, ("S0",)),
    Strike("s11", "snu_s11", 7, 1, ("S1",)),
    Strike("dnu0", "dnu_0", 8, 0, ("S0", "S1")),
    Strike("dnu1", "dnu_1", 9, 1, ("S0", "S1")),
    Strike("read1", "snu_read1", 10, 1, ("Q",), read=True),
    Strike("read0", "snu_read0", 11, 0, ("QB",), read=True),
    Strike("dnu40_0", "dnu40_0", 12, 0, ("S0", "S1"), STRETCH),
    Strike("dnu40_1", "dnu40_1", 13, 1, ("S0", "S1"), STRETCH),
)


def _column(traces, name, path):
    if name not in traces:
        raise FormatError(f"{path}: no column {name}")
    return traces[name]


def _charge(t, current, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    return integrate(times, np.interp(times, t, current))


def check_hold(t, nodes, rails, vdd, start, cell):
    """Fail unless every node is on its stored side of 0.5 VDD up to the strike."""
    before = t <= start
    for node, trace in nodes.items():
        levels = trace[before]
        if rails[node]:
            worst, held = levels.min(), levels.min() > 0.5 * vdd
        else:
            worst, held = levels.max(), levels.max() < 0.5 * vdd
        if not held:
            raise MeasureError(
                f"cell {cell} does not hold its state before the strike at {start:.6g} s: "
                f"{node} reaches {worst:.4g} V"
            )


def strike_start(t, current, name):
    """Time of the last sample before the strike current flows, checked against the pulse peak."""
    flowing = np.nonzero(np.abs(current) > 1e-4 * np.abs(current).max())[0]
    if not flowing.size:
        raise MeasureError(f"strike {name} carries no current")
    if flowing[0] == 0:
        raise MeasureError(f"strike {name} current flows from the start of the trace")
    start = float(t[flowing[0] - 1])
    peak = float(t[np.argmax(np.abs(current))])
    if abs(peak - start - PEAK_DELAY) > PEAK_TOLERANCE:
        raise MeasureError(
            f"strike {name} peaks at {peak:.6g} s, not {PEAK_DELAY * 1e12:.0f} ps after its start at {start:.6g} s"
        )
    return start


def cell_traces(traces, path, strike):
    """Trace of every storage node of the struck cell."""
    return {
        node: _column(traces, f"v({cell_node('xcolumn', strike.cell, node)})", path)
        for node in cell_rails(strike.stored)
    }


def measure_strike(traces, path, strike, start, vdd):
    """Recovery of one strike from the upset bench traces."""
    t = traces["time"]
    end = start + WINDOW
    rails = cell_rails(strike.stored)
    nodes = cell_traces(traces, path, strike)
    check_hold(t, nodes, rails, vdd, start, strike.cell)

    charges = {node: _charge(t, _column(traces, strike.current(node), path), start, end) for node in strike.struck}
    directions = {node: FALL if rails[node] else RISE for node in strike.struck}
    return recovery(t, nodes, rails, vdd, start, end, list(strike.struck), charges, strike.charge, directions)


def strike_starts(traces, path):
    """Start of every strike, one window or more after the one before."""
    t = traces["time"]
    starts = []
    for strike in STRIKES:
        times = [strike_start(t, _column(traces, strike.current(node), path), strike.tag) for node in strike.struck]
        if max(times) - min(times) > 1e-12:
            raise MeasureError(f"the currents of strike {strike.tag} start {min(times):.6g} s and {max(times):.6g} s")
        if starts and times[0] < starts[-1] + WINDOW - 1e-12:
            raise MeasureError(f"strike {strike.tag} at {times[0]:.6g} s starts inside the window of the strike before")
        starts.append(times[0])
    return starts


def held_value(traces, path, strike, start, vdd):
    """1 when the struck cell holds its stored value HOLD_CHECK after the strike, 0 when it holds the other."""
    t = traces["time"]
    when = start + HOLD_CHECK
    if t[-1] < when:
        raise MeasureError(f"the trace ends at {t[-1]:.6g} s, before cell {strike.cell} is read at {when:.6g} s")

    rails = cell_rails(strike.stored)
    levels = {}
    for node, trace in cell_traces(traces, path, strike).items():
        level = float(np.interp(when, t, trace))
        if UNDECIDED[0] * vdd < level < UNDECIDED[1] * vdd:
            raise MeasureError(f"{node} of cell {strike.cell} is at {level:.4g} V {HOLD_CHECK / NS:.0f} ns after strike {strike.tag}")
        levels[node] = level > 0.5 * vdd

    if all(levels[node] == bool(rail) for node, rail in rails.items()):
        return 1
    if all(levels[node] != bool(rail) for node, rail in rails.items()):
        return 0
    states = ", ".join(f"{node} {int(high)}" for node, high in levels.items())
    raise MeasureError(f"cell {strike.cell} holds neither value {HOLD_CHECK / NS:.0f} ns after strike {strike.tag}: {states}")


def read_before(traces, path, strike, start, vdd):
    """DOUT bit of the read ahead of an after-read strike, checking that the strike follows the word line."""
    t = traces["time"]
    word_line = _column(traces, f"v(wls{strike.cell})", path)
    fall = crossing(t, word_line, 0.5 * vdd, FALL, after=start - 1 * NS)
    if not 0 < start - fall <= READ_TO_STRIKE:
        raise MeasureError(
            f"strike {strike.tag} starts {(start - fall) * 1e12:.0f} ps after WLS{strike.cell} falls, "
            f"not within {READ_TO_STRIKE * 1e12:.0f} ps"
        )

    # at 0.9 V and slow corners the output latch settles only after SAE has fallen, so DOUT is
    # sampled halfway through the window, long before the next read
    return sample_words(t, [_column(traces, "v(dout)", path)], [start + 0.5 * WINDOW], vdd)[0]


def measure_upset(folder, vdd):
    """Upset bench: recovery of every strike, then the worst of each group."""
    path = folder / "upset.txt"
    traces = read_wrdata(path)
    worst = {}
    reads = []
    failures = []
    flipped = {}
    undecided = []

    # a strike that cannot be judged voids the figure of its group alone, so that row reads as not measured
    for strike, start in zip(STRIKES, strike_starts(traces, path)):
        try:
            bit = read_before(traces, path, strike, start, vdd) if strike.read else None
            result = measure_strike(traces, path, strike, start, vdd)
        except FormatError:
            raise
        except MeasureError as error:
            failures.append((strike, error))
            continue

        # only the 20 fC strikes are counted; the 40 fC ones are judged by their window alone
        if strike.charge == SINGLE:
            try:
                flipped[strike.tag] = 1 - held_value(traces, path, strike, start, vdd)
            except FormatError:
                raise
            except MeasureError as error:
                undecided.append((strike, error))

        if strike.read:
            reads.append(bit == strike.stored)
            yield f"{strike.tag}_dout", bit
        yield f"{strike.figure}_ns", result.time / NS
        yield f"{strike.figure}_pre_ns", result.return_time / NS
        for node, level in result.levels_before.items():
            yield f"level_{strike.tag}_{node.lower()}", level
        worst[strike.group] = max(worst.get(strike.group, 0.0), result.time)

    for strike, error in failures:
        print(f"upset: strike {strike.tag} not measured, so {strike.group}_ns is not given: {error}", file=sys.stderr)
    void = {strike.group for strike, _ in failures}
    if not any(strike.read for strike, _ in failures):
        yield "read_ok", int(all(reads))
    for group in ("snu", "dnu", "dnu40"):
        if group not in void:
            yield f"{group}_ns", worst[group] / NS
    for tag, flip in flipped.items():
        yield f"flipped_{tag}", flip
    for strike, error in undecided:
        print(f"upset: the value after strike {strike.tag} is not judged: {error}", file=sys.stderr)
    missing = [strike.tag for strike in STRIKES if strike.charge == SINGLE and strike.tag not in flipped]
    if missing:
        print(f"upset: flips is not given, since strikes {', '.join(missing)} are not judged", file=sys.stderr)
    else:
        yield "flips", sum(flipped.values())
    yield "strikes", len(STRIKES)
    yield "strikes_measured", len(STRIKES) - len(failures)
