from pathlib import Path

import pytest

from kotta_sizer import benchcost, testbench
from kotta_sizer.benchcost import CostError, Run

ROOT = Path(__file__).resolve().parents[1]


# figures of the two benches

@pytest.mark.parametrize("name, step", [("vos_mv", 0.05), ("vres_mv", 0.05), ("delay_ns", 2.0)])
def test_difference_at_and_just_past_the_resolution(name, step):
    assert benchcost.differences({name: 1.0}, {name: 1.0 + step}) == []
    for old, new in ((1.0, 1.0 + step + 1e-6), (1.0 + step + 1e-6, 1.0)):
        assert benchcost.differences({name: old}, {name: new}) == [f"{name} old {old:g} new {new:g}"]


def test_a_figure_printed_by_one_bench_only_differs_in_both_orders():
    assert benchcost.differences({"vos_mv": None}, {"vos_mv": None}) == []
    assert benchcost.differences({"vos_mv": None}, {"vos_mv": 1.0}) == ["vos_mv old None new 1.0"]
    assert benchcost.differences({"vos_mv": 1.0}, {"vos_mv": None}) == ["vos_mv old 1.0 new None"]


def test_transitions_must_be_equal():
    assert benchcost.differences({"transitions": 1.0}, {"transitions": 2.0})
    assert benchcost.differences({"transitions": 2.0}, {"transitions": 1.0})


def test_parse_reads_figures_and_leaves_a_missing_one_none():
    text = "vos_mv: OUT decided high\nvos_mv = 0.775\naz_error_mv = 0.0057\n"
    assert benchcost.parse(text, ("vos_mv", "vres_mv", "az_error_mv")) == {
        "vos_mv": 0.775, "vres_mv": None, "az_error_mv": 0.0057}


@pytest.mark.parametrize("line", ["vos_mv = 0.7.7", "vos_mv = nan"])
def test_parse_fails_a_garbled_figure(line):
    with pytest.raises(CostError):
        benchcost.parse(line + "\n", ("vos_mv",))


def pending_file(tmp_path, keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  reason\n" for key in keys))
    return path


def figures_of(old, new):
    run = Run("offset", "tt_vcm_1.3_sample_1", Path("x"))
    full = {"vres_mv": 0.1, "az_error_mv": 0.001}
    return [run], {("offset", run.name, "old"): {"vos_mv": old, **full},
                   ("offset", run.name, "new"): {"vos_mv": new, **full}}


def test_judge_counts_runs_that_agree(tmp_path):
    chosen, figures = figures_of(0.775, 0.825)
    rows, lines, failures = benchcost.judge(chosen, figures, pending_file(tmp_path, []))
    assert failures == []
    assert "offset vos_mv: 1 runs the same within 0.05, 0 differ" in lines
    assert rows[0] == ["offset", "tt_vcm_1.3_sample_1", "vos_mv", 0.775, 0.825, "yes"]


def test_judge_fails_a_difference_not_listed_and_reports_a_listed_one(tmp_path):
    chosen, figures = figures_of(0.775, 0.675)
    key = "kotta:miss:bench_compare_offset_tt_vcm_1.3_sample_1_vos_mv"
    _, _, failures = benchcost.judge(chosen, figures, pending_file(tmp_path, []))
    assert failures == [f"{key} is not met and not listed: offset tt_vcm_1.3_sample_1: vos_mv 0.775 with the "
                        f"bench of the fourth review, 0.675 now"]
    _, lines, failures = benchcost.judge(chosen, figures, pending_file(tmp_path, [key]))
    assert failures == [] and lines[0].startswith(f"listed miss {key}")


def test_judge_fails_a_listed_miss_that_now_agrees(tmp_path):
    chosen, figures = figures_of(0.775, 0.775)
    key = "kotta:miss:bench_compare_offset_tt_vcm_1.3_sample_1_vos_mv"
    _, _, failures = benchcost.judge(chosen, figures, pending_file(tmp_path, [key]))
    assert failures == [f"{key} is met but still listed: remove the row"]


def test_judge_fails_without_a_pending_list(tmp_path):
    chosen, figures = figures_of(0.775, 0.775)
    with pytest.raises(CostError, match="not found"):
        benchcost.judge(chosen, figures, tmp_path / "none")


# signoff's decks

def signoff_run(tmp_path, fault=True):
    run = tmp_path / "comparator"
    names = {"offset": ["tt_vcm_1.3", "tt_vcm_0.6", "tt_vcm_1.3_sample_1", "tt_vcm_0.6_sample_1"],
             "convert": ["tt_vcm_1.3_sample_2", "tt_vcm_0.95_sample_2"]}
    for bench, folders in names.items():
        for name in folders:
            (run / "spec" / bench / name).mkdir(parents=True)
    if fault:
        (run / "faults" / benchcost.FAULT / "run" / "spec" / "offset" / "ss_hot_vcm_0.6").mkdir(parents=True)
    return run


def test_runs_are_the_samples_at_vcm_1_3_the_nominal_offsets_and_the_fault(tmp_path):
    run = signoff_run(tmp_path)
    found = benchcost.runs(run)
    assert [(one.bench, one.name) for one in found] == [
        ("offset", "tt_vcm_0.6"), ("offset", "tt_vcm_1.3"), ("offset", "tt_vcm_1.3_sample_1"),
        ("convert", "tt_vcm_1.3_sample_2"), ("offset", f"{benchcost.FAULT}_ss_hot_vcm_0.6"),
        ("convert", "tt_vcm_0.6"), ("convert", "tt_vcm_1.3")]
    # the convert bench's nominal runs: the nominal offset run's header, a convert run's cells
    nominal = found[-1]
    assert nominal.folder == run / "spec" / "offset" / "tt_vcm_1.3"
    assert nominal.cells_path() == run / "spec" / "convert" / "tt_vcm_1.3_sample_2" / "cells.spice"


def test_runs_fail_without_the_fault_or_a_bench(tmp_path):
    with pytest.raises(CostError, match="no runs of the fault"):
        benchcost.runs(signoff_run(tmp_path / "a", fault=False))
    run = signoff_run(tmp_path / "b")
    for folder in (run / "spec" / "convert").iterdir():
        folder.rmdir()
    (run / "spec" / "convert").rmdir()
    with pytest.raises(CostError, match="no convert runs"):
        benchcost.runs(run)
    with pytest.raises(CostError, match="no offset runs"):
        benchcost.runs(tmp_path / "c")


def test_header_ends_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.param vdd=1.8\n.include cells.spice\n.param ic1 = 0.9\n")
    assert benchcost.header(deck) == "* run\n.param vdd=1.8\n.include cells.spice\n"
    deck.write_text("* run\n.param vdd=1.8\n")
    with pytest.raises(CostError, match="no line"):
        benchcost.header(deck)
    with pytest.raises(CostError, match="no signoff deck"):
        benchcost.header(tmp_path / "none.sp")


def test_the_fourth_review_benches_are_kept():
    for bench in benchcost.BENCHES:
        assert benchcost.bench_body(ROOT / benchcost.REVIEW / f"{bench}.sp").strip()


# cost

def test_runs_of_a_signoff_run_from_the_specification():
    found = benchcost.signoff_runs(ROOT / "signoff" / "comparator.limits.toml", ROOT / "signoff" / "comparator.toml")
    assert found["offset"] == {"samples": 270, "nominal": 9, "faults": 9}
    assert found["convert"] == {"samples": 180, "nominal": 0, "faults": 0}
    assert found["slow_ramp"] == {"samples": 0, "nominal": 9, "faults": 9}


def test_a_fault_of_no_row_and_a_garbled_file_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "offset.vos_mv"\n')
    config = tmp_path / "config.toml"
    config.write_text('[[fault]]\nname = "f"\nfails = "spec:b"\n')
    with pytest.raises(CostError, match="which is no spec row"):
        benchcost.signoff_runs(limits, config)
    config.write_text("[[fault]\n")
    with pytest.raises(CostError, match="config.toml"):
        benchcost.signoff_runs(limits, config)


def test_instances_count_each_placement():
    text = """.subckt leaf a b
XM1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 a b b b sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt top a b
x1 a b leaf
x2 b a leaf
XM3 a b a b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
"""
    assert benchcost.flat_instances([text], "top") == 5
    with pytest.raises(CostError, match="no subcircuit"):
        benchcost.flat_instances([text], "none")
    with pytest.raises(CostError, match="neither a kit device"):
        benchcost.flat_instances([text.replace("x2 b a leaf", "x2 b a other")], "top")


def test_the_slice_schematic_holds_its_pair_and_the_bare_pair_drops_the_dummies():
    pair = (ROOT / "cells" / "input_pair" / "input_pair.spice").read_text()
    assert benchcost.flat_instances([pair], "input_pair") == 16
    assert benchcost.flat_instances([benchcost.bare_pair(pair)], "input_pair") == 4
    with pytest.raises(CostError, match="no dummy"):
        benchcost.bare_pair(benchcost.bare_pair(pair))


def test_ratio_and_least_fail_on_nothing():
    assert benchcost.ratio(4.0, 2.0) == 2.0
    assert benchcost.ratio(2.0, 4.0) == 0.5
    assert benchcost.least([3.0, 2.0]) == benchcost.least([2.0, 3.0]) == 2.0
    with pytest.raises(CostError):
        benchcost.ratio(0.0, 1.0)
    with pytest.raises(CostError):
        benchcost.least([])


def test_a_deck_run_gives_its_output_and_cpu_time_and_a_broken_one_fails(tmp_path):
    deck = "* divider\nvdd vdd 0 1.8\nrtop vdd mid 1k\nrbot mid 0 3k\n.control\nop\nprint v(mid)\n.endc\n.end\n"
    output, cpu = benchcost.run_ngspice(deck, tmp_path / "plain", benchcost.pinned_core())
    assert "v(mid) = 1.35" in output and cpu > 0
    with pytest.raises(CostError, match="ngspice reported"):
        benchcost.run_ngspice(deck.replace("op\n", "frobnicate\nop\n"), tmp_path / "broken")


def stubbed_cost(monkeypatch, tmp_path):
    # every deck at 1 s of CPU; the extracted pair is a copy of the schematic's
    extracted = tmp_path / "input_pair.spice"
    extracted.write_text((ROOT / "cells" / "input_pair" / "input_pair.spice").read_text())
    monkeypatch.setattr(benchcost, "EXTRACTED_PAIR", extracted)
    monkeypatch.setattr(benchcost, "cpu_seconds", lambda text, folder, core: 1.0)
    return benchcost.cost(tmp_path / "work", root=ROOT)


def test_cost_prints_the_mean_over_corners(monkeypatch, tmp_path):
    lines = stubbed_cost(monkeypatch, tmp_path)
    for bench in benchcost.BUILT:
        line = next(line for line in lines if line.startswith(f"signoff {bench}: "))
        assert " at 1.00 s: " in line


def test_projection_counts_the_instances_beyond_the_schematic(monkeypatch, tmp_path):
    lines = stubbed_cost(monkeypatch, tmp_path)
    schematic = benchcost.flat_instances([(ROOT / path).read_text() for path in testbench.SLICE_NETLISTS],
                                         "comparator_slice")
    # the 128 kit instances of DR-17's legal arrays with their rings
    projected = next(line for line in lines if line.startswith("projected factor of the extracted slice: "))
    assert f"({128 - schematic} more instances at " in projected
