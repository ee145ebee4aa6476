from pathlib import Path

import pytest

from amrel.bleed_sweep import (CONFIG, FRACTIONS, ROOT, RUNS, bench_for, command_for, read_cells, read_run,
                               render)

CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["amrel_core", "amrel_lo_buffer", "amrel_if_buffer", "amrel_bias"]


def read_case(name, returncode, fraction=0.1, bench="conv"):
    return read_run((CASES / name).read_text(), returncode, fraction, bench, CELLS)


def sweep(model_case="bleed_sweep_model_missing.txt", model_returncode=2):
    # every run borrows the figures of the one at b = 0.1, with b rewritten
    results = {}
    for fraction in FRACTIONS:
        runs = {
            "conv": ("bleed_sweep_conv_met.txt", 0),
            "compress": ("bleed_sweep_compress_met.txt", 0),
            "noise": ("bleed_sweep_noise_met.txt", 0),
            "model": (model_case, model_returncode),
            bench_for("bleed", fraction): (
                "bleed_sweep_bleed_off_met.txt" if fraction == 0 else "bleed_sweep_bleed_met.txt", 0),
        }
        for bench, (name, returncode) in runs.items():
            text = (CASES / name).read_text()
            text = text.replace(" b=0.1 ", f" b={fraction:g} ")
            results[(fraction, bench)] = read_run(text, returncode, fraction, bench, CELLS)
    return results


# PRINTED RUNS

def test_met_run_has_its_figures_and_no_failure():
    run = read_case("bleed_sweep_conv_met.txt", 0)
    assert run.failures == []
    assert run.figures["gain_db"] == pytest.approx(10.178)
    assert run.netlists.startswith("Schematic of amrel_lo_buffer")


def test_missing_figure_fails():
    run = read_case("bleed_sweep_conv_no_figure.txt", 1)
    assert "printed no gain_db" in run.failures
    assert "row gain not measured: the bench printed no gain_db" in run.failures


def test_crashed_run_fails():
    run = read_case("bleed_sweep_noise_crashed.txt", 1, bench="noise")
    assert run.figures == {}
    assert len(run.failures) == 1
    assert run.failures[0].startswith("the run failed: ngspice stopped: doAnalyses")


def test_garbled_lines_fail():
    failures = " | ".join(read_case("bleed_sweep_compress_garbled.txt", 0, bench="compress").failures)
    assert "gain_large_db was printed as 'nan'" in failures
    assert "not read: 'Segmentation fault (core dumped)'" in failures


def test_ranges_of_repeated_measures_are_read_and_a_broken_range_fails():
    text = (CASES / "bleed_sweep_noise_met.txt").read_text()
    run = read_run(text, 0, 0.1, "noise", CELLS)
    assert run.failures == []
    assert run.figures["nf_dsb_db"] == pytest.approx(15.818)
    assert "lp" not in run.figures
    broken = read_run(text.replace("lp=1.9953..2.3229", "lp=1.9953..nan"), 0, 0.1, "noise", CELLS)
    assert broken.failures == ["lp was printed as '1.9953..nan', not as a number"]


def test_missing_model_bench_fails_with_the_reason():
    failures = read_case("bleed_sweep_model_missing.txt", 2, bench="model").failures
    assert failures[0] == ("signoff stopped: there is no bench model; there are: conv, compress, spread, iso, "
                           "bias, stability, startup, noise, bleed, bleed_off")
    assert "signoff sim exited with 2" in failures


def test_shortened_line_with_every_needed_figure_is_read():
    run = read_case("bleed_sweep_model_truncated.txt", 1, bench="model")
    assert run.failures == []
    assert run.figures["iip3_dbm"] == pytest.approx(2.2889)
    assert run.missed == ["model_agreement", "model_agreement_hot"]


def test_shortened_line_without_a_needed_figure_fails():
    text = (CASES / "bleed_sweep_model_truncated.txt").read_text().replace("iip3_dbm=2.2889, ", "")
    failures = read_run(text, 1, 0.1, "model", CELLS).failures
    assert "signoff left 10 figures out of its line, so they were not read" in failures
    assert "printed no iip3_dbm" in failures


def test_exit_status_without_a_reason_fails():
    assert read_case("bleed_sweep_conv_met.txt", 1).failures == ["signoff sim exited with 1"]
    assert read_case("bleed_sweep_conv_met.txt", -9).failures == ["signoff sim exited with -9"]


def test_run_at_another_b_fails():
    assert read_case("bleed_sweep_conv_wrong_b.txt", 0).failures == ["the run was at b=0.25, not 0.1"]
    assert read_case("bleed_sweep_conv_met.txt", 0, fraction=0.15).failures == ["the run was at b=0.1, not 0.15"]


def test_core_from_its_schematic_fails():
    failures = read_case("bleed_sweep_conv_schematic_core.txt", 0).failures
    assert failures == ["amrel_core ran from its schematic, not its extracted layout"]


def test_bleed_off_reads_the_fractions_without_a_set_fraction():
    run = read_case("bleed_sweep_bleed_off_met.txt", 0, fraction=0, bench="bleed_off")
    assert run.failures == []
    assert run.figures["bleed_fraction_p"] == pytest.approx(4.45e-10)


# COMMANDS

def test_each_run_has_its_own_folder_and_pinned_point():
    commands = [command_for(fraction, bench_for("bleed", fraction), CONFIG, RUNS) for fraction in FRACTIONS]
    folders = [command[command.index("--out") + 1] for command in commands]
    assert len(set(folders)) == len(FRACTIONS)
    assert folders[0] == "build/bleed_sweep/b0.00/bleed_off"
    assert commands[2][commands[2].index("--at") + 1] == "b=0.1"
    assert {"temp=27", "vdd=2.5"} <= set(commands[2])
    assert commands[2][commands[2].index("--samples") + 1] == "0"


def test_sweep_configuration_reaches_the_signoff_cells():
    assert read_cells(CONFIG, ROOT) == CELLS


# DOCUMENT

def test_document_gives_every_figure_and_each_failure_with_its_reason():
    text = render(sweep(), CELLS, 600.0, ", from commit abc1234")
    assert text.startswith("This file is generated by `make bleed-sweep` with amrel/bleed_sweep.py")
    assert "the extracted layout of amrel_core, with the schematic netlists of amrel_lo_buffer" in text
    row = next(line for line in text.splitlines() if line.startswith("| 0.10 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["10.18", "9.79", "0.39"]
    assert cells[4] == "15.82 (row noise_figure missed)"
    assert cells[5].startswith("failed: signoff stopped: there is no bench model;")
    assert cells[6:] == ["0.1001", "0.10"]
    zero = next(line for line in text.splitlines() if line.startswith("| 0.00 |"))
    assert zero.endswith("| 8.9e-10 | no set fraction |")
    assert "6 of the 30 runs failed" in text
    assert "- model at b = 0.25" in text


def test_document_names_one_source_whatever_the_order_of_the_cells():
    results = sweep()
    results[(0.1, "conv")].netlists = "Schematic of amrel_if_buffer, amrel_bias, amrel_lo_buffer"
    text = render(results, CELLS, 600.0, "")
    assert ("Every figure comes from the extracted layout of amrel_core, with the schematic netlists of "
            "amrel_lo_buffer, amrel_if_buffer and amrel_bias with the kit's models") in text


def test_document_without_failures_says_so():
    text = render(sweep("bleed_sweep_model_met.txt", 0), CELLS, 600.0, "")
    assert "None of the 30 runs failed." in text
    table = text.split("## Results")[1].split("## Failures")[0]
    assert "failed" not in table
    assert "| 1.50 |" in table
