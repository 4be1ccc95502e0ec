import importlib.util
import pathlib

SPEC = importlib.util.spec_from_file_location(
    "wake_post", pathlib.Path(__file__).resolve().parents[1] / "benches" / "wake_post.py")
wake_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake_post)

GARBLED = pathlib.Path(__file__).parent / "cases" / "wrdata_garbled.txt"


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert wake_post.main() == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text(GARBLED.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")
    assert wake_post.main() == 1
