import numpy as np
import pytest

from conftest import CASES
from measure import ce_lead
from measure.ce_lead import BITS, NAMES, collect, main, measure, summary

SUPPLY = 1.08
TIME = np.arange(0, 142e-9, 10e-12)
EDGES = 40e-9 + 20e-9 * np.arange(6)
READ = EDGES[4]


def ramp(start, low, high):
    """low before start, high 100 ps later, linear between."""
    share = np.clip((TIME - start) / 100e-12, 0.0, 1.0)
    return low + (high - low) * share


def clock():
    """Rising edges centred on EDGES, falling 10 ns later."""
    values = np.zeros_like(TIME)
    for edge in EDGES:
        values += ramp(edge - 50e-12, 0.0, SUPPLY) - ramp(edge + 10e-9 - 50e-12, 0.0, SUPPLY)
    return values


def waves(lead=1e-9, delay=1.5e-9, stored=1, case=0, split=0.2, sae=0.8e-9, stuck_bit=None,
          start_at_expected=False):
    high = SUPPLY * stored
    low = SUPPLY - high
    data = {"clk": clock(), "ce": ramp(READ - lead - 50e-12, 0.0, SUPPLY)}
    for bit in range(BITS):
        begin = high if start_at_expected else low
        late = delay[bit] if isinstance(delay, list) else delay
        data[f"q{bit}"] = ramp(READ + late, begin, high)
        if bit == stuck_bit:
            data[f"q{bit}"] = np.full_like(TIME, low)
    data["sae"] = np.where((TIME >= READ + sae) & (TIME < READ + 10e-9), SUPPLY, 0.0)
    sign = 1.0 if stored else -1.0
    for bit in range(BITS):
        data[f"dl{bit}"] = np.full_like(TIME, 0.9 + 0.5 * sign * split)
        data[f"dlb{bit}"] = np.full_like(TIME, 0.9 - 0.5 * sign * split)
    data["case"] = np.full_like(TIME, case)
    data["stored"] = np.full_like(TIME, stored)
    return data


def test_known_answer():
    figures = measure(TIME, waves(lead=1.25e-9, delay=1.5e-9, split=0.21), SUPPLY)
    assert figures["lead_ns"] == pytest.approx(1.25, abs=0.002)
    assert figures["read_errors"] == 0
    assert figures["split_mv"] == pytest.approx(210.0, abs=0.5)
    # 90 ps into the 100 ps ramp reaches the 10% band
    assert figures["t_access_ns"] == pytest.approx(1.59, abs=0.02)
    assert figures["case"] == 0


def test_access_is_the_slowest_bit_whichever_it_is():
    delays = [1.0e-9] * BITS
    delays[0] = 2.0e-9
    assert measure(TIME, waves(delay=delays), SUPPLY)["t_access_ns"] == pytest.approx(2.09, abs=0.02)
    delays.reverse()
    assert measure(TIME, waves(delay=delays), SUPPLY)["t_access_ns"] == pytest.approx(2.09, abs=0.02)


def test_both_data_polarities_and_cases():
    figures = measure(TIME, waves(stored=0, case=1, split=0.18), SUPPLY)
    assert figures["read_errors"] == 0
    assert figures["split_mv"] == pytest.approx(180.0, abs=0.5)
    assert figures["case"] == 1


def test_split_of_the_wrong_sign_is_negative():
    figures = measure(TIME, waves(split=-0.3), SUPPLY)
    assert figures["split_mv"] == pytest.approx(-300.0, abs=0.5)


def test_smallest_split_whichever_bit():
    for bit in (0, BITS - 1):
        data = waves(split=0.25)
        data[f"dl{bit}"] = np.full_like(TIME, 0.95)
        data[f"dlb{bit}"] = np.full_like(TIME, 0.85)
        assert measure(TIME, data, SUPPLY)["split_mv"] == pytest.approx(100.0, abs=0.5)


def test_split_taken_when_sense_enable_rises():
    data = waves(split=0.25, sae=0.8e-9)
    late = TIME >= READ + 1.0e-9
    data["dl3"] = np.where(late, 0.9, data["dl3"])
    data["dlb3"] = np.where(late, 0.9, data["dlb3"])
    assert measure(TIME, data, SUPPLY)["split_mv"] == pytest.approx(250.0, abs=0.5)
    data = waves(split=0.25, sae=1.2e-9)
    data["dl3"] = np.where(late, 0.9, data["dl3"])
    data["dlb3"] = np.where(late, 0.9, data["dlb3"])
    assert measure(TIME, data, SUPPLY)["split_mv"] == pytest.approx(0.0, abs=0.5)


def test_no_sense_enable_reads_no_split():
    figures = measure(TIME, waves(sae=30e-9), SUPPLY)
    assert figures["split_mv"] == 0.0


def test_stuck_bit_counts_and_reads_twenty():
    figures = measure(TIME, waves(stuck_bit=5), SUPPLY)
    assert figures["read_errors"] == 1
    assert figures["t_access_ns"] == pytest.approx(20.0)


def test_read_that_proves_nothing_is_wrong():
    figures = measure(TIME, waves(start_at_expected=True), SUPPLY)
    assert figures["read_errors"] == BITS


def test_late_or_missing_bit_is_wrong():
    # within the band only 0.4 ns before the next edge, so the sample ahead of it is wrong
    figures = measure(TIME, waves(delay=19.5e-9), SUPPLY)
    assert figures["read_errors"] == BITS
    assert figures["t_access_ns"] == pytest.approx(19.59, abs=0.02)
    figures = measure(TIME, waves(delay=30e-9), SUPPLY)
    assert figures["read_errors"] == BITS
    assert figures["t_access_ns"] == pytest.approx(20.0)


def test_bench_without_ce_rise_or_edges_fails():
    data = waves()
    data["ce"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        measure(TIME, data, SUPPLY)
    short = TIME < 110e-9
    with pytest.raises(ValueError):
        measure(TIME[short], {name: values[short] for name, values in waves().items()}, SUPPLY)
    data = waves()
    data["case"][100] = 1.0
    with pytest.raises(ValueError):
        measure(TIME, data, SUPPLY)


def test_run_mode_prints_the_figures(tmp_path, monkeypatch, capsys):
    data = waves(lead=0.75e-9)
    columns = []
    for name in NAMES:
        columns += [TIME, data[name]]
    np.savetxt(tmp_path / "ce_lead_waves.txt", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert main(["ce_lead", "run"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "case = 0"
    assert lines[1].startswith("lead_ns = ") and float(lines[1][10:]) == pytest.approx(0.75, abs=0.002)
    assert lines[2] == "read_errors = 0"


def sweep(folder, rows):
    """Run folders as signoff leaves them, from rows of name, case and four figures."""
    log = (CASES / "ce_lead_run.log").read_text()
    for row in rows:
        name, case, lead, errors, split, access = row.split()
        run = folder / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(log)
        (run / "post.log").write_text(f"case = {case}\nlead_ns = {lead}\nread_errors = {errors}\n"
                                      f"split_mv = {split}\nt_access_ns = {access}\n")
    return folder


def known_rows():
    return (CASES / "ce_lead_sweep.txt").read_text().splitlines()


def shortest_of(lines):
    return {line.split()[0]: line.split()[5] for line in lines if "shortest passing lead" in line}


def test_sweep_known_answer(tmp_path):
    lines, worst = summary(collect(sweep(tmp_path, known_rows())))
    # slow case 1 passes at 0.5 but with 120 mV; sf case 0 fails at 1n after passing below it
    assert shortest_of(lines) == {"slow_case_0.0": "0.782", "slow_case_1.0": "1.032",
                                  "sf_case_0.0": "1.515", "sf_case_1.0": "0.515"}
    assert worst == pytest.approx(1.515)
    assert "ce_lead_ns = 1.515" in lines
    assert "worst: sf_case_0.0 after_rdy" in lines


def test_worst_whichever_group_comes_first(tmp_path):
    early = ["a_case_0.0_lead_0.5n 0 0.5 0 200 1.5", "a_case_0.0_lead_1n 0 1.0 0 200 1.5"]
    late = ["b_case_0.0_lead_0.5n 0 0.5 8 0 20", "b_case_0.0_lead_1n 0 1.0 0 200 1.5"]
    _, worst = summary(collect(sweep(tmp_path / "one", early + late)))
    assert worst == pytest.approx(1.0)
    early = ["a_case_0.0_lead_0.5n 0 0.5 8 0 20", "a_case_0.0_lead_1n 0 1.0 0 200 1.5"]
    late = ["b_case_0.0_lead_0.5n 0 0.5 0 200 1.5", "b_case_0.0_lead_1n 0 1.0 0 200 1.5"]
    lines, worst = summary(collect(sweep(tmp_path / "two", early + late)))
    assert worst == pytest.approx(1.0)
    assert "worst: a_case_0.0 after_rdy" in lines


def test_non_monotonic_sweep_takes_the_lead_above_the_last_failure(tmp_path):
    rows = ["s_case_1.0_lead_0.25n 1 0.25 0 180 1.5", "s_case_1.0_lead_0.5n 1 0.5 2 180 1.5",
            "s_case_1.0_lead_0.75n 1 0.75 0 180 1.5", "s_case_1.0_lead_1n 1 1.0 0 180 1.5"]
    _, worst = summary(collect(sweep(tmp_path, rows)))
    assert worst == pytest.approx(0.75)


def test_no_passing_lead_fails(tmp_path):
    rows = ["s_case_0.0_lead_0.5n 0 0.5 0 200 1.5", "s_case_0.0_lead_9n 0 9.0 0 149 1.5",
            "t_case_0.0_lead_9n 0 9.0 0 200 1.5"]
    assert main(["ce_lead", str(sweep(tmp_path, rows))]) == 1


def test_garbled_log_fails(tmp_path):
    folder = sweep(tmp_path, known_rows())
    (folder / "sf_case_1.0_lead_2n" / "post.log").write_text((CASES / "ce_lead_garbled.log").read_text())
    assert main(["ce_lead", str(folder)]) == 1


def test_cut_or_repeated_log_fails(tmp_path):
    folder = sweep(tmp_path, known_rows())
    post = folder / "slow_case_0.0_lead_2n" / "post.log"
    post.write_text((CASES / "ce_lead_cut.log").read_text())
    assert main(["ce_lead", str(folder)]) == 1
    post.write_text(post.read_text() + "split_mv = 250.0\nt_access_ns = 1.9\nsplit_mv = 250.0\n")
    assert main(["ce_lead", str(folder)]) == 1


def test_missing_logs_fail(tmp_path):
    folder = sweep(tmp_path / "post", known_rows())
    (folder / "slow_case_1.0_lead_1n" / "post.log").unlink()
    assert main(["ce_lead", str(folder)]) == 1
    folder = sweep(tmp_path / "run", known_rows())
    (folder / "sf_case_0.0_lead_0.5n" / "run.log").unlink()
    assert main(["ce_lead", str(folder)]) == 1
    assert main(["ce_lead", str(tmp_path / "absent")]) == 1
    (tmp_path / "empty").mkdir()
    assert main(["ce_lead", str(tmp_path / "empty")]) == 1


def test_nan_or_unknown_case_or_name_without_lead_fails(tmp_path):
    folder = sweep(tmp_path / "nan", ["s_case_0.0_lead_1n 0 1.0 0 nan 1.5"])
    assert main(["ce_lead", str(folder)]) == 1
    folder = sweep(tmp_path / "case", ["s_case_0.0_lead_1n 2 1.0 0 200 1.5"])
    assert main(["ce_lead", str(folder)]) == 1
    folder = sweep(tmp_path / "name", ["s_case_0.0 0 1.0 0 200 1.5"])
    assert main(["ce_lead", str(folder)]) == 1


def test_passing_needs_both_no_errors_and_the_split():
    assert ce_lead.passes({"read_errors": 0, "split_mv": 150.0})
    assert not ce_lead.passes({"read_errors": 0, "split_mv": 149.9})
    assert not ce_lead.passes({"read_errors": 1, "split_mv": 300.0})
