import concurrent.futures
import os
import sys
import time

from . import RetabError


class Bar:
    """A bar of finished steps on a terminal; elsewhere a line at each tenth, so that CI logs stay short."""

    def __init__(self, total, label, stream=None, width=30):
        self.total, self.label, self.width = total, label, width
        self.stream = stream or sys.stderr
        self.start = time.monotonic()
        self.done = 0
        self.tenths = 0
        self.terminal = hasattr(self.stream, "isatty") and self.stream.isatty()

    def _clock(self):
        seconds = int(time.monotonic() - self.start)
        return f"{seconds // 60}:{seconds % 60:02d}"

    def update(self, done):
        done = min(done, self.total)
        if done == self.done and done:
            return
        self.done = done
        if self.terminal:
            filled = self.width * done // self.total
            self.stream.write(f"\r{self.label} [{'#' * filled}{'.' * (self.width - filled)}] {done}/{self.total} {self._clock()}")
            self.stream.flush()
            return
        if 10 * done // self.total > self.tenths:
            self.tenths = 10 * done // self.total
            self.stream.write(f"{self.label}: {done}/{self.total} after {self._clock()}\n")
            self.stream.flush()

    def close(self):
        if self.terminal:
            self.stream.write("\n")
            self.stream.flush()


def worker_count(workers):
    """The workers asked for, or one a core of this process's affinity when none are."""
    workers = workers or len(os.sched_getaffinity(0))
    if workers < 1:
        raise RetabError(f"the worker count must be 1 or more, not {workers}")
    return workers


def run_all(jobs, workers, label, stream):
    """Results of the jobs, (function, arguments) each, run by a pool of workers with a progress bar; the first
    failure stops the rest."""
    bar = Bar(len(jobs), label, stream)
    found = [None] * len(jobs)
    done = 0
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(function, *arguments): index for index, (function, arguments) in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            try:
                found[futures[future]] = future.result()
            except RetabError:
                bar.close()
                pool.shutdown(cancel_futures=True)
                raise
            done += 1
            bar.update(done)
    bar.close()
    return found
