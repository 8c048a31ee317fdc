from pathlib import Path

import pytest

from kotta_sizer import spice
from kotta_sizer.spice import Deck, SpiceError

DIVIDER = "vdd vdd 0 1.8\nrtop vdd mid 1k\nrbot mid 0 {bottom}\n{circuit}.control\nop\n{control}print v(mid)\n.endc"


def divider(name, bottom="3k", circuit="", control="", **options):
    body = DIVIDER.format(bottom=bottom, circuit=circuit, control=control)
    return Deck(name=name, title=f"divider {name}", section="tt", body=body, values=("v(mid)",), **options)


# kit sections

@pytest.mark.parametrize("section", ["tt_mm", "tt", "ss", "ff"])
def test_section_holds_params_and_absolute_includes(section):
    lines = spice.section_lines("sky130A", section)
    assert all(line.lower().startswith((".param ", ".include ")) for line in lines)
    assert not any(line.lower().startswith(".lib") for line in lines)

    included = [Path(line.split()[1]) for line in lines if line.lower().startswith(".include ")]
    assert included
    for path in included:
        assert path.is_absolute()
        assert path.is_file()


def test_missing_section_is_named():
    with pytest.raises(SpiceError, match="no section 'zz'"):
        spice.section_lines("sky130A", "zz")


def test_unknown_kit():
    with pytest.raises(SpiceError, match="nokit"):
        spice.section_lines("nokit", "tt")


# output parsing

@pytest.mark.parametrize("text", [
    "v(other) = 1.0",
    "v(mid) = 0.5x",
    "v(mid) = abc",
    "v(mid) = nan",
    "v(mid) = inf",
    "v(mid) = 1.35\nError: no such vector v(nonode)",
])
def test_parse_failures_name_the_deck(text, tmp_path):
    with pytest.raises(SpiceError, match="deck halfway"):
        spice.parse(divider("halfway"), text, tmp_path / "deck.out")


def test_parse_reads_a_value(tmp_path):
    text = "No. of Data Rows : 1\nv(mid) = 1.350000e+00\n"
    assert spice.parse(divider("halfway"), text, tmp_path / "deck.out") == {"v(mid)": 1.35}


# rendering

def test_seed_and_temperature_are_rendered():
    lines = spice.render(divider("warm", seed=7, temp=85), "sky130A").splitlines()
    assert ".option seed=7" in lines
    assert ".temp 85" in lines
    plain = spice.render(divider("plain"), "sky130A")
    assert ".option seed" not in plain
    assert ".temp" not in plain


# runs

def test_divider_gives_the_hand_value(tmp_path):
    results = spice.run([divider("divider")], tmp_path / "work", workers=1)
    assert results["divider"]["v(mid)"] == pytest.approx(1.8 * 3 / 4, rel=1e-6)


@pytest.mark.parametrize("name, options", [
    ("badcommand", {"control": "frobnicate 3\n"}),
    ("badvector", {"control": "print v(nonode)\n"}),
    ("badmodel", {"circuit": "m1 mid mid 0 0 no_such_model w=1 l=1\n"}),
])
def test_broken_deck_names_itself(name, options, tmp_path):
    with pytest.raises(SpiceError, match=f"deck {name}"):
        spice.run([divider(name, **options)], tmp_path / "work", workers=1)


def test_non_zero_exit_names_deck_and_exit(tmp_path):
    deck = divider("quitter", control="print v(mid)\nquit 3\n")
    with pytest.raises(SpiceError, match="deck quitter: ngspice exited with 3"):
        spice.run([deck], tmp_path / "work", workers=1)


def test_shared_name_fails_before_any_run(tmp_path):
    work = tmp_path / "work"
    with pytest.raises(SpiceError, match="twin"):
        spice.run([divider("twin"), divider("twin", bottom="1k")], work, workers=1)
    assert not work.exists()


def test_pool_keeps_each_deck_in_its_own_folder(tmp_path):
    work = tmp_path / "work"
    bottoms = {"low": ("1k", 0.9), "middle": ("3k", 1.35), "high": ("4k", 1.44)}
    decks = [divider(name, bottom=bottom) for name, (bottom, _) in bottoms.items()]
    results = spice.run(decks, work, workers=2)

    assert set(results) == set(bottoms)
    for name, (bottom, expected) in bottoms.items():
        folder = work / name
        assert results[name]["v(mid)"] == pytest.approx(expected, rel=1e-6)
        assert f"rbot mid 0 {bottom}" in (folder / "deck.sp").read_text()
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
        assert f"v(mid) = {expected:.6e}" in (folder / "deck.out").read_text()


# a run of another check read instead of run again

def test_a_finished_run_of_the_same_deck_is_read_only_with_reuse(tmp_path):
    first = spice.run([divider("shared")], tmp_path)["shared"]["v(mid)"]
    assert first == pytest.approx(1.35)
    output = tmp_path / "shared" / "deck.out"
    # the stored output altered by hand shows which runs read it
    output.write_text(output.read_text().replace("v(mid) = 1.35", "v(mid) = 1.25"))
    assert spice.run([divider("shared")], tmp_path, reuse=True)["shared"]["v(mid)"] == pytest.approx(1.25)
    assert spice.run([divider("shared")], tmp_path)["shared"]["v(mid)"] == pytest.approx(1.35)


def test_a_changed_deck_or_included_file_runs_again(tmp_path):
    included = tmp_path / "bottom.spice"
    included.write_text(".param bottomr = 3k\n")
    deck = divider("shared", bottom="{bottomr}", circuit=f".include {included}\n")
    spice.run([deck], tmp_path / "work")
    output = tmp_path / "work" / "shared" / "deck.out"
    output.write_text(output.read_text().replace("v(mid) = 1.35", "v(mid) = 1.25"))
    included.write_text(".param bottomr = 1k\n")
    assert spice.run([deck], tmp_path / "work", reuse=True)["shared"]["v(mid)"] == pytest.approx(0.9)
    assert spice.run([divider("shared", bottom="1k")], tmp_path / "work",
                     reuse=True)["shared"]["v(mid)"] == pytest.approx(0.9)


def test_a_failed_run_is_never_read(tmp_path):
    with pytest.raises(SpiceError):
        spice.run([divider("broken", control="frobnicate\n")], tmp_path)
    assert not (tmp_path / "broken" / "deck.done").exists()
    with pytest.raises(SpiceError):
        spice.run([divider("broken", control="frobnicate\n")], tmp_path, reuse=True)


# lines of progress

def half_divider(name, ratio):
    body = f"v1 a 0 1\nr1 a b {1 - ratio:g}k\nr2 b 0 {ratio:g}k\n.control\nop\necho half = $&v(b)\n.endc"
    return spice.Deck(name=name, title=f"* {name}", section="tt", body=body, values=("half",))


def test_progress_names_each_labelled_run(tmp_path, capsys):
    decks = [half_divider(f"d{index}", ratio) for index, ratio in enumerate((0.5, 0.25, 0.75))]
    results = spice.run(decks, tmp_path, workers=2, what="check", labels={"d0": "tt", "d1": "ss_hot", "d2": "ff_cold"})
    assert list(results) == ["d0", "d1", "d2"]
    assert results["d1"]["half"] == pytest.approx(0.25)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "check: 3 ngspice runs, 2 at a time"
    # the runs end in any order, so each corner is named once and the count rises
    assert {line.split(" done")[0] for line in lines[1:]} == {"check: tt", "check: ss_hot", "check: ff_cold"}
    assert [line.split(", ")[-1] for line in lines[1:]] == ["1 of 3", "2 of 3", "3 of 3"]


def test_progress_every_batch_and_at_the_last(tmp_path, capsys):
    decks = [half_divider(f"d{index}", 0.5) for index in range(5)]
    spice.run(decks, tmp_path, workers=2, what="samples", every=2)
    assert capsys.readouterr().out.splitlines() == ["samples: 5 ngspice runs, 2 at a time", "samples: 2 of 5 done",
                                                    "samples: 4 of 5 done", "samples: 5 of 5 done"]


def test_one_run_prints_one_line(tmp_path, capsys):
    spice.run([half_divider("d0", 0.5)], tmp_path, what="one", labels={"d0": "tt"})
    assert capsys.readouterr().out.splitlines() == ["one: 1 ngspice run"]


def test_labels_that_miss_a_deck_or_no_batch_fail(tmp_path):
    decks = [half_divider("d0", 0.5), half_divider("d1", 0.5)]
    with pytest.raises(spice.SpiceError, match="do not name the decks"):
        spice.run(decks, tmp_path, what="x", labels={"d0": "tt"})
    with pytest.raises(spice.SpiceError, match="every 0 runs"):
        spice.run(decks, tmp_path, what="x", every=0)
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run([half_divider("d0", 0.5), half_divider("d0", 0.25)], tmp_path, what="x")
    assert not tmp_path.joinpath("d0").exists()


def test_a_run_that_fails_fails_the_runner(tmp_path):
    broken = spice.Deck(name="broken", title="* broken", section="tt",
                        body=".control\nop\necho half = 0.5\nfrobnicate\n.endc", values=("half",))
    with pytest.raises(spice.SpiceError, match="deck broken"):
        spice.run([half_divider("d0", 0.5), broken], tmp_path, what="x", every=1)
