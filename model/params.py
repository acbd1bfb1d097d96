"""Model parameter file"""

import math
from pathlib import Path

# record name and its field count
FIELDS = {
    "vdd": 1, "temp": 1, "fref": 1, "ring": 4, "pump": 3, "icp_step": 1, "dtc": 3,
    "filter": 3, "vmid": 1, "sampler_offset": 1, "sampler_trim_step": 1, "divider_delay": 1,
}
SINGLE = ("vdd", "temp", "fref", "icp_step", "filter", "vmid", "sampler_offset", "sampler_trim_step",
          "divider_delay")
BANDS = 16
LEAST_VC_POINTS = 5
DRIFT_TEMPERATURES = (40.0, 105.0)
CLOSE_SKEWS = 9
FAR_SKEWS = (-100e-12, -60e-12, 60e-12, 100e-12)


class ParameterError(ValueError):
    """A parameter file or record that the model cannot use."""


def number(text):
    """A finite number from one field."""
    try:
        value = float(text)
    except ValueError as exc:
        raise ParameterError(f"{text!r} is not a number") from exc
    if not math.isfinite(value):
        raise ParameterError(f"{text!r} is not finite")
    return value


def check(records):
    """Raise on a missing, unknown, repeated or malformed record."""
    unknown = sorted(set(records) - set(FIELDS))
    if unknown:
        raise ParameterError("unknown records " + ", ".join(unknown))
    missing = [name for name in FIELDS if not records.get(name)]
    if missing:
        raise ParameterError("missing records " + ", ".join(missing))
    for name, rows in records.items():
        if name in SINGLE and len(rows) != 1:
            raise ParameterError(f"record {name} appears {len(rows)} times")
        for row in rows:
            if len(row) != FIELDS[name]:
                raise ParameterError(f"record {name} has {len(row)} fields, not {FIELDS[name]}")
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParameterError(f"record {name} holds {value!r}")
    coverage(records)


def coverage(records):
    """Raise when the ring, DTC or pump tables leave out a temperature, band or skew."""
    temperatures = sorted(set(DRIFT_TEMPERATURES) | {records["temp"][0][0]})
    for temperature in temperatures:
        rows = [row for row in records["ring"] if abs(row[0] - temperature) < 1e-6]
        for band in range(BANDS):
            points = {row[2] for row in rows if row[1] == band}
            if len(points) < LEAST_VC_POINTS:
                raise ParameterError(f"ring at {temperature:g} C, band {band}: {len(points)} Vc points")
        if not any(abs(row[0] - temperature) < 1e-6 for row in records["dtc"]):
            raise ParameterError(f"no dtc table at {temperature:g} C")
    for vc in {row[0] for row in records["pump"]}:
        skews = [row[1] for row in records["pump"] if row[0] == vc]
        close = [skew for skew in skews if abs(skew) <= 20.5e-12]
        far = [any(abs(skew - wanted) < 1e-13 for skew in skews) for wanted in FAR_SKEWS]
        if len(close) < CLOSE_SKEWS or not all(far):
            raise ParameterError(f"pump at {vc:g} V: {len(close)} skews within 20 ps, "
                                 "or a skew of +-60 or +-100 ps missing")


def write(path, records, comments=()):
    """Write records {name: [row of numbers, ...]} as one line a row, comments first."""
    check(records)
    lines = [f"# {comment}" for comment in comments]
    for name in FIELDS:
        for row in records[name]:
            lines.append(" ".join([name] + [f"{value:.9g}" for value in row]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Records of a parameter file, checked as write checks them."""
    records = {}
    for number_, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            records.setdefault(words[0], []).append(tuple(number(word) for word in words[1:]))
        except ParameterError as exc:
            raise ParameterError(f"line {number_}: {exc}") from exc
    check(records)
    return records
