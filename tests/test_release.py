"""`make release`: refused without a passing flow stage, refused while the list
of figures not yet met holds a row; when nothing is listed it tags."""
import shutil
import subprocess

import pytest

from idlekeeper import release, stages, targets


def test_release_needs_the_flow_stage(tmp_path):
    out = tmp_path / "b"
    out.mkdir()
    with pytest.raises(stages.StageError, match="flow: no verdict"):
        release.release(str(out), "1.0.0")


def test_release_is_refused_while_figures_are_listed(flow, build_dir):
    """The real build of this session: its flow passed, the list has rows."""
    assert targets.unmet(targets.measure(build_dir))
    with pytest.raises(stages.StageError, match="figures not yet met"):
        release.release(build_dir, "1.0.0")
    assert stages.read(build_dir, "release") is None


def test_bad_version_is_refused(tmp_path):
    with pytest.raises(ValueError, match="version"):
        release.release(str(tmp_path), "one")


def test_release_tags_when_nothing_is_listed(tmp_path, monkeypatch):
    """The mechanics, in a scratch repository with an empty target list: a
    CHANGELOG entry, a commit, an annotated tag; the same version twice is refused."""
    repo, out = tmp_path / "repo", tmp_path / "out"
    (repo / "lib").mkdir(parents=True)
    (out / "lib").mkdir(parents=True)
    for f in release.LIB_FILES:
        (repo / "lib" / f).write_text(f"{f}\n")
        shutil.copy(repo / "lib" / f, out / "lib" / f)
    (out / "flow").mkdir()
    (out / "flow" / "report.json").write_text("{}\n")
    stages.finish(str(out), "flow", True, None, [str(out / "flow" / "report.json")], {})
    for cmd in (["git", "init", "-q"], ["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty", "-m", "init"]):
        subprocess.run(cmd, cwd=repo, check=True)
    monkeypatch.setenv("GIT_AUTHOR_NAME", "t")
    monkeypatch.setenv("GIT_AUTHOR_EMAIL", "t@t")
    monkeypatch.setenv("GIT_COMMITTER_NAME", "t")
    monkeypatch.setenv("GIT_COMMITTER_EMAIL", "t@t")
    monkeypatch.setattr(targets, "TARGETS", [])
    assert release.release(str(out), "1.2.3", repo=str(repo), measured={}) == "v1.2.3"
    assert "## v1.2.3" in (repo / "CHANGELOG.md").read_text()
    tags = subprocess.run(["git", "tag"], cwd=repo, capture_output=True, text=True).stdout.split()
    assert tags == ["v1.2.3"] and stages.read(str(out), "release")["pass"]
    with pytest.raises(stages.StageError, match="tag v1.2.3 exists"):
        release.release(str(out), "1.2.3", repo=str(repo), measured={})
    (repo / "lib" / release.LIB_FILES[0]).write_text("changed\n")
    with pytest.raises(stages.StageError, match="differs from this build"):
        release.release(str(out), "1.2.4", repo=str(repo), measured={})
