import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import violations  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

REPORT = """\
Net: net17
  Pin:   _812_/A (sg13g2_buf_1)
    Layer: Metal2
      Partial area ratio:  412.00
      Required ratio:  200.00 (Gate area) (VIOLATED)

Net: sram_dout[3]
  Pin:   _905_/B (sg13g2_nand2_1)
    Layer: Metal3
      Partial area ratio:  250.10
      Required ratio:  200.00 (Gate area) (VIOLATED)
  Pin:   _906_/A (sg13g2_inv_1)
    Layer: Metal3
      Partial area ratio:  250.10
      Required ratio:  200.00 (Gate area) (VIOLATED)

"""


def write(tmp_path, log, report):
    (tmp_path / "route.log").write_text(log)
    if report is not None:
        (tmp_path / "antennas.log").write_text(report)
    return tmp_path / "route.log", tmp_path / "antennas.log"


def test_clean_route_counts_nothing(tmp_path):
    figures = violations.count(*write(tmp_path, ROUTE_LOG.format(nets=0, pins=0), ""))
    assert figures == {"route_drc_violations": 0, "antenna_net_violations": 0, "antenna_pin_violations": 0,
                       "route_violations": 0}


def test_antenna_violations_add_to_the_route_figure(tmp_path):
    figures = violations.count(*write(tmp_path, ROUTE_LOG.format(nets=2, pins=3), REPORT))
    assert figures["antenna_net_violations"] == 2 and figures["antenna_pin_violations"] == 3
    assert figures["route_violations"] == 5


def test_last_check_counts_not_the_repair_passes(tmp_path):
    log = ROUTE_LOG.format(nets=0, pins=0).replace("= 0.", "= 4.")
    figures = violations.count(*write(tmp_path, log, ""))
    assert figures["route_drc_violations"] == 4 and figures["route_violations"] == 4


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing antenna report"):
        violations.count(*write(tmp_path, ROUTE_LOG.format(nets=0, pins=0), None))


@pytest.mark.parametrize("dropped", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_log_without_a_count_fails(tmp_path, dropped):
    log = "\n".join(line for line in ROUTE_LOG.format(nets=0, pins=0).splitlines() if dropped not in line)
    with pytest.raises(ValueError, match="no "):
        violations.count(*write(tmp_path, log, ""))


def test_report_unlike_its_count_fails(tmp_path):
    with pytest.raises(ValueError, match="names 2 nets"):
        violations.count(*write(tmp_path, ROUTE_LOG.format(nets=0, pins=0), REPORT))


def test_script_exits_non_zero_without_the_report(tmp_path):
    log, report = write(tmp_path, ROUTE_LOG.format(nets=0, pins=0), None)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "violations.py"), str(log), str(report)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing antenna report" in done.stderr
