"""Reset bench parser tests."""

import shutil

import pytest

from sapflat import logic_reset
from sapflat.icarus import LogicError, result_count


def test_known_good_line():
    text = "reset_tb: reset released: code = 010101010111\nreset_tb: unknown_outputs = 0\n"
    assert result_count(text, "reset_tb", "unknown_outputs") == 0
    assert result_count("reset_tb: unknown_outputs = 12\n", "reset_tb", "unknown_outputs") == 12


@pytest.mark.parametrize("line", [
    "reset_tb: unknown_outputs = x",
    "reset_tb: unknown_outputs = -1",
    "reset_tb: unknown_outputs = 3.5",
    "reset_tb: unknown_outputs =",
    "reset_tb: unknown_outputs = 0 0",
])
def test_garbled_line(line):
    with pytest.raises(LogicError, match="garbled"):
        result_count(line + "\n", "reset_tb", "unknown_outputs")


def test_missing_line():
    with pytest.raises(LogicError, match="no 'reset_tb: unknown_outputs' line"):
        result_count("reset_tb: reset released: code = 010101010111\n", "reset_tb", "unknown_outputs")


def test_repeated_line():
    with pytest.raises(LogicError, match="2 "):
        result_count("reset_tb: unknown_outputs = 0\nreset_tb: unknown_outputs = 0\n",
                     "reset_tb", "unknown_outputs")


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("shutil.which", lambda name: None)
    assert logic_reset.main() == 1
    assert "unknown_outputs" not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_compile_failure_fails(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_reset, "SOURCES", [broken])
    assert logic_reset.main() == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "iverilog failed" in captured.err
