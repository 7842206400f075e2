import pytest

from arbmeas import cputime

STAT = "4242 (ngspice) R 1 2 3 4 5 6 7 8 9 10 {utime} {stime} 0 0 20 0 1 0 100 0 0"


def test_ticks_add_user_and_system():
    assert cputime.stat_ticks(STAT.format(utime=700, stime=35)) == 735


def test_ticks_with_parentheses_in_name():
    text = STAT.format(utime=10, stime=2).replace("(ngspice)", "(odd (name) x)")
    assert cputime.stat_ticks(text) == 12


@pytest.mark.parametrize("text", ["", "4242 ngspice R 1 2", "4242 (ngspice) R 1 2 3", STAT.format(utime="x", stime=1)])
def test_garbled_stat_fails(text):
    with pytest.raises(cputime.CpuTimeError):
        cputime.stat_ticks(text)


def test_bench_of_run_folders():
    assert cputime.bench_of("/r/build/signoff/arbringswitch/spec/top/tt_sample_3") == ("top", "tt_sample_3")
    assert cputime.bench_of("/r/build/signoff/arbringswitch/spec/sparam_tx/ss_hot/") == ("sparam_tx", "ss_hot")
    assert cputime.bench_of("/tmp/elsewhere") is None


def test_bench_of_fault_copy():
    folder = "/tmp/x/faults/divider/build/signoff/other/spec/threshold/tt_sample_1"
    assert cputime.bench_of(folder) == ("threshold_copy", "tt_sample_1")


def test_per_bench_sums_in_any_order():
    runs = [("top", "tt", 300.0), ("threshold", "tt_sample_1", 60.0), ("top", "ss_hot", 120.0)]
    for order in (runs, runs[::-1]):
        assert cputime.per_bench(order) == {"threshold": (1, 60.0), "top": (2, 420.0)}


def test_read_log(tmp_path):
    log = tmp_path / "cpu.txt"
    log.write_text("# pid bench run ticks, 100 ticks a second\n1 top tt 30000\n2 top ff_hot 15000\n")
    assert cputime.read_log(log) == [("top", "tt", 300.0), ("top", "ff_hot", 150.0)]


@pytest.mark.parametrize("text", ["", "1 top tt 5\n", "# pid bench run ticks, 100 ticks a second\n1 top tt\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "cpu.txt"
    log.write_text(text)
    with pytest.raises(cputime.CpuTimeError):
        cputime.read_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cputime.read_log(tmp_path / "none.txt")


def test_report_without_runs_fails(tmp_path):
    log = tmp_path / "cpu.txt"
    log.write_text("# pid bench run ticks, 100 ticks a second\n")
    with pytest.raises(cputime.CpuTimeError):
        cputime.report(log)
