import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from aspen_bounce.spice import (
    SessionTask,
    Deck,
    Runner,
    SpiceError,
    cache_key,
    subcircuits,
    values_from_log,
)
from tolerance import close

CASES = Path(__file__).parent / "cases" / "spice"
NGSPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def deck(case, expected, name=None):
    return Deck(name or f"rc/{case}", (CASES / f"{case}.sp").read_text(), expected)


def runner(tmp_path, lines=None, **options):
    log = lines.append if lines is not None else (lambda line: None)
    options.setdefault("workers", 2)
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", log=log, **options)


def cache_files(tmp_path):
    return sorted((tmp_path / "cache").glob("*.json"))


# Runs

def test_good_deck_then_cache(tmp_path):
    lines = []
    good = deck("rc_two_values", ["t50", "vmax"])
    [values] = runner(tmp_path, lines).run([good], label="rc")
    assert values["t50"] == close(1.2345e-9, rel=0.01)
    assert values["vmax"] == close(0.999922, rel=1e-5)
    assert lines == ["rc 1/1 decks, 0 from cache: rc/rc_two_values"]

    [entry_path] = cache_files(tmp_path)
    entry = json.loads(entry_path.read_text())
    assert entry["deck"] == "rc/rc_two_values"
    assert entry["key"] == entry_path.stem
    assert entry["values"] == values

    # Second run never starts ngspice
    shutil.rmtree(tmp_path / "run")
    assert runner(tmp_path, lines).run([good], label="rc") == [values]
    assert lines[-1] == "rc 1/1 decks, 1 from cache: rc/rc_two_values"
    assert not (tmp_path / "run").exists()


def test_garbled_cache_entry_runs_again(tmp_path):
    good = deck("rc_two_values", ["t50", "vmax"])
    [values] = runner(tmp_path).run([good])
    [entry_path] = cache_files(tmp_path)
    entry_path.write_text('{"deck": "rc/rc_two_values", "key": ')

    lines = []
    assert runner(tmp_path, lines).run([good]) == [values]
    assert lines[-1].endswith("0 from cache: rc/rc_two_values")
    assert json.loads(entry_path.read_text())["values"] == values


def test_garbled_deck_fails_and_good_one_is_cached(tmp_path):
    lines = []
    decks = [deck("rc_garbled", ["vmax"]), deck("rc_two_values", ["t50", "vmax"])]
    with pytest.raises(SpiceError) as caught:
        runner(tmp_path, lines).run(decks)
    message = str(caught.value)
    assert "1 of 2 decks failed" in message
    assert "rc/rc_garbled" in message and "rc/rc_two_values" not in message
    saved = tmp_path / "run" / "failed" / "rc_rc_garbled.log"
    assert str(saved) in message
    assert "could not find a valid modelname" in saved.read_text()
    assert (tmp_path / "run" / "failed" / "rc_rc_garbled.sp").read_text() == decks[0].text
    assert len(lines) == 2

    [entry_path] = cache_files(tmp_path)
    assert json.loads(entry_path.read_text())["deck"] == "rc/rc_two_values"


def test_failed_measure(tmp_path):
    with pytest.raises(SpiceError, match=r"rc/rc_measure_fails: .*failed"):
        runner(tmp_path).run([deck("rc_measure_fails", ["t"])])
    assert cache_files(tmp_path) == []


def test_missing_value(tmp_path):
    with pytest.raises(SpiceError, match="vmax not printed") as caught:
        runner(tmp_path).run([deck("rc_one_value", ["t50", "vmax"])])
    assert "rc_rc_one_value.log" in str(caught.value)
    assert cache_files(tmp_path) == []


def test_no_thread_count_fails_before_running(tmp_path):
    decks = [deck("rc_two_values", ["t50", "vmax"]), deck("rc_no_threads", ["t50"])]
    with pytest.raises(SpiceError, match="rc/rc_no_threads: .*num_threads=1"):
        runner(tmp_path).run(decks)
    assert not (tmp_path / "run").exists()
    assert cache_files(tmp_path) == []


def test_guard_kills_a_long_run(tmp_path):
    with pytest.raises(SpiceError, match=r"rc/rc_long: killed after the 0.5 s"):
        runner(tmp_path, guard_s=0.5).run([deck("rc_long", ["vmax"])])
    assert cache_files(tmp_path) == []


def test_default_workers_follow_affinity():
    assert Runner(log=None).workers == len(os.sched_getaffinity(0))


# Log parsing

def test_value_printed_by_meas_and_echo():
    log = "t50                 =  1.238909e-09\nt50 = 1.23891E-09\n"
    assert values_from_log(log, ["t50"]) == {"t50": 1.238909e-09}


@pytest.mark.parametrize("first, second", [("1.23891e-09", "1.23893e-09"),
                                           ("1.23893e-09", "1.23891e-09"),
                                           ("1.238909e-09", "1.23892E-09")])
def test_value_printed_twice_differently(first, second):
    with pytest.raises(SpiceError, match="t50 printed as"):
        values_from_log(f"t50 = {first}\nt50 = {second}\n", ["t50"])


# Echo's 1.23457E-09 ends in a digit of 1e-14, so a meas token may lie up to 0.5e-14 away
@pytest.mark.parametrize("measured", ["1.234567e-09", "1.234565e-09", "1.234575e-09",
                                      "1.23456501e-09", "1.23457499e-09"])
def test_tokens_within_half_a_unit_of_the_last_digit_agree(measured):
    assert values_from_log(f"x = {measured}\nx = 1.23457E-09\n", ["x"]) == {"x": float(measured)}
    assert values_from_log(f"x = 1.23457E-09\nx = {measured}\n", ["x"]) == {"x": float(measured)}


@pytest.mark.parametrize("measured", ["1.23456499e-09", "1.23457501e-09", "1.234564e-09", "1.234576e-09"])
def test_tokens_just_over_half_a_unit_apart_are_refused(measured):
    for log in (f"x = {measured}\nx = 1.23457E-09\n", f"x = 1.23457E-09\nx = {measured}\n"):
        with pytest.raises(SpiceError, match="x printed as"):
            values_from_log(log, ["x"])


@pytest.mark.parametrize("printed", ["nan", "inf", "-inf", "", "1e999", "1.2.3"])
def test_value_not_a_number(printed):
    with pytest.raises(SpiceError, match="t50 printed as"):
        values_from_log(f"t50 = {printed}\n", ["t50"])


@pytest.mark.parametrize("line", ["Error: no such vector out", "Fatal error in model load",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "tran simulation(s) aborted",
                                  "Warning: 'r1 in out' is not a valid resistor instance line"])
def test_error_lines(line):
    with pytest.raises(SpiceError):
        values_from_log(f"{line}\nt50 = 1e-9\n", ["t50"])


# Operating-point fallbacks

def case_log(name):
    return (CASES / f"{name}.log").read_text()


def test_failed_gmin_stepping_then_source_stepping_passes():
    assert values_from_log(case_log("op_source_stepping"), ["va"]) == {"va": 0.2416491}


@pytest.mark.parametrize("name, message", [
    ("op_fallbacks_fail_quietly", "source stepping failed, and no later fallback completed"),
    ("op_all_fallbacks_fail", "operating point could not be simulated"),
    ("op_timestep_too_small", "Timestep too small"),
    ("op_value_missing", "va not printed"),
])
def test_failing_operating_point_logs(name, message):
    with pytest.raises(SpiceError, match=message):
        values_from_log(case_log(name), ["va"])


@pytest.mark.parametrize("completion", ["Note: Dynamic gmin stepping completed",
                                        "Note: True gmin stepping completed",
                                        "Note: spice3 gmin stepping completed",
                                        "Note: Transient op finished successfully"])
def test_each_completion_note_ends_a_failed_fallback(completion):
    log = f"Warning: Dynamic gmin stepping failed\n{completion}\nva = 0.25\n"
    assert values_from_log(log, ["va"]) == {"va": 0.25}


def test_a_fallback_that_fails_after_a_completion_still_fails():
    log = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n" \
          "Warning: source stepping failed\nva = 0.25\n"
    with pytest.raises(SpiceError, match="no later fallback completed"):
        values_from_log(log, ["va"])


def test_operating_point_decks_in_ngspice(tmp_path):
    [values] = runner(tmp_path).run([deck("op_source_stepping", ["va"], "op/good")])
    assert values["va"] == close(0.2416491, rel=1e-6)
    with pytest.raises(SpiceError, match="op/bad: .*operating point could not be simulated"):
        runner(tmp_path).run([deck("op_all_fallbacks_fail", ["va"], "op/bad")])


# Cache key

@pytest.fixture
def models(tmp_path):
    return Path(shutil.copytree(NGSPICE / "models", tmp_path / "models"))


def test_key_follows_included_model_files(tmp_path, models):
    text = "* corner\n.lib cornerMOSlv.lib mos_tt\n.end\n"
    spiceinit = NGSPICE / ".spiceinit"
    before = cache_key(text, models, spiceinit)
    assert cache_key(text, models, spiceinit) == before

    with (models / "sg13g2_moshv_mod.lib").open("a") as unreached:
        unreached.write("* not in mos_tt of cornerMOSlv.lib\n")
    assert cache_key(text, models, spiceinit) == before

    with (models / "sg13g2_moslv_mod.lib").open("a") as reached:
        reached.write("* included by mos_tt\n")
    after = cache_key(text, models, spiceinit)
    assert after != before

    copied_init = tmp_path / "spiceinit"
    copied_init.write_text(spiceinit.read_text() + "* one more line\n")
    assert cache_key(text, models, copied_init) != after
    assert cache_key(text.replace("mos_tt", "mos_ss"), models, spiceinit) != after


@pytest.mark.parametrize("line, message", [(".lib nokit.lib mos_tt", "nokit.lib not found"),
                                           (".lib cornerMOSlv.lib mos_nokit",
                                            "section mos_nokit not found")])
def test_key_missing_model(models, line, message):
    with pytest.raises(SpiceError, match=message):
        cache_key(f"* corner\n{line}\n.end\n", models, NGSPICE / ".spiceinit")


def test_key_missing_osdi(tmp_path, models):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/nokit.osdi'\n")
    with pytest.raises(SpiceError, match="nokit.osdi"):
        cache_key("* no models\n.end\n", models, spiceinit)


# Subcircuits

def test_subcircuits_reached_callees_first():
    text = subcircuits((CASES / "subcircuits.sp").read_text(), ["io_top"])
    heads = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == ["io_leaf", "io_mid", "io_top"]
    assert "io_unrelated" not in text
    assert "+ w=2u l=0.13u ng=1 m=1" in text
    assert text.count(".ENDS io_leaf") == 1


def test_subcircuits_of_group_form():
    text = subcircuits((CASES / "subcircuits_group.sp").read_text(), ["io_top"])
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == ["io_leaf", "ant_group", "io_mid", "io_top"]
    assert ".subckt ant_group 1 2 l=780n w=780n m=1" in text
    assert "+ io_leaf mult = {mult}" in text


def test_subcircuits_unknown_name():
    with pytest.raises(SpiceError, match="nokit_cell"):
        subcircuits((CASES / "subcircuits.sp").read_text(), ["io_top", "nokit_cell"])


# Flows and sessions

def flow(decks, seen):
    """Two batches: the decks, then one more deck named after the first result."""
    first = yield decks
    seen.append(first)
    second = yield [deck("rc_two_values", ["t50", "vmax"], name=f"rc/again")]
    return first + second


def test_flows_get_their_own_results(tmp_path):
    seen = []
    found = runner(tmp_path).drive({"one": flow([deck("rc_two_values", ["t50", "vmax"])], seen),
                                    "none": flow([], seen)})
    assert len(found["one"]) == 2 and found["one"][0] == found["one"][1]
    assert found["none"] == [found["one"][0]]
    assert sorted(len(batch) for batch in seen) == [0, 1]


def test_a_failed_deck_stops_its_flow_and_the_finished_ones_are_cached(tmp_path):
    seen = []
    with pytest.raises(SpiceError, match="1 run failed:\nrc/rc_garbled"):
        runner(tmp_path).drive({"bad": flow([deck("rc_garbled", ["t50"])], seen),
                                "good": flow([deck("rc_two_values", ["t50", "vmax"])], seen)})
    # The bad flow is never sent its results; the good deck finished and is cached
    assert all("t50" in batch[0] for batch in seen)
    assert len(cache_files(tmp_path)) == 1


def test_an_isolated_failure_ends_its_own_flow_only(tmp_path):
    seen = []
    done, ended = runner(tmp_path).drive({"bad": flow([deck("rc_garbled", ["t50"])], seen),
                                          "good": flow([deck("rc_two_values", ["t50", "vmax"])], seen)},
                                         isolate=True)
    assert list(done) == ["good"] and list(ended) == ["bad"]
    assert ended["bad"].startswith("rc/rc_garbled")
    assert len(cache_files(tmp_path)) == 1


class Ramps:
    """Steps of the RC session: the input ramps to each level in 1 ns and out is read at 10 ns.
    A step from broken on also measures a node that does not exist."""

    def __init__(self, levels, broken=None, extra=""):
        self.levels = levels
        self.broken = broken
        self.extra = extra

    def run(self, step):
        found = []
        for number, level in enumerate(self.levels):
            extra = self.extra + ("meas tran vbad find v(nothere) at=10n\n" if number == self.broken else "")
            text = (f"alter @v1[pwl] = [ 0 0 1n {level} ]\ntran 10p 10n\n"
                    f"meas tran vend find v(out) at=10n\necho \"vend = $&vend\"\n{extra}destroy all")
            found.append(step(text, ["vend"])["vend"])
        return found


def session(levels, broken=None, extra=""):
    return SessionTask(f"rc/session/{len(levels)}", Deck("rc/session", (CASES / "session_rc.sp").read_text(), []),
                       Ramps(levels, broken, extra))


def run_session(tmp_path, task, **options):
    active = runner(tmp_path, **options)
    [result] = active.drive({"session": (yield_task(task))})["session"]
    return result, active.counts


def yield_task(task):
    return (yield [task])


def test_session_loads_once_and_each_step_is_cached(tmp_path):
    # out follows the ramp's level after about 9 RC
    result, counts = run_session(tmp_path, session([0.5, 1.0, 0.25]))
    assert result == [close(0.5, rel=1e-3), close(1.0, rel=1e-3), close(0.25, rel=1e-3)]
    assert counts["loads"] == 1 and counts["steps"] == 3 and counts["step_hits"] == 0
    assert len(cache_files(tmp_path)) == 3

    # Again from the cache: no model load and no session started; a new level is one step more
    shutil.rmtree(tmp_path / "run")
    again, counts = run_session(tmp_path, session([0.5, 1.0, 0.25]))
    assert again == result and counts["loads"] == 0 and counts["step_hits"] == 3
    assert not list((tmp_path / "run").glob("*/session.*"))
    _, counts = run_session(tmp_path, session([0.5, 0.75]))
    assert counts["loads"] == 1 and counts["step_hits"] == 1


def test_a_failed_step_fails_the_search_and_keeps_its_log(tmp_path):
    with pytest.raises(SpiceError, match=r"rc/session: step 2: .*nothere.*\(log .*rc_session\.log\)"):
        run_session(tmp_path, session([0.5, 0.75], broken=1))
    assert "nothere" in (tmp_path / "run" / "failed" / "rc_session.log").read_text()
    # the first step is cached, the failed one is not
    assert len(cache_files(tmp_path)) == 1


def test_a_step_past_the_guard_is_killed(tmp_path):
    slow = session([1.0], extra="tran 1f 1m 0 1f\n")
    with pytest.raises(SpiceError, match=r"rc/session: killed after the 1 s wall-clock guard"):
        run_session(tmp_path, slow, guard_s=1)
    assert cache_files(tmp_path) == []


# A stopped run

def processes_of(folder):
    """Processes whose command line or working folder names folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if str(folder) in command or cwd.startswith(str(folder)):
            found.append((int(entry.name), command.strip(), cwd))
    return found


def test_sigterm_stops_the_pool_its_workers_and_their_ngspice_runs(tmp_path):
    process = subprocess.Popen([sys.executable, str(CASES / "stopped_run.py"), str(tmp_path)],
                               env=dict(os.environ, PYTHONPATH=str(Path(__file__).parents[1])))
    try:
        deadline = time.monotonic() + 60
        while sum("ngspice" in command for _, command, _ in processes_of(tmp_path)) < 3:
            assert time.monotonic() < deadline, f"three ngspice runs never started: {processes_of(tmp_path)}"
            assert process.poll() is None, "the run ended before it was stopped"
            time.sleep(0.1)
        process.send_signal(signal.SIGTERM)
        assert process.wait(timeout=60) == 130
        deadline = time.monotonic() + 10
        while processes_of(tmp_path) and time.monotonic() < deadline:
            time.sleep(0.1)
        assert processes_of(tmp_path) == []
    finally:
        if process.poll() is None:
            process.kill()
        for pid, _, _ in processes_of(tmp_path):
            os.kill(pid, signal.SIGKILL)


def titled(name):
    title, rest = (CASES / "rc_two_values.sp").read_text().split("\n", 1)
    return Deck(f"rc/{name}", f"{title}, {name}\n{rest}", ["t50", "vmax"])


def chain():
    yield [titled("chain1")]
    yield [titled("chain2")]


def wide(count):
    yield [titled(f"wide{number}") for number in range(count)]


def test_the_flow_furthest_along_goes_first(tmp_path):
    lines = []
    runner(tmp_path, lines, workers=1).drive({"chain": chain(), "wide": wide(3)})
    # One worker: the chain's second batch jumps the wide flow's queue
    assert [line.split(": ")[-1] for line in lines] == ["rc/chain1", "rc/chain2", "rc/wide0", "rc/wide1", "rc/wide2"]


def test_a_flow_named_first_goes_before_one_further_along(tmp_path):
    lines = []
    runner(tmp_path, lines, workers=1).drive({"chain": chain(), "wide": wide(2)}, first={"wide"})
    assert [line.split(": ")[-1] for line in lines] == ["rc/wide0", "rc/wide1", "rc/chain1", "rc/chain2"]
