"""Job slots of GNU make's jobserver."""
from __future__ import annotations

import functools
import os
import re
from contextlib import contextmanager

# make 4.4 names a FIFO; older makes pass two descriptors, which only a recursive recipe inherits
_FIFO = re.compile(r"--jobserver-auth=fifo:(\S+)")
_FDS = re.compile(r"--jobserver-auth=(\d+),(\d+)")


class JobServer:
    """Make's job slots beyond the one a recipe holds. Each slot taken is a byte read from make's FIFO
    (or pipe), and it goes back as a byte written there. A jobserver that make names but this
    process cannot open has no descriptors and lends no slot."""

    def __init__(self, read_fd: int | None, write_fd: int | None):
        self.read_fd, self.write_fd = read_fd, write_fd

    @classmethod
    def from_environment(cls, environ=os.environ) -> JobServer | None:
        """The jobserver of the make that runs this process, or None outside make or without -j."""
        flags = environ.get("MAKEFLAGS", "")
        fifo, fds = _FIFO.search(flags), _FDS.search(flags)
        if fifo:
            path = fifo.group(1)
        elif fds:
            # Open the inherited pipe anew, because O_NONBLOCK set on make's own descriptor would
            # change make's reads too.
            path = f"/proc/self/fd/{fds.group(1)}"
        else:
            return None
        try:
            read_fd = os.open(path, os.O_RDONLY | os.O_NONBLOCK)
        except OSError:
            return cls(None, None)
        try:
            write_fd = os.open(fifo.group(1), os.O_WRONLY) if fifo else os.dup(int(fds.group(2)))
        except OSError:
            os.close(read_fd)
            return cls(None, None)
        return cls(read_fd, write_fd)

    def take(self, most: int) -> list[bytes]:
        """Up to `most` free slots, never waiting for one."""
        tokens = []
        while self.read_fd is not None and len(tokens) < most:
            try:
                token = os.read(self.read_fd, 1)
            except BlockingIOError:
                break
            if not token:
                break
            tokens.append(token)
        return tokens

    def give(self, tokens: list[bytes]) -> None:
        for token in tokens:
            os.write(self.write_fd, token)


@functools.cache
def shared() -> JobServer | None:
    """This process's jobserver, opened once."""
    return JobServer.from_environment()


@contextmanager
def workers(server: JobServer | None, most: int):
    """The number of workers to run now: `most` outside make, else the recipe's own slot and as many
    free slots of make's as there are, up to `most`; the slots go back when the block ends. Under a
    jobserver that cannot be opened it is one, so that targets side by side never exceed make's -j."""
    if server is None or most <= 1:
        yield max(1, most)
        return
    tokens = server.take(most - 1)
    try:
        yield 1 + len(tokens)
    finally:
        server.give(tokens)
