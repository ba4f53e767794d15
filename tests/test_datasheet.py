import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_missing_model_output_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path), "--to", str(tmp_path)]) == 1
    assert "missing model output" in capsys.readouterr().err


def test_garbled_model_output_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"ranges": {')
    assert datasheet.main(["--run", str(tmp_path), "--to", str(tmp_path)]) == 1
    assert "garbled model output" in capsys.readouterr().err


def test_bench_figures_need_every_figure(tmp_path):
    folder = tmp_path / "spec" / "startup_high" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("time_ns = 25.1\nswing_mv = 914.8\n")
    try:
        datasheet.bench_figures(tmp_path, "startup_high", "tt")
    except datasheet.DatasheetError as error:
        assert "power_mw" in str(error)
    else:
        raise AssertionError("a missing power figure passed")
