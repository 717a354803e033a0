"""Whole-converter ramps and sine run as parts side by side, joined into one record."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from murflash import measure

ROOT = Path(__file__).resolve().parent.parent
RECORDS = {"ramp": 156, "ramp400": 156, "sine": 128}
RAMPS = ("ramp", "ramp400")
CYCLES = 59                 # sine cycles in its record
JOIN_TOLERANCE = 0.01       # V, under one ramp step at the pins (13.5 mV)
# Parts of each record, run side by side. Each part settles for 10 ns at its first sample and runs 5 periods past
# its last, so more parts cost more CPU time, and each converter run holds about 1.3 GB: the four ramps and the
# sine in two parts each are ten runs and 13 GB at the start of CI, while four parts of each ramp ran a 23 GB
# machine out of memory.
PARTS = {"ramp": 2, "ramp400": 2, "sine": 2}


class SimulationError(Exception):
    pass


def deck_text(bench, header, netlist, first, count):
    """The bench deck with the kit and the cells, its own includes written out, and its record window."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words == [".end"]:
            break
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            body += (ROOT / words[1][len("$ROOT/"):]).read_text().replace("$ROOT", str(ROOT)).splitlines()
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    # ngspice keeps the last value of a parameter, so the corner's supplies and
    # the window go after the deck's own defaults, as signoff does for a deck.
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not any(line.split()[1].startswith("vdd=") for line in corner if len(line.split()) > 1):
        raise SimulationError(f"{header} sets no vdd")
    tail = corner + [f".param first={first} count={count}", ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + tail) + "\n"


def part_size(bench):
    return -(-RECORDS[bench] // PARTS[bench])


def run_decks(folder, decks):
    """Run the decks side by side, each in its own folder, fail when any of them failed, and return their logs
    and the CPU seconds of all of them."""
    jobs = []
    for name, text in decks.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / "run.sp").write_text(text)
        log = open(place / "run.log", "w")
        jobs.append((name, place, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place,
                                                        stdout=log, stderr=subprocess.STDOUT)))
    logs, bad = {}, []
    seconds = 0.0
    for name, place, log, job in jobs:
        # wait4 gives each run's own CPU time, which the wall time overstates when the cores are shared
        _, status, usage = os.wait4(job.pid, 0)
        job.returncode = code = os.waitstatus_to_exitcode(status)
        seconds += usage.ru_utime + usage.ru_stime
        log.close()
        logs[name] = (place / "run.log").read_text(errors="replace")
        found = measure.simulation_failures(logs[name])
        if code or found:
            bad.append(f"{name}: {found[:2] or code}")
    if bad:
        raise SimulationError("ngspice failed in " + "; ".join(bad))
    return logs, seconds


def run_parts(bench, folder, header, netlist):
    """Start every part at once, wait for all, and fail when any of them failed."""
    total, size = RECORDS[bench], part_size(bench)
    decks = {f"part{part + 1}": deck_text(bench, header, netlist, part * size, min(size, total - part * size))
             for part in range(PARTS[bench])}
    _, seconds = run_decks(folder, decks)
    return [folder / name for name in decks], seconds / 60


def joined_codes(places, keep=None, skip=0):
    """Inputs and codes of every part in order, each part cut to its last keep codes when keep is given."""
    return join(part_codes(places, keep, skip))


def join(parts):
    return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])


def part_codes(places, keep=None, skip=0):
    parts = []
    for place in places:
        time, columns = measure.read_table(place / "codes.txt", measure.CODE_COLUMNS)
        inputs, codes, _ = measure.sampled_codes(time, columns, float(np.max(columns["clk"])), skip=skip)
        if keep is not None:
            if codes.size < keep:
                raise measure.MeasureError(f"{place.name} holds {codes.size} codes, not {keep}")
            inputs, codes = inputs[-keep:], codes[-keep:]
        parts.append((inputs, codes))
    return parts


def figures(bench, places):
    if bench in RAMPS:
        parts = part_codes(places, skip=measure.RESET_SAMPLES)
        # Each part must start where the one before ended, which also shows that the window reached the deck.
        for before, after in zip(parts, parts[1:]):
            if abs(after[0][0] - before[0][-1]) > JOIN_TOLERANCE:
                raise measure.MeasureError("a part of the ramp does not start where the one before ended")
        values, counts = measure.ramp_figures(*join(parts))
        if bench == "ramp400":
            values |= timing_figures(places)
        return values, counts
    inputs, codes = joined_codes(places, keep=part_size(bench))
    check_coherent(inputs[-RECORDS[bench]:])
    return measure.sine_figures(codes[-RECORDS[bench]:], CYCLES)


def timing_figures(places):
    """Line timing of every part: the median decision time, and the shortest margins of t."""
    parts = [measure.line_figures(place) for place in places]
    return {"decision_ns": float(np.median([part["decision_ns"] for part in parts])),
            "t_setup_ns": min(part["t_setup_ns"] for part in parts),
            "t_hold_ns": min(part["t_hold_ns"] for part in parts)}


def check_coherent(inputs, cycles=CYCLES, tolerance=0.05):
    """The joined inputs must be one sine of the record's cycles, or a part ran at the wrong phase."""
    phase = 2 * np.pi * cycles * np.arange(inputs.size) / inputs.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(inputs.size)])
    fit, *_ = np.linalg.lstsq(basis, inputs, rcond=None)
    amplitude = np.hypot(fit[0], fit[1])
    residual = np.sqrt(np.mean((inputs - basis @ fit) ** 2))
    if not amplitude > 0 or residual > tolerance * amplitude:
        raise measure.MeasureError(f"the joined sine input departs from one coherent sine by "
                                   f"{residual / max(amplitude, 1e-12):.1%} of its amplitude")


def main(argv):
    if len(argv) != 1 or argv[0] not in RECORDS:
        print(f"usage: python3 -m murflash.parts {{{','.join(RECORDS)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        places, minutes = run_parts(bench, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        values, counts = figures(bench, places)
    except KeyError as error:
        print(f"Error: {error.args[0]} is not set")
        return 1
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    measure.print_figures(values | {"cpu_minutes": minutes}, counts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
