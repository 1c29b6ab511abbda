# ============================================================================
# test_run_processes.py    pool of runs behind decks and model benches
# ============================================================================

import pytest

from tsense.decks import run_processes


def jobs(tmp_path):
    made = []
    for name, status in (("slow", 0), ("failing", 3), ("quick", 0)):
        folder = tmp_path / name
        folder.mkdir()
        pause = "sleep 0.2; " if name == "slow" else ""
        made.append((folder, ["sh", "-c", f"{pause}echo {name} in $(basename $PWD); exit {status}"],
                     "run.log"))
    return made


@pytest.mark.parametrize("limit", [1, 2, 3])
def test_results_in_the_order_given(tmp_path, limit):
    results = run_processes(jobs(tmp_path), limit)
    assert [status for status, _ in results] == [0, 3, 0]
    assert [text.strip() for _, text in results] == ["slow in slow", "failing in failing", "quick in quick"]


def test_log_written_in_each_folder(tmp_path):
    run_processes(jobs(tmp_path), 2)
    assert (tmp_path / "quick" / "run.log").read_text().strip() == "quick in quick"


def test_missing_program_fails(tmp_path):
    with pytest.raises(OSError):
        run_processes([(tmp_path, ["no-such-program-here"], "run.log")], 1)
