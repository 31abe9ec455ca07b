"""Times of one signoff run: each check from report.json, and each bench
and fault run from the files in its folder.

Usage: python3 scripts/ci_times.py build/signoff/NAME
Exit 1 when the report is missing or can't be read.
"""

import json
import os
import sys


def span(folder):
    """Seconds from the first file written in folder to the last."""
    times = []
    for base, _, names in os.walk(folder):
        for name in names:
            times.append(os.stat(os.path.join(base, name)).st_mtime)
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def report(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
        checks = data["checks"]
        seconds = {name: float(check["seconds"]) for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: {error}")
    return data.get("name", os.path.basename(run)), seconds


def lines(run):
    name, seconds = report(run)
    out = [f"== time of signoff {name}, by check (report.json)"]
    for check, value in seconds.items():
        out.append(f"  {check:<24} {value:7.0f} s")

    spec = os.path.join(run, "spec")
    if os.path.isdir(spec):
        out.append(f"== time of signoff {name}, by bench run (first to last file)")
        for bench in sorted(os.listdir(spec)):
            folder = os.path.join(spec, bench)
            if not os.path.isdir(folder):
                continue
            runs = {where: span(os.path.join(folder, where))
                    for where in sorted(os.listdir(folder))
                    if os.path.isdir(os.path.join(folder, where))}
            each = ", ".join(f"{where} {value:.0f}" for where, value in runs.items())
            out.append(f"  {bench:<24} {sum(runs.values()):7.0f} s in all: {each}")

    faults = os.path.join(run, "faults")
    if os.path.isdir(faults):
        out.append(f"== time of signoff {name}, by fault (first to last file)")
        for fault in sorted(os.listdir(faults)):
            folder = os.path.join(faults, fault)
            if os.path.isdir(folder):
                out.append(f"  {fault:<24} {span(folder):7.0f} s")
    return out


def main(arguments):
    if len(arguments) != 1:
        print("usage: ci_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        print("\n".join(lines(arguments[0])))
    except ValueError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
