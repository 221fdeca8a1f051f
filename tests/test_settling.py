import numpy as np
import pytest

from measure import settling


def exponential_record(tau=200e-9, swing=3.0, start=1e-6, end=5e-6, step=0.1e-9):
    time = np.arange(0.0, end, step)
    value = np.where(time < start, 0.0, swing * (1 - np.exp(-(time - start) / tau)))
    enable = np.where(time < start, 0.0, 1.2)
    return time, value, enable


def write(path, time, *columns):
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(" ".join(f"{time[k]:.12e} {column[k]:.12e}" for column in columns) + "\n")


def test_exponential_known_answer():
    time, value, enable = exponential_record()
    start = settling.rising_edge(time, enable)
    assert start == pytest.approx(1e-6, abs=0.2e-9)
    settle, final = settling.settle_time(time, value, start)
    # tau ln(3 V / 1 mV), plus the 5 ns window's lag of about 2.5 ns
    assert settle == pytest.approx(200e-9 * np.log(3000) + 2.5e-9, rel=0.005)
    assert final == pytest.approx(3.0, abs=1e-6)


def test_tolerance_and_window_scale():
    time, value, enable = exponential_record(tau=100e-9)
    settle_1mv, _ = settling.settle_time(time, value, 1e-6)
    settle_2mv, _ = settling.settle_time(time, value, 1e-6, tolerance=2e-3)
    assert settle_1mv - settle_2mv == pytest.approx(100e-9 * np.log(2), rel=0.01)


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_last_excursion_wins(order):
    time = np.arange(0.0, 6e-6, 0.5e-9)
    value = np.full_like(time, 1.65)
    spans = [(2.0e-6, 2.1e-6, 0.05), (3.0e-6, 3.1e-6, 0.003)]
    if order == "small first":
        spans = [(2.0e-6, 2.1e-6, 0.003), (3.0e-6, 3.1e-6, 0.05)]
    for begin, finish, height in spans:
        value[(time >= begin) & (time < finish)] += height
    settle, _ = settling.settle_time(time, value, 1e-6)
    assert settle == pytest.approx(2.1e-6, abs=6e-9)


def test_enable_rising_not_falling():
    time = np.arange(0.0, 4e-6, 1e-9)
    enable = np.where((time > 0.5e-6) & (time < 1.0e-6), 0.0, 1.2)
    enable[time <= 0.5e-6] = 0.0
    enable[time >= 2.0e-6] = 1.2
    enable[(time > 0.5e-6) & (time < 2.0e-6)] = 0.0
    enable[time < 0.3e-6] = 1.2
    assert settling.rising_edge(time, enable) == pytest.approx(2.0e-6, abs=1e-9)


def test_main_prints_figure(tmp_path, capsys):
    time, value, enable = exponential_record(step=0.5e-9)
    record = tmp_path / "wake.txt"
    write(record, time, value, enable)
    assert settling.main([str(record)]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    name, number = line.split(" = ")
    assert name == "settle_us"
    assert float(number) == pytest.approx(1.6042, abs=0.003)


def test_missing_file_fails(tmp_path):
    with pytest.raises(settling.RecordError):
        settling.read_wrdata(tmp_path / "absent.txt", 2)


def test_garbled_line_fails(tmp_path):
    record = tmp_path / "wake.txt"
    record.write_text("0 0 0 0\n1e-9 0.1 1e-9 0\n2e-9 abc 2e-9 1.2\n3e-9 1 3e-9 1.2\n")
    with pytest.raises(settling.RecordError):
        settling.read_wrdata(record, 2)


def test_short_line_fails(tmp_path):
    record = tmp_path / "wake.txt"
    record.write_text("0 0 0 0\n1e-9 0.1 1e-9\n2e-9 1 2e-9 1.2\n")
    with pytest.raises(settling.RecordError):
        settling.read_wrdata(record, 2)


def test_never_settles_fails():
    time = np.arange(0.0, 3e-6, 1e-9)
    value = 0.01 * np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(settling.RecordError):
        settling.settle_time(time, value + np.where(time > 2.9e-6, 0.1, 0.0), 1e-6, final_span=0.05e-6)


def test_settling_inside_final_span_fails():
    time, value, enable = exponential_record(tau=250e-9, end=3.3e-6)
    with pytest.raises(settling.RecordError):
        settling.settle_time(time, value, 1e-6)
    time, value, enable = exponential_record(tau=250e-9, end=4.5e-6)
    settle, _ = settling.settle_time(time, value, 1e-6)
    assert settle == pytest.approx(250e-9 * np.log(3000) + 2.5e-9, rel=0.01)


def test_enable_without_edge_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(settling.RecordError):
        settling.rising_edge(time, np.full_like(time, 1.2))


def test_after_skips_an_earlier_enable(tmp_path, capsys):
    time, value, enable = exponential_record(step=0.5e-9, start=3e-6, end=7e-6)
    enable[(time > 0.5e-6) & (time < 1.0e-6)] = 1.2
    record = tmp_path / "wake.txt"
    write(record, time, value, enable)
    assert settling.main([str(record), "--after", "2e-6"]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert float(line.split(" = ")[1]) == pytest.approx(1.6042, abs=0.003)
    assert settling.main([str(record)]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert float(line.split(" = ")[1]) == pytest.approx(4.1042, abs=0.003)


def test_short_final_span(tmp_path, capsys):
    time, value, enable = exponential_record(tau=50e-9, end=2.0e-6)
    path = tmp_path / "short.txt"
    write(path, time, value, enable)
    settling.main([str(path), "--final-span", "0.2e-6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(50e-3 * np.log(3000) + 2.5e-3, rel=0.01)
    with pytest.raises(settling.RecordError):
        settling.main([str(path), "--final-span", "0.65e-6"])


def aggressor_record(stop, shift=0.5e-3, tau=50e-9, start=1e-6, end=5e-6, step=0.5e-9):
    """A wake whose level sits shift above final while a 200 MHz drive runs up to stop."""
    time, value, enable = exponential_record(tau=tau, start=start, end=end, step=step)
    running = (time >= start - 0.1e-6) & (time < stop)
    drive = np.where(running & ((time - start) % 5e-9 < 2.5e-9), 1.2, 0.0)
    return time, value + np.where(running, shift, 0.0), enable, drive


@pytest.mark.parametrize("shift", [0.5e-3, -0.2e-3])
def test_aggressor_shift_known_answer(shift):
    time, value, enable, drive = aggressor_record(stop=1.8e-6, shift=shift)
    settle, final = settling.settle_time(time, value, 1e-6)
    assert final == pytest.approx(3.0, abs=1e-6)
    assert settling.aggressor_shift(time, value, drive, 1e-6, settle, final) == pytest.approx(shift, abs=10e-6)


def test_aggressor_must_outlast_settling_by_0u2():
    # settles 0.80 us after enable, so the drive must run to 1.0 us after it
    time, value, enable, drive = aggressor_record(stop=2.1e-6, shift=0.0, tau=100e-9)
    settle, final = settling.settle_time(time, value, 1e-6)
    assert settle == pytest.approx(100e-9 * np.log(3000) + 2.5e-9, rel=0.01)
    settling.aggressor_shift(time, value, drive, 1e-6, settle, final)
    time, value, enable, drive = aggressor_record(stop=1.9e-6, shift=0.0, tau=100e-9)
    with pytest.raises(settling.RecordError):
        settling.aggressor_shift(time, value, drive, 1e-6, settle, final)


def test_aggressor_that_never_switches_fails():
    time, value, enable, drive = aggressor_record(stop=1.8e-6, shift=0.0)
    with pytest.raises(settling.RecordError):
        settling.aggressor_shift(time, value, np.full_like(time, 1.2), 1e-6, 0.5e-6, 3.0)


def test_main_with_aggressor(tmp_path, capsys):
    time, value, enable, drive = aggressor_record(stop=1.8e-6, shift=0.5e-3)
    record = tmp_path / "wake.txt"
    write(record, time, value, enable, drive)
    assert settling.main([str(record), "--aggressor", "--least-record", "3.5e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["aggressor_shift_mv"]) == pytest.approx(0.5, rel=0.02)
    with pytest.raises(settling.RecordError):
        settling.main([str(record)])


def test_short_record_fails(tmp_path):
    time, value, enable = exponential_record(tau=50e-9, end=4.0e-6)
    record = tmp_path / "wake.txt"
    write(record, time, value, enable)
    assert settling.main([str(record), "--least-record", "2.9e-6"]) == 0
    with pytest.raises(settling.RecordError):
        settling.main([str(record), "--least-record", "3.5e-6"])
