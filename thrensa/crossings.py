"""Each block's shortest bench at the crossings of the supply and temperature ranges that the five corners leave out."""

import argparse
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, ngspice
from .trim_bench import trim_and_hold

WORK = corners.ROOT / "runs" / "work" / "crossings"
BENCHES = ("edges", "edges_double", "step", "loop", "trim")
JOBS = 3


def crossings(locked):
    """The crossings, with supply and temperature ends taken from the locked corners."""
    by_name = {corner["name"]: corner for corner in locked}
    low, high = min(corner["vdd"] for corner in locked), max(corner["vdd"] for corner in locked)
    cold, hot = min(corner["temp"] for corner in locked), max(corner["temp"] for corner in locked)
    return [
        {"name": "ss_hot", "process": "ss", "vdd": low, "temp": hot},
        {"name": "ff_hot_low", "process": "ff", "vdd": low, "temp": hot},
        {"name": "ff_cold", "process": "ff", "vdd": high, "temp": cold},
        {"name": "sf_cold", "process": "sf", "vdd": low, "temp": cold},
        {"name": "fs_cold", "process": "fs", "vdd": low, "temp": cold},
        dict(by_name["ss_cold"], name="ss_cold_low_rc", res="low", cap="low"),
        dict(by_name["ff_hot"], name="ff_hot_high_rc", res="high", cap="high"),
    ]


def configuration(path=corners.CONFIG):
    """Benches and [[spec]] rows of a configuration and of the file that it includes."""
    settings = tomllib.loads(Path(path).read_text())
    rows, benches = list(settings.get("spec", [])), {bench["name"]: bench for bench in settings.get("bench", [])}
    if "include" in settings:
        included = tomllib.loads((corners.ROOT / settings["include"]).read_text())
        rows = included.get("spec", []) + rows
    return benches, rows


def rows_for(bench, rows):
    """The rows judged at any corner on one bench's figures; rows held to named corners or samples are left out."""
    chosen = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or "corners" in row or "samples" in row:
            continue
        if "at" in row:
            raise ValueError(f"row {row['name']} sets 'at' at every corner, which the crossings do not run")
        chosen.append(row)
    return chosen


def judge(row, figures):
    """(values, verdict) of one row against the figures of a run; each printed value is held to the limits."""
    name = row["figure"].split(".", 1)[1].lower()
    if name not in figures:
        raise ngspice.SimulationError(f"no value printed for {name}")
    values = figures[name]
    if "min" not in row and "max" not in row:
        return values, "reported"
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    met = all(low <= value <= high for value in values)
    verdict = "pass" if met else "miss"
    return values, f"stretch {verdict}" if row.get("stretch") else verdict


def deck_at(deck, header, netlist):
    """A plain bench deck with its own supply replaced by the crossing's header and the cells included."""
    title, _, body = deck.partition("\n")
    body, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+[ \t]*$",
                          lambda _: f"{header.rstrip()}\n.include {netlist}", body)
    if count != 1:
        raise ngspice.SimulationError("the deck has no single '.param vdd' line to replace")
    return f"{title}\n{body}"


def trim_figures(header, netlist, folder):
    trimmed, values = trim_and_hold(header, netlist, folder)
    return {"trim_code": [trimmed.code], "offset_code": [trimmed.offset],
            **{f"{name}_mv": [1e3 * value] for name, value in values.items()}}


def run_bench(crossing, bench, deck, rows):
    """The judged rows of one bench at one crossing; a run that fails marks each of its rows failed."""
    folder = WORK / crossing["name"] / bench
    try:
        header, netlist = corners.header(crossing), corners.netlist(folder)
        if deck is None:
            figures = trim_figures(header, netlist, folder)
        else:
            wanted = [row["figure"].split(".", 1)[1] for row in rows]
            figures = ngspice.run(deck_at(deck, header, netlist), folder, bench, wanted)
        return [(row, *judge(row, figures), "") for row in rows]
    except (ngspice.SimulationError, ValueError) as error:
        return [(row, [], "failed", str(error).replace(str(corners.ROOT) + "/", "")) for row in rows]


def limit(row, key):
    return f"{row[key]:g}" if key in row else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="benches run at once")
    args = parser.parse_args(argv)
    started = time.time()

    benches, rows = configuration()
    jobs = []
    for bench in BENCHES:
        if bench not in benches:
            raise ValueError(f"{corners.CONFIG.name} has no bench {bench}")
        judged = rows_for(bench, rows)
        if not judged:
            raise ValueError(f"no row judges the {bench} bench at every corner")
        deck = (corners.ROOT / benches[bench]["deck"]).read_text() if "deck" in benches[bench] else None
        jobs += [(crossing, bench, deck, judged) for crossing in crossings(corners.corners())]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_bench(*job), jobs))

    table, misses = [], []
    for (crossing, bench, _, _), judged in zip(jobs, results):
        for row, values, verdict, note in judged:
            table.append([crossing["name"], crossing["process"], crossing["vdd"], crossing["temp"],
                          crossing.get("res", "typ"), crossing.get("cap", "typ"), bench, row["name"], row["figure"],
                          " ".join(f"{value:.4g}" for value in values), limit(row, "min"), limit(row, "max"), verdict, note])
            if verdict in ("miss", "failed"):
                misses.append(f"{crossing['name']} {row['name']} {verdict}")
    corners.write_record("crossings.csv", "thrensa/crossings.py (make crossings)",
                         f"{time.time() - started:.0f} s with {args.jobs} benches at once",
                         ["crossing", "process", "vdd", "temp", "res", "cap", "bench", "row", "figure", "values", "min", "max",
                          "verdict", "note"], table)
    if misses:
        raise ngspice.SimulationError(f"{len(misses)} rows missed or failed: " + ", ".join(misses))


if __name__ == "__main__":
    ngspice.main_or_exit(main, "crossings")
