from barley.crossings import figures, table


def test_figures_are_read_from_the_bench_output(tmp_path):
    (tmp_path / "command.log").write_text("trim: residue path\nbest_code = 21\nbest_error_pct = 0.234\nnot = a figure here\n")
    assert figures(tmp_path) == {"best_code": "21", "best_error_pct": "0.234"}


def test_a_corner_without_a_run_says_so(tmp_path):
    (tmp_path / "trim" / "spec" / "trim" / "tt").mkdir(parents=True)
    lines = table(tmp_path, "trim", "residue path", [("best_code", "trim code")])
    rows = [line for line in lines if "no figure" in line]
    assert len(rows) == 9


def test_a_bench_without_runs_is_said_not_run(tmp_path):
    lines = table(tmp_path, "topplate", "stage-1 array", [("topplate_max_v", "largest top plate (V)")])
    assert "This bench was not run at the crossings." in lines
    assert not any("no figure" in line for line in lines)
