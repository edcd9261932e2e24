# CPU time of a bench

import resource
from contextlib import contextmanager


def seconds():
    """User plus system time of this process and of every child that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def step(bench, name, places=1):
    """Print the CPU time of the step below, also when it raises."""
    started = seconds()
    failed = True
    try:
        yield
        failed = False
    finally:
        ending = ", failed" if failed else ""
        print(f"{bench}: {name} took {seconds() - started:.{places}f} CPU s{ending}", flush=True)


class Ledger:
    """CPU seconds of a bench's named steps. Each step's time is printed as it ends, also when it fails."""

    def __init__(self):
        self.spent = {}

    def run(self, prefix, name, function, *arguments):
        started = seconds()
        outcome = "failed after"
        try:
            result = function(*arguments)
            outcome = "took"
            return result
        finally:
            spent = seconds() - started
            self.spent[name] = self.spent.get(name, 0.0) + spent
            print(f"{prefix}: {name} {outcome} {spent:.1f} CPU s", flush=True)

    def summary(self):
        return ", ".join(f"{name} {value:.1f}" for name, value in self.spent.items())
