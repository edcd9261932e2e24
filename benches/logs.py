# Figures that a stopped bench did not give

import dataclasses
import re
from pathlib import Path

_FAILURE = re.compile(r"^(?:[a-z][a-z0-9_]*: )+(?:failed: |FAIL )\S|^error\b", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class NotMeasured:
    """A figure that a bench did not give, because the bench stopped first; the reason is its log's last failure."""

    bench: str
    corner: str
    reason: str
    log: Path

    def __str__(self):
        return "not measured"


def measured(value):
    return not isinstance(value, NotMeasured)


def last_failure(text):
    """The log's last failure line (a bench's "NAME: failed: ..." or "NAME: FAIL ...", or ngspice's "Error: ..."),
    or None."""
    found = [line.strip() for line in text.splitlines() if _FAILURE.match(line.strip())]
    return found[-1] if found else None
