"""Named jobs on a fixed number of threads, each started once the jobs that it needs have finished."""

import threading


class Jobs:
    """Jobs start in the order they were added, each as soon as a thread is free and every job that
    it needs has ended. A job is called with the results of those jobs and may add further jobs.
    The first error stops new starts, calls the on_error callbacks (to stop long runs early), and is
    raised by run once the running jobs have ended."""

    def __init__(self, workers):
        self.workers = workers
        self.waiting = []
        self.running = set()
        self.results = {}
        self.error = None
        self.on_error = []
        self.condition = threading.Condition()

    def add(self, name, function, needs=(), first=False):
        """Adds a job, at the end of the queue or, with first, at its head."""
        with self.condition:
            taken = {job[0] for job in self.waiting} | self.running | set(self.results)
            if name in taken:
                raise ValueError(f"job {name} added twice")
            self.waiting.insert(0 if first else len(self.waiting), (name, function, tuple(needs)))
            self.condition.notify_all()

    def _take(self):
        for index, (_, _, needs) in enumerate(self.waiting):
            if all(need in self.results for need in needs):
                job = self.waiting.pop(index)
                self.running.add(job[0])
                return job
        return None

    def _fail(self, error):
        if self.error is not None:
            return
        self.error = error
        for callback in self.on_error:
            callback()

    def _work(self):
        while True:
            with self.condition:
                while True:
                    if self.error is not None:
                        return
                    job = self._take()
                    if job is not None:
                        break
                    if not self.running:
                        return
                    self.condition.wait()
            name, function, needs = job
            try:
                result = function(*(self.results[need] for need in needs))
            except Exception as error:  # noqa: BLE001 - handed to run, which raises it
                with self.condition:
                    self.running.discard(name)
                    self._fail(error)
                    self.condition.notify_all()
                return
            with self.condition:
                self.running.discard(name)
                self.results[name] = result
                self.condition.notify_all()

    def run(self):
        """{name: result} of every job, or the first error."""
        threads = [threading.Thread(target=self._work) for _ in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if self.error is not None:
            raise self.error
        if self.waiting:
            names = ", ".join(f"{name} (needs {', '.join(needs)})" for name, _, needs in self.waiting)
            raise RuntimeError(f"jobs that never started: {names}")
        return dict(self.results)
