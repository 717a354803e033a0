"""Minutes of every testbench run in a finished signoff run, as a markdown table."""

import sys
from pathlib import Path


def run_minutes(folder):
    """From the first file signoff wrote in a run's folder to the last one."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"bench_minutes: {folder} holds no finished run")
    return (max(times) - min(times)) / 60


def bench_minutes(spec):
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            # a bench that runs its record as parts side by side spends the CPU time of each part
            pieces = sorted(run.glob("part*"))
            runs += [run_minutes(piece) for piece in pieces] if pieces else [run_minutes(run)]
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise SystemExit(f"bench_minutes: {spec} holds no bench runs")
    return benches


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_minutes.py build/signoff/CONFIG")
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_minutes: {spec} is missing")
    benches = bench_minutes(spec)
    print("| testbench | runs | minutes a run | CPU minutes |")
    print("|---|---|---|---|")
    for name, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"| {name} | {len(runs)} | {min(runs):.1f} to {max(runs):.1f} | {sum(runs):.0f} |")
    print(f"| all | {sum(len(runs) for runs in benches.values())} | | {sum(map(sum, benches.values())):.0f} |")


if __name__ == "__main__":
    main(sys.argv)
