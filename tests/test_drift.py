import shutil
from pathlib import Path

import pytest

from measure import drift

CASES = Path(__file__).parent / "cases" / "drift"


def case_logs(folder=CASES):
    return sorted(Path(folder).glob("offset_*.log"))


def values(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(number) for name, number in (line.split(" = ") for line in lines)}


def test_known_answer(capsys):
    assert drift.main(["figures", *map(str, case_logs())]) == 0
    found = values(capsys)
    assert found["code"] == 30
    # (0.475 - 0.050) mV over 85 C
    assert found["drift_uv_per_c"] == pytest.approx(5.0, abs=1e-3)
    assert found["offset_27_mv"] == pytest.approx(0.145, abs=1e-6)
    assert found["offset_0_mv"] == pytest.approx(0.050, abs=1e-6)
    assert found["offset_85_mv"] == pytest.approx(0.475, abs=1e-6)
    assert found["drift_mid_uv_per_c"] == pytest.approx(0.50988, abs=1e-4)
    assert found["cpu_s"] == pytest.approx(132.0, abs=0.01)


def linear_dac(mid_offset, step=0.557e-3):
    return lambda code: mid_offset + step * (code - 32)


@pytest.mark.parametrize("mid_offset, best", [(1.2647e-3, 30), (-1.2647e-3, 34), (-9.0e-3, 48), (0.1e-3, 32)])
def test_search_ends_at_the_best_code(mid_offset, best):
    offset = linear_dac(mid_offset)
    tried = {}
    while (code := drift.next_code(tried)) is not None:
        tried[code] = offset(code)
    assert drift.best_code(tried) == best
    assert best - 1 in tried and best + 1 in tried
    assert len(tried) <= 5


def test_search_at_the_end_of_the_range():
    offset = linear_dac(30e-3)
    tried = {}
    while (code := drift.next_code(tried)) is not None:
        tried[code] = offset(code)
    assert drift.best_code(tried) == 0
    assert 1 in tried


def test_search_is_limited():
    tried = {code: 1e-3 * (-1) ** code for code in range(0, 20, 2)}
    with pytest.raises(drift.RecordError):
        drift.next_code(tried)


@pytest.mark.parametrize("offsets, best", [({29: -0.41e-3, 30: 0.145e-3}, 30), ({29: -0.1e-3, 30: 0.3e-3}, 29),
                                           ({30: 0.145e-3, 29: -0.41e-3}, 30), ({30: 0.3e-3, 29: -0.1e-3}, 29)])
def test_best_code_by_magnitude(offsets, best):
    assert drift.best_code(offsets) == best


def test_unfinished_search_fails(tmp_path):
    shutil.copy(CASES / "offset_32_27.log", tmp_path)
    with pytest.raises(drift.RecordError):
        drift.main(["figures", *map(str, case_logs(tmp_path))])


def test_trimmed_code_without_hot_and_cold_fails(tmp_path):
    for log in case_logs():
        if log.name != "offset_30_0_85.log":
            shutil.copy(log, tmp_path)
    assert drift.main(["best", *map(str, case_logs(tmp_path))]) == 0
    with pytest.raises(drift.RecordError):
        drift.main(["figures", *map(str, case_logs(tmp_path))])


def test_run_at_the_wrong_temperature_fails(tmp_path):
    for log in case_logs():
        shutil.copy(log, tmp_path)
    final = tmp_path / "offset_30_0_85.log"
    final.write_text(final.read_text().replace("TEMP = 85.000000", "TEMP = 27.000000"))
    with pytest.raises(drift.RecordError):
        drift.main(["figures", *map(str, case_logs(tmp_path))])


def test_code_that_moves_nothing_fails(tmp_path):
    for log in case_logs():
        shutil.copy(log, tmp_path)
    stuck = tmp_path / "offset_29_27.log"
    stuck.write_text(stuck.read_text().replace("-0.4100000000e-03", "0.1460000000e-03"))
    with pytest.raises(drift.RecordError):
        drift.main(["figures", *map(str, case_logs(tmp_path))])


def test_check_of_a_failed_run(tmp_path):
    log = tmp_path / "offset_32_27.log"
    log.write_text((CASES / "offset_32_27.log").read_text().replace("Note: Transient op finished successfully",
                                                                     "Error: Transient op failed, timestep too small"))
    with pytest.raises(drift.RecordError):
        drift.main(["check", str(log)])
    assert drift.main(["check", str(CASES / "offset_32_27.log")]) == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(drift.RecordError):
        drift.read_log(tmp_path / "offset_32_27.log")


@pytest.mark.parametrize("text", [
    "code = 32\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\noffset = 1.2x-03\ncpu_s = 1\n",
    "code = 32\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\noffset = nan\ncpu_s = 1\n",
    "code = 32\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncpu_s = 1\n",
    "code = 32\noffset = 1e-3\ncpu_s = 1\n",
    "code = 32\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\noffset = 1e-3\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\noffset = 1e-3\ncpu_s = 1\n",
    "code = 32\nError: Transient op failed, timestep too small\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\noffset = 1e-3\ncpu_s = 1\n",
])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "offset_32_27.log"
    log.write_text(text)
    with pytest.raises(drift.RecordError):
        drift.read_log(log)
