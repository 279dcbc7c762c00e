"""Flow figure tests"""

import pytest

from logic import flow_figures
from logic.flow_figures import CORNERS, DAC_BITS, OUTPUTS, ReportError

HEADER = "kind,corner,start,end,value_ns\n"
SETUP = {"ss_hot": 0.31, "ss_cold": 0.12, "ff_cold": 0.95}
HOLD = {"ss_hot": 0.88, "ss_cold": 0.93, "ff_cold": 0.04}
REQ_FASTEST = {"ss_hot": 0.61, "ss_cold": 0.66, "ff_cold": 0.22}

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
Viol/Layer        met1
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = {last}.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""

DRC_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>sa_ctrl</top-cell>
 <categories><category><name>m1.2</name></category></categories>
 <cells><cell><name>sa_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>m1.2</category><cell>sa_ctrl</cell><values><value>box: (1,1;2,2)</value></values></item>"


def slow_bits(corner):
    """Slowest delay of each DAC bit, the largest on a different bit at each corner."""
    delays = {bit: 2.0 + 0.01 * index for index, bit in enumerate(DAC_BITS)}
    delays[{"ss_hot": "B1N", "ss_cold": "B2", "ff_cold": "B0"}[corner]] = 2.5 + CORNERS.index(corner)
    return delays


def slack_rows(setup=SETUP, hold=HOLD):
    lines = [f"setup,{corner},a/Q,b/D,{setup[corner]}" for corner in setup]
    lines += [f"hold,{corner},c/Q,d/D,{hold[corner]}" for corner in hold]
    return HEADER + "\n".join(lines) + "\n"


def delay_rows(reverse=False):
    lines = []
    for corner in CORNERS:
        for start in ("READY", "PHI1"):
            for end in OUTPUTS:
                slowest = slow_bits(corner).get(end, 2.2) if start == "READY" else 3.0
                fastest = REQ_FASTEST[corner] if (start, end) == ("READY", "REQ") else 1.5
                lines += [f"fastest,{corner},{start},{end},{fastest}", f"slowest,{corner},{start},{end},{slowest}"]
        lines += [f"dec_setup,{corner},DEC,READY,0.4", f"dec_hold,{corner},DEC,READY,-0.1"]
    if reverse:
        lines.reverse()
    return HEADER + "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def rows(tmp_path, slack=None, delays=None):
    found = flow_figures.read_timing(write(tmp_path, "slack.csv", slack or slack_rows()))
    return flow_figures.read_timing(write(tmp_path, "delays.csv", delays or delay_rows()), found)


# slack

def test_worst_slacks_are_the_least_over_the_corners(tmp_path):
    assert flow_figures.worst_slacks(rows(tmp_path)) == (pytest.approx(0.12), pytest.approx(0.04))


def test_worst_slacks_in_the_other_order(tmp_path):
    swapped = slack_rows(setup=dict(reversed(list(SETUP.items()))), hold=dict(reversed(list(HOLD.items()))))
    assert flow_figures.worst_slacks(rows(tmp_path, slack=swapped)) == (pytest.approx(0.12), pytest.approx(0.04))


def test_negative_slack_keeps_its_sign(tmp_path):
    setup = dict(SETUP, ss_cold=-0.45)
    assert flow_figures.worst_slacks(rows(tmp_path, slack=slack_rows(setup=setup)))[0] == pytest.approx(-0.45)


def test_a_missing_corner_fails(tmp_path):
    hold = {corner: value for corner, value in HOLD.items() if corner != "ff_cold"}
    with pytest.raises(ReportError, match="hold row at ff_cold"):
        flow_figures.worst_slacks(rows(tmp_path, slack=slack_rows(hold=hold)))


# delays

@pytest.mark.parametrize("reverse", [False, True])
def test_bridge_figures_take_the_fastest_request_and_slowest_bit(tmp_path, reverse):
    figures = flow_figures.bridge_figures(rows(tmp_path, delays=delay_rows(reverse)))
    for corner in CORNERS:
        assert figures[f"ready_req_fastest_ns_{corner}"] == pytest.approx(REQ_FASTEST[corner])
        assert figures[f"ready_b_slowest_ns_{corner}"] == pytest.approx(2.5 + CORNERS.index(corner))


def test_path_table_has_every_start_and_output(tmp_path):
    table = flow_figures.path_table(rows(tmp_path))
    assert len(table) == 2 * len(OUTPUTS) + 2
    assert table[0][:2] == ("READY", "REQ")
    assert table[0][2][:2] == [pytest.approx(0.61), pytest.approx(2.2)]
    assert table[-1][0] == "DEC" and table[-1][2][0] == pytest.approx(-0.1)


def test_fastest_above_slowest_fails(tmp_path):
    text = delay_rows().replace("fastest,ss_cold,PHI1,DONE,1.5", "fastest,ss_cold,PHI1,DONE,3.5")
    with pytest.raises(ReportError, match="PHI1 to DONE at ss_cold"):
        flow_figures.path_table(rows(tmp_path, delays=text))


def test_a_missing_output_fails(tmp_path):
    text = "\n".join(line for line in delay_rows().splitlines() if ",READY,B0N," not in line) + "\n"
    with pytest.raises(ReportError, match="READY to B0N"):
        flow_figures.bridge_figures(rows(tmp_path, delays=text))


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_a_garbled_value_fails(tmp_path, value):
    with pytest.raises(ReportError):
        rows(tmp_path, slack=slack_rows().replace("0.12", value))


def test_a_wrong_header_fails(tmp_path):
    with pytest.raises(ReportError, match="unexpected columns"):
        rows(tmp_path, slack=slack_rows().replace("value_ns", "slack"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ReportError, match="no timing table"):
        flow_figures.read_timing(tmp_path / "slack.csv")


# violations

def test_route_and_antenna_counts_are_the_last_pass(tmp_path):
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=1, antenna=0))
    assert flow_figures.route_violations(log) == 1
    assert flow_figures.antenna_violations(log) == 0


def test_a_route_log_without_counts_fails(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(ReportError, match="routing violations"):
        flow_figures.route_violations(log)
    with pytest.raises(ReportError, match="antenna violations"):
        flow_figures.antenna_violations(log)


def test_a_missing_route_log_fails(tmp_path):
    with pytest.raises(ReportError, match="no log"):
        flow_figures.route_violations(tmp_path / "5_2_route.log")


@pytest.mark.parametrize("count", [0, 3])
def test_klayout_markers_are_counted(tmp_path, count):
    path = write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(items="\n".join([ITEM] * count)))
    assert flow_figures.klayout_violations(path) == count


def test_a_garbled_drc_database_fails(tmp_path):
    path = write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(items=ITEM)[:-40])
    with pytest.raises(ReportError):
        flow_figures.klayout_violations(path)


def test_a_drc_database_without_items_fails(tmp_path):
    path = write(tmp_path, "6_drc.lyrdb", "<report-database><cells/></report-database>")
    with pytest.raises(ReportError, match="not a KLayout report database"):
        flow_figures.klayout_violations(path)


# whole script

def test_main_prints_the_figures_and_writes_the_table(tmp_path, capsys):
    arguments = ["--slack", str(write(tmp_path, "slack.csv", slack_rows())),
                 "--delays", str(write(tmp_path, "delays.csv", delay_rows())),
                 "--route", str(write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=0, antenna=1))),
                 "--drc", str(write(tmp_path, "6_drc.lyrdb", DRC_DATABASE.format(items=ITEM))),
                 "--table", str(tmp_path / "paths.md")]
    assert flow_figures.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.1200" in printed
    assert "hold_slack_ns = 0.0400" in printed
    assert "violations = 2" in printed
    assert "ready_req_fastest_ns_ff_cold = 0.2200" in printed
    assert "| READY | REQ | 0.610 | 2.200 |" in (tmp_path / "paths.md").read_text()


def test_main_fails_without_the_drc_database(tmp_path, capsys):
    arguments = ["--slack", str(write(tmp_path, "slack.csv", slack_rows())),
                 "--delays", str(write(tmp_path, "delays.csv", delay_rows())),
                 "--route", str(write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=0, antenna=0))),
                 "--drc", str(tmp_path / "6_drc.lyrdb"),
                 "--table", str(tmp_path / "paths.md")]
    assert flow_figures.main(arguments) == 1
    assert "Error:" in capsys.readouterr().out
    assert not (tmp_path / "paths.md").exists()
