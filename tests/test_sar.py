import numpy as np
import pytest

from measure import sar, settling

HIGH = 1.2


def write_record(path, time, **signals):
    columns = []
    for name in sar.SIGNALS:
        value = signals.get(name, HIGH if name == "vddl" else 0.0)
        columns.append(np.broadcast_to(np.asarray(value, dtype=float), time.shape))
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(" ".join(f"{time[k]:.12e} {column[k]:.12e}" for column in columns) + "\n")
    return path


def ideal_sar(offset, step, half_step):
    """Six decisions from 100000 down, each bit cleared when the trial offset is above zero."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if offset + step * (trial - sar.MID_CODE) + half_step <= 0:
            code = trial
    return code


def test_ideal_code_known_answers():
    assert sar.ideal_code(2e-3, 0.5e-3) == 28
    assert sar.ideal_code(-2e-3, 0.5e-3) == 36
    assert sar.ideal_code(2e-3, 0.25e-3) == 24
    assert sar.ideal_code(40e-3, 0.5e-3) == 0
    assert sar.ideal_code(-40e-3, 0.5e-3) == 63


def test_transition_matches_the_loop():
    step, half_step = 0.5e-3, -0.25e-3
    edge = sar.transition(29, step, half_step)
    assert edge == pytest.approx(1.25e-3)
    assert ideal_sar(edge - 10e-6, step, half_step) == 30
    assert ideal_sar(edge + 10e-6, step, half_step) == 29


def test_fine_offsets_straddle_one_move():
    parameters = {"offset_mid": 2.1e-3, "step": 0.58e-3, "half_step": -0.29e-3}
    offsets = sar.fine_offsets(parameters)
    assert len(offsets) == sar.FINE_POINTS
    assert offsets[-1] - offsets[0] == pytest.approx(0.58e-3 * 11 / 12)
    codes = [ideal_sar(offset, parameters["step"], parameters["half_step"]) for offset in offsets]
    assert codes == [29] * 6 + [28] * 6


def test_range_offsets_reach_both_ends():
    points = {name: offset for name, offset, _ in sar.range_offsets(0.58e-3)}
    assert sar.ideal_code(points["range_low_end"], 0.58e-3) == 63
    assert sar.ideal_code(points["range_high_end"], 0.58e-3) == 0
    assert points["range_low_end"] == pytest.approx(-31 * 0.58e-3)
    assert points["below_range"] < points["range_low_end"] < points["minus_16mv"]
    assert points["plus_16mv"] < points["range_high_end"] < points["above_range"]


def test_wave_is_built_forwards():
    wave = sar.Wave(0.0)
    wave.pulse(1e-6, 50e-9, 1.2)
    assert wave.points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 1e-9, 1.2), (1.05e-6, 1.2), (1.05e-6 + 1e-9, 0.0)]
    with pytest.raises(ValueError):
        wave.to(0.5e-6, 1.0)
    assert wave.spice("ven", "en_pin").startswith("ven en_pin 0 pwl(0 0 1e-06 0")


def test_record_edges_codes_and_means(tmp_path):
    time = np.linspace(0.0, 10e-6, 1001)
    sel_cal = np.where((time > 2e-6) & (time < 6e-6), HIGH, 0.0)
    ready = np.where(time > 6e-6, HIGH, 0.0)
    code = np.where(time > 6e-6, 5, 32)
    bits = {f"code{k}": np.where(code >> k & 1, HIGH, 0.0) for k in range(6)}
    out = np.where(time > 7e-6, 1.6502, 1.0)
    path = write_record(tmp_path / "run.txt", time, sel_cal=sel_cal, ready=ready, out=out, **{"in": 1.65}, **bits)

    record = sar.Record(path)
    assert record.edges("sel_cal") == pytest.approx([2e-6], abs=10e-9)
    assert record.edges("sel_cal", rising=False) == pytest.approx([6e-6], abs=10e-9)
    assert record.code_at(4e-6) == 32
    assert record.code_at(8e-6) == 5
    assert record.codes(6.5e-6, 10e-6) == [5]
    assert record.mean("error", 8e-6, 9e-6) == pytest.approx(0.2e-3, abs=1e-9)
    assert record.mean("error", 8e-6, 11e-6) is None
    assert record.always("ready", True, 6.5e-6, 10e-6)
    assert not record.always("ready", True, 5e-6, 10e-6)

    found = sar.calibrations(record)
    assert [(round(c.start * 1e6, 2), round(c.end * 1e6, 2), c.done) for c in found] == [(2.0, 6.0, True)]


def test_abandoned_calibration_is_not_done(tmp_path):
    time = np.linspace(0.0, 10e-6, 1001)
    sel_cal = np.where((time > 2e-6) & (time < 4e-6), HIGH, 0.0)
    path = write_record(tmp_path / "run.txt", time, sel_cal=sel_cal)
    found = sar.calibrations(sar.Record(path))
    assert len(found) == 1 and not found[0].done


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_worst_takes_the_largest_excursion(tmp_path, order):
    time = np.linspace(0.0, 10e-6, 1001)
    first, second = (3e-3, -1e-3) if order == "large first" else (-1e-3, 3e-3)
    error = np.where((time > 2e-6) & (time < 3e-6), first, 0.0) + np.where((time > 6e-6) & (time < 7e-6), second, 0.0)
    path = write_record(tmp_path / "run.txt", time, out=error)
    assert sar.Record(path).worst("error", 0.0, 10e-6) == pytest.approx(3e-3)


def trim_record(tmp_path, residual):
    time = np.linspace(0.0, 10e-6, 1001)
    sel_cal = np.where((time > 1e-6) & (time < 4e-6), HIGH, 0.0)
    ready = np.where(time > 4e-6, HIGH, 0.0)
    bits = {f"code{k}": (HIGH if 28 >> k & 1 else 0.0) for k in range(6)}
    path = write_record(tmp_path / "run.txt", time, sel_cal=sel_cal, ready=ready, out=1.65 + residual,
                        **{"in": 1.65}, **bits)
    record = sar.Record(path)
    return record, sar.calibrations(record)[0]


def test_check_trim_passes_and_fails(tmp_path):
    parameters = {"step": 0.5e-3}
    record, calibration = trim_record(tmp_path, 0.2e-3)
    checks = sar.Checks()
    assert sar.check_trim(checks, "good", record, calibration, 2e-3, parameters, 10e-6) == 28
    sar.check_trim(checks, "sign", record, calibration, -2e-3, parameters, 10e-6)
    sar.check_trim(checks, "late", record, calibration, 2e-3, parameters, 5.5e-6)
    sar.check_trim(checks, "none", record, None, 2e-3, parameters, 10e-6)
    assert checks.failed == ["sign_code", "late_residual", "none_code", "none_residual"]

    record, calibration = trim_record(tmp_path, -1.5e-3)
    checks = sar.Checks()
    sar.check_trim(checks, "offset", record, calibration, 2e-3, parameters, 10e-6)
    assert checks.failed == ["offset_residual"]


def test_checks_split_listed_misses():
    checks = sar.Checks(["moves_plus_8mv"])
    checks.expect("moves_plus_8mv_code", False, "30", "31")
    checks.expect("fine_01_code", False, "28", "27")
    checks.expect("fine_02_code", True, "28", "28")
    assert checks.listed == ["moves_plus_8mv_code"]
    assert checks.unlisted == ["fine_01_code"]
    assert checks.lines[2] == "pass  fine_02_code: expected 28, got 28"
    with pytest.raises(sar.BenchError):
        checks.expect("fine_02_code", True, "28", "28")


def test_garbled_or_missing_record_fails(tmp_path):
    time = np.linspace(0.0, 1e-6, 11)
    path = write_record(tmp_path / "run.txt", time)
    text = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([text[0], text[1], " ".join(text[2].split()[:-2])]) + "\n")
    (tmp_path / "word.txt").write_text("\n".join(text[:5] + [text[5].replace(text[5].split()[3], "abc")]) + "\n")
    for name in ("short.txt", "word.txt", "absent.txt"):
        with pytest.raises(settling.RecordError):
            sar.Record(tmp_path / name)


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert sar.main([]) == 1
    assert "failures" not in capsys.readouterr().out
