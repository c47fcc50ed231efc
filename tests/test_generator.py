import math

import pytest

from aucell import bench_steps, cli, corners, generator, mismatch, optimise, spice, sweep
from aucell import sizing as sizing_module
from aucell.generator import Row

TT_ROOM = corners.pick(["tt_room"])[0]
FIGURES = {name: 1.0 for name in generator.FIGURES}


def row(corner, need, level):
    return Row(corner, need, FIGURES | {"v_wl_mv": level})


# margins

def test_a_word_line_below_the_need_has_a_positive_margin():
    assert row("tt_room", 1500.0, 1480.0).margin_mv == pytest.approx(20.0)
    assert row("tt_room", 1500.0, 1520.0).margin_mv == pytest.approx(-20.0)


@pytest.mark.parametrize("order", ["least first", "least second"])
def test_the_least_margin_is_picked_in_either_order(order):
    rows = [row("fs_cold", 1605.0, 1564.4), row("tt_room", 1537.6, 1439.2)]
    if order == "least second":
        rows.reverse()
    assert generator.least_margin(rows).corner == "fs_cold"


def test_a_margin_just_below_another_is_the_least():
    rows = [row("tt_room", 1500.0, 1459.9), row("fs_cold", 1500.0, 1460.0)]
    assert generator.least_margin(rows).corner == "fs_cold"


@pytest.mark.parametrize("rows", [[], [row("tt_room", math.nan, 1400.0)]], ids=["none", "not_a_number"])
def test_no_corner_or_a_garbled_margin_fails(rows):
    with pytest.raises(generator.GeneratorError):
        generator.least_margin(rows)


def test_the_report_names_the_least_margin_and_the_samples_beside_the_need():
    rows = [row("tt_room", 1537.6, 1439.2), row("fs_cold", 1605.0, 1564.4)]
    text = generator.report(rows, mismatch.Statistics(40, 1559.9, 6.2))
    assert "least margin 40.6 mV at fs_cold" in text
    assert "40 samples at fs_cold" in text and "mean plus 3 sigma 1578.5 mV, 26.5 mV below the need" in text


# the deck

def test_the_study_draws_mas_at_its_own_length_and_keeps_every_other_size():
    base = sizing_module.default()
    driven = generator.driver(base)
    assert driven.lmas == generator.MAS_LENGTH_UM
    assert {key: value for key, value in driven.as_dict().items() if key != "lmas"} == \
        {key: value for key, value in base.as_dict().items() if key != "lmas"}


def test_the_deck_repeats_every_finger_and_draws_the_pull_up_from_the_rail():
    deck = spice.batch_deck("generator", TT_ROOM, [generator.driver(sizing_module.default())],
                            generator=sizing_module.GENERATOR.as_dict(), pull_up_fingers=2, pull_up_width=0.63,
                            row_cells=generator.ROW_CELLS, **generator.TIMING, select=3e-9)
    lines, inside = [], False
    for line in deck.splitlines():
        inside = (inside or line.startswith(".subckt")) and not line.startswith(".ends")
        if line.startswith("X") and not inside:
            lines.append(line.split())
    design = sizing_module.GENERATOR
    assert sum(fields[0].startswith("XDU") for fields in lines) == design.diode_fingers
    assert sum(fields[0].startswith("XDL") for fields in lines) == design.diode_fingers
    assert sum(fields[0].startswith("XSW") for fields in lines) == design.switch_fingers
    assert [fields[1:5] for fields in lines if fields[0].startswith("XMPU")] == [["wl", "selb", "vwlh", "vdd"]] * 2
    assert sum(fields[-1] == "sram6t_cell" for fields in lines) == generator.ROW_CELLS
    assert not any("m=" in field for fields in lines for field in fields)


def test_a_record_without_a_figure_fails(tmp_path, monkeypatch):
    printed = "aucell candidate=0\naucell candidate=0 " + " ".join(f"{name}=1" for name in generator.FIGURES[1:]) + "\n"

    def execute(deck, folder, name, init=True):
        return 0, printed
    monkeypatch.setattr(spice, "_execute", execute)
    with pytest.raises(generator.GeneratorError, match=r"tt_room: .*idle_ua is missing"):
        generator.run(TT_ROOM, generator.driver(sizing_module.default()), sizing_module.GENERATOR, tmp_path)


def test_a_missing_sizing_fails_in_one_line(tmp_path, capsys):
    assert cli.main(["sweep", "generator", "--sizing", str(tmp_path / "none.toml"), "--out", str(tmp_path / "runs")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "does not exist" in error


# a second simulation at tt_room

@pytest.fixture(scope="module")
def tt_room_row(tmp_path_factory):
    (found,) = generator.table([TT_ROOM], generator.driver(sizing_module.default()), sizing_module.GENERATOR,
                               tmp_path_factory.mktemp("generator"))
    return found


def test_the_driver_on_a_forced_rail_gives_the_studys_word_line(tt_room_row, tmp_path):
    # The same driver with its pull-up source forced to the rail that the study printed.
    study = generator.driver(sizing_module.default())
    models = "\n".join(spice.model_cards(TT_ROOM.process))
    deck = f"""* driver on a forced rail
{models}
.temp {TT_ROOM.temperature}
Vrail rail 0 {tt_room_row.figures["rail_mv"] / 1000}
Vvdd vdd 0 {TT_ROOM.vdd}
Vra ra 0 {TT_ROOM.vdd}
XMPU1 wl 0 rail vdd sky130_fd_pr__pfet_01v8 w=0.63 l={study.lpu}
XMPU2 wl 0 rail vdd sky130_fd_pr__pfet_01v8 w=0.63 l={study.lpu}
XMPD wl 0 0 0 sky130_fd_pr__nfet_01v8 w={study.wpd} l={study.lpd}
XMAS wl ra 0 0 sky130_fd_pr__nfet_01v8 w={study.wmas} l={study.lmas}
.control
op
let level = 1000 * v(wl)
echo "aucell candidate=0 level=$&level"
.endc
.end
"""
    output = spice.run(deck, tmp_path)
    ((record,),) = spice.parse(output, "tt_room", 1, ("level",))
    assert record["level"] == pytest.approx(tt_room_row.figures["v_wl_mv"], abs=1.0)


def test_the_cell_reads_at_the_study_level_at_least_as_the_cell_of_cr_2(tt_room_row, tmp_path):
    # The need is the level of equal read SNM, so the forced read there gives the CR = 2 figure,
    # and the generator's lower word line reads better.
    study = generator.driver(sizing_module.default())
    levels = (tt_room_row.need_mv / 1000, tt_room_row.figures["v_wl_mv"] / 1000)
    (at_need, _), (at_level, _) = sweep.wordline(TT_ROOM, levels, study, tmp_path / "levels")
    reference = optimise.reference(study)
    ((target_mv, _),) = bench_steps.full_word_line(TT_ROOM, [reference.cr], [reference], tmp_path / "cr2")
    assert 1000 * at_need == pytest.approx(target_mv, abs=1.0)
    assert tt_room_row.margin_mv > 0
    assert 1000 * at_level > target_mv + 10
