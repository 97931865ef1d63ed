"""Stico deck runner"""

import fcntl
import resource
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLOTS = ROOT / "build" / "ngspice_slots"
ERROR_WORDS = ("error", "timestep too small", "singular matrix", "aborted", "no such vector")
POLL_SECONDS = 0.5


def environment(bench):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Queue:
    """The waiting list of the ngspice slots, one line per waiter, kept under a lock file."""

    def __init__(self):
        SLOTS.mkdir(parents=True, exist_ok=True)
        self.path = SLOTS / "queue"
        self.lock = SLOTS / "queue.lock"

    def _edit(self, change):
        with open(self.lock, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            lines = self.path.read_text().split() if self.path.exists() else []
            lines, answer = change(lines)
            self.path.write_text("".join(line + "\n" for line in lines))
            return answer

    def join(self, ticket):
        return self._edit(lambda lines: (lines + [ticket], None))

    def leave(self, ticket):
        return self._edit(lambda lines: ([line for line in lines if line != ticket], None))

    def first(self, ticket):
        """Drop the tickets of waiters that died, and say whether this one is at the head."""
        def change(lines):
            kept = [line for line in lines if alive(int(line.split(":")[0]))]
            return kept, bool(kept) and kept[0] == ticket
        return self._edit(change)


def take_slot():
    """Hold one of the machine's ngspice slots; waiters are served in the order they asked."""
    queue = Queue()
    ticket = f"{os.getpid()}:{threading.get_ident()}:{time.monotonic_ns()}"
    queue.join(ticket)
    try:
        while True:
            if queue.first(ticket):

                # a slot file's lock goes with its holder, so a crashed run frees its slot
                for number in range(os.cpu_count() or 1):
                    handle = open(SLOTS / str(number), "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        return handle
                    except BlockingIOError:
                        handle.close()
            time.sleep(POLL_SECONDS)
    finally:
        queue.leave(ticket)


def run_deck(path):
    """Run one deck in a slot; any error line or exit code fails it. Returns the log, the wait and the run time."""
    asked = time.monotonic()
    slot = take_slot()
    try:
        started = time.monotonic()
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                  cwd=path.parent)
        seconds = time.monotonic() - started
    finally:
        slot.close()
    output = log.read_text(errors="replace")

    # a singular matrix that gmin stepping recovers is only a warning
    bad = [line for line in output.splitlines() if any(word in line.lower() for word in ERROR_WORDS)
           and not line.startswith("Warning: singular matrix")]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{path.name} failed (exit {done.returncode}): {' | '.join(bad[:2])}")
    return output, seconds, started - asked


def figure(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no {name} in the log")


def block_deck(source, header, netlist, edit=None):
    """A block bench deck with the corner's header and netlist included after its title."""
    lines = (ROOT / "benches" / source).read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    return edit(text) if edit else text


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def cpu_seconds():
    """CPU time of the ngspice runs of this bench that have ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
