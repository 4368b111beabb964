import pytest

from lq import cost


def log(tmp_path, name, cpu, accepted, rejected, iterations, extra=""):
    path = tmp_path / name
    path.write_text(f"""Total iterations = {iterations + 100}
Transient iterations = {iterations}
Transient timepoints = {accepted + rejected + 3}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Total analysis time (seconds) = {cpu + 10}
Transient analysis time = {cpu}
Transient load time = {cpu * 0.8}
{extra}""")
    return path


def test_per_period_figures_and_ratio(tmp_path):
    top = cost.read_log(log(tmp_path, "top.log", 60.0, 8000, 2000, 40000))
    alone = cost.read_log(log(tmp_path, "filter.log", 20.0, 5000, 1000, 18000))
    lines = cost.report(top, alone, 20)
    assert lines[0] == ("lq_top: 3.000 CPU-s a period, 400 accepted and 100 rejected points a period, "
                        "4.00 iterations a point")
    assert lines[1].startswith("lq_filter alone: 1.000 CPU-s a period, 250 accepted and 50 rejected")
    assert lines[2] == "cost_ratio = 3.000"

    # the logs in the other order give the inverse
    assert cost.report(alone, top, 20)[2] == "cost_ratio = 0.333"


def test_log_without_rusage_fails(tmp_path):
    path = tmp_path / "bare.log"
    path.write_text("Transient analysis time = 3.0\n")
    with pytest.raises(cost.CostError, match="lacks accepted timepoints"):
        cost.read_log(path)


def test_stopped_transient_fails(tmp_path):
    path = log(tmp_path, "stopped.log", 5.0, 100, 900, 4000, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(cost.CostError, match="stopped"):
        cost.read_log(path)


def test_garbled_figure_fails(tmp_path):
    path = log(tmp_path, "garbled.log", 5.0, 100, 10, 400).read_text().replace("= 100\n", "= many\n")
    (tmp_path / "g.log").write_text(path)
    with pytest.raises(cost.CostError, match="not a number"):
        cost.read_log(tmp_path / "g.log")


def test_repeated_figure_fails(tmp_path):
    path = log(tmp_path, "twice.log", 5.0, 100, 10, 400, "Accepted timepoints = 7\n")
    with pytest.raises(cost.CostError, match="twice"):
        cost.read_log(path)


def test_main_exits_non_zero_on_a_missing_log(tmp_path, capsys):
    assert cost.main([str(tmp_path / "none.log"), str(tmp_path / "none.log")]) == 1
    assert "error:" in capsys.readouterr().err
