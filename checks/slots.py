# ============================================================================
# slots.py    slot-centre tap weights, signs, Vpp and spur
# ============================================================================

import math
import pathlib

import numpy as np

COUNT = 7
SETTINGS = {"monocycle": "mono", "gauss5": "gauss5"}
WIDTHS = (200, 300)
COLUMNS = (["time"] + [f"v(c{n})" for n in range(1, COUNT + 1)]
           + [f"v(cb{n})" for n in range(1, COUNT + 1)] + ["v(outp)", "v(outn)"])
WEIGHT_FLOOR = 0.25
SIGN_FLOOR = 0.01
SUPPLY_MARGIN = 0.5
TAIL_SLOTS = 2


class SlotError(ValueError):
    """A waveform, table or figure that the measurement cannot use."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SlotError(f"{where}: not finite: {text!r}")
    return value


def read_weights(path):
    """g(n) of every setting in the tap-weight table, n = 1..7 each."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise SlotError(f"cannot read the tap-weight table {path}: {problem.strerror}") from None
    rows = [line.split("\t") for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise SlotError(f"{path}: no header")
    header = rows[0]
    for column in ("setting", "n", "g"):
        if column not in header:
            raise SlotError(f"{path}: no column {column}")
    found = {}
    for index, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise SlotError(f"{path} row {index}: {len(fields)} fields, expected {len(header)}")
        row = dict(zip(header, fields))
        key = (row["setting"], row["n"])
        if key in found:
            raise SlotError(f"{path}: tap {row['n']} of {row['setting']} given twice")
        found[key] = number(row["g"], f"{path} row {index}")
    weights = {}
    for setting in SETTINGS:
        missing = [n for n in range(1, COUNT + 1) if (setting, str(n)) not in found]
        if missing:
            taps = ", ".join(str(n) for n in missing)
            raise SlotError(f"{path}: no row for {setting} tap {taps}")
        weights[setting] = np.array([found[(setting, str(n))] for n in range(1, COUNT + 1)])
    return weights


def read_waveform(path, vdd):
    """Columns of one wrdata file (one time scale, vector names on top). A
    voltage more than SUPPLY_MARGIN outside 0 to vdd is a garbled sample."""
    path = pathlib.Path(path)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise SlotError(f"{path}: supply {vdd!r} is not a positive number of volts")
    try:
        text = path.read_text()
    except OSError as problem:
        raise SlotError(f"cannot read waveform {path}: {problem.strerror}") from None
    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise SlotError(f"{path}: empty waveform file")
    header = [name.lower() for name in lines[0][1]]
    if header != COLUMNS:
        raise SlotError(f"{path}: columns are '{' '.join(lines[0][1])}', expected '{' '.join(COLUMNS)}'")

    low, high = -SUPPLY_MARGIN, vdd + SUPPLY_MARGIN
    values = []
    for index, fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise SlotError(f"{path} line {index}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = [number(field, f"{path} line {index}") for field in fields]
        for name, field, value in zip(COLUMNS[1:], fields[1:], row[1:]):
            if not low <= value <= high:
                raise SlotError(f"{path} line {index}: {name} = {field} lies more than {SUPPLY_MARGIN} V "
                                f"outside the 0 to {vdd:g} V supply, a garbled sample")
        values.append(row)
    if len(values) < 2:
        raise SlotError(f"{path}: {len(values)} data rows, expected a transient")

    table = np.array(values)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        index = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise SlotError(f"{path} line {index}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------

def crossings(time, difference):
    """Times where difference passes through 0, rising and falling, each
    interpolated between the samples on either side."""
    above = difference > 0
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        first, second = difference[index], difference[index + 1]
        at = time[index] + (time[index + 1] - time[index]) * first / (first - second)
        (rising if second > 0 else falling).append(float(at))
    return rising, falling


def slots(wave):
    """(start, end) of every slot from the C(n)/CB(n) crossings. Slots may
    touch, and neighbours may overlap as the gates make before they break,
    but a slot that reaches the centre of another fails, because that
    centre sample would then hold two pairs."""
    bounds = []
    for n in range(1, COUNT + 1):
        rising, falling = crossings(wave["time"], wave[f"v(c{n})"] - wave[f"v(cb{n})"])
        if len(rising) != 1 or len(falling) != 1:
            raise SlotError(f"pulse {n}: {len(rising)} rising and {len(falling)} falling crossings "
                            f"of C{n} and CB{n}, expected one of each")
        if falling[0] <= rising[0]:
            raise SlotError(f"pulse {n}: C{n} falls through CB{n} before it rises through it")
        if bounds and rising[0] <= bounds[-1][0]:
            raise SlotError(f"pulse {n} starts before pulse {n - 1}")
        bounds.append((rising[0], falling[0]))

    for n, (start, end) in enumerate(bounds, start=1):
        for other, centre in enumerate((sum(pair) / 2 for pair in bounds), start=1):
            if other != n and start <= centre <= end:
                raise SlotError(f"slot {n} ({1e12 * start:.1f} to {1e12 * end:.1f} ps) overlaps the centre "
                                f"of slot {other} at {1e12 * centre:.1f} ps")
    return np.array(bounds)


def differential(wave):
    return wave["v(outp)"] - wave["v(outn)"]


def centre_samples(wave, bounds):
    """Vd at the centre of every slot, interpolated."""
    return np.interp(bounds.mean(axis=1), wave["time"], differential(wave))


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def tap_weights(samples):
    """g_meas(n) = (-1)^n sample(n) / max |sample|, signed."""
    largest = float(np.max(np.abs(samples)))
    if largest <= 0:
        raise SlotError("every slot-centre sample is zero")
    signs = np.array([(-1.0) ** n for n in range(1, COUNT + 1)])
    return signs * samples / largest


def shape_error(measured, target):
    """Largest |g_meas - g| / max(g, 0.25), in percent."""
    return 100 * float(np.max(np.abs(measured - target) / np.maximum(target, WEIGHT_FLOOR)))


def sign_errors(measured, target):
    return int(np.sum((target >= SIGN_FLOOR) & (measured <= 0)))


def vpp(samples):
    """Slot 4 centre minus slot 5 centre, in V."""
    return float(samples[3] - samples[4])


def spur(wave, bounds, swing):
    """Largest |Vd| outside the monocycle's two slots over its Vpp, in
    percent. The window runs from the start of slot 1 to a quarter slot
    before slot 4, and from a quarter slot after slot 5 to the end."""
    time = wave["time"]
    vd = differential(wave)
    width4 = bounds[3, 1] - bounds[3, 0]
    width5 = bounds[4, 1] - bounds[4, 0]
    windows = [(bounds[0, 0], bounds[3, 0] - width4 / 4), (bounds[4, 1] + width5 / 4, time[-1])]
    largest = 0.0
    for first, last in windows:
        if last <= first:
            raise SlotError(f"spur window {1e12 * first:.1f} to {1e12 * last:.1f} ps is empty")
        inside = (time > first) & (time < last)
        edges = np.interp([first, last], time, vd)
        largest = max(largest, float(np.max(np.abs(vd[inside]), initial=0.0)),
                      float(np.max(np.abs(edges))))
    return 100 * largest / swing


def check_tail(wave, bounds):
    """A run cut short after its train would give a short spur window, so
    the record must go on for TAIL_SLOTS mean slot widths after the last
    slot."""
    width = float(np.mean(bounds[:, 1] - bounds[:, 0]))
    tail = wave["time"][-1] - bounds[-1, 1]
    if tail < TAIL_SLOTS * width:
        raise SlotError(f"record ends {1e12 * tail:.1f} ps after slot {COUNT}, under {TAIL_SLOTS} "
                        f"slot widths ({1e12 * TAIL_SLOTS * width:.1f} ps)")


def measure(wave, target, monocycle):
    """Slot-centre figures of one run; Vpp and spur for the monocycle."""
    bounds = slots(wave)
    check_tail(wave, bounds)
    samples = centre_samples(wave, bounds)
    measured = tap_weights(samples)
    result = {"slots": bounds, "samples": samples, "g_meas": measured,
              "error_pct": shape_error(measured, target),
              "sign_errors": sign_errors(measured, target)}
    if monocycle:
        result["vpp"] = vpp(samples)
        result["spur_pct"] = spur(wave, bounds, result["vpp"]) if result["vpp"] > 0 else None
    return result


# ----------------------------------------------------------------------------
# Figures of the combiner bench
# ----------------------------------------------------------------------------

def bench_figures(folder, weights, vdd):
    """Every figure of the four runs in folder at supply vdd, in print
    order. Nothing is returned unless every file reads and measures. A
    monocycle whose Vpp is not positive has no spur figure, and then neither
    has the worst of both widths, so that its row finds no value and fails."""
    folder = pathlib.Path(folder)
    runs = {}
    for setting in SETTINGS:
        for width in WIDTHS:
            path = folder / f"combiner_{setting}_{width}.txt"
            try:
                runs[setting, width] = measure(read_waveform(path, vdd), weights[setting],
                                               setting == "monocycle")
            except SlotError as problem:
                message = str(problem)
                raise SlotError(message if str(path) in message else f"{path}: {message}") from None

    figures = {}
    for setting, prefix in SETTINGS.items():
        for width in WIDTHS:
            figures[f"{prefix}_error_{width}_pct"] = runs[setting, width]["error_pct"]
    for setting, prefix in SETTINGS.items():
        figures[f"{prefix}_error_pct"] = max(runs[setting, width]["error_pct"] for width in WIDTHS)
    for setting, prefix in SETTINGS.items():
        figures[f"{prefix}_sign_errors"] = sum(runs[setting, width]["sign_errors"] for width in WIDTHS)
    for width in WIDTHS:
        figures[f"mono_vpp_{width}_mv"] = 1e3 * runs["monocycle", width]["vpp"]
    figures["mono_vpp_mv"] = min(figures[f"mono_vpp_{width}_mv"] for width in WIDTHS)
    spurs = {width: runs["monocycle", width]["spur_pct"] for width in WIDTHS}
    for width, value in spurs.items():
        if value is not None:
            figures[f"spur_{width}_pct"] = value
    if None not in spurs.values():
        figures["spur_pct"] = max(spurs.values())
    for setting, prefix in SETTINGS.items():
        for width in WIDTHS:
            for n, value in enumerate(runs[setting, width]["g_meas"], start=1):
                figures[f"{prefix}_g{n}_{width}"] = float(value)
    return figures
