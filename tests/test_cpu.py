import pytest

from yelka import cpu


def write(folder, run, text):
    path = folder / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sum_and_longest_in_both_orders(tmp_path):
    write(tmp_path, "dco/tt", "fmin_ghz = 3.0\ncpu_s = 120\n")
    write(tmp_path, "tdc/tt", "cpu_s = 30.5\n")
    total, longest, missing = cpu.summary(cpu.collect(tmp_path))
    assert total == pytest.approx(150.5)
    assert longest == ("dco/tt", 120.0)
    assert missing == []
    total, longest, _ = cpu.summary(list(reversed(cpu.collect(tmp_path))))
    assert longest == ("dco/tt", 120.0)


def test_missing_figure_is_listed(tmp_path):
    write(tmp_path, "dco/tt", "cpu_s = 10\n")
    write(tmp_path, "loop/ss", "Traceback\n")
    _, _, missing = cpu.summary(cpu.collect(tmp_path))
    assert missing == ["loop/ss"]


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "dco/tt", "cpu_s = lots\n")
    with pytest.raises(ValueError):
        cpu.collect(tmp_path)


def test_twice_printed_fails(tmp_path):
    write(tmp_path, "dco/tt", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ValueError):
        cpu.collect(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.collect(tmp_path)
    with pytest.raises(FileNotFoundError):
        cpu.collect(tmp_path / "absent")


def test_children_minutes_adds_user_and_system():
    text = "0m0.003s 0m0.001s\n95m30.000s 4m30.000s\n"
    assert cpu.children_minutes(text) == pytest.approx(100.0)
    assert cpu.children_minutes("0m0s 0m0s\n4m30s 95m30s\n") == pytest.approx(100.0)


def test_children_minutes_reads_the_second_line():
    assert cpu.children_minutes("120m0s 0m0s\n1m0s 0m0s\n") == pytest.approx(1.0)


def test_garbled_times_fail():
    for text in ("", "0m0s 0m0s\n", "0m0s 0m0s\n1m0s\n", "0m0s 0m0s\nlots 0m0s\n"):
        with pytest.raises(ValueError):
            cpu.children_minutes(text)


def test_children_minutes_reads_a_comma_decimal_mark():
    assert cpu.children_minutes("0m0,003s 0m0,001s\n95m30,000s 4m30,000s\n") == pytest.approx(100.0)
