import json
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")


def violations(metrics_path, report_path):
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    if not isinstance(metrics.get(ROUTE_KEY), int):
        raise ValueError(f"{metrics_path}: no integer {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]

    # The router's report is empty when it is clean, so it only backs the metric up.
    with open(report_path) as handle:
        listed = sum(1 for line in handle if line.startswith("violation type:"))
    if listed != count:
        raise ValueError(f"{report_path} lists {listed} violations, {metrics_path} says {count}")
    return count


def worst_slack(log_path):
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = SLACK_LINE.match(line.strip())
            if match:
                if match.group(1) in found:
                    raise ValueError(f"{log_path}: {match.group(1)} slack printed twice")
                found[match.group(1)] = float(match.group(2))
    if set(found) != {"setup", "hold"}:
        raise ValueError(f"{log_path}: setup or hold slack missing")
    return min(found.values())


def main(argv):
    if len(argv) != 5:
        print("usage: figures.py ROUTE_JSON DRC_REPORT STA_SLOW_LOG STA_FAST_LOG", file=sys.stderr)
        return 2
    try:
        count = violations(argv[1], argv[2])
        slow = worst_slack(argv[3])
        fast = worst_slack(argv[4])
    except (OSError, ValueError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
