import shutil
import threading
import time

import pytest

from model import ngspice
from model.ngspice import Cancelled, Pool, SimulationError, Simulator

RC = """\
v1 a 0 pwl(0 0 1p 1)
r1 a b {ohm}
c1 b 0 1p
.tran 1p {stop}
.control
run
meas tran level find v(b) at=1n
echo "level = $&level"
.endc
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def bare(tmp_path, monkeypatch):
    """A simulator on empty header and netlist files, with no project levels, for decks that hold their own circuit."""
    monkeypatch.setattr(ngspice, "LEVELS", ())
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")

    def make(workers=2):
        return Simulator(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", "tt_025C_1v80",
                         workers=workers)
    return make


# REAL DECKS

@needs_ngspice
@pytest.mark.parametrize("order", [(1000, 2000), (2000, 1000)])
def test_decks_run_side_by_side_in_own_folders(bare, order):
    sim = bare()
    decks = [{"name": f"rc{ohm}", "body": RC.format(ohm=ohm, stop="2n")} for ohm in order]
    found = sim.run_many(decks)
    expected = {1000: 0.6321, 2000: 0.3935}  # 1 - exp(-t / RC) at 1 ns
    for ohm, (values, _) in zip(order, found):
        assert values["level"] == pytest.approx(expected[ohm], rel=0.01)
        assert (sim.folder / f"rc{ohm}" / f"rc{ohm}.sp").exists()
    assert sorted(run["deck"] for run in sim.pool.runs) == sorted(f"rc{ohm}/rc{ohm}.sp" for ohm in order)
    assert all(run["cpu_s"] > 0 for run in sim.pool.runs)
    assert sim.pool.most <= 2
    assert sim.pool.cpu_s() == pytest.approx(sum(run["cpu_s"] for run in sim.pool.runs))
    assert sim.pool.cpu_s("rc1000/") == next(run["cpu_s"] for run in sim.pool.runs if run["deck"] == "rc1000/rc1000.sp")


@needs_ngspice
def test_a_failed_deck_fails_the_batch_and_stops_the_others(bare):
    # A slot for every deck: with fewer, the thread of a later deck can reach the pool first and take the long
    # deck's slot, and the long deck would never start. The broken deck fails after a transient of its own, not
    # while parsing, so that the long deck has started by then (a parse error once beat its start in CI).
    sim = bare(workers=3)
    broken = RC.format(ohm=1000, stop="300n").replace(".endc", 'echo "Error: nosuchcell"\n.endc')
    decks = [{"name": "long", "body": RC.format(ohm=1000, stop="20u")},
             {"name": "broken", "body": broken},
             {"name": "short", "body": RC.format(ohm=1000, stop="2n")}]
    started = time.monotonic()
    with pytest.raises(SimulationError, match="broken") as raised:
        sim.run_many(decks)
    assert not isinstance(raised.value, Cancelled)
    assert "broken.log" in str(raised.value) and "nosuchcell" in str(raised.value)
    assert time.monotonic() - started < 60
    # Every deck that started keeps its CPU and wall time, the stopped one too.
    kept = {run["deck"]: run for run in sim.pool.runs}
    assert {"long/long.sp", "broken/broken.sp"} <= set(kept)
    assert all(run["wall_s"] > 0 and run["cpu_s"] >= 0 for run in kept.values())
    assert kept["long/long.sp"]["wall_s"] < 60
    assert "level =" not in (sim.folder / "long" / "long.log").read_text()


@needs_ngspice
def test_a_deck_over_its_time_fails_and_keeps_its_times(bare):
    sim = bare(workers=1)
    with pytest.raises(SimulationError, match="did not finish"):
        sim.run("long", RC.format(ohm=1000, stop="20u"), minutes=0.02)
    (run,) = sim.pool.runs
    assert run["deck"] == "long.sp"
    assert 1.0 < run["wall_s"] < 30 and run["cpu_s"] > 0.2


@needs_ngspice
def test_a_task_that_fails_outside_ngspice_stops_the_running_deck(bare):
    def broken(sim):
        time.sleep(0.5)
        raise ValueError("no table")

    sim = bare(workers=2)
    started = time.monotonic()
    with pytest.raises(ValueError, match="no table"):
        sim.side_by_side({"long": lambda run_sim: run_sim.run("long", RC.format(ohm=1000, stop="20u")),
                          "broken": broken})
    assert time.monotonic() - started < 60
    assert [run["deck"] for run in sim.pool.runs] == ["long/long.sp"]


def test_waiting_decks_are_refused_after_a_failure(bare, monkeypatch):
    launched = []

    def fake(pool, deck, minutes):
        launched.append(deck.stem)
        return 1, "", "Error: planted\n", 0.0

    monkeypatch.setattr(ngspice, "launch", fake)
    with pytest.raises(SimulationError, match="planted") as raised:
        bare(workers=1).run_many([{"name": f"deck{k}", "body": "* nothing\n"} for k in range(5)])
    assert not isinstance(raised.value, Cancelled)
    assert len(launched) == 1


@pytest.mark.parametrize("broken", [0, 3])
def test_without_stop_on_failure_the_other_decks_run_on(bare, monkeypatch, broken):
    launched = []

    def fake(pool, deck, minutes):
        launched.append(deck.stem)
        if deck.stem == f"deck{broken}":
            return 1, "", "Error: planted\n", 0.0
        return 0, "value = 1\n", "", 0.0

    monkeypatch.setattr(ngspice, "launch", fake)
    sim = bare(workers=1)
    sim.pool.stop_on_failure = False
    with pytest.raises(SimulationError, match="planted"):
        sim.run_many([{"name": f"deck{k}", "body": "* nothing\n"} for k in range(5)])
    assert sorted(launched) == [f"deck{k}" for k in range(5)]
    assert not sim.pool.failed


def test_a_failure_without_an_error_line_shows_the_log_tail(bare, monkeypatch):
    lines = "".join(f"line {k}\n" for k in range(40))
    monkeypatch.setattr(ngspice, "launch", lambda pool, deck, minutes: (139, lines, "", 0.0))
    sim = bare(workers=1)
    with pytest.raises(SimulationError) as raised:
        sim.run("crashed", "* nothing\n")
    text = str(raised.value)
    assert text.startswith("crashed: ngspice failed (139)")
    assert str(sim.folder / "crashed.log") in text
    assert "line 39" in text and "line 20" in text and "line 19" not in text
    assert sim.pool.failed


@needs_ngspice
def test_a_sequential_run_still_raises(bare):
    with pytest.raises(SimulationError, match="broken"):
        bare().run("broken", "x1 a b nosuchcell\n.tran 1p 1n\n")


# SLOTS

def counting_launch(monkeypatch, seconds):
    """A fake ngspice that holds its slot for a while, prints the deck name's length and counts the most decks
    running at once."""
    lock = threading.Lock()
    active, most = [0], [0]

    def fake(pool, deck, minutes):
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(seconds)
        with lock:
            active[0] -= 1
        return 0, f"value = {len(deck.stem)}\n", "", 0.0

    monkeypatch.setattr(ngspice, "launch", fake)
    return most


def test_slots_bound_the_processes(bare, monkeypatch):
    most = counting_launch(monkeypatch, 0.05)
    sim = bare(workers=2)
    found = sim.run_many([{"name": "d" * (k + 1), "body": "* nothing\n"} for k in range(6)])
    assert [values["value"] for values, _ in found] == [1, 2, 3, 4, 5, 6]
    assert most[0] == 2
    assert sim.pool.most == 2


def test_nested_batches_share_the_slots(bare, monkeypatch):
    most = counting_launch(monkeypatch, 0.03)
    sim = bare(workers=3)

    def block(block_sim):
        return block_sim.run_many([{"name": f"deck{k}", "body": "* nothing\n"} for k in range(4)])

    found = sim.side_by_side({f"block{k}": block for k in range(3)})
    assert len(found) == 3 and all(len(result) == 4 for result in found.values())
    assert most[0] == 3


def test_a_free_slot_goes_to_the_lowest_rank(tmp_path):
    pool = Pool(1, tmp_path)
    order = []

    def take(name, rank):
        with pool.slot(name, rank):
            order.append(name)

    threads = []
    with pool.slot("holder"):
        for name, rank in (("late", (1,)), ("nested", (0, 3)), ("early", (0,)), ("late_again", (1,))):
            thread = threading.Thread(target=take, args=(name, rank))
            thread.start()
            threads.append(thread)
            for _ in range(2000):
                if len(pool._waiting) == len(threads):
                    break
                time.sleep(0.001)
            assert len(pool._waiting) == len(threads)
    for thread in threads:
        thread.join()
    assert order == ["early", "nested", "late", "late_again"]


def test_tasks_are_ranked_in_the_order_given(bare):
    sim = bare()
    found = sim.side_by_side({"first": lambda run_sim: run_sim.rank,
                              "second": lambda run_sim: run_sim.side_by_side({"a": lambda inner: inner.rank,
                                                                              "b": lambda inner: inner.rank})})
    assert found == {"first": (0,), "second": {"a": (1, 0), "b": (1, 1)}}
    assert sim.fork("plain").rank == ()


def test_repeated_deck_names_are_refused(bare):
    with pytest.raises(ValueError):
        bare().run_many([{"name": "same", "body": ""}, {"name": "same", "body": ""}])


@pytest.mark.parametrize("name", ["../up", "a/b", "", "."])
def test_fork_takes_plain_names_only(bare, name):
    with pytest.raises(ValueError):
        bare().fork(name)


def test_worker_count(monkeypatch):
    monkeypatch.delenv(ngspice.WORKERS_VARIABLE, raising=False)
    assert ngspice.worker_count() == ngspice.WORKERS == 2
    assert ngspice.worker_count("3") == 3
    for text in ("0", "-1", "two", "1.5"):
        with pytest.raises(ValueError):
            ngspice.worker_count(text)
    monkeypatch.setenv(ngspice.WORKERS_VARIABLE, "4")
    assert ngspice.worker_count() == 4
    with pytest.raises(ValueError):
        Pool(0, ".")
