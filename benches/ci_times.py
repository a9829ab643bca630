#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ci_times.py   Each bench run's wall time against its time-out
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

DEFAULT_MINUTES = 30
SHARE_BAR = 0.40


class TimesError(RuntimeError):
    pass


def timeouts(config_path):
    # Bench name to its time-out (s), from the configuration's [[bench]] entries
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimesError(f"cannot read {config_path}: {error}") from None
    benches = config.get("bench")
    if not isinstance(benches, list) or not benches:
        raise TimesError(f"{config_path} names no [[bench]]")
    table = {}
    for bench in benches:
        minutes = bench.get("minutes", DEFAULT_MINUTES)
        if not isinstance(bench.get("name"), str) or isinstance(minutes, bool) \
                or not isinstance(minutes, (int, float)) or minutes <= 0:
            raise TimesError(f"{config_path}: garbled [[bench]] {bench!r}")
        table[bench["name"]] = 60.0 * minutes
    return table


def bench_of(run, names):
    # The bench a run folder belongs to: the first folder name below the signoff folder that is a bench
    for part in run.parts:
        if part in names:
            return part
    return None


def runs(folder, names):
    # (run folder, bench, wall s) for every command a signoff run started; the command line file is
    # written as the run starts and the log last as it ends.
    rows = []
    for command in sorted(Path(folder).rglob("command.log.cmd")):
        run = command.parent
        log = run / "command.log"
        bench = bench_of(run.relative_to(folder), names)
        if bench is None:
            continue
        wall = log.stat().st_mtime - command.stat().st_mtime if log.is_file() else None
        rows.append((run.relative_to(folder), bench, wall))
    return rows


def report(folder, config_path):
    limits = timeouts(config_path)
    rows = runs(folder, set(limits))
    if not rows:
        raise TimesError(f"no bench runs under {folder}")
    lines = [f"{'run':<44} {'wall s':>8} {'time-out s':>10} {'share':>6}"]
    worst = 0.0
    for run, bench, wall in rows:
        limit = limits[bench]
        if wall is None:
            lines.append(f"{str(run):<44} {'no log':>8} {limit:>10.0f} {'':>6}  (did not finish)")
            continue
        share = wall / limit
        worst = max(worst, share)
        flag = "  over 40 %" if share > SHARE_BAR else ""
        lines.append(f"{str(run):<44} {wall:>8.0f} {limit:>10.0f} {100 * share:>5.1f}%{flag}")
    lines.append(f"largest share of a time-out: {100 * worst:.1f} %")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: ci_times.py SIGNOFF_FOLDER CONFIG", file=sys.stderr)
        return 2
    try:
        for line in report(argv[1], argv[2]):
            print(line)
    except TimesError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
