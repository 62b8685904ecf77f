import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import soa_count  # noqa: E402

SCRIPT = pathlib.Path(soa_count.__file__)

BEFORE = "OSDI(debug) n.xboot.xmpass.nsg13_lv_pmos: PSP103VA: Vgs=-58.6 has exceeded Vgs_max=1.6\n"
HEADER = "Note: something\n" + BEFORE + "Initial Transient Solution\n--------------------------\n"
IN_BOOT = "OSDI(debug) n.xboot.xmcascode.nsg13_lv_nmos: PSP103VA: Vds=1.65 has exceeded Vds_max=1.6\n"
IN_CDAC = "OSDI(debug) n.xcdac.xmsample9.nsg13_lv_nmos: PSP103VA: Vgd=-1.7 has exceeded Vgd_max=1.6\n"
IN_BENCH = "OSDI(debug) n.xff_sample.xn6.nsg13_lv_nmos: PSP103VA: Vgd=1.76 has exceeded Vgd_max=1.6\n"
LOOKALIKE = "OSDI(debug) n.xbootstrap2.xm1.nsg13_lv_nmos: PSP103VA: Vgs=1.7 has exceeded Vgs_max=1.6\n"
FIGURES = "forward_bias_mv = 251.2\n"


def test_counts_block_lines_after_operating_point():
    text = HEADER + IN_BOOT * 3 + IN_CDAC + IN_BENCH * 5 + LOOKALIKE + FIGURES
    assert soa_count.count_warnings(text, ["xboot", "xcdac"]) == 4


def test_clean_log_gives_zero():
    assert soa_count.count_warnings(HEADER + IN_BENCH + FIGURES, ["xboot", "xcdac"]) == 0


def test_instance_choice_matters():
    text = HEADER + IN_BOOT + IN_CDAC * 2 + FIGURES
    assert soa_count.count_warnings(text, ["xcdac"]) == 2
    assert soa_count.count_warnings(text, ["xboot"]) == 1


def test_log_without_transient_fails():
    with pytest.raises(soa_count.LogError):
        soa_count.count_warnings("Note: something\n" + IN_BOOT + FIGURES, ["xboot"])


def test_truncated_log_fails():
    with pytest.raises(soa_count.LogError):
        soa_count.count_warnings(HEADER + IN_BOOT, ["xboot"])


def test_empty_figure_fails():
    with pytest.raises(soa_count.LogError):
        soa_count.count_warnings(HEADER + "forward_bias_mv = \n", ["xboot"])


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "xboot", "xcdac"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_script_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text(HEADER + IN_CDAC * 2 + FIGURES)
    done = run(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "soa_warnings = 2"


def test_script_fails_without_log(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "soa_warnings" not in done.stdout


def test_script_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_bytes(b"\x00\xff garbage \x13\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "soa_warnings" not in done.stdout
