#!/usr/bin/env python3
# CI time table
# Usage: python3 docs/ci_time.py RUN_DIR "RUN NAME" [README]
# Reads RUN_DIR/report.json and every bench job's command.log (cpu_s, wall_s), and writes the
# table between the ci-time markers of README (default README.md), or prints it with README "-".
import json
import os
import re
import sys


def fail(msg):
    sys.exit("ci_time: " + msg)


def point_name(point):
    name = re.sub(r"_temp_(-?[0-9]+)", r" \1 C", point)
    return name.replace("_wire_", " wire ").replace("_", " ")


def jobs_under(spec_dir):
    jobs = []
    if not os.path.isdir(spec_dir):
        return jobs
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for point in sorted(os.listdir(bench_dir)):
            log = os.path.join(bench_dir, point, "command.log")
            cmd = log + ".cmd"
            if not os.path.isfile(log) or not os.path.isfile(cmd):
                fail(f"{bench}/{point} has no command.log or command.log.cmd")
            figures = {}
            with open(log) as f:
                for line in f:
                    m = re.match(r"^(cpu_s|wall_s) = ([-+0-9.eE]+)\s*$", line)
                    if m:
                        figures[m.group(1)] = float(m.group(2))
            # a job that failed or was stopped prints no cpu_s: listed, its CPU not counted
            ended = "cpu_s" in figures and "wall_s" in figures
            start, end = os.path.getmtime(cmd), os.path.getmtime(log)
            jobs.append({"bench": bench, "point": point_name(point), "cpu": figures["cpu_s"] if ended else 0.0,
                         "wall": figures["wall_s"] if ended else 0.0, "start": start,
                         "end": end if ended else start, "ended": ended})
    return jobs


def table(run, name):
    report_path = os.path.join(run, "report.json")
    if not os.path.isfile(report_path):
        fail(f"no {report_path}")
    report = json.load(open(report_path))
    checks = report.get("checks", {})
    if "spec" not in checks or "faults" not in checks:
        fail("report.json has no spec or faults check")
    rows = jobs_under(os.path.join(run, "spec"))
    if not rows:
        fail(f"no bench jobs under {run}/spec")
    faults = {}
    fault_root = os.path.join(run, "faults")
    if os.path.isdir(fault_root):
        for fault in sorted(os.listdir(fault_root)):
            faults[fault] = jobs_under(os.path.join(fault_root, fault, "run", "spec"))
    t0 = min(j["start"] for j in rows)

    # one line a bench, its jobs in start order
    out = ["| bench | jobs | CPU s a job | CPU s | longest job (min) | started to ended (min) |",
           "|---|---|---|---|---|---|"]
    def line(label, jobs, name):
        each = ", ".join(f"{name(j)}: {j['cpu']:.0f}" if j["ended"] else f"{name(j)}: no cpu_s" for j in jobs)
        start = (min(j["start"] for j in jobs) - t0) / 60
        if not any(j["ended"] for j in jobs):
            return f"| {label} | {len(jobs)} | {each} | | none ended | started at {start:.1f} |"
        return (f"| {label} | {len(jobs)} | {each} | {sum(j['cpu'] for j in jobs):.0f} | "
                f"{max(j['wall'] for j in jobs) / 60:.1f} | "
                f"{start:.1f} to {(max(j['end'] for j in jobs) - t0) / 60:.1f} |")

    benches = sorted({j["bench"] for j in rows}, key=lambda b: min(j["start"] for j in rows if j["bench"] == b))
    for bench in benches:
        jobs = sorted((j for j in rows if j["bench"] == bench), key=lambda j: j["start"])
        out.append(line(bench, jobs, lambda j: j["point"]))
    for fault, jobs in faults.items():
        if not jobs:
            out.append(f"| fault {fault} | 0 | no bench job | 0 | | |")
            continue
        out.append(line(f"fault {fault}", jobs, lambda j: f"{j['bench']} {j['point']}"))

    # totals and the end of the run
    row_cpu = sum(j["cpu"] for j in rows)
    fault_cpu = sum(j["cpu"] for jobs in faults.values() for j in jobs)
    last = max(rows, key=lambda j: j["end"])
    out.append("")
    out.append(f"Rows {checks['spec']['seconds'] / 60:.1f} minutes and fault check "
               f"{checks['faults']['seconds'] / 60:.1f} minutes of wall time; bench CPU "
               f"{row_cpu:.0f} s for the rows and {fault_cpu:.0f} s for the fault check, "
               f"{(row_cpu + fault_cpu) / 60:.0f} CPU minutes in all. The rows end with "
               f"{last['bench']} at {last['point']} ({(last['end'] - t0) / 60:.1f} minutes after the first job "
               f"started). Verdict {report.get('verdict')}; {name}.")
    unended = [j for j in rows + [j for jobs in faults.values() for j in jobs] if not j["ended"]]
    if unended:
        out[-1] += (" Jobs that printed no cpu_s (failed or stopped), their CPU not counted: "
                    + ", ".join(f"{j['bench']} {j['point']}" for j in unended) + ".")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) not in (3, 4):
        fail('usage: ci_time.py RUN_DIR "RUN NAME" [README]')
    text = table(sys.argv[1], sys.argv[2])
    readme = sys.argv[3] if len(sys.argv) == 4 else "README.md"
    if readme == "-":
        sys.stdout.write(text)
        return
    begin, end = "<!-- ci-time: made by docs/ci_time.py -->\n", "<!-- ci-time end -->\n"
    body = open(readme).read()
    if body.count(begin) != 1 or body.count(end) != 1:
        fail(f"{readme} has no single pair of ci-time markers")
    head, rest = body.split(begin)
    _, tail = rest.split(end)
    open(readme, "w").write(head + begin + text + end + tail)


main()
