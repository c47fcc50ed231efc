import copy
import hashlib
import shutil
import threading
from pathlib import Path

import pytest

from aucell import cli, optimise, sizing, views

LEAST = sizing.default()

# The least cell with the committed driver and with MAS 0.6 um long, both at tt_room.
STARTING = ({}, {"lmas": 0.6})


def settings(out, bounds=None, screened=2, full=1, corners=("tt_room",), scheduler=None, starting=STARTING):
    return optimise.Search(bounds=bounds or optimise.default_bounds(), mc_bounds=optimise.default_mc_bounds(),
                           corners=optimise.pick_corners(corners), screen=optimise.pick_corners(["tt_room"]),
                           screened=screened, full=full, batch=screened, mc_samples=2, workers=2,
                           scheduler=scheduler, out=Path(out), base=LEAST, starting=starting)


def summary(found):
    screened, full = found[0], found[1]
    return [(entry.index, entry.sizing, entry.failure, entry.figures) for entry in screened + full]


class Reruns:
    """The screen's jobs and the signoff sims of one search, kept so that a later search that asks
    for the same run gets a copy of its folder and its figures instead of running it again."""

    def __init__(self):
        self.jobs, self.sims = {}, {}
        self.run_job, self.simulate = optimise.run_job, views.simulate
        self.lock = threading.Lock()
        self.reused = 0

    def job(self, job):
        key = (job.corner.name, job.sizings, job.srrv, job.screened)
        with self.lock:
            earlier = self.jobs.get(key)
        if earlier is None:
            found = self.run_job(job)
            with self.lock:
                self.jobs[key] = (found, Path(job.folder))
            return found
        found, folder = earlier
        shutil.copytree(folder, job.folder, dirs_exist_ok=True)
        self.reused += 1
        return copy.deepcopy(found)

    def sim(self, view, benches, corner_names, out, samples=0, jobs=None, at=None, config=views.CONFIG):
        # A view is known by its schematics, which the sizing fixes as it fixes the layouts.
        digest = hashlib.sha256()
        for schematic in sorted(Path(view, "cells").glob("*.spice")) if view is not None else []:
            digest.update(schematic.name.encode() + schematic.read_bytes())
        keys = [(digest.hexdigest(), samples, at, str(config), bench, corner)
                for bench in benches for corner in corner_names]
        if not all(key in self.sims for key in keys):
            runs = self.simulate(view, benches, corner_names, out, samples, jobs, at, config)
            self.sims.update({key: runs for key in keys})
            return runs
        out = Path(out).resolve()
        for key in keys:
            earlier, bench, corner = self.sims[key], key[-2], key[-1]
            for run in (earlier.folder / bench).iterdir():
                if run.name == corner or run.name.startswith(f"{corner}_sample_"):
                    shutil.copytree(run, out / "spec" / bench / run.name, dirs_exist_ok=True)
        said = [self.sims[key] for key in keys if self.sims[key].status]
        self.reused += 1
        return views.Runs(out / "spec", said[0].status if said else 0, said[0].said if said else "", config)

    def patch(self, patch):
        patch.setattr(optimise, "run_job", self.job)
        patch.setattr(views, "simulate", self.sim)


@pytest.fixture(scope="module")
def reruns():
    return Reruns()


# The search of the default target runs once, and the runs below compare their explore with the
# one inside it. Its runs are kept for the search of a target beyond the committed word line.
@pytest.fixture(scope="module")
def searched(tmp_path_factory, reruns):
    explores = []
    explore = optimise.explore

    def recorded(search, progress=None):
        explores.append(explore(search, progress))
        return explores[-1]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(optimise, "explore", recorded)
        reruns.patch(patch)
        answer = optimise.search(settings(tmp_path_factory.mktemp("first")))
    (explored,) = explores
    return answer, explored


@pytest.fixture(scope="module")
def explored(searched):
    return searched[1]


def test_two_runs_with_the_same_seed_give_the_same_answer(explored, tmp_path):
    again = optimise.explore(settings(tmp_path))
    assert summary(again) == summary(explored)
    assert explored[2] == again[2] > 0


def test_a_dask_cluster_gives_the_answer_of_the_local_workers(explored, reruns, monkeypatch, tmp_path):
    from distributed import LocalCluster

    # The cluster runs the screen's and the full stage's jobs. The extracted column is a local
    # signoff sim on the same views as in the first search, so it is copied from there.
    monkeypatch.setattr(views, "simulate", reruns.sim)
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None,
                      local_directory=str(tmp_path / "dask")) as cluster:
        remote = optimise.explore(settings(tmp_path / "runs", scheduler=cluster.scheduler_address))
    assert summary(remote) == summary(explored)


def test_the_least_cell_with_a_stronger_assist_meets_the_default_target(searched):
    answer, _ = searched
    least_area = optimise.drawn(0, LEAST).area_um2
    assert answer.candidate.area_um2 <= least_area
    assert answer.candidate.meets(optimise.default_bounds())
    assert set(answer.mismatch) == {(row, corner) for row, (_, _, _, corners) in optimise.MC_ROWS.items()
                                    for corner in corners}
    assert answer.candidate.sizing.lmas < LEAST.lmas


@pytest.fixture
def first_mismatch_corners(monkeypatch):
    """The mismatch check at the first corner of each statistical row alone, for the searches
    whose case is decided in the screen or in the second simulation."""
    monkeypatch.setattr(optimise, "MC_CELL_CORNERS", optimise.MC_CELL_CORNERS[:1])
    monkeypatch.setattr(optimise, "MC_COLUMN_CORNERS", optimise.MC_COLUMN_CORNERS[:1])
    monkeypatch.setattr(optimise, "MC_ROWS", {row: (bench, figure, log, names[:1])
                                              for row, (bench, figure, log, names) in optimise.MC_ROWS.items()})


def test_with_the_criterion_off_the_answer_is_the_least_cell(first_mismatch_corners, tmp_path):
    # The cell with CR = 2 is screened first, and at tt_room it alone meets the criterion with
    # the committed driver, so with the criterion it would be the answer.
    bounds = optimise.parse_bounds("cr2_read=off", optimise.default_bounds())
    answer = optimise.search(settings(tmp_path, bounds=bounds, starting=({"wn": 0.84}, {})))
    assert answer.candidate.index == 1
    assert answer.candidate.sizing.cr == 1
    assert answer.candidate.area_um2 == optimise.drawn(0, LEAST).area_um2
    assert answer.candidate.figures["tt_room"]["cr2_read_margin_mv"] < 0
    assert answer.candidate.meets(bounds)


def test_a_target_beyond_the_committed_word_line_gets_a_lower_one_proved_on_its_own_views(first_mismatch_corners,
                                                                                         searched, reruns,
                                                                                         monkeypatch, tmp_path):
    # The committed sizing reads with 388 mV at tt_room, and 420 mV with MAS 0.6 um long. The
    # search draws its own views, and the runs that the default target's search already made on
    # the same candidates and views are copied from it.
    reruns.patch(monkeypatch)
    bounds = optimise.parse_bounds("read_snm=410", optimise.default_bounds())
    answer = optimise.search(settings(tmp_path, bounds=bounds))
    chosen = answer.candidate

    # The screen's first candidate is the committed sizing at tt_room, as evaluate runs it alone.
    committed = answer.screened[0]
    assert committed.sizing == LEAST and committed.failure is None

    assert chosen.sizing.cr > LEAST.cr or chosen.v_wl_mv < committed.v_wl_mv
    proved = answer.proof["tt_room"]["read_snm_mv"]
    assert proved >= 410
    assert proved == pytest.approx(chosen.figures["tt_room"]["read_snm_mv"], abs=5)
    assert proved > committed.figures["tt_room"]["read_snm_mv"] + 25
    assert (tmp_path / f"views/candidate{chosen.index}/proof/spec/butterfly/tt_room/post.log").is_file()


def test_an_unreachable_target_exits_non_zero_with_the_best_figures(tmp_path, monkeypatch, capsys):
    sizing_file = tmp_path / "sizing.toml"
    sizing_file.write_text(sizing.dumps(LEAST))
    text = sizing_file.read_text()
    code = cli.main(["size", "--quiet", "--write", "--target", "hold_snm=1000", "--screened", "1", "--full", "1",
                     "--corners", "tt_room", "--screen", "tt_room", "--runs", str(tmp_path / "runs"),
                     "--base", str(sizing_file), "--out", str(sizing_file)])
    assert code == 1
    error = capsys.readouterr().err
    assert "the target is not reached" in error
    assert any(line.startswith("hold_snm") and "1000" in line for line in error.splitlines())
    assert sizing_file.read_text() == text
