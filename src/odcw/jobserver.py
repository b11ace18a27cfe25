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
    (or pipe), and it goes back as a byte written there."""

    def __init__(self, read_fd: int, write_fd: int):
        self.read_fd, self.write_fd = read_fd, write_fd

    @classmethod
    def from_environment(cls, environ=os.environ) -> JobServer | None:
        """The jobserver of the make that runs this process, or None outside make or without -j."""
        flags = environ.get("MAKEFLAGS", "")
        fifo = _FIFO.search(flags)
        if fifo:
            try:
                read_fd = os.open(fifo.group(1), os.O_RDONLY | os.O_NONBLOCK)
                write_fd = os.open(fifo.group(1), os.O_WRONLY)
            except OSError:
                return None
            return cls(read_fd, write_fd)
        fds = _FDS.search(flags)
        if fds:
            read_fd, write_fd = int(fds.group(1)), int(fds.group(2))
            try:
                os.set_blocking(read_fd, False)
            except OSError:
                return None
            return cls(read_fd, write_fd)
        return None

    def take(self, most: int) -> list[bytes]:
        """Up to `most` free slots, never waiting for one."""
        tokens = []
        while len(tokens) < most:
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
    free slots of make's as there are, up to `most`; the slots go back when the block ends."""
    if server is None or most <= 1:
        yield max(1, most)
        return
    tokens = server.take(most - 1)
    try:
        yield 1 + len(tokens)
    finally:
        server.give(tokens)
