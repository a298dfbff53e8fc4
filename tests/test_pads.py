import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins import config as configuration
from imprint_pins import runner
from imprint_pins.charge import MeasureError, render
from imprint_pins.config import ConfigError
from imprint_pins.corners import CornerError, read_cell_pins, read_header
from imprint_pins.graph import flatten
from imprint_pins.pads import PadError, member_rows, mode_table, pad_plan, pad_view, representative
from imprint_pins.runner import RunError, prepare, run_job
from imprint_pins.states import CellView, state_name
from imprint_pins.switchlevel import Hold, evaluate_steps

CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
XRES = "sky130_fd_io__top_xres4v2"
XRES_LIBERTY = "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib"
NO_AMUXBUS_B = FIXTURES / "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.no_amuxbus_b.lib"
PAD_NO_POWER = FIXTURES / "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.pad_no_power.lib"
IO_HEADER = FIXTURES / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.cut.lib"


def kit(relative):
    require_pdk()
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / relative


def kit_liberty():
    return kit(f"libs.ref/sky130_fd_io/lib/{XRES_LIBERTY}")


def kit_netlist():
    return kit("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")


# mode table

def test_shipped_table_loads():
    table = mode_table(XRES)

    assert table.held == {"ENABLE_H": 1, "ENABLE_VDDIO": 1, "EN_VDDIO_SIG_H": 0, "INP_SEL_H": 0, "FILT_IN_H": 0,
                          "DISABLE_PULLUP_H": 1, "PAD": 0, "AMUXBUS_A": 0, "AMUXBUS_B": 0}
    assert table.open == ["PULLUP_H", "TIE_WEAK_HI_H"]
    assert [(rule.pin, rule.when) for rule in table.resistive] == [("PULLUP_H", {"DISABLE_PULLUP_H": 0})]
    assert all(rule.reason for rule in table.resistive)
    assert [(item.pin, item.instance, item.terminal) for item in table.known] == [
        ("TIE_WEAK_HI_H", "Xweakpullup_q0", "VDDIO")]
    assert table.known[0].reason
    assert table.unreachable == []


TABLE = {
    "held": {"EN": 1, "DIS": 1, "PAD": 0},
    "open": ["RES"],
    "resistive": [{"pin": "RES", "when": {"DIS": 0}, "reason": "the pull-up conducts"}],
    "unreachable": [{"when": {"DIS": 0, "PAD": 1}, "reason": "PAD is held low while the pull-up is on"}],
}


@pytest.mark.parametrize("change, words", [
    ({"held": {"EN": 2}}, "held EN is 2, not 0 or 1"),
    ({"held": {"EN": True}}, "held EN is True, not 0 or 1"),
    ({"colour": "red"}, "unknown key colour"),
    ({"resistive": [{"pin": "RES", "when": {"DIS": 0}}]}, "resistive entry 1 gives no reason"),
    ({"resistive": [{"pin": "RES", "reason": "  "}]}, "resistive entry 1 gives no reason"),
    ({"held": {"EN": 1, "RES": 0}}, "RES is both held and open"),
    ({"unreachable": [{"when": {}, "reason": "never"}]}, "unreachable entry 1: when must be a table of levels"),
    ({"unreachable": [{"reason": "never"}]}, "unreachable entry 1: when must be a table of levels"),
    ({"resistive": [{"when": {"DIS": 0}, "reason": "on"}]}, "resistive entry 1 names no pin"),
    ({"resistive": [{"pin": "RES", "when": {"DIS": 2}, "reason": "on"}]}, "resistive entry 1 when DIS is 2"),
    ({"resistive": [{"pin": "RES", "when": "DIS=0", "reason": "on"}]}, "resistive entry 1: when must be"),
    ({"resistive": [{"pin": "RES", "pins": ["DIS"], "reason": "on"}]}, "resistive entry 1 has unknown key pins"),
    ({"resistive": {"pin": "RES", "reason": "on"}}, "resistive is not a list of tables"),
    ({"known_resistor": [{"pin": "RES", "instance": "xr", "terminal": "B"}]},
     "known_resistor entry 1 gives no reason"),
    ({"known_resistor": [{"pin": "RES", "instance": "xr", "terminal": "B", "reason": "on", "ohms": 5}]},
     "known_resistor entry 1 has unknown key ohms"),
    ({"known_resistor": [{"pin": "RES", "instance": "x r", "terminal": "B", "reason": "on"}]},
     "known_resistor entry 1: instance 'x r' is not a plain instance name"),
    ({"known_resistor": [{"pin": "EN", "instance": "xr", "terminal": "B", "reason": "on"}] * 2},
     "known_resistor entry 2: pin EN has a known resistor already"),
    ({"known_resistor": "xr"}, "known_resistor is not a table or a list of tables"),
    ({"resistive": [{"pin": "RES", "reason": "on"}],
      "known_resistor": [{"pin": "RES", "instance": "xr", "terminal": "B", "reason": "on"}]},
     "RES has a known resistor and is resistive in every state"),
    ({"open": "RES"}, "open is not a list of pin names"),
    ({"held": ["EN", "DIS"]}, "held is not a table"),
    ({"modes": "EN"}, "modes is not a table"),
])
def test_garbled_table(change, words):
    with pytest.raises(PadError, match=re.escape(f"pad mode table of pad_alias: {words}")):
        mode_table("pad_alias", {**TABLE, **change})


def test_pad_without_table():
    with pytest.raises(PadError, match="pad nokit has no pad mode table"):
        mode_table("nokit")


# pad view

def test_pad_view_of_xres4v2():
    view = pad_view(XRES, kit_liberty())

    assert view.inputs == ["DISABLE_PULLUP_H", "INP_SEL_H", "EN_VDDIO_SIG_H", "ENABLE_VDDIO", "ENABLE_H",
                           "FILT_IN_H", "PAD", "PULLUP_H", "TIE_WEAK_HI_H", "PAD_A_ESD_H", "AMUXBUS_A",
                           "AMUXBUS_B"]
    assert list(view.outputs) == ["XRES_H_N", "TIE_LO_ESD", "TIE_HI_ESD"]
    assert view.directions == {
        **dict.fromkeys(["DISABLE_PULLUP_H", "INP_SEL_H", "EN_VDDIO_SIG_H", "ENABLE_VDDIO", "ENABLE_H",
                         "FILT_IN_H"], "input"),
        **dict.fromkeys(["PAD", "PULLUP_H", "TIE_WEAK_HI_H", "PAD_A_ESD_H", "AMUXBUS_A", "AMUXBUS_B"], "inout"),
        **dict.fromkeys(["XRES_H_N", "TIE_LO_ESD", "TIE_HI_ESD"], "output"),
    }
    special = {"ENABLE_VDDIO": ("VCCHIB", "VSSD"), "XRES_H_N": ("VDDIO_Q", "VSSD"),
               "AMUXBUS_A": ("VDDA", "VSSA"), "AMUXBUS_B": ("VDDA", "VSSA")}
    assert view.related == {pin: special.get(pin, ("VDDIO", "VSSIO")) for pin in view.pins}
    assert view.three_state == {}


def test_pad_view_pin_without_related_power():
    pins = read_cell_pins(PAD_NO_POWER, XRES)
    assert pins["DISABLE_PULLUP_H"]["related_power_pin"] == "VDDIO"
    assert pins["PAD"]["related_power_pin"] is None
    with pytest.raises(PadError, match=f"{XRES} pin PAD has no related_power_pin"):
        pad_view(XRES, PAD_NO_POWER)


def test_pad_view_missing_cell_or_file(tmp_path):
    with pytest.raises(PadError, match="cell nokit is not in the file"):
        pad_view("nokit", PAD_NO_POWER)
    with pytest.raises(CornerError, match="no such Liberty file"):
        pad_view(XRES, tmp_path / "absent.lib")


# pad plan on a case

PINS = ["PAD", "PAD_A", "EN", "RES", "DIS"]
CASE_RAILS = ["VDDIO", "VSSIO", "VCCD", "VSSD"]


def case_view(extra=()):
    pins = PINS + list(extra)
    related = {**{pin: ("VDDIO", "VSSIO") for pin in pins}, "Y": ("VCCD", "VSSD")}
    directions = {**{pin: "input" if pin in ("EN", "DIS") else "inout" for pin in pins}, "Y": "output"}
    return CellView("pad_alias", pins, {"Y": None}, {}, related, directions=directions)


def case_plan(table=None, view=None):
    circuit = flatten(CASES / "pad_alias.spice", "pad_alias")
    return pad_plan(view or case_view(), mode_table("pad_alias", table or TABLE), circuit, CASE_RAILS)


def rows_of(plan, pin):
    return [row for row in plan.rows if row.pin == pin]


def test_case_alias_group():
    plan = case_plan()
    assert plan.aliases == [[("PAD", 0.0), ("PAD_A", 250.0)]]
    assert plan.side == {"PAD": ["EN"], "PAD_A": ["EN"], "EN": ["DIS", "PAD"], "RES": ["DIS", "EN"],
                         "DIS": ["EN"]}


def test_case_alias_partner_left_open():
    plan = case_plan()
    for pin, partner in (("PAD", "PAD_A"), ("PAD_A", "PAD")):
        rows = rows_of(plan, pin)
        assert len(rows) == 2
        for row in rows:
            assert partner not in row.levels and partner not in row.held
            assert row.held == {"DIS": 1}


def test_case_side_input_drives_pad_alone():
    rows = rows_of(case_plan(), "EN")
    assert rows
    for row in rows:
        assert "PAD" in row.levels
        assert "PAD_A" not in row.levels and "PAD_A" not in row.held


def test_case_resistive_when():
    plan = case_plan()
    resistive = [(pin, state) for pin, state, reason in plan.listed if reason.startswith("resistive: ")]
    assert resistive == [("RES", "DIS=0,EN=0"), ("RES", "DIS=0,EN=1")]
    assert [row.levels for row in rows_of(plan, "RES")] == [{"DIS": 1, "EN": 1}, {"DIS": 1, "EN": 0}]
    assert all(row.held == {"PAD": 0} for row in rows_of(plan, "RES"))


def test_case_resistive_whole_pin():
    table = {**TABLE, "resistive": [{"pin": "RES", "reason": "the pull-up conducts"}]}
    plan = case_plan(table)
    assert [item for item in plan.listed if item[0] == "RES"] == [("RES", "-", "resistive: the pull-up conducts")]
    assert rows_of(plan, "RES") == []
    assert len(plan.rows) == 9


def test_case_unreachable_listed():
    plan = case_plan()
    assert [item for item in plan.listed if item[2].startswith("unreachable: ")] == [
        ("EN", "DIS=0,PAD=1", "unreachable: PAD is held low while the pull-up is on")]


def test_case_gray_order_and_count():
    plan = case_plan()
    assert [row.levels for row in rows_of(plan, "EN")] == [
        {"DIS": 0, "PAD": 0}, {"DIS": 1, "PAD": 1}, {"DIS": 1, "PAD": 0}]
    assert [row.levels for row in rows_of(plan, "PAD")] == [{"EN": 0}, {"EN": 1}]

    table = {key: value for key, value in TABLE.items() if key not in ("resistive", "unreachable")}
    full = case_plan(table)
    assert [row.levels for row in rows_of(full, "RES")] == [
        {"DIS": 0, "EN": 0}, {"DIS": 0, "EN": 1}, {"DIS": 1, "EN": 1}, {"DIS": 1, "EN": 0}]
    assert full.listed == []
    assert len(full.rows) == 2 + 2 + 4 + 4 + 2
    assert len(plan.rows) == 2 + 2 + 3 + 2 + 2
    assert len(plan.listed) == 3


def test_case_table_holding_both_alias_members():
    table = {**TABLE, "held": {**TABLE["held"], "PAD_A": 0}}
    with pytest.raises(PadError, match="holds PAD and PAD_A, which are joined by resistors only"):
        case_plan(table)


@pytest.mark.parametrize("change", [
    {"held": {**TABLE["held"], "SLEEP": 0}},
    {"open": ["RES", "SLEEP"]},
    {"resistive": [{"pin": "SLEEP", "reason": "on"}]},
    {"unreachable": [{"when": {"SLEEP": 1}, "reason": "never"}]},
])
def test_check_table_unknown_pin(change):
    with pytest.raises(PadError, match="pad_alias names SLEEP, which is not a pin of its shipped Liberty"):
        case_plan({**TABLE, **change})


def test_check_table_loose_input():
    held = {pin: level for pin, level in TABLE["held"].items() if pin != "DIS"}
    with pytest.raises(PadError, match="pad_alias neither holds nor opens DIS"):
        case_plan({**TABLE, "held": held})


def test_check_table_pin_missing_from_netlist():
    table = {**TABLE, "held": {**TABLE["held"], "SLEEP": 0}}
    with pytest.raises(PadError, match="the netlist has no port SLEEP"):
        case_plan(table, case_view(["SLEEP"]))


def test_plan_with_nothing_left():
    table = {"open": PINS[2:], "resistive": [{"pin": pin, "reason": "on"} for pin in PINS]}
    with pytest.raises(PadError, match="no pin has a combination left to measure"):
        case_plan(table)


# xres4v2 plan from the kit

def test_xres4v2_plan():
    liberty = kit_liberty()
    header = read_header(liberty)
    view = pad_view(XRES, liberty)
    circuit = flatten(kit_netlist(), XRES)
    rails = [port for port in circuit.ports if port in header.voltage_map]
    plan = pad_plan(view, mode_table(XRES), circuit, rails)

    assert len(plan.rows) == 227
    assert [(pin, state) for pin, state, _ in plan.listed] == [
        ("PULLUP_H", "DISABLE_PULLUP_H=0"), ("AMUXBUS_A", "-"), ("AMUXBUS_B", "-")]
    assert plan.listed[0][2].startswith("resistive: ")
    assert [row.state for row in plan.rows if row.pin == "TIE_WEAK_HI_H"] == ["-"]
    assert plan.conditions == [("PULLUP_H", {"DISABLE_PULLUP_H": 0}, table_reason("PULLUP_H"))]
    assert plan.side["PAD"] == ["ENABLE_H", "ENABLE_VDDIO", "EN_VDDIO_SIG_H", "FILT_IN_H", "INP_SEL_H"]
    assert [[port for port, _ in group] for group in plan.aliases] == [["PAD", "PAD_A_ESD_H"]]


def table_reason(pin):
    return next(rule.reason for rule in mode_table(XRES).resistive if rule.pin == pin)


# configurations with a pad

def pad_config(folder, liberty="kit", cells=False, pads=True):
    lines = [
        'run = "pads"',
        'kit = "$PDK_ROOT/sky130A"',
        'models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"',
        'lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"',
        'netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        'benches = ["charge"]',
        f'build = "{folder / "build"}"',
        "job_size = 64",
        "",
        "[[corner]]",
        'name = "tt"',
        'process = "tt"',
        "temperature = 25",
        "voltage = 1.8",
        'liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"',
    ]
    if cells:
        lines += ["", "[[cell]]", 'name = "sky130_fd_sc_hd__buf_8"']
    if pads:
        lines += [
            "",
            "[[pad]]",
            f'name = "{XRES}"',
            'netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"',
            'lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lef/sky130_fd_io.lef"',
        ]
        if liberty == "kit":
            lines.append(f'liberty = {{ tt = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/{XRES_LIBERTY}" }}')
        elif liberty is not None:
            lines.append(f"liberty = {liberty}")
    path = folder / "pads.toml"
    path.write_text("\n".join(lines) + "\n")
    return configuration.load(path, root=ROOT)


def instance_nodes(deck, job):
    """Node of every port of each probe's instance, by probe index."""
    nodes = {}
    for line in deck.splitlines():
        words = line.split()
        if words and re.fullmatch(r"x\d+", words[0]):
            assert words[-1] == job.cell
            assert len(words) == len(job.ports) + 2, line
            nodes[int(words[0][1:])] = dict(zip(job.ports, words[1:-1]))
    return nodes


def test_pad_decks_leave_alias_members_open(tmp_path):
    require_pdk()
    config = pad_config(tmp_path)
    jobs = prepare(config)

    assert [job.name for job in jobs] == [f"{XRES}__tt__part{part}" for part in range(1, 228)]
    pins = {"PAD": 0, "PAD_A_ESD_H": 0}
    for job in jobs:
        deck = render(job, job.extra["models"], job.extra["section"])
        lines = deck.splitlines()
        sources = [line.split() for line in lines if line.startswith("v")]
        words = deck.split()
        nodes = instance_nodes(deck, job)
        groups = [[port for port, _ in group] for group in job.extra["pad"].aliases]
        assert groups == [["PAD", "PAD_A_ESD_H"]]
        assert sorted(nodes) == [probe.index for probe in job.probes]

        for probe in job.probes:
            n = probe.index
            ports = nodes[n]
            assert ports[probe.pin] == f"p{n}"
            for group in groups:
                opened = [member for member in group if ports[member] == f"o{n}_{member}"]
                assert len(group) - len(opened) == 1, (probe.pin, probe.state, ports)
                for member in opened:
                    node = ports[member]
                    assert not any(node in source for source in sources), (probe.pin, node)
                    assert words.count(node) == 1, (probe.pin, node)
            for pin, partner in (("PAD", "PAD_A_ESD_H"), ("PAD_A_ESD_H", "PAD")):
                if probe.pin == pin:
                    pins[pin] += 1
                    assert ports[partner] == f"o{n}_{partner}"
            for port, level in {**probe.held, **probe.levels}.items():
                power, ground = job.related[port]
                supply = power if level else ground
                assert ports[port] == f"s_{supply.lower()}", (probe.pin, probe.state, port)
                assert f"v_{supply.lower()} s_{supply.lower()} 0 {job.supplies[supply]:g}" in lines
    assert pins == {"PAD": 32, "PAD_A_ESD_H": 32}
    assert sum(len(job.probes) for job in jobs) == len(jobs[0].extra["pad"].rows)

    # the prepared netlist that every job reads also stands at a fixed place for signoff
    kept = config["build"] / "netlists" / f"{XRES}__tt"
    for file in ("cell.spice", "esd_model.spice"):
        assert (kept / file).read_text() == (jobs[0].extra["folder"] / file).read_text()


@pytest.mark.parametrize("liberty", [None, "{}"])
def test_pad_liberty_missing_corner(tmp_path, liberty):
    require_pdk()
    with pytest.raises(ConfigError, match=f"pad {XRES} has no shipped Liberty for corner tt"):
        pad_config(tmp_path, liberty=liberty)


def test_configuration_without_cells_or_pads(tmp_path):
    require_pdk()
    with pytest.raises(ConfigError, match=re.escape("no [[cell]] and no [[pad]]")):
        pad_config(tmp_path, pads=False)


def test_shipped_file_missing_a_netlist_pin(tmp_path):
    require_pdk()
    header = read_header(NO_AMUXBUS_B)
    assert header.voltage_map["VDDIO"] == 3.3
    pins = read_cell_pins(NO_AMUXBUS_B, XRES)
    assert "AMUXBUS_A" in pins and "AMUXBUS_B" not in pins
    assert "AMUXBUS_B" in flatten(kit_netlist(), XRES).ports

    config = pad_config(tmp_path, liberty=f'{{ tt = "{NO_AMUXBUS_B}" }}')
    with pytest.raises((RunError, PadError), match="AMUXBUS_B"):
        prepare(config)


def test_netlist_pin_missing_from_shipped_file_and_table(tmp_path, monkeypatch):
    require_pdk()
    shipped = mode_table(XRES)
    held = {pin: level for pin, level in shipped.held.items() if pin != "AMUXBUS_B"}
    monkeypatch.setattr(runner, "mode_table", lambda name: replace(shipped, held=held))

    config = pad_config(tmp_path, liberty=f'{{ tt = "{NO_AMUXBUS_B}" }}')
    with pytest.raises(RunError, match=f"port AMUXBUS_B of {XRES} is neither a supply"):
        prepare(config)


# static correction on a pad pin

LEAK_FARAD = 1e-12


@pytest.mark.parametrize("cell, ohms, share", [("pad_leak_over", 64e3, 0.1055), ("pad_leak_under", 71e3, 0.0951)])
def test_pad_pin_leak(tmp_path, cell, ohms, share):
    require_pdk()
    netlist = CASES / "pad_leak.spice"
    assert [device.value for device in flatten(netlist, cell).devices if device.kind == "resistor"] == [ohms]
    config = write_config(tmp_path, [{
        "name": cell, "netlist": str(netlist), "inputs": ["PAD"], "outputs": {},
        "related_power_pin": "VDDIO", "related_ground_pin": "VSSIO",
    }], run=cell, liberty=IO_HEADER)
    [job] = prepare(config)
    [probe] = job.probes
    assert probe.swing == 3.3

    start, ramp_end, end = job.edges.rise
    crossing = start + job.corner.header.threshold("rise") * (ramp_end - start)
    assert (end - crossing) / (ohms * LEAK_FARAD) == pytest.approx(share, abs=5e-4)

    settings = {"charge": config["charge"]}
    if share > config["charge"]["correction_limit"]:
        with pytest.raises(MeasureError, match=r"PAD .* rise: static current correction is 10\.\d% of the charge"):
            run_job(job, settings)
        return
    rows, _, _ = run_job(job, settings)
    rise = next(row for row in rows if row["edge"] == "rise")
    assert rise["correction_pct"] == pytest.approx(100 * share, abs=0.05)
    assert rise["swing_v"] == 3.3
    for row in rows:
        assert row["c_ff"] == pytest.approx(1000.0, rel=0.01), row["edge"]


def test_decks_name_no_path_of_the_build(tmp_path):
    # a copy of the project, such as a fault run's, must find its kept simulations under the same keys
    require_pdk()
    config = pad_config(tmp_path)
    for job in prepare(config)[:3]:
        deck = render(job, job.extra["models"], job.extra["section"])
        assert str(tmp_path) not in deck
        assert '.lib "models.lib" tt' in deck


# grouped pad plan

DRIVER_INPUTS = ["PAD", "OE", "OUT", "IE_N", "ENH"]
DRIVER_RAILS = {"VDDIO": 1, "VSSIO": 0}
DRIVER_HELD = {"PAD": 0, "OE": 0, "OUT": 0, "IE_N": 1, "ENH": 1}
DRIVER_TABLE = {"held": DRIVER_HELD, "depth": 1}


def driver_plan(table=None, **options):
    directions = {pin: "input" for pin in DRIVER_INPUTS[1:]}
    view = CellView("pad_driver", DRIVER_INPUTS, {"IN": None}, {},
                    {pin: ("VDDIO", "VSSIO") for pin in DRIVER_INPUTS + ["IN"]},
                    directions={**directions, "PAD": "inout", "IN": "output"})
    circuit = flatten(CASES / "pad_driver.spice", "pad_driver")
    return pad_plan(view, mode_table("pad_driver", table or DRIVER_TABLE), circuit, DRIVER_RAILS, **options)


def sampled_of(plan, pin):
    return [line for line in plan.sampled if line.startswith(f"{pin}: ")]


def test_grouped_plan_lists_driven_groups():
    plan = driver_plan()
    assert plan.side["PAD"] == ["ENH", "IE_N", "OE", "OUT"]
    driven = [(pin, state, reason) for pin, state, reason in plan.listed if reason.startswith("driven: ")]
    assert driven == [
        ("PAD", "ENH=0,IE_N=0,OE=1,OUT=0",
         "driven: the pad holds PAD at 0 in this group of 4 cubes, so there is nothing to measure"),
        ("PAD", "ENH=0,IE_N=0,OE=1,OUT=1",
         "driven: the pad holds PAD at 1 in this group of 4 cubes, so there is nothing to measure"),
    ]
    assert [row.levels for row in rows_of(plan, "PAD")] == [
        {"ENH": 0, "IE_N": 0, "OE": 0, "OUT": 0},
        {"ENH": 0, "IE_N": 1, "OE": 0, "OUT": 0},
        {"ENH": 1, "IE_N": 0, "OE": 0, "OUT": 0},
    ]
    assert [reason for _, _, reason in plan.groups["PAD"]] == ["", "", "", "driven by the pad", "driven by the pad"]
    assert plan.combinations["PAD"] == 16
    assert plan.sampled == []
    assert plan.unmeasured() == {}


@pytest.mark.parametrize("budget, counts", [(4, [16]), (5, [8, 8])])
def test_grouped_plan_budget_samples_undecided_cubes(budget, counts):
    plan = driver_plan({**DRIVER_TABLE, "budget": budget})
    assert sampled_of(plan, "PAD") == [f"PAD: one run stands for {count} undecided combinations" for count in counts]
    assert [reason for _, _, reason in plan.groups["PAD"]] == [
        f"undecided at switch level with no input left that helps, so one run stands for its {count} combinations"
        for count in counts]

    # free inputs take their held levels
    rows = rows_of(plan, "PAD")
    assert len(rows) == len(counts)
    assert all(row.levels["IE_N"] == 1 and row.levels["OE"] == 0 and row.levels["OUT"] == 0 for row in rows)
    assert plan.combinations["PAD"] == 16


def test_undecided_group_with_a_driven_representative():
    # the sample at the held levels is driven, so a combination of the cube with one input flipped stands in
    plan = driver_plan({**DRIVER_TABLE, "held": {**DRIVER_HELD, "OE": 1}, "budget": 1}, pins=["PAD", "ENH"])
    assert not [reason for pin, _, reason in plan.listed if pin == "PAD" and reason.startswith("driven")]
    assert rows_of(plan, "PAD")


def test_grouped_plan_held_sample():
    plan = driver_plan(sample="held")
    assert [row.pin for row in plan.rows] == DRIVER_INPUTS
    assert plan.sampled == ["PAD, OE, OUT, IE_N, ENH measured at the held levels only"]
    assert plan.evaluations == 0


def driver_members(table, picks):
    circuit = flatten(CASES / "pad_driver.spice", "pad_driver")
    plan = driver_plan(table)
    return plan, *member_rows(plan, circuit, DRIVER_RAILS, picks)


# the largest group, four combinations against two in each other measured group, is listed second in the
# side's order and first when IE_N is split first
@pytest.mark.parametrize("order, place, first, cubes, second", [
    ([], 1, "ENH=0,IE_N=1,OE=0,OUT=0", ["ENH=0 IE_N=1 OE=0", "ENH=1 IE_N=1 OE=0"], "ENH=1,IE_N=1,OE=0,OUT=0"),
    (["IE_N"], 0, "ENH=1,IE_N=1,OE=0,OUT=0", ["IE_N=1 OE=0"], "ENH=0,IE_N=1,OE=0,OUT=0"),
])
def test_grouped_plan_member_of_the_largest_group(order, place, first, cubes, second):
    table = {**DRIVER_TABLE, "order": order}
    plan, rows, found = driver_members(table, {("PAD", first): "largest group 1"})
    measured = [(state, found) for state, found, reason in plan.groups["PAD"] if not reason]
    assert len(measured) == 3
    assert measured[place] == (first, cubes)
    assert [len(found) for state, found in measured if state != first] == [1, 1]
    assert plan.weights[("PAD", first)] == 4
    assert sorted(count for (pin, _), count in plan.weights.items() if pin == "PAD") == [2, 2, 4]

    # the member is planned apart from the first run, so it is no state of the pin's own rows
    assert found == [("PAD", first, 4, "largest group 1", second)]
    assert [row.state for row in rows] == [second]
    assert rows[0].levels["IE_N"] == 1 and rows[0].levels["OE"] == 0
    assert second not in [row.state for row in rows_of(plan, "PAD")]


def test_grouped_plan_member_of_one_combination():
    # each group of ENH stands for one combination, so none has a second member
    plan, rows, found = driver_members(None, {("ENH", "IE_N=0,PAD=0"): "largest C (rise)",
                                              ("IE_N", "ENH=1,PAD=0"): "largest group 1"})
    assert [(pin, state, count, other) for pin, state, count, _, other in found] == [
        ("ENH", "IE_N=0,PAD=0", 1, None), ("IE_N", "ENH=1,PAD=0", 4, rows[0].state)]
    assert len(rows) == 1 and rows[0].pin == "IE_N" and rows[0].state != "ENH=1,PAD=0"


@pytest.mark.parametrize("pick, words", [
    (("nokit", "A=0"), "nokit has no switch-level groups in this plan"),
    (("PAD", "ENH=0,IE_N=0,OE=1,OUT=0"), "PAD has no measured group at state ENH=0,IE_N=0,OE=1,OUT=0"),
])
def test_grouped_plan_member_refused(pick, words):
    with pytest.raises(PadError, match=re.escape(words)):
        driver_members(None, {pick: "largest C"})


def test_grouped_plan_pin_subset():
    plan = driver_plan(pins=["PAD", "IE_N"])
    assert [item for item in plan.listed if item[1] == "-"] == [
        (pin, "-", "not in this run's pin set") for pin in ("OE", "OUT", "ENH")]
    assert plan.sampled == ["3 of 5 inputs not in this run's pin set"]
    assert {row.pin for row in plan.rows} == {"PAD", "IE_N"}


@pytest.mark.parametrize("pins", [["nokit"], ["PAD", "IN"]])
def test_grouped_plan_pin_not_an_input(pins):
    with pytest.raises(PadError, match=f"pad_driver: {pins[-1]} is given as a pin to measure, not an input of the pad"):
        driver_plan(pins=pins)


@pytest.mark.parametrize("table, sample, words", [
    ({"held": DRIVER_HELD}, "held", "sample held needs a pad mode table with a depth"),
    (DRIVER_TABLE, "nokit", "sample 'nokit' is not one of every, held"),
])
def test_grouped_plan_sample_refused(table, sample, words):
    with pytest.raises(PadError, match=re.escape(f"pad_driver: {words}")):
        driver_plan(table, sample=sample)


@pytest.mark.parametrize("change, words", [
    ({"budget": 0}, "budget 0 is not a whole number of evaluations"),
    ({"budget": True}, "budget True is not a whole number of evaluations"),
    ({"budget": 2.5}, "budget 2.5 is not a whole number of evaluations"),
    ({"depth": -1}, "depth -1 is not a whole number of stages"),
    ({"depth": True}, "depth True is not a whole number of stages"),
    ({"hold": {"port": "OE", "level": 0}}, "hold must give port, level and latched"),
    ({"hold": {"port": "OE", "level": 0, "latched": "OUT"}}, "hold latched is not a list of pin names"),
])
def test_garbled_grouping_table(change, words):
    with pytest.raises(PadError, match=re.escape(f"pad mode table of pad_driver: {words}")):
        mode_table("pad_driver", {**DRIVER_TABLE, **change})


# representative under hold

LATCH_SIDE = ["D", "HOLD", "E"]
LATCH_HOLD = Hold("HOLD", 0, ("D",))


@pytest.mark.parametrize("now, before", [(1, 0), (0, 1)])
def test_representative_writes_the_latch_before_the_hold(now, before):
    levels, stored, preamble = representative({"HOLD": 0, "D": now, "D@hold": before}, LATCH_SIDE,
                                              {"E": 1, "HOLD": 1}, LATCH_HOLD)
    assert levels == {"D": now, "HOLD": 0, "E": 1}
    assert stored == {"D@hold": before}
    assert preamble == [{"D": before, "HOLD": 1, "E": 1}, {"D": before, "HOLD": 0, "E": 1}]
    assert state_name({**levels, **stored}) == f"D={now},HOLD=0,E=1,D@hold={before}"

    # the latch of group_latch keeps the level from before the hold
    levels, _, preamble = representative({"HOLD": 0, "D": now, "D@hold": before}, ["D", "HOLD"], {}, LATCH_HOLD)
    circuit = flatten(CASES / "group_latch.spice", "group_latch")
    values = evaluate_steps(circuit, {"VPWR": 1, "VGND": 0}, [{**step, "A": 1} for step in preamble + [levels]],
                            sized=True)
    assert (values["q"], values["Y"]) == (before, before)


@pytest.mark.parametrize("cube, held, levels, stored", [
    ({"HOLD": 0}, {"D": 1, "HOLD": 1}, {"D": 1, "HOLD": 0, "E": 0}, {"D@hold": 1}),
    ({"HOLD": 1, "D": 0}, {"E": 1}, {"D": 0, "HOLD": 1, "E": 1}, {}),
    ({"D": 1}, {"HOLD": 1}, {"D": 1, "HOLD": 1, "E": 0}, {}),
    ({"D": 1}, {"HOLD": 0}, {"D": 1, "HOLD": 0, "E": 0}, {"D@hold": 0}),
])
def test_representative_levels(cube, held, levels, stored):
    found, kept, preamble = representative(cube, LATCH_SIDE, held, LATCH_HOLD)
    assert (found, kept) == (levels, stored)
    assert len(preamble) == (2 if stored else 0)


def test_grouped_plan_member_under_hold():
    pins = ["A", "D", "HOLD"]
    view = CellView("group_latch", pins, {"Y": None}, {}, {pin: ("VPWR", "VGND") for pin in pins + ["Y"]},
                    directions={**{pin: "input" for pin in pins}, "Y": "output"})
    table = mode_table("group_latch", {"held": {"A": 0, "D": 0, "HOLD": 1}, "depth": 1, "order": ["HOLD", "D@hold"],
                                       "hold": {"port": "HOLD", "level": 0, "latched": ["D"]}})
    circuit = flatten(CASES / "group_latch.spice", "group_latch")
    plan = pad_plan(view, table, circuit, {"VPWR": 1, "VGND": 0})
    picks = {("A", "D=0,HOLD=1"): "largest group 1", ("A", "D=1,HOLD=1"): "largest group 2"}
    rows, found = member_rows(plan, circuit, {"VPWR": 1, "VGND": 0}, picks)

    # each group's first run is out of hold, and its second member writes the latch first
    assert found == [("A", "D=0,HOLD=1", 3, "largest group 1", "D=0,HOLD=0,D@hold=0"),
                     ("A", "D=1,HOLD=1", 3, "largest group 2", "D=0,HOLD=0,D@hold=1")]
    assert [(row.levels, row.stored, row.preamble) for row in rows_of(plan, "A")] == [
        ({"D": 0, "HOLD": 1}, {}, []),
        ({"D": 1, "HOLD": 1}, {}, []),
    ]
    assert [(row.levels, row.stored, row.preamble) for row in rows] == [
        ({"D": 0, "HOLD": 0}, {"D@hold": 0}, [{"D": 0, "HOLD": 1}, {"D": 0, "HOLD": 0}]),
        ({"D": 0, "HOLD": 0}, {"D@hold": 1}, [{"D": 1, "HOLD": 1}, {"D": 1, "HOLD": 0}]),
    ]
    assert plan.combinations["A"] == 6
    assert {key: count for key, count in plan.weights.items() if key[0] == "A"} == {("A", "D=0,HOLD=1"): 3,
                                                                              ("A", "D=1,HOLD=1"): 3}
    assert plan.hold == Hold("HOLD", 0, ("D",))


def test_grouped_table_refuses_a_rule_with_levels():
    table = {**DRIVER_TABLE, "unreachable": [{"when": {"OE": 1}, "reason": "made up for the test"}]}
    with pytest.raises(PadError, match="a rule with levels can't be applied to switch-level groups"):
        driver_plan(table)


# listed states

def test_listed_states_plan():
    plan = driver_plan(sample="listed", states={"PAD": ["ENH=1,IE_N=0,OE=0,OUT=0", "ENH=0,IE_N=1,OE=0,OUT=0"],
                                                "OE": ["ENH=1,IE_N=1,OUT=0,PAD=0"]})
    assert [(row.pin, row.state) for row in plan.rows] == [
        ("PAD", "ENH=1,IE_N=0,OE=0,OUT=0"), ("PAD", "ENH=0,IE_N=1,OE=0,OUT=0"), ("OE", "ENH=1,IE_N=1,OUT=0,PAD=0")]
    assert plan.sampled == ["PAD measured at 2 listed states only", "OE measured at 1 listed states only",
                            "3 of 5 inputs not in this run's pin set"]
    assert plan.evaluations == 0


def test_listed_state_under_hold_writes_the_latch():
    pins = ["A", "D", "HOLD"]
    view = CellView("group_latch", pins, {"Y": None}, {}, {pin: ("VPWR", "VGND") for pin in pins + ["Y"]},
                    directions={**{pin: "input" for pin in pins}, "Y": "output"})
    table = mode_table("group_latch", {"held": {"A": 0, "D": 0, "HOLD": 1}, "depth": 1,
                                       "hold": {"port": "HOLD", "level": 0, "latched": ["D"]}})
    circuit = flatten(CASES / "group_latch.spice", "group_latch")
    plan = pad_plan(view, table, circuit, {"VPWR": 1, "VGND": 0}, sample="listed",
                    states={"A": ["D=0,HOLD=0,D@hold=1", "D=1,HOLD=1"]})
    assert [(row.levels, row.stored, row.preamble) for row in rows_of(plan, "A")] == [
        ({"D": 0, "HOLD": 0}, {"D@hold": 1}, [{"D": 1, "HOLD": 1}, {"D": 1, "HOLD": 0}]),
        ({"D": 1, "HOLD": 1}, {}, []),
    ]

    # a latched level from before the hold means nothing out of hold
    with pytest.raises(PadError, match=r"state D=1,HOLD=1,D@hold=0: the plan reads it as D=1,HOLD=1"):
        pad_plan(view, table, circuit, {"VPWR": 1, "VGND": 0}, sample="listed", states={"A": ["D=1,HOLD=1,D@hold=0"]})


@pytest.mark.parametrize("state, words", [
    ("ENH=1,IE_N=0,OE=0", "side input OUT has no level"),
    ("ENH=1,IE_N=0,OE=0,OUT=0,IN=1", "IN is not a side input of PAD"),
    ("ENH=1,IE_N=0,OE=0,OUT=2", "'OUT=2' is not one PIN=0 or PIN=1"),
    ("ENH=1,IE_N=0,OE=0,OUT", "'OUT' is not one PIN=0 or PIN=1"),
    ("OUT=0,ENH=1,IE_N=0,OE=0", "the plan reads it as ENH=1,IE_N=0,OE=0,OUT=0"),
    ("ENH=0,IE_N=0,OE=1,OUT=1", "the pad holds PAD at 1 there"),
])
def test_listed_state_refused(state, words):
    with pytest.raises(PadError, match=re.escape(words)):
        driver_plan(sample="listed", states={"PAD": [state]})


@pytest.mark.parametrize("options", [{"sample": "listed"}, {"states": {"PAD": ["ENH=1,IE_N=0,OE=0,OUT=0"]}}])
def test_listed_sample_and_states_go_together(options):
    with pytest.raises(PadError, match="a sample of listed states needs its states"):
        driver_plan(**options)
