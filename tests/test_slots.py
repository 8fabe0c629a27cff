import threading

from guarsyn import benchkit
from guarsyn.benchkit import ngspice_slot


def start_waiter(folder, count, background):
    taken, release = threading.Event(), threading.Event()

    def wait():
        with ngspice_slot(background=background, folder=folder, count=count):
            taken.set()
            release.wait(10)

    thread = threading.Thread(target=wait, daemon=True)
    thread.start()
    return taken, release, thread


def test_a_run_waits_while_every_slot_is_held(tmp_path, monkeypatch):
    monkeypatch.setattr(benchkit, "SLOT_POLL", 0.05)
    with ngspice_slot(folder=tmp_path, count=2) as first, ngspice_slot(folder=tmp_path, count=2) as second:
        assert first != second
        taken, release, thread = start_waiter(tmp_path, 2, background=False)
        assert not taken.wait(0.5)
    assert taken.wait(2)
    release.set()
    thread.join(2)


def test_a_background_run_leaves_the_last_free_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(benchkit, "SLOT_POLL", 0.05)
    with ngspice_slot(folder=tmp_path, count=2):
        taken, release, thread = start_waiter(tmp_path, 2, background=True)
        assert not taken.wait(0.5)
    assert taken.wait(2)
    # While it runs, a run on the longest path still finds the other slot.
    with ngspice_slot(folder=tmp_path, count=2):
        pass
    release.set()
    thread.join(2)


def test_a_lone_slot_serves_a_background_run(tmp_path):
    with ngspice_slot(background=True, folder=tmp_path, count=1) as path:
        assert path.name == "slot0.lock"


def test_a_slot_is_freed_when_the_run_fails(tmp_path):
    try:
        with ngspice_slot(folder=tmp_path, count=1):
            raise RuntimeError("ngspice failed")
    except RuntimeError:
        pass
    with ngspice_slot(folder=tmp_path, count=1) as path:
        assert path.name == "slot0.lock"
