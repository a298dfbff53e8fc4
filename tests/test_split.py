import math
from types import SimpleNamespace

import pandas as pd
import pytest

from conftest import ROOT, require_pdk
from imprint_pins import config as configuration
from imprint_pins.agree import AgreeError
from imprint_pins.cli import pad_reasons, run_on_part, run_stoppers, twin_results
from imprint_pins.pads import NOT_IN_PIN_SET, PadPlan
from imprint_pins.runner import prepare

GPIO = "sky130_fd_io__top_gpiov2"


def gpio_config(tmp_path, size):
    config = configuration.load(ROOT / "configs" / "gpiov2_tt.toml", root=ROOT)
    config["build"] = tmp_path
    entry = config["pads"][0]
    entry.update(pins=["ENABLE_H"], job_size=size)
    entry.pop("twins")
    return config


def test_one_group_more_than_a_job_holds(tmp_path):
    require_pdk()
    whole = [job for job in prepare(gpio_config(tmp_path / "whole", 64)) if job.cell == GPIO]
    groups = [probe.state for job in whole if job.bench == "charge" for probe in job.probes]
    assert len(groups) >= 2

    # a job holds one group less than ENABLE_H has, so a second job takes the last one
    split = [job for job in prepare(gpio_config(tmp_path / "split", len(groups) - 1)) if job.cell == GPIO]
    for bench in ("charge", "resistor"):
        jobs = [job for job in split if job.bench == bench]
        assert [len(job.probes) for job in jobs] == [len(groups) - 1, 1]
        assert sorted(probe.state for job in jobs for probe in job.probes) == sorted(groups)


def plan(sampled=(), twins=()):
    return PadPlan([], sampled=list(sampled), twins=list(twins))


def charge_rows(values):
    columns = ["cell", "corner", "bench", "pin", "state", "edge", "c_ff"]
    return pd.DataFrame([[GPIO, "tt", "charge", "PAD", state, edge, c] for (state, edge), c in values.items()],
                        columns=columns)


def reasons_of(found, frame=None, gone=frozenset(), median=10.0, passed=True):
    return pad_reasons(GPIO, "tt", found, frame if frame is not None else charge_rows({}), {}, set(gone), [], {},
                       median, passed)


def test_sampled_pad_is_kept_out():
    reasons, figures = reasons_of(plan(sampled=["PAD: one run stands for 8 undecided combinations"]))
    assert reasons == ["sampled, so no Liberty of it is written: PAD: one run stands for 8 undecided combinations"]
    assert figures == []


def test_whole_pad_with_nothing_missed_has_no_reason():
    assert reasons_of(plan()) == ([], [])


def twin_frame(first, second):
    return charge_rows({("a", "rise"): first, ("b", "rise"): second, ("a", "fall"): 100.0, ("b", "fall"): 100.0})


@pytest.mark.parametrize("first, second", [(100.0, 100.49), (100.49, 100.0)])
def test_twins_just_inside(first, second):
    reasons, _ = reasons_of(plan(twins=[("PAD", "a", "b", 64)]), twin_frame(first, second))
    assert reasons == []


@pytest.mark.parametrize("first, second", [(100.0, 100.51), (100.51, 100.0)])
def test_twins_just_past(first, second):
    found = plan(twins=[("PAD", "a", "b", 64)])
    reasons, figures = reasons_of(found, twin_frame(first, second))
    assert figures == ["0.51%"]
    assert reasons[0].startswith("two members of a group of PAD differ by 0.51% on the rise edge")

    # 100.51 against 100 is 0.51 fF over a mean of 100.255 fF
    gap = [result[-1] for result in found.twin_results if result[4] == "rise"][0]
    assert math.isclose(gap, 0.51 / 100.255 * 100, rel_tol=1e-9)


def test_twin_member_without_a_row_fails():
    with pytest.raises(AgreeError, match="0 charge rows"):
        twin_results(plan(twins=[("PAD", "a", "c", 64)]), twin_frame(100.0, 100.0))


def test_failed_twin_member_is_a_reason():
    reasons, _ = reasons_of(plan(twins=[("PAD", "a", "b", 64)]), twin_frame(100.0, 100.0), gone={("PAD", "b")})
    assert reasons == ["two members of a group of PAD not compared, because a or b failed"]


def test_a_pad_run_on_part_of_its_pins():
    resistive = "resistive: tied to VDDIO through the weak pull-up's resistor in every state"
    assert run_on_part({"AMUXBUS_A": NOT_IN_PIN_SET, "TIE_WEAK_HI_H": resistive})
    assert run_on_part({"TIE_WEAK_HI_H": resistive, "AMUXBUS_A": NOT_IN_PIN_SET})
    assert not run_on_part({"TIE_WEAK_HI_H": resistive, "AMUXBUS_A": "joined to no device in the netlist"})
    assert not run_on_part({"PAD": "failed: " + NOT_IN_PIN_SET})
    assert not run_on_part({})


def test_bench_gate_miss_of_a_pad_is_a_reason_with_its_figure():
    withheld = {GPIO: ("PAD [a] rise at tt: cr off by 13.714 fF (8.73%), allowed 7.859 fF", "8.73%")}
    reasons, figures = pad_reasons(GPIO, "tt", plan(), charge_rows({}), withheld, set(), [], {}, 10.0, True)
    assert reasons == ["bench gate missed: PAD [a] rise at tt: cr off by 13.714 fF (8.73%), allowed 7.859 fF"]
    assert figures == ["8.73%"]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_gate_miss_stops_the_run_for_a_core_cell_only(order):
    withheld = dict(list({"sky130_fd_sc_hd__buf_8": ("A [-] rise at tt: cr off", "6.00%"),
                          GPIO: ("PAD [a] rise at tt: cr off", "8.73%")}.items())[::order])
    assert run_stoppers(withheld, {GPIO}) == {"sky130_fd_sc_hd__buf_8": "A [-] rise at tt: cr off"}
    assert run_stoppers(withheld, set()) == {cell: reason for cell, (reason, _) in withheld.items()}
