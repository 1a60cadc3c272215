"""The strike summary from bench run folders."""

import json

import pytest

from mosaic_warden.seu import summary


def bench_folder(root, bench, corner, name, data):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(json.dumps(data))


def case(nets, value, status="pass", restore=0.5, live=True, glitch=False):
    return {"kind": "single" if len(nets) == 1 else "pair", "nets": nets, "value": value, "status": status,
            "restore_ns": restore if status == "pass" else None, "live": live, "q_glitch": glitch}


def strikes(figures, cases):
    return {"generated_by": "mosaic-warden strike fk_latch_1", "figures": figures, "cases": cases}


def test_the_summary_has_a_column_per_corner_and_value(tmp_path):
    bench_folder(tmp_path, "seu_fk", "tt", "strikes.json",
                 strikes({"strikes": 2, "failures": 1, "worst_restore_ns": 0.5},
                         [case(["N1"], 0, glitch=True), case(["N1", "N3"], 1, "lost")]))
    bench_folder(tmp_path, "seu_fk", "ss", "strikes.json",
                 strikes({"strikes": 2, "failures": 0, "worst_restore_ns": 0.75},
                         [case(["N1"], 0, restore=0.75, live=False), case(["N1", "N3"], 1, restore=0.25)]))
    bench_folder(tmp_path, "write_fk", "tt", "writes.json",
                 {"generated_by": "mosaic-warden write fk_latch_1",
                  "writes": [{"value": 1, "status": "pass", "delay_ns": 0.39, "nodes_ns": 0.36, "data_sag_v": 0.27}]})
    text = summary.summary(tmp_path, "run R")
    assert "from the strike and write benches of run R" in text
    assert "| `failures` | 0 | 1 |" in text        # corners in name order: ss, tt
    assert "| `worst_restore_ns` | 0.750 | 0.500 |" in text
    assert "| single | N1 | 0.750 (dead) | not run | 0.500 | not run |" in text
    assert "| pair | N1+N3 | not run | 0.250 | not run | lost |" in text
    assert "0 at ss, 1 at tt" in text
    assert "| tt | 1 | pass | 0.390 | 0.360 | 0.270 |" in text


def test_no_results_or_garbled_results_fail(tmp_path):
    with pytest.raises(summary.SummaryError, match="no strike bench results"):
        summary.summary(tmp_path, "run R")
    folder = tmp_path / "seu_fk" / "tt"
    folder.mkdir(parents=True)
    (folder / "strikes.json").write_text("{garbled")
    with pytest.raises(summary.SummaryError, match="strikes.json"):
        summary.summary(tmp_path, "run R")
