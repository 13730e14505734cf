# ============================================================================
# ramps.py    combiner gate ramps against the sign-off edge figures
# ============================================================================

import argparse
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RAMPS = ROOT / "benches" / "combiner_ramps.inc"
LIMIT_PCT = 5.0

# Edge bench figure behind each ramp parameter
FIGURES = {
    "c_rise_delay":  "c_rise_ps",
    "c_fall_delay":  "c_fall_ps",
    "cb_fall_delay": "cb_fall_ps",
    "cb_rise_delay": "cb_rise_ps",
    "c_rise_rate":   "c_rise_rate_v_per_ns",
    "c_fall_rate":   "c_fall_rate_v_per_ns",
    "cb_fall_rate":  "cb_fall_rate_v_per_ns",
    "cb_rise_rate":  "cb_rise_rate_v_per_ns",
}
DELAYS = [name for name in FIGURES if name.endswith("_delay")]

# Two prints of one figure at six digits agree this closely
SAME_RUN = 1e-4


class CheckError(Exception):
    pass


def number(text, where):
    if isinstance(text, bool):
        raise CheckError(f"{where}: not a number: {text!r}")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: not finite: {text!r}")
    return value


def read_text(path, what):
    try:
        return path.read_text()
    except OSError as problem:
        raise CheckError(f"cannot read {what} {path}: {problem.strerror}") from None


# ----------------------------------------------------------------------------
# Committed ramps
# ----------------------------------------------------------------------------

def read_ramps(path):
    """Slopes in V/ns and delays in ps of the ramp include."""
    text = re.sub(r"\n\+", " ", read_text(path, "ramp include"))
    found = {}
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        if not line.lower().startswith(".param "):
            raise CheckError(f"{path} line {index}: not a .param line: {line!r}")
        body = line[len(".param "):].strip()
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
        if re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
            raise CheckError(f"{path} line {index}: unread text in {line!r}")
        for name, value in pairs:
            if name not in FIGURES:
                raise CheckError(f"{path}: unknown parameter {name}")
            if name in found:
                raise CheckError(f"{path}: {name} is given twice")
            if name in DELAYS:
                if not value.endswith("p"):
                    raise CheckError(f"{path}: {name} is not in ps: {value!r}")
                value = value[:-1]
            found[name] = number(value, f"{path}: {name}")
            if found[name] <= 0:
                raise CheckError(f"{path}: {name} is not positive: {value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------

def read_config(path):
    try:
        config = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as problem:
        raise CheckError(f"cannot read configuration {path}: {problem}") from None
    return config


def spec_rows(config, path):
    """Spec row of each edge delay figure. The report holds one value a row,
    so a row must be judged at tt alone for that value to be the tt one."""
    rows = {}
    for name in DELAYS:
        figure = f"edge.{FIGURES[name]}"
        matches = [row for row in config.get("spec", []) if row.get("figure") == figure]
        if len(matches) != 1:
            raise CheckError(f"{path}: {len(matches)} spec rows read {figure}, expected 1")
        if matches[0].get("corners") != ["tt"]:
            raise CheckError(f"{path}: row {matches[0].get('name')} is not judged at tt alone")
        rows[name] = matches[0]["name"]
    return rows


def read_report(path, rows):
    """Edge delays in ps from the figures of report.json."""
    try:
        report = json.loads(read_text(path, "sign-off report"))
    except json.JSONDecodeError as problem:
        raise CheckError(f"{path} is not JSON: {problem}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"{path}: no figures")
    found = {}
    for name, row in rows.items():
        key = f"spec.{row}"
        if key not in figures:
            raise CheckError(f"{path}: no figure {key}")
        found[name] = number(figures[key], f"{path}: {key}")
    return found


def read_log(path):
    """Every ramp figure of the edge bench, each printed once."""
    text = read_text(path, "edge bench log")
    found = {}
    for name, figure in FIGURES.items():
        values = re.findall(rf"^\s*{figure}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise CheckError(f"{path}: {figure} is printed {len(values)} times")
        found[name] = number(values[0], f"{path}: {figure}")
    return found


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def run(arguments):
    config_path = ROOT / arguments.config
    config = read_config(config_path)
    name = config.get("name", config_path.stem)
    folder = ROOT / "build" / "signoff" / name
    report_path = pathlib.Path(arguments.report) if arguments.report else folder / "report.json"
    log_path = pathlib.Path(arguments.log) if arguments.log else folder / "spec" / "edge" / "tt" / "run.log"

    committed = read_ramps(pathlib.Path(arguments.ramps))
    report = read_report(report_path, spec_rows(config, config_path))

    # The slopes have no spec row, so they come from the edge log of the
    # same run, which must print the report's delays.
    logged = read_log(log_path)
    for name in DELAYS:
        if abs(logged[name] - report[name]) > SAME_RUN * abs(report[name]):
            raise CheckError(f"{log_path} gives {FIGURES[name]} = {logged[name]:g}, {report_path} "
                             f"{report[name]:g}, so the log is not from that run")
    measured = {name: report.get(name, logged[name]) for name in FIGURES}

    misses = []
    print(f"{'parameter':15s} {'committed':>10s} {'sign-off':>10s} {'change':>8s}")
    for name in FIGURES:
        change = 100 * (measured[name] - committed[name]) / committed[name]
        print(f"{name:15s} {committed[name]:10.6g} {measured[name]:10.6g} {change:+7.2f} %")
        if abs(change) > LIMIT_PCT:
            misses.append(f"{name} moved {change:+.2f} %")
    if misses:
        raise CheckError(f"{', '.join(misses)} (limit {LIMIT_PCT:g} %); run make ramps")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Hold the combiner gate ramps to the last sign-off edge figures.")
    parser.add_argument("--config", default="signoff/dubtile.toml", help="configuration, from the root")
    parser.add_argument("--report", help="report.json, by default that of the configuration's run")
    parser.add_argument("--log", help="edge bench log at tt, by default that of the same run")
    parser.add_argument("--ramps", default=str(RAMPS))
    arguments = parser.parse_args()
    try:
        run(arguments)
        print("ramps check: PASS")
        return 0
    except CheckError as error:
        print(f"FAIL: {error}", file=sys.stderr)
    except Exception as error:
        print(f"FAIL: ramps check crashed: {type(error).__name__}: {error}", file=sys.stderr)
    print("ramps check: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
