#!/usr/bin/env python3
"""CPU and wall time of every sign-off run folder, sampled from /proc while CI runs."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ["pid", "start_ticks", "folder", "command", "cpu_s", "first_s", "last_s"]


# SAMPLING

def read_stat(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    command = text[text.index("(") + 1:text.rindex(")")]
    words = text[text.rindex(")") + 2:].split()
    # utime, stime and starttime are fields 14, 15 and 22 of stat, counted from 1
    return command, (int(words[11]) + int(words[12])) / CLOCK_TICKS, int(words[19])


def run_folder(pid, runs):
    """The sign-off run folder a process works for: its bench's SIGNOFF_DIR, else its own folder."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
            if folder.startswith(runs):
                return folder
    try:
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    return folder if folder.startswith(runs) else None


def watch(out, runs, interval, stop):
    runs = str(Path(runs).resolve()) + "/"
    seen = {}
    begin = time.monotonic()
    while not Path(stop).exists():
        now = time.monotonic() - begin
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit():
                continue
            pid = int(entry.name)
            try:
                command, cpu, start = read_stat(pid)
            except (OSError, ValueError, IndexError):
                continue
            key = (pid, start)
            if key not in seen:
                folder = run_folder(pid, runs)
                if folder is None:
                    seen[key] = None
                    continue
                seen[key] = {"pid": pid, "start_ticks": start, "folder": folder[len(runs):].rstrip("/"),
                             "command": command, "cpu_s": cpu, "first_s": now, "last_s": now}
            elif seen[key] is not None:
                seen[key]["cpu_s"] = cpu
                seen[key]["last_s"] = now
        time.sleep(interval)
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        for record in seen.values():
            if record is not None:
                writer.writerow({name: f"{value:.2f}" if isinstance(value, float) else value
                                 for name, value in record.items()})


# TABLE

def read_samples(path):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path} does not start with the header {','.join(FIELDS)}")
        records = []
        for line, row in enumerate(reader, start=2):
            try:
                record = {"folder": row["folder"], "cpu_s": float(row["cpu_s"]),
                          "first_s": float(row["first_s"]), "last_s": float(row["last_s"])}
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {line}: not a sample") from None
            if not record["folder"] or record["cpu_s"] < 0 or record["last_s"] < record["first_s"]:
                raise ValueError(f"{path}, line {line}: not a sample")
            records.append(record)
    if not records:
        raise ValueError(f"{path} holds no samples")
    return records


def run_name(folder):
    """(configuration, bench or step, point) of a folder under build/signoff/."""
    parts = folder.split("/")
    if len(parts) > 2 and parts[1] == "faults":
        return parts[0], "faults", parts[2]
    if "spec" in parts[1:-1]:
        at = parts.index("spec")
        point = "/".join(parts[at + 2:]) or "-"
        return parts[0], parts[at + 1], point
    return parts[0], "/".join(parts[1:2]) or "-", "/".join(parts[2:]) or "-"


def runs_of(records):
    runs = {}
    for record in records:
        name = run_name(record["folder"])
        run = runs.setdefault(name, {"cpu_s": 0.0, "first_s": record["first_s"], "last_s": record["last_s"]})
        run["cpu_s"] += record["cpu_s"]
        run["first_s"] = min(run["first_s"], record["first_s"])
        run["last_s"] = max(run["last_s"], record["last_s"])
    return runs


def table(records):
    runs = runs_of(records)
    lines = ["| configuration | bench | point | start (min) | end (min) | wall (min) | CPU (min) |",
             "|---|---|---|---|---|---|---|"]
    for (config, bench, point), run in sorted(runs.items(), key=lambda item: (item[0][0], item[0][1], item[1]["first_s"])):
        lines.append(f"| {config} | {bench} | {point} | {run['first_s'] / 60:.1f} | {run['last_s'] / 60:.1f} | "
                     f"{(run['last_s'] - run['first_s']) / 60:.1f} | {run['cpu_s'] / 60:.1f} |")

    benches = {}
    for (config, bench, _), run in runs.items():
        benches.setdefault((config, bench), 0.0)
        benches[(config, bench)] += run["cpu_s"]
    lines += ["", "| configuration | bench | CPU (min) |", "|---|---|---|"]
    for (config, bench), cpu in sorted(benches.items(), key=lambda item: -item[1]):
        lines.append(f"| {config} | {bench} | {cpu / 60:.1f} |")

    longest = max(runs.items(), key=lambda item: item[1]["last_s"] - item[1]["first_s"])
    last = max(runs.items(), key=lambda item: item[1]["last_s"])
    total = sum(run["cpu_s"] for run in runs.values())
    lines += ["", f"sampled CPU in run folders: {total / 60:.1f} min",
              f"longest run: {' '.join(longest[0])}, {(longest[1]['last_s'] - longest[1]['first_s']) / 60:.1f} min",
              f"last to end: {' '.join(last[0])}, at {last[1]['last_s'] / 60:.1f} min"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample until the stop file exists, then write the samples")
    watching.add_argument("--out", required=True)
    watching.add_argument("--runs", default="build/signoff")
    watching.add_argument("--stop", required=True)
    watching.add_argument("--interval", type=float, default=0.5)
    tabling = commands.add_parser("table", help="print the runs of a samples file as Markdown tables")
    tabling.add_argument("samples")
    args = parser.parse_args()
    if args.command == "watch":
        watch(args.out, args.runs, args.interval, args.stop)
        return 0
    try:
        print(table(read_samples(args.samples)))
    except (OSError, ValueError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
