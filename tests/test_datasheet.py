"""Tests of the datasheet generator on a small fake build tree."""

import math
import os
import shutil

import pytest

from cadrung import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet_basic")
LSB = 1.2 / 1024


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def build_tree(base):
    """Copy the fixture and add the waveform and log files that a run folder holds."""
    tree = os.path.join(base, "runs")
    shutil.copytree(os.path.join(CASE, "runs"), tree)
    spec = os.path.join(tree, "cadrung", "spec")

    # Static transfers with a known floor and usable code
    for corner, floor in (("tt", 7.5), ("ss", 3.5), ("ff", 13.5)):
        folder = os.path.join(spec, "static", corner)
        levels = "".join(f" {code} {max(code * LSB, floor * 1e-3):.12e}\n" for code in range(1024))
        write(os.path.join(folder, "static.txt"), levels)
        usable = math.ceil(floor * 1e-3 / LSB)
        write(os.path.join(folder, "post.log"), f"lsb_uv = 1171.875\nfloor_mv = {floor}\nusable_code = {usable}\n"
                                                f"usable_mv = {usable * LSB * 1e3:.4f}\n")
        write(os.path.join(folder, "run.log"), "static: CPU budget 60 s\n")

    # Mismatch samples with offsets of -2, 1 and 4 LSB
    for index, (offset, inl) in enumerate(((-2.0, 0.31), (1.0, 0.47), (4.0, 0.29)), start=1):
        folder = os.path.join(spec, "static", f"tt_sample_{index}")
        write(os.path.join(folder, "run.log"), f"offset_lsb = {offset}\n")
        write(os.path.join(folder, "post.log"), f"inl_lsb = {inl}\nusable_code = {10 + index}\n")

    # Function runs, with the wake-up at code 128 at tt, and carry runs
    for corner, glitch in (("tt", 0.95), ("ss", 1.3), ("ff", 1.19)):
        write(os.path.join(spec, "function", corner, "run.log"), "kick128_lsb = 0.2\n")
        write(os.path.join(spec, "carry", corner, "post.log"),
              f"glitch_lsb = {glitch}\nglitch_from = 511\nglitch_to = 512\nglitch_nvs = 0.4\n")
    # The low carries are worse at ss alone, with a larger impulse at ss and ff
    for corner, glitch, impulse in (("tt", 0.8, 0.3), ("ss", 2.1, 0.7), ("ff", 1.0, 0.5)):
        write(os.path.join(spec, "carry_low", corner, "post.log"),
              f"glitch_lsb = {glitch}\nglitch_from = 527\nglitch_to = 528\nglitch_nvs = {impulse}\n")
    wave = "".join(f" {index * 20e-9:.6e} {min(index * 20e-9, 5e-6) * 30e3:.6e} 1.8\n" for index in range(476))
    write(os.path.join(spec, "function", "tt", "function.txt"), wave)
    wave = "".join(f" {index * 20e-9:.6e} {min(index * 20e-9, 12e-6) * 1e5:.6e} 1.8\n" for index in range(1351))
    write(os.path.join(spec, "wakeup", "tt", "wakeup.txt"), wave)
    write(os.path.join(spec, "wakeup", "tt", "run.log"), "wakeup_us = 10.86\n")

    # Full-scale step
    folder = os.path.join(spec, "settling", "tt")
    points = []
    for index in range(3621):
        time = index * 10e-9
        level = 1.2 * (1 - math.exp(-(time - 16e-6) / 0.5e-6)) if 16e-6 <= time < 26e-6 else 0.0
        if time >= 26e-6:
            level = 1.2 * math.exp(-(time - 26e-6) / 0.5e-6)
        points.append(f" {time:.6e} {level:.6e}\n")
    write(os.path.join(folder, "settling.txt"), "".join(points))
    write(os.path.join(folder, "run.sp"), "cadrung step\n.param t_up=16u\n.param t_down=26u\n")
    write(os.path.join(folder, "run.log"), "settle_us = 4.49\n")

    # AVDD rejection
    for corner in ("tt", "ss", "ff"):
        curve = "".join(f" {10 ** (1 + step / 10):.6e} {70 - step * 0.2:.4f}\n" for step in range(61))
        write(os.path.join(spec, "psrr", corner, "psrr.txt"), curve)

    # Model: the model reads 0.1 LSB above the transistors at every code, and draws INL 0.0001 LSB apart
    folder = os.path.join(spec, "model", "tt")
    rows = "".join(f"{code} {code * LSB:.6e} {0.05 * math.sin(code / 100):.6f} {0.05 * math.sin(code / 100) + 0.1:.6f}\n"
                   for code in range(1024))
    write(os.path.join(folder, "inl_compare.txt"), "# code vout_transistor_v inl_transistor_lsb inl_model_lsb\n" + rows)
    draws = "".join(f"{seed} {seed * 1e-4:.6f} {seed * 5e-5:.6f}\n" for seed in range(datasheet.MODEL_MIN_DRAWS))
    write(os.path.join(folder, "mc_inl.txt"), "# seed inl_max_lsb dnl_max_lsb\n" + draws)
    density = "".join(f"{10 ** (1 + step / 10):.6e} {200e-9:.6e}\n" for step in range(51))
    write(os.path.join(folder, "noise_density.txt"), "# frequency_hz density_v_per_rthz\n" + density)
    write(os.path.join(folder, "command.log"), "model.noise_1k_nv = 0\nnoise_1k_nv = 200.0\ninl_yield_half_pct = 99.5\n")

    # The revision that make names beside each run folder
    for name in ("cadrung", "cadrung_ladder", "cadrung_clamp"):
        write(os.path.join(tree, f"{name}.revision"), "abc1234\n")
    return tree


def generate(tree, out, extra=()):
    configs = [os.path.join(CASE, "signoff", f"{name}.toml") for name in ("cadrung", "cadrung_ladder", "cadrung_clamp")]
    argv = [f"--config={path}" for path in configs] + [
        f"--run=cadrung={os.path.join(tree, 'cadrung')}",
        f"--run=cadrung_ladder={os.path.join(tree, 'cadrung_ladder')}",
        f"--run=cadrung_clamp={os.path.join(tree, 'cadrung_clamp')}",
        f"--pending={os.path.join(CASE, 'signoff', 'pending')}",
        f"--out={out}", *extra]
    return datasheet.main(argv)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return build_tree(str(tmp_path))


def test_datasheet_has_the_known_figures(tree, tmp_path):
    print("generating the datasheet from the fake tree")
    out = str(tmp_path / "doc" / "datasheet.md")
    assert generate(tree, out) == 0
    text = open(out).read()
    assert text.startswith("<!-- Generated by python3 -m cadrung.datasheet from runs of revision abc1234")
    assert "comes from the `signoff run` of revision abc1234" in text
    assert "| tt | 0.2 LSB | 0.95 LSB | 511 to 512 | 0.4 nV s |" in text
    assert "| ss | 0.2 LSB | 2.1 LSB | 527 to 528 | 0.7 nV s |" in text
    assert "| ff | 0.2 LSB | 1.19 LSB | 511 to 512 | 0.5 nV s |" in text
    assert "| INL, largest magnitude | 0.123 LSB | 0.234 LSB | 0.345 LSB | at most 1 LSB |" in text
    assert "| AVDD rejection at 100 kHz, midscale | 61.5 dB | 62.5 dB | 58.25 dB | at least 40 dB |" in text
    assert "0.47 LSB, worst of 3" in text
    assert "| carry glitch | 0.95 LSB | 1.3 LSB | 1.19 LSB | at most 1 LSB |" in text
    assert "unmet; pending: unmet after three recorded attempts" in text
    assert "| INL of the ladder alone | 0.166 LSB | 0.183 LSB | 0.169 LSB | at most 1 LSB | extracted |" in text
    # A statistic over the samples is one figure at its corner
    assert "| offset sigma | 0.667 mV, sigma of 3 | - | - | at most 1.5 mV |" in text

    # Offset over the samples: mean 1, standard deviation 3, range -2 to 4
    assert "lies 1 LSB from its ideal level on average, with a standard deviation of 3 LSB" in text
    assert "range of -2 to 4 LSB" in text
    assert "between 11 and 13 across the samples" in text
    assert "| tt | 7.5 mV | 7 |" in text
    assert "| ff | 13.5 mV | 12 |" in text

    # Model against the transistors
    assert "by at most 0.1 LSB over every code" in text
    assert "median of 0.5 LSB" in text
    assert "4701 % of the draws" not in text and "47.01 % of the draws" in text
    assert "density at 1 kHz is 200 nV/rtHz" in text
    assert "87.5 uV rms" in text
    assert "| cadrung_ladder | 80,555 um2 |" in text
    assert "| cadrung_clamp | 192 um2 |" in text
    assert "| clamp leakage | - | - | 0.637 nA | at most 1 nA |" in text
    assert "![Drawn cadrung_clamp](clamp_layout.png)" in text
    assert "not run" not in text and "draft" not in text

    for name in ("linearity", "mismatch", "wakeup", "settling", "psrr", "noise"):
        path = tmp_path / "doc" / f"datasheet_{name}.png"
        assert path.is_file() and 0 < path.stat().st_size < 100_000, name
        assert f"(datasheet_{name}.png)" in text


def test_missing_values_fail(tree, tmp_path, capsys):
    print("removing values.csv")
    os.remove(os.path.join(tree, "cadrung", "spec", "values.csv"))
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_run_folder_fails(tree, tmp_path, capsys):
    print("removing the settling run folder")
    shutil.rmtree(os.path.join(tree, "cadrung", "spec", "settling"))
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "no run folder spec/settling/tt" in capsys.readouterr().err


def test_missing_model_fails_unless_draft(tree, tmp_path, capsys):
    print("removing the model run folder")
    shutil.rmtree(os.path.join(tree, "cadrung", "spec", "model"))
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "spec/model/tt" in capsys.readouterr().err
    assert generate(tree, str(tmp_path / "draft.md"), ["--draft"]) == 0
    text = (tmp_path / "draft.md").read_text()
    assert "This is a draft" in text and "spec/model/tt" in text


@pytest.mark.parametrize("name, text, words", [
    ("psrr/tt/psrr.txt", " 1.0e+01 70.0\n 1.0e+02 abc\n", "not a number"),
    ("psrr/tt/psrr.txt", " 1.0e+01 70.0 3\n", "expected 2 columns"),
    ("model/tt/mc_inl.txt", "# seed inl_max_lsb dnl_max_lsb\n1 0.2 0.1\n", "expected at least 10000"),
    ("model/tt/noise_density.txt", "frequency_hz density_v_per_rthz\n10 1e-7\n100 1e-7\n", "header"),
    ("static/ss/static.txt", " 0 0.0\n 1 nan\n", "not finite"),
    ("carry/ff/post.log", "glitch_nvs = 0.4\n", "no figure glitch_lsb"),
    ("carry_low/tt/post.log", "glitch_lsb = 0.8\n", "no figure glitch_nvs"),
])
def test_garbled_data_fails(tree, tmp_path, capsys, name, text, words):
    print(f"garbling {name}")
    write(os.path.join(tree, "cadrung", "spec", name), text)
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert words in capsys.readouterr().err


def test_garbled_values_fail(tree, tmp_path, capsys):
    print("garbling a value in values.csv")
    path = os.path.join(tree, "cadrung", "spec", "values.csv")
    text = open(path).read().replace("61.5", "sixty")
    write(path, text)
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "'sixty' is not a number" in capsys.readouterr().err


def test_missing_area_fails(tree, tmp_path, capsys):
    print("removing the ladder's report.json")
    os.remove(os.path.join(tree, "cadrung_ladder", "report.json"))
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "report.json" in capsys.readouterr().err


def test_missing_or_mixed_revision_fails(tree, tmp_path, capsys):
    print("removing the ladder run's revision, then giving it another one")
    path = os.path.join(tree, "cadrung_ladder.revision")
    os.remove(path)
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "cadrung_ladder.revision" in capsys.readouterr().err
    write(path, "def5678\n")
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "different revisions" in capsys.readouterr().err
    write(path, "not a revision\n")
    assert generate(tree, str(tmp_path / "datasheet.md")) == 1
    assert "does not name a revision" in capsys.readouterr().err


# The committed datasheet against the pending list

def committed_rows():
    """Status cells of the committed datasheet's results table, in order, keyed by the row's words."""
    rows = {}
    with open(os.path.join(ROOT, "doc", "datasheet.md")) as handle:
        for line in handle:
            cells = datasheet.split_markdown(line)
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                rows.setdefault(cells[0], []).append(cells[7])
    return rows


def test_committed_datasheet_matches_the_pending_list(monkeypatch):
    print("comparing doc/datasheet.md with signoff/pending")
    monkeypatch.chdir(ROOT)
    pending = datasheet.read_pending(os.path.join(ROOT, "signoff", "pending"))
    rows = committed_rows()
    assert rows, "no results table in doc/datasheet.md"
    checked = 0
    for path in datasheet.default_configs(os.path.join(ROOT, "signoff")):
        config = datasheet.load_config(path)
        for spec in config["specs"]:
            words = spec.get("about") or spec["name"]
            assert rows.get(words), f"row {spec['name']} of {path} is not in doc/datasheet.md"
            reason = pending.get(f"{config['name']}:spec:{spec['name']}") or pending.get(f"stretch:{spec['name']}")
            status = rows[words].pop(0)
            if reason:
                assert status.endswith(f"pending: {reason}"), f"row {spec['name']}: {status!r} against {reason!r}"
            else:
                assert "pending:" not in status, f"row {spec['name']} is no longer pending: {status!r}"
            checked += 1
    extra = sorted(words for words, statuses in rows.items() if statuses)
    assert not extra, f"doc/datasheet.md has rows that no configuration holds: {extra}"
    print(f"datasheet: {checked} rows agree with signoff/pending")
