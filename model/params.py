"""Model parameter file"""

import math
from pathlib import Path

# record name and its field count
FIELDS = {
    "vdd": 1, "temp": 1, "fref": 1, "ring": 4, "pump": 4, "pump_current": 4, "icp_step": 1, "dtc": 3,
    "filter": 3, "vmid": 2, "sampler_offset": 1, "sampler_trim_step": 1, "divider_delay": 1,
}
SINGLE = ("vdd", "temp", "fref", "icp_step", "filter", "sampler_offset", "sampler_trim_step",
          "divider_delay")
BANDS = 16
LEAST_VC_POINTS = 5
DRIFT_TEMPERATURES = (40.0, 105.0)
CLOSE_SKEWS = 9
FAR_SKEWS = (-100e-12, -60e-12, 60e-12, 100e-12)
# A pump current table runs from 0 V to VDD, each end within 1 mV
LEAST_CURRENT_POINTS = 5
RAIL_TOLERANCE = 1e-3

# A step-scope file holds one band and the corner temperature, and says so in one line
SCOPES = ("full", "step")
SCOPE_LINE = ("step",)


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


def scope_of(records):
    """The scope that the records declare: 'step' with a scope record, 'full' without."""
    rows = records.get("scope")
    if rows is None:
        return "full"
    if list(rows) != [SCOPE_LINE]:
        raise ParameterError(f"scope record {rows!r} is not one line 'scope step'")
    return "step"


def check(records, scope="full"):
    """Raise on a missing, unknown, repeated or malformed record, or a file of another scope."""
    if scope not in SCOPES:
        raise ParameterError(f"unknown scope {scope!r}")
    declared = scope_of(records)
    if declared != scope:
        raise ParameterError(f"the file is of {declared} scope, not {scope}")
    numeric = {name: rows for name, rows in records.items() if name != "scope"}
    unknown = sorted(set(numeric) - set(FIELDS))
    if unknown:
        raise ParameterError("unknown records " + ", ".join(unknown))
    missing = [name for name in FIELDS if not numeric.get(name)]
    if missing:
        raise ParameterError("missing records " + ", ".join(missing))
    for name, rows in numeric.items():
        if name in SINGLE and len(rows) != 1:
            raise ParameterError(f"record {name} appears {len(rows)} times")
        for row in rows:
            if len(row) != FIELDS[name]:
                raise ParameterError(f"record {name} has {len(row)} fields, not {FIELDS[name]}")
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParameterError(f"record {name} holds {value!r}")
    if scope == "full":
        coverage(records)
    else:
        step_coverage(records)


def coverage(records):
    """Raise when the ring, DTC, pump, pump current or vmid tables leave out a temperature, band,
    skew or Vc."""
    temperatures = sorted(set(DRIFT_TEMPERATURES) | {records["temp"][0][0]})
    for temperature in temperatures:
        rows = [row for row in records["ring"] if abs(row[0] - temperature) < 1e-6]
        for band in range(BANDS):
            points = {row[2] for row in rows if row[1] == band}
            if len(points) < LEAST_VC_POINTS:
                raise ParameterError(f"ring at {temperature:g} C, band {band}: {len(points)} Vc points")
        for name in ("dtc", "pump", "pump_current", "vmid"):
            if not any(abs(row[0] - temperature) < 1e-6 for row in records[name]):
                raise ParameterError(f"no {name} table at {temperature:g} C")
    pump_coverage(records)
    current_coverage(records)


def pump_coverage(records):
    """Raise when the pump table at some temperature and Vc leaves out a skew, when the
    temperatures hold different Vc points, or when vmid is given twice at one temperature."""
    temperatures = sorted({row[0] for row in records["pump"]})
    points = {temperature: sorted({row[1] for row in records["pump"] if row[0] == temperature})
              for temperature in temperatures}
    for temperature in temperatures:
        if points[temperature] != points[temperatures[0]]:
            raise ParameterError(f"pump at {temperature:g} C holds Vc points {points[temperature]}, "
                                 f"at {temperatures[0]:g} C {points[temperatures[0]]}")
        for vc in points[temperature]:
            skews = [row[2] for row in records["pump"] if row[0] == temperature and row[1] == vc]
            close = [skew for skew in skews if abs(skew) <= 20.5e-12]
            far = [any(abs(skew - wanted) < 1e-13 for skew in skews) for wanted in FAR_SKEWS]
            if len(close) < CLOSE_SKEWS or not all(far):
                raise ParameterError(f"pump at {temperature:g} C, {vc:g} V: {len(close)} skews within 20 ps, "
                                     "or a skew of +-60 or +-100 ps missing")
    vmid_temperatures = [row[0] for row in records["vmid"]]
    if len(set(vmid_temperatures)) != len(vmid_temperatures):
        raise ParameterError("vmid given twice at one temperature")


def current_coverage(records):
    """Raise when a pump current table holds fewer than 5 points, a Vc twice, or does not run from
    0 V to VDD."""
    vdd = records["vdd"][0][0]
    for temperature in sorted({row[0] for row in records["pump_current"]}):
        points = [row[1] for row in records["pump_current"] if row[0] == temperature]
        if len(set(points)) != len(points):
            raise ParameterError(f"pump_current at {temperature:g} C gives a Vc twice")
        if len(points) < LEAST_CURRENT_POINTS:
            raise ParameterError(f"pump_current at {temperature:g} C: {len(points)} Vc points")
        if abs(min(points)) > RAIL_TOLERANCE or abs(max(points) - vdd) > RAIL_TOLERANCE:
            raise ParameterError(f"pump_current at {temperature:g} C runs from {min(points):g} to "
                                 f"{max(points):g} V, not from 0 to {vdd:g} V")


def step_coverage(records):
    """Raise unless the ring, DTC, pump, pump current and vmid tables hold the file's temperature
    alone and the ring one band."""
    temperature = records["temp"][0][0]
    for name in ("ring", "dtc", "pump", "pump_current", "vmid"):
        others = sorted({row[0] for row in records[name] if abs(row[0] - temperature) >= 1e-6})
        if others:
            raise ParameterError(f"{name} rows at {', '.join(f'{value:g}' for value in others)} C: "
                                 f"a step-scope file holds {temperature:g} C only")
    band = band_of(records)
    points = {row[2] for row in records["ring"]}
    if len(points) < LEAST_VC_POINTS:
        raise ParameterError(f"ring at {temperature:g} C, band {band}: {len(points)} Vc points")
    pump_coverage(records)
    current_coverage(records)


def band_of(records):
    """The one band of a step-scope file's ring table."""
    bands = sorted({row[1] for row in records["ring"]})
    if len(bands) != 1:
        raise ParameterError(f"ring rows on bands {', '.join(f'{band:g}' for band in bands)}: "
                             "a step-scope file holds one band")
    if bands[0] not in range(BANDS):
        raise ParameterError(f"ring band {bands[0]:g} is not one of 0 to {BANDS - 1}")
    return int(bands[0])


def cut(records, band):
    """A step-scope copy of full records: one band of the ring, and the DTC, pump, pump current and
    vmid tables, at the file's temperature."""
    check(records)
    temperature = records["temp"][0][0]
    out = {name: list(rows) for name, rows in records.items()}
    out["scope"] = [SCOPE_LINE]
    out["ring"] = [row for row in records["ring"] if abs(row[0] - temperature) < 1e-6 and row[1] == band]
    for name in ("dtc", "pump", "pump_current", "vmid"):
        out[name] = [row for row in records[name] if abs(row[0] - temperature) < 1e-6]
    check(out, "step")
    return out


def write(path, records, comments=(), scope="full"):
    """Write records {name: [row of numbers, ...]} as one line a row, comments first, the scope next."""
    if scope == "step" and "scope" not in records:
        records = {"scope": [SCOPE_LINE], **records}
    check(records, scope)
    lines = [f"# {comment}" for comment in comments]
    if scope != "full":
        lines.append(" ".join(("scope",) + SCOPE_LINE))
    for name in FIELDS:
        for row in records[name]:
            lines.append(" ".join([name] + [f"{value:.9g}" for value in row]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, scope="full"):
    """Records of a parameter file, checked as write checks them for a scope; None takes the file's own."""
    records = {}
    for number_, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "scope":
            records.setdefault("scope", []).append(tuple(words[1:]))
            continue
        try:
            records.setdefault(words[0], []).append(tuple(number(word) for word in words[1:]))
        except ParameterError as exc:
            raise ParameterError(f"line {number_}: {exc}") from exc
    check(records, scope_of(records) if scope is None else scope)
    return records
