import os
from pathlib import Path

import numpy as np
import pytest

from barley import bench
from barley.spectrum import RecordError

# ngspice 45 logs of the small decks beside them (ngspice -b NAME.sp > NAME.log)
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"{name}.log").read_text()


def without(text, phrase):
    return "".join(line for line in text.splitlines(keepends=True) if phrase not in line)


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """A stand-in for ngspice on PATH that prints the log given for each deck
    and exits with the status given."""
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def install(logs, status=0):
        for name, text in logs.items():
            (tools / f"{name}.log").write_text(text)
        script = tools / "ngspice"
        script.write_text(f'#!/bin/sh\ncat "{tools}/${{2%.sp}}.log"\nexit {status}\n')
        script.chmod(0o755)

    return install


def test_run_returns_each_deck_its_own_log_and_cpu_time(ngspice, tmp_path):
    ngspice({"first": case("rc_clean"), "second": case("rc_clean").replace("9.807376e-01", "5.000000e-01")})
    logs = bench.run({"first": "first\n.end\n", "second": "second\n.end\n"}, tmp_path)
    assert bench.measures(logs["first"], ["settled"])["settled"] == 0.9807376
    assert bench.measures(logs["second"], ["settled"])["settled"] == 0.5
    assert 0 <= bench.cpu_seconds(logs["first"]) < 10
    assert (tmp_path / "first.sp").read_text() == "first\n.end\n"


@pytest.mark.parametrize("log, status", [
    (case("van_der_pol"), 1),
    (without(case("van_der_pol"), "simulation(s) aborted"), 0),
    (without(case("van_der_pol"), "Timestep too small"), 0),
    (case("rc_out_of_interval"), 0),
    (case("rc_failed_param"), 0),
    (case("rc_clean"), 1),
], ids=["timestep and exit 1", "timestep", "aborted", "measure out of interval", "bad value", "exit 1"])
def test_a_failed_run_fails(ngspice, tmp_path, log, status):
    ngspice({"deck": log}, status)
    with pytest.raises(RecordError):
        bench.run({"deck": "deck\n.end\n"}, tmp_path)


def test_measures_are_read_from_a_log():
    found = bench.measures(case("rc_clean"), ["settled", "delay"])
    assert found == {"settled": 0.9807376, "delay": 6.935673e-10}


@pytest.mark.parametrize("log, name", [
    (case("rc_out_of_interval"), "settled"),
    (case("rc_failed_param"), "ratio"),
    (case("nan_print"), "gm_s"),
    ("gm_s = nan\n", "gm_s"),
    ("gm_s = inf\n", "gm_s"),
    ("gm_s = 2.56e-04.1\n", "gm_s"),
    ("gm_sense = 2.56e-04\n", "gm_s"),
    ("", "gm_s"),
], ids=["missing", "failed", "-nan", "nan", "inf", "garbled", "other name", "empty"])
def test_a_measure_that_is_not_a_number_fails(log, name):
    with pytest.raises(RecordError):
        bench.measures(log, [name])


def test_cpu_seconds_is_the_line_run_appends():
    assert bench.cpu_seconds(case("rc_clean") + "\ncpu_seconds = 12.34\n") == 12.34
    with pytest.raises(RecordError):
        bench.cpu_seconds(case("rc_clean"))


def current_table(inside, outside=-1e-3):
    """100 ns at 1 ns points; the current is inside(t) from 20 to 80 ns and outside elsewhere."""
    time = np.arange(101) * 1e-9
    window = (time >= 20e-9) & (time <= 80e-9)
    current = np.where(window, inside(time), outside)
    return {"time": time, "i(vsupply)": current}


def test_average_power_of_a_known_current():
    # 100 uA drawn from 1.8 V in the window (a source's current is negative when it delivers)
    table = current_table(lambda time: np.full(time.shape, -100e-6))
    assert bench.average_power(table, "vsupply", 1.8, 20e-9, 80e-9) == pytest.approx(180e-6, rel=1e-12)


def test_average_power_is_the_mean_of_a_ramp():
    # 50 to 150 uA across the window, 100 uA on average
    table = current_table(lambda time: -50e-6 - 100e-6 * (time - 20e-9) / 60e-9)
    assert bench.average_power(table, "vsupply", 1.8, 20e-9, 80e-9) == pytest.approx(180e-6, rel=1e-9)


def test_average_power_reads_the_branch_name():
    table = current_table(lambda time: np.full(time.shape, -100e-6))
    table["vsupply#branch"] = table.pop("i(vsupply)")
    assert bench.average_power(table, "vsupply", 1.8, 20e-9, 80e-9) == pytest.approx(180e-6, rel=1e-12)


def test_a_source_that_takes_current_reads_negative_power():
    table = current_table(lambda time: np.full(time.shape, 100e-6), outside=0.0)
    assert bench.average_power(table, "vsupply", 1.8, 20e-9, 80e-9) == pytest.approx(-180e-6, rel=1e-12)


def test_average_power_of_a_missing_or_garbled_current_fails():
    table = current_table(lambda time: np.full(time.shape, -100e-6))
    with pytest.raises(RecordError):
        bench.average_power(table, "vreference", 1.8, 20e-9, 80e-9)
    with pytest.raises(RecordError):
        bench.average_power(table, "vsupply", 1.8, 20.2e-9, 20.8e-9)
    table["i(vsupply)"][50] = np.nan
    with pytest.raises(RecordError):
        bench.average_power(table, "vsupply", 1.8, 20e-9, 80e-9)
