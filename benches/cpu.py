# CPU time of a bench

import resource
from contextlib import contextmanager


def seconds():
    """User plus system time of this process and of every child that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def step(bench, name):
    """Print the CPU time of the step below, also when it raises."""
    started = seconds()
    failed = True
    try:
        yield
        failed = False
    finally:
        ending = ", failed" if failed else ""
        print(f"{bench}: {name} took {seconds() - started:.1f} CPU s{ending}", flush=True)
