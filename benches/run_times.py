import sys
from pathlib import Path


class RunTimeError(ValueError):
    pass


def run_seconds(folder):
    """Wall time of one run, from its first file written to its last file changed."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder}: no files to time")
    return max(times) - min(times)


def bench_times(check):
    """Every run of every bench under a signoff check folder, as bench, run and seconds."""
    spec = Path(check) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{check}: no spec folder")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found.append((bench.name, run.name, run_seconds(run)))
    if not found:
        raise RunTimeError(f"{check}: no runs")
    return found


def summary(found):
    """Runs, longest and total seconds of each bench."""
    benches = {}
    for bench, _, seconds in found:
        benches.setdefault(bench, []).append(seconds)
    return {bench: (len(times), max(times), sum(times)) for bench, times in benches.items()}


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: run_times.py CHECK_FOLDER...")
    try:
        for check in sys.argv[1:]:
            for bench, (runs, longest, total) in summary(bench_times(check)).items():
                print(f"{Path(check).name} {bench}: {runs} runs, longest {longest / 60:.1f} min, "
                      f"total {total / 60:.1f} min")
    except RunTimeError as error:
        sys.exit(f"run_times.py: {error}")
