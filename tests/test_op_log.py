"""Operating-point fallback check."""

import pytest

from sapflat.op_log import check_log, fallback_lines, main

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
vref_op = 1.22370e+00
"""

FALLEN_BACK = """Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
vref_op = 1.22691e+00
"""


def write(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return path


def test_clean_log_passes(tmp_path):
    check_log(write(tmp_path, CLEAN))
    assert main([str(tmp_path)]) == 0


def test_fallback_line_fails(tmp_path):
    path = write(tmp_path, FALLEN_BACK)
    assert fallback_lines(FALLEN_BACK) == ["Note: Transient op started"]
    with pytest.raises(ValueError, match="transient fallback"):
        check_log(path)
    assert main([str(tmp_path)]) == 1


def test_fallback_line_without_prefix_fails(tmp_path):
    write(tmp_path, CLEAN + "Transient op started\n")
    assert main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_empty_log_fails(tmp_path):
    write(tmp_path, "\n")
    assert main([str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
