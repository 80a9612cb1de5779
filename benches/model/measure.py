"""Model parameters and spectra from block runs"""

import math

import numpy as np

BITS = 8
PERIOD = 31.25e-9

# blocks.sp: one bottom plate steps every 20 ns, the dummy first, then B7 to B0
WEIGHT_ORDER = [BITS] + list(range(BITS - 1, -1, -1))
WEIGHT_FIRST_STEP = 20e-9
WEIGHT_STEP = 20e-9
WEIGHT_BEFORE = 2e-9
WEIGHT_AFTER = 18e-9
CHARGE_WINDOW = (4e-9, 15e-9)
WEIGHT_FLOOR = 1e-4
MIN_ATTENUATION = 0.1

# trip.sp: with the top plates floating, the dummy and then B7 to B0 are inverted every 20 ns from 70 ns
TRIP_FIRST_STEP = 70e-9
TRIP_STEP = 20e-9
TRIP_BEFORE = 0.5e-9
TRIP_AFTER = 19e-9
TRIP_MIN_SWING = 0.5

# blocks.sp: CLK falls through 50 % at 2.9 ns + k 31.25 ns. Comparator A decides in cycles 1 to 8,
# B in cycles 10 to 17, each pair of cycles at one overdrive, first above its trip point, then below.
CLOCK_FALL = 2.9e-9
OVERDRIVES = [100e-3, 10e-3, 2e-3, 0.5e-3]
FIRST_CYCLE = {"a": 1, "b": 10}
DECISION_WINDOW = 15.5e-9
INTEGRATED_DROP = 0.4
INTEGRATION_STEP = 4              # the first decision at 2 mV

# blocks.sp: six input levels, each approached 30 mV away and stepped across at 30 ns + k 50 ns
TRACK_FIRST_STEP = 30e-9
TRACK_STEP = 50e-9
TRACK_WINDOW = 19e-9
TRACK_LEVELS = 6
VCM_WINDOW = (5e-9, 25e-9)                # before the tracking staircase moves VCM


class MeasureError(Exception):
    """A waveform or a table does not give the value that was asked for."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: a value is not a number") from None
    if not names or not rows:
        raise MeasureError(f"{path} holds no table")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def value_at(times, values, moment):
    if moment < times[0] or moment > times[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    return float(np.interp(moment, times, values))


def crossing(times, values, level, start, stop, rising=None):
    """First time in [start, stop] at which values pass level, in the given sense or either."""
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    for index in inside[:-1]:
        before, after = values[index] - level, values[index + 1] - level
        up = before < 0 <= after
        down = before >= 0 > after
        if (up and rising is not False) or (down and rising is not True):
            share = before / (before - after)
            return float(times[index] + share * (times[index + 1] - times[index]))
    sense = {True: "rising ", False: "falling ", None: ""}[rising]
    raise MeasureError(f"no {sense}crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def weights(table):
    """Top-plate volts per bottom-plate volt of each bit of both arrays, index BITS the dummy."""
    times = column(table, "time")
    found = {}
    for side in "pn":
        plate = column(table, f"v(weight_top_{side})")
        for order, bit in enumerate(WEIGHT_ORDER):
            step = WEIGHT_FIRST_STEP + order * WEIGHT_STEP
            moved = value_at(times, plate, step + WEIGHT_AFTER) - value_at(times, plate, step - WEIGHT_BEFORE)
            if moved < -WEIGHT_FLOOR:
                raise MeasureError(f"top plate {side} fell at bit {bit}")
            found[f"weight_{side}{bit}"] = max(moved, 0.0)

    # A bit may have no units, but a plate that hardly moves at all is a broken fixture.
    for side in "pn":
        if sum(found[f"weight_{side}{bit}"] for bit in WEIGHT_ORDER) < MIN_ATTENUATION:
            raise MeasureError(f"top plate {side} moves by less than {MIN_ATTENUATION} of its bottom plates")
    return found


def floating_weights(table):
    """Top-plate volts per bottom-plate volt of each bit, from the steps of trip.sp with the plates floating.

    These hold the comparator's and switches' nonlinear capacitance at every plate voltage that the
    steps pass, so they serve as ratios between two runs of the same deck, not as weights.
    """
    times = column(table, "time")
    found = {}
    for side in "pn":
        plate = column(table, f"v(top{side})")
        for order, bit in enumerate(WEIGHT_ORDER):
            bottom = column(table, f"v(x{side}.b{'d' if bit == BITS else bit})")
            step = TRIP_FIRST_STEP + order * TRIP_STEP
            swing = value_at(times, bottom, step + TRIP_AFTER) - value_at(times, bottom, step - TRIP_BEFORE)
            if abs(swing) < TRIP_MIN_SWING:
                raise MeasureError(f"bottom plate {side} of bit {bit} moved by {swing:.3f} V")
            moved = value_at(times, plate, step + TRIP_AFTER) - value_at(times, plate, step - TRIP_BEFORE)
            if moved / swing < -WEIGHT_FLOOR:
                raise MeasureError(f"top plate {side} moved against bit {bit}")
            found[f"weight_{side}{bit}"] = max(moved / swing, 0.0)
    return found


def drawn_values(text):
    """Each device parameter that ngspice's show command listed, as (device, value) in the listed order."""
    lines = text.split("\n")
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] != "device":
            continue
        names = fields[1:]
        for following in lines[index + 1:index + 4]:
            values = following.split()
            if values and values[0] not in ("device", "model") and len(values) == len(names) + 1:
                found.setdefault(values[0], []).extend(zip(names, values[1:]))
                break
        else:
            raise MeasureError(f"a device list of show has no values after line {index + 1}")
    return found


def same_draws(converter, fixture, parameters=("capacitance", "delvto", "resistance")):
    """Check that every device inside a subcircuit of the fixture drew its value in the converter too.

    show lists devices in reverse order of expansion, so the fixture's values must appear in the
    converter's list in the same order. Values of six digits that a mismatch draw gives are found
    only where the two decks drew the same numbers for the same devices. Returns the values checked.
    """
    checked = 0
    for parameter in parameters:
        ours = [value for name, value in fixture.get(parameter, []) if "." in name]
        theirs = [value for name, value in converter.get(parameter, [])]
        if not ours:
            raise MeasureError(f"the fixture lists no {parameter}")
        position = 0
        for value in ours:
            while position < len(theirs) and theirs[position] != value:
                position += 1
            if position == len(theirs):
                raise MeasureError(f"a {parameter} of {value} in the fixture is not in the converter's run "
                                   f"in the same order, so the two drew different samples")
            position += 1
        checked += len(ours)
    return checked


def capacitances(table):
    """Top-plate capacitance of each array, from the charge of its 1 V step."""
    times = column(table, "time")
    inside = (times >= CHARGE_WINDOW[0]) & (times <= CHARGE_WINDOW[1])
    found = {}
    for side in "pn":
        current = column(table, f"i(vcharge_{side})")
        charge = -np.trapezoid(current[inside], times[inside])
        if charge <= 0:
            raise MeasureError(f"no charge into top plate {side}")
        found[f"capacitance_{side}"] = float(charge)
    return found


def decisions(table, vdd):
    """Delay from the falling CLK pin to each timed decision, by comparator and overdrive."""
    times = column(table, "time")
    clock = column(table, "v(bitclock)")
    found = {}
    for side, first in FIRST_CYCLE.items():
        output = column(table, f"v(d{side})")
        for step in range(2 * len(OVERDRIVES)):
            cycle = first + step
            nominal = CLOCK_FALL + cycle * PERIOD
            fall = crossing(times, clock, vdd / 2, nominal - 1e-9, nominal + 1e-9, rising=False)
            edge = crossing(times, output, vdd / 2, fall, fall + DECISION_WINDOW, rising=step % 2 == 0)
            found[(side, OVERDRIVES[step // 2], step % 2)] = edge - fall
    return found


def integration_times(table, vdd):
    """Time from CLKC rising to the input pair's drains falling 0.4 V on average, at 2 mV."""
    times = column(table, "time")
    clock = column(table, "v(clkc)")
    found = {}
    for side, first in FIRST_CYCLE.items():
        common = (column(table, f"v(xdut.dip{side})") + column(table, f"v(xdut.din{side})")) / 2
        nominal = CLOCK_FALL + (first + INTEGRATION_STEP) * PERIOD
        rise = crossing(times, clock, vdd / 2, nominal - 1e-9, nominal + 2e-9, rising=True)
        end = crossing(times, common, vdd - INTEGRATED_DROP, rise, rise + DECISION_WINDOW, rising=False)
        found[side] = end - rise
    return found


def fit_delay(delays, side):
    """t0, tau and V0 of t0 + tau ln(V0 / |overdrive|), from the decisions of one comparator.

    Each overdrive's two decisions, above and below the trip point, are averaged, so an error
    in the trip point cancels to first order. t0 is the delay at the largest overdrive, and tau
    and V0 come from a straight line through the others against ln |overdrive|.
    """
    mean = {drive: (delays[(side, drive, 0)] + delays[(side, drive, 1)]) / 2 for drive in OVERDRIVES}
    t0 = mean[OVERDRIVES[0]]
    small = OVERDRIVES[1:]
    slope, intercept = np.polyfit([math.log(drive) for drive in small], [mean[drive] for drive in small], 1)
    tau = -slope
    if tau <= 0:
        raise MeasureError(f"comparator {side}: the delay does not grow as the overdrive falls")
    v0 = math.exp((intercept - t0) / tau)
    return {f"t0_{side}": t0, f"tau_{side}": tau, f"v0_{side}": v0}


def tracking(table, levels):
    """Tracking time constant of each side at each input level, from the 10 to 90 % time of a step."""
    times = column(table, "time")
    found = {}
    for index, level in enumerate(levels):
        step = TRACK_FIRST_STEP + index * TRACK_STEP
        found[f"track_v{index}"] = level
        for side, rising in (("p", True), ("n", False)):
            plate = column(table, f"v(x{side}.b7)")
            start = value_at(times, plate, step - 0.5e-9)
            end = value_at(times, plate, step + TRACK_WINDOW)
            low = start + 0.1 * (end - start)
            high = start + 0.9 * (end - start)
            first = crossing(times, plate, low, step - 0.5e-9, step + TRACK_WINDOW, rising)
            last = crossing(times, plate, high, step - 0.5e-9, step + TRACK_WINDOW, rising)
            found[f"track_tau_{side}{index}"] = (last - first) / math.log(9)
    return found


def vcm_ratio(table):
    times = column(table, "time")
    inside = (times >= VCM_WINDOW[0]) & (times <= VCM_WINDOW[1])
    return float(np.mean(column(table, "v(vcm)")[inside]) / np.mean(column(table, "v(vdd)")[inside]))


def noise_sigma(frequencies, density, integration):
    """RMS of input noise of spectral density (V/sqrt(Hz)) seen through an integration window.

    A comparator that integrates for T weights its input noise with |sinc(pi f T)|^2, whose
    noise bandwidth is 1 / (2 T).
    """
    frequencies = np.asarray(frequencies)
    density = np.asarray(density)
    if len(frequencies) < 2 or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum is empty or not finite")
    weight = np.sinc(frequencies * integration) ** 2
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequencies)))


def spectrum(codes, signal_bin):
    """SNDR, SFDR and ENOB of a coherently sampled sine, from the codes."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise MeasureError(f"{count} codes can't hold a tone in bin {signal_bin}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = power.copy()
    rest[signal_bin] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise MeasureError("the spectrum holds no signal or no noise")
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


def histogram_linearity(codes, bits=BITS):
    """DNL and INL of every code from the histogram of a uniform ramp.

    The end codes also collect the overrange, so the mean hits a code comes from the inner codes.
    INL is the running sum of DNL, so it is measured from the end points.
    """
    count = 2 ** bits
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=count)
    if len(hits) != count:
        raise MeasureError(f"codes outside 0 to {count - 1}")
    inner = hits[1:count - 1]
    if inner.sum() == 0:
        raise MeasureError("the ramp hit no inner code")
    dnl = np.zeros(count)
    dnl[1:count - 1] = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return {"hits": hits, "dnl": dnl, "inl": inl, "dnl_max": float(dnl.max()), "dnl_min": float(dnl.min()),
            "inl_max": float(np.abs(inl).max()), "missing": int(np.sum(inner == 0)), "fewest": int(inner.min())}
