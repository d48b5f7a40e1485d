import re

import pytest

from conftest import CASES, ROOT
from measure import seqbench
from measure.seqbench import BenchError, failed_checks, figures, main, timed_netlist

FIGURE = re.compile(r"^\w+ = ", re.M)


def test_passing_run_reads_as_printed():
    assert figures((CASES / "seqbench_pass.log").read_text()) == {
        "checks": 11090, "failures": 0, "unknown_outputs": 0, "first_stream_end_ns": 1714.0}


def test_planted_fault_run_counts_its_failures():
    text = (CASES / "seqbench_off_done_kept.log").read_text()
    found = figures(text)
    assert (found["checks"], found["failures"], found["unknown_outputs"]) == (10415, 13, 0)
    assert len(failed_checks(text)) == 13
    assert failed_checks(text)[1] == "check failed: short sleep: PWR_EN low for 3 cycles at 4055.0 ns"


def test_failures_and_unknown_outputs_are_not_swapped():
    found = figures((CASES / "seqbench_unknown.log").read_text())
    assert (found["failures"], found["unknown_outputs"]) == (3, 5)


@pytest.mark.parametrize("case", ["garbled", "fraction", "negative", "twice", "stopped"])
def test_bad_output_fails(case):
    with pytest.raises(BenchError):
        figures((CASES / f"seqbench_{case}.log").read_text())


def test_empty_output_fails():
    with pytest.raises(BenchError):
        figures("")


def test_netlist_flops_get_plain_names_and_a_clock_to_q():
    renamed, sdf = timed_netlist((CASES / "seqbench_gates.v").read_text())
    assert "sg13g2_dfrbpq_1 seqbench_flop_0 (" in renamed
    assert "sg13g2_dfrbp_1 seqbench_flop_1  (" in renamed
    assert "_310_" not in renamed and "state[0]" not in renamed
    assert "sg13g2_buf_1 clkbuf_0_clk" in renamed and "sg13g2_dlygate4sd3_1 hold1" in renamed
    assert sdf.count("(CELL ") == 2
    assert sdf.count("(IOPATH (posedge CLK) Q (0.1) (0.1))") == 2
    assert sdf.count("(IOPATH (posedge CLK) Q_N (0.1) (0.1))") == 1
    assert '(CELLTYPE "sg13g2_dfrbp_1") (INSTANCE seqbench_flop_1)' in sdf


def test_latch_netlist_without_flops_or_with_clashing_names_fails():
    with pytest.raises(BenchError):
        timed_netlist((CASES / "seqbench_latch.v").read_text())
    with pytest.raises(BenchError):
        timed_netlist("module gibkeysram_seq(a);\n  input a;\nendmodule\n")
    with pytest.raises(BenchError):
        timed_netlist((CASES / "seqbench_gates.v").read_text().replace("hold1", "seqbench_flop_7"))


def test_rtl_run_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["seqbench", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0\n" in printed and "unknown_outputs = 0\n" in printed
    assert len(FIGURE.findall(printed)) == 4


def test_missing_simulator_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["seqbench", "--out", str(tmp_path / "run")]) == 1
    assert FIGURE.findall(capsys.readouterr().out) == []


def test_failed_compilation_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(seqbench, "RTL", str(CASES / "seqbench_broken.sv"))
    assert main(["seqbench", "--out", str(tmp_path)]) == 1
    assert FIGURE.findall(capsys.readouterr().out) == []


def test_bench_that_prints_nothing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(seqbench, "BENCH", [str(CASES / "seqbench_silent.sv")])
    assert main(["seqbench", "--out", str(tmp_path)]) == 1
    assert FIGURE.findall(capsys.readouterr().out) == []


def test_missing_netlist_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(BenchError):
        seqbench.design_sources(str(tmp_path / "missing.v"), tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError):
        seqbench.design_sources(str(CASES / "seqbench_gates.v"), tmp_path)
