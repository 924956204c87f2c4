#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class TimesError(Exception):
    pass


def run_folders(root):
    """Each bench run of a sign-off folder: (stage, bench, run, folder), the faults' runs included."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise TimesError(f"{root} holds no spec folder of a sign-off run")
    found = []
    for stage, spec in [("spec", root / "spec"), *((f"fault {fault.name}", fault / "run" / "spec")
                                                   for fault in sorted((root / "faults").glob("*")))]:
        for command in sorted(spec.glob("*/*/*.log.cmd")):
            folder = command.parent
            found.append((stage, folder.parent.name, folder.name, folder))
    if not found:
        raise TimesError(f"{root} holds no bench run")
    return sorted(set(found))


def folder_times(folder):
    """Wall seconds from the first command to the last log, and ngspice's analysis seconds under the folder."""
    commands = list(Path(folder).glob("*.log.cmd"))
    logs = [log for log in Path(folder).rglob("*.log") if log.is_file()]
    if not commands or not logs:
        raise TimesError(f"{folder} has no command or no log")
    began = min(command.stat().st_mtime for command in commands)
    ended = max(log.stat().st_mtime for log in logs)
    if ended < began:
        raise TimesError(f"{folder}: its last log is older than its command")
    cpu = 0.0
    for log in logs:
        for value in ANALYSIS.findall(log.read_text(errors="replace")):
            cpu += float(value)
    return ended - began, cpu


def table(root):
    rows = []
    for stage, bench, run, folder in run_folders(root):
        wall, cpu = folder_times(folder)
        rows.append((stage, bench, run, wall / 60, cpu / 60))
    return rows


def main():
    parser = argparse.ArgumentParser(description="wall and ngspice CPU minutes of each bench run of a sign-off folder")
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/lane")
    args = parser.parse_args()
    try:
        rows = table(args.folder)
    except TimesError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("stage,bench,run,wall_min,ngspice_cpu_min")
    for stage, bench, run, wall, cpu in rows:
        print(f"{stage},{bench},{run},{wall:.1f},{cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
