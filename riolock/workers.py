"""Seeds split over forked worker processes"""

import json
import multiprocessing
import os
import sys
import traceback


class WorkerError(RuntimeError):
    """A worker that failed or left no results."""


def deal(seeds, count):
    """Seeds of each worker, dealt in turn so that each takes early and late seeds."""
    if count < 1:
        raise WorkerError(f"{count} workers")
    seeds = list(seeds)
    return [seeds[index::count] for index in range(min(count, len(seeds)))]


def _child(folder, share, task):
    # Send everything this process prints, its children's too, to its own log
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "worker.log", "w", buffering=1)
    os.dup2(log.fileno(), 1)
    os.dup2(log.fileno(), 2)
    sys.stdout = sys.stderr = log
    status = 1
    try:
        results, failed = task(folder, share)
        text = json.dumps({"results": {str(seed): value for seed, value in results.items()}, "failed": list(failed)})
        (folder / "results.json").write_text(text)
        status = 1 if failed else 0
    except BaseException:
        traceback.print_exc()
    finally:
        log.flush()
        os._exit(status)


def run(work, seeds, count, task, say):
    """Results by seed, in seed order, from forked workers that each run task(folder, seeds) on
    their share of the seeds in their own folder (work/worker1 and so on).

    task returns its results by seed, each fit for JSON, and a list of failures. Each worker's
    log is copied to this process's output once it ends. A worker that exits non-zero, reports a
    failure or leaves no readable results raises WorkerError with its log named.
    """
    context = multiprocessing.get_context("fork")
    running = []
    sys.stdout.flush()
    sys.stderr.flush()
    for index, share in enumerate(deal(seeds, count), start=1):
        folder = work / f"worker{index}"
        (folder / "results.json").unlink(missing_ok=True)
        process = context.Process(target=_child, args=(folder, share, task))
        process.start()
        say(f"worker {index}: seeds {' '.join(map(str, share))}, folder {folder}")
        running.append((index, share, folder, process))

    results, failed = {}, []
    for index, share, folder, process in running:
        process.join()
        log = folder / "worker.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        for line in text.splitlines():
            print(line, flush=True)
        try:
            found = json.loads((folder / "results.json").read_text())
            values = {int(seed): value for seed, value in found["results"].items()}
            failures = [str(failure) for failure in found["failed"]]
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            failed.append(f"worker {index} (seeds {' '.join(map(str, share))}) left no results ({error}); "
                          f"see {log}")
            continue
        if process.exitcode != 0 or failures:
            failed.append(f"worker {index} exited with {process.exitcode}: "
                          f"{'; '.join(failures) or 'no reason given'}; see {log}")
        missing = [seed for seed in share if seed not in values]
        if missing and process.exitcode == 0 and not failures:
            failed.append(f"worker {index} gave no results for seed {', '.join(map(str, missing))}; see {log}")
        results.update({seed: value for seed, value in values.items() if seed in share})
    if failed:
        raise WorkerError("; ".join(failed))
    return {seed: results[seed] for seed in sorted(results)}
