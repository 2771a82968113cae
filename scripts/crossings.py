# ==================================================================
# crossings.py  Block benches at range crossings, chip release phases
# ==================================================================

import argparse
import datetime
import hashlib
import json
import os
import platform
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/daysine.toml")
LIMITS = Path("signoff/daysine.limits.toml")
PARALLEL = 3

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

CASE_KEYS = ("name", "process", "vdda", "vddd", "temp", "passives")
CASES = [dict(zip(CASE_KEYS, case)) for case in (
    ("ff_hot_low",         "ff", 1.7, 1.7,  85, "low"),
    ("ff_cold_high",       "ff", 1.9, 1.9, -40, "low"),
    ("ss_hot_high",        "ss", 1.9, 1.9,  85, "high"),
    ("ss_passives_low",    "ss", 1.7, 1.7, -40, "low"),
    ("ff_passives_high",   "ff", 1.9, 1.9,  85, "high"),
    ("vdda_low_vddd_high", "ss", 1.7, 1.9, -40, "high"),
    ("vdda_high_vddd_low", "ff", 1.9, 1.7,  85, "low"),
)]

# longest first, so that three at a time finish together
BENCHES = ["sinestep", "ampstage", "ota", "ota2", "loop", "clkgen", "bias", "powerdown"]

# pd release against clk, which rises at k us and is high for 500 ns
RELEASES = [
    ("clk_high",          "1.25u",  "in the high phase, 250 ns after the rising edge at 1 us"),
    ("before_rising_2ns", "1.998u", "2 ns before the rising edge at 2 us"),
    ("after_rising_2ns",  "1.002u", "2 ns after the rising edge at 1 us"),
]
# A release after the edge at 1 us reaches the logic one cycle later than
# the bench's own 0.75 us, so the copy of the chip bench runs 2 us longer.
CHIP_STOP = ("tran 5n 32.3u", "tran 5n 34.3u")

ROW_KEYS_DROPPED = ("corners", "reason", "at")

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<body>.+)$")
FIGURE_ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)"
                         r"(?: and (?P<more>\d+) more)?$")
ROW_LINE = re.compile(r"^row (?P<name>[\w-]+), (?P<status>met|missed) on the (?P<netlist>\w+): "
                      r"(?P<value>[-+0-9.eE]+) (?P<unit>[^(]*?) ?\((?P<limit>[^)]+)\) "
                      r"at (?P<where>[^;]+)(?:; (?P<spread>.*))?$")
TRAILER = re.compile(r"^Not a sign-off\. ")


class RunError(Exception):
    pass


# ------------------------------------------------------------------
# Scratch configuration
# ------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    width = max(len(key) for key in table)
    lines = [header] + [f"{key.ljust(width)} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def spec_rows(benches):
    """Rows of the locked file and of the project whose figure one of the benches prints.

    Mismatch rows are left out, and so are corners, reasons and sweeps,
    because each case sets its own corner and supplies."""
    rows = []
    for row in load(LIMITS).get("spec", []) + load(CONFIG).get("spec", []):
        if row["figure"].split(".")[0] not in benches or "samples" in row:
            continue
        rows.append({key: value for key, value in row.items() if key not in ROW_KEYS_DROPPED})
    return rows


def write_config(path, corners, benches, rows, decks=None):
    limits = load(LIMITS)
    config = load(CONFIG)
    decks = decks or {}
    parts = ["# Scratch configuration written by scripts/crossings.py\n",
             toml_table("", {"kind": limits["kind"], "kit": limits["kit"]}).lstrip("\n"),
             toml_table("[models]", limits["models"]),
             toml_table("[library]", config["library"])]
    parts += [toml_table("[[cell]]", cell) for cell in config.get("cell", [])]
    parts.append(toml_table("[spice]", config["spice"]))
    parts += [toml_table("[[corner]]", corner) for corner in corners]
    for bench in config["bench"]:
        if bench["name"] in benches:
            entry = dict(bench)
            if bench["name"] in decks:
                entry["deck"] = decks[bench["name"]]
            parts.append(toml_table("[[bench]]", entry))
    parts += [toml_table("[[spec]]", row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def case_corner(case):
    return {"name": case["name"], "process": case["process"], "vdd": case["vdda"], "temp": case["temp"],
            "res": case["passives"], "cap": case["passives"], "params": {"vddd": case["vddd"]}}


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_sim(config, bench, corner, out, at=None):
    """One signoff sim with its output, exit code, wall and CPU time."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    log = out.parent / f"{out.name}.log"
    start = time.monotonic()
    with open(ROOT / log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=handle, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.write(output)
    record = {"command": " ".join(command), "output": output, "code": process.returncode, "log": str(log),
              "wall_s": time.monotonic() - start, "cpu_s": usage.ru_utime + usage.ru_stime}
    (ROOT / log).with_suffix(".json").write_text(json.dumps(record, indent=1))
    return record


def parse_output(run, bench, rows):
    """Figures and row verdicts of one run. Anything else in its output is an error."""
    figures, verdicts = {}, {}
    for line in run["output"].splitlines():
        if not line.strip() or TRAILER.match(line):
            continue
        row = ROW_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if row:
            if row["name"] in verdicts:
                raise RunError(f"row {row['name']} printed twice")
            verdicts[row["name"]] = row.groupdict()
        elif figure and figure["bench"] == bench:
            # signoff shortens a long figure line to its first items and a count
            items = figure["body"].split(", ")
            for index, item in enumerate(items):
                match = FIGURE_ITEM.match(item)
                if not match or (match["more"] and index != len(items) - 1):
                    raise RunError(f"unparsed figure {item!r}")
                figures[match["name"]] = match["value"]
        else:
            raise RunError(f"unparsed line {line!r}")
    expected = {row["name"] for row in rows if row["figure"].split(".")[0] == bench}
    if set(verdicts) != expected:
        raise RunError(f"rows printed {sorted(verdicts)}, expected {sorted(expected)}")
    missed = any(verdict["status"] == "missed" for verdict in verdicts.values())
    if run["code"] not in (0, 1) or (run["code"] == 1) != missed:
        raise RunError(f"exit code {run['code']} with {'a missed' if missed else 'no missed'} row")
    if not figures:
        raise RunError("no figures printed")
    return figures, verdicts


def run_all(jobs, parallel=PARALLEL):
    """jobs: (key, function) pairs, at most parallel at a time."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [(key, pool.submit(function)) for key, function in jobs]
        return {key: future.result() for key, future in futures}


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip("\n")


def tree_state():
    """Commit, the tracked files changed against it, and a digest of those changes."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines())
    digest = hashlib.sha256(git("diff", "HEAD").encode()).hexdigest()[:12]
    return commit, changed, digest


def machine():
    model = "unknown CPU"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{platform.node()}, {model}, {os.cpu_count()} cores, {platform.system()} {platform.release()}"


def rst_table(header, body):
    columns = list(zip(*([header] + body)))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def title(text, mark, over=False):
    rule = mark * len(text)
    return f"{rule}\n{text}\n{rule}" if over else f"{text}\n{rule}"


def run_section(started, state, runs, rows_of, parallel=PARALLEL):
    commit, changed, digest = state
    if changed:
        tree = (f"The working tree had changes to {', '.join(f'``{name}``' for name in changed)} "
                f"against that commit (digest {digest} of git diff).")
    else:
        tree = "The working tree was clean."
    if tree_state()[2] != digest:
        tree += " It changed again while the runs went on, so some runs may have read later files."
    cpu = sum(run["cpu_s"] for run in runs.values())
    lines = [title("Run", "="), "",
             rst_table(["Item", "Value"], [
                 ["Date", started.strftime("%Y-%m-%d %H:%M UTC")],
                 ["Commit", commit],
                 ["Machine", machine()],
                 ["Simulations at once", str(parallel)],
                 ["CPU time of all runs", f"{cpu / 60:.1f} min"],
             ]), "",
             tree, "",
             "Each simulation ran one bench at one corner with one ngspice thread. The "
             "CPU time of a run is that of signoff and its ngspice process.", "",
             rst_table(["Run", "CPU (s)", "Wall (s)"],
                       [[rows_of(key), f"{run['cpu_s']:.0f}", f"{run['wall_s']:.0f}"]
                        for key, run in runs.items()]), ""]
    return lines


def header(name):
    return [f".. This file is written by scripts/crossings.py ({name}). Edit the script, not this file.", ""]


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def crossings(options):
    work = Path("build/crossings")
    config = work / "crossings.toml"
    benches = options.bench or BENCHES
    rows = spec_rows(benches)
    write_config(ROOT / config, [case_corner(case) for case in CASES], benches, rows)
    started = datetime.datetime.now(datetime.timezone.utc)
    state = tree_state()

    jobs = []
    for bench in benches:
        for case in CASES:
            out = work / f"{bench}_{case['name']}"
            jobs.append(((bench, case["name"]),
                         lambda bench=bench, case=case, out=out: run_sim(config, bench, case["name"], out)))
    runs = run_all(jobs, options.jobs)

    failures, body = [], []
    for (bench, case), run in runs.items():
        try:
            figures, verdicts = parse_output(run, bench, rows)
        except RunError as error:
            failures.append(f"{bench} at {case}: {error} (see {run['log']})")
            continue
        for row in rows:
            verdict = verdicts.get(row["name"])
            if verdict:
                unit = f" {verdict['unit']}" if verdict["unit"] else ""
                body.append([bench, case, row["name"], row["figure"].split(".", 1)[1],
                             f"{verdict['value']}{unit}", verdict["limit"],
                             verdict["status"] + (" (stretch)" if row.get("stretch") else "")])

    command = "make crossings" if benches == BENCHES else \
        "python3 scripts/crossings.py crossings " + " ".join(f"--bench {bench}" for bench in benches)
    text = header(command) + [
        title("Daysine range crossings", "=", over=True), "",
        ("Each block bench ran once" if benches == BENCHES else
         f"The {benches[0]} bench ran once" if len(benches) == 1 else
         f"The benches {', '.join(benches[:-1])} and {benches[-1]} ran once each") +
        ", outside CI, at the crossings of the specification's "
        "supply, temperature and process ranges that its corners do not cover.", "",
        title("Cases", "="), "",
        rst_table(["Case", "Process", "vdda (V)", "vddd (V)", "Temperature (C)", "Resistors and capacitors"],
                  [[case["name"], case["process"], f"{case['vdda']}", f"{case['vddd']}", f"{case['temp']}",
                    case["passives"]] for case in CASES]), "",
    ] + run_section(started, state, runs, lambda key: f"{key[0]} at {key[1]}", options.jobs) + [
        title("Results", "="), "",
        "The table gives, for each bench and case, every row of the specification and of "
        "the project that the bench is judged by, with its figure and verdict. Rows of "
        "mismatch samples are not run here.", "",
        rst_table(["Bench", "Case", "Row", "Figure", "Value", "Limit", "Verdict"], body), "",
    ]
    if failures:
        text += [title("Runs that failed", "="), ""] + [f"- {failure}" for failure in failures] + [""]
    document = "doc/crossings.rst" if benches == BENCHES else f"doc/crossings_{'_'.join(benches)}.rst"
    (ROOT / document).write_text("\n".join(text))

    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    missed = [line for line in body if line[-1].startswith("missed") and "stretch" not in line[-1]]
    for line in missed:
        print(f"crossings: {line[0]} at {line[1]} misses {line[2]}: {line[4]} ({line[5]})")
    return 1 if failures else 0


# ------------------------------------------------------------------
# Release phases
# ------------------------------------------------------------------

def run_folder(out, bench):
    """The one run folder of a bench under a signoff sim --out folder."""
    folders = [folder for folder in (out / "spec" / bench).iterdir() if folder.is_dir()]
    if len(folders) != 1:
        raise RunError(f"{out}: {len(folders)} run folders of {bench}, one expected")
    return folders[0]


def ready_delay(folder):
    """Time from pd release to the first rise of ready, from the chip bench's rest.txt."""
    data = np.loadtxt(folder / "rest.txt", ndmin=2)
    if data.shape[1] != 10:
        raise RunError(f"{folder / 'rest.txt'}: {data.shape[1]} columns, 10 expected")
    time_axis, ready, pd = data[:, 0], data[:, 7], data[:, 9]
    threshold = 0.5 * np.max(pd)
    falls = np.flatnonzero((pd[:-1] >= threshold) & (pd[1:] < threshold))
    rises = np.flatnonzero((ready[:-1] < threshold) & (ready[1:] >= threshold))
    if falls.size == 0:
        raise RunError("pd is never released")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        return None
    return 1e6 * (time_axis[rises[0] + 1] - time_axis[falls[0] + 1])


def release(options):
    work = Path("build/release")
    config = work / "release.toml"
    deck = work / "chip.sp"
    source = (ROOT / "benches/chip.sp").read_text()
    if source.count(CHIP_STOP[0]) != 1 or source.count(".include ../") < 1:
        raise SystemExit("release: benches/chip.sp no longer has the expected tran line and includes")
    (ROOT / work).mkdir(parents=True, exist_ok=True)
    (ROOT / deck).write_text(source.replace(CHIP_STOP[0], CHIP_STOP[1]).replace(".include ../", ".include ../../"))
    corners = [corner for corner in load(LIMITS)["corner"] if corner["name"] == "tt"]
    rows = spec_rows(["chip"])
    write_config(ROOT / config, corners, ["chip"], rows, decks={"chip": str(deck)})
    started = datetime.datetime.now(datetime.timezone.utc)
    state = tree_state()

    jobs = [(name, lambda value=value, name=name: run_sim(config, "chip", "tt", work / f"chip_{name}",
                                                          at=f"tpd={value}"))
            for name, value, _ in RELEASES]
    runs = run_all(jobs)

    failures, body = [], []
    for name, value, description in RELEASES:
        run = runs[name]
        try:
            figures, verdicts = parse_output(run, "chip", rows)
            delay = ready_delay(run_folder(ROOT / work / f"chip_{name}", "chip"))
        except (RunError, OSError, ValueError) as error:
            failures.append(f"{name}: {error} (see {run['log']})")
            continue
        level = verdicts.get("function_typical")
        body.append([description, value.replace("u", " us"),
                     "never" if delay is None else f"{delay:.2f} us",
                     f"{figures['wake_us']} us" if "wake_us" in figures else "not reached",
                     f"{figures['level_error_pct']} % of FS",
                     ", ".join(sorted(row for row, verdict in verdicts.items() if verdict["status"] == "missed"))
                     or "none"])

    text = header("make release") + [
        title("Daysine power-down release phases", "=", over=True), "",
        "The chip bench ran at the typical corner with pd released at three phases of clk, "
        "outside CI. The runs use a copy of the chip bench that runs 2 us longer than the "
        "committed one, because a release after the clock edge at 1 us reaches the logic a "
        "cycle later than the bench's own release at 0.75 us.", "",
    ] + run_section(started, state, runs, lambda key: f"chip, {key}") + [
        title("Results", "="), "",
        "Ready is the time from the pd release to the first rise of the ready pin. Wake is "
        "the chip bench's own wake_us, from the release to the end of the first period that "
        "meets the level row, and the level error is that of the first period.", "",
        rst_table(["Release", "tpd", "Ready", "Wake", "Level error", "Rows missed"], body), "",
    ]
    if failures:
        text += [title("Runs that failed", "="), ""] + [f"- {failure}" for failure in failures] + [""]
    (ROOT / "doc/release_phases.rst").write_text("\n".join(text))

    for failure in failures:
        print(f"release: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py",
                                     description="Runs outside CI whose results are recorded in doc/.")
    parser.add_argument("what", choices=["crossings", "release"])
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="crossings of these benches only, written to doc/crossings_NAMES.rst")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="simulations at once")
    options = parser.parse_args(arguments)
    return {"crossings": crossings, "release": release}[options.what](options)


if __name__ == "__main__":
    sys.exit(main())
