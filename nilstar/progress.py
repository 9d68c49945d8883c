"""One line on standard error for each step of a command, with the time since it started."""

import sys
import time

_started = time.monotonic()


def start():
    global _started
    _started = time.monotonic()


def step(words):
    print(f"nilstar [{time.monotonic() - _started:6.1f} s] {words}", file=sys.stderr, flush=True)
