from pathlib import Path

import pytest

from kinvo.seq import BENCH_SUMMARY, RESET_SUMMARY, BenchError, simulate, summary_count

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_counts_match_the_logs():
    assert summary_count(read("seq_bench.log"), BENCH_SUMMARY) == 0
    assert summary_count(read("seq_bench_fault.log"), BENCH_SUMMARY) == 20
    assert summary_count(read("seq_reset.log"), RESET_SUMMARY) == 0
    assert summary_count(read("seq_reset_unknowns.log"), RESET_SUMMARY) == 6


def test_missing_summary_fails():
    text = "\n".join(line for line in read("seq_bench.log").splitlines() if "logic bench" not in line)
    with pytest.raises(BenchError):
        summary_count(text, BENCH_SUMMARY)
    with pytest.raises(BenchError):
        summary_count("", RESET_SUMMARY)


@pytest.mark.parametrize("summary", [
    "logic bench: two failures in 215 checks",
    "logic bench: -1 failures in 215 checks",
    "logic bench: 0 failures in 0 checks",
    "logic bench: 0 failures in 215 checks\nlogic bench: 0 failures in 215 checks",
    "logic bench: 0 failures",
])
def test_garbled_summary_fails(summary):
    text = read("seq_bench.log").replace("logic bench: 0 failures in 215 checks", summary)
    with pytest.raises(BenchError):
        summary_count(text, BENCH_SUMMARY)


def test_count_must_equal_the_failure_lines():
    text = read("seq_bench_fault.log").replace("20 failures", "19 failures")
    with pytest.raises(BenchError):
        summary_count(text, BENCH_SUMMARY)
    text = read("seq_reset.log").replace("0 unknown outputs", "2 unknown outputs")
    with pytest.raises(BenchError):
        summary_count(text, RESET_SUMMARY)


def test_compile_error_or_missing_source_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module broken; initial begin end endmodul\n")
    with pytest.raises(BenchError):
        simulate("broken", ["broken.sv"], tmp_path, root=tmp_path)
    with pytest.raises(BenchError):
        simulate("absent", ["absent.sv"], tmp_path, root=tmp_path)


def test_fatal_run_fails(tmp_path):
    (tmp_path / "fatal.sv").write_text("module fatal; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(BenchError):
        simulate("fatal", ["fatal.sv"], tmp_path, root=tmp_path)
