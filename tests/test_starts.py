# Tests of bench/starts.py, the writer of the converter benches' stored starts

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import starts  # noqa: E402


def log_text(key="3.6 temp 27 mismatch 0 seed 1", kept=3, trials=4):
    """A search log: a start line for every trial, and trial `kept` kept with its own start."""
    lines = [f"settle: key supply {key}"]
    for trial in range(1, trials + 1):
        lines.append(f"settle: trial {trial} starts vc0 0.6{trial} il0 -0.0{trial} d2_0 0.9{trial} "
                     f"vout0 1.80{trial} vout_mean 1.79{trial}")
        lines.append(f"settle: trial {trial} real 1 current settles to 0.1 A, mean 0.1 A")
        if trial == kept:
            lines.append(f"settle: trial {trial} kept, vc 0.6{trial} V, gap 0.0001 A")
            break
        lines.append(f"settle: trial {trial} vc 0.6{trial + 1} V step 0.001 V, output step 0 V")
    return "\n".join(lines) + "\n"


def spec_folder(tmp_path, runs):
    """A spec folder with steady_1v8 runs; runs maps a run folder to its log text."""
    for run, text in runs.items():
        folder = tmp_path / "spec" / "steady_1v8" / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return str(tmp_path / "spec")


def test_kept_trial_start(tmp_path):
    spec = spec_folder(tmp_path, {"tt": log_text(kept=3),
                                  "ss_cold": log_text(key="2.7 temp -20 mismatch 0 seed 1", kept=2)})
    tables = starts.collect([spec])
    rows = tables["steady_1v8"]
    # the kept trial's own start, not the first or the last trial's
    assert rows[(3.6, 27.0, 0.0, 1.0)] == ("0.63", "-0.03", "0.93", "1.803", "1.793")
    assert rows[(2.7, -20.0, 0.0, 1.0)] == ("0.62", "-0.02", "0.92", "1.802", "1.792")
    out = tmp_path / "starts"
    assert starts.main([spec, "--run", "test run", "--out", str(out)]) == 0
    text = (out / "steady_1v8.spice").read_text()
    # negative numbers in parentheses, rows sorted by supply
    assert "+ 2.7 (-20) 0 1 0.62 (-0.02) 0.92 1.802 1.792\n+ 3.6 27 0 1 0.63 (-0.03) 0.93 1.803 1.793" in text
    assert "set stored_fields = 9" in text
    # a table with no run read says so and stores no row
    assert "compose" not in (out / "loop_1v8.spice").read_text()


def test_samples_keep_their_seed(tmp_path):
    spec = spec_folder(tmp_path, {"tt_sample_1": log_text(key="3.6 temp 27 mismatch 1 seed 1", kept=2),
                                  "tt_sample_2": log_text(key="3.6 temp 27 mismatch 1 seed 2", kept=4)})
    rows = starts.collect([spec])["steady_1v8"]
    assert rows[(3.6, 27.0, 1.0, 1.0)][0] == "0.62"
    assert rows[(3.6, 27.0, 1.0, 2.0)][0] == "0.64"


@pytest.mark.parametrize("text,message", [
    (log_text(kept=0), "no kept trial"),
    (log_text().replace("settle: key", "settle: kez"), "no 'settle: key' line"),
    (log_text(kept=3).replace("settle: trial 3 starts", "settle: trial 3 startz"), "no start line"),
])
def test_garbled_log_fails(tmp_path, capsys, text, message):
    spec = spec_folder(tmp_path, {"tt": text})
    out = tmp_path / "starts"
    assert starts.main([spec, "--run", "test run", "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_two_starts_for_one_key_fail(tmp_path, capsys):
    first = spec_folder(tmp_path / "a", {"tt": log_text(kept=3)})
    second = spec_folder(tmp_path / "b", {"tt": log_text(kept=2)})
    assert starts.main([first, second, "--run", "test run", "--out", str(tmp_path / "starts")]) == 1
    assert "two starts for one key" in capsys.readouterr().err


def test_missing_log_or_folder_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, {"tt": log_text()})
    os.remove(os.path.join(spec, "steady_1v8", "tt", "run.log"))
    assert starts.main([spec, "--run", "test run", "--out", str(tmp_path / "starts")]) == 1
    assert "no run.log" in capsys.readouterr().err
    assert starts.main([str(tmp_path / "nothing"), "--run", "test run", "--out", str(tmp_path / "starts")]) == 1
