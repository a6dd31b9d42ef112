"""Breakpoint spread tests."""

import pytest

from sapflat.spread import main, read_figures, spread


def log(cold, hot):
    return (f"breakpoints: tt: sweeping with the segments off and at full scale\n"
            f"cold_break_c = {cold}\nhot_break_c = {hot}\ncold_full_mv = 6.800\n")


def test_known_mean_and_sigma():
    # 2, 4, 4, 4, 5, 5, 7, 9: mean 5, sum of squares 32, sample sigma sqrt(32 / 7)
    colds = [2, 4, 4, 4, 5, 5, 7, 9]
    texts = {index + 1: log(-5 + cold, 55 - 2 * cold) for index, cold in enumerate(colds)}
    result = spread(texts)
    assert result["cold_break_c"] == pytest.approx((0.0, (32 / 7) ** 0.5))
    assert result["hot_break_c"] == pytest.approx((45.0, 2 * (32 / 7) ** 0.5))


@pytest.mark.parametrize("text", [
    "cold_break_c = -5.00\n",
    "breakpoints: error: no convergence\n",
    "",
    "cold_break_c = -5.00\nhot_break_c = 54.x\n",
    "cold_break_c = nan\nhot_break_c = 54.0\n",
    "cold_break_c = -5.00\ncold_break_c = -4.00\nhot_break_c = 54.0\n",
])
def test_bad_sample_fails(text):
    with pytest.raises(ValueError):
        spread({1: log(-5, 55), 2: text, 3: log(-4, 54)})


def test_one_sample_gives_no_sigma():
    with pytest.raises(ValueError):
        spread({1: log(-5, 55)})


def test_reads_each_figure():
    assert read_figures(log(-4.75, 54.12)) == {"cold_break_c": -4.75, "hot_break_c": 54.12}


def write_run(root, samples, skip=None):
    for sample in range(1, samples + 1):
        folder = root / "spec" / "breakpoints" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        if sample != skip:
            (folder / "command.log").write_text(log(-5 + sample, 55 - sample))


def test_run_folder(tmp_path, capsys):
    write_run(tmp_path, 3)
    assert main([str(tmp_path), "--samples", "3"]) == 0
    assert "cold_break_c: mean -3.00, sigma 1.00 K over 3 samples" in capsys.readouterr().out


@pytest.mark.parametrize("samples, skip", [(3, 2), (2, None), (4, None)])
def test_run_folder_missing_sample(tmp_path, samples, skip):
    write_run(tmp_path, 3, skip)
    assert main([str(tmp_path), "--samples", str(samples)]) == 1
