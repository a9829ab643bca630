#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench, reset test and cases around the model
# ----------------------------------------------------------------------------
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT / "benches", ROOT / "model"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from cusp.spice import cpu_seconds  # noqa: E402

TOP = "cusp_logic"
PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
TESTBENCH = "logic_tb"
CASES = ("r1_band_table_shift", "r5_no_false_lock", "r7_cold_lock_boundary", "r10_beyond_band_7",
         "r11_dead_or_fast_divider", "s1_slow_part", "s2_vi_rail", "registers", "band_override",
         "w1_gap_in_lock_1us", "w1_gap_in_lock_20us", "w6_gap_in_search", "w6_gap_in_retry_wait",
         "w3_retry_after_disturbance", "x2_dropped_edges_in_lock", "x2_dropped_edges_in_acquire",
         "x3_missing_edge_late_return")


STATE_NAMES = ("reset", "bias", "search", "close", "acquire", "locked", "fail", "hold")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- results (tests/test_logic_bench.py)

def read_results(path):
    # One JSON record a line, written by the cocotb module as each case ends
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path}:{number}: not JSON") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
                or not isinstance(record.get("checks"), list):
            raise BenchError(f"{path}:{number}: not a case record")
        for check in record["checks"]:
            if not isinstance(check, dict) or not isinstance(check.get("ok"), bool) \
                    or not isinstance(check.get("name"), str):
                raise BenchError(f"{path}:{number}: garbled check {check!r}")
        records.append(record)
    return records


def tally(records, expected):
    # Cases run and failed checks. A case that is missing, stopped or empty counts as one failure.
    by_name = {record["case"]: record for record in records}
    failures, misses = 0, []
    for name in expected:
        record = by_name.get(name)
        if record is None:
            failures += 1
            misses.append(f"{name}: not run")
            continue
        failed = [check["name"] for check in record["checks"] if not check["ok"]]
        if not record.get("done", False):
            failed.append(f"stopped: {record.get('error', 'no reason given')}")
        elif not record["checks"]:
            failed.append("no check made")
        failures += len(failed)
        if failed:
            misses.append(f"{name}: " + "; ".join(failed))
    cases = sum(1 for name in expected if name in by_name)
    return cases, failures, misses


def reset_unknown(records):
    for record in records:
        if record["case"] == "reset" and record.get("done"):
            value = record.get("notes", {}).get("reset_unknown")
            if isinstance(value, int) and not isinstance(value, bool) and value >= 0:
                return value
    raise BenchError("the reset test gave no count of unknown bits")


def settled_from(times, errors, tolerance=25e-12):
    # Start of the final stretch of the trace with every error known and within the tolerance (s)
    if len(times) != len(errors) or len(times) == 0:
        raise BenchError("phase error trace is empty or ragged")
    settled = None
    for time, error in zip(reversed(times), reversed(errors)):
        if error is None or not math.isfinite(error) or abs(error) > tolerance:
            break
        settled = time
    return settled


def lock_time(times, errors, lock_flag_s, tolerance=25e-12):
    # Later of the lock flag and the settled phase (s), None when either never comes
    settled = settled_from(times, errors, tolerance)
    if lock_flag_s is None or settled is None:
        return None
    return max(settled, lock_flag_s)


def longest_false_lock(slot_times, claimed, ref_times, errors, early_s, late_s):
    # Longest run of slots claimed as locked while the phase error of the slot's reference edge was
    # outside [early_s, late_s]. A slot without a reference edge (a gap) counts as outside.
    if len(slot_times) != len(claimed) or len(ref_times) != len(errors):
        raise BenchError("lock record or phase error trace is ragged")
    if not early_s < late_s:
        raise BenchError(f"lock window {early_s} to {late_s} s is empty")
    by_edge = {round(t * 1e12): e for t, e in zip(ref_times, errors)}
    longest = run = 0
    for time, lock in zip(slot_times, claimed):
        if lock not in (0, 1, False, True):
            raise BenchError(f"lock level {lock!r} at {time} s")
        error = by_edge.get(round(time * 1e12))
        outside = error is None or not math.isfinite(error) or not early_s <= error <= late_s
        run = run + 1 if lock and outside else 0
        longest = max(longest, run)
    return longest


def first_change(changes, level, after_s):
    # Time of the first change to `level` strictly after after_s in a list of (time, level)
    previous = -math.inf
    for time, value in changes:
        if not time >= previous:
            raise BenchError(f"pin changes out of order at {time} s")
        previous = time
        if time > after_s and value == level:
            return time
    return None


def stretches(flags):
    # (first index, length) of every run of true flags
    runs, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - start))
            start = None
    return runs


def worst_step(steps):
    # The step of largest magnitude, with its sign
    steps = list(steps)
    if not steps:
        raise BenchError("no step to compare")
    for step in steps:
        if not isinstance(step, (int, float)) or isinstance(step, bool) or not math.isfinite(step):
            raise BenchError(f"step {step!r} is not a finite number")
    return max(steps, key=abs)


def window_third(vi, window):
    # 0, 1 or 2 for the bottom, middle or top third of the window (V)
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BenchError(f"window {window!r} is empty")
    if not (isinstance(vi, (int, float)) and low <= vi <= high):
        raise BenchError(f"vi {vi!r} V is outside the window {low} to {high} V")
    return min(2, int(3 * (vi - low) / (high - low)))


def slow_third_middle(window, f_low_hz, f_high_hz):
    # Middle of the window's third at the low-frequency end, from the frequency at each end (V)
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BenchError(f"window {window!r} is empty")
    if not (math.isfinite(f_low_hz) and math.isfinite(f_high_hz)) or f_low_hz == f_high_hz:
        raise BenchError(f"no slope: {f_low_hz} Hz and {f_high_hz} Hz at the window's ends")
    return (low + 5 * high) / 6 if f_high_hz < f_low_hz else (5 * low + high) / 6


def handover_lateness(change_times, taken_at):
    # Largest delay (ps) from a change of pfd_clr to the sample that handed it to the model
    late = 0
    for time in change_times:
        if time > taken_at:
            raise BenchError(f"change at {time} ps after the sample at {taken_at} ps")
        late = max(late, taken_at - time)
    return late


def status_fields(status, reference):
    # Status (0x2) and reference status (0x7) registers decoded
    for value in (status, reference):
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 0xff:
            raise BenchError(f"register value {value!r} is not a byte")
    return {"state": STATE_NAMES[status & 7], "locked": bool(status & 0x08),
            "lost_lock": bool(status & 0x10), "cal_fail": bool(status & 0x20),
            "vi_lo": bool(status & 0x40), "vi_hi": bool(status & 0x80),
            "ref_lost_sticky": bool(reference & 0x01), "ref_lost_live": bool(reference & 0x02)}


# ---------------------------------------------------------------- simulation

def runner_for(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                 build_dir=folder / "build", timescale=("1ps", "1ps"), always=True,
                 build_args=["-g2012"], log_file=folder / "build.log")
    return runner


def run_tests(runner, folder, testcase, env):
    results = folder / f"{testcase if isinstance(testcase, str) else 'cases'}.jsonl"
    results.unlink(missing_ok=True)
    # Limit assertion rewriting to the test module, because rewriting numba's imports costs seconds.
    extra = {"LOGIC_RESULTS": str(results), "COCOTB_REWRITE_ASSERTION_FILES": f"{TESTBENCH}.py"}
    extra.update(env)
    runner.test(test_module=TESTBENCH, hdl_toplevel=TOP, testcase=testcase, seed=1,
                build_dir=folder / "build", test_dir=folder, extra_env=extra,
                results_xml=str(folder / "results.xml"), log_file=folder / f"{results.stem}.log",
                timescale=("1ps", "1ps"))
    return read_results(results)


def cold_lock_result(records):
    # lock_us (None when lock or settling never came), band, trim, cal_fail, events (us, state)
    record = next((r for r in records if r["case"] == "cold_lock"), None)
    if record is None or not record.get("done"):
        raise BenchError(f"cold start did not finish: {record and record.get('error')}")
    notes = record.get("notes", {})
    try:
        times = [float(t) for t in notes["t_s"]]
        errors = [math.nan if e is None else float(e) for e in notes["error_s"]]
        lock_flag = notes["lock_flag_s"]
        lock_flag = None if lock_flag is None else float(lock_flag)
        band, trim, cal_fail = notes["band"], notes["trim"], notes["cal_fail"]
        events = [(float(t), str(name)) for t, name in notes["events"]]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"garbled cold start result: {error!r}") from None
    if not (isinstance(band, int) and 0 <= band < 8 and isinstance(trim, int) and 0 <= trim < 16
            and isinstance(cal_fail, bool)):
        raise BenchError(f"garbled cold start result: band {band!r}, trim {trim!r}, "
                         f"cal_fail {cal_fail!r}")
    lock_s = lock_time(times, errors, lock_flag)
    return {"lock_us": None if lock_s is None else lock_s * 1e6, "band": band, "trim": trim,
            "cal_fail": cal_fail, "events": events}


def cold_lock(params_path, folder):
    # One cold start of the RTL around the model, reset released at t = 0
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise BenchError(f"no parameter file {params_path}")
    runner = runner_for(folder)
    return cold_lock_result(run_tests(runner, folder, "cold_lock", {"LOGIC_PARAMS": str(params_path)}))



def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "h_logic")).resolve() / "logic_sim"
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    runner = runner_for(folder)

    # Reset test
    try:
        unknown = reset_unknown(run_tests(runner, folder, "reset_test", {}))
        print(f"reset_unknown = {unknown}")
    except BenchError as error:
        print(f"logic: reset test: {error}", file=sys.stderr)
        status = 1

    # Cases
    if not PARAMS.is_file():
        print(f"logic: no parameter set {PARAMS.relative_to(ROOT)}: the cases cannot run",
              file=sys.stderr)
        status = 1
    else:
        try:
            records = run_tests(runner, folder, list(CASES), {"LOGIC_PARAMS": str(PARAMS)})
        except BenchError as error:
            print(f"logic: cases: {error}", file=sys.stderr)
            records = None
            status = 1
        if records is not None:
            cases, failures, misses = tally(records, CASES)
            for record in records:
                if record["case"] in CASES:
                    failed = sum(not c["ok"] for c in record["checks"])
                    print(f"logic: {record['case']}: {len(record['checks'])} checks, "
                          f"{failed} failed", file=sys.stderr)
            for miss in misses:
                print(f"logic: miss: {miss}", file=sys.stderr)
            finished = {r["case"] for r in records if r.get("done")}
            if not finished.issuperset(CASES):
                status = 1
            print(f"cases = {cases}")
            print(f"failures = {failures}")

    print(f"logic: cpu_s = {cpu_seconds():.1f}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
