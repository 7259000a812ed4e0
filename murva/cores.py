import argparse
import contextlib
import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

POOL = "MURVA_CORE_POOL"     # folder of core tokens; unset, nothing is gated
HELD = "MURVA_CORE_HELD"     # set for a child whose token its parent already holds
TOKEN = "core"
QUEUE = "queue"
TICKET = "ticket"
WAIT_FILE = "core_wait.txt"          # written in the simulator's folder by a lease
WAIT_FIGURE = "core_wait_seconds"

PRIORITY = "MURVA_CORE_PRIORITY"

# PRIORITIES
# The head of the queue is its lowest priority number, then its oldest ticket. A bench of many
# runs in turn takes a new ticket for each, so the chains go first, the short decks next, and the
# many long runs that no other run waits for last, where they fill the cores.
LONG = 0        # the lanes, the model, the strobe walk, the logic and the flow, the longest chains
NORMAL = 1      # signoff's decks, the tests and the drawn pair
BULK = 2        # the offset samples


class PoolError(RuntimeError):
    pass


def create(folder, count):
    """A pool of count core tokens in an empty folder."""
    folder = Path(folder)
    if count < 1:
        raise PoolError("a pool needs at least one core")
    if folder.exists() and any(folder.iterdir()):
        raise PoolError(f"{folder} is not empty")
    (folder / QUEUE).mkdir(parents=True)
    (folder / TICKET).write_text("0\n")
    for index in range(count):
        (folder / f"{TOKEN}{index}").touch()
    return folder


def pool_folder():
    """The pool of the environment, or None where runs are not gated."""
    value = os.environ.get(POOL)
    if not value or os.environ.get(HELD):
        return None
    folder = Path(value)
    if not folder.is_dir() or not (folder / QUEUE).is_dir():
        raise PoolError(f"{POOL} names {value}, which holds no pool")
    return folder


def tokens(folder):
    found = sorted(folder.glob(f"{TOKEN}*"))
    if not found:
        raise PoolError(f"{folder} holds no core tokens")
    return found


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def take_ticket(folder, priority, count):
    with open(folder / TICKET, "r+") as counter:
        fcntl.flock(counter, fcntl.LOCK_EX)
        number = int(counter.read().strip() or 0) + 1
        counter.seek(0)
        counter.write(f"{number}\n")
        counter.truncate()
    entry = folder / QUEUE / f"{priority}.{number:09d}.{os.getpid()}.{count}"
    entry.touch()
    return entry


def head(folder):
    """The live queue entry that is served next; entries of ended processes are dropped."""
    live = []
    for entry in (folder / QUEUE).iterdir():
        try:
            priority, number, pid, _ = entry.name.split(".")
            key = (int(priority), int(number), int(pid))
        except ValueError:
            raise PoolError(f"queue entry {entry.name} is not priority.ticket.pid.count") from None
        if alive(key[2]):
            live.append((key, entry))
        else:
            entry.unlink(missing_ok=True)
    return min(live)[1] if live else None


def try_take(folder, count):
    """count tokens at once, or none."""
    held = []
    for path in tokens(folder):
        handle = open(path, "rb")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        held.append(handle)
        if len(held) == count:
            return held
    for handle in held:
        handle.close()
    return None


def default_priority():
    value = os.environ.get(PRIORITY, str(NORMAL))
    if not value.isdigit():
        raise PoolError(f"{PRIORITY} = {value} is not a priority")
    return int(value)


# Forty waiters polling ten times a second took about a third of a core between them, so only
# the head of the queue polls fast.
def acquire(folder, count=1, priority=None, poll=0.1, queued_poll=1.0):
    """Wait for count tokens in queue order; returns the open token files that hold them."""
    if count > len(tokens(folder)):
        raise PoolError(f"{count} cores asked of a pool of {len(tokens(folder))}")
    entry = take_ticket(folder, default_priority() if priority is None else priority, count)
    try:
        while True:
            if head(folder) != entry:
                time.sleep(queued_poll)
                continue
            held = try_take(folder, count)
            if held:
                return held
            time.sleep(poll)
    finally:
        entry.unlink(missing_ok=True)


@contextlib.contextmanager
def held(count=1, priority=None):
    """Holds count cores of the pool around a block that runs simulators; a no-op without a pool."""
    folder = pool_folder()
    if folder is None:
        yield {}
        return
    handles = acquire(folder, count, priority)
    try:
        yield {HELD: "1"}
    finally:
        for handle in handles:
            handle.close()


# LEASE FOR A SIMULATOR STARTED BY ANOTHER TOOL
def ancestor(name, start=None, depth=6):
    """The nearest ancestor process whose command is name."""
    pid = start or os.getppid()
    for _ in range(depth):
        try:
            command = Path(f"/proc/{pid}/comm").read_text().strip()
            parent = int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            break
        if command == name:
            return pid
        pid = parent
    raise PoolError(f"no {name} process above {os.getpid()}")


def lease(owner_name="ngspice", priority=None):
    """Waits for a core, then leaves it held by a child process until the owner process ends."""
    folder = pool_folder()
    if folder is None:
        return
    owner = ancestor(owner_name)
    start = time.monotonic()
    handles = acquire(folder, 1, priority)
    # the simulator's own clock runs during the wait, so the run's time report takes it off
    Path(WAIT_FILE).write_text(f"{WAIT_FIGURE} = {time.monotonic() - start:.3f}\n")
    if os.fork():
        return
    os.setsid()
    with open(os.devnull, "r+") as null:
        for stream in (0, 1, 2):
            os.dup2(null.fileno(), stream)
    while alive(owner) and Path(f"/proc/{owner}/comm").exists():
        time.sleep(0.5)
    for handle in handles:
        handle.close()
    os._exit(0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Core tokens shared by every simulator of a CI run.")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("create", help="make a pool")
    making.add_argument("folder")
    making.add_argument("count", type=int)
    leasing = commands.add_parser("lease", help="hold a core for the simulator process that runs this")
    leasing.add_argument("--owner", default="ngspice", help="command name of that process")
    running = commands.add_parser("run", help="run a command while holding cores")
    running.add_argument("--cores", type=int, default=1)
    running.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "create":
            create(arguments.folder, arguments.count)
        elif arguments.command == "lease":
            try:
                lease(arguments.owner)
            except PoolError as failure:
                # said so that the simulator's log voids the run rather than run it without a core
                print(f"Error: core pool: {failure}", file=sys.stderr)
                return 1
        else:
            command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
            if not command:
                parser.error("run needs a command")
            with held(arguments.cores) as extra:
                return subprocess.run(command, env=os.environ | extra).returncode
    except PoolError as failure:
        print(f"core pool: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
