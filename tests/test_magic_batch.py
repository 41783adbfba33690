import pytest

from magic_batch import run_script

FAILED = pytest.fail.Exception


def test_uncaught_error_fails(tmp_path):
    with pytest.raises(FAILED, match="stopped before its end"):
        run_script('report {expr {1 + 1}}\nerror "stops the script"', tmp_path)


def test_script_without_marker_fails(tmp_path):
    with pytest.raises(FAILED, match="neither RESULT nor ERROR"):
        run_script("set unreported 1", tmp_path)


def test_caught_error_is_reported(tmp_path):
    outcome = run_script('report {error "wake::pair: example"}', tmp_path)
    assert outcome.raised
    assert outcome.message == "wake::pair: example"


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FAILED, match="PDK_ROOT"):
        run_script("report {}", tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FAILED, match="magic is not on the PATH"):
        run_script("report {}", tmp_path)
