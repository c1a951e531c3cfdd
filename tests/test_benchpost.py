"""Tests of the bench post step."""

import pytest

from cadrung import benchpost

LSB = 1.2 / 1024


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nNo. of Data Rows : 1024\n")
    assert benchpost.main(["--dir", str(tmp_path)]) == 0


def test_transient_fallback_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nTransient op started\n")
    assert benchpost.main(["--dir", str(tmp_path)]) == 1
    assert "transient fallback" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    with pytest.raises(benchpost.RunLogError, match="cannot read"):
        benchpost.check_operating_point(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    assert benchpost.main(["--dir", str(tmp_path)]) == 1


def test_transfer_is_judged(tmp_path, capsys):
    (tmp_path / "run.log").write_text("No. of Data Rows : 1024\n")
    levels = [code * LSB for code in range(1024)]
    levels[700] += 0.25 * LSB
    (tmp_path / "static.txt").write_text("".join(f" {code} {level:.12e}\n" for code, level in enumerate(levels)))
    assert benchpost.main(["--dir", str(tmp_path), "--transfer", "static.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inl_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert int(printed["inl_code"]) == 700


def test_missing_transfer_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 1024\n")
    assert benchpost.main(["--dir", str(tmp_path), "--transfer", "static.txt"]) == 1
