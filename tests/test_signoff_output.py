from pathlib import Path

import pytest

from amrel.signoff_output import exit_failure, read_lines, read_post, read_printed

CASES = Path(__file__).resolve().parent / "cases"
NOISE = (CASES / "bleed_sweep_noise_met.txt").read_text()
PINNED = {"b": 0.1, "temp": 27, "vdd": 2.5}


def test_ranges_are_skipped_only_when_asked_for():
    accepted = read_printed(NOISE, "noise", "typical", PINNED, ranges=True)
    assert accepted.failures == []
    assert accepted.figures["nf_dsb_db"] == pytest.approx(15.818)
    assert "lp" not in accepted.figures

    refused = read_printed(NOISE, "noise", "typical", PINNED)
    assert refused.failures[0] == "lp was printed as '1.9953..2.3229', not as a number"
    assert len(refused.failures) == 4
    assert refused.figures["lp"] is None


@pytest.mark.parametrize("value", ["1.9953..nan", "1.9953..2.1..2.3", "..2.3"])
def test_a_broken_range_fails_either_way(value):
    text = NOISE.replace("lp=1.9953..2.3229", f"lp={value}")
    printed = read_printed(text, "noise", "typical", PINNED, ranges=True)
    assert printed.failures == [f"lp was printed as {value!r}, not as a number"]


@pytest.mark.parametrize(("pinned", "failure"), [
    ({"b": 0.15, "temp": 27, "vdd": 2.5}, "the run was at b=0.1, not 0.15"),
    ({"b": 0.1, "temp": 125, "vdd": 2.5}, "the run was at temp=27.0, not 125"),
    ({"b": 0.1, "temp": 27, "vdd": 2.5, "lo": 7}, "the run was at lo=the row default, not 7"),
])
def test_a_run_off_its_pinned_point_fails(pinned, failure):
    assert read_printed(NOISE, "noise", "typical", pinned, ranges=True).failures == [failure]


def test_another_bench_or_corner_is_no_result():
    for bench, corner in (("conv", "typical"), ("noise", "slow")):
        failures = read_printed(NOISE, bench, corner, PINNED, ranges=True).failures
        assert failures[-1] == "signoff printed no result for the run"


def test_exit_status_is_explained_only_by_a_row_not_met_or_a_broken_run():
    missed = read_printed(NOISE, "noise", "typical", PINNED, ranges=True)
    met = read_printed(NOISE.replace("missed on the schematic", "met on the schematic"), "noise", "typical",
                       PINNED, ranges=True)
    silent = read_printed("", "noise", "typical", PINNED)

    assert exit_failure(1, missed) is None
    assert exit_failure(1, met) == "signoff sim exited with 1"
    assert exit_failure(0, met) is None
    assert exit_failure(1, silent) is None
    assert exit_failure(2, missed) == "signoff sim exited with 2"
    assert exit_failure(-9, met) == "signoff sim exited with -9"


def test_a_mismatch_summary_is_no_result_of_a_single_run():
    text = NOISE.replace("noise typical b=0.1 temp=27.0 vdd=2.5:", "noise typical b=0.1 temp=27.0 vdd=2.5 mismatch:")
    failures = read_printed(text, "noise", "typical", PINNED, ranges=True).failures
    assert failures[0].startswith("signoff printed a line that was not read: 'noise typical b=0.1")
    assert failures[-1] == "signoff printed no result for the run"

    printed, summaries = read_lines(text, lambda match: match["bench"] == "noise")
    assert printed.failures == []
    assert [match["mismatch"] for match in summaries] == [" mismatch"]
    assert printed.verdicts["noise_figure"][0] == "missed on the schematic"


# POST LOGS

def test_post_log_figures_and_column_names(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("vce_max_v = 1.52\nvce_max_at: vce_q3\n\nimage_rejection_db = 31.5\n")
    assert read_post(path) == ({"vce_max_v": 1.52, "image_rejection_db": 31.5}, [])


@pytest.mark.parametrize(("text", "failure"), [
    ("gain_db = 1.2.3\n", "post.log line 1 gives gain_db as '1.2.3', not as a number"),
    ("gain_db = inf\n", "post.log line 1 gives gain_db as 'inf', not as a number"),
    ("gain_db = 1\ngain_db = 1\n", "post.log line 2 gives gain_db a second time"),
    ("gain_db =\n", "post.log line 1 was not read: 'gain_db ='"),
    ("KeyError: 'vif'\n", "post.log line 1 was not read: \"KeyError: 'vif'\""),
    ("error: vif\n", "post.log line 1 was not read: 'error: vif'"),
    ("amrel.measure iq_lo: error: iq_lo.dat: the file is empty\n",
     "the post step failed: iq_lo.dat: the file is empty"),
])
def test_post_log_that_cannot_be_read_fails(tmp_path, text, failure):
    path = tmp_path / "post.log"
    path.write_text(text)
    assert read_post(path)[1] == [failure]


def test_missing_post_log_fails(tmp_path):
    assert read_post(tmp_path / "post.log") == ({}, ["cannot read post.log: No such file or directory"])
