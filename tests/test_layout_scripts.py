"""Layout scripts started together, as the fault builds of one signoff run start them.

The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name
and deletes it once loaded. Before layout/draw.py gave each script a folder of its own, two
scripts that loaded the library at once could delete each other's file (10 of 24 runs failed when
eight started together).
"""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"
TOGETHER = 8
ROUNDS = 3


def test_scripts_started_together_all_finish(tmp_path):
    for round_ in range(ROUNDS):
        runs = [subprocess.Popen([KLAYOUT_PYTHON, "layout/control.py", str(tmp_path / f"control_{round_}_{i}.gds")],
                                 cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for i in range(TOGETHER)]
        outputs = [run.communicate()[0] for run in runs]
        failed = [output for run, output in zip(runs, outputs) if run.returncode != 0]
        assert not failed, f"round {round_}: {len(failed)} of {TOGETHER} failed; first:\n{failed[0]}"
        assert all((tmp_path / f"control_{round_}_{i}.gds").stat().st_size > 0 for i in range(TOGETHER))
