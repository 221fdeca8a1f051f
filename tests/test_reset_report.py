import pytest

from measure import reset_report
from measure.cpu_time import CpuError, read_cpu


def write(path, text):
    path.write_text(text)
    return str(path)


def test_counts_add_up(tmp_path, capsys):
    rtl = write(tmp_path / "rtl.log", "samples = 62\nunknown_outputs = 0\n")
    routed = write(tmp_path / "routed.log", "samples = 62\nunknown_outputs = 3\n$finish called\n")
    cpu = write(tmp_path / "cpu.txt", "0.02 0.01\n")
    assert reset_report.main([rtl, routed, cpu]) == 1
    out = capsys.readouterr().out
    assert "rtl_unknown_outputs = 0\n" in out
    assert "routed_unknown_outputs = 3\n" in out
    assert "unknown_outputs = 3\n" in out
    assert "cpu_s = 0.03\n" in out


def test_either_view_fails(tmp_path):
    clean = write(tmp_path / "clean.log", "samples = 62\nunknown_outputs = 0\n")
    bad = write(tmp_path / "bad.log", "samples = 62\nunknown_outputs = 2\n")
    cpu = write(tmp_path / "cpu.txt", "0.02 0.01\n")
    assert reset_report.main([clean, clean, cpu]) == 0
    assert reset_report.main([bad, clean, cpu]) == 1
    assert reset_report.main([clean, bad, cpu]) == 1


def test_unfinished_log_fails():
    with pytest.raises(reset_report.LogError):
        reset_report.read_log(["samples = 10\n"])


def test_garbled_count_fails():
    with pytest.raises(reset_report.LogError):
        reset_report.read_log(["samples = 10\n", "unknown_outputs = x\n"])


def test_missing_log_fails(tmp_path):
    cpu = write(tmp_path / "cpu.txt", "0.02 0.01\n")
    assert reset_report.main([str(tmp_path / "absent.log"), str(tmp_path / "absent.log"), cpu]) == 1


def test_cpu_of_failed_command_fails():
    with pytest.raises(CpuError):
        read_cpu("Command exited with non-zero status 1\n0.50 0.10\n")
    assert read_cpu("1.25 0.50\n") == pytest.approx(1.75)
