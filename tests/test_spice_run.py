"""ngspice runner: exit code, output and CPU time of each run"""

import textwrap
import threading

import pytest

import signals
import spice

# Stand-in for ngspice: burns the CPU seconds named in the deck, prints a value and exits
# with the code named there.
STAND_IN = textwrap.dedent("""\
    #!{python}
    import sys, time
    deck = open(sys.argv[-1]).read().split()
    seconds, code = float(deck[0]), int(deck[1])
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
    print("figure = 1.5")
    sys.exit(code)
    """)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    signals.stand_in_ngspice(tmp_path, monkeypatch, STAND_IN)
    return tmp_path


def deck(folder, name, seconds, code=0):
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(f"{seconds} {code}\n")
    return folder


def test_cpu_time_is_the_run_s_own_with_runs_in_threads(stand_in):
    print("two stand-in runs of 0.6 and 1.2 CPU seconds at once")
    results = {}

    def one(name, seconds):
        folder = deck(stand_in / name, "deck.sp", seconds)
        results[name] = spice.ngspice_batch("deck.sp", folder, folder / "deck.log", 60)

    threads = [threading.Thread(target=one, args=("short", 0.6)),
               threading.Thread(target=one, args=("long", 1.2))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    # The long run ends last: counting every child would give it about 1.8 s.
    assert results["short"][0] == 0 and results["long"][0] == 0
    assert 0.5 < results["short"][1] < 0.9
    assert 1.1 < results["long"][1] < 1.5
    assert "figure = 1.5" in (stand_in / "long" / "deck.log").read_text()


def test_exit_code_is_passed_on(stand_in):
    folder = deck(stand_in / "failing", "deck.sp", 0.0, code=3)
    code, _ = spice.ngspice_batch("deck.sp", folder, folder / "deck.log", 60)
    assert code == 3


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = deck(tmp_path / "run", "deck.sp", 0.0)
    with pytest.raises(spice.BenchError, match="does not start"):
        spice.ngspice_batch("deck.sp", folder, folder / "deck.log", 60)


def test_wire_load_reads_the_command_s_value(monkeypatch):
    monkeypatch.setenv("DUFFEL_CWIRE", "0.15f")
    assert spice.wire_load() == pytest.approx(0.15e-15, rel=1e-9)
    monkeypatch.setenv("DUFFEL_CWIRE", "0.30f")
    assert spice.wire_load() == pytest.approx(0.30e-15, rel=1e-9)


@pytest.mark.parametrize("text", ["", "thin", "0.15", "15f"])
def test_wire_load_missing_garbled_or_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv("DUFFEL_CWIRE", text)
    with pytest.raises(spice.BenchError):
        spice.wire_load()


def test_run_writes_the_wire_load_into_every_deck_s_parameters(stand_in, monkeypatch):
    print("a stand-in run at the doubled wire load")
    monkeypatch.setenv("DUFFEL_CWIRE", "0.30f")
    source = deck(stand_in / "source", "deck.sp", 0.0)
    run = stand_in / "run"
    run.mkdir()
    values = spice.run(source / "deck.sp", run, params={"tstop": 1e-9})
    assert values == {"figure": 1.5}
    lines = (run / "params.spice").read_text().splitlines()
    assert ".param cwire=3e-16" in lines
    assert ".param tstop=1e-09" in lines
