import importlib.machinery
import importlib.util

import pytest

from conftest import ROOT


def flow_run():
    loader = importlib.machinery.SourceFileLoader("flow_run", str(ROOT / "flow" / "run"))
    spec = importlib.util.spec_from_loader("flow_run", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def reports(tmp_path, listed, logged):
    (tmp_path / "reports").mkdir()
    (tmp_path / "logs").mkdir()
    (tmp_path / "reports" / "5_route_drc.rpt").write_text(
        "".join(f"violation type: Short\n  srcs: net{n}\n" for n in range(listed)))
    (tmp_path / "logs" / "5_2_route.log").write_text(
        "Number of violations = 7.\n" + (f"Number of violations = {logged}.\n" if logged is not None else ""))
    return tmp_path / "reports", tmp_path / "logs"


def test_route_violations_counts_the_report(tmp_path):
    assert flow_run().route_violations(*reports(tmp_path, 2, 2)) == 2


def test_route_violations_refuses_a_report_that_disagrees(tmp_path):
    with pytest.raises(SystemExit):
        flow_run().route_violations(*reports(tmp_path, 0, 3))


def test_route_violations_refuses_a_missing_report(tmp_path):
    report, logs = reports(tmp_path, 0, 0)
    (report / "5_route_drc.rpt").unlink()
    with pytest.raises(SystemExit):
        flow_run().route_violations(report, logs)


def test_slack_rounds_down():
    module = flow_run()
    assert module.slack(-0.00001) == "-0.0001"
    assert module.slack(0.11499) == "0.1149"
    assert module.slack(14.11489) == "14.1148"
