"""Flow report reader"""

import json
import math

from ledtrim.measure import MeasureError

ROUTE_ERRORS = "detailedroute__route__drc_errors"
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
AGREEMENT_NS = 1e-3


def read_metrics(path):
    """The metrics of one flow step, as written in its JSON file."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key):
    """One finite number of a metrics table."""
    if key not in metrics:
        raise MeasureError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"metric {key} is not a finite number: {value!r}")
    return float(value)


def route_violations(metrics):
    """DRC violations left by the detailed router."""
    value = number(metrics, ROUTE_ERRORS)
    if value < 0 or value != int(value):
        raise MeasureError(f"metric {ROUTE_ERRORS} is not a count: {value}")
    return int(value)


def worst_slack(metrics, check, corners):
    """Worst slack in ns of setup or hold over the corners, from the final report."""
    if check not in CHECKS:
        raise MeasureError(f"unknown timing check {check}")
    if not corners:
        raise MeasureError("no corner to read")

    # Take the worst corner
    slacks = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}") for corner in corners]
    worst = min(slacks)

    # Check it against the flow's own worst over all corners
    overall = number(metrics, f"finish__timing__{check}__ws")
    if abs(overall - worst) > AGREEMENT_NS:
        raise MeasureError(f"{check} slack of the corners ({worst:.4f} ns) differs from the flow's worst ({overall:.4f} ns)")
    return worst


def figures(route_path, final_path, corners):
    """Every figure that could be read from the two metrics files, and why each other one could not."""
    found = {}
    failed = {}

    # Read the router's count
    try:
        found["route_violations"] = route_violations(read_metrics(route_path))
    except MeasureError as error:
        failed["route_violations"] = str(error)

    # Read the slack of each check
    try:
        final_metrics = read_metrics(final_path)
    except MeasureError as error:
        failed.update((name, str(error)) for name in CHECKS.values())
        return found, failed
    for check, name in CHECKS.items():
        try:
            found[name] = worst_slack(final_metrics, check, corners)
        except MeasureError as error:
            failed[name] = str(error)
    return found, failed
