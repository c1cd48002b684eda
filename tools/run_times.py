"""Time of each bench's runs in a signoff spec folder, from the times its files were written.

Each run is one ngspice process on one thread, so with no more runs than cores its
time is its CPU time. A run's time is taken from its deck (run.sp, written when the
run starts) to the last file written in its folder.

    python3 -m tools.run_times build/signoff/quadosc/spec
"""
import sys
from pathlib import Path


def run_seconds(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ValueError(f"{folder} holds no run.sp")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return last - deck.stat().st_mtime


def bench_times(spec):
    """Runs, total and longest run in seconds, by bench."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        times[bench.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise ValueError(f"{spec} holds no bench")
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tools.run_times SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        times = bench_times(Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | total min | longest run min |")
    print("|---|---|---|---|")
    for name, (count, total, longest) in times.items():
        print(f"| {name} | {count} | {total / 60:.1f} | {longest / 60:.1f} |")
    print(f"| all | {sum(t[0] for t in times.values())} | {sum(t[1] for t in times.values()) / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
