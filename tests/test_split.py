import pytest

from conftest import ROOT, require_pdk
from imprint_pins import config as configuration
from imprint_pins.agree import AgreeError
from imprint_pins.cli import pad_reasons, run_on_part, run_stoppers
from imprint_pins.pads import NOT_IN_PIN_SET, PadPlan
from imprint_pins.runner import prepare

GPIO = "sky130_fd_io__top_gpiov2"


def gpio_config(tmp_path, size):
    config = configuration.load(ROOT / "configs" / "gpiov2_tt.toml", root=ROOT)
    config["build"] = tmp_path
    entry = config["pads"][0]
    entry.update(pins=["ENABLE_H"], job_size=size)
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


def plan(sampled=(), checks=()):
    return PadPlan([], sampled=list(sampled), checks=list(checks))


def reasons_of(found, median=10.0, passed=True):
    return pad_reasons(GPIO, "tt", found, {}, [], {}, median, passed)


def test_sampled_pad_is_kept_out():
    reasons, figures = reasons_of(plan(sampled=["PAD: one run stands for 8 undecided combinations"]))
    assert reasons == ["sampled, so no Liberty of it is written: PAD: one run stands for 8 undecided combinations"]
    assert figures == []


def test_whole_pad_with_nothing_missed_has_no_reason():
    assert reasons_of(plan()) == ([], [])


def test_pad_with_no_member_check_result_fails():
    with pytest.raises(AgreeError, match="the member check of the groups has no result"):
        reasons_of(PadPlan([]))


def test_a_pad_run_on_part_of_its_pins():
    resistive = "resistive: tied to VDDIO through the weak pull-up's resistor in every state"
    assert run_on_part({"AMUXBUS_A": NOT_IN_PIN_SET, "TIE_WEAK_HI_H": resistive})
    assert run_on_part({"TIE_WEAK_HI_H": resistive, "AMUXBUS_A": NOT_IN_PIN_SET})
    assert not run_on_part({"TIE_WEAK_HI_H": resistive, "AMUXBUS_A": "joined to no device in the netlist"})
    assert not run_on_part({"PAD": "failed: " + NOT_IN_PIN_SET})
    assert not run_on_part({})


def test_bench_gate_miss_of_a_pad_is_a_reason_with_its_figure():
    withheld = {GPIO: ("PAD [a] rise at tt: cr off by 13.714 fF (8.73%), allowed 7.859 fF", "8.73%")}
    reasons, figures = pad_reasons(GPIO, "tt", plan(), withheld, [], {}, 10.0, True)
    assert reasons == ["bench gate missed: PAD [a] rise at tt: cr off by 13.714 fF (8.73%), allowed 7.859 fF"]
    assert figures == ["8.73%"]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_gate_miss_stops_the_run_for_a_core_cell_only(order):
    withheld = dict(list({"sky130_fd_sc_hd__buf_8": ("A [-] rise at tt: cr off", "6.00%"),
                          GPIO: ("PAD [a] rise at tt: cr off", "8.73%")}.items())[::order])
    assert run_stoppers(withheld, {GPIO}) == {"sky130_fd_sc_hd__buf_8": "A [-] rise at tt: cr off"}
    assert run_stoppers(withheld, set()) == {cell: reason for cell, (reason, _) in withheld.items()}
