"""One line on standard error for each step of a command, with the time since it started."""

import sys
import time

_started = time.monotonic()


def start():
    global _started
    _started = time.monotonic()


def step(words):
    # one write for the whole line, so that lines from parallel runs do not mix
    sys.stderr.write(f"nilstar [{time.monotonic() - _started:6.1f} s] {words}\n")
    sys.stderr.flush()
