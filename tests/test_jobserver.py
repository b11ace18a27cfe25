"""Job slots taken from make's jobserver."""
import os
import subprocess
import sys

import pytest

from odcw import jobserver

SRC = os.path.join(os.path.dirname(__file__), "..", "src")


@pytest.fixture
def fifo(tmp_path):
    """A jobserver FIFO holding two free slots, as make -j3 leaves it for one running recipe."""
    path = tmp_path / "fifo"
    os.mkfifo(path)
    keep = os.open(path, os.O_RDWR)
    os.write(keep, b"++")
    yield path
    os.close(keep)


def free_slots(server):
    tokens = server.take(100)
    server.give(tokens)
    return len(tokens)


def test_takes_what_is_free_and_gives_it_back(fifo):
    server = jobserver.JobServer.from_environment({"MAKEFLAGS": f"-j3 --jobserver-auth=fifo:{fifo}"})
    with jobserver.workers(server, 8) as busy:
        assert busy == 3
        assert free_slots(server) == 0
    assert free_slots(server) == 2


def test_takes_no_more_than_asked(fifo):
    server = jobserver.JobServer.from_environment({"MAKEFLAGS": f"--jobserver-auth=fifo:{fifo}"})
    with jobserver.workers(server, 2) as busy:
        assert busy == 2
        assert free_slots(server) == 1
    with jobserver.workers(server, 1) as busy:
        assert busy == 1
        assert free_slots(server) == 2


def test_slots_go_back_after_an_error(fifo):
    server = jobserver.JobServer.from_environment({"MAKEFLAGS": f"--jobserver-auth=fifo:{fifo}"})
    with pytest.raises(RuntimeError):
        with jobserver.workers(server, 8):
            raise RuntimeError("ngspice failed")
    assert free_slots(server) == 2


def test_outside_make_the_count_is_as_given():
    assert jobserver.JobServer.from_environment({}) is None
    assert jobserver.JobServer.from_environment({"MAKEFLAGS": "-k"}) is None
    with jobserver.workers(None, 4) as busy:
        assert busy == 4


def test_unusable_jobserver_lends_no_slot(tmp_path):
    # make names a jobserver that this process cannot open: only the recipe's own slot
    for flags in (f"--jobserver-auth=fifo:{tmp_path / 'nokit'}", "--jobserver-auth=987,988"):
        server = jobserver.JobServer.from_environment({"MAKEFLAGS": flags})
        assert server is not None
        with jobserver.workers(server, 8) as busy:
            assert busy == 1


def test_inherited_pipe_stays_blocking_for_make():
    read_fd, write_fd = os.pipe()
    try:
        os.write(write_fd, b"++")
        server = jobserver.JobServer.from_environment({"MAKEFLAGS": f"-j3 --jobserver-auth={read_fd},{write_fd}"})
        with jobserver.workers(server, 8) as busy:
            assert busy == 3
        assert os.get_blocking(read_fd)
        assert free_slots(server) == 2
    finally:
        os.close(read_fd)
        os.close(write_fd)


def test_two_recipes_share_make_slots(tmp_path):
    # each recipe asks for 8 workers while both run; make -j3 has three slots in all
    script = ("import sys, time; sys.path.insert(0, sys.argv[1]); from odcw import jobserver\n"
              "with jobserver.workers(jobserver.shared(), 8) as busy:\n"
              "    print(busy, flush=True); time.sleep(1.0)\n")
    (tmp_path / "count.py").write_text(script)
    (tmp_path / "Makefile").write_text(
        "all: a b\na b:\n\t@" + sys.executable + f" count.py {os.path.abspath(SRC)} > $@.txt\n")
    done = subprocess.run(["make", "-j3"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    counts = [int((tmp_path / f"{name}.txt").read_text()) for name in "ab"]
    print(f"workers of the two recipes under make -j3: {counts}")
    assert sum(counts) == 3 and min(counts) >= 1
