"""Run folders: the lock against a second run, the folders that a search may clear, folders that
cannot be written, the tools checked before the first run, and a stop by a signal (cases U11 to
U15 of the design review)."""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from aucell import cli, cr, folders, hand, mismatch, optimise, peer, ser, sizing, spice, sweep

ROOT = Path(__file__).resolve().parents[1]
CURVES = ROOT / "tests" / "cases" / "snm"

# Every command that runs benches into a run folder, with FOLDER for that folder.
RUN_COMMANDS = {
    "size": ["size", "--quiet", "--corners", "tt_room", "--runs", "FOLDER"],
    "sweep_wordline": ["sweep", "wordline", "--corners", "tt_room", "--out", "FOLDER"],
    "sweep_cr": ["sweep", "cr", "--corners", "tt_room", "--out", "FOLDER"],
    "peer": ["peer", "--corners", "tt_room", "--out", "FOLDER"],
    "hand": ["hand", "--corners", "tt_room", "--out", "FOLDER"],
    "ser": ["ser", "--corners", "tt_room", "--ratios", "1,2", "--out", "FOLDER"],
    "mc_study": ["mc", "study", "--samples", "2", "--out", "FOLDER"],
    "mc_hand": ["mc", "hand", "--samples", "2", "--out", "FOLDER"],
}

# The commands that write without a run folder, and plot, whose picture is one file.
WRITE_COMMANDS = {
    "draw": ["draw", "--out", "FOLDER"],
    "netlists": ["netlists", "--out", "FOLDER"],
    "benches": ["benches", "--out", "FOLDER"],
    "plot": ["plot", "butterfly", "--folder", "CURVES", "--out", "FOLDER/butterfly.png"],
    "size_write": ["size", "--quiet", "--corners", "tt_room", "--write", "--out", "FOLDER/sizing.toml"],
}


def command(arguments, folder, curves=None):
    return [str(curves) if entry == "CURVES" else entry.replace("FOLDER", str(folder)) for entry in arguments]


def _failing(*_, **__):
    pytest.fail("a run started")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The sizing in an empty working folder, with the kit, the tools and every run stubbed out."""
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sizing.toml", tmp_path / "design" / "sizing.toml")
    monkeypatch.chdir(tmp_path)
    for module, name in ((cli, "_needs_kit"), (cli, "_needs_signoff"), (optimise, "check_tools"),
                         (cr, "check_signoff"), (spice, "check_kit")):
        monkeypatch.setattr(module, name, lambda *_, **__: None, raising=False)
    monkeypatch.setattr(cr, "areas_um2", lambda *_, **__: {})
    for module, name in ((optimise, "search"), (sweep, "wordline"), (cr, "run"), (peer, "compare"),
                         (ser, "measure"), (hand, "characterise"), (mismatch, "study"), (mismatch, "hand_levels"),
                         (spice, "_execute"), (mismatch, "run_samples")):
        monkeypatch.setattr(module, name, _failing)
    return tmp_path


def tree(folder) -> dict[str, bytes | None]:
    """Every path under a folder, with the bytes of each file."""
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(Path(folder).rglob("*"))}


def curves(tmp_path) -> Path:
    """A folder of butterfly curves that plot butterfly reads, as tests/test_plot.py makes it."""
    run = tmp_path / "curves"
    run.mkdir()
    for pair, source in {"hold": "good", "read": "bench_read", "write": "bench_write"}.items():
        for side in "ab":
            shutil.copy(CURVES / f"{source}_{side}.dat", run / f"{pair}_{side}.dat")
    (run / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    return run


# U11: the lock

@pytest.mark.parametrize("name", RUN_COMMANDS)
def test_a_second_run_into_a_folder_in_use_is_refused_at_once(project, capsys, name):
    folder = project / "build" / "conc"
    (folder / "screen").mkdir(parents=True)
    (folder / "screen" / "run.sp").write_text("* the first run's deck\n")
    with folders.locked(folder, "aucell size --runs build/conc"):
        before = tree(folder)
        assert cli.main(command(RUN_COMMANDS[name], folder)) == 2
        assert tree(folder) == before
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"{folder} is in use by another aucell run (pid {os.getpid()}: aucell size --runs build/conc)" in error


def test_the_lock_is_released_when_a_run_ends_or_fails(project, monkeypatch):
    folder = project / "sw"
    monkeypatch.setattr(sweep, "wordline", lambda corner, levels, record, where: [(0.2, 0)] * len(levels))
    arguments = ["sweep", "wordline", "--corners", "tt_room", "--out", str(folder)]
    assert cli.main(arguments) == 0
    assert not folders.holds_lock(folder) and not (folder / folders.LOCK).exists()

    def failing(corner, levels, record, where):
        assert folders.holds_lock(folder)
        raise spice.SpiceError("made up")

    monkeypatch.setattr(sweep, "wordline", failing)
    assert cli.main(arguments) == 2
    assert not folders.holds_lock(folder) and not (folder / folders.LOCK).exists()


def test_a_lock_file_that_no_process_holds_takes_no_folder(tmp_path):
    (tmp_path / folders.LOCK).write_text("pid 1: aucell size, killed\n")
    with folders.locked(tmp_path, "aucell hand"):
        assert folders.holds_lock(tmp_path)
        assert (tmp_path / folders.LOCK).read_text() == f"pid {os.getpid()}: aucell hand\n"
        with pytest.raises(folders.InUse, match=r"in use by another aucell run \(pid \d+: aucell hand\)"):
            with folders.locked(tmp_path):
                pass
    assert not folders.holds_lock(tmp_path)


# U12: the search clears only the folders it made

def _explore(folder, monkeypatch):
    """The search's screen with its runs replaced by a failure of every candidate."""
    def evaluate(candidates, *_, **__):
        for candidate in candidates:
            candidate.failure = "not run in this test"
        return 0

    monkeypatch.setattr(optimise, "evaluate", evaluate)
    settings = optimise.Search(bounds=optimise.default_bounds(), mc_bounds=optimise.default_mc_bounds(),
                               corners=optimise.pick_corners(["tt_room"]), screen=optimise.pick_corners(["tt_room"]),
                               screened=1, full=1, batch=1, out=folder, base=sizing.default(), starting=({},))
    return optimise.explore(settings)


def test_the_search_removes_only_the_folders_that_it_made(tmp_path, monkeypatch):
    mine = tmp_path / "full_custom" / "notes.txt"
    mine.parent.mkdir()
    mine.write_text("the user's own\n")
    for made in ("screen", "full2", "full7"):
        folders.make(tmp_path / made)
        (tmp_path / made / "stale.sp").write_text("* an earlier run\n")

    _explore(tmp_path, monkeypatch)
    assert mine.read_text() == "the user's own\n"
    assert not (tmp_path / "full2").exists() and not (tmp_path / "full7").exists()
    assert not (tmp_path / "screen" / "stale.sp").exists()
    assert folders.made(tmp_path / "screen") and folders.made(tmp_path / "views")


def test_a_folder_of_the_users_under_a_name_that_the_search_writes_stops_it(tmp_path, monkeypatch):
    mine = tmp_path / "views" / "notes.txt"
    mine.parent.mkdir()
    mine.write_text("the user's own\n")
    folders.make(tmp_path / "screen")
    before = tree(tmp_path)
    with pytest.raises(folders.FolderError, match=f"{tmp_path / 'views'} holds files that aucell did not put there"):
        _explore(tmp_path, monkeypatch)
    assert tree(tmp_path) == before


# U13: folders that cannot be written

@pytest.mark.parametrize("name", [*WRITE_COMMANDS, *RUN_COMMANDS])
def test_an_output_path_under_a_file_is_refused_in_one_line(project, capsys, name):
    blocker = project / "my.toml"
    blocker.write_text("wn = 0.42\n")
    arguments = WRITE_COMMANDS[name] if name in WRITE_COMMANDS else RUN_COMMANDS[name]
    folder = blocker if name in ("draw", "netlists", "benches") else blocker / "run"
    given = curves(project)
    before = tree(project)
    assert cli.main(command(arguments, folder, given)) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "Traceback" not in error
    assert str(blocker) in error and ("a file, not a folder" in error or "Not a directory" in error)
    assert tree(project) == before


@pytest.fixture
def unwritable(tmp_path):
    """A folder that cannot be written: chmod for a user, the immutable flag for root."""
    folder = tmp_path / "locked"
    folder.mkdir()
    if os.geteuid() != 0:
        folder.chmod(0o555)
        yield folder
        folder.chmod(0o755)
        return
    if shutil.which("chattr") is None or subprocess.run(["chattr", "+i", str(folder)], capture_output=True).returncode:
        pytest.skip("root cannot make a folder unwritable here without chattr +i")
    try:
        yield folder
    finally:
        subprocess.run(["chattr", "-i", str(folder)], check=True)


@pytest.mark.parametrize("name", ["draw", "netlists", "plot", "size_write", "size", "sweep_wordline", "hand", "peer"])
def test_an_output_folder_that_cannot_be_written_is_refused_in_one_line(project, unwritable, capsys, name):
    arguments = WRITE_COMMANDS[name] if name in WRITE_COMMANDS else RUN_COMMANDS[name]
    given = curves(project)
    assert cli.main(command(arguments, unwritable, given)) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "Traceback" not in error
    assert str(unwritable) in error
    assert not any(unwritable.iterdir())


# U14: every tool before the first run

@pytest.fixture
def tools_without_signoff(tmp_path, monkeypatch):
    """A PATH with ngspice and stdbuf, which are never run here, and no signoff, and a kit root
    that holds the model library."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in ("ngspice", "stdbuf"):
        (bin_folder / tool).write_text("#!/bin/sh\nexit 1\n")
        (bin_folder / tool).chmod(0o755)
    (tmp_path / "kit" / spice.KIT_LIBRARY).parent.mkdir(parents=True)
    (tmp_path / "kit" / spice.KIT_LIBRARY).touch()
    monkeypatch.setenv("PATH", str(bin_folder))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "design", tmp_path / "design")
    for module, name in ((optimise, "search"), (mismatch, "study"), (mismatch, "run_samples"), (spice, "_execute")):
        monkeypatch.setattr(module, name, _failing)
    return tmp_path


@pytest.mark.parametrize("arguments, message", [
    (["size", "--quiet", "--corners", "tt_room"], optimise.SIGNOFF_MISSING),
    (["mc", "study", "--samples", "2"], "signoff is not on PATH, and the study runs its samples through signoff sim"),
], ids=["size", "mc_study"])
def test_a_missing_signoff_is_named_before_the_first_run(tools_without_signoff, capsys, arguments, message):
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err == f"aucell {arguments[0]}: {message}\n"
    assert not (tools_without_signoff / "build").exists()


@pytest.mark.parametrize("arguments", [["size", "--quiet"], ["peer"], ["ser"], ["mc", "hand"]],
                         ids=["size", "peer", "ser", "mc_hand"])
def test_a_missing_ngspice_is_named_before_the_first_run(tools_without_signoff, capsys, arguments):
    (tools_without_signoff / "bin" / "ngspice").unlink()
    assert cli.main([*arguments, "--corners" if arguments[0] != "mc" else "--corner", "tt_room"]) == 2
    assert capsys.readouterr().err == f"aucell {arguments[0]}: ngspice is not on PATH\n"
    assert not (tools_without_signoff / "build").exists()


# U15: a signal stops the run

def _ngspice_under(pid: int) -> list[int]:
    found = []
    for child in spice.descendants(pid):
        try:
            if Path(f"/proc/{child}/comm").read_text().strip() == "ngspice":
                found.append(child)
        except OSError:
            pass
    return found


def _running(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state not in ("Z", "X")


def _ngspice_in(folder: Path) -> list[int]:
    """ngspice processes anywhere whose working folder lies in folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                if (entry / "comm").read_text().strip() == "ngspice" and \
                        Path(os.readlink(entry / "cwd")).is_relative_to(folder.resolve()) and _running(int(entry.name)):
                    found.append(int(entry.name))
            except OSError:
                pass
    return found


def _stopped_by(number, arguments, folder, tmp_path, timeout_s=120.0):
    """Start aucell, wait until it runs ngspice, send it a signal as kill would (to the Python
    process only), and return its exit status, its standard error, the ngspice processes seen and
    whether the run folder was locked as they ran."""
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.skip("ngspice and the kit are needed")
    # The runs stop in the screen, long before signoff would be called, so a stand-in will do.
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text("#!/bin/sh\nexit 2\n")
    (bin_folder / "signoff").chmod(0o755)
    environment = os.environ | {"PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}"}
    process = subprocess.Popen([sys.executable, "-m", "aucell.cli", *arguments], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    seen = []
    try:
        deadline = time.monotonic() + timeout_s
        while not seen and process.poll() is None and time.monotonic() < deadline:
            time.sleep(0.05)
            seen = _ngspice_under(process.pid)
        assert seen, f"aucell started no ngspice: {process.poll()}"
        held = folders.holds_lock(folder)
        process.send_signal(number)
        _, error = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
    return process.returncode, error, seen, held


def test_ctrl_c_stops_a_search_in_one_line_and_leaves_its_files(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "sizing.toml"
    shutil.copy(ROOT / "design" / "sizing.toml", out)
    text = out.read_text()
    arguments = ["size", "--quiet", "--write", "--corners", "tt_room", "--screen", "tt_room", "--screened", "1",
                 "--full", "1", "--batch", "1", "--mc-samples", "2", "--workers", "1", "--runs", str(runs),
                 "--out", str(out)]
    status, error, seen, held = _stopped_by(signal.SIGINT, arguments, runs, tmp_path)
    assert status == 130
    assert error == f"aucell size: interrupted by SIGINT; the runs it started are stopped, and {out} is left as it is\n"
    assert not any(_running(pid) for pid in seen)
    assert not _ngspice_in(tmp_path)
    assert held and not folders.holds_lock(runs) and not (runs / folders.LOCK).exists()
    assert out.read_text() == text
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".sizing")] == []


def test_sigterm_stops_a_sweep_and_releases_its_folder(tmp_path):
    folder = tmp_path / "sweep"
    arguments = ["sweep", "wordline", "--corners", "tt_room", "--workers", "1", "--out", str(folder)]
    status, error, seen, held = _stopped_by(signal.SIGTERM, arguments, folder, tmp_path)
    assert status == 128 + signal.SIGTERM
    assert error == "aucell sweep: interrupted by SIGTERM; the runs it started are stopped\n"
    assert not any(_running(pid) for pid in seen)
    assert not _ngspice_in(tmp_path)
    assert held and not folders.holds_lock(folder) and not (folder / folders.LOCK).exists()
