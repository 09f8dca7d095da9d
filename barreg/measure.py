import argparse
import math
import sys
from array import array
from bisect import bisect_left, bisect_right
from dataclasses import dataclass

DATA_BITS = 15
WORDS = 16
SAMPLE_LEAD = 50e-12
HOLD_SWING = 0.1
PLAN_HEADER = ["cycle", "port", "address", "data", "flag"]


class InputError(Exception):
    pass


# waveform files

def vector_name(text):
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, wanted=None):
    """Columns of an ngspice wrdata file, the scale first, keyed by vector name without v()."""
    try:
        stream = open(path)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    try:
        return wrdata_columns(path, stream, wanted)
    except UnicodeDecodeError:
        raise InputError(f"{path} is not a text file") from None
    finally:
        stream.close()


def wrdata_columns(path, stream, wanted):
    numbered = ((number, line) for number, line in enumerate(stream, 1) if line.strip())
    header = next(numbered, None)
    if header is None:
        raise InputError(f"{path} is empty")
    names = [vector_name(part) for part in header[1].split()]
    if len(set(names)) != len(names):
        raise InputError(f"{path} names a vector twice (write it after 'set wr_singlescale')")
    if wanted is None:
        wanted = names
    missing = [name for name in wanted if name not in names]
    if missing:
        raise InputError(f"{path} has no column for {', '.join(missing)}")

    positions = [names.index(name) for name in wanted]
    columns = [array("d") for _ in wanted]
    for number, line in numbered:
        try:
            row = list(map(float, line.split()))
        except ValueError:
            row = None
        if row is None or len(row) != len(names):
            raise InputError(f"{path} line {number} is not a row of {len(names)} numbers")
        if not all(map(math.isfinite, row)):
            raise InputError(f"{path} line {number} holds a value that is not finite")
        for column, position in zip(columns, positions):
            column.append(row[position])
    if not columns[0]:
        raise InputError(f"{path} holds no data rows")
    return dict(zip(wanted, columns))


def crossings(times, values, threshold):
    """Times at which the signal crosses the threshold, and whether it was rising there."""
    found = []
    above = values[0] >= threshold
    for index in range(1, len(values)):
        value = values[index]
        if (value >= threshold) != above:
            above = not above
            before = values[index - 1]
            start = times[index - 1]
            found.append((start + (threshold - before) * (times[index] - start) / (value - before), above))
    return found


def value_at(times, values, time):
    index = bisect_right(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    start, end = times[index - 1], times[index]
    if end == start:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - start) / (end - start)


# read plans

@dataclass
class Read:
    cycle: int
    port: str
    address: int
    data: int
    flag: int


@dataclass
class Plan:
    period_ns: float
    cycles: int
    reads: list


def read_plan(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"plan {path} is not a text file") from None

    rows = [(number, line.strip()) for number, line in enumerate(lines, 1) if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise InputError(f"plan {path} is empty")
    if [field.strip() for field in rows[0][1].split(",")] != PLAN_HEADER:
        raise InputError(f"plan {path} line {rows[0][0]} is not the header {','.join(PLAN_HEADER)}")

    settings = {}
    reads = []
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) == 2 and fields[0] in ("period_ns", "cycles"):
                if fields[0] in settings:
                    raise ValueError
                settings[fields[0]] = float(fields[1]) if fields[0] == "period_ns" else int(fields[1])
            elif len(fields) == 5:
                read = Read(int(fields[0]), fields[1], int(fields[2]), int(fields[3], 16), int(fields[4]))
                if read.port not in ("a", "b") or read.cycle < 0 or not 0 <= read.address < WORDS:
                    raise ValueError
                if not 0 <= read.data < 1 << DATA_BITS or read.flag not in (0, 1):
                    raise ValueError
                reads.append(read)
            else:
                raise ValueError
        except ValueError:
            raise InputError(f"plan {path} line {number} cannot be read: {line}") from None

    for name in ("period_ns", "cycles"):
        if name not in settings:
            raise InputError(f"plan {path} gives no {name}")
    plan = Plan(settings["period_ns"], settings["cycles"], reads)
    if not math.isfinite(plan.period_ns) or plan.period_ns <= 0 or plan.cycles <= 0:
        raise InputError(f"plan {path} gives a period or cycle count that is not positive")
    if not reads:
        raise InputError(f"plan {path} lists no reads")
    if len({(read.cycle, read.port) for read in reads}) != len(reads):
        raise InputError(f"plan {path} lists two reads on one port in one cycle")
    if any(read.cycle >= plan.cycles for read in reads):
        raise InputError(f"plan {path} lists a read past its last cycle")
    return plan


# read figures

def port_pins(port):
    return [f"rdata_{port}{bit}" for bit in range(DATA_BITS)], f"perr_{port}"


def clock_edges(times, clock, threshold, plan):
    edges = [time for time, rising in crossings(times, clock, threshold) if rising]
    period = plan.period_ns * 1e-9
    if len(edges) > plan.cycles + 1:
        raise InputError(f"the clock rises {len(edges)} times, the plan has {plan.cycles} cycles and one closing edge")
    for number in range(1, len(edges)):
        spacing = edges[number] - edges[number - 1]
        if abs(spacing - period) > 0.25 * period:
            raise InputError(f"clock edges {number - 1} and {number} are {spacing * 1e9:.4g} ns apart, the plan's period is {plan.period_ns:g} ns")
    return edges


def settle_time(pin_crossings, edge, sample):
    """Latest crossing of any of the pins after the edge and up to the sample, relative to the edge."""
    latest = 0.0
    for times in pin_crossings:
        index = bisect_right(times, sample)
        if index and times[index - 1] > edge:
            latest = max(latest, times[index - 1] - edge)
    return latest


def departure(times, values, start, end, swing):
    """First time after start, up to end, at which the signal has moved by swing from its level at start."""
    level = value_at(times, values, start)
    index = bisect_right(times, start)
    previous_time, previous = start, level
    while index < len(times) and times[index] <= end:
        value = values[index]
        if abs(value - level) >= swing:
            target = level + swing if value > level else level - swing
            return previous_time + (target - previous) * (times[index] - previous_time) / (value - previous)
        previous_time, previous = times[index], value
        index += 1
    return None


def measure_reads(plan, wave, vdd, log=None):
    threshold = vdd / 2
    times = wave["time"]
    edges = clock_edges(times, wave["clk"], threshold, plan)
    transitions = {}
    for name, values in wave.items():
        if name not in ("time", "clk"):
            transitions[name] = [time for time, _ in crossings(times, values, threshold)]

    errors = flag_errors = 0
    access = perr = 0.0
    hold = math.inf
    planned = {(read.cycle, read.port) for read in plan.reads}
    for read in plan.reads:
        if read.cycle + 1 >= len(edges):
            errors += 1
            flag_errors += read.flag
            if log:
                log(f"cycle {read.cycle} port {read.port}: no closing clock edge in the waveform")
            continue

        edge = edges[read.cycle]
        sample = edges[read.cycle + 1] - SAMPLE_LEAD
        data_pins, flag_pin = port_pins(read.port)
        data = sum((value_at(times, wave[pin], sample) >= threshold) << bit for bit, pin in enumerate(data_pins))
        flag = int(value_at(times, wave[flag_pin], sample) >= threshold)
        wrong = bin(data ^ read.data).count("1")
        errors += wrong
        flag_errors += flag != read.flag
        if log and (wrong or flag != read.flag):
            log(f"cycle {read.cycle} port {read.port} word {read.address}: read 0x{data:04x} flag {flag}, "
                f"expected 0x{read.data:04x} flag {read.flag}")

        access = max(access, settle_time([transitions[pin] for pin in data_pins], edge, sample))
        perr = max(perr, settle_time([transitions[flag_pin]], edge, sample))

        # output hold: the earliest move of any pin after the edge, where the pins still hold the last read
        if (read.cycle - 1, read.port) in planned:
            for pin in data_pins + [flag_pin]:
                moved = departure(times, wave[pin], edge, sample, HOLD_SWING * vdd)
                if moved is not None:
                    hold = min(hold, moved - edge)

    return {
        "errors": errors,
        "flag_errors": flag_errors,
        "access_ns": math.nan if errors else access * 1e9,
        "perr_ns": math.nan if errors or flag_errors else perr * 1e9,
        "output_hold_ns": math.nan if errors or not math.isfinite(hold) else hold * 1e9,
    }


# butterfly

def rotated(xs, ys):
    """A transfer curve as x along lines of slope one, keyed by u = x - y in increasing order."""
    us = [x - y for x, y in zip(xs, ys)]
    steps = [later - earlier for earlier, later in zip(us, us[1:])]
    if all(step > 0 for step in steps):
        return us, list(xs)
    if all(step < 0 for step in steps):
        return us[::-1], list(xs)[::-1]
    raise InputError("a transfer curve rises with a slope above one somewhere, so it is not an inverter's")


def interpolate(us, xs, u):
    index = bisect_left(us, u)
    if index < len(us) and us[index] == u:
        return xs[index]
    return xs[index - 1] + (xs[index] - xs[index - 1]) * (u - us[index - 1]) / (us[index] - us[index - 1])


def butterfly_snm(first, second):
    """Hold SNM in volts from the curves qb(q) and q(qb), each given as (scale, column)."""
    for scale, _ in (first, second):
        if len(scale) < 2:
            raise InputError("a transfer curve needs two points at least")

    # one curve in the (q, qb) plane each, then the square's diagonal on a 45-degree line
    first_us, first_xs = rotated(first[0], first[1])
    second_us, second_xs = rotated(second[1], second[0])
    start = max(first_us[0], second_us[0])
    end = min(first_us[-1], second_us[-1])
    if start >= end:
        raise InputError("the transfer curves do not overlap")
    points = sorted({start, end, *(u for u in first_us + second_us if start < u < end)})
    sides = [interpolate(first_us, first_xs, u) - interpolate(second_us, second_xs, u) for u in points]

    # a cell with one stable state has a lobe of negative size, which is kept rather than clipped
    # at zero so that the spread over mismatch samples stays meaningful
    return min(max(sides), -min(sides))


def read_curve(path):
    columns = read_wrdata(path)
    if len(columns) != 2:
        raise InputError(f"{path} must hold the sweep and one vector, it holds {len(columns)} columns")
    return tuple(columns.values())


# command line

def run_read(arguments):
    if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
        raise InputError(f"the supply {arguments.vdd} V is not positive")
    plan = read_plan(arguments.plan)
    wanted = ["time", "clk"]
    for port in sorted({read.port for read in plan.reads}):
        data_pins, flag_pin = port_pins(port)
        wanted += data_pins + [flag_pin]
    wave = read_wrdata(arguments.data, wanted)
    times = wave["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"time runs backwards in {arguments.data}")
    log = (lambda text: print(text, file=sys.stderr)) if arguments.verbose else None
    figures = measure_reads(plan, wave, arguments.vdd, log)
    print(f"errors = {figures['errors']}")
    print(f"flag_errors = {figures['flag_errors']}")
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"perr_ns = {figures['perr_ns']:.4f}")
    print(f"output_hold_ns = {figures['output_hold_ns']:.4f}")


def run_snm(arguments):
    snm = butterfly_snm(read_curve(arguments.data[0]), read_curve(arguments.data[1]))
    print(f"snm_mv = {snm * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m barreg.measure", description="Figures of the transistor benches from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    read = commands.add_parser("read", help="bits and flags read wrong, access times")
    read.add_argument("--plan", required=True, help="plan written by barreg.pattern")
    read.add_argument("--data", required=True, help="wrdata file of v(clk) and the read ports")
    read.add_argument("--vdd", required=True, type=float, help="supply in volts")
    read.add_argument("--verbose", action="store_true", help="list every wrong or missing read on stderr")
    read.set_defaults(run=run_read)

    snm = commands.add_parser("snm", help="hold static noise margin from two transfer curves")
    snm.add_argument("--data", required=True, nargs=2, metavar=("QB_OF_Q", "Q_OF_QB"), help="wrdata files of the two DC sweeps")
    snm.set_defaults(run=run_snm)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as error:
        print(f"barreg.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
